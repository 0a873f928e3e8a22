import sys

import numpy as np

from tools.measure import MeasureError, read_named_values, run_folder

BAND = 0.01
SIGNALS = ("cm", "idd")
TIMING = ("lo_start", "final_from")


def read_timing(path):
    found = read_named_values(path, TIMING)
    if not found["final_from"] < found["lo_start"]:
        raise MeasureError(f"{path.name}: the final window is empty")
    return found


def read_waves(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[1] != 1 + 1 + len(SIGNALS) or table.shape[0] < 3:
        raise MeasureError(f"{path.name}: expected time, supply and {len(SIGNALS)} signals, found {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: times must rise and every value must be finite")
    return table[:, 0], table[:, 1], dict(zip(SIGNALS, table[:, 2:].T))


def crossing(time, wave, level):
    """First time the wave rises through the level, interpolated."""
    above = np.nonzero(wave >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the supply never rises through {level:g} V")
    index = above[0]
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the final window holds fewer than two samples")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settle(time, supply, signals, lo_start, final_from):
    """(seconds from 90% of the supply to the last excursion, the signal that set it, final values)."""
    start = crossing(time, supply, 0.9 * supply.max())
    early = time < lo_start
    finals, lasts = {}, {}
    for name, wave in signals.items():
        finals[name] = final = window_mean(time, wave, final_from, lo_start)
        outside = early & (np.abs(wave - final) > BAND * abs(final))
        lasts[name] = max(time[outside].max(), start) if outside.any() else start
    slowest = max(lasts, key=lasts.get)
    return lasts[slowest] - start, slowest, finals


def main():
    folder = run_folder()
    timing = read_timing(folder / "timing.txt")
    time, supply, signals = read_waves(folder / "startup.txt")
    seconds, slowest, finals = settle(time, supply, signals, timing["lo_start"], timing["final_from"])
    print(f"settle_ns = {seconds * 1e9:.2f}")
    print(f"cm_final_v = {finals['cm']:.4f}")
    print(f"idd_final_ma = {finals['idd'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
