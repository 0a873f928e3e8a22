import math
import os
import re
import sys
from pathlib import Path


from model import decks, mixer, netlist
from model.ngspice import (device_noise, operating_point, read_columns, read_complex_point, read_printed,
                           run_deck, run_decks)
from tools.measure import MeasureError, finite, run_folder

BANDS_HZ = [3432e6 + 528e6 * n for n in range(9)]
IFS_HZ = [100e6, 264e6]
NOISE_IF_HZ = 100e6
AGREEMENT_CASE = "rf6072_if100"
PHASES = 8
PROBE_EMF = 4.47e-3              # -40 dBm available, EMF per side
TONE_EMFS = [14.14e-3, 25.1e-3, 44.7e-3]  # -30, -25 and -20 dBm available per tone
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def case_name(f_rf, f_if):
    return f"rf{f_rf / 1e6:.0f}_if{f_if / 1e6:.0f}"


def cases():
    return [(case_name(f_rf, f_if), f_rf, f_if, f_rf - f_if) for f_rf in BANDS_HZ for f_if in IFS_HZ]


def eta_decks(includes, nodesets):
    return {f"eta_{name}": decks.eta_deck(includes, f_lo, PROBE_EMF, nodesets) for name, _, _, f_lo in cases()}


def lo_transients(runs):
    """eta_q and the differential gate amplitude at each LO frequency."""
    return {name: switching_factors(read_columns(runs[f"eta_{name}"] / "eta.txt", 1 + len(decks.ETA_SAVES)), f_lo)
            for name, _, _, f_lo in cases()}


def switching_factors(rows, f_lo):
    f_probe, window, step, count = decks.probe_window(f_lo)
    start = rows[-1][0] - window
    columns = {name: mixer.resample(rows[:, 0], rows[:, i + 1], start, step, count)
               for i, name in enumerate(decks.ETA_SAVES)}
    i_cc = mixer.tone(columns["v(iccp)"] - columns["v(iccn)"], step, f_lo + f_probe)
    i_switched = mixer.tone(columns["v(qsp)"] - columns["v(qsn)"], step, f_lo + f_probe)
    i_if = mixer.tone(columns["v(qifp)"] - columns["v(qifn)"], step, f_probe)
    gates = columns["v(xdut.xcore.xquad_gp)"] - columns["v(xdut.xcore.xquad_gn)"]
    return {"eta_q": mixer.eta_q(i_if, i_cc), "gate_amplitude": abs(mixer.tone(gates, step, f_lo)),
            "source_share": mixer.division(i_switched, i_cc)}


def frozen_deck(includes, transients, phases, nodesets):
    frozen_cases = [(name, f_rf, f_if, f_lo, transients[name]["gate_amplitude"])
                    for name, f_rf, f_if, f_lo in cases()]
    noise_cases = [case_name(f_rf, NOISE_IF_HZ) for f_rf in BANDS_HZ]
    return decks.frozen_deck(includes, frozen_cases, phases, noise_cases, AGREEMENT_CASE, nodesets)


def frozen_factors(run, name, phases):
    """gm_eff, Z_IF, the division and the steering at each frozen phase, and their time averages."""
    per_phase = []
    for k in range(len(phases)):
        v_rf, i_cc, i_switched, i_if = read_complex_point(run / f"rf_{name}_k{k}.txt", 4)
        (z_side,) = read_complex_point(run / f"if_{name}_k{k}.txt", 1)
        per_phase.append({"gm": i_cc / v_rf, "admittance": 1 / z_side, "division": mixer.division(i_switched, i_cc),
                          "steering": mixer.steering(i_if, i_switched), "if_transfer": i_if / v_rf})
    gm_eff = abs(mixer.time_average(p["gm"] for p in per_phase))
    return {
        "gm_eff": gm_eff,
        "z_if": abs(mixer.impedance_from_admittances(p["admittance"] for p in per_phase)),
        "eta_quasi_static": mixer.quasi_static_eta([p["if_transfer"] for p in per_phase], phases, gm_eff),
        "phases": per_phase,
    }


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


def tone_decks(includes):
    return {f"tones_{i}": decks.two_tone_deck(includes, emf) for i, emf in enumerate(TONE_EMFS)}


def two_tone(runs):
    fundamentals, intermods = [], []
    for i in range(len(TONE_EMFS)):
        rows = read_columns(runs[f"tones_{i}"] / "tones.txt", 2)
        step = decks.STEP_S
        count = round(decks.TWO_TONE["window"] / step)
        out = mixer.resample(rows[:, 0], rows[:, 1], rows[-1][0] - decks.TWO_TONE["window"], step, count)
        tones = {f: abs(mixer.windowed_tone(out, step, f)) for f in (120e6, 160e6, 200e6, 240e6)}
        fundamental, intermod = mixer.worst_tones(tones)
        fundamentals.append(fundamental)
        intermods.append(intermod)
    a1, a3 = mixer.two_tone_coefficients(TONE_EMFS, fundamentals, intermods)
    iip3 = mixer.emf_dbm(mixer.intercept_amplitude(a1, a3))
    return iip3, mixer.im3_slope(TONE_EMFS, intermods)


