import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ss_hot_bcs": "tab:orange",
           "ff_cold": "tab:green"}
BANDS_MHZ = [3432 + 528 * n for n in range(9)]
CONVERSION_BANDS_MHZ = (3432, 6072, 7656)
IF_MHZ = 100
SECOND_IF_MHZ = 264
IF_BAND_MHZ = 6072
IF_AXIS_HZ = (10e6, 1e9)
IF_TICKS_MHZ = (10, 20, 50, 100, 200, 500, 1000)
S11_BAND_HZ = (3.1e9, 8e9)

SWEEP_BAND_MHZ = (3100, 8000)
LO_BAND_DBM = (-6, 3)
LO_DBM = 0
COMPRESSION_DB = 1

GAIN_MIN_DB = 7
S11_MAX_DB = -8
NF_MAX_DB = 14
NF_STRETCH_DB = 12

SIZE_IN = (6.4, 4.2)
DPI = 100
GAIN_SOURCE = ("Lines: model from block decks. Markers: whole mixer, conversion bench. Both on the extracted core, "
               "design view, make plots.")
CONVERSION_LINE = re.compile(r"^(gain_db|if_flatness_db|gain_6072_db)\s*=(.*)$", re.M)


class PlotError(RuntimeError):
    pass


# READING

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text.strip()!r} is not a finite number")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None


def read_table(path, columns):
    """Rows of a comma-separated file under one comment line and a header, read by column name."""
    lines = read_text(path).splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise PlotError(f"{path}: expected a comment line, a header and at least one row")
    reader = csv.reader(lines[1:])
    header = next(reader)
    if missing := [name for name in columns if name not in header]:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line_number, fields in enumerate(reader, 3):
        if len(fields) != len(header):
            raise PlotError(f"{path}, line {line_number}: {len(fields)} fields under {len(header)} columns")
        rows.append((f"{path}, line {line_number}", dict(zip(header, fields))))
    return rows


def read_model(folder):
    """Gain and DSB noise figure at IF 100 MHz for each band, by RF frequency in MHz."""
    path = folder / "model.csv"
    gain, noise = {}, {}
    for where, row in read_table(path, ("f_rf_mhz", "f_if_mhz", "gain_db", "nf_dsb_db")):
        if round(number(row["f_if_mhz"], where)) != IF_MHZ:
            continue
        band = round(number(row["f_rf_mhz"], where))
        if band in gain:
            raise PlotError(f"{where}: a second row at {band} MHz, IF {IF_MHZ} MHz")
        gain[band] = number(row["gain_db"], f"{where}, gain_db")
        noise[band] = number(row["nf_dsb_db"], f"{where}, nf_dsb_db")
    if missing := [str(band) for band in BANDS_MHZ if band not in gain]:
        raise PlotError(f"{path}: no row at IF {IF_MHZ} MHz for {', '.join(missing)} MHz")
    return {"gain": [gain[band] for band in BANDS_MHZ], "noise": [noise[band] for band in BANDS_MHZ]}


def read_curve(path, x_name, y_name, span=None):
    """Two columns of a model table as rising x and their y; with span, x must cover it."""
    rows = read_table(path, (x_name, y_name))
    x = np.array([number(row[x_name], f"{where}, {x_name}") for where, row in rows])
    y = np.array([number(row[y_name], f"{where}, {y_name}") for where, row in rows])
    if len(rows) < 2 or np.any(np.diff(x) <= 0):
        raise PlotError(f"{path}: {x_name} must rise over two or more rows")
    if span and not (x[0] <= span[0] and span[1] <= x[-1]):
        raise PlotError(f"{path}: {x_name} does not cover {span[0]:g} to {span[1]:g}")
    return x, y


def read_if_sweep(folder):
    path = folder / "if_sweep.csv"
    rows = read_table(path, ("f_if_hz", "z_if_ohm"))
    frequency = np.array([number(row["f_if_hz"], where) for where, row in rows])
    impedance = np.array([number(row["z_if_ohm"], where) for where, row in rows])
    if len(rows) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(impedance <= 0):
        raise PlotError(f"{path}: frequencies must rise and every value must be positive")
    if not frequency[0] <= IF_MHZ * 1e6 <= frequency[-1]:
        raise PlotError(f"{path}: the sweep does not reach {IF_MHZ} MHz")
    return frequency, impedance


