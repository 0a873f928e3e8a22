import math
import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def finite(value, what):
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number")
    return value


def read_named_values(path, names):
    """A file of 'name number' lines holding each of the names exactly once, and nothing else."""
    found = {}
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 2 or words[0] not in names or words[0] in found:
            raise MeasureError(f"{path.name}: unexpected line {line!r}")
        try:
            found[words[0]] = finite(float(words[1]), words[0])
        except ValueError:
            raise MeasureError(f"{path.name}: {words[1]!r} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path.name}: no {', '.join(missing)}")
    return found


def read_table(path, columns, what):
    """A wrdata table of time and columns - 1 signals, at least three rows, every value finite
    and the times rising. what names the columns for the error."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 3:
        raise MeasureError(f"{path.name}: expected {what}, found {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: times must rise and every value must be finite")
    return table


def read_if_wave(path):
    """Time and the differential IF, as a deck's wrdata writes them."""
    table = read_table(path, 2, "time and the differential IF")
    return table[:, 0], table[:, 1]
