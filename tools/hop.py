import sys

import numpy as np

from tools.measure import MeasureError, read_if_wave, read_named_values, run_folder

GUARD = 9.47e-9  # MB-OFDM guard interval
SETTLED_PERIODS = 4
FLOOR = 1e-3  # 18 dB of conversion loss at -35 dBm
GROUPS = ("bg1", "bg3")
TIMING = ("hop_at", "stop_at", "if_hz")


def windows(timing):
    """(start of the window after the hop, start of the settled window, IF period)."""
    if timing["if_hz"] <= 0:
        raise MeasureError("the IF frequency must be positive")
    period = 1 / timing["if_hz"]
    after = timing["hop_at"] + GUARD
    settled = timing["stop_at"] - SETTLED_PERIODS * period
    if timing["hop_at"] <= 0 or after + period > settled:
        raise MeasureError("the window after the hop must start after it and end before the settled window")
    return after, settled, period


def amplitude(time, wave, start, frequency, periods):
    """Amplitude of the carrier at frequency over whole periods from start, by I/Q demodulation."""
    period = 1 / frequency
    stop = start + periods * period
    # Allow a picosecond of rounding in the simulator's last time point.
    if start < time[0] or stop > time[-1] + 1e-12:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if np.diff(grid).max() > period / 100:
        raise MeasureError("the wave is sampled too coarsely for the IF")
    values = np.interp(grid, time, wave)
    phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * grid), grid) * 2 / (stop - start)
    return abs(phasor)


def hop_error(time, wave, timing):
    """(error of the IF amplitude after the guard interval against the settled one in dB, settled amplitude)."""
    after_start, settled_start, _ = windows(timing)
    frequency = timing["if_hz"]
    settled = amplitude(time, wave, settled_start, frequency, SETTLED_PERIODS)
    if settled < FLOOR:
        raise MeasureError(f"{settled * 1e3:.3g} mV of IF at the new band, below {FLOOR * 1e3:g} mV")
    after = amplitude(time, wave, after_start, frequency, 1)
    if after == 0:
        raise MeasureError("no IF at all after the hop")
    return 20 * np.log10(after / settled), settled


def read_groups(path):
    """The band groups that the deck hopped across, one a line, each once."""
    try:
        groups = [line.strip() for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if not groups or any(group not in GROUPS for group in groups) or len(set(groups)) != len(groups):
        raise MeasureError(f"{path.name}: expected one or more of {', '.join(GROUPS)}, each once, found {groups}")
    return groups


def main():
    folder = run_folder()
    timing = read_named_values(folder / "hop_timing.txt", TIMING)
    for group in read_groups(folder / "hop_groups.txt"):
        time, wave = read_if_wave(folder / f"hop_{group}.txt")
        try:
            error_db, settled = hop_error(time, wave, timing)
        except MeasureError as error:
            raise MeasureError(f"hop in {group}: {error}") from None
        print(f"hop_error_db = {error_db:.4f}")
        print(f"hop_if_mv = {settled * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"hop: {error}")
