import importlib.util
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASES = Path(__file__).parent / "cases"
PICTURES = ("gain_vs_rf.png", "gain_vs_if.png", "s11.png", "nf_dsb.png", "gain_vs_lo.png", "compression.png")

module_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(plots)


# SMALL RUN
# Columns are written out of the model's order, with one it does not read, to show that they
# are found by name.

def model_table(offset):
    lines = ["# model stand-in", "case,gain_db,f_if_mhz,f_rf_mhz,spare,nf_dsb_db"]
    for band in plots.BANDS_MHZ:
        for f_if in (100, 264):
            noise = f"{12 + band / 1e4:.4f}" if f_if == 100 else ""
            lines.append(f"rf{band}_if{f_if},{11 + offset - band / 1e4 - f_if / 1e3:.4f},{f_if},{band},0,{noise}")
    return "\n".join(lines) + "\n"


def if_sweep():
    frequency = np.logspace(7, np.log10(2e9), 81)
    impedance = 270 / np.abs(1 + 1j * frequency / 500e6)
    return "# sweep stand-in\nf_if_hz,z_if_ohm\n" + "".join(f"{f:.6g},{z:.6g}\n" for f, z in zip(frequency, impedance))


def rf_sweep(offset):
    lines = ["# sweep stand-in", "f_rf_mhz,gm_eff_ms,gain_db"]
    lines += [f"{f},30,{12 + offset - f / 4000:.4f}" for f in range(3100, 8001, 20)]
    return "\n".join(lines) + "\n"


def lo_power(offset):
    lines = ["# LO power stand-in", "p_lo_dbm,eta_q,gain_db"]
    lines += [f"{p},0.8,{12 + offset + p / 10:.4f}" for p in (-6, -4.5, -3, -1.5, 0, 1.5, 3)]
    return "\n".join(lines) + "\n"


def compression_table(offset):
    lines = ["# compression stand-in", "p_in_dbm,gain_db,quad_db"]
    lines += [f"{p},{12 + offset - 0.002 * 10 ** ((p + 30) / 10):.4f},0" for p in (-30, -17.5, -15, -12.5, -10, -7.5, -5)]
    return "\n".join(lines) + "\n"


def conversion_log(offset):
    gains = [12 + offset, 11.5 + offset, 11 + offset]
    lines = ["Circuit: stand-in"]
    for band, gain in enumerate(gains):
        if band == 1:
            lines.append(f"gain_6072_db = {gain}")
        lines += [f"gain_db = {gain}", f"if_flatness_db = {-0.3 + band / 10:.2f}"]
    return "\n".join(lines) + "\n"


def s11_sweep():
    frequency = np.linspace(50e6, 20e9, 400)
    return "".join(f" {f:.8e} {-20 + f / 1e9:.8e} \n" for f in frequency)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for offset, corner in enumerate(plots.CORNERS):
        model = folder / "spec" / "model" / corner
        conversion = folder / "spec" / "conversion" / corner
        sparam = folder / "spec" / "sparam" / corner
        for path in (model, conversion, sparam):
            path.mkdir(parents=True)
        (model / "model.csv").write_text(model_table(offset))
        (model / "if_sweep.csv").write_text(if_sweep())
        (model / "gain_rf_sweep.csv").write_text(rf_sweep(offset))
        (model / "gain_lo_power.csv").write_text(lo_power(offset))
        (model / "compression.csv").write_text(compression_table(offset))
        (conversion / "run.log").write_text(conversion_log(offset))
        (sparam / "s11.txt").write_text(s11_sweep())
    return folder


def draw(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), str(out)], capture_output=True, text=True,
                          timeout=120, cwd=ROOT)


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# GOOD RUN

