import math
import sys

import numpy as np

from tools.measure import MeasureError, finite, run_folder

INDEX = "lo_leak.txt"
SIGNALS = ("rfp", "rfn", "lop", "lon")
HARMONICS = 8
SOURCE_OHMS = 50

# differential EMF of the rig's LO, 0.447 V per side 180 degrees apart
LO_EMF = 0.894
# The LO pins read 0.977, 0.932 and 0.896 of the EMF at 3332, 5972 and 7556 MHz on tt, and
# 0.893 to 0.978 at the other corners. With no gate behind them the 30 fF wire load alone
# leaves above 0.997, while shorted gates or a missing LO read far below 0.8.
LO_BAND = (0.80, 0.99)


def read_index(path):
    """(wave file, LO frequency, whole LO periods) for each transient, in the order run."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    runs = []
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 3 or any(words[0] == run[0] for run in runs):
            raise MeasureError(f"{path.name}: unexpected line {line!r}")
        try:
            frequency, periods = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path.name}: unexpected line {line!r}") from None
        if not (math.isfinite(frequency) and frequency > 0 and periods >= 1 and periods.is_integer()):
            raise MeasureError(f"{path.name}: {line!r} needs a positive frequency and a whole number of periods")
        runs.append((words[0], frequency, int(periods)))
    if not runs:
        raise MeasureError(f"{path.name}: no transient was listed")
    return runs


def read_waves(path, frequency, periods):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[1] != 1 + len(SIGNALS) or table.shape[0] < 4 * HARMONICS * periods:
        raise MeasureError(f"{path.name}: expected time and {len(SIGNALS)} signals over "
                           f"{4 * HARMONICS * periods} or more rows, found {table.shape}")
    time = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: times must rise and every value must be finite")

    # ngspice writes its first point just after tstart, so allow a hundredth of a period
    span = (time[-1] - time[0]) * frequency
    if abs(span - periods) > 0.01:
        raise MeasureError(f"{path.name}: the window spans {span:.3f} LO periods, not {periods}")
    return time, table[:, 1:]


def amplitudes(time, waves, frequency):
    """Complex amplitude at the frequency of each column, from a least-squares fit of its harmonics.

    A fit rather than a sum keeps the large second harmonic on the RF pins out of the first
    on ngspice's uneven time steps, and its linear term takes up what is left of the settling.
    """
    phase = 2 * np.pi * frequency * time
    columns = [np.ones_like(time), (time - time.mean()) / (time[-1] - time[0])]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), waves, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


def dbm(amplitude, ohms, what):
    """Power in dBm that a sine of this peak amplitude delivers into the resistance."""
    if not abs(amplitude) > 0:
        raise MeasureError(f"{what}: no LO at all on the RF pins")
    return finite(10 * math.log10(abs(amplitude) ** 2 / (2 * ohms) / 1e-3), what)


def leakage(time, waves, frequency):
    rfp, rfn, lop, lon = amplitudes(time, waves, frequency)
    pins = abs(lop - lon)
    low, high = (share * LO_EMF for share in LO_BAND)
    if not low <= pins <= high:
        raise MeasureError(f"the LO pins read {pins:.4f} V at {frequency / 1e6:g} MHz, "
                           f"outside {low:.3f} to {high:.3f} V, so the LO does not reach the gates")
    differential = dbm(rfp - rfn, 2 * SOURCE_OHMS, "lo_diff_dbm")
    common = dbm((rfp + rfn) / 2, SOURCE_OHMS / 2, "lo_cm_dbm")
    return differential, common, pins


def main():
    folder = run_folder()
    results = []
    for name, frequency, periods in read_index(folder / INDEX):
        time, waves = read_waves(folder / name, frequency, periods)
        results.append((frequency, *leakage(time, waves, frequency)))
    for frequency, differential, common, pins in results:
        print(f"lo_mhz = {frequency / 1e6:.0f}")
        print(f"lo_diff_dbm = {differential:.3f}")
        print(f"lo_cm_dbm = {common:.3f}")
        print(f"lo_pin_v = {pins:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lo_leak: {error}")
