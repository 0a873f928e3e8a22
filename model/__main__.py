import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import decks, mixer, netlist
from model.ngspice import DeckPool, device_noise, operating_point, read_columns, read_printed
from tools.measure import MeasureError, finite, run_folder

BANDS_HZ = [3432e6 + 528e6 * n for n in range(9)]
IFS_HZ = [100e6, 264e6]
NOISE_IF_HZ = 100e6
AGREEMENT_CASE = "rf6072_if100"
AGREEMENT_BAND = "b6072"
AGREEMENT_HZ = [3432e6, 6072e6, 7656e6]
PHASES = 8
PROBE_EMF = 4.47e-3              # -40 dBm available, EMF per side
TONE_EMFS = [14.14e-3, 25.1e-3, 44.7e-3]  # -30, -25 and -20 dBm available per tone
GM_TONE_EMFS = [44.7e-3, 79.5e-3, 141.4e-3]  # -20, -15 and -10 dBm, where the transconductor's IM3 stands clear of the step noise
LO_POWERS_DBM = [-6.0, -4.5, -3.0, -1.5, 0.0, 1.5, 3.0]
COMPRESSION_DBM = [-30.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0]
COMPRESSION_RF_HZ = 6072e6
SWEEP_HZ = np.arange(3100e6, 8000e6 + 1, 20e6)
SECTION_HZ = 264e6
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def case_name(f_rf, f_if):
    return f"rf{f_rf / 1e6:.0f}_if{f_if / 1e6:.0f}"


def band_name(f_rf):
    return f"b{f_rf / 1e6:.0f}"


def cases():
    return [(case_name(f_rf, f_if), f_rf, f_if, f_rf - f_if) for f_rf in BANDS_HZ for f_if in IFS_HZ]


def lo_grid():
    """LO frequencies of the periodic transients: every band centre at IF 100 MHz and both ends
    of the sweep, so that eta_q is interpolated, never extrapolated."""
    return [SWEEP_HZ[0] - NOISE_IF_HZ] + [f - NOISE_IF_HZ for f in BANDS_HZ] + [SWEEP_HZ[-1] - NOISE_IF_HZ]


def lo_tag(power_dbm):
    """-4.5 dBm is m4p5, +3 dBm is p3p0."""
    return f"{'m' if power_dbm < 0 else 'p'}{abs(power_dbm):.1f}".replace(".", "p")


# TRANSCONDUCTOR

def read_norton(run):
    """The transconductor's AC runs on the Norton grid: frequencies, and the differential X and
    pin voltages with X open (per volt of EMF) and with the test current (per ampere)."""
    start, stop, count = decks.GRID_HZ
    found = []
    for name in ("open", "test"):
        rows = read_columns(run / f"{name}.txt", 7)
        if len(rows) != count or abs(rows[0][0] - start) > 1 or abs(rows[-1][0] - stop) > 1:
            raise MeasureError(f"{name}.txt: {len(rows)} points where the grid has {count}")
        x = (rows[:, 1] + 1j * rows[:, 2]) - (rows[:, 3] + 1j * rows[:, 4])
        found.append((x, rows[:, 5] + 1j * rows[:, 6]))
    (open_x, open_pin), (test_x, test_pin) = found
    return {"frequency": rows[:, 0], "open_x": open_x, "open_pin": open_pin, "test_x": test_x, "test_pin": test_pin}


def norton_at(norton, frequency):
    """The Norton terms interpolated at one frequency, as (open_x, open_pin, test_x, test_pin)."""
    return tuple(mixer.interpolate(norton["frequency"], norton[key], frequency)
                 for key in ("open_x", "open_pin", "test_x", "test_pin"))


def norton_source(norton, frequencies, emf):
    """Tones of the Norton current for RF tones of this EMF per side, and the output
    admittance as R || C at their mean frequency."""
    tones = []
    for frequency in frequencies:
        open_x, _, test_x, _ = norton_at(norton, frequency)
        current, _ = mixer.norton(open_x, test_x)
        tones.append((frequency, current * 2 * emf))
    centre = sum(frequencies) / len(frequencies)
    open_x, _, test_x, _ = norton_at(norton, centre)
    _, impedance = mixer.norton(open_x, test_x)
    return tones, mixer.parallel_rc(1 / impedance, centre)


# QUAD TRANSIENTS

def eta_decks(includes, norton, nodesets):
    texts = {}
    for f_lo in lo_grid():
        texts[f"eta_lo{f_lo / 1e6:.0f}"] = eta_deck(includes, norton, f_lo, decks.LO_EMF, nodesets)
    for power in LO_POWERS_DBM:
        if power != 0:
            texts[f"lo_{lo_tag(power)}"] = eta_deck(includes, norton, lo_grid()[1 + BANDS_HZ.index(6072e6)],
                                                    mixer.emf_of_dbm(power), nodesets)
    return texts


