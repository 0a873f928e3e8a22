import math

import numpy as np
import pytest

from tests.test_benches import if_response, post, run_bench
from tools import twotone
from tools.measure import MeasureError

PERIOD = 25e-9
TIMING = {"tone_dbm": -30, "second_tone_dbm": -25, "first_start": 125e-9, "level_step": 175e-9,
          "second_start": 200e-9, "period": PERIOD}
TIME = np.arange(124e-9, 250e-9 + 1e-13, 2e-12)
STEP_DB = 5
RATIO = 10 ** (STEP_DB / 20)
FREQUENCIES = {"im3_low": 120e6, "fund_low": 160e6, "fund_high": 200e6, "im3_high": 240e6}


def tones(time, amplitudes):
    """Cosines at the IF bins with these amplitudes, each with a phase of its own."""
    wave = np.zeros_like(time)
    for n, (name, amplitude) in enumerate(amplitudes.items()):
        wave += amplitude * np.cos(2 * np.pi * FREQUENCIES[name] * time + 0.7 * n)
    return wave


def two_levels(first, second, time=TIME):
    """The first level, then the second from 10 ns after the level step."""
    return np.where(time < TIMING["level_step"] + 10e-9, tones(time, first), tones(time, second))


def polynomial(time, amplitude, coefficients):
    """y = sum of a_n x^n for two equal tones at 160 and 200 MHz."""
    x = amplitude * (np.cos(2 * np.pi * 160e6 * time) + np.cos(2 * np.pi * 200e6 * time))
    return sum(a * x**n for n, a in coefficients.items())


def write_run(folder, wave, time=TIME, timing=TIMING):
    (folder / "tones.txt").write_text("".join(f"{name} {value}\n" for name, value in timing.items()))
    np.savetxt(folder / "if.txt", np.column_stack([time, wave]))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    twotone.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def exponential_bin(size, tau, start, harmonic):
    """Complex amplitude of size exp(-t/tau) at a harmonic of one period from start, phase at start."""
    rate = 1 / tau + 2j * np.pi * harmonic / PERIOD
    return 2 * size / PERIOD * math.exp(-start / tau) * (1 - np.exp(-rate * PERIOD)) / rate


FIRST = {"im3_low": 4e-5, "fund_low": 0.05, "fund_high": 0.05, "im3_high": 5e-5}


# INTERCEPT AND SLOPE

def test_known_intercept():
    assert twotone.intercept(-30, 1.0, 0.01) == pytest.approx(-10, abs=1e-9)
    assert twotone.intercept(-30, 1.0, 0.02) == pytest.approx(-10 - 3.0103, abs=1e-3)


def test_cubic_amplifier_against_its_closed_form():
    # y = x - x^3 / 3 with two equal tones of 10 mV; the IIP3 amplitude is sqrt(4/3 * 3) = 2 V.
    amplitude = 0.01
    wave = polynomial(TIME, amplitude, {1: 1, 3: -1 / 3})
    bins = {name: abs(value) for name, value in twotone.period_bins(TIME, wave, 150e-9, PERIOD).items()}
    assert bins["fund_low"] == pytest.approx(amplitude - 9 / 4 / 3 * amplitude**3, rel=1e-6)
    assert bins["im3_high"] == pytest.approx(3 / 4 / 3 * amplitude**3, rel=1e-6)
    tone_dbm = 10 * np.log10(amplitude**2 / 2 / 50 / 1e-3)
    iip3 = twotone.intercept(tone_dbm, bins["fund_low"], bins["im3_low"])
    assert iip3 == pytest.approx(10 * np.log10(2.0**2 / 2 / 50 / 1e-3), abs=0.01)


