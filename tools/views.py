import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("signoff/khamix.toml")
OUT = Path("build/views")
NETLISTS = {
    "design": "build/extracted/khamix_core_design.spice",
    "fingers": "build/extracted/khamix_core.spice",
    "fingers_rf": "build/views/khamix_core_fingers_rf.spice",
    "joined_rf": "build/views/khamix_core_joined_rf.spice",
    "joined": "build/extracted/khamix_core_merged.spice",
}
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold"]
BENCHES = ["sparam", "conversion", "model"]
MODEL_FIGURES = ["nf_dsb_db", "iip3_dbm", "gain_error_db"]

# COLUMNS: name, bench, and how the worst over corners is picked
COLUMNS = [
    ("s11_db", "sparam", "highest"),
    ("gain_db", "conversion", "lowest"),
    ("if_flatness_db", "conversion", "farthest"),
    ("gain_7656_db", "conversion", "lowest"),
    ("nf_dsb_db", "model", "highest"),
    ("iip3_dbm", "model", "lowest"),
    ("gain_error_db", "model", "farthest"),
]


class ViewError(RuntimeError):
    pass


# CONFIGURATION COPIES

def config_copy(text, netlist):
    """The project's configuration with the core's extracted netlist replaced, the other
    cells' left as they are."""
    tables = re.split(r"(?m)^(?=\[)", text)
    pattern = re.compile(r'^(extracted[ \t]*=[ \t]*)"[^"]*"[ \t]*$', re.MULTILINE)
    core = [k for k, table in enumerate(tables)
            if table.startswith("[[cell]]") and re.search(r'(?m)^name[ \t]*=[ \t]*"khamix_core"[ \t]*$', table)]
    if len(core) != 1 or len(pattern.findall(tables[core[0]])) != 1:
        raise ViewError("the configuration must hold one khamix_core cell with one extracted key")
    tables[core[0]] = pattern.sub(lambda match: f'{match.group(1)}"{netlist}"', tables[core[0]])
    return "".join(tables)


# FIGURES FROM THE LOGS

def named(text, name):
    pattern = re.compile(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)(?:[ \t]+at=[ \t]*\S+)?[ \t]*$", re.MULTILINE)
    values = []
    for word in pattern.findall(text):
        try:
            values.append(float(word))
        except ValueError:
            raise ViewError(f"{name} = {word!r} is not a number") from None
    return values


def one(text, name, where):
    values = named(text, name)
    if len(values) != 1:
        raise ViewError(f"{where}: {len(values)} values of {name}, expected one")
    return values[0]


def worst(values, how):
    if not values:
        raise ViewError("no value to pick the worst of")
    if how == "lowest":
        return min(values)
    if how == "highest":
        return max(values)
    return max(values, key=abs)


def sparam_figures(log, deck):
    return {"s11_db": one(log, "s11_db", "sparam")}


def conversion_figures(log, deck):
    listed = re.search(r"set\s+rf_list\s*=\s*\(([^)]*)\)", deck)
    if listed is None:
        raise ViewError("conversion: no rf_list in the deck")
    frequencies = [float(word) for word in listed.group(1).split()]
    gains, flatness = named(log, "gain_db"), named(log, "if_flatness_db")
    if len(gains) != len(frequencies) or len(flatness) != len(frequencies):
        raise ViewError(f"conversion: {len(gains)} gains and {len(flatness)} flatness values "
                        f"for {len(frequencies)} RF frequencies")
    if 7656e6 not in frequencies:
        raise ViewError("conversion: 7656 MHz is not in the deck's rf_list")
    return {"gain_db": worst(gains, "lowest"), "if_flatness_db": worst(flatness, "farthest"),
            "gain_7656_db": gains[frequencies.index(7656e6)]}


def model_figures(log, deck):
    return {name: one(log, name, "model") for name in MODEL_FIGURES}


READERS = {"sparam": (sparam_figures, "run.log", "run.sp"),
           "conversion": (conversion_figures, "run.log", "run.sp"),
           "model": (model_figures, "command.log", None)}


