import sys

import numpy as np

from tools.measure import MeasureError, read_named_values, read_table, run_folder

BAND = 0.01
SIGNALS = ("cm", "idd")
TIMING = ("lo_start", "final_from")
TARGET = ("idd_op", "cm_op", "idd_design", "cm_design")

# how far the operating point may sit from the design values and still be the live state
LIVE_CURRENT = (0.5, 1.5)
LIVE_CM = 0.1


def read_timing(path):
    found = read_named_values(path, TIMING)
    if not found["final_from"] < found["lo_start"]:
        raise MeasureError(f"{path.name}: the final window is empty")
    return found


def read_target(path):
    """The operating point that settling must reach, and whether it is the live state."""
    found = read_named_values(path, TARGET)
    if found["idd_design"] <= 0 or found["cm_design"] <= 0:
        raise MeasureError(f"{path.name}: the design values must be positive")
    share = found["idd_op"] / found["idd_design"]
    live = LIVE_CURRENT[0] <= share <= LIVE_CURRENT[1] and abs(found["cm_op"] / found["cm_design"] - 1) <= LIVE_CM
    return {"cm": found["cm_op"], "idd": found["idd_op"]}, live


def read_waves(path):
    table = read_table(path, 1 + 1 + len(SIGNALS), f"time, start wave and {len(SIGNALS)} signals")
    return table[:, 0], table[:, 1], dict(zip(SIGNALS, table[:, 2:].T))


def crossing(time, wave, level):
    """First time the wave rises through the level, interpolated."""
    above = np.nonzero(wave >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the start wave never rises through {level:g}")
    index = above[0]
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the final window holds fewer than two samples")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settle(time, start_wave, signals, targets, lo_start, live=True):
    """(seconds from 90% of the start wave until every signal stays within its band of the
    target, the signal that set it). A signal still outside at lo_start, or a target that is
    not the live state, reads the whole run."""
    start = crossing(time, start_wave, 0.9 * start_wave.max())
    judged = time < lo_start
    if np.count_nonzero(judged & (time > start)) < 2:
        raise MeasureError("no samples between the start and the LO")
    if not live:
        return lo_start - start, "target"
    lasts = {}
    for name, wave in signals.items():
        target = targets[name]
        outside = judged & (np.abs(wave - target) > BAND * abs(target))
        if outside[judged][-1]:
            lasts[name] = lo_start
        else:
            lasts[name] = max(time[outside].max(), start) if outside.any() else start
    slowest = max(lasts, key=lasts.get)
    return lasts[slowest] - start, slowest


def main():
    folder = run_folder()
    targets, live = read_target(folder / "target.txt")
    timing = read_timing(folder / "timing.txt")
    time, start_wave, signals = read_waves(folder / "startup.txt")
    seconds, slowest = settle(time, start_wave, signals, targets, timing["lo_start"], live)
    finals = {name: window_mean(time, wave, timing["final_from"], timing["lo_start"]) for name, wave in signals.items()}
    print(f"settle_ns = {seconds * 1e9:.2f}")
    print(f"target_live = {int(live)}")
    print(f"cm_op_v = {targets['cm']:.4f}")
    print(f"idd_op_ma = {targets['idd'] * 1e3:.4f}")
    print(f"cm_final_v = {finals['cm']:.4f}")
    print(f"idd_final_ma = {finals['idd'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
