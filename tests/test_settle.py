import numpy as np
import pytest

from tools import settle
from tools.measure import MeasureError

TIME = np.linspace(0, 1150e-9, 23001)
RAMP = 100e-9


def ramp_through_rc(tau, final):
    """A 0 to final ramp over RAMP through a first-order lag of time constant tau."""
    slope = final / RAMP
    during = slope * (TIME - tau * (1 - np.exp(-TIME / tau)))
    at_end = slope * (RAMP - tau * (1 - np.exp(-RAMP / tau)))
    after = final - (final - at_end) * np.exp(-(TIME - RAMP) / tau)
    return np.where(TIME < RAMP, during, after)


def supply():
    return np.minimum(TIME / RAMP, 1) * 1.2


def targets_of(cm=0.8, idd=9e-3):
    return {"cm": cm, "idd": idd}


def known_settle(tau):
    # After the ramp the error is final (tau/RAMP)(1 - exp(-RAMP/tau)) exp(-(t - RAMP)/tau).
    share = tau / RAMP * (1 - np.exp(-RAMP / tau))
    return RAMP + tau * np.log(share / settle.BAND) - 0.9 * RAMP


def test_known_settling_of_a_lag():
    signals = {"cm": ramp_through_rc(100e-9, 0.8), "idd": ramp_through_rc(10e-9, 9e-3)}
    seconds, slowest = settle.settle(TIME, supply(), signals, targets_of(), 1100e-9)
    assert seconds == pytest.approx(known_settle(100e-9), abs=0.1e-9)
    assert seconds == pytest.approx(424.6e-9, abs=0.1e-9)
    assert slowest == "cm"


@pytest.mark.parametrize("slow", ["cm", "idd"])
def test_slowest_signal_in_either_place(slow):
    taus = {"cm": 20e-9, "idd": 20e-9}
    taus[slow] = 60e-9
    signals = {"cm": ramp_through_rc(taus["cm"], 0.8), "idd": ramp_through_rc(taus["idd"], 9e-3)}
    seconds, slowest = settle.settle(TIME, supply(), signals, targets_of(), 1100e-9)
    assert slowest == slow
    assert seconds == pytest.approx(known_settle(60e-9), abs=0.2e-9)


def test_a_late_excursion_counts():
    cm = ramp_through_rc(20e-9, 0.8)
    cm[(TIME > 700e-9) & (TIME < 710e-9)] += 0.05
    idd = ramp_through_rc(20e-9, 9e-3)
    seconds, slowest = settle.settle(TIME, supply(), {"cm": cm, "idd": idd}, targets_of(), 1100e-9)
    assert slowest == "cm"
    assert seconds == pytest.approx(710e-9 - 90e-9, abs=0.1e-9)


def test_the_lo_window_is_not_judged():
    cm = ramp_through_rc(20e-9, 0.8)
    cm[TIME > 1100e-9] -= 0.1
    idd = ramp_through_rc(20e-9, 9e-3)
    seconds, _ = settle.settle(TIME, supply(), {"cm": cm, "idd": idd}, targets_of(), 1100e-9)
    assert seconds < 200e-9


def test_a_dead_mixer_reads_the_whole_run():
    # the waves of a mixer that never starts: the reference current alone and a low common mode
    cm = ramp_through_rc(20e-9, 0.68)
    idd = ramp_through_rc(20e-9, 0.104e-3)
    seconds, _ = settle.settle(TIME, supply(), {"cm": cm, "idd": idd}, targets_of(0.864, 8.8e-3), 1100e-9)
    assert seconds == pytest.approx(1100e-9 - 90e-9, abs=0.1e-9)
    assert seconds > 1000e-9


@pytest.mark.parametrize("elsewhere", ["cm", "idd"])
def test_a_mixer_settled_in_another_state_reads_the_whole_run(elsewhere):
    finals = {"cm": 0.8, "idd": 9e-3}
    finals[elsewhere] *= 1.03
    signals = {name: ramp_through_rc(20e-9, value) for name, value in finals.items()}
    seconds, slowest = settle.settle(TIME, supply(), signals, targets_of(), 1100e-9)
    assert slowest == elsewhere
    assert seconds == pytest.approx(1010e-9, abs=0.1e-9)


