import math

import numpy as np
import pytest

from tests.test_benches import post, run_bench
from tools import lo_leak
from tools.measure import MeasureError

FREQUENCIES = (3332e6, 5972e6, 7556e6)


def dbm(amplitude, ohms):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * ohms) / 1e-3)


def side(emf, frequency, gate, capacitance, resistance):
    """LO pin and RF pin phasors of one side of the stand-in, 50 ohm source, RF pin on 25 ohm."""
    omega = 2 * np.pi * frequency
    load = 1j * omega * gate
    coupling = 1 / resistance + 1j * omega * capacitance
    nodes = np.array([[1 / 50 + load + coupling, -coupling], [-coupling, coupling + 2 / 50]])
    return np.linalg.solve(nodes, np.array([emf / 50, 0]))


def known_leakage(frequency, gate, c_p, c_n, r_p, r_n):
    lop, rfp = side(0.447, frequency, gate, c_p, r_p)
    lon, rfn = side(-0.447, frequency, gate, c_n, r_n)
    return dbm(rfp - rfn, 100), dbm((rfp + rfn) / 2, 25), abs(lop - lon)


def printed_lists(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    lo_leak.main()
    found = {}
    for line in capsys.readouterr().out.strip().split("\n"):
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# STAND-IN BENCHES

# capacitive coupling leaks most at the top LO and resistive at the bottom one, so the worst
# of the printed values lands at either end
@pytest.mark.parametrize("deck, elements, worst", [
    ("bench_lo_leak_capacitive.sp", (250e-15, 2e-15, 0.5e-15, 1e12, 1e12), 2),
    ("bench_lo_leak_capacitive_swapped.sp", (250e-15, 0.5e-15, 2e-15, 1e12, 1e12), 2),
    ("bench_lo_leak_resistive.sp", (250e-15, 1e-18, 1e-18, 10e3, 40e3), 0),
])
def test_leakage_of_known_coupling(tmp_path, monkeypatch, capsys, deck, elements, worst):
    run_bench(deck, tmp_path)
    found = printed_lists(tmp_path, monkeypatch, capsys)
    expected = [known_leakage(frequency, *elements) for frequency in FREQUENCIES]
    assert found["lo_mhz"] == [frequency / 1e6 for frequency in FREQUENCIES]
    assert found["lo_diff_dbm"] == pytest.approx([row[0] for row in expected], abs=0.03)
    assert found["lo_cm_dbm"] == pytest.approx([row[1] for row in expected], abs=0.03)
    assert found["lo_pin_v"] == pytest.approx([row[2] for row in expected], rel=2e-3)
    assert np.argmax(found["lo_diff_dbm"]) == worst


@pytest.mark.parametrize("deck", ["bench_lo_leak_open_gates.sp", "bench_lo_leak_shorted_gates.sp"])
def test_a_dead_lo_path_fails(tmp_path, monkeypatch, capsys, deck):
    run_bench(deck, tmp_path)
    with pytest.raises(MeasureError, match="does not reach the gates"):
        post(lo_leak, tmp_path, monkeypatch, capsys)


# SYNTHETIC WAVES

def uneven_time(frequency, periods, start=10e-9):
    generator = np.random.default_rng(5)
    steps = generator.uniform(1.4e-12, 2e-12, int(periods / frequency / 1.4e-12) + 10)
    time = start + np.concatenate([[0.5e-12], 0.5e-12 + np.cumsum(steps)])
    stop = start + periods / frequency
    return np.append(time[time < stop], stop)


def waves(time, frequency, rfp, rfn, lo=0.85):
    """Columns for the wave file: each RF pin a phasor at the LO, under a large second harmonic and a drift."""
    phase = 2 * np.pi * frequency * time
    common = 3.5e-3 * np.cos(2 * phase + 0.4) + 1e-6 + 2e3 * (time - time[0])

    def tone(phasor):
        return np.real(phasor * np.exp(1j * phase))

    return np.column_stack([time, tone(rfp) + common, tone(rfn) + common,
                            tone(lo / 2 * np.exp(-0.3j)), tone(-lo / 2 * np.exp(-0.3j))])


def write_run(folder, runs):
    index = []
    for number, (frequency, periods, table) in enumerate(runs, 1):
        np.savetxt(folder / f"lo_leak_{number}.txt", table)
        index.append(f"lo_leak_{number}.txt {frequency:.3E} {periods}\n")
    (folder / "lo_leak.txt").write_text("".join(index))


def test_amplitude_on_uneven_steps():
    time = uneven_time(7556e6, 20)
    table = waves(time, 7556e6, 30e-6 * np.exp(1j), -10e-6)
    found = lo_leak.amplitudes(time, table[:, 1:], 7556e6)
    assert found[0] == pytest.approx(30e-6 * np.exp(1j), abs=1e-9)
    assert found[1] == pytest.approx(-10e-6, abs=1e-9)
    assert abs(found[2] - found[3]) == pytest.approx(0.85, rel=1e-6)


def test_power_of_a_known_amplitude():
    assert lo_leak.dbm(1.0, 50, "tone") == pytest.approx(10.0, abs=1e-9)
    assert lo_leak.dbm(-0.1, 100, "tone") == pytest.approx(10 * math.log10(0.01 / 200 / 1e-3), abs=1e-9)


@pytest.mark.parametrize("rfp, rfn", [(40e-6, -10e-6), (10e-6, -40e-6), (40e-6, 10e-6), (-10e-6, -40e-6)])
def test_differential_and_common_mode_in_every_order(tmp_path, monkeypatch, capsys, rfp, rfn):
    time = uneven_time(5972e6, 20)
    write_run(tmp_path, [(5972e6, 20, waves(time, 5972e6, rfp, rfn))])
    found = printed_lists(tmp_path, monkeypatch, capsys)
    assert found["lo_diff_dbm"] == pytest.approx([dbm(rfp - rfn, 100)], abs=1e-3)
    assert found["lo_cm_dbm"] == pytest.approx([dbm((rfp + rfn) / 2, 25)], abs=1e-3)
    assert found["lo_pin_v"] == pytest.approx([0.85], abs=1e-4)


def test_every_frequency_is_printed_in_order(tmp_path, monkeypatch, capsys):
    levels = {3332e6: 1e-4, 5972e6: 3e-4, 7556e6: 2e-4}
    runs = []
    for frequency, level in levels.items():
        time = uneven_time(frequency, 20)
        runs.append((frequency, 20, waves(time, frequency, level, -level)))
    write_run(tmp_path, runs)
    found = printed_lists(tmp_path, monkeypatch, capsys)
    assert found["lo_mhz"] == [3332, 5972, 7556]
    assert found["lo_diff_dbm"] == pytest.approx([dbm(2 * level, 100) for level in levels.values()], abs=1e-3)


@pytest.mark.parametrize("lo", [0.894, 0.5, 0.0])
def test_lo_outside_its_band_fails(tmp_path, monkeypatch, capsys, lo):
    time = uneven_time(3332e6, 20)
    write_run(tmp_path, [(3332e6, 20, waves(time, 3332e6, 20e-6, -20e-6, lo=lo))])
    with pytest.raises(MeasureError, match="does not reach the gates"):
        printed_lists(tmp_path, monkeypatch, capsys)


def test_no_leakage_at_all_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time(3332e6, 20)
    table = waves(time, 3332e6, 0, 0)
    table[:, 1:3] = 0
    write_run(tmp_path, [(3332e6, 20, table)])
    with pytest.raises(MeasureError, match="no LO"):
        printed_lists(tmp_path, monkeypatch, capsys)


# BAD INPUT

def good_table():
    return waves(uneven_time(5972e6, 20), 5972e6, 20e-6, -20e-6)


@pytest.mark.parametrize("index", ["", "lo_leak_1.txt 5.972E+09\n", "lo_leak_1.txt x 20\n",
                                   "lo_leak_1.txt 5.972E+09 20.5\n", "lo_leak_1.txt -5.972E+09 20\n",
                                   "lo_leak_1.txt 5.972E+09 20\nlo_leak_1.txt 5.972E+09 20\n",
                                   "lo_leak_1.txt 5.972E+09 20\nlo_leak_2.txt 5.972E+09 20\n",
                                   "lo_leak_1.txt 5.972E+09 30\n", "lo_leak_1.txt nan 20\n"])
def test_bad_index_fails(tmp_path, monkeypatch, capsys, index):
    np.savetxt(tmp_path / "lo_leak_1.txt", good_table())
    (tmp_path / "lo_leak.txt").write_text(index)
    with pytest.raises(MeasureError):
        printed_lists(tmp_path, monkeypatch, capsys)


def garble(table, how):
    if how == "columns":
        return table[:, :4]
    if how == "rows":
        return table[:40]
    if how == "nan":
        table[100, 2] = np.nan
    if how == "time":
        table[[100, 101], 0] = table[[101, 100], 0]
    return table


@pytest.mark.parametrize("how", ["columns", "rows", "nan", "time"])
def test_garbled_waves_fail(tmp_path, monkeypatch, capsys, how):
    write_run(tmp_path, [(5972e6, 20, garble(good_table(), how))])
    with pytest.raises(MeasureError):
        printed_lists(tmp_path, monkeypatch, capsys)


def test_text_in_the_waves_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(5972e6, 20, good_table())])
    with open(tmp_path / "lo_leak_1.txt", "a") as waves_file:
        waves_file.write("1e-8 x 0 0 0\n")
    with pytest.raises(MeasureError):
        printed_lists(tmp_path, monkeypatch, capsys)


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        printed_lists(tmp_path, monkeypatch, capsys)
    (tmp_path / "lo_leak.txt").write_text("lo_leak_1.txt 5.972E+09 20\n")
    with pytest.raises(MeasureError):
        printed_lists(tmp_path, monkeypatch, capsys)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        lo_leak.main()
