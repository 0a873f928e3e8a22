import cmath
import math

import numpy as np
import pytest

from tests.test_benches import post, run_bench
from tools import hop
from tools.measure import MeasureError, read_named_values

IF_HZ = 264e6
CARRIER = 7.95e-3 * 0.894 * 1e6 / (1e6 + 50) / 2  # IF of the stand-in at unit gain, before the IF load


def if_load(s):
    """The stand-in's 200 ohm differential source into the bench's 2 kohm and 1 pF."""
    load = 2000 / (1 + s * 2000 * 1e-12)
    return load / (200 + load)


def demodulated_error(settled, decaying, tau, hop_at):
    """hop_error_db in closed form of an IF Re{(settled + decaying exp(-(t - hop_at)/tau)) exp(j w t)}.

    Demodulation over one period keeps the envelope's mean and a small ripple from the image of
    its decaying part at -2 w. The settled window is taken as settled, which holds for a tau well
    under the 35 ns from the hop to it."""
    omega, period = 2 * math.pi * IF_HZ, 1 / IF_HZ
    at_guard = decaying * math.exp(-hop.GUARD / tau)
    share = 1 - math.exp(-period / tau)
    mean = settled + at_guard * tau / period * share
    image = at_guard.conjugate() * cmath.exp(-2j * omega * (hop_at + hop.GUARD)) * share / (period * (1 / tau + 2j * omega))
    return 20 * math.log10(abs(mean + image) / abs(settled))


def error_after_lag(gain_from, gain_to, tau, hop_at):
    """(hop_error_db, hop_if_mv) of the stand-in whose gain moves through a lag of tau at the hop.

    The IF load passes the decaying part of the envelope at the complex frequency j w - 1/tau."""
    omega = 2 * math.pi * IF_HZ
    settled = CARRIER * gain_to * if_load(1j * omega)
    decaying = CARRIER * (gain_from - gain_to) * if_load(1j * omega - 1 / tau)
    return demodulated_error(settled, decaying, tau, hop_at), 1e3 * abs(settled)


def printed(capsys):
    """(every hop_error_db, every hop_if_mv) that tools.hop printed, in order."""
    hop.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    return ([float(value) for name, value in lines if name == "hop_error_db"],
            [float(value) for name, value in lines if name == "hop_if_mv"])