def read_conversion(folder):
    """Gain at IF 100 and 264 MHz for each converted band, by RF frequency in MHz."""
    path = folder / "run.log"
    found = {"gain_db": [], "if_flatness_db": [], "gain_6072_db": []}
    for name, text in CONVERSION_LINE.findall(read_text(path)):
        found[name].append(number(text, f"{path}, {name}"))
    bands = len(CONVERSION_BANDS_MHZ)
    counts = {name: len(values) for name, values in found.items()}
    if counts != {"gain_db": bands, "if_flatness_db": bands, "gain_6072_db": 1}:
        found_text = ", ".join(f"{count} {name}" for name, count in counts.items())
        raise PlotError(f"{path}: expected {bands} gain_db, {bands} if_flatness_db and one gain_6072_db line, "
                        f"found {found_text}")

    # The deck prints gain_6072_db from the same value as the second gain_db, which pins the band order.
    if abs(found["gain_6072_db"][0] - found["gain_db"][1]) > 1e-6:
        raise PlotError(f"{path}: the gain_db lines are not in the order 3432, 6072, 7656 MHz")
    return {band: (gain, gain + flatness)
            for band, gain, flatness in zip(CONVERSION_BANDS_MHZ, found["gain_db"], found["if_flatness_db"])}


def read_s11(folder):
    path = folder / "s11.txt"
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {line_number}"
        if len(words) != 2:
            raise PlotError(f"{where}: expected a frequency and S11 in dB")
        rows.append([number(word, where) for word in words])
    table = np.array(rows).reshape(-1, 2)
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: expected at least two rows at rising frequencies")
    if table[0, 0] > S11_BAND_HZ[0] or table[-1, 0] < S11_BAND_HZ[1]:
        raise PlotError(f"{path}: the sweep does not cover {S11_BAND_HZ[0] / 1e9:g} to {S11_BAND_HZ[1] / 1e9:g} GHz")
    return table[:, 0], table[:, 1]


def read_run(run):
    found = {}
    for corner in CORNERS:
        model = run / "spec" / "model" / corner
        found[corner] = {
            "model": read_model(model),
            "if_sweep": read_if_sweep(model),
            "rf_sweep": read_curve(model / "gain_rf_sweep.csv", "f_rf_mhz", "gain_db", SWEEP_BAND_MHZ),
            "lo_power": read_curve(model / "gain_lo_power.csv", "p_lo_dbm", "gain_db", LO_BAND_DBM),
            "compression": read_curve(model / "compression.csv", "p_in_dbm", "gain_db"),
            "conversion": read_conversion(run / "spec" / "conversion" / corner),
            "s11": read_s11(run / "spec" / "sparam" / corner),
        }
    return found


def gain_against_if(gain_db, frequency, impedance):
    """Gain at IF 100 MHz carried over the IF sweep by |Z_IF(f)| / |Z_IF(100 MHz)|."""
    reference = np.interp(math.log10(IF_MHZ * 1e6), np.log10(frequency), impedance)
    return gain_db + 20 * np.log10(impedance / reference)


# DRAWING

def new_figure(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def limit(axes, value, text, style="--"):
    axes.axhline(value, color="0.3", linestyle=style, linewidth=1.2, label=text)


def save(figure, axes, path, source, handles=None):
    axes.legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1), borderaxespad=0)
    figure.text(0.01, 0.015, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def corner_handles(axes, marker_text):
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.6, label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker="D", linestyle="none", label=marker_text)]
    return handles + [line for line in axes.get_lines() if line.get_label().startswith("limit")]


def draw_gain_against_rf(data, path):
    figure, axes = new_figure("RF frequency (MHz)", "Conversion gain (dB)")
    for corner in CORNERS:
        colour = COLOURS[corner]
        frequency, gain = data[corner]["rf_sweep"]
        axes.plot(frequency, gain, color=colour, linewidth=1.6)
        axes.plot(BANDS_MHZ, data[corner]["model"]["gain"], color=colour, marker=".", linestyle="none")
        measured = data[corner]["conversion"]
        transistor_markers(axes, CONVERSION_BANDS_MHZ, [measured[band][0] for band in CONVERSION_BANDS_MHZ], colour)
    axes.set_xticks(BANDS_MHZ[::2])
    finish_gain(figure, axes, path, f"Conversion gain, IF {IF_MHZ} MHz")


def transistor_markers(axes, frequency, gain, colour):
    axes.plot(frequency, gain, color=colour, marker="D", markersize=6, markeredgecolor="white", linestyle="none")


def finish_gain(figure, axes, path, title):
    limit(axes, GAIN_MIN_DB, f"limit {GAIN_MIN_DB} dB")
    axes.set_ylim(bottom=min(GAIN_MIN_DB - 1, axes.get_ylim()[0]))
    axes.set_title(title, fontsize=10)
    save(figure, axes, path, GAIN_SOURCE, corner_handles(axes, "conversion bench"))