def test_settling_counts_from_a_late_start_wave():
    # the reference arrives at 500 ns with a 10 ns edge; the mixer follows through a 50 ns lag
    arrival = np.clip((TIME - 500e-9) / 10e-9, 0, 1) * 100e-6
    after = np.clip(TIME - 500e-9, 0, None)
    share = 50e-9 / 10e-9 * (1 - np.exp(-10e-9 / 50e-9))
    lag = np.where(after < 10e-9, (after - 50e-9 * (1 - np.exp(-after / 50e-9))) / 10e-9,
                   1 - share * np.exp(-(after - 10e-9) / 50e-9))
    signals = {"cm": 0.8 * lag, "idd": 9e-3 * lag}
    seconds, _ = settle.settle(TIME, arrival, signals, targets_of(), 1100e-9)
    assert seconds == pytest.approx(10e-9 + 50e-9 * np.log(share / settle.BAND) - 9e-9, abs=0.1e-9)


LIVE_TARGET = "idd_op 9e-3\ncm_op 0.8\nidd_design 9e-3\ncm_design 0.8\n"


def write_run(folder, text_timing="lo_start 1100e-9\nfinal_from 1000e-9\n", waves=None, target=LIVE_TARGET):
    (folder / "timing.txt").write_text(text_timing)
    (folder / "target.txt").write_text(target)
    if waves is None:
        waves = np.column_stack([TIME, supply(), ramp_through_rc(100e-9, 0.8), ramp_through_rc(10e-9, 9e-3)])
    np.savetxt(folder / "startup.txt", waves)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_ns"]) == pytest.approx(424.6, abs=1)
    assert printed["target_live"] == "1"
    assert float(printed["idd_final_ma"]) == pytest.approx(9.0, rel=1e-3)


@pytest.mark.parametrize("timing", ["", "lo_start 1100e-9\n", "lo_start 1100e-9\nfinal_from soon\n",
                                    "lo_start 1000e-9\nfinal_from 1100e-9\n", "lo_start 1100e-9\nfinal_from 1000e-9\nextra 1\n"])
def test_bad_timing_fails(tmp_path, monkeypatch, timing):
    write_run(tmp_path, text_timing=timing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settle.main()


@pytest.mark.parametrize("target", ["idd_op 0.1e-3\ncm_op 0.8\nidd_design 9e-3\ncm_design 0.8\n",
                                    "idd_op 9e-3\ncm_op 0.6\nidd_design 9e-3\ncm_design 0.8\n",
                                    "idd_op 20e-3\ncm_op 0.8\nidd_design 9e-3\ncm_design 0.8\n"])
def test_a_target_that_is_not_live_reads_the_whole_run(tmp_path, monkeypatch, capsys, target):
    # the waves settle well, but on an operating point that is not the live one
    write_run(tmp_path, target=target)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_ns"]) == pytest.approx(1010, abs=0.1)
    assert printed["target_live"] == "0"


@pytest.mark.parametrize("target", ["idd_op 9e-3\ncm_op 0.8\nidd_design 0\ncm_design 0.8\n",
                                    "idd_op 9e-3\ncm_op 0.8\nidd_design 9e-3\n",
                                    "idd_op 9e-3\ncm_op high\nidd_design 9e-3\ncm_design 0.8\n", ""])
def test_a_garbled_target_fails(tmp_path, monkeypatch, target):
    write_run(tmp_path, target=target)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settle.main()


def test_a_missing_target_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "target.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settle.main()


def test_missing_or_garbled_waves_fail(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup.txt").write_text("0 0 0\n1e-9 0.1 0\n")
    with pytest.raises(MeasureError):
        settle.main()
    (tmp_path / "startup.txt").unlink()
    with pytest.raises(MeasureError):
        settle.main()


def test_a_supply_that_never_rises_fails(tmp_path, monkeypatch):
    waves = np.column_stack([TIME, np.zeros_like(TIME), ramp_through_rc(100e-9, 0.8), ramp_through_rc(10e-9, 9e-3)])
    write_run(tmp_path, waves=waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        settle.main()