def test_known_lag_in_both_band_groups(tmp_path, monkeypatch, capsys):
    run_bench("bench_hop.sp", tmp_path)
    hop_at = read_named_values(tmp_path / "hop_timing.txt", hop.TIMING)["hop_at"]
    falling = error_after_lag(5, 4, 4e-9, hop_at)
    rising = error_after_lag(4, 5, 4e-9, hop_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    errors, amplitudes = printed(capsys)
    assert errors == pytest.approx([falling[0], rising[0]], abs=0.001)
    assert amplitudes == pytest.approx([falling[1], rising[1]], rel=1e-3)


def test_the_closed_form_tells_the_lag_and_its_sign():
    base = error_after_lag(5, 4, 4e-9, 50e-9)[0]
    assert base == pytest.approx(0.126, abs=0.002)
    for other in (error_after_lag(5, 4, 2e-9, 50e-9)[0], error_after_lag(5, 4, 8e-9, 50e-9)[0],
                  error_after_lag(3, 4, 4e-9, 50e-9)[0]):
        assert abs(other - base) > 0.1


# SYNTHETIC WAVES

TIMING = {"hop_at": 50e-9, "stop_at": 100e-9, "if_hz": IF_HZ}
TIME = np.arange(0, 100e-9 + 1e-15, 2e-12)


def lagged_if(step, tau, settled=0.03):
    """Differential IF whose amplitude is settled*(1 + step) at the hop and decays to settled, with LO leakage."""
    envelope = settled * (1 + step * np.exp(-np.maximum(TIME - TIMING["hop_at"], 0) / tau))
    leakage = 2e-3 * np.sin(2 * np.pi * 3168e6 * TIME) + 1e-3
    return envelope * np.cos(2 * np.pi * IF_HZ * TIME + 0.7) + leakage


def envelope_error(step, tau):
    phase = cmath.exp(0.7j)
    return demodulated_error(phase, step * phase, tau, TIMING["hop_at"])


def test_error_of_a_known_envelope():
    error, settled = hop.hop_error(TIME, lagged_if(0.2, 3e-9), TIMING)
    assert error == pytest.approx(envelope_error(0.2, 3e-9), abs=1e-4)
    assert error == pytest.approx(0.0445, abs=1e-4)
    assert settled == pytest.approx(0.03, rel=1e-4)
    error, _ = hop.hop_error(TIME, lagged_if(-0.2, 3e-9), TIMING)
    assert error == pytest.approx(envelope_error(-0.2, 3e-9), abs=1e-4)
    assert error < -0.04


def write_run(folder, first, second, timing="hop_at 50e-9\nstop_at 100e-9\nif_hz 264e6\n"):
    (folder / "hop_timing.txt").write_text(timing)
    (folder / "hop_groups.txt").write_text("bg1\nbg3\n")
    for group, wave in zip(hop.GROUPS, (first, second)):
        np.savetxt(folder / f"hop_{group}.txt", np.column_stack([TIME, wave]))


@pytest.mark.parametrize("slow", [0, 1])
def test_each_group_reads_its_own_wave(tmp_path, monkeypatch, capsys, slow):
    waves = [lagged_if(0.5, 1e-9, settled=0.02), lagged_if(0.5, 1e-9, settled=0.03)]
    waves[slow] = lagged_if(0.5, 4e-9, settled=0.02 + 0.01 * slow)
    write_run(tmp_path, *waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    errors, amplitudes = printed(capsys)
    assert errors[slow] == pytest.approx(envelope_error(0.5, 4e-9), abs=1e-3)
    assert errors[1 - slow] == pytest.approx(0, abs=0.001)
    assert errors[slow] > 0.1
    assert amplitudes == pytest.approx([20, 30], rel=1e-3)


def test_one_listed_group_reads_one_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lagged_if(0.5, 1e-9, settled=0.02), lagged_if(0.5, 4e-9, settled=0.03))
    (tmp_path / "hop_groups.txt").write_text("bg3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    errors, amplitudes = printed(capsys)
    assert errors == pytest.approx([envelope_error(0.5, 4e-9)], abs=1e-3)
    assert amplitudes == pytest.approx([30], rel=1e-3)


@pytest.mark.parametrize("groups", ["", "bg2\n", "bg3\nbg3\n", "bg1 bg3\n", None])
def test_a_bad_or_missing_group_list_fails(tmp_path, monkeypatch, groups):
    write_run(tmp_path, lagged_if(0.5, 1e-9), lagged_if(0.5, 1e-9))
    if groups is None:
        (tmp_path / "hop_groups.txt").unlink()
    else:
        (tmp_path / "hop_groups.txt").write_text(groups)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        hop.main()


@pytest.mark.parametrize("timing", [
    "",
    "hop_at 50e-9\nstop_at 100e-9\n",
    "hop_at 50e-9\nstop_at soon\nif_hz 264e6\n",
    "hop_at 50e-9\nstop_at 100e-9\nif_hz 0\n",
    "hop_at 0\nstop_at 100e-9\nif_hz 264e6\n",
    "hop_at 100e-9\nstop_at 50e-9\nif_hz 264e6\n",
    "hop_at 50e-9\nstop_at 70e-9\nif_hz 264e6\n",
    "hop_at 50e-9\nstop_at 100e-9\nif_hz 264e6\nguard 9.47e-9\n",
])
def test_bad_timing_fails(tmp_path, monkeypatch, timing):
    write_run(tmp_path, lagged_if(0.1, 1e-9), lagged_if(0.1, 1e-9), timing=timing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        hop.main()


def test_a_run_past_the_waves_fails(tmp_path, monkeypatch):
    write_run(tmp_path, lagged_if(0.1, 1e-9), lagged_if(0.1, 1e-9), timing="hop_at 50e-9\nstop_at 110e-9\nif_hz 264e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        hop.main()


def test_missing_or_garbled_waves_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wave = lagged_if(0.1, 1e-9)
    garbled = [
        "0 0 0\n1e-9 0.1 0\n2e-9 0 0\n",
        "0 0\n1e-9 nan\n2e-9 0\n",
        "0 0\n2e-9 0.1\n1e-9 0\n",
        "time vdiff\n0 0\n",
        "",
    ]
    for text in garbled:
        write_run(tmp_path, wave, wave)
        (tmp_path / "hop_bg3.txt").write_text(text)
        with pytest.raises(MeasureError):
            hop.main()
    (tmp_path / "hop_bg3.txt").unlink()
    with pytest.raises(MeasureError):
        hop.main()


def test_coarse_waves_fail():
    coarse = slice(None, None, 50)
    with pytest.raises(MeasureError):
        hop.hop_error(TIME[coarse], lagged_if(0.1, 1e-9)[coarse], TIMING)


# DEAD AND STUCK STAND-INS

@pytest.mark.parametrize("deck", ["bench_hop_dead.sp", "bench_hop_vanishing.sp", "bench_hop_stuck.sp"])
def test_dead_or_stuck_if_fails(tmp_path, monkeypatch, capsys, deck):
    run_bench(deck, tmp_path)
    with pytest.raises(MeasureError):
        post(hop, tmp_path, monkeypatch, capsys)