def draw_gain_against_if(data, path):
    figure, axes = new_figure("IF frequency (MHz)", "Conversion gain (dB)")
    for corner in CORNERS:
        colour = COLOURS[corner]
        frequency, impedance = data[corner]["if_sweep"]
        gain = gain_against_if(data[corner]["model"]["gain"][BANDS_MHZ.index(IF_BAND_MHZ)], frequency, impedance)
        shown = (frequency >= IF_AXIS_HZ[0]) & (frequency <= IF_AXIS_HZ[1])
        axes.plot(frequency[shown] / 1e6, gain[shown], color=colour, linewidth=1.6)
        transistor_markers(axes, [IF_MHZ, SECOND_IF_MHZ], data[corner]["conversion"][IF_BAND_MHZ], colour)
    axes.set_xscale("log")
    axes.set_xlim(IF_AXIS_HZ[0] / 1e6, IF_AXIS_HZ[1] / 1e6)
    axes.set_xticks(IF_TICKS_MHZ, [str(tick) for tick in IF_TICKS_MHZ])
    finish_gain(figure, axes, path, f"Conversion gain, RF {IF_BAND_MHZ} MHz")


def corner_curves(axes, data, key, relative=False):
    """One marked line a corner, optionally against its first point."""
    for corner in CORNERS:
        x, y = data[corner][key]
        axes.plot(x, y - y[0] if relative else y, color=COLOURS[corner], linewidth=1.6, marker=".", label=corner)


def draw_gain_against_lo(data, path):
    figure, axes = new_figure("LO power, available from the 100 ohm differential source (dBm)", "Conversion gain (dB)")
    corner_curves(axes, data, "lo_power")
    axes.axvline(LO_DBM, color="0.3", linestyle=":", linewidth=1.2, label=f"benches, {LO_DBM} dBm")
    axes.set_xlim(*LO_BAND_DBM)
    axes.set_title(f"Conversion gain against LO power, RF {IF_BAND_MHZ} MHz, IF {IF_MHZ} MHz", fontsize=10)
    save(figure, axes, path, "Model from block decks, extracted core, design view, make plots.")


def draw_compression(data, path):
    figure, axes = new_figure("RF input power, available (dBm)", "Gain change (dB)")
    corner_curves(axes, data, "compression", relative=True)
    limit(axes, -COMPRESSION_DB, f"{COMPRESSION_DB} dB compression", ":")
    axes.set_title(f"Compression from one tone, RF {IF_BAND_MHZ} MHz, IF {IF_MHZ} MHz", fontsize=10)
    save(figure, axes, path, "Model from block decks, extracted core, design view, make plots.")


def draw_s11(data, path):
    figure, axes = new_figure("Frequency (GHz)", "Differential S11 (dB)")
    for corner in CORNERS:
        frequency, s11 = data[corner]["s11"]
        shown = (frequency >= S11_BAND_HZ[0]) & (frequency <= S11_BAND_HZ[1])
        axes.plot(frequency[shown] / 1e9, s11[shown], color=COLOURS[corner], linewidth=1.6, label=corner)
    limit(axes, S11_MAX_DB, f"limit {S11_MAX_DB} dB")
    axes.set_xlim(S11_BAND_HZ[0] / 1e9, S11_BAND_HZ[1] / 1e9)
    axes.set_ylim(top=max(S11_MAX_DB + 2, axes.get_ylim()[1]))
    axes.set_title("Input match, 100 ohm differential", fontsize=10)
    save(figure, axes, path, "Extracted core, design view, sparam bench, make plots.")


def draw_noise_figure(data, path):
    figure, axes = new_figure("RF frequency (MHz)", "DSB noise figure (dB)")
    for corner in CORNERS:
        axes.plot(BANDS_MHZ, data[corner]["model"]["noise"], color=COLOURS[corner], linewidth=1.6, marker=".",
                  label=corner)
    limit(axes, NF_MAX_DB, f"limit {NF_MAX_DB} dB")
    limit(axes, NF_STRETCH_DB, f"stretch {NF_STRETCH_DB} dB", ":")
    axes.set_xticks(BANDS_MHZ[::2])
    axes.set_ylim(top=max(NF_MAX_DB + 1, axes.get_ylim()[1]))
    axes.set_title(f"DSB noise figure estimate from .noise, IF {IF_MHZ} MHz", fontsize=10)
    save(figure, axes, path, "Model estimate from .noise at frozen LO phases, extracted core, design view, make plots.")


def main(arguments):
    if len(arguments) != 2:
        raise PlotError("usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(arguments[0]), Path(arguments[1])
    if not (run / "spec").is_dir():
        raise PlotError(f"{run}: no spec folder, so not a signoff sim run")

    # Every input is read before the first picture is written, so a bad run leaves the old set.
    data = read_run(run)
    out.mkdir(parents=True, exist_ok=True)
    draw_gain_against_rf(data, out / "gain_vs_rf.png")
    draw_gain_against_if(data, out / "gain_vs_if.png")
    draw_s11(data, out / "s11.png")
    draw_noise_figure(data, out / "nf_dsb.png")
    draw_gain_against_lo(data, out / "gain_vs_lo.png")
    draw_compression(data, out / "compression.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plots: {error}")