def test_a_good_run_draws_every_picture(run, tmp_path):
    done = draw(run, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    for name in PICTURES:
        assert png_size(tmp_path / "out" / name) == (640, 420)


def test_the_readers_take_the_right_rows(run):
    model = plots.read_model(run / "spec" / "model" / "ss_cold")
    assert model["gain"][0] == pytest.approx(12 - 0.3432 - 0.1, abs=1e-4)
    assert model["noise"][-1] == pytest.approx(12.7656, abs=1e-4)
    conversion = plots.read_conversion(run / "spec" / "conversion" / "ss_cold")
    assert conversion[3432] == pytest.approx((13, 12.7))
    assert conversion[7656] == pytest.approx((12, 11.9))


def test_the_model_curves_read_by_name(run):
    folder = run / "spec" / "model" / "ss_hot"
    frequency, gain = plots.read_curve(folder / "gain_rf_sweep.csv", "f_rf_mhz", "gain_db", plots.SWEEP_BAND_MHZ)
    assert frequency[0] == 3100 and frequency[-1] == 8000
    assert gain[0] == pytest.approx(12 + 2 - 3100 / 4000, abs=1e-4)
    power, gain = plots.read_curve(folder / "gain_lo_power.csv", "p_lo_dbm", "gain_db", plots.LO_BAND_DBM)
    assert list(power) == [-6, -4.5, -3, -1.5, 0, 1.5, 3]
    assert gain[0] == pytest.approx(14 - 0.6, abs=1e-4)


def test_gain_follows_the_if_impedance():
    frequency = np.array([10e6, 100e6, 1e9])
    gain = plots.gain_against_if(10, frequency, np.array([300, 150, 15]))
    assert gain == pytest.approx([10 + 20 * np.log10(2), 10, -10])


# BAD RUNS

def test_a_missing_file_fails(run, tmp_path):
    (run / "spec" / "sparam" / "ss_hot" / "s11.txt").unlink()
    done = draw(run, tmp_path / "out")
    assert done.returncode != 0
    assert "ss_hot/s11.txt" in done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("path, old, new", [
    ("conversion/tt/run.log", "gain_db = 12\n", "gain_db = 12.x\n"),
    ("conversion/tt/run.log", "if_flatness_db = -0.30\n", ""),
    ("conversion/tt/run.log", "gain_6072_db = 11.5", "gain_6072_db = 12"),
    ("model/ff_cold/model.csv", "rf6072_if100,", "rf6072_if100"),
    ("model/tt/model.csv", "rf6072_if100,10.2928", "rf6072_if100,nan"),
    ("model/ff_cold/model.csv", ",100,7656,", ",110,7656,"),
    ("model/tt/model.csv", "nf_dsb_db", "nf_db"),
    ("model/tt/if_sweep.csv", "1e+07,", "1e+09,"),
    ("sparam/ss_cold/s11.txt", " 5.00000000e+07 -1.99500000e+01 ", " 5.00000000e+07 -1.99500000e+01 0 "),
    ("model/tt/gain_rf_sweep.csv", "8000,30,", "7980,30,"),
    ("model/ss_hot/gain_rf_sweep.csv", "3100,30,13.2250", "3100,30,13.2x"),
    ("model/ss_cold/gain_lo_power.csv", "p_lo_dbm,", "p_lo,"),
    ("model/ss_cold/gain_lo_power.csv", "-6,0.8,", "-4,0.8,"),
    ("model/ff_cold/compression.csv", "-30,", "-10,"),
    ("model/ff_cold/compression.csv", "-17.5,", "-17.5,nan,"),
])
def test_a_garbled_input_fails(run, tmp_path, path, old, new):
    file = run / "spec" / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new, 1))
    done = draw(run, tmp_path / "out")
    assert done.returncode != 0
    assert done.stderr.startswith("plots: ") and path in done.stderr


# SPARAM BENCH
# The bench writes its sweep for the plot, here on the stand-in ports of the bench tests.

def test_sparam_bench_writes_its_sweep(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(CASES / "bench_sparam.sp")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    frequency, s11 = plots.read_s11(tmp_path)
    admittance = 1 / 75 + 2j * np.pi * frequency * 300e-15
    assert frequency == pytest.approx(np.linspace(50e6, 20e9, 400))
    assert s11 == pytest.approx(20 * np.log10(np.abs((0.02 - admittance) / (0.02 + admittance))), abs=0.01)
