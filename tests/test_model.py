import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import __main__ as model_main
from model import decks, mixer, netlist
from model.__main__ import (BANDS_HZ, COMPRESSION_DBM, MISMATCH_LIB, SWEEP_HZ, admittance_of, compression, drive,
                            gm_load, if_impedance, lo_grid, lo_tag, mismatch_coefficients, mismatch_steps,
                            nearest_band, noise_estimate, norton_at, norton_source, one_tone, point_of, quad_input,
                            read_figure, read_norton, sections, switching_factors, two_tone)
from model.ngspice import DeckPool, device_noise, read_columns, read_printed, run_deck
from tools.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
PHASES = mixer.frozen_phases(8)
CASE = "rf6072_if100"


def write_point(path, values, frequency=6072e6):
    """One AC point as wrdata writes it: a header, then the frequency and re, im of each vector."""
    numbers = [frequency] + [part for value in values for part in (value.real, value.imag)]
    path.write_text(" frequency  vectors\n" + " ".join(f"{number:.12e}" for number in numbers) + "\n")


def write_printed(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


# TONES AND RESAMPLING

def test_tone_gives_amplitude_and_phase_of_a_sine():
    step = 2e-12
    time = step * np.arange(12500)
    wave = 0.3 * np.sin(2 * np.pi * 160e6 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 200e6 * time)
    found = mixer.tone(wave, step, 160e6)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(0.4 - np.pi / 2, abs=1e-9)
    assert mixer.tone(wave, step, 200e6) == pytest.approx(0.05, abs=1e-12)


def test_tone_of_a_part_period_fails():
    step = 2e-12
    with pytest.raises(MeasureError):
        mixer.tone(np.ones(12400), step, 160e6)


def test_windowed_tone_sees_through_a_drift_and_a_near_tone():
    step, count = 1e-12, 50000
    time = np.arange(count) * step
    drift = 1e-3 * time / (count * step)
    wave = np.cos(2 * np.pi * 160e6 * time) + 1e-3 * np.sin(2 * np.pi * 120e6 * time) + drift
    windowed = abs(mixer.windowed_tone(wave, step, 120e6))
    assert windowed == pytest.approx(1e-3, rel=1e-2)
    assert abs(mixer.windowed_tone(wave, step, 160e6)) == pytest.approx(1.0, rel=1e-6)
    assert abs(abs(mixer.tone(wave, step, 120e6)) - 1e-3) > 3 * abs(windowed - 1e-3)


def test_resample_of_uneven_steps_keeps_the_tone():
    # Alternate 0.3 and 0.7 ps, as a variable-step transient writes its points.
    time = np.cumsum(np.tile([0.3e-12, 0.7e-12], 6000))
    wave = 0.2 * np.cos(2 * np.pi * 1e9 * time - 1.1)
    step = 2e-12
    grid = mixer.resample(time, wave, 1e-9, step, 2000)
    found = mixer.tone(grid, step, 1e9)
    assert abs(found) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(found) == pytest.approx(-1.1, abs=1e-4)


@pytest.mark.parametrize("start, count", [(-1e-12, 100), (0.0, 4000), (5.9e-9, 100)])
def test_resample_outside_the_run_fails(start, count):
    time = np.linspace(0, 6e-9, 601)
    with pytest.raises(MeasureError):
        mixer.resample(time, np.zeros_like(time), start, 2e-12, count)


# PERIODIC TRANSIENT

def test_switching_factors_of_a_linear_commutator():
    # IF current = switched current times cos(LO): the LO fundamental is 1 rather than 4/pi,
    # so eta_q is the division times pi/4.
    f_lo = 5972e6
    f_probe, window, step, _ = decks.probe_window(f_lo)
    time = decks.SETTLE_S - 10 * step + np.cumsum(np.tile([0.4e-12, 0.6e-12], round(window / 1e-12) + 40))
    lo = np.cos(2 * np.pi * f_lo * time)
    i_cc = 2e-3 * np.cos(2 * np.pi * (f_lo + f_probe) * time + 0.3)
    i_switched = 0.7 * i_cc
    columns = [i_cc / 2, -i_cc / 2, i_switched / 2, -i_switched / 2,
               i_switched * lo / 2, -i_switched * lo / 2, 0.6 + 0.4 * lo, 0.6 - 0.4 * lo]
    found = switching_factors(np.column_stack([time] + columns), f_lo)
    assert found["eta_q"] == pytest.approx(0.7 * np.pi / 4, rel=2e-3)
    assert found["gate_amplitude"] == pytest.approx(0.8, rel=2e-3)
    assert found["source_share"] == pytest.approx(0.7, rel=2e-3)
    # 2 mA of Cc current from 4.47 mV of EMF a side
    assert found["i_cc"] == pytest.approx(2e-3 / (2 * 4.47e-3), rel=2e-3)
    assert found["f_probe_rf"] == pytest.approx(f_lo * 25 / 24)


def test_eta_q_of_an_ideal_commutator():
    assert mixer.eta_q(2 / np.pi * 0.7e-3, -1e-3j) == pytest.approx(0.7)


def test_lo_grid_holds_every_band_and_both_sweep_ends():
    grid = lo_grid()
    assert grid == sorted(grid)
    assert grid[0] == pytest.approx(3000e6) and grid[-1] == pytest.approx(7900e6)
    assert grid[1:-1] == pytest.approx([f - 100e6 for f in BANDS_HZ])


@pytest.mark.parametrize("power, tag", [(-6, "m6p0"), (-4.5, "m4p5"), (0, "p0p0"), (3, "p3p0")])
def test_lo_tags(power, tag):
    assert lo_tag(power) == tag


def test_lo_power_convention():
    # 0.447 V EMF a side behind 50 ohm is 0 dBm available from the 100 ohm differential source
    assert mixer.emf_of_dbm(0) == pytest.approx(decks.LO_EMF, rel=1e-3)
    assert mixer.emf_of_dbm(-6) == pytest.approx(0.447 / 1.9953, rel=1e-3)
    for power in (-30.0, -6.0, 3.0):
        assert mixer.emf_dbm(mixer.emf_of_dbm(power)) == pytest.approx(power, abs=1e-9)


# NORTON EQUIVALENT

def side_network(frequency, y_load=None, emf=1.0, test=0.0):
    """Per-side nodal solution of a pin behind 50 ohm (of a 0.5 V EMF a side), its 50 ohm
    termination, 1 pF to a gate with 10 kohm and 200 fF to ground, 20 mS from the gate into
    X, 50 fF gate to X, 300 ohm || 150 fF at X, an optional load and a test current into X."""
    w = 2j * np.pi * frequency
    g_in, y_gate = w * 1e-12, 1e-4 + w * 200e-15
    y_fb, y_out = w * 50e-15, 1 / 300 + w * 150e-15
    load = y_load or 0
    matrix = np.array([[1 / 50 + 1 / 50 + g_in, -g_in, 0],
                       [-g_in, g_in + y_gate + y_fb, -y_fb],
                       [0, 0.02 - y_fb, y_out + y_fb + load]])
    pin, _, x = np.linalg.solve(matrix, np.array([emf / 2 / 50, 0, test]))
    return pin, x


def test_norton_and_loaded_drain_of_a_linear_network():
    f = 6072e6
    y_load = 1 / 40 + 2j * np.pi * f * 0.3e-12
    pin_open, x_open = side_network(f)
    pin_test, x_test = side_network(f, emf=0.0, test=1.0)
    # differential: the P side as solved, the N side its negative
    open_x, open_pin, test_x, test_pin = 2 * x_open, 2 * pin_open, 2 * x_test, 2 * pin_test
    current, impedance = mixer.norton(open_x, test_x)
    assert impedance == pytest.approx(x_test, rel=1e-12)
    assert current == pytest.approx(x_open / x_test, rel=1e-12)

    pin, x = side_network(f, y_load=y_load)
    i_cc, v_pin = mixer.loaded_drain(open_x, open_pin, test_x, test_pin, y_load)
    assert i_cc == pytest.approx(2 * y_load * x, rel=1e-9)
    assert v_pin == pytest.approx(2 * pin, rel=1e-9)
    assert mixer.gm_eff(open_x, open_pin, test_x, test_pin, y_load) == pytest.approx(abs(y_load * x / pin), rel=1e-9)


def test_norton_without_impedance_fails():
    with pytest.raises(MeasureError):
        mixer.norton(1.0, 0.0)


def test_norton_from_the_transconductor_deck_through_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    stand_in = CASES / "model_gm_side.spice"
    run = run_deck(tmp_path, "gm_ac", decks.gm_ac_deck([stand_in]))
    norton = read_norton(run)
    f = 6072e6
    y_load = 1 / 40 + 2j * np.pi * f * 0.3e-12
    expected_pin, expected_x = side_network(f, y_load=y_load)
    gm, i_cc = drive(norton, lambda frequency: y_load, f)
    assert i_cc == pytest.approx(abs(2 * y_load * expected_x), rel=1e-4)
    assert gm == pytest.approx(abs(y_load * expected_x / expected_pin), rel=1e-4)
    current, impedance = mixer.norton(*(norton_at(norton, f)[i] for i in (0, 2)))
    pin_test, x_test = side_network(f, emf=0.0, test=1.0)
    assert impedance == pytest.approx(x_test, rel=1e-4)


def test_norton_source_sets_the_drive_and_admittance(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = run_deck(tmp_path, "gm_ac", decks.gm_ac_deck([CASES / "model_gm_side.spice"]))
    norton = read_norton(run)
    tones, (resistance, capacitance) = norton_source(norton, [6072e6], 0.01)
    pin_open, x_open = side_network(6072e6)
    pin_test, x_test = side_network(6072e6, emf=0.0, test=1.0)
    assert tones[0][1] == pytest.approx(x_open / x_test * 2 * 0.01, rel=1e-4)
    admittance = 1 / x_test
    assert 1 / resistance == pytest.approx(admittance.real, rel=1e-4)
    assert 2 * np.pi * 6072e6 * capacitance == pytest.approx(admittance.imag, rel=1e-4)


@pytest.mark.parametrize("text", [None, "f a b c d e f\n1 2 3 4 5 6 7\n"])
def test_a_short_or_missing_norton_run_fails(tmp_path, text):
    for name in ("open", "test"):
        if text is not None:
            (tmp_path / f"{name}.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_norton(tmp_path)


def test_norton_current_enters_x_with_its_phase(tmp_path, monkeypatch):
    # The Norton lines into 1 ohm read back, in the tone convention, as the complex current given.
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    current = 2e-3 * np.exp(0.7j)
    lines = decks.norton_lines([(1e9, current)], (1.0, 1e-18))
    deck = "\n".join(["Khamix model test: Norton source into 1 ohm", *lines,
                      ".control", "set num_threads=1", "set wr_singlescale", "tran 1p 4n 0 1p",
                      "wrdata wave.txt v(xp) v(xn)", ".endc", ".end", ""])
    run = run_deck(tmp_path, "norton", deck)
    rows = read_columns(run / "wave.txt", 3)
    grid = mixer.resample(rows[:, 0], rows[:, 1], 1e-9, 1e-12, 3000)
    assert mixer.tone(grid, 1e-12, 1e9) == pytest.approx(current, rel=1e-3)
    opposite = mixer.resample(rows[:, 0], rows[:, 2], 1e-9, 1e-12, 3000)
    assert mixer.tone(opposite, 1e-12, 1e9) == pytest.approx(-current, rel=1e-3)


@pytest.mark.parametrize("admittance", [0.01 - 0.002j, -0.01 + 0.002j])
def test_an_admittance_that_is_no_r_and_c_fails(admittance):
    with pytest.raises(MeasureError):
        mixer.parallel_rc(admittance, 6e9)


def test_parallel_rc_and_the_dc_block():
    f = 6100e6
    resistance, capacitance = mixer.parallel_rc(0.02 + 0.01j, f)
    assert resistance == pytest.approx(50) and capacitance == pytest.approx(0.01 / (2 * np.pi * f))
    y = 0.017 + 0.011j
    r, c = gm_load(y, f)
    through = 1 / (1 / (2j * np.pi * f * decks.DC_BLOCK_F) + 1 / (1 / r + 2j * np.pi * f * c))
    assert through == pytest.approx(y, rel=1e-9)


@pytest.mark.parametrize("frequency", [0.5e9, 3.5e9])
def test_interpolation_outside_fails(frequency):
    with pytest.raises(MeasureError):
        mixer.interpolate([1e9, 2e9, 3e9], [1, 2, 3], frequency)


def test_interpolation_of_complex_values():
    assert mixer.interpolate([1e9, 2e9], [1 + 2j, 3 - 2j], 1.25e9) == pytest.approx(1.5 + 1j)
    with pytest.raises(MeasureError):
        mixer.interpolate([2e9, 1e9], [1, 2], 1.5e9)


# FROZEN PHASES

def write_quad_case(folder, ratios, divisions, name="b6072", frequencies=(5808e6, 6072e6, 6336e6)):
    """Stand-in AC files of the quad input deck: IF over switched current, switched over Cc
    current at each phase, 1 A of test current, and a per-side admittance that alternates."""
    for k, (ratio, division) in enumerate(zip(ratios, divisions)):
        admittance = 0.017 + 0.011j + 0.004 * (-1) ** k
        i_cc = 1.0 * np.exp(0.1j)
        i_switched = division * i_cc * np.exp(-0.2j)
        values = [2 / admittance, i_cc, i_switched, ratio * i_switched]
        rows = [[f] + [part for value in values for part in (value.real, value.imag)] for f in frequencies]
        (folder / f"yl_{name}_k{k}.txt").write_text(
            " frequency vectors\n" + "".join(" ".join(f"{n:.12e}" for n in row) + "\n" for row in rows))


def write_if_case(folder, name="b6072", frequency=100e6):
    for k in range(8):
        admittance = 1 / 150 + 0.002j * (-1) ** k
        write_point(folder / f"if_{name}_{frequency / 1e6:.0f}_k{k}.txt", [1 / admittance], frequency)


QUAD_RATIOS = [0.92, 0.78, 0.52, 0.18, -0.18, -0.52, -0.78, -0.92]
QUAD_DIVISIONS = [0.62, 0.66, 0.70, 0.73, 0.73, 0.70, 0.66, 0.62]


@pytest.mark.parametrize("order", ["as run", "reversed", "rolled"])
@pytest.mark.parametrize("swapped", [False, True])
def test_quad_states_from_frozen_files(tmp_path, order, swapped):
    divisions = [1.35 - d for d in QUAD_DIVISIONS] if swapped else QUAD_DIVISIONS
    pairs = list(zip(QUAD_RATIOS, divisions))
    pairs = {"as run": pairs, "reversed": pairs[::-1], "rolled": pairs[4:] + pairs[:4]}[order]
    write_quad_case(tmp_path, *zip(*pairs))
    balanced, switched = mixer.quad_states(point_of(quad_input(tmp_path, "b6072", PHASES), 6072e6))
    expected = (0.62, 0.73) if swapped else (0.73, 0.62)
    assert (balanced["division"], switched["division"]) == pytest.approx(expected, abs=1e-9)
    assert abs(balanced["steering"] - 0.5) == pytest.approx(0.09, abs=1e-9)
    assert abs(switched["steering"] - 0.5) == pytest.approx(0.46, abs=1e-9)


def test_frozen_averages_take_admittances_not_impedances(tmp_path):
    write_quad_case(tmp_path, QUAD_RATIOS, QUAD_DIVISIONS)
    write_if_case(tmp_path)
    quad = quad_input(tmp_path, "b6072", PHASES)
    assert admittance_of(quad)(6000e6) == pytest.approx(0.017 + 0.011j, rel=1e-9)
    assert if_impedance(tmp_path, "b6072", 100e6, PHASES) == pytest.approx(150, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_steering_runs_from_4_to_96_percent(tmp_path, sign):
    write_quad_case(tmp_path, sign * np.linspace(-0.92, 0.92, 8), [0.7] * 8)
    steering = [state["steering"] for state in point_of(quad_input(tmp_path, "b6072", PHASES), 6072e6)]
    expected = np.linspace(0.04, 0.96, 8)
    assert steering == pytest.approx(list(expected if sign > 0 else expected[::-1]), abs=1e-9)


def test_a_frequency_off_the_section_fails(tmp_path):
    write_quad_case(tmp_path, QUAD_RATIOS, QUAD_DIVISIONS)
    quad = quad_input(tmp_path, "b6072", PHASES)
    with pytest.raises(MeasureError):
        point_of(quad, 6100e6)
    with pytest.raises(MeasureError):
        admittance_of(quad)(6400e6)
    write_quad_case(tmp_path, QUAD_RATIOS, QUAD_DIVISIONS, name="lo_m6p0", frequencies=(6072e6,))
    single = admittance_of(quad_input(tmp_path, "lo_m6p0", PHASES))
    assert single(6072e6) == pytest.approx(0.017 + 0.011j)
    with pytest.raises(MeasureError):
        single(6080e6)


def test_quasi_static_eta_of_linear_and_hard_steering():
    gm = 0.04
    linear = [gm * math.cos(phase) for phase in PHASES]
    assert mixer.quasi_static_eta(linear, PHASES, gm) == pytest.approx(math.pi / 4, rel=1e-12)
    # Hard switching at eight phases: the mean of |cos| at pi/16, 3 pi/16, 5 pi/16, 7 pi/16
    # is 0.640729, times pi/2.
    hard = [gm * math.copysign(1, math.cos(phase)) for phase in PHASES]
    assert mixer.quasi_static_eta(hard, PHASES, gm) == pytest.approx(1.006455, rel=1e-6)


@pytest.mark.parametrize("phase, drive", [(0, 0.4), (math.pi / 3, 0.2), (math.pi / 2, 0), (math.pi, -0.4)])
def test_frozen_gate_drive_follows_the_lo_phase(phase, drive):
    assert mixer.frozen_gate_drive(0.4, phase) == pytest.approx(drive, abs=1e-12)


@pytest.mark.parametrize("make", [
    lambda phases: decks.quad_input_deck(["core.spice"], [("b6072", 0.4, 5808e6, 6336e6, 67)], phases),
    lambda phases: decks.if_port_deck(["core.spice"], [("b6072", 0.4, [100e6])], phases, None),
    lambda phases: decks.noise_deck(["core.spice"], [("rf6072_if100", 100e6, 5972e6, 0.4)], phases),
    lambda phases: decks.offset_deck(["core.spice"], 0.4, phases, [])])
def test_frozen_decks_drive_half_the_gate_voltage_each_side(make):
    text = make([0, math.pi / 3, math.pi])
    drives = [float(line.split("=")[1]) for line in text.split("\n") if line.startswith("alter vdh dc")]
    assert drives == pytest.approx([0.2, 0.1, -0.2], abs=1e-6)


def test_decks_beside_each_other_keep_their_own_reference():
    for text in (decks.block_rest_deck(["core.spice"]), decks.if_port_deck(["core.spice"], [], [], None)):
        lines = text.split("\n")
        assert "iref vdd iref 100u" in lines and "irefg vdd irefg 100u" in lines
        assert [line for line in lines if line.startswith("xgm ")] == ["xgm xp xn rfp rfn irefg 0 vdd 0 khamix_gm_side"]


def test_conversion_gain_of_known_factors():
    gain = mixer.conversion_gain(0.05, 0.8, 150)
    assert gain == pytest.approx(3.819719, rel=1e-6)
    assert mixer.db20(gain) == pytest.approx(11.6406, abs=1e-4)
    with pytest.raises(MeasureError):
        mixer.db20(0.0)


@pytest.mark.parametrize("missing", ["yl_b6072_k5.txt", "if_b6072_100_k3.txt"])
def test_a_missing_phase_file_fails(tmp_path, missing):
    write_quad_case(tmp_path, QUAD_RATIOS, QUAD_DIVISIONS)
    write_if_case(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        quad_input(tmp_path, "b6072", PHASES)
        if_impedance(tmp_path, "b6072", 100e6, PHASES)


def test_no_phases_fails():
    with pytest.raises(MeasureError):
        mixer.quad_states([])


def test_sections_cover_the_grid_and_the_sweep():
    found = sections()
    start, stop, count = decks.GRID_HZ
    assert found[0][1] == start and found[-1][2] == stop
    for (name, low, high, points), centre in zip(found, BANDS_HZ):
        assert low <= centre - 100e6 and centre + 264e6 <= high or high == stop
        assert (high - low) / (points - 1) == pytest.approx((stop - start) / (count - 1))
    for frequency in SWEEP_HZ:
        band = nearest_band(frequency)
        section = next(s for s in found if s[0] == band)
        assert section[1] <= frequency <= section[2]


# TWO TONES

def two_tone_spectrum(a1, a3, amplitude):
    step = decks.STEP_S
    time = step * np.arange(round(decks.TWO_TONE["window"] / step))
    x = amplitude * (np.cos(2 * np.pi * 160e6 * time) + np.cos(2 * np.pi * 200e6 * time))
    y = a1 * x + a3 * x**3
    return {f: abs(mixer.tone(y, step, f)) for f in (120e6, 160e6, 200e6, 240e6)}


@pytest.mark.parametrize("a3", [-107.0, 107.0])
def test_cubic_gives_its_coefficients_and_intercept(a3):
    a1 = 3.2
    amplitudes = [14.14e-3, 25.1e-3, 44.7e-3]
    picks = [mixer.worst_tones(two_tone_spectrum(a1, a3, amplitude)) for amplitude in amplitudes]
    fundamentals, intermods = zip(*picks)
    assert intermods[0] == pytest.approx(0.75 * abs(a3) * amplitudes[0] ** 3, rel=1e-9)
    found_a1, found_a3 = mixer.two_tone_coefficients(amplitudes, fundamentals, intermods)
    assert found_a1 == pytest.approx(a1, rel=1e-9)
    assert found_a3 == pytest.approx(a3, rel=1e-9)
    assert mixer.intercept_amplitude(found_a1, found_a3) == pytest.approx(0.199688, rel=1e-5)
    assert mixer.im3_slope(amplitudes, intermods) == pytest.approx(3, abs=1e-9)


def write_record(path, time, values):
    path.write_text(" time v\n" + "".join(f"{t:.15e} {v:.15e}\n" for t, v in zip(time, values)))


@pytest.mark.parametrize("a3", [-0.006, 0.006])
def test_two_tone_records_of_a_cubic_at_rf(tmp_path, a3):
    # The transconductor's record: tones at 6080 and 6120 MHz after 10 ns, IM3 at 6040 and 6160 MHz.
    a1, step = 0.027, decks.TWO_TONE["step"]
    f1, f2 = decks.TWO_TONE["f1"], decks.TWO_TONE["f2"]
    time = 9e-9 + step * np.arange(round(61e-9 / step))
    paths = []
    for i, amplitude in enumerate([0.0447, 0.0795, 0.1414]):
        x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.5))
        paths.append(tmp_path / f"cc_{i}.txt")
        write_record(paths[-1], time, a1 * x + a3 * x**3 + 1e-4 * time / time[-1])
    intercept, slope = two_tone(paths, [0.0447, 0.0795, 0.1414], (2 * f1 - f2, f1, f2, 2 * f2 - f1))
    assert intercept == pytest.approx(math.sqrt(4 / 3 * a1 / abs(a3)), rel=2e-3)
    assert slope == pytest.approx(3, abs=0.01)


def test_two_tone_of_a_short_record_fails(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    write_record(tmp_path / "cc.txt", time, np.cos(2 * np.pi * 6080e6 * time))
    with pytest.raises(MeasureError):
        two_tone([tmp_path / "cc.txt"] * 2, [0.01, 0.02], (6040e6, 6080e6, 6120e6, 6160e6))


def test_emf_of_14_mv_a_side_is_minus_30_dbm():
    assert mixer.emf_dbm(14.14e-3) == pytest.approx(-30, abs=0.002)
    assert mixer.emf_dbm(2 * 14.14e-3) == pytest.approx(-30 + 6.0206, abs=0.002)


@pytest.mark.parametrize("amplitudes", [[0.01], [0.01, 0.01, 0.02]])
def test_two_tone_fit_needs_different_amplitudes(amplitudes):
    with pytest.raises(MeasureError):
        mixer.two_tone_coefficients(amplitudes, [1.0] * len(amplitudes), [1e-3] * len(amplitudes))


def test_two_tone_fit_of_a_missing_tone_fails():
    with pytest.raises(MeasureError):
        mixer.two_tone_coefficients([0.01, 0.02], [1.0, 0.0], [1e-3, 8e-3])


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worst_tones_take_each_side_in_turn(worse):
    better, poorer = {160e6: 1.0, 120e6: 0.01}, {200e6: 0.9, 240e6: 0.02}
    if worse == "low":
        better, poorer = {200e6: 1.0, 240e6: 0.01}, {160e6: 0.9, 120e6: 0.02}
    assert mixer.worst_tones({**better, **poorer}) == (0.9, 0.02)


@pytest.mark.parametrize("signs", [(-1, -1), (1, 1)])
def test_cascade_intercept_of_two_cubics(signs):
    # x -> a1 x + a3 x^3 -> b1 y + b3 y^3, with both third-order terms of one sign, adds in phase
    a1, a3 = 0.027, signs[0] * 0.006
    b1, b3 = 137.0, signs[1] * 137.0 * 4e4
    first = mixer.intercept_amplitude(a1, a3)
    second = mixer.intercept_amplitude(b1, b3) / a1
    expected = mixer.intercept_amplitude(a1 * b1, a3 * b1 + b3 * a1**3)
    assert mixer.cascade_intercept(first, second) == pytest.approx(expected, rel=1e-9)
    assert mixer.cascade_intercept(second, first) == pytest.approx(expected, rel=1e-9)
    assert mixer.cascade_intercept(1.0, 1.0) == pytest.approx(1 / math.sqrt(2))


def test_cascade_without_an_intercept_fails():
    with pytest.raises(MeasureError):
        mixer.cascade_intercept(0.0, 1.0)


# COMPRESSION

def cubic_gain_db(power_dbm, k=-12.0):
    amplitude = mixer.emf_of_dbm(power_dbm)
    return 20 * math.log10(abs(1 + k * amplitude**2))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_compression_point_of_a_known_curve(order):
    # 1 - 12 A^2 falls by 1 dB from its value at -30 dBm where it is 10^-0.05 of that
    powers = list(np.arange(-30, -4, 0.5))
    gains = [12 + cubic_gain_db(p) for p in powers]
    if order == "falling":
        powers, gains = powers[::-1], gains[::-1]
    reference = 1 - 12 * mixer.emf_of_dbm(-30) ** 2
    expected = mixer.emf_dbm(math.sqrt((1 - 10 ** -0.05 * reference) / 12))
    assert mixer.compression_point(powers, gains) == pytest.approx(expected, abs=0.02)


def test_compression_that_never_reaches_1_db_has_no_point():
    assert mixer.compression_point([-30, -20, -10], [12.0, 11.8, 11.5]) is None
    assert mixer.compression_point([-30, -20, -10], [12.0, 12.6, 13.3]) is None
    with pytest.raises(MeasureError):
        mixer.compression_point([-30], [12.0])
    with pytest.raises(MeasureError):
        mixer.compression_point([-30, -30], [12.0, 10.0])


def test_one_tone_and_compression_from_records(tmp_path):
    # The transconductor drops 0.5 dB at the top level, the quad's drive falls with it, and
    # the quad compresses as 1 - 4 A^2 in its own drive
    runs = {}
    gm_window = decks.gm_window(6072e6)
    for i, power in enumerate(COMPRESSION_DBM):
        emf = mixer.emf_of_dbm(power)
        gm_gain = 0.027 * (10 ** (-0.5 / 20) if i == len(COMPRESSION_DBM) - 1 else 1)
        time = 9e-9 + 2e-12 * np.arange(round((gm_window + 1.2e-9) / 2e-12))
        folder = tmp_path / f"gm_tone_{i}"
        folder.mkdir()
        write_record(folder / "cc.txt", time, gm_gain * emf * np.cos(2 * np.pi * 6072e6 * time + 0.2))
        runs[f"gm_tone_{i}"] = folder
        quad_gain = 1.9 * (1 - 4 * emf**2)
        time = 29e-9 + 2e-12 * np.arange(round(11.2e-9 / 2e-12))
        folder = tmp_path / f"quad_tone_{i}"
        folder.mkdir()
        write_record(folder / "wave.txt", time, quad_gain * emf * np.sin(2 * np.pi * 100e6 * time))
        runs[f"quad_tone_{i}"] = folder
    rows = compression(runs, 12.5)
    assert [row["p_in_dbm"] for row in rows] == COMPRESSION_DBM
    assert rows[0]["gain_db"] == pytest.approx(12.5, abs=1e-6)
    assert rows[-2]["transconductor_db"] == pytest.approx(0, abs=1e-6)
    assert rows[-2]["quad_db"] == pytest.approx(cubic_gain_db(COMPRESSION_DBM[-2], -4) - cubic_gain_db(-30, -4), abs=1e-4)
    assert rows[-1]["transconductor_db"] == pytest.approx(-0.5, abs=1e-4)
    # the quad's top level is read at the drive that the transconductor left, 0.5 dB under
    # -5 dBm, between the quad's own levels
    top = cubic_gain_db(-5, -4) - cubic_gain_db(-30, -4)
    assert rows[-2]["quad_db"] > rows[-1]["quad_db"] > top
    assert rows[-1]["quad_db"] == pytest.approx(cubic_gain_db(-5.5, -4) - cubic_gain_db(-30, -4), abs=0.1)
    assert rows[-1]["gain_db"] == pytest.approx(12.5 + rows[-1]["transconductor_db"] + rows[-1]["quad_db"], abs=1e-9)


def test_one_tone_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "cc.txt").write_text(" time v\n1e-9 0.1\n2e-9 x\n")
    with pytest.raises(MeasureError):
        one_tone(tmp_path / "cc.txt", 6072e6, decks.gm_window(6072e6))


# WORST PICKS

@pytest.mark.parametrize("values", [{"rf3432": 9.2, "rf6072": 8.1}, {"rf6072": 8.1, "rf3432": 9.2}])
def test_worst_in_both_orders(values):
    assert mixer.worst(values) == ("rf6072", 8.1)
    assert mixer.worst(values, lowest=False) == ("rf3432", 9.2)


@pytest.mark.parametrize("values", [{3432: -0.25, 6072: 0.16, 7656: 0.2}, {7656: 0.2, 6072: 0.16, 3432: -0.25},
                                    {3432: 0.25, 6072: -0.16, 7656: -0.2}])
def test_largest_error_in_every_order_and_sign(values):
    assert mixer.largest(values) == (3432, values[3432])


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        mixer.largest({})
    with pytest.raises(MeasureError):
        mixer.worst({})


# NOISE

SOURCE = 4 * 1.380649e-23 * 290 * 100


def test_source_noise_density():
    assert mixer.source_noise_density() == pytest.approx(1.601553e-18, rel=1e-6)


def test_noise_figure_of_known_densities():
    gain = 80.0
    transfer = [9e-4, 8e-4, 0.0, 0.0]
    assert mixer.noise_figure_dsb(gain, transfer, [0] * 4, 0.0) == pytest.approx(0, abs=1e-12)
    added = [SOURCE * t for t in transfer]
    assert mixer.noise_figure_dsb(gain, transfer, added, 0.0) == pytest.approx(3.0103, abs=1e-4)
    # Wanted is 80^2 x 1.60155e-18 x 1.7e-3 = 1.74249e-17 V^2/Hz; with 5.2e-17 of IF noise the
    # total is 3.98424 times that.
    assert mixer.noise_figure_dsb(gain, transfer, [0] * 4, 5.2e-17) == pytest.approx(6.0035, abs=1e-4)
    # The source at the third harmonic adds a ninth of its fundamental share.
    assert mixer.noise_figure_dsb(gain, [1e-3] * 4, [0] * 4, 0.0) == pytest.approx(0.4576, abs=1e-4)


def test_noise_figure_without_signal_fails():
    with pytest.raises(MeasureError):
        mixer.noise_figure_dsb(80.0, [0.0] * 4, [0.0] * 4, 1e-17)


def test_resistor_noise_through_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = run_deck(tmp_path, "noise", (CASES / "model_noise.sp").read_text())
    printed = read_printed(run / "noise.txt")
    found = device_noise(printed)

    # 600 ohm at the output, so r1 divides by 0.6 and the 3 kohm branches by 0.2
    thermal = 4 * 1.380649e-23 * 300.15  # ngspice's default 27 C
    expected = {"r1": math.sqrt(thermal * 1e3) * 0.6, "r2": math.sqrt(thermal * 3e3) * 0.2,
                "r.xbranch.r3": math.sqrt(thermal * 1e3) * 0.2, "r.xbranch.r4": math.sqrt(thermal * 2e3) * 0.2}
    assert found == pytest.approx(expected, rel=1e-4)
    total = math.sqrt(sum(value**2 for value in expected.values()))
    assert printed["onoise_spectrum"] == pytest.approx(total, rel=1e-4)
    assert printed["inoise_spectrum"] == pytest.approx(total / 0.6, rel=1e-4)


def test_device_noise_drops_the_kit_parts():
    printed = {"frequency": 1e8, "inoise_spectrum": 5e-8, "onoise_spectrum": 2.6e-9,
               "onoise_n.x1.nsg13_lv_nmos": 1.4e-9, "onoise_n.x1.nsg13_lv_nmos_idid": 1.4e-9,
               "onoise_n.x1.nsg13_lv_nmos_flicker": 6e-11, "onoise_n.x2.nr1": 3.2e-10,
               "onoise_n.x2.nr1_body thermal noise": 3.1e-10,
               "onoise_n.x2.nr1_end 1 resistance thermal noise": 2.6e-11}
    assert device_noise(printed) == {"n.x1.nsg13_lv_nmos": 1.4e-9, "n.x2.nr1": 3.2e-10}


def test_device_noise_keeps_a_device_named_like_a_part():
    printed = {"inoise_spectrum": 1e-8, "onoise_spectrum": 2e-9, "onoise_r1": 1e-9, "onoise_r1_thermal": 1e-9,
               "onoise_r1_b": 1.5e-9, "onoise_r1_b_thermal": 1.5e-9}
    assert device_noise(printed) == {"r1": 1e-9, "r1_b": 1.5e-9}


def write_noise_case(folder, transfers, rf_devices, if_devices):
    for k in range(len(rf_devices)):
        for n, transfer in enumerate(transfers):
            printed = {"frequency": 6e9, "inoise_spectrum": 1e-9 / math.sqrt(transfer), "onoise_spectrum": 1e-9}
            for path, density in rf_devices[k][n].items():
                printed[f"onoise_{path}"] = math.sqrt(density)
                printed[f"onoise_{path}_thermal"] = math.sqrt(density)
            write_printed(folder / f"noise_rf{n}_{CASE}_k{k}.txt", printed)
        printed = {"frequency": 1e8, "inoise_spectrum": 1e-7, "onoise_spectrum": 1e-8}
        printed.update({f"onoise_{path}": math.sqrt(density) for path, density in if_devices[k].items()})
        write_printed(folder / f"noise_if_{CASE}_k{k}.txt", printed)


def test_noise_estimate_counts_each_block_where_it_converts(tmp_path):
    phases = mixer.frozen_phases(2)
    eta, z_if = 0.8, 150.0
    gain = z_if * eta * 2 / math.pi
    transfers = [1e-3, 1e-3, 9e-4, 9e-4]
    wanted = gain**2 * SOURCE * 2e-3
    term, gm, load, bias = "r.xdut.xterm.r1", "n.xdut.xcore.xm1.nsg13_lv_nmos", \
        "n.xdut.xcore.xm2.nsg13_lv_pmos", "n.xdut.xbias.xm1.nsg13_lv_nmos"

    # RF side: as much noise as the source at the RF and image, 0.9 of it at the harmonics;
    # the IF devices are loud here and must not count
    rf_devices = [[{term: 0.25 * SOURCE * t, gm: 0.5 * SOURCE * t, load: 1.0, bias: 1.0} for t in transfers],
                  [{term: 0.25 * SOURCE * t, gm: 1.0 * SOURCE * t, load: 1.0, bias: 1.0} for t in transfers]]
    for phase in rf_devices:
        for n in (2, 3):
            phase[n][term], phase[n][gm] = 0.3 * SOURCE * transfers[n], 0.6 * SOURCE * transfers[n]
    if_devices = [{load: 1.0 * wanted, bias: 0.2 * wanted, term: 1.0, gm: 1.0},
                  {load: 0.6 * wanted, bias: 0.2 * wanted, term: 1.0, gm: 1.0}]
    write_noise_case(tmp_path, transfers, rf_devices, if_devices)

    nf, by_block, states = noise_estimate(tmp_path, CASE, phases, {"z_if": z_if}, eta,
                                          {"xm1": "transconductor", "xm2": "load"})
    assert nf == pytest.approx(10 * math.log10(3.19), abs=1e-6)
    shares = {block: value / wanted for block, value in by_block.items()}
    assert shares == pytest.approx({"termination": 0.28, "transconductor": 0.81, "load": 0.8, "bias": 0.2,
                                    "source, RF and image": 1.0, "source, third LO harmonic": 0.1}, rel=1e-6)
    assert states["switched"] / wanted == pytest.approx(1.2, rel=1e-6)
    assert states["balanced"] / wanted == pytest.approx(0.8, rel=1e-6)


# NETLIST VARIANT

CORE_TEXT = (CASES / "model_core.spice").read_text()


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line and line[0] in "xXvVhH"}


def test_frozen_core_splits_feeds_and_probes_the_quad():
    text, transistors = netlist.frozen_core(CORE_TEXT)
    lines = device_lines(text)
    header = text.split("\n")[0].split()
    assert header[:2] == [".subckt", "khamix_core_frozen"]
    assert header[-8:] == ["VLOBP", "VLOBN", "ICCP", "ICCN", "QSP", "QSN", "QIFP", "QIFN"]

    # feeds
    assert lines["X5"][1:3] == ["xquad_gp", "VLOBP"]
    assert lines["X6"][1:3] == ["VLOBN", "xquad_gn"]
    assert not [name for name, words in lines.items() if "VLOB" in words[1:]]

    # Cc and their probes
    assert lines["X3"][1:3] == ["xgm_xp", "model_ccp"]
    assert lines["X4"][1:3] == ["xgm_xn", "model_ccn"]
    assert lines["vccp"][1:4] == ["model_ccp", "sp", "0"]
    assert lines["vccn"][1:4] == ["model_ccn", "sn", "0"]

    # switches, drain first, between the probes; the sink and the nic stay on their nets
    switches = {name: (lines[name][1], lines[name][3]) for name in ("XM3", "XM4", "XM5", "XM6")}
    assert switches == {"XM3": ("model_qifp", "model_qsp"), "XM4": ("model_qifn", "model_qsp"),
                        "XM5": ("model_qifp", "model_qsn"), "XM6": ("model_qifn", "model_qsn")}
    assert lines["vqsp"][1:3] == ["sp", "model_qsp"] and lines["vqifn"][1:3] == ["model_qifn", "IFN"]
    assert lines["XM7"][1:4:2] == ["VSS", "sp"]
    assert (lines["XM9"][1], lines["XM9"][3]) == ("IFP", "xnic_sp")
    assert lines["hqifp"][1:] == ["QIFP", "VSS", "vqifp", "1"]

    # one gate source per transistor, in series with its own gate
    gates = {"XM1": "xgm_gnp", "XM2": "xgm_gpp", "XM3": "xquad_gp", "XM4": "xquad_gn", "XM5": "xquad_gn",
             "XM6": "xquad_gp", "XM7": "VBQ", "XM8": "vcmp", "XM9": "IFN", "XM10": "VREF"}
    sources = [name for name in lines if name.startswith("vvt")]
    assert len(sources) == len(transistors) == len(gates)
    for source, model, width, length, instance in transistors:
        device = next(name for name, words in lines.items() if name.startswith("XM") and
                      words[2] == f"model_vt{source[3:]}")
        assert lines[source][1:] == [gates[device], f"model_vt{source[3:]}", "0"]
        assert device.lower() == instance
    assert transistors[0] == ("vvt0", "sg13_lv_nmos", pytest.approx(6.3e-5), pytest.approx(0.13e-6), "xm1")
    assert transistors[1] == ("vvt1", "sg13_lv_pmos", pytest.approx(1.05e-4), pytest.approx(0.13e-6), "xm2")
    assert transistors[9] == ("vvt9", "sg13_lv_nmos", pytest.approx(5e-7), pytest.approx(1e-6), "xm10")


def test_frozen_core_keeps_junctions_on_their_nets():
    text, _ = netlist.frozen_core(CORE_TEXT)
    words = device_lines(text)["XM6"]
    values = netlist.parameters(words[6:])
    drain_area = values["ad"] if words[1] == "model_qifn" else values["as"]
    assert drain_area == "1.824e-11"


@pytest.mark.parametrize("device", ["X5", "X6", "X3", "X4", "XM4", "XM6"])
def test_frozen_core_without_a_feed_cc_or_switch_fails(device):
    text = "\n".join(line for line in CORE_TEXT.split("\n") if not line.startswith(device + " "))
    with pytest.raises(MeasureError):
        netlist.frozen_core(text)


def test_frozen_core_with_the_ports_already_split_fails():
    with pytest.raises(MeasureError):
        netlist.frozen_core(CORE_TEXT.replace("VLOB VREF", "VLOB VLOBP VREF", 1))


def test_frozen_mixer_gets_the_probe_ports():
    text = netlist.frozen_mixer((ROOT / "ip" / "khamix.spice").read_text())
    lines = device_lines(text.split(".ends khamix_frozen")[0])
    assert text.split("\n")[0].split()[-10:] == ["VSS", "VLOB", "VLOBP", "VLOBN", "ICCP", "ICCN", "QSP", "QSN",
                                                 "QIFP", "QIFN"]
    assert lines["xcore"][-9:] == ["VLOBP", "VLOBN", "ICCP", "ICCN", "QSP", "QSN", "QIFP", "QIFN",
                                   "khamix_core_frozen"]


def test_core_blocks_of_the_stand_in():
    assert netlist.core_blocks(CORE_TEXT) == {
        "xm1": "transconductor", "xm2": "transconductor", "x1": "transconductor", "x2": "transconductor",
        "x3": "transconductor", "x4": "transconductor",
        "x5": "quad switches", "x6": "quad switches", "x7": "quad switches", "xm3": "quad switches",
        "xm4": "quad switches", "xm5": "quad switches", "xm6": "quad switches",
        "xm7": "quad sinks", "xm8": "load", "x8": "load", "xm9": "nic", "xm10": "cmfb", "x9": "cmfb",
        "rfloat0": "core, other"}


def gated(text):
    """The stand-in core as the design view draws it, each gate behind a resistor."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0].startswith("XM"):
            lines.append(f"R{words[0]}_gate {words[2]} {words[0]}_gate 3.5")
            words[2] = f"{words[0]}_gate"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def test_frozen_core_finds_the_switches_behind_gate_resistors():
    text, transistors = netlist.frozen_core(gated(CORE_TEXT))
    lines = device_lines(text)
    switches = {name: (lines[name][1], lines[name][3]) for name in ("XM3", "XM4", "XM5", "XM6")}
    assert switches == {"XM3": ("model_qifp", "model_qsp"), "XM4": ("model_qifn", "model_qsp"),
                        "XM5": ("model_qifp", "model_qsn"), "XM6": ("model_qifn", "model_qsn")}
    assert "RXM4_gate xquad_gn XM4_gate 3.5" in text.split("\n")
    source = next(s for s, *_, instance in transistors if instance == "xm4")
    assert lines[source][1] == "XM4_gate"


def test_core_blocks_put_each_gate_resistor_with_its_device():
    plain = netlist.core_blocks(CORE_TEXT)
    blocks = netlist.core_blocks(gated(CORE_TEXT))
    for name, block in plain.items():
        assert blocks[name] == block
        if name.startswith("xm"):
            assert blocks[f"r{name}_gate"] == block


def test_block_split_of_the_stand_in():
    frozen, transistors = netlist.frozen_core(CORE_TEXT)
    text, ports, quad_transistors = netlist.block_cores(frozen, transistors)
    gm_text = text.split(".ends khamix_gm_block")[0]
    quad_text = text.split(".ends khamix_gm_block")[1]
    gm, quad = device_lines(gm_text), device_lines(quad_text)
    assert gm_text.split("\n")[0].split() == [".subckt", "khamix_gm_block", "RFP", "RFN", "VBN", "xgm_xp", "xgm_xn",
                                               "VDD", "VSS"]
    assert ports["khamix_quad_block"][:2] == ["xgm_xp", "xgm_xn"]
    assert "VLOBP" in ports["khamix_quad_block"] and "ICCP" in ports["khamix_quad_block"]
    # the transconductor and its feeds on one side, Cc with the probes and the quad on the other
    assert {"XM1", "XM2", "X1", "X2"} <= set(gm) and not {"X3", "X4", "XM3", "XM7"} & set(gm)
    assert {"X3", "X4", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10", "vccp", "hqifn"} <= set(quad)
    assert quad["X3"][1:3] == ["xgm_xp", "model_ccp"]
    assert [device[4] for device in quad_transistors] == ["xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10"]
    # each gate source stays with its transistor
    assert "vvt0" in gm and "vvt2" in quad


def test_block_split_keeps_each_gate_resistor_with_its_transistor():
    frozen, transistors = netlist.frozen_core(gated(CORE_TEXT))
    text, _, quad_transistors = netlist.block_cores(frozen, transistors)
    gm_text, quad_text = text.split(".ends khamix_gm_block")
    gm_lines = [line.split()[0] for line in gm_text.split("\n")[1:] if line]
    quad_lines = [line.split()[0] for line in quad_text.split("\n")[1:] if line]
    assert {"XM1", "XM2", "RXM1_gate", "RXM2_gate"} <= set(gm_lines)
    assert {"XM3", "RXM3_gate", "XM7", "RXM7_gate"} <= set(quad_lines)
    assert not {"RXM1_gate", "RXM2_gate"} & set(quad_lines)
    assert [device[4] for device in quad_transistors] == ["xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10"]

def test_a_capacitor_across_the_blocks_lands_on_vss_in_both():
    text = CORE_TEXT.replace(".ends khamix_core", "Cw9 xgm_gnp IFP 2e-16\n.ends khamix_core")
    frozen, transistors = netlist.frozen_core(text)
    split, _, _ = netlist.block_cores(frozen, transistors)
    gm_text, quad_text = split.split(".ends khamix_gm_block")
    assert device_lines(gm_text).get("Cw9") is None
    assert [line for line in gm_text.split("\n") if line.startswith("Cw9")] == ["Cw9 xgm_gnp VSS 2e-16"]
    assert [line for line in quad_text.split("\n") if line.startswith("Cw9")] == ["Cw9 VSS IFP 2e-16"]


def test_a_resistor_across_the_blocks_fails():
    text = CORE_TEXT.replace(".ends khamix_core", "X99 xgm_gnp IFP VSS rhigh l=3u w=0.5u b=0\n.ends khamix_core")
    frozen, transistors = netlist.frozen_core(text)
    with pytest.raises(MeasureError):
        netlist.block_cores(frozen, transistors)


def test_block_sides_take_the_bias_and_their_own_pins():
    frozen, transistors = netlist.frozen_core(CORE_TEXT)
    _, ports, _ = netlist.block_cores(frozen, transistors)
    sides = netlist.block_sides((ROOT / "ip" / "khamix.spice").read_text(), ports)
    gm_text, quad_text = sides.split(".ends khamix_gm_side")
    gm, quad = device_lines(gm_text), device_lines(quad_text)
    assert gm_text.split("\n")[0].split() == [".subckt", "khamix_gm_side", "XP", "XN", "RFP", "RFN", "IREF", "PD",
                                               "VDD", "VSS"]
    assert {"xterm", "xbias", "xwrp", "xwbn", "xgm"} <= set(gm) and not {"xwlp", "xwip", "xq"} & set(gm)
    assert gm["xgm"][1:] == ["RFP", "RFN", "VBN", "XP", "XN", "VDD", "VSS", "khamix_gm_block"]
    assert {"xbias", "xwlp", "xwip", "xq"} <= set(quad) and not {"xterm", "xwrp", "xgm"} & set(quad)
    assert quad["xq"][1:4] == ["XP", "XN", "LOP"] and quad["xq"][-1] == "khamix_quad_block"


def test_write_frozen_holds_every_variant(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CORE_TEXT)
    transistors = netlist.write_frozen(cells, ROOT / "ip" / "khamix.spice", tmp_path / "frozen.spice")
    text = (tmp_path / "frozen.spice").read_text()
    for name in ("khamix_core_frozen", "khamix_frozen", "khamix_gm_block", "khamix_quad_block", "khamix_gm_side",
                 "khamix_quad_side"):
        assert len([line for line in text.split("\n") if line.split()[:2] == [".subckt", name]]) == 1
    assert [device[4] for device in transistors] == ["xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10"]


def test_mixer_nodesets_rename_the_quad_side_into_the_core():
    frozen, _ = netlist.frozen_core(CORE_TEXT)
    rest = {"xdut.xbias.vbp": 0.45, "ifp": 0.78, "xdut.xq.xnic_sp": 0.2, "xdut.xq.model_ccp": 0.24,
            "xdut.xq.nowhere": 0.9, "xgm.xbias.vbp": 0.44, "srfp": 0.0}
    assert model_main.mixer_nodesets(rest, frozen) == {
        "xdut.xbias.vbp": 0.45, "ifp": 0.78, "xdut.xcore.xnic_sp": 0.2, "xdut.xcore.model_ccp": 0.24}


def test_mixer_nodesets_of_an_unrelated_rest_fail():
    frozen, _ = netlist.frozen_core(CORE_TEXT)
    with pytest.raises(MeasureError):
        model_main.mixer_nodesets({"xgm.xbias.vbp": 0.44, "srfp": 0.0}, frozen)


# MISMATCH

def test_pelgrom_sigma_and_offset():
    assert mixer.pelgrom_sigma(0.0039, 10e-6, 0.4e-6) == pytest.approx(1.95e-3, rel=1e-12)
    assert mixer.pelgrom_sigma(0.0022, 1.05e-4, 0.13e-6) == pytest.approx(0.0022 / math.sqrt(13.65), rel=1e-12)
    assert mixer.offset_sigma([2.0, -3.0], [1e-3, 2e-3]) == pytest.approx(math.sqrt(40e-6), rel=1e-12)


@pytest.mark.parametrize("sensitivities, sigmas", [([1.0], [1e-3, 2e-3]), ([], [])])
def test_offset_without_one_sensitivity_a_device_fails(sensitivities, sigmas):
    with pytest.raises(MeasureError):
        mixer.offset_sigma(sensitivities, sigmas)


def test_mismatch_coefficients_from_a_stand_in_kit(tmp_path, monkeypatch):
    library = tmp_path / MISMATCH_LIB
    library.parent.mkdir(parents=True)
    lines = [f".param sg13g2_lv_{kind}_{name}_mm  = {value}" for kind, values in
             (("nmos", (0.0039, 0.005, 4e-9, 2e-9)), ("pmos", (0.0022, 0.0033, 5e-9, 3e-9)))
             for name, value in zip(("delvto", "factuo", "dw", "dl"), values)]
    library.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = mismatch_coefficients()
    assert found["sg13_lv_nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert found["sg13_lv_pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "dw": 5e-9, "dl": 3e-9}
    library.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        mismatch_coefficients()


def test_mismatch_steps_are_one_sigma_of_each_parameter():
    coefficients = {"sg13_lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
                    "sg13_lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}
    steps = mismatch_steps([("vvt3", "sg13_lv_pmos", 10e-6, 1e-6, "xm7")], coefficients)
    by_name = {name: (sigma, apply, undo) for name, sigma, apply, undo in steps}
    assert sorted(by_name) == ["xm7_l", "xm7_mobility", "xm7_vt", "xm7_w"]
    assert by_name["xm7_vt"][0] == pytest.approx(0.0022 / math.sqrt(10))
    assert by_name["xm7_vt"][1] == f"alter @v.xdut.xq.vvt3[dc] = {0.0022 / math.sqrt(10):.6e}"
    assert by_name["xm7_vt"][2] == "alter @v.xdut.xq.vvt3[dc] = 0"
    assert by_name["xm7_l"][0] == 2e-9
    assert by_name["xm7_l"][1] == "alter @n.xdut.xq.xm7.nsg13_lv_pmos[l] = 1.002000e-06"
    assert by_name["xm7_l"][2] == "alter @n.xdut.xq.xm7.nsg13_lv_pmos[l] = 1.000000e-06"
    assert by_name["xm7_mobility"][1].endswith(f"[factuo] = {1 + 0.0033 / math.sqrt(10):.6e}")


# SIMULATOR OUTPUT

def test_read_figure_takes_the_one_printed_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ngain_6072_db = 12.4489\ngain_6072_dbx = 3\n")
    assert read_figure(log, "gain_6072_db") == pytest.approx(12.4489)


@pytest.mark.parametrize("text", [None, "", "gain_6072_db = 1\ngain_6072_db = 2\n", "gain_6072_db = x\n",
                                  "gain_6072_db = nan\n"])
def test_read_figure_of_a_missing_twice_or_garbled_line_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(MeasureError):
        read_figure(log, "gain_6072_db")


@pytest.mark.parametrize("text", [None, "t a b\n1 2 3\n1 2\n", "t a b\n1 2 3 4\n", "t a b\n1 2 x\n",
                                  "t a b\n1 nan 3\n", "t a b\n1 inf 3\n", "", "t a b\n"])
def test_garbled_columns_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "data.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "data.txt", 3)


def test_columns_read_as_written(tmp_path):
    (tmp_path / "data.txt").write_text(" time v(a)\n 0.0e+00 1.5e-03\n 1.0e-12 -2.5e-03\n")
    assert read_columns(tmp_path / "data.txt", 2).tolist() == [[0.0, 1.5e-3], [1e-12, -2.5e-3]]


@pytest.mark.parametrize("text", [None, "frequency = 1e6\nonoise_r1 1e-9\n", "onoise_r1 = 1e-9, 2e-9\n",
                                  "onoise_r1 = nan\n"])
def test_garbled_printout_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_printed(tmp_path / "noise.txt")


@pytest.mark.parametrize("printed", [{"frequency": 1e6, "onoise_r1": 1e-9},
                                     {"inoise_spectrum": 1e-9, "onoise_spectrum": 1e-9}])
def test_noise_without_spectrum_or_device_fails(printed):
    with pytest.raises(MeasureError):
        device_noise(printed)


@pytest.mark.parametrize("deck", ["model_error_vector.sp", "model_error_subckt.sp"])
def test_ngspice_error_fails_the_run(tmp_path, monkeypatch, deck):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "broken", (CASES / deck).read_text())


def test_failed_operating_point_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "floating", (CASES / "model_floating_node.sp").read_text())


# SIDE BY SIDE

def test_decks_side_by_side_each_in_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    text = (CASES / "model_noise.sp").read_text()
    with DeckPool(tmp_path, workers=2) as pool:
        pool.submit({"second": text.replace("r2 out 0 3k", "r2 out 0 1k"), "first": text})
        runs = pool.wait(["second", "first"])
    assert list(runs) == ["second", "first"]
    assert runs["first"] == tmp_path / "first"
    thermal = 4 * 1.380649e-23 * 300.15
    assert read_printed(runs["first"] / "noise.txt")["onoise_r2"] == pytest.approx(math.sqrt(thermal * 3e3) * 0.2, rel=1e-4)
    # with r2 at 1 kohm the output sees 429 ohm, so r2 divides by 3/7
    assert read_printed(runs["second"] / "noise.txt")["onoise_r2"] == pytest.approx(math.sqrt(thermal * 1e3) * 3 / 7,
                                                                                   rel=1e-4)


@pytest.mark.parametrize("order", [("broken", "good"), ("good", "broken")])
def test_a_failed_deck_fails_the_batch_after_the_others_ended(tmp_path, monkeypatch, order):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    texts = {"good": (CASES / "model_noise.sp").read_text(), "broken": (CASES / "model_error_vector.sp").read_text()}
    with pytest.raises(MeasureError, match="broken"):
        with DeckPool(tmp_path, workers=2) as pool:
            pool.submit({name: texts[name] for name in order})
            pool.wait(list(order))
    assert "onoise_spectrum" in (tmp_path / "good" / "noise.txt").read_text()


@pytest.mark.parametrize("order", [("broken", "good"), ("good", "broken")])
def test_the_pool_runs_decks_as_they_come_and_fails_on_asking(tmp_path, monkeypatch, order):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    texts = {"good": (CASES / "model_noise.sp").read_text(), "broken": (CASES / "model_error_vector.sp").read_text()}
    with DeckPool(tmp_path, workers=2) as pool:
        pool.submit({order[0]: texts[order[0]]})
        pool.submit({order[1]: texts[order[1]]})
        assert pool.wait(["good"])["good"] == tmp_path / "good"
        with pytest.raises(MeasureError, match="broken"):
            pool.wait(list(order))
        with pytest.raises(MeasureError):
            pool.submit({"good": texts["good"]})
        with pytest.raises(MeasureError):
            pool.wait(["never"])


def test_conversion_deck_narrows_the_rig_and_prints_its_gain():
    text = decks.conversion_deck(["core.spice"], "rig.cir", "1.08", 3432e6)
    lines = text.split("\n")
    assert "set rf_list = ( 3.432e+09 )" in lines and "set if_list = ( 100e6 )" in lines
    assert lines.index(".include rig.cir") < lines.index('echo "gain_whole_db = $low"')
    assert ".param vdd=1.08" in lines


def test_conversion_rig_gain_reaches_the_last_block(tmp_path, monkeypatch):
    # A stand-in rig that sets 'low' as the conversion rig does
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "rig.cir").write_text("r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet gain = 12.25\nset low = $&gain\n"
                                      "destroy all\n.endc\n")
    run = run_deck(tmp_path, "whole", decks.conversion_deck([], tmp_path / "rig.cir", "1.2", 6072e6))
    assert read_figure(run / "whole.log", "gain_whole_db") == pytest.approx(12.25)


def test_model_without_header_exits_with_an_error(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(CASES / "model_core.spice"))
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not list(tmp_path.iterdir())
