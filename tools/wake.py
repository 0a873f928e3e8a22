import sys

import numpy as np

from tools.measure import MeasureError, read_named_values, read_table, run_folder
from tools.settle import read_target

CM_BAND = 0.01
GAIN_BAND_DB = 0.5
SETTLED_PERIODS = 8
FLOOR = 5e-3  # IF amplitude of a mixer that converts at all, 10 mV of RF EMF a side
TIMING = ("stop_at", "if_hz")


def read_timing(path):
    found = read_named_values(path, TIMING)
    if found["if_hz"] <= 0 or found["stop_at"] <= 0:
        raise MeasureError(f"{path.name}: the IF and the stop time must be positive")
    return found


def read_waves(path):
    """Time, the wake wave (VDD less PD, which rises as PD falls), the IF common mode and the
    differential IF."""
    return read_table(path, 4, "time, wake, cm and IF").T


def release(time, wave):
    """When PD has fallen halfway, from the wake wave rising through half its swing."""
    level = (wave.min() + wave.max()) / 2
    if wave.max() - wave.min() <= 0 or wave[0] >= level:
        raise MeasureError("PD never falls")
    index = np.nonzero(wave >= level)[0][0]
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def periods(time, cm, signal, start, stop, frequency):
    """(period start times, mean common mode, IF amplitude) for whole IF periods from start
    to stop, the amplitude by I/Q demodulation."""
    period = 1 / frequency
    count = int((stop - start) / period + 1e-9)
    if count < SETTLED_PERIODS + 2:
        raise MeasureError("too few IF periods between the release and the stop")
    starts, means, amplitudes = [], [], []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        if np.diff(grid).max() > period / 50:
            raise MeasureError("the wave is sampled too coarsely for the IF")
        values = np.interp(grid, time, signal)
        phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * grid), grid) * 2 / period
        starts.append(low)
        means.append(np.trapezoid(np.interp(grid, time, cm), grid) / period)
        amplitudes.append(abs(phasor))
    return np.array(starts), np.array(means), np.array(amplitudes)


def wake(time, wake_wave, cm, signal, cm_target, timing, live=True):
    """(seconds from PD's release until the IF common mode stays within 1% of the live
    operating point and the IF amplitude within 0.5 dB of its settled value, the settled
    amplitude). A mixer that is not live, converts nothing, or is still outside at the end
    of the judged periods reads the whole run."""
    start = release(time, wake_wave)
    starts, means, amplitudes = periods(time, cm, signal, start, timing["stop_at"], timing["if_hz"])
    settled = amplitudes[-SETTLED_PERIODS:].mean()
    judged = slice(0, len(starts) - SETTLED_PERIODS)
    run_length = starts[-SETTLED_PERIODS] - start
    if not live or settled < FLOOR:
        return run_length, settled
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitudes[judged] / settled)
    outside = (np.abs(means[judged] - cm_target) > CM_BAND * abs(cm_target)) | ~(np.abs(error_db) <= GAIN_BAND_DB)
    if outside[-1]:
        return run_length, settled
    if not outside.any():
        return 0.0, settled
    last = np.nonzero(outside)[0][-1]
    return starts[last + 1] - start, settled


def main():
    folder = run_folder()
    targets, live = read_target(folder / "target.txt")
    timing = read_timing(folder / "timing.txt")
    time, wake_wave, cm, signal = read_waves(folder / "wake.txt")
    seconds, settled = wake(time, wake_wave, cm, signal, targets["cm"], timing, live)
    print(f"wake_ns = {seconds * 1e9:.2f}")
    print(f"target_live = {int(live)}")
    print(f"if_settled_mv = {settled * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"wake: {error}")