@pytest.mark.parametrize("fifth", [0, 2.0])
def test_slope_of_a_polynomial(fifth):
    # IM3 is |3/4 a3 A^3 + 25/8 a5 A^5|, so a pure cubic gives exactly 3.
    coefficients, amplitude = {1: 1, 3: -1 / 3, 5: fifth}, 0.05
    first = twotone.settled_level(TIME, polynomial(TIME, amplitude, coefficients), 125e-9, PERIOD, -30)[0]
    second = twotone.settled_level(TIME, polynomial(TIME, amplitude * RATIO, coefficients), 125e-9, PERIOD, -25)[0]
    slopes = twotone.im3_slopes(first, second, STEP_DB)

    def intermod(a):
        return abs(3 / 4 * coefficients[3] * a**3 + 25 / 8 * fifth * a**5)
    expected = 20 * math.log10(intermod(amplitude * RATIO) / intermod(amplitude)) / STEP_DB
    assert slopes["low"] == pytest.approx(expected, abs=1e-4)
    assert slopes["high"] == pytest.approx(expected, abs=1e-4)
    assert (expected == pytest.approx(3, abs=1e-9)) == (fifth == 0)
    assert fifth == 0 or expected < 2.8


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worst_side_in_both_orders(worse):
    tones = {"tone_dbm": -30, "fund_low": 1.0, "fund_high": 1.0, "im3_low": 0.01, "im3_high": 0.01}
    tones[f"im3_{worse}"] = 0.1
    result, low, high = twotone.worst_intercept(tones)
    assert result == pytest.approx(-20)
    assert (low < high) == (worse == "low")


@pytest.mark.parametrize("worse", ["low", "high"])
def test_main_prints_the_worse_side(tmp_path, monkeypatch, capsys, worse):
    # The worse side has twice the IM3 and rises 14 dB for the 5 dB step, the other side 15 dB.
    other = "high" if worse == "low" else "low"
    first = {"fund_low": 0.05, "fund_high": 0.05, f"im3_{worse}": 2e-4, f"im3_{other}": 1e-4}
    second = {"fund_low": 0.05 * RATIO, "fund_high": 0.05 * RATIO,
              f"im3_{worse}": 2e-4 * 10 ** (14 / 20), f"im3_{other}": 1e-4 * 10 ** (15 / 20)}
    write_run(tmp_path, two_levels(first, second))
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(0.05 / 2e-4), abs=1e-3)
    assert printed[f"iip3_{worse}_dbm"] == pytest.approx(printed["iip3_dbm"], abs=1e-9)
    assert printed[f"iip3_{other}_dbm"] == pytest.approx(-30 + 10 * math.log10(0.05 / 1e-4), abs=1e-3)
    assert printed["im3_slope"] == pytest.approx(2.8, abs=1e-3)
    assert printed[f"im3_slope_{worse}"] == pytest.approx(2.8, abs=1e-3)
    assert printed[f"im3_slope_{other}"] == pytest.approx(3.0, abs=1e-3)
    assert printed["im3_change_pct"] < 1e-6 and printed["im3_change_second_pct"] < 1e-6


# SETTLING

def test_change_of_a_known_exponential_drift():
    size, tau, start = 2e-3, 30e-9, 125e-9
    wave = tones(TIME, FIRST) + size * np.exp(-TIME / tau)
    earlier = twotone.period_bins(TIME, wave, start, PERIOD)
    later = twotone.period_bins(TIME, wave, start + PERIOD, PERIOD)
    expected = []
    for name in ("im3_low", "im3_high"):
        harmonic = twotone.BINS[name]
        settled = twotone.period_bins(TIME, tones(TIME, FIRST), start, PERIOD)[name]
        drift = [exponential_bin(size, tau, t, harmonic) for t in (start, start + PERIOD)]
        expected.append(abs(drift[1] - drift[0]) / abs(settled + drift[1]))
    assert twotone.im3_change(earlier, later) == pytest.approx(max(expected), rel=1e-3)
    assert 0.02 < max(expected) < 0.2


@pytest.mark.parametrize("target, settled", [(0.025, True), (0.1, False)])
def test_drift_against_the_band(target, settled):
    # The drift is sized to change the low IM3 by the target between the periods.
    tau, start = 30e-9, 125e-9
    harmonic = twotone.BINS["im3_low"]
    unit = abs(exponential_bin(1.0, tau, start + PERIOD, harmonic) - exponential_bin(1.0, tau, start, harmonic))
    size = target * FIRST["im3_low"] / unit
    wave = tones(TIME, FIRST) + size * np.exp(-TIME / tau)
    if settled:
        change = twotone.settled_level(TIME, wave, start, PERIOD, -30)[1]
        assert change == pytest.approx(target, rel=0.1)
    else:
        with pytest.raises(MeasureError, match="changed"):
            twotone.settled_level(TIME, wave, start, PERIOD, -30)