def whole_mixer_deck(includes):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD must be set")
    return decks.conversion_deck(includes, Path(decks.CONVERSION_RIG).resolve(), vdd)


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


def mismatch_steps(transistors, coefficients):
    """One-sigma steps of every transistor's threshold (its gate source), length, width and
    mobility factor, as (name, sigma, apply, undo)."""
    steps = []
    for source, model, width, length, instance in transistors:
        kit = coefficients[model]
        device = f"@n.xdut.xcore.{instance}.n{model}"
        mobility = mixer.pelgrom_sigma(kit["factuo"], width, length)
        steps += [
            (f"{instance}_vt", mixer.pelgrom_sigma(kit["delvto"], width, length),
             f"alter @v.xdut.xcore.{source}[dc] = {mixer.pelgrom_sigma(kit['delvto'], width, length):.6e}",
             f"alter @v.xdut.xcore.{source}[dc] = 0"),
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

    rest = run_deck(folder, "rest", decks.operating_point_deck(includes))
    nodesets = operating_point(read_printed(rest / "op.txt"))

    # the two-tones are the longest runs, so they start first
    runs = run_decks(folder, tone_decks(includes) | {"conversion": whole_mixer_deck(includes)}
                     | eta_decks(includes, nodesets))
    transients = lo_transients(runs)
    steps = mismatch_steps(transistors, mismatch_coefficients())
    offset_text = decks.offset_deck(includes, transients[AGREEMENT_CASE]["gate_amplitude"], phases,
                                    [(name, apply, undo) for name, _, apply, undo in steps], nodesets)
    runs |= run_decks(folder, {"frozen": frozen_deck(includes, transients, phases, nodesets), "offset": offset_text})
    run = runs["frozen"]
    table = []
    gains = {}
    for name, f_rf, f_if, f_lo in cases():
        factors = frozen_factors(run, name, phases)
        eta = transients[name]["eta_q"]
        gain = mixer.db20(mixer.conversion_gain(factors["gm_eff"], eta, factors["z_if"]))
        gains[name] = gain
        row = {"case": name, "f_rf_mhz": f_rf / 1e6, "f_if_mhz": f_if / 1e6, "gm_eff_ms": 1e3 * factors["gm_eff"],
               "eta_q": eta, "z_if_ohm": factors["z_if"], "gain_db": gain,
               "gate_amplitude_v": transients[name]["gate_amplitude"],
               "source_share": transients[name]["source_share"]}
        if f_if == NOISE_IF_HZ:
            row["nf_dsb_db"], by_block, states = noise_estimate(run, name, phases, factors, eta, blocks)
        table.append(row)
        if name == AGREEMENT_CASE:
            agreement, noise_blocks, noise_states = factors, by_block, states
    write_table(folder / "model.csv", table)
    if_frequency, if_admittance = write_if_sweep(folder / "if_sweep.csv", run, phases)
    write_noise_blocks(folder / "noise_blocks.csv", noise_blocks)

    iip3, slope = two_tone(runs)
    transistor_gain = read_figure(runs["conversion"] / "conversion.log", "gain_6072_db")
    offset = offset_estimate(runs["offset"], steps, phases)

    model_gain = gains[AGREEMENT_CASE]
    nf = {row["case"]: row["nf_dsb_db"] for row in table if "nf_dsb_db" in row}
    balanced, switched = mixer.quad_states(agreement["phases"])
    steer = [p["steering"] for p in agreement["phases"]]
    for row in table:
        print(f"gain_{row['case']}_db = {row['gain_db']:.3f}")
    print(f"gain_min_db = {mixer.worst(gains)[1]:.3f}")
    print(f"gain_6072_model_db = {model_gain:.3f}")
    print(f"gain_6072_transistors_db = {transistor_gain:.3f}")
    print(f"gain_error_db = {model_gain - transistor_gain:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"im3_slope = {slope:.3f}")
    print(f"nf_dsb_db = {nf[AGREEMENT_CASE]:.3f}")
    print(f"nf_dsb_worst_band_db = {mixer.worst(nf, lowest=False)[1]:.3f}")
    print(f"offset_3sigma_mv = {3e3 * offset:.3f}")
    print(f"division_balanced = {balanced['division']:.4f}")
    print(f"division_switched = {switched['division']:.4f}")
    print(f"steering_low_pct = {100 * min(steer):.2f}")
    print(f"steering_high_pct = {100 * max(steer):.2f}")
    print(f"eta_q_6072 = {transients[AGREEMENT_CASE]['eta_q']:.4f}")
    print(f"eta_quasi_static_6072 = {agreement['eta_quasi_static']:.4f}")
    print(f"if_noise_balanced_nv = {1e9 * math.sqrt(noise_states['balanced']):.3f}")
    print(f"if_noise_switched_nv = {1e9 * math.sqrt(noise_states['switched']):.3f}")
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


def write_if_sweep(path, run, phases):
    admittances = None
    for k in range(len(phases)):
        rows = read_columns(run / f"sweep_{AGREEMENT_CASE}_k{k}.txt", 3)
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
