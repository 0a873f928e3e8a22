import math
import sys

import numpy as np

from tools.measure import MeasureError, read_if_wave, read_named_values, run_folder

TIMING = ("tone_dbm", "second_tone_dbm", "first_start", "level_step", "second_start", "period")
BINS = {"im3_low": 3, "fund_low": 4, "fund_high": 5, "im3_high": 6}  # harmonics of the 40 MHz period
SIDES = ("low", "high")
POINTS = 16384  # per period, the grid of ngspice's fourier before
MAX_STEP = 5e-12  # the rig steps at 2 ps at most

# The drift's leak into the IM3 bins shrinks at least 3.5 times a period at every corner,
# because the CMFB recovers with a time constant under 20 ns. The leak left in the last
# period is then at most the change between the two periods over 2.5, so a change of 5%
# leaves at most 2% of the IM3, or 0.09 dB of IIP3.
SETTLED = 0.05

# Both levels must be small-signal, so each tone must grow with the drive to within 1 dB.
GROWTH_DB = 1.0


def intercept(tone_dbm, fundamental, intermod):
    """IIP3 in dBm from the available power of each tone and the output amplitudes of a tone and its neighbouring IM3."""
    if fundamental <= 0 or intermod <= 0:
        raise MeasureError("tone amplitudes must be positive")
    return tone_dbm + 10 * math.log10(fundamental / intermod)


def worst_intercept(tones):
    low = intercept(tones["tone_dbm"], tones["fund_low"], tones["im3_low"])
    high = intercept(tones["tone_dbm"], tones["fund_high"], tones["im3_high"])
    return min(low, high), low, high


def im3_slopes(first, second, step_db):
    """dB of IM3 per dB of drive on each side between two levels step_db apart."""
    return {side: 20 * math.log10(second[f"im3_{side}"] / first[f"im3_{side}"]) / step_db for side in SIDES}


def read_timing(path):
    timing = read_named_values(path, TIMING)
    period = timing["period"]
    if period <= 0:
        raise MeasureError(f"{path.name}: the period must be positive")
    if timing["second_tone_dbm"] <= timing["tone_dbm"]:
        raise MeasureError(f"{path.name}: the second level must lie above the first")
    if not timing["first_start"] + 2 * period <= timing["level_step"] <= timing["second_start"]:
        raise MeasureError(f"{path.name}: the periods of a level overlap the level step")
    return timing


def period_bins(time, wave, start, period):
    """Complex amplitudes of the IM3 and tone bins over one rectangular common period from start."""
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    first, last = np.searchsorted(time, start, side="right") - 1, np.searchsorted(time, stop)
    if np.diff(time[first:last + 1]).max() > MAX_STEP:
        raise MeasureError(f"the record steps by more than {MAX_STEP * 1e12:g} ps from {start * 1e9:g} ns")
    grid = start + period * np.arange(POINTS) / POINTS
    spectrum = 2 * np.fft.rfft(np.interp(grid, time, wave)) / POINTS
    return {name: spectrum[harmonic] for name, harmonic in BINS.items()}


def im3_change(earlier, later):
    """Largest change of an IM3 bin from one period to the next, over its size in the later one.
    A settled IF repeats every common period, so the bins of both periods match in phase too."""
    return max(abs(later[name] - earlier[name]) / abs(later[name]) for name in ("im3_low", "im3_high"))


def settled_level(time, wave, start, period, tone_dbm):
    """Tone and IM3 amplitudes of the second of two periods from start, and the IM3 change between them."""
    earlier = period_bins(time, wave, start, period)
    later = period_bins(time, wave, start + period, period)
    amplitudes = {name: abs(value) for name, value in later.items()}
    if min(amplitudes.values()) <= 0:
        raise MeasureError(f"an IF bin is empty at {tone_dbm:g} dBm")
    change = im3_change(earlier, later)
    if change > SETTLED:
        raise MeasureError(f"the IM3 changed by {change:.1%} between the last two periods at {tone_dbm:g} dBm,"
                           f" more than the {SETTLED:.0%} of a settled IF")
    for side in SIDES:
        if amplitudes[f"im3_{side}"] >= amplitudes[f"fund_{side}"]:
            raise MeasureError(f"the {side} IM3 is not below its tone at {tone_dbm:g} dBm")
    return amplitudes, change


def check_growth(first, second, step_db):
    for side in SIDES:
        growth = 20 * math.log10(second[f"fund_{side}"] / first[f"fund_{side}"])
        if abs(growth - step_db) > GROWTH_DB:
            raise MeasureError(f"the {side} tone grew by {growth:.2f} dB for a {step_db:g} dB step of the drive")


def main():
    folder = run_folder()
    timing = read_timing(folder / "tones.txt")
    time, wave = read_if_wave(folder / "if.txt")
    period, step_db = timing["period"], timing["second_tone_dbm"] - timing["tone_dbm"]

    first, first_change = settled_level(time, wave, timing["first_start"], period, timing["tone_dbm"])
    second, second_change = settled_level(time, wave, timing["second_start"], period, timing["second_tone_dbm"])
    check_growth(first, second, step_db)

    worst, low, high = worst_intercept({"tone_dbm": timing["tone_dbm"], **first})
    slopes = im3_slopes(first, second, step_db)
    print(f"iip3_dbm = {worst:.3f}")
    print(f"iip3_low_dbm = {low:.3f}")
    print(f"iip3_high_dbm = {high:.3f}")
    print(f"im3_slope = {slopes['low' if low <= high else 'high']:.3f}")
    print(f"im3_slope_low = {slopes['low']:.3f}")
    print(f"im3_slope_high = {slopes['high']:.3f}")
    print(f"im3_change_pct = {first_change * 100:.3f}")
    print(f"im3_change_second_pct = {second_change * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"twotone: {error}")