def eta_deck(includes, norton, f_lo, lo_emf, nodesets):
    f_probe, window, _, _ = decks.probe_window(f_lo)
    tones, admittance = norton_source(norton, [f_lo + f_probe], PROBE_EMF)
    return decks.quad_tran_deck(includes, f"eta_q at LO {f_lo / 1e6:.0f} MHz, {lo_emf:.4f} V", f_lo, tones,
                                admittance, decks.SETTLE_S, window, decks.QUAD_SAVES, lo_emf, nodesets)


def switching_factors(rows, f_lo):
    """eta_q, the Cc current per volt of differential EMF, the gate amplitude and the share of
    the Cc current entering the switch pairs, from one periodic transient."""
    f_probe, window, step, count = decks.probe_window(f_lo)
    start = rows[-1][0] - window
    columns = {name: mixer.resample(rows[:, 0], rows[:, i + 1], start, step, count)
               for i, name in enumerate(decks.QUAD_SAVES)}
    i_cc = mixer.tone(columns["v(iccp)"] - columns["v(iccn)"], step, f_lo + f_probe)
    i_switched = mixer.tone(columns["v(qsp)"] - columns["v(qsn)"], step, f_lo + f_probe)
    i_if = mixer.tone(columns["v(qifp)"] - columns["v(qifn)"], step, f_probe)
    gates = columns["v(xdut.xq.xquad_gp)"] - columns["v(xdut.xq.xquad_gn)"]
    return {"eta_q": mixer.eta_q(i_if, i_cc), "gate_amplitude": abs(mixer.tone(gates, step, f_lo)),
            "source_share": mixer.division(i_switched, i_cc), "i_cc": abs(i_cc) / (2 * PROBE_EMF),
            "f_probe_rf": f_lo + f_probe}


def lo_transients(runs):
    """Switching factors on the LO grid, and at each LO power at 5972 MHz."""
    grid = {f_lo: switching_factors(read_columns(runs[f"eta_lo{f_lo / 1e6:.0f}"] / "wave.txt",
                                                 1 + len(decks.QUAD_SAVES)), f_lo) for f_lo in lo_grid()}
    f_lo = 6072e6 - NOISE_IF_HZ
    powers = {power: grid[f_lo] if power == 0 else switching_factors(
        read_columns(runs[f"lo_{lo_tag(power)}"] / "wave.txt", 1 + len(decks.QUAD_SAVES)), f_lo)
        for power in LO_POWERS_DBM}
    return grid, powers


def on_grid(grid, key, f_lo):
    frequencies = sorted(grid)
    return mixer.interpolate(frequencies, [grid[f][key] for f in frequencies], f_lo)


# FROZEN PHASES

def sections():
    """The part of the Norton grid that each band's frozen phases cover: its centre +- 264 MHz,
    the outer bands out to the grid's ends."""
    start, stop, count = decks.GRID_HZ
    step = (stop - start) / (count - 1)
    found = []
    for n, centre in enumerate(BANDS_HZ):
        low = start if n == 0 else centre - SECTION_HZ
        high = stop if n == len(BANDS_HZ) - 1 else centre + SECTION_HZ
        found.append((band_name(centre), low, high, round((high - low) / step) + 1))
    return found


def quad_input_cases(grid, powers):
    found = [(name, on_grid(grid, "gate_amplitude", centre - NOISE_IF_HZ), low, high, points)
             for (name, low, high, points), centre in zip(sections(), BANDS_HZ)]
    found += [(f"lo_{lo_tag(power)}", powers[power]["gate_amplitude"], COMPRESSION_RF_HZ, COMPRESSION_RF_HZ, 1)
              for power in LO_POWERS_DBM if power != 0]
    return found


def if_port_cases(grid, powers):
    found = [(band_name(centre), on_grid(grid, "gate_amplitude", centre - NOISE_IF_HZ), IFS_HZ) for centre in BANDS_HZ]
    found += [(f"lo_{lo_tag(power)}", powers[power]["gate_amplitude"], [NOISE_IF_HZ])
              for power in LO_POWERS_DBM if power != 0]
    return found


def quad_input(run, name, phases):
    """Per band, the frozen phases' input admittance per side through Cc over the band's
    section, time-averaged, and at each phase the division, steering and IF transfer at every
    point: {frequency, admittance, phases: [{division, steering, if_transfer}]}."""
    admittances, states = [], []
    for k in range(len(phases)):
        rows = read_columns(run / f"yl_{name}_k{k}.txt", 9)
        v_x, i_cc, i_switched, i_if = ((rows[:, 1 + 2 * i] + 1j * rows[:, 2 + 2 * i]) for i in range(4))
        if np.any(v_x == 0):
            raise MeasureError(f"yl_{name}_k{k}.txt: no voltage at X")
        admittances.append(2 / v_x)
        states.append({"division": np.abs(i_switched) / np.abs(i_cc), "steering": (1 + (i_if / i_switched).real) / 2,
                       "if_transfer": i_if / i_cc})
    return {"frequency": rows[:, 0], "admittance": mixer.time_average(admittances), "phases": states}


