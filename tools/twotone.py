"""Input-referred third-order intercept from the IF tones of a two-tone run."""

import math
import sys

from tools.measure import MeasureError, finite, run_folder

NAMES = ("tone_dbm", "im3_low", "fund_low", "fund_high", "im3_high")


def read_tones(path):
    found = {}
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in found:
            raise MeasureError(f"{path.name}: unexpected line {line!r}")
        try:
            found[words[0]] = finite(float(words[1]), words[0])
        except ValueError:
            raise MeasureError(f"{path.name}: {words[1]!r} is not a number") from None
    if missing := [name for name in NAMES if name not in found]:
        raise MeasureError(f"{path.name}: no {', '.join(missing)}")
    return found


def intercept(tone_dbm, fundamental, intermod):
    """IIP3 in dBm from the available power of each tone and the output amplitudes of a tone and its neighbouring IM3."""
    if fundamental <= 0 or intermod <= 0:
        raise MeasureError("tone amplitudes must be positive")
    return tone_dbm + 10 * math.log10(fundamental / intermod)


def worst_intercept(tones):
    low = intercept(tones["tone_dbm"], tones["fund_low"], tones["im3_low"])
    high = intercept(tones["tone_dbm"], tones["fund_high"], tones["im3_high"])
    return min(low, high), low, high


def main():
    tones = read_tones(run_folder() / "tones.txt")
    worst, low, high = worst_intercept(tones)
    print(f"iip3_dbm = {worst:.3f}")
    print(f"iip3_low_dbm = {low:.3f}")
    print(f"iip3_high_dbm = {high:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"twotone: {error}")
