import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import pd_cases, settle, tian, twotone, wake
from tools.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VALUE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)", re.M)


def run_bench(deck, folder, kit=False):
    """Run a case deck in its own folder and return every 'name = number' it printed. With kit,
    the kit's ngspice set-up is read, so the deck can use its models."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    if kit:
        if not os.environ.get("PDK_ROOT"):
            raise RuntimeError("PDK_ROOT is not set")
        environment.update(SPICE_USERINIT_DIR=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice"),
                           PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    assert not re.search(r"(?m)^(Error|ERROR)\b|failed", text), text[-2000:]
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def post(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def if_response(frequency):
    """The stand-in's 200 ohm differential source into the bench's 2 kohm and 1 pF."""
    load = 2000 / (1 + 2j * np.pi * frequency * 2000 * 1e-12)
    return abs(load / (200 + load))


LO_AMPLITUDE = 0.894 * 1e6 / (1e6 + 50)


def test_conversion_gain_and_flatness(tmp_path):
    found = run_bench("bench_conversion.sp", tmp_path)
    gain = 20 * math.log10(5 * LO_AMPLITUDE / 2 * if_response(100e6))
    flatness = 20 * math.log10(if_response(264e6) / if_response(100e6))
    assert found["gain_db"] == pytest.approx([gain] * 3, abs=0.03)
    assert found["if_flatness_db"] == pytest.approx([flatness] * 3, abs=0.03)
    assert found["gain_6072_db"] == pytest.approx([gain], abs=0.03)


def test_conversion_narrowed_to_one_band(tmp_path):
    found = run_bench("bench_conversion_6072.sp", tmp_path)
    gain = 20 * math.log10(5 * LO_AMPLITUDE / 2 * if_response(100e6))
    assert found["gain_6072_db"] == pytest.approx([gain], abs=0.03)
    assert "gain_db" not in found and "if_flatness_db" not in found


def test_twotone_intercept_of_a_cubic(tmp_path, monkeypatch, capsys):
    run_bench("bench_twotone.sp", tmp_path)
    amplitude, second, cubic = 14.14e-3, 25.15e-3, 20
    fundamental = amplitude - cubic * 9 / 4 * amplitude**3
    intermod = cubic * 3 / 4 * amplitude**3
    low = -30 + 10 * math.log10(fundamental * if_response(160e6) / (intermod * if_response(120e6)))
    high = -30 + 10 * math.log10(fundamental * if_response(200e6) / (intermod * if_response(240e6)))
    # A pure cubic's IM3 rises exactly 3 dB a dB; the amplitudes are 5.002 dB apart.
    slope = 3 * 20 * math.log10(second / amplitude) / 5
    printed = post(twotone, tmp_path, monkeypatch, capsys)
    assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
    assert printed["iip3_high_dbm"] == pytest.approx(high, abs=0.05)
    assert printed["iip3_dbm"] == pytest.approx(min(low, high), abs=0.05)
    for name in ("im3_slope", "im3_slope_low", "im3_slope_high"):
        assert printed[name] == pytest.approx(slope, abs=0.002)
    assert printed["im3_change_pct"] < 0.1 and printed["im3_change_second_pct"] < 0.1


def test_power_of_a_known_load(tmp_path):
    found = run_bench("bench_power.sp", tmp_path)
    assert found["power_mw"] == pytest.approx([1.2 * (1.2e-3 + 100e-6) * 1e3], rel=1e-3)


def test_offset_of_a_known_source(tmp_path):
    found = run_bench("bench_offset.sp", tmp_path)
    assert found["offset_mv"] == pytest.approx([11 * 2000 / 2200], rel=1e-3)


def lag_settle(tau, final, constant, band=0.01):
    """Time from 90% of a 100 ns supply ramp until a ramp through a lag stays in its band."""
    share = tau / 100e-9 * (1 - math.exp(-100e-9 / tau))
    return 100e-9 + tau * math.log(final * share / (band * (final + constant))) - 90e-9


@pytest.mark.parametrize("deck, expected", [("bench_startup_cm.sp", lag_settle(100e-9, 0.8, 0)),
                                            ("bench_startup_idd.sp", lag_settle(60e-9, 1.2e-3, 100e-6))])
def test_startup_settling_of_the_slower_signal(tmp_path, monkeypatch, capsys, deck, expected):
    run_bench(deck, tmp_path)
    printed = post(settle, tmp_path, monkeypatch, capsys)
    assert printed["settle_ns"] == pytest.approx(expected * 1e9, abs=1.0)
    assert printed["cm_final_v"] == pytest.approx(0.8, abs=1e-3)
    assert printed["cm_op_v"] == pytest.approx(0.8, abs=1e-4)


def test_startup_of_a_live_two_state_mixer(tmp_path, monkeypatch, capsys):
    run_bench("bench_startup_live.sp", tmp_path)
    printed = post(settle, tmp_path, monkeypatch, capsys)
    assert printed["settle_ns"] == pytest.approx(lag_settle(50e-9, 0.8, 0) * 1e9, abs=1.0)


def test_startup_of_a_mixer_that_stays_dead_misses(tmp_path, monkeypatch, capsys):
    run_bench("bench_startup_dead.sp", tmp_path)
    printed = post(settle, tmp_path, monkeypatch, capsys)
    assert printed["settle_ns"] == pytest.approx(1010, abs=0.5)
    assert printed["settle_ns"] > 1000
    assert printed["idd_final_ma"] == pytest.approx(0.1, abs=1e-3)


def test_startup_whose_operating_point_is_dead_misses(tmp_path, monkeypatch, capsys):
    # the transient starts, but the target it would be judged against is the dead state
    run_bench("bench_startup_dead_op.sp", tmp_path)
    printed = post(settle, tmp_path, monkeypatch, capsys)
    assert printed["settle_ns"] == pytest.approx(1010, abs=0.5)
    assert printed["target_live"] == 0


def test_late_reference_settling_counts_from_its_arrival(tmp_path, monkeypatch, capsys):
    # The reference mirror is the kit's PMOS, so this case runs with the kit's models. Its
    # diode node adds a few ns to the 10 ns edge through the 100 ns lag.
    found = run_bench("bench_startup_late.sp", tmp_path, kit=True)
    printed = post(settle, tmp_path, monkeypatch, capsys)
    share = 100e-9 / 10e-9 * (1 - math.exp(-10e-9 / 100e-9))
    expected = 10e-9 + 100e-9 * math.log(share / 0.01) - 9e-9
    assert printed["settle_ns"] == pytest.approx(expected * 1e9, abs=6)
    assert printed["idd_op_ma"] == pytest.approx(1.2, rel=0.02)
    assert found["iref_pin_v"][0] == pytest.approx(0.1, rel=0.02)


def test_sparam_of_known_admittances(tmp_path):
    found = run_bench("bench_sparam.sp", tmp_path)
    frequency = np.linspace(50e6, 20e9, 400)
    band = frequency[(frequency >= 3.1e9) & (frequency <= 8e9)]
    admittance = 1 / 75 + 2j * np.pi * band * 300e-15
    reflection = 20 * np.log10(np.abs((0.02 - admittance) / (0.02 + admittance)))
    assert found["s11_db"] == pytest.approx([reflection.max()], abs=0.01)
    assert found["gin_min_ms"] == pytest.approx([-0.5], abs=1e-3)
    assert found["cin_8g_ff"] == pytest.approx([250], abs=0.5)


def known_loop(frequency, grounded):
    s = 2j * np.pi * frequency
    node = 1 / (1 / 1e3 + s * (0.2e-12 + 2e-12 * grounded + 2e-18))
    output = 1 / (1 / 100e3 + 1 / 20e3 + s * 4e-12)
    return 1e-2 * node * 1e-3 * output


def test_cmfb_margin_of_a_known_loop(tmp_path, monkeypatch, capsys):
    run_bench("bench_cmfb.sp", tmp_path)
    printed = post(tian, tmp_path, monkeypatch, capsys)
    frequency = np.logspace(4, 10, 6001)
    floating, _ = tian.phase_margin(frequency, known_loop(frequency, 0))
    grounded, crossing = tian.phase_margin(frequency, known_loop(frequency, 1))
    assert printed["pm_floating_deg"] == pytest.approx(floating, abs=0.3)
    assert printed["pm_grounded_deg"] == pytest.approx(grounded, abs=0.3)
    assert printed["phase_margin_deg"] == pytest.approx(min(floating, grounded), abs=0.3)
    assert printed["crossover_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert printed["loop_gain_db"] == pytest.approx(20 * math.log10(abs(known_loop(np.array([1e4]), 0)[0])), abs=0.05)


# POWER-DOWN AND WAKE
# The reference mirror is the kit's PMOS, so these cases run with the kit's models.

def test_power_down_current_of_a_known_leak(tmp_path):
    found = run_bench("bench_pd.sp", tmp_path, kit=True)
    assert found["pd_current_ua"] == pytest.approx([0.5], rel=1e-3)
    assert found["iref_pin_over_vdd_mv"][0] <= 0
    assert found["pd_input_cap_ff"] == pytest.approx([20], rel=1e-3)


def test_power_down_with_the_pin_over_vdd_gives_no_figure(tmp_path):
    found = run_bench("bench_pd_pin_over.sp", tmp_path, kit=True)
    assert found["iref_pin_over_vdd_mv"][0] == pytest.approx(298, abs=5)
    assert "pd_current_ua" not in found


def test_wake_of_a_known_lag(tmp_path, monkeypatch, capsys):
    # the common mode is the slower: 1% at tau ln(100) after the release, to the next IF period
    run_bench("bench_wake.sp", tmp_path, kit=True)
    printed = post(wake, tmp_path, monkeypatch, capsys)
    assert printed["wake_ns"] == pytest.approx(100 * math.log(100), abs=6)
    assert printed["target_live"] == 1
    assert printed["if_settled_mv"] == pytest.approx(1e3 * 10 * 0.01 * 0.894 / 2, rel=0.01)


def test_wake_of_a_mixer_that_stays_powered_down_misses(tmp_path, monkeypatch, capsys):
    run_bench("bench_wake_dead.sp", tmp_path, kit=True)
    printed = post(wake, tmp_path, monkeypatch, capsys)
    assert printed["wake_ns"] > 1000
    assert printed["if_settled_mv"] == pytest.approx(0, abs=1e-3)


def test_power_down_cycle_of_a_known_lag(tmp_path, monkeypatch, capsys):
    run_bench("bench_pd_cycle.sp", tmp_path, kit=True)
    printed = post(pd_cases, tmp_path, monkeypatch, capsys)
    assert printed["hold_current_ua"] == pytest.approx(0.5, rel=0.03)
    assert printed["wake_ns"] == pytest.approx(100 * math.log(100), abs=3)
    assert printed["cm_final_error_pct"] == pytest.approx(0, abs=0.01)
    assert printed["idd_final_error_pct"] == pytest.approx(0, abs=0.01)


def test_power_down_thresholds_of_a_lagged_buffer_both_ways(tmp_path, monkeypatch, capsys):
    # PD moves 1.2 mV/ns and the buffer turns 100 ns behind its half-way point, so 0.12 V late
    run_bench("bench_pd_slow.sp", tmp_path, kit=True)
    printed = post(pd_cases, tmp_path, monkeypatch, capsys)
    assert printed["pd_threshold_rising_v"] == pytest.approx(0.72, abs=0.01)
    assert printed["pd_threshold_falling_v"] == pytest.approx(0.48, abs=0.01)


def test_power_down_cycle_that_never_wakes_misses(tmp_path, monkeypatch, capsys):
    run_bench("bench_pd_cycle_dead.sp", tmp_path, kit=True)
    printed = post(pd_cases, tmp_path, monkeypatch, capsys)
    assert printed["wake_ns"] > 1000
    assert printed["idd_final_error_pct"] < -99


def test_power_down_case_file_garbled(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("0 1 2 3\n1e-9 1 2 3\n2e-9 1 2 3\n")
    with pytest.raises(MeasureError):
        pd_cases.read_case(path)
    with pytest.raises(MeasureError):
        pd_cases.read_case(tmp_path / "absent.txt")