def read_run(folder, bench, corner):
    reader, log_name, deck_name = READERS[bench]
    run = folder / "spec" / bench / corner
    try:
        log = (run / log_name).read_text()
        deck = (run / deck_name).read_text() if deck_name else ""
    except OSError as error:
        raise ViewError(f"{bench} at {corner}: {error}") from None
    return reader(log, deck)


# RUNS

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_view(view, benches, corners, signoff, jobs):
    """Runs each bench at the corners; a failed bench is named in the list returned, and the
    benches after it still run."""
    netlist = NETLISTS[view]
    if not Path(netlist).is_file():
        raise ViewError(f"{view}: no netlist {netlist}")
    config = OUT / f"khamix_{view}.toml"
    config.write_text(config_copy(CONFIG.read_text(), netlist))
    failed = []
    for bench in benches:
        folder = OUT / view / bench
        command = [signoff, "sim", str(config), bench,
                   "--corner", ",".join(corners), "-j", str(jobs), "--out", str(folder)]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        result = subprocess.run(command)
        seconds = time.monotonic() - start
        if result.returncode != 0:
            failed.append(f"{view}: {bench} exited {result.returncode}")
            continue
        for corner in corners:
            record = {"view": view, "bench": bench, "corner": corner, "netlist": netlist,
                      "sha256": digest(netlist), "seconds": round(seconds, 1),
                      "corners": ",".join(corners), "figures": read_run(folder, bench, corner)}
            (OUT / view / f"{bench}.{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    return failed


# TABLE

def gather(views, corners):
    rows = []
    for view in views:
        for corner in corners:
            row = {"view": view, "corner": corner}
            for bench in BENCHES:
                path = OUT / view / f"{bench}.{corner}.json"
                if not path.is_file():
                    continue
                record = json.loads(path.read_text())
                if record["sha256"] != digest(record["netlist"]):
                    raise ViewError(f"{path}: {record['netlist']} has changed since this run")
                row.update(record["figures"])
                row[f"{bench}_s"] = record["seconds"]
            if len(row) > 2:
                rows.append(row)
    if not rows:
        raise ViewError("no view has been run")
    return rows


def worst_rows(rows):
    found = []
    for view in dict.fromkeys(row["view"] for row in rows):
        mine = [row for row in rows if row["view"] == view]
        line = {"view": view, "corner": "worst"}
        for name, _, how in COLUMNS:
            values = [row[name] for row in mine if name in row]
            if values:
                line[name] = worst(values, how)
        found.append(line)
    return found


def write_table(rows, path):
    names = ["view", "corner"] + [name for name, _, _ in COLUMNS] + [f"{bench}_s" for bench in BENCHES]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    lines = [f"{'view':<11} {'corner':<11}" + "".join(f"{name:>15}" for name, _, _ in COLUMNS)]
    for row in rows + worst_rows(rows):
        lines.append(f"{row['view']:<11} {row['corner']:<11}"
                     + "".join(f"{row[name]:>15.3f}" if name in row else f"{'-':>15}" for name, _, _ in COLUMNS))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--views", default=" ".join(NETLISTS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=" ".join(BENCHES))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true")
    options = parser.parse_args()
    views, benches = options.views.split(), options.benches.split()
    corners = [c for c in options.corners.replace(",", " ").split()]
    try:
        for name, known in (("view", NETLISTS), ("bench", BENCHES), ("corner", CORNERS)):
            chosen = {"view": views, "bench": benches, "corner": corners}[name]
            if not chosen or any(item not in known for item in chosen):
                raise ViewError(f"unknown or no {name} in {chosen}; known: {list(known)}")
        if options.jobs < 1:
            raise ViewError("at least one job")
        OUT.mkdir(parents=True, exist_ok=True)
        failed = []
        if not options.table_only:
            for view in views:
                (OUT / view).mkdir(exist_ok=True)
                failed += run_view(view, benches, corners, options.signoff, options.jobs)
        rows = gather(list(NETLISTS), CORNERS)
        print("\n".join(write_table(rows, OUT / "views.csv")))
        if failed:
            raise ViewError("failed runs: " + "; ".join(failed))
    except (OSError, ViewError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"views: {error}")


if __name__ == "__main__":
    main()
