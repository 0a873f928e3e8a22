import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools.measure import MeasureError, finite

# A transient operating point stands in when gmin and source stepping fail, and may settle
# in another state, so such a run fails too.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                        r"no such vector|cannot open|can't find|stepping failed|transient op", re.IGNORECASE)
NOISE_PART = re.compile(r"_(flicker|thermal|1overf|shot|id|idid|ididedge|igig|igs|igd|ibs|ibd|"
                        r"rgate|rbulk|rdrain|rsource|rwell|rjund|rjuns)$|_[^_]* .*$")


def run_deck(folder, name, text):
    """Writes the deck into its own folder and runs ngspice on one thread; any error line fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=os.environ.copy()).returncode
    lines = (folder / f"{name}.log").read_text(errors="replace").split("\n")
    errors = [line for line in lines if ERROR_LINE.search(line)]
    if status != 0 or errors:
        raise MeasureError(f"ngspice failed on {name} (exit {status}): {errors[:3]}")
    return folder


class DeckPool:
    """Runs decks as run_deck does, side by side on every core that the process may use, as
    they are submitted, so that a deck can wait on the results of earlier ones. Leaving the
    block waits for every run, and a failure is raised when its result is asked for."""

    def __init__(self, folder, workers=None):
        self.folder = Path(folder)
        self.pool = ThreadPoolExecutor(workers or len(os.sched_getaffinity(0)))
        self.runs = {}

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.pool.shutdown(wait=True)

    def submit(self, texts):
        for name, text in texts.items():
            if name in self.runs:
                raise MeasureError(f"a second deck named {name}")
            self.runs[name] = self.pool.submit(run_deck, self.folder, name, text)

    def wait(self, names):
        """{name: folder} of these decks once each has ended; the first failure in the given
        order is raised once all of them have ended."""
        names = list(names)
        for name in names:
            if name not in self.runs:
                raise MeasureError(f"no deck named {name} was run")
        for name in names:
            self.runs[name].exception()
        return {name: self.runs[name].result() for name in names}


def read_columns(path, columns):
    """A wrdata file: one header line, then rows of exactly `columns` numbers."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{Path(path).name}: {len(words)} numbers where {columns} belong")
        try:
            rows.append([finite(float(word), Path(path).name) for word in words])
        except ValueError:
            raise MeasureError(f"{Path(path).name}: unreadable line {line!r}") from None
    if not rows:
        raise MeasureError(f"{Path(path).name}: no data")
    return np.array(rows)


def read_printed(path):
    """'name = number' lines, as ngspice's print writes them; the name may hold spaces."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None
    values = {}
    for line in lines:
        name, equals, number = line.rpartition(" = ")
        if not equals:
            raise MeasureError(f"{Path(path).name}: unreadable line {line!r}")
        try:
            values[name.strip()] = finite(float(number), name)
        except ValueError:
            raise MeasureError(f"{Path(path).name}: unreadable line {line!r}") from None
    return values


def device_noise(printed):
    """Output noise density of each device, V/sqrt(Hz), from a one-point noise run's vectors:
    the whole-device entries, not their named parts."""
    names = [name for name in printed if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in printed or "inoise_spectrum" not in printed or not names:
        raise MeasureError("the noise run wrote no spectrum or no device")
    wholes = set(names)
    parts = {name for name in names if NOISE_PART.search(name) and any(
        name.startswith(other + "_") for other in wholes if other != name)}
    return {name[len("onoise_"):]: printed[name] for name in names if name not in parts}


def operating_point(printed):
    """Node voltages from an operating point's printed vectors, without branch currents and
    device-internal nodes."""
    return {name: value for name, value in printed.items()
            if "#" not in name and "(" not in name and not name.startswith("@")}
