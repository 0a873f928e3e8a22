import sys

import numpy as np

from tools.measure import MeasureError, read_named_values, read_table, run_folder
from tools.settle import read_target, settle, window_mean

COLUMNS = ("vdd", "pd", "cm", "idd", "iref", "vref", "pdbi")
TIMING = ("t_release", "t_stop")
HOLD = 200e-9  # the window before the release that the hold current is read over
FINAL = 100e-9


def read_case(path):
    table = read_table(path, 1 + len(COLUMNS), f"time and {len(COLUMNS)} signals")
    return table[:, 0], dict(zip(COLUMNS, table[:, 1:].T))


def thresholds(pd, pdbi, vdd):
    """(PD level where the buffer's phase falls, PD level where it rises again), NaN for a
    phase that never turns."""
    half = vdd / 2
    found = []
    for falling in (True, False):
        turned = np.nonzero((pdbi < half) if falling else (pdbi > half))[0]
        if falling:
            found.append(pd[turned[0]] if turned.size else np.nan)
        else:
            low = np.nonzero(pdbi < half)[0]
            after = turned[turned > low[0]] if low.size else np.array([], dtype=int)
            found.append(pd[after[0]] if after.size else np.nan)
    return found


def judge(time, signals, targets, timing, live=True):
    release = timing["t_release"]
    if not time[0] < release - HOLD < release < timing["t_stop"] - FINAL:
        raise MeasureError("the hold and the final window must lie inside the run")
    wake_wave = signals["vdd"] - signals["pd"]
    after = time >= release - 1e-12
    seconds, slowest = settle(time[after], wake_wave[after], {"cm": signals["cm"][after], "idd": signals["idd"][after]},
                              targets, timing["t_stop"] - FINAL, live)
    final = {name: window_mean(time, signals[name], timing["t_stop"] - FINAL, timing["t_stop"]) for name in ("cm", "idd")}
    vdd = signals["vdd"][-1]
    rising, falling = thresholds(signals["pd"], signals["pdbi"], vdd)
    return {
        "hold_current_ua": 1e6 * window_mean(time, signals["idd"], release - HOLD, release),
        "wake_ns": 1e9 * seconds,
        "cm_final_error_pct": 100 * (final["cm"] / targets["cm"] - 1),
        "idd_final_error_pct": 100 * (final["idd"] / targets["idd"] - 1),
        "iref_pin_over_vdd_mv": 1e3 * np.max(signals["iref"] - signals["vdd"]),
        "vref_hold_v": window_mean(time, signals["vref"], release - HOLD, release),
        "pd_threshold_rising_v": rising,
        "pd_threshold_falling_v": falling,
    }, slowest


def main():
    folder = run_folder()
    targets, live = read_target(folder / "target.txt")
    timing = read_named_values(folder / "timing.txt", TIMING)
    time, signals = read_case(folder / "case.txt")
    figures, slowest = judge(time, signals, targets, timing, live)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"target_live = {int(live)}")
    print(f"slowest_is_cm = {int(slowest == 'cm')}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pd_cases: {error}")