def test_a_drifting_run_fails_in_main(tmp_path, monkeypatch, capsys):
    second = {name: value * (RATIO if name.startswith("fund") else RATIO**3) for name, value in FIRST.items()}
    write_run(tmp_path, two_levels(FIRST, second) + 0.05 * np.exp(-TIME / 40e-9))
    with pytest.raises(MeasureError, match="-30 dBm"):
        run_main(tmp_path, monkeypatch, capsys)


# STAND-INS WITH A DRIFTING GAIN

def test_stand_in_drifting_too_slowly_fails(tmp_path, monkeypatch, capsys):
    run_bench("bench_twotone_drift_slow.sp", tmp_path)
    with pytest.raises(MeasureError, match="changed"):
        post(twotone, tmp_path, monkeypatch, capsys)


def test_stand_in_settled_in_time_reads_the_cubic(tmp_path, monkeypatch, capsys):
    run_bench("bench_twotone_drift_fast.sp", tmp_path)
    amplitude, cubic = 14.14e-3, 20
    fundamental = amplitude - cubic * 9 / 4 * amplitude**3
    intermod = cubic * 3 / 4 * amplitude**3
    low = -30 + 10 * math.log10(fundamental * if_response(160e6) / (intermod * if_response(120e6)))
    printed = post(twotone, tmp_path, monkeypatch, capsys)
    assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
    assert printed["im3_change_pct"] < 0.1


# BAD INPUTS

def good_wave():
    second = {name: value * (RATIO if name.startswith("fund") else RATIO**3) for name, value in FIRST.items()}
    return two_levels(FIRST, second)


@pytest.mark.parametrize("text", ["",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\n",
                                  "tone_dbm -30\nsecond_tone_dbm x\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod 25e-9\n",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod 25e-9\nextra 3\n",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod nan\n",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod -25e-9\n",
                                  "tone_dbm -30\nsecond_tone_dbm -30\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod 25e-9\n",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 130e-9\nlevel_step 175e-9\nsecond_start 200e-9\nperiod 25e-9\n",
                                  "tone_dbm -30\nsecond_tone_dbm -25\nfirst_start 125e-9\nlevel_step 175e-9\nsecond_start 170e-9\nperiod 25e-9\n"])
def test_bad_timing_fails(tmp_path, monkeypatch, capsys, text):
    write_run(tmp_path, good_wave())
    (tmp_path / "tones.txt").write_text(text)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_good_run_passes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, good_wave())
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["im3_slope"] == pytest.approx(3, abs=1e-3)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("garble", ["columns", "falling", "nan", "short", "coarse", "text", "empty"])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, garble):
    time, wave = TIME.copy(), good_wave()
    write_run(tmp_path, wave)
    table = np.column_stack([time, wave])
    if garble == "columns":
        table = np.column_stack([time, wave, wave])
    elif garble == "falling":
        table[1000:1010, 0] = table[1000, 0]
    elif garble == "nan":
        table[40000, 1] = np.nan
    elif garble == "short":
        table = table[time < 240e-9]
    elif garble == "coarse":
        table = table[::5]
    if garble == "text":
        (tmp_path / "if.txt").write_text("time if\n1 x\n")
    elif garble == "empty":
        (tmp_path / "if.txt").write_text("")
    else:
        np.savetxt(tmp_path / "if.txt", table)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["tones.txt", "if.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, good_wave())
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


# DEAD OR STUCK CIRCUITS

@pytest.mark.parametrize("case", ["dead", "stuck", "stuck_with_noise", "not_growing", "im3_over_tone"])
def test_dead_or_stuck_circuit_fails(tmp_path, monkeypatch, capsys, case):
    generator = np.random.default_rng(1)
    if case == "dead":
        wave = np.zeros_like(TIME)
    elif case == "stuck":
        wave = np.full_like(TIME, 0.8)
    elif case == "stuck_with_noise":
        wave = 0.8 + 1e-9 * generator.standard_normal(TIME.size)
    elif case == "not_growing":
        wave = tones(TIME, FIRST)
    else:
        loud = dict(FIRST, im3_high=0.06)
        wave = two_levels(loud, {name: value * RATIO for name, value in loud.items()})
    write_run(tmp_path, wave)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)
