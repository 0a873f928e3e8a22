import numpy as np
import pytest

from tools import wake
from tools.measure import MeasureError

FIF = 264e6
PERIOD = 1 / FIF
STOP = 1320e-9
RELEASE = 21e-9
TIME = np.arange(0, STOP, 20e-12)
TIMING = {"stop_at": STOP, "if_hz": FIF}
CM = 0.864
AMPLITUDE = 0.04


def wake_wave():
    """VDD less PD, with PD falling over 2 ns from 20 ns, so it is halfway at 21 ns."""
    return 1.2 * np.clip((TIME - 20e-9) / 2e-9, 0, 1)


def lag(tau, start=RELEASE):
    """0 before start, then rising to 1 with time constant tau."""
    return np.where(TIME < start, 0.0, 1 - np.exp(-np.maximum(TIME - start, 0) / tau))


def waves(cm_tau=50e-9, gain_tau=50e-9, cm_final=CM, amplitude=AMPLITUDE):
    cm = cm_final * lag(cm_tau)
    signal = amplitude * lag(gain_tau) * np.sin(2 * np.pi * FIF * TIME)
    return cm, signal


def run(cm, signal, target=CM, live=True):
    return wake.wake(TIME, wake_wave(), cm, signal, target, TIMING, live)


def test_known_wake_of_the_common_mode():
    # the common mode enters its 1% band at tau ln(100); the answer is the next period boundary
    seconds, settled = run(*waves(cm_tau=100e-9, gain_tau=5e-9))
    known = 100e-9 * np.log(100)
    assert known <= seconds <= known + PERIOD + 1e-12
    assert seconds == pytest.approx(462e-9, abs=5e-9)
    assert settled == pytest.approx(AMPLITUDE, rel=1e-3)


def test_known_wake_of_the_gain():
    # 0.5 dB under is 1 - 10**(-0.5/20) = 5.6% short of the settled amplitude, at tau ln(17.8)
    seconds, _ = run(*waves(cm_tau=5e-9, gain_tau=100e-9))
    known = 100e-9 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert known - PERIOD <= seconds <= known + PERIOD
    assert seconds == pytest.approx(288e-9, abs=8e-9)


@pytest.mark.parametrize("slow", ["cm", "gain"])
def test_the_slower_of_the_two_sets_it(slow):
    taus = {"cm_tau": 20e-9, "gain_tau": 20e-9}
    taus[f"{slow}_tau"] = 150e-9
    seconds, _ = run(*waves(**taus))
    assert seconds > 400e-9
    fast, _ = run(*waves(cm_tau=20e-9, gain_tau=20e-9))
    assert fast < 150e-9


def test_an_amplitude_overshoot_counts():
    cm, signal = waves(cm_tau=5e-9, gain_tau=5e-9)
    bump = (TIME > 600e-9) & (TIME < 620e-9)
    signal[bump] *= 1.2
    seconds, _ = run(cm, signal)
    assert seconds == pytest.approx(620e-9 - RELEASE, abs=PERIOD + 1e-12)


def test_a_dead_mixer_reads_the_whole_run():
    # power-down never left: the common mode near VSS and no IF at all
    cm = np.full_like(TIME, 0.07)
    signal = 1e-6 * np.sin(2 * np.pi * FIF * TIME)
    seconds, _ = run(cm, signal)
    assert seconds > 1200e-9


def test_a_mixer_stuck_off_its_operating_point_reads_the_whole_run():
    # converting, but with the common mode 5% off the live point, as a stuck CMFB would leave it
    seconds, _ = run(*waves(cm_tau=20e-9, gain_tau=20e-9, cm_final=0.95 * CM))
    assert seconds > 1200e-9


def test_a_target_that_is_not_live_reads_the_whole_run():
    seconds, _ = run(*waves(cm_tau=20e-9, gain_tau=20e-9), live=False)
    assert seconds > 1200e-9


def test_pd_that_never_falls_is_an_error():
    cm, signal = waves()
    with pytest.raises(MeasureError):
        wake.wake(TIME, np.zeros_like(TIME), cm, signal, CM, TIMING)


def test_coarse_samples_are_an_error():
    cm, signal = waves()
    coarse = slice(None, None, 200)
    with pytest.raises(MeasureError):
        wake.wake(TIME[coarse], wake_wave()[coarse], cm[coarse], signal[coarse], CM, TIMING)


def test_garbled_waves_are_an_error(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(MeasureError):
        wake.read_waves(path)
    path.write_text("0 0 0 0\n1e-9 nan 0 0\n2e-9 0 0 0\n")
    with pytest.raises(MeasureError):
        wake.read_waves(path)


def test_missing_timing_is_an_error(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("stop_at 1.32e-6\n")
    with pytest.raises(MeasureError):
        wake.read_timing(path)
    with pytest.raises(MeasureError):
        wake.read_timing(tmp_path / "absent.txt")