def point_of(quad, frequency):
    """Frozen-phase figures at one frequency of a band's section."""
    index = np.flatnonzero(np.abs(quad["frequency"] - frequency) < 1)
    if len(index) != 1:
        raise MeasureError(f"{frequency / 1e6:.0f} MHz is not a point of the frozen section")
    i = index[0]
    return [{"division": state["division"][i], "steering": state["steering"][i],
             "if_transfer": state["if_transfer"][i]} for state in quad["phases"]]


def if_impedance(run, name, frequency, phases):
    """Per-side IF impedance of the frozen phases: the inverse of the time-averaged admittance."""
    admittances = []
    for k in range(len(phases)):
        rows = read_columns(run / f"if_{name}_{frequency / 1e6:.0f}_k{k}.txt", 3)
        if len(rows) != 1:
            raise MeasureError(f"if_{name}_{frequency / 1e6:.0f}_k{k}.txt: {len(rows)} points where one belongs")
        z_side = complex(rows[0][1], rows[0][2])
        if z_side == 0:
            raise MeasureError(f"if_{name}_{frequency / 1e6:.0f}_k{k}.txt: no IF voltage")
        admittances.append(1 / z_side)
    return abs(mixer.impedance_from_admittances(admittances))


def drive(norton, load, frequency):
    """gm_eff and the Cc current per volt of EMF at one frequency, with the quad's frozen-phase
    admittance there."""
    terms = norton_at(norton, frequency)
    y_load = load(frequency)
    i_cc, _ = mixer.loaded_drain(*terms, y_load)
    return mixer.gm_eff(*terms, y_load), abs(i_cc)


# NOISE

def noise_block(path, blocks):
    """The block of a noise contributor, from its path in the deck."""
    parts = path.split(".")
    if parts[1:3] == ["xdut", "xterm"]:
        return "termination"
    if parts[1:3] == ["xdut", "xbias"]:
        return "bias"
    if parts[1:3] == ["xdut", "xcore"] and parts[3] in blocks:
        return blocks[parts[3]]
    raise MeasureError(f"noise from {path}, which is no device of the mixer")


