import math
import sys

from tools.measure import MeasureError, read_named_values, run_folder

NAMES = ("tone_dbm", "im3_low", "fund_low", "fund_high", "im3_high")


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
    tones = read_named_values(run_folder() / "tones.txt", NAMES)
    worst, low, high = worst_intercept(tones)
    print(f"iip3_dbm = {worst:.3f}")
    print(f"iip3_low_dbm = {low:.3f}")
    print(f"iip3_high_dbm = {high:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"twotone: {error}")
