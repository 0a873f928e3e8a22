"""Shared helpers for the bench post-processors."""

import math
import os
from pathlib import Path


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