def noise_estimate(run, name, phases, factors, eta, blocks):
    """DSB noise figure from the frozen-phase noise runs, and the output noise of each block
    in V^2/Hz at the IF. The termination and the transconductor count at the RF and its
    image (and the third LO harmonic's), every other block at the IF."""
    rf_blocks = ("termination", "transconductor")
    if_gain = factors["z_if"] * eta * 2 / math.pi
    weights = [1, 1, 1 / 9, 1 / 9]
    transfer, added, by_block = [], [], {}
    for n in range(4):
        densities, transfers = [], []
        for k in range(len(phases)):
            printed = read_printed(run / f"noise_rf{n}_{name}_k{k}.txt")
            density = 0.0
            for path, value in device_noise(printed).items():
                block = noise_block(path, blocks)
                if block in rf_blocks:
                    density += value**2
                    share = weights[n] * if_gain**2 * value**2 / len(phases)
                    by_block[block] = by_block.get(block, 0.0) + share
            densities.append(density)
            transfers.append((printed["onoise_spectrum"] / printed["inoise_spectrum"]) ** 2)
        added.append(mixer.time_average(densities))
        transfer.append(mixer.time_average(transfers))
    if_noise = []
    for k in range(len(phases)):
        density = 0.0
        for path, value in device_noise(read_printed(run / f"noise_if_{name}_k{k}.txt")).items():
            block = noise_block(path, blocks)
            if block not in rf_blocks:
                density += value**2
                by_block[block] = by_block.get(block, 0.0) + value**2 / len(phases)
        if_noise.append(density)
    source = mixer.source_noise_density()
    by_block["source, RF and image"] = if_gain**2 * source * (transfer[0] + transfer[1])
    by_block["source, third LO harmonic"] = if_gain**2 * source * (transfer[2] + transfer[3]) / 9
    nf = mixer.noise_figure_dsb(if_gain, transfer, added, mixer.time_average(if_noise))
    states = {"balanced": if_noise[len(phases) // 2], "switched": if_noise[0]}
    return nf, by_block, states


# TONES

def gm_load(admittance, frequency):
    """R || C behind the 1 nF DC block of the tone decks that draws this admittance."""
    block = 1 / (2j * math.pi * frequency * decks.DC_BLOCK_F)
    return mixer.parallel_rc(1 / (1 / admittance - block), frequency)


def tone_decks(includes, norton, nodesets):
    """Two-tones of the quad side (LO running, Norton drive) and of the transconductor into the
    quad's admittance, and one tone of each for the compression."""
    f1, f2, f_lo = decks.TWO_TONE["f1"], decks.TWO_TONE["f2"], decks.TWO_TONE["f_lo"]
    texts = {}
    for i, emf in enumerate(TONE_EMFS):
        tones, admittance = norton_source(norton, [f1, f2], emf)
        texts[f"quad_tones_{i}"] = decks.quad_tran_deck(
            includes, f"quad side, two tones of {emf} V a side", f_lo, tones, admittance, decks.TWO_TONE["settle"],
            decks.TWO_TONE["window"], ["v(ifp)", "v(ifn)"], nodesets=nodesets, written=["v(ifp)-v(ifn)"],
            step=decks.TWO_TONE["step"])
    for i, power in enumerate(COMPRESSION_DBM):
        tones, admittance = norton_source(norton, [COMPRESSION_RF_HZ], mixer.emf_of_dbm(power))
        texts[f"quad_tone_{i}"] = decks.quad_tran_deck(
            includes, f"quad side, one tone at {power} dBm", COMPRESSION_RF_HZ - NOISE_IF_HZ, tones, admittance,
            decks.SETTLE_S, 1 / NOISE_IF_HZ, ["v(ifp)", "v(ifn)"], nodesets=nodesets, written=["v(ifp)-v(ifn)"])
    return texts


def gm_tone_decks(includes, loads):
    f1, f2 = decks.TWO_TONE["f1"], decks.TWO_TONE["f2"]
    texts = {}
    for i, emf in enumerate(GM_TONE_EMFS):
        texts[f"gm_tones_{i}"] = decks.gm_tone_deck(includes, f"transconductor, two tones of {emf} V a side",
                                                    [(f1, emf), (f2, emf)], loads["two_tone"], decks.GM_SETTLE_S,
                                                    decks.TWO_TONE["window"], decks.TWO_TONE["step"])
    for i, power in enumerate(COMPRESSION_DBM):
        texts[f"gm_tone_{i}"] = decks.gm_tone_deck(includes, f"transconductor, one tone at {power} dBm",
                                                   [(COMPRESSION_RF_HZ, mixer.emf_of_dbm(power))], loads["one_tone"],
                                                   decks.GM_SETTLE_S, decks.gm_window(COMPRESSION_RF_HZ))
    return texts


def two_tone(paths, amplitudes, frequencies, step=decks.TWO_TONE["step"]):
    """a1, a3 and the IM3 slope from two-tone records, each a time and one differential column;
    frequencies are (IM3 low, tone low, tone high, IM3 high)."""
    fundamentals, intermods = [], []
    window = decks.TWO_TONE["window"]
    for path in paths:
        rows = read_columns(path, 2)
        out = mixer.resample(rows[:, 0], rows[:, 1], rows[-1][0] - window, step, round(window / step))
        tones = {f: abs(mixer.windowed_tone(out, step, f)) for f in frequencies}
        fundamental, intermod = mixer.worst_tones(tones, frequencies)
        fundamentals.append(fundamental)
        intermods.append(intermod)
    a1, a3 = mixer.two_tone_coefficients(amplitudes, fundamentals, intermods)
    return mixer.intercept_amplitude(a1, a3), mixer.im3_slope(amplitudes, intermods)


def one_tone(path, frequency, window):
    """Amplitude of one tone over the last window of a record of a time and one column."""
    rows = read_columns(path, 2)
    count = math.ceil(window / decks.STEP_S)
    step = window / count
    return abs(mixer.tone(mixer.resample(rows[:, 0], rows[:, 1], rows[-1][0] - window, step, count), step, frequency))


def compression(runs, gain_db):
    """Gain against input power at 6072 MHz: the transconductor's one tone into the quad's
    admittance, and the quad side's one tone whose Norton drive is taken down by the
    transconductor's own compression, interpolated in log amplitude between the quad's levels."""
    emfs = [mixer.emf_of_dbm(power) for power in COMPRESSION_DBM]
    gm = [one_tone(runs[f"gm_tone_{i}"] / "cc.txt", COMPRESSION_RF_HZ, decks.gm_window(COMPRESSION_RF_HZ)) / emf
          for i, emf in enumerate(emfs)]
    quad = [one_tone(runs[f"quad_tone_{i}"] / "wave.txt", NOISE_IF_HZ, 1 / NOISE_IF_HZ) / emf
            for i, emf in enumerate(emfs)]
    rows = []
    for power, emf, gm_gain in zip(COMPRESSION_DBM, emfs, gm):
        gm_drop = mixer.db20(gm_gain / gm[0])
        reduced = emf * gm_gain / gm[0]
        quad_drop = float(np.interp(math.log(reduced), np.log(emfs), [mixer.db20(q / quad[0]) for q in quad]))
        rows.append({"p_in_dbm": power, "gain_db": gain_db + gm_drop + quad_drop,
                     "transconductor_db": gm_drop, "quad_db": quad_drop})
    return rows


# WHOLE MIXER

def whole_mixer_decks(includes):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD must be set")
    rig = Path(decks.CONVERSION_RIG).resolve()
    return {f"whole_{f / 1e6:.0f}": decks.conversion_deck(includes, rig, vdd, f) for f in AGREEMENT_HZ}


def read_figure(path, name):
    """The one 'name = number' line that a deck printed under this name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{Path(path).name}: {len(found)} lines of {name} where one belongs")
    try:
        return finite(float(found[0]), name)
    except ValueError:
        raise MeasureError(f"{Path(path).name}: {found[0]!r} is not a number") from None


# OFFSET

def mismatch_coefficients():
    """The kit's one-sigma mismatch parameters of the 1.2 V devices, by model and name."""
    text = Path(os.environ["PDK_ROOT"], MISMATCH_LIB).read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dw", "dl"):
            words = [line.split() for line in text.split("\n") if f"sg13g2_lv_{kind}_{name}_mm " in line]
            if len(words) != 1 or words[0][-2] != "=":
                raise MeasureError(f"no {name} mismatch coefficient for lv {kind} in the kit")
            values.setdefault(f"sg13_lv_{kind}", {})[name] = float(words[0][-1])
    return values


def mismatch_steps(transistors, coefficients, path="xdut.xq"):
    """One-sigma steps of every transistor's threshold (its gate source), length, width and
    mobility factor, as (name, sigma, apply, undo)."""
    steps = []
    for source, model, width, length, instance in transistors:
        kit = coefficients[model]
        device = f"@n.{path}.{instance}.n{model}"
        mobility = mixer.pelgrom_sigma(kit["factuo"], width, length)
        steps += [
            (f"{instance}_vt", mixer.pelgrom_sigma(kit["delvto"], width, length),
             f"alter @v.{path}.{source}[dc] = {mixer.pelgrom_sigma(kit['delvto'], width, length):.6e}",
             f"alter @v.{path}.{source}[dc] = 0"),
            (f"{instance}_l", kit["dl"], f"alter {device}[l] = {length + kit['dl']:.6e}",
             f"alter {device}[l] = {length:.6e}"),
            (f"{instance}_w", kit["dw"], f"alter {device}[w] = {width + kit['dw']:.6e}",
             f"alter {device}[w] = {width:.6e}"),
            (f"{instance}_mobility", mobility, f"alter {device}[factuo] = {1 + mobility:.6e}",
             f"alter {device}[factuo] = 1"),
        ]
    return steps


def offset_estimate(run, steps, phases):
    """One sigma of the IF offset: the root sum of each device's threshold, length, width and
    mobility sigma times the IF's sensitivity to it, averaged over the frozen phases."""
    shifts = {name: [] for name, *_ in steps}
    for k in range(len(phases)):
        base = read_columns(run / f"offset_k{k}_base.txt", 2)[0][1]
        for name in shifts:
            shifts[name].append(read_columns(run / f"offset_k{k}_{name}.txt", 2)[0][1] - base)
    sensitivities = [mixer.time_average(shifts[name]) / sigma for name, sigma, *_ in steps]
    return mixer.offset_sigma(sensitivities, [sigma for _, sigma, *_ in steps])


# MAIN

def nodes_of(nodesets, prefixes, names=()):
    return {node: value for node, value in nodesets.items() if node.startswith(prefixes) or node in names}


QUAD_TOP_NODES = ("lop", "lon", "slop", "slon", "ifp", "ifn", "vlob", "vlobp", "vlobn", "iref")


def mixer_nodesets(rest, frozen_text):
    """Node sets for the frozen mixer from the block sides at rest: the bias block and the
    top nodes as they are, and the quad side's nets renamed into the whole core."""
    _, body = netlist.subcircuit(frozen_text, netlist.FROZEN_CORE)
    core_nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    sets = {}
    for node, value in rest.items():
        if node.startswith("xdut.xbias.") or node in QUAD_TOP_NODES:
            sets[node] = value
        elif node.startswith("xdut.xq.") and node[len("xdut.xq."):] in core_nets:
            sets["xdut.xcore." + node[len("xdut.xq."):]] = value
    if not sets:
        raise MeasureError("no node of the block sides at rest is a node of the mixer")
    return sets


def main():
    folder = run_folder()
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    frozen = folder / "frozen.spice"
    transistors = netlist.write_frozen(cells, "ip/khamix.spice", frozen)
    blocks = netlist.core_blocks(Path(cells).read_text())
    includes = [header, cells, frozen]
    phases = mixer.frozen_phases(PHASES)

    with DeckPool(folder) as pool:
        # the whole mixer is the longest chain of nothing, so it starts first
        pool.submit(whole_mixer_decks(includes))
        # the frozen mixer's own rest converges at ss_cold only from the block sides' levels
        pool.submit({"rest_blocks": decks.block_rest_deck(includes)})
        rest = operating_point(read_printed(pool.wait(["rest_blocks"])["rest_blocks"] / "op.txt"))
        pool.submit({"rest_mixer": decks.operating_point_deck(includes, mixer_nodesets(rest, frozen.read_text()))})
        quad_nodes = nodes_of(rest, ("xdut.",), QUAD_TOP_NODES)
        pool.submit({"gm_ac": decks.gm_ac_deck(includes, nodes_of(rest, ("xgm.",), ("rfp", "rfn", "xp", "xn")))})
        norton = read_norton(pool.wait(["gm_ac"])["gm_ac"])

        pool.submit(eta_decks(includes, norton, quad_nodes))
        pool.submit(tone_decks(includes, norton, quad_nodes))
        grid, powers = lo_transients(pool.wait([f"eta_lo{f / 1e6:.0f}" for f in lo_grid()]
                                               + [f"lo_{lo_tag(p)}" for p in LO_POWERS_DBM if p != 0]))

        amplitude = on_grid(grid, "gate_amplitude", 6072e6 - NOISE_IF_HZ)
        steps = mismatch_steps(transistors, mismatch_coefficients())
        noise_cases = [(case_name(f, NOISE_IF_HZ), NOISE_IF_HZ, f - NOISE_IF_HZ,
                        on_grid(grid, "gate_amplitude", f - NOISE_IF_HZ)) for f in BANDS_HZ]
        input_cases = quad_input_cases(grid, powers)
        pool.submit({
            "quad_input": decks.quad_input_deck(includes, input_cases, phases, quad_nodes),
            "if_port": decks.if_port_deck(includes, if_port_cases(grid, powers), phases, AGREEMENT_BAND, rest),
            "noise": decks.noise_deck(includes, noise_cases, phases,
                                      operating_point(read_printed(pool.wait(["rest_mixer"])["rest_mixer"] / "op.txt"))),
            "offset": decks.offset_deck(includes, amplitude, phases,
                                        [(name, apply, undo) for name, _, apply, undo in steps], quad_nodes),
        })
        quad_run = pool.wait(["quad_input"])["quad_input"]
        quads = {name: quad_input(quad_run, name, phases) for name, *_ in input_cases}
        y_of = admittance_of(quads[AGREEMENT_BAND])
        f_two = (decks.TWO_TONE["f1"] + decks.TWO_TONE["f2"]) / 2
        pool.submit(gm_tone_decks(includes, {"two_tone": gm_load(y_of(f_two), f_two),
                                             "one_tone": gm_load(y_of(COMPRESSION_RF_HZ), COMPRESSION_RF_HZ)}))
        runs = pool.wait(list(pool.runs))

    report(folder, runs, norton, grid, powers, quads, phases, blocks, steps)


def nearest_band(frequency):
    return band_name(min(BANDS_HZ, key=lambda centre: abs(centre - frequency)))


def admittance_of(quad):
    """The frozen-phase admittance of one section as a function of frequency; a section of one
    point answers at that point alone."""
    def at(frequency):
        if len(quad["frequency"]) == 1:
            if abs(quad["frequency"][0] - frequency) > 1:
                raise MeasureError(f"the frozen section holds {quad['frequency'][0] / 1e6:.0f} MHz alone")
            return complex(quad["admittance"][0])
        return mixer.interpolate(quad["frequency"], quad["admittance"], frequency)
    return at


def report(folder, runs, norton, grid, powers, quads, phases, blocks, steps):
    z_if = {(band_name(f), f_if): if_impedance(runs["if_port"], band_name(f), f_if, phases)
            for f in BANDS_HZ for f_if in IFS_HZ}

    # BAND CENTRES
    table, gains = [], {}
    for name, f_rf, f_if, f_lo in cases():
        band = band_name(f_rf)
        gm, i_cc = drive(norton, admittance_of(quads[band]), f_rf)
        eta = on_grid(grid, "eta_q", f_lo)
        gain = mixer.db20(mixer.conversion_gain(gm, eta, z_if[(band, f_if)]))
        gains[name] = gain
        row = {"case": name, "f_rf_mhz": f_rf / 1e6, "f_if_mhz": f_if / 1e6, "gm_eff_ms": 1e3 * gm, "eta_q": eta,
               "z_if_ohm": z_if[(band, f_if)], "gain_db": gain, "gate_amplitude_v": on_grid(grid, "gate_amplitude", f_lo),
               "source_share": on_grid(grid, "source_share", f_lo)}
        if f_if == NOISE_IF_HZ:
            state = grid[f_lo]
            _, predicted = drive(norton, admittance_of(quads[band]), state["f_probe_rf"])
            row["gm_check_db"] = mixer.db20(state["i_cc"] / predicted)
            row["nf_dsb_db"], by_block, noise_states = noise_estimate(
                runs["noise"], name, phases, {"z_if": z_if[(band, f_if)]}, eta, blocks)
            if name == AGREEMENT_CASE:
                noise_blocks, agreement_noise = by_block, noise_states
        table.append(row)
    write_table(folder / "model.csv", table)
    write_noise_blocks(folder / "noise_blocks.csv", noise_blocks)
    if_frequency, if_admittance = write_if_sweep(folder / "if_sweep.csv", runs["if_port"], phases)
    write_norton(folder / "norton.csv", norton)

    # SWEEPS
    sweep = []
    for f_rf in SWEEP_HZ:
        band = nearest_band(f_rf)
        gm, _ = drive(norton, admittance_of(quads[band]), f_rf)
        eta = on_grid(grid, "eta_q", f_rf - NOISE_IF_HZ)
        z = z_if[(band, NOISE_IF_HZ)]
        sweep.append({"f_rf_mhz": f_rf / 1e6, "gm_eff_ms": 1e3 * gm, "eta_q": eta, "z_if_ohm": z,
                      "gain_db": mixer.db20(mixer.conversion_gain(gm, eta, z))})
    write_table(folder / "gain_rf_sweep.csv", sweep)

    lo_rows = []
    for power in LO_POWERS_DBM:
        name = AGREEMENT_BAND if power == 0 else f"lo_{lo_tag(power)}"
        gm, _ = drive(norton, admittance_of(quads[name]), COMPRESSION_RF_HZ)
        z = z_if[(AGREEMENT_BAND, NOISE_IF_HZ)] if power == 0 else if_impedance(runs["if_port"], name, NOISE_IF_HZ, phases)
        eta = powers[power]["eta_q"]
        lo_rows.append({"p_lo_dbm": power, "lo_emf_v": mixer.emf_of_dbm(power),
                        "gate_amplitude_v": powers[power]["gate_amplitude"], "gm_eff_ms": 1e3 * gm, "eta_q": eta,
                        "z_if_ohm": z, "gain_db": mixer.db20(mixer.conversion_gain(gm, eta, z))})
    write_table(folder / "gain_lo_power.csv", lo_rows)

    # LINEARITY
    f1, f2 = decks.TWO_TONE["f1"], decks.TWO_TONE["f2"]
    gm_intercept, gm_slope = two_tone([runs[f"gm_tones_{i}"] / "cc.txt" for i in range(len(GM_TONE_EMFS))],
                                      GM_TONE_EMFS, (2 * f1 - f2, f1, f2, 2 * f2 - f1))
    quad_intercept, quad_slope = two_tone([runs[f"quad_tones_{i}"] / "wave.txt" for i in range(len(TONE_EMFS))],
                                          TONE_EMFS, (120e6, 160e6, 200e6, 240e6))
    iip3 = mixer.emf_dbm(mixer.cascade_intercept(gm_intercept, quad_intercept))
    curve = compression(runs, gains[AGREEMENT_CASE])
    write_table(folder / "compression.csv", curve)
    p1db = mixer.compression_point([row["p_in_dbm"] for row in curve], [row["gain_db"] for row in curve])

    # AGREEMENT AND THE REST
    whole = {f: read_figure(runs[f"whole_{f / 1e6:.0f}"] / f"whole_{f / 1e6:.0f}.log", "gain_whole_db")
             for f in AGREEMENT_HZ}
    offset = offset_estimate(runs["offset"], steps, phases)
    point = point_of(quads[AGREEMENT_BAND], 6072e6)
    balanced, switched = mixer.quad_states(point)
    steer = [state["steering"] for state in point]
    nf = {row["case"]: row["nf_dsb_db"] for row in table if "nf_dsb_db" in row}
    middle = next(row for row in table if row["case"] == AGREEMENT_CASE)

    for row in table:
        print(f"gain_{row['case']}_db = {row['gain_db']:.3f}")
    print(f"gain_min_db = {mixer.worst(gains)[1]:.3f}")
    print(f"gain_6072_model_db = {gains[AGREEMENT_CASE]:.3f}")
    for f in AGREEMENT_HZ:
        print(f"gain_{f / 1e6:.0f}_transistors_db = {whole[f]:.3f}")
    errors = {f: gains[case_name(f, NOISE_IF_HZ)] - whole[f] for f in AGREEMENT_HZ}
    print(f"gain_error_db = {errors[6072e6]:.3f}")
    print(f"gain_error_3432_db = {errors[3432e6]:.3f}")
    print(f"gain_error_7656_db = {errors[7656e6]:.3f}")
    print(f"gain_error_worst_db = {mixer.largest(errors)[1]:.3f}")
    print(f"gm_eff_6072_ms = {middle['gm_eff_ms']:.3f}")
    print(f"gm_check_db = {middle['gm_check_db']:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"iip3_transconductor_dbm = {mixer.emf_dbm(gm_intercept):.3f}")
    print(f"iip3_quad_dbm = {mixer.emf_dbm(quad_intercept):.3f}")
    print(f"im3_slope = {quad_slope:.3f}")
    print(f"im3_slope_transconductor = {gm_slope:.3f}")
    if p1db is None:
        # a starved transconductor expands rather than compresses, which the fault of the
        # bias reference shows, so the range is stated instead
        print(f"p1db_above_dbm = {COMPRESSION_DBM[-1]:.3f}")
    else:
        print(f"p1db_in_dbm = {p1db:.3f}")
    for row in lo_rows:
        print(f"gain_lo_{lo_tag(row['p_lo_dbm'])}dbm_db = {row['gain_db']:.3f}")
    sweep_gain = {row["f_rf_mhz"]: row["gain_db"] for row in sweep}
    print(f"gain_sweep_min_db = {mixer.worst(sweep_gain)[1]:.3f}")
    print(f"gain_sweep_max_db = {mixer.worst(sweep_gain, lowest=False)[1]:.3f}")
    print(f"nf_dsb_db = {nf[AGREEMENT_CASE]:.3f}")
    print(f"nf_dsb_worst_band_db = {mixer.worst(nf, lowest=False)[1]:.3f}")
    print(f"offset_3sigma_mv = {3e3 * offset:.3f}")
    print(f"division_balanced = {balanced['division']:.4f}")
    print(f"division_switched = {switched['division']:.4f}")
    print(f"steering_low_pct = {100 * min(steer):.2f}")
    print(f"steering_high_pct = {100 * max(steer):.2f}")
    print(f"eta_q_6072 = {middle['eta_q']:.4f}")
    print(f"eta_quasi_static_6072 = {mixer.quasi_static_eta([s['if_transfer'] for s in point], phases, 1.0):.4f}")
    print(f"if_noise_balanced_nv = {1e9 * math.sqrt(agreement_noise['balanced']):.3f}")
    print(f"if_noise_switched_nv = {1e9 * math.sqrt(agreement_noise['switched']):.3f}")
    negative = [f for f, g in zip(if_frequency, if_admittance.real) if g < 0]
    print(f"if_conductance_min_ms = {1e3 * min(if_admittance.real):.3f}")
    if negative:
        print(f"if_conductance_negative_from_mhz = {min(negative) / 1e6:.1f}")


def write_table(path, rows):
    keys = list(rows[0])
    extra = [key for row in rows for key in row if key not in keys]
    keys += list(dict.fromkeys(extra))
    lines = [",".join(keys)] + [",".join(f"{row[key]:.6g}" if isinstance(row.get(key), float) else str(row.get(key, ""))
                                         for key in keys) for row in rows]
    path.write_text("# written by the model bench (python3 -m model)\n" + "\n".join(lines) + "\n")


def write_noise_blocks(path, by_block):
    wanted = by_block["source, RF and image"]
    lines = ["# IF output noise by block at 6072 MHz, IF 100 MHz, written by the model bench",
             "block,density_v2_per_hz,share_of_source"] + [
        f"{block},{value:.6g},{value / wanted:.4f}" for block, value in sorted(by_block.items(), key=lambda item: -item[1])]
    path.write_text("\n".join(lines) + "\n")


def write_norton(path, norton):
    rows = []
    for i, frequency in enumerate(norton["frequency"]):
        current, impedance = mixer.norton(norton["open_x"][i], norton["test_x"][i])
        resistance, capacitance = mixer.parallel_rc(1 / impedance, frequency)
        rows.append({"f_hz": float(frequency), "isc_ms": 1e3 * abs(current), "r_out_ohm": resistance,
                     "c_out_ff": 1e15 * capacitance})
    write_table(path, rows)


def write_if_sweep(path, run, phases):
    admittances = None
    for k in range(len(phases)):
        rows = read_columns(run / f"sweep_k{k}.txt", 3)
        y = 1 / (rows[:, 1] + 1j * rows[:, 2])
        admittances = y if admittances is None else admittances + y
        frequency = rows[:, 0]
    y = admittances / len(phases)
    lines = ["# IF port per side with frozen LO phases averaged, written by the model bench",
             "f_if_hz,z_if_ohm,g_if_ms,c_if_pf"] + [
        f"{f:.6g},{abs(1 / v):.6g},{1e3 * v.real:.6g},{1e12 * v.imag / (2 * math.pi * f):.6g}"
        for f, v in zip(frequency, y)]
    path.write_text("\n".join(lines) + "\n")
    return frequency, y


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
