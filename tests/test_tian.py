import numpy as np
import pytest

from tools import tian
from tools.measure import MeasureError

FREQUENCY = np.logspace(2, 10, 801)


def two_sided(forward, impedance_ratio):
    """Probe readings of a loop whose driver has gain -forward and whose load makes Zo*Yl = impedance_ratio."""
    load = 1 / (1 + forward + impedance_ratio)
    driver = load - 1
    node = 1 / (1 + (1 + forward) / impedance_ratio)
    current = 1 - node
    return driver, load, current


def integrator_with_pole(frequency, pole_hz, gain_hz):
    s = 2j * np.pi * frequency
    return (2 * np.pi * gain_hz) / ((s + 2 * np.pi * 1.0) * (1 + s / (2 * np.pi * pole_hz)))


def test_return_ratio_recovers_a_loaded_loop():
    s = 2j * np.pi * FREQUENCY
    forward = 1e4 / ((1 + s / 2e5) * (1 + s / 6e8))
    ratio = 300 * s * 2e-12 + 0.05
    driver, load, current = two_sided(forward, ratio)
    assert np.allclose(tian.return_ratio(driver, load, current), forward / (1 + ratio), rtol=1e-9)


def test_known_margin_of_integrator_with_pole():
    # With the pole at the integrator's unity frequency, x^2 (1 + x^2) = 1 gives 51.83 degrees.
    gain = integrator_with_pole(FREQUENCY, 1e6, 1e6)
    margin, crossing = tian.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(51.83, abs=0.1)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def test_margin_through_the_probes_catches_a_swapped_probe():
    forward = integrator_with_pole(FREQUENCY, 1e6, 1e6)
    driver, load, current = two_sided(forward, 0.2 * np.ones_like(FREQUENCY))
    margin, _ = tian.phase_margin(FREQUENCY, tian.return_ratio(driver, load, current))
    expected, _ = tian.phase_margin(FREQUENCY, forward / 1.2)
    assert margin == pytest.approx(expected, abs=0.05)
    swapped, _ = tian.phase_margin(FREQUENCY, tian.return_ratio(-driver, load, current))
    assert abs(swapped - expected) > 20


@pytest.mark.parametrize("phases, worst", [((-120, -150), 30), ((-150, -120), 30)])
def test_worst_of_two_crossings_in_both_orders(phases, worst):
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10, 2, 0.5, 2, 0.5, 0.1])
    phase = np.array([0, phases[0], phases[0], phases[1], phases[1], phases[1]])
    gain = magnitude * np.exp(1j * np.radians(phase))
    margin, crossing = tian.phase_margin(frequency, gain)
    assert margin == pytest.approx(worst, abs=1e-9)
    assert crossing == pytest.approx(10 ** 6.5 if phases[1] == -150 else 10 ** 4.5, rel=1e-6)


def write_case(folder, state, form, forward):
    driver, load, current = two_sided(forward, 0.1 * np.ones_like(FREQUENCY))
    np.savetxt(folder / f"voltage{state}{form}.txt",
               np.column_stack([FREQUENCY, driver.real, driver.imag, load.real, load.imag]))
    np.savetxt(folder / f"current{state}{form}.txt", np.column_stack([FREQUENCY, current.real, current.imag]))


@pytest.mark.parametrize("weak", [(0, 1), (1, 0)])
def test_main_reports_the_worst_case_in_either_place(tmp_path, monkeypatch, capsys, weak):
    for state in (0, 1):
        for form in (0, 1):
            pole = 0.5e6 if (state, form) == weak else 3e6
            write_case(tmp_path, state, form, integrator_with_pole(FREQUENCY, pole, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tian.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    worst = float(printed["phase_margin_deg"])
    expected, _ = tian.phase_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 0.5e6, 1e6) / 1.1)
    assert worst == pytest.approx(expected, abs=0.05)
    grounded, floating = float(printed["pm_grounded_deg"]), float(printed["pm_floating_deg"])
    assert (grounded < floating) == (weak[1] == 1)


def test_missing_file_fails(tmp_path, monkeypatch):
    write_case(tmp_path, 0, 0, integrator_with_pole(FREQUENCY, 1e6, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tian.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    for state in (0, 1):
        for form in (0, 1):
            write_case(tmp_path, state, form, integrator_with_pole(FREQUENCY, 1e6, 1e6))
    (tmp_path / "current11.txt").write_text("1e3 0.5\nnot a number\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tian.main()


def test_loop_without_gain_fails():
    with pytest.raises(MeasureError):
        tian.phase_margin(FREQUENCY, 0.5 * integrator_with_pole(FREQUENCY, 1e6, 1e6) / 1e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_positive_feedback_reports_no_margin(sign):
    # The same loop with its sign turned over has T(0) below -1 and must not pass as stable.
    gain = integrator_with_pole(FREQUENCY, 1e6, 1e6)
    margin, _ = tian.phase_margin(FREQUENCY, sign * gain)
    if sign > 0:
        assert margin == pytest.approx(51.83, abs=0.1)
    else:
        assert margin < 0
