import math

from model.mixer import frozen_gate_drive

LO_EMF = 0.447
# eta_q settles with a time constant near 12 ns after the LO starts (the gate feeds), so
# 30 ns leaves it within 0.3% of its periodic value
SETTLE_S = 30e-9
# The quad side's steps are bound by the truncation error near 4 ps, so a finer bound only
# adds points; eta_q moves by 0.15% between 2 and 4 ps
STEP_S = 4e-12
DC_BLOCK_F = 1e-9

# Norton grid of the transconductor, 8 MHz steps, so that every band centre and both tones lie on it
GRID_HZ = (3000e6, 8200e6, 651)


def include_lines(includes):
    return [f".include {path}" for path in includes]


def control(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end", ""]


def nodeset_lines(nodesets, prefix=""):
    if not nodesets:
        return []
    return ["* every node from the balanced operating point, so that each frozen state",
            "* converges without gmin or source stepping",
            *(f".nodeset v({prefix}{node})={value:.6g}" for node, value in nodesets.items())]


def supply_lines():
    return ["vdd vdd 0 {vdd}", "iref vdd iref 100u"]


def lo_lines(f_lo, emf=LO_EMF, running=True):
    """LO from 50 ohm a side, 180 degrees apart; at rest the sources are 0 V."""
    sine_p = f"sin(0 {emf:.6g} {f_lo:.6g} 0 0 0)" if running else ""
    sine_n = f"sin(0 {emf:.6g} {f_lo:.6g} 0 0 180)" if running else ""
    return [f"vlop slop 0 dc 0 {sine_p}", f"vlon slon 0 dc 0 {sine_n}",
            "rlop slop lop 50 noisy=0", "rlon slon lon 50 noisy=0"]


def if_load_lines():
    return ["cif ifp ifn 1p", "rif ifp ifn 2k noisy=0"]


def frozen_feed_lines():
    return ["* the LO frozen at a phase: half the differential gate voltage on each feed",
            "bvlobp vlobp 0 v = v(vlob) + v(vdh)",
            "bvlobn vlobn 0 v = v(vlob) - v(vdh)",
            "vdh vdh 0 dc 0"]


QUAD_SIDE = "xdut xp xn lop lon ifp ifn iref 0 vdd 0 vlob vlobp vlobn iccp iccn qsp qsn qifp qifn khamix_quad_side"
GM_SIDE = "xgm xp xn rfp rfn iref 0 vdd 0 khamix_gm_side"


def gm_beside_quad():
    """The transconductor side next to the quad side. Each side holds a bias block, so this
    one takes a reference of its own, or the two would share the 100 uA."""
    return ["irefg vdd irefg 100u", GM_SIDE.replace(" iref ", " irefg ")]


def rf_source_lines(ac=1):
    """RF as one differential EMF behind 50 ohm a side, noiseless."""
    return [f"vrf srfp srfn dc 0 ac {ac}", "rsp srfp rfp 50 noisy=0", "rsn srfn rfn 50 noisy=0"]


# WHOLE MIXER, FROZEN

def preamble(title, includes, nodesets=None):
    """The frozen mixer at rest: RF as one differential EMF and the LO sources at 0 V, the
    next stage loading the IF. The source, LO and next-stage resistors make no noise, so that
    a noise run holds the mixer's own noise only."""
    lines = [
        f"Khamix model: {title}",
        *include_lines(includes),
        *supply_lines(),
        *rf_source_lines(),
        *lo_lines(0, running=False),
        *if_load_lines(),
        "xdut rfp rfn lop lon ifp ifn iref 0 vdd 0 vlob vlobp vlobn iccp iccn qsp qsn qifp qifn khamix_frozen",
        *frozen_feed_lines(),
        "itest ifn ifp dc 0 ac 0",
    ]
    return lines + nodeset_lines(nodesets)


def operating_point_deck(includes, nodesets=None):
    """The frozen mixer at rest, every node printed."""
    lines = preamble("operating point at rest", includes, nodesets=nodesets)
    return "\n".join(lines + control(["op", "print all > op.txt"]))


def block_rest_deck(includes):
    """Both block sides joined at X at rest, every node printed."""
    lines = quad_frozen_preamble("block sides at rest", includes, None) + [*rf_source_lines(ac=0), *gm_beside_quad()]
    return "\n".join(lines + control(["op", "print all > op.txt"]))


def noise_deck(includes, cases, phases, nodesets=None):
    """.noise of the frozen mixer at frozen LO phases: through Cc at f_LO +- f_IF and
    3 f_LO +- f_IF, and at the IF. cases: (name, f_if, f_lo, gate_amplitude)."""
    lines = preamble("noise at frozen LO phases", includes, nodesets=nodesets)
    body = []
    for name, f_if, f_lo, amplitude in cases:
        for k, phase in enumerate(phases):
            tag = f"{name}_k{k}"
            body.append(f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}")
            for n, f in enumerate([f_lo + f_if, f_lo - f_if, 3 * f_lo + f_if, 3 * f_lo - f_if]):
                body += [f"noise v(iccp,iccn) vrf lin 1 {f} {f} 1", f"print all > noise_rf{n}_{tag}.txt", "destroy all"]
            body += [f"noise v(ifp,ifn) vrf lin 1 {f_if} {f_if} 1", f"print all > noise_if_{tag}.txt", "destroy all"]
    return "\n".join(lines + control(body))


# TRANSCONDUCTOR

def gm_ac_deck(includes, nodesets=None, grid=GRID_HZ):
    """The termination and the transconductor, biased by the bias block, with the shared
    drains open: the RF EMF alone, then a differential test current into X alone."""
    lines = [
        "Khamix model: transconductor Norton equivalent at X",
        *include_lines(includes),
        *supply_lines(),
        *rf_source_lines(),
        GM_SIDE,
        "* 1 A into XP and out of XN",
        "itest xn xp dc 0 ac 0",
    ] + nodeset_lines(nodesets)
    start, stop, count = grid
    vectors = "v(xp) v(xn) v(rfp)-v(rfn)"
    body = [f"ac lin {count} {start} {stop}", f"wrdata open.txt {vectors}", "destroy all",
            "alter @vrf[acmag] = 0", "alter @itest[acmag] = 1",
            f"ac lin {count} {start} {stop}", f"wrdata test.txt {vectors}"]
    return "\n".join(lines + control(body))


def load_lines(load):
    """The quad's input admittance at frozen phases behind a DC block at each X, as R || C
    to ground, with a probe for the current into it. load: (R, C) per side."""
    resistance, capacitance = load
    lines = []
    for side in "pn":
        lines += [f"vl{side} x{side} l{side} 0", f"cb{side} l{side} m{side} {DC_BLOCK_F:.6g}",
                  f"rl{side} m{side} 0 {resistance:.6e}", f"cl{side} m{side} 0 {capacitance:.6e}"]
    return lines


def gm_tone_deck(includes, title, tones, load, settle, window, step=STEP_S):
    """The termination and the transconductor driven by RF tones, the shared drains loaded by
    the quad's admittance. tones: (frequency, EMF per side)."""
    lines = [f"Khamix model: {title}", *include_lines(includes), *supply_lines()]
    node = "srfp"
    for i, (frequency, emf) in enumerate(tones):
        following = "srfn" if i == len(tones) - 1 else f"srf{i}"
        lines.append(f"vrf{i} {node} {following} dc 0 sin(0 {2 * emf:.6e} {frequency:.6g} 0 0 0)")
        node = following
    lines += ["rsp srfp rfp 50", "rsn srfn rfn 50", GM_SIDE, *load_lines(load)]
    body = ["save i(vlp) i(vln)", f"tran {step} {settle + window:.6e} {settle - 1e-9:.6e} {step}",
            "wrdata cc.txt i(vlp)-i(vln)"]
    return "\n".join(lines + control(body))


# QUAD SIDE

def norton_lines(tones, admittance):
    """The transconductor's Norton equivalent at each X: a current per tone (frequency, complex
    amplitude per side) with the output admittance as R || C (R, C)."""
    resistance, capacitance = admittance
    lines = []
    for i, (frequency, current) in enumerate(tones):
        degrees = math.degrees(math.atan2(current.imag, current.real))
        # sin(wt + phase) carries a complex amplitude of -j e^(j phase); the 90 degrees make it cos
        for side, shift in (("p", 90), ("n", 270)):
            lines.append(f"in{side}{i} 0 x{side} dc 0 sin(0 {abs(current):.6e} {frequency:.6g} 0 0 "
                         f"{degrees + shift:.4f})")
    for side in "pn":
        lines += [f"rx{side} x{side} 0 {resistance:.6e}", f"cx{side} x{side} 0 {capacitance:.6e}"]
    return lines


QUAD_SAVES = ["v(iccp)", "v(iccn)", "v(qsp)", "v(qsn)", "v(qifp)", "v(qifn)",
              "v(xdut.xq.xquad_gp)", "v(xdut.xq.xquad_gn)"]


def quad_tran_deck(includes, title, f_lo, tones, admittance, settle, window, saves, lo_emf=LO_EMF, nodesets=None,
                   written=None, step=STEP_S):
    """The quad side with the LO running, fed through Cc by the Norton equivalent at X, the
    IF loaded by the next stage."""
    lines = [f"Khamix model: {title}", *include_lines(includes), *supply_lines(),
             *lo_lines(f_lo, lo_emf), *if_load_lines(), QUAD_SIDE,
             "vlp vlobp vlob 0", "vln vlobn vlob 0", *norton_lines(tones, admittance)]
    lines += nodeset_lines(nodesets)
    body = [f"save {' '.join(saves)}",
            f"tran {step} {settle + window:.6e} {settle - 10 * step:.6e} {step}",
            f"wrdata wave.txt {' '.join(written or saves)}"]
    return "\n".join(lines + control(body))


def probe_window(f_lo):
    """Probe IF, window and step for the eta transient at one LO frequency: the probe IF is
    f_LO / N near 250 MHz, so the window of one probe IF period holds whole periods of the
    LO and of the RF probe at f_LO + f_IF."""
    harmonic = max(1, round(f_lo / 250e6))
    f_probe = f_lo / harmonic
    window = 1 / f_probe
    count = math.ceil(window / STEP_S)
    return f_probe, window, window / count, count


def quad_frozen_preamble(title, includes, nodesets):
    return [f"Khamix model: {title}", *include_lines(includes), *supply_lines(),
            *lo_lines(0, running=False), *if_load_lines(), QUAD_SIDE, *frozen_feed_lines()] + nodeset_lines(nodesets)


def quad_input_deck(includes, cases, phases, nodesets=None):
    """AC into each X through Cc at frozen LO phases, the quad side alone. cases: (name,
    gate_amplitude, f_start, f_stop, points)."""
    lines = quad_frozen_preamble("quad input admittance at frozen LO phases", includes, nodesets)
    lines += ["* 1 A into XP and out of XN, and a DC path for the open plates",
              "itest xn xp dc 0 ac 1", "rdcp xp 0 1g", "rdcn xn 0 1g"]
    body = []
    for name, amplitude, start, stop, points in cases:
        for k, phase in enumerate(phases):
            body += [f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}",
                     f"ac lin {points} {start:.6g} {stop:.6g}",
                     f"wrdata yl_{name}_k{k}.txt v(xp)-v(xn) v(iccp)-v(iccn) v(qsp)-v(qsn) v(qifp)-v(qifn)",
                     "destroy all"]
    return "\n".join(lines + control(body))


def if_port_deck(includes, cases, phases, sweep_case, nodesets=None):
    """AC into the IF port at frozen LO phases: the quad side with its next stage, each X on
    the transconductor side with the RF source silent, which is the Norton admittance at every
    frequency. cases: (name, gate_amplitude, IF frequencies); sweep_case is also swept."""
    lines = quad_frozen_preamble("IF port at frozen LO phases", includes, nodesets)
    lines += [*rf_source_lines(ac=0), *gm_beside_quad(), "itest ifn ifp dc 0 ac 1"]
    body = []
    for name, amplitude, frequencies in cases:
        for k, phase in enumerate(phases):
            body.append(f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}")
            for f in frequencies:
                body += [f"ac lin 1 {f:.6g} {f:.6g}", f"wrdata if_{name}_{f / 1e6:.0f}_k{k}.txt (v(ifp)-v(ifn))/2",
                         "destroy all"]
            if name == sweep_case:
                body += ["ac dec 40 10e6 10e9", f"wrdata sweep_k{k}.txt (v(ifp)-v(ifn))/2", "destroy all"]
    return "\n".join(lines + control(body))


def offset_deck(includes, amplitude, phases, steps, nodesets=None):
    """IF DC of the quad side at frozen phases with each mismatch step applied in turn; steps
    are (name, the alter that applies it, the alter that takes it back)."""
    lines = quad_frozen_preamble("offset sensitivities", includes, nodesets)
    lines += ["rdcp xp 0 1g", "rdcn xn 0 1g"]
    body = []
    for k, phase in enumerate(phases):
        body += [f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}", "op",
                 "let base = v(ifp)-v(ifn)", f"wrdata offset_k{k}_base.txt base", "destroy all"]
        for name, apply, undo in steps:
            body += [apply, "op", f"wrdata offset_k{k}_{name}.txt v(ifp)-v(ifn)", undo, "destroy all"]
    return "\n".join(lines + control(body))


# A record of two common periods, so that a Hann window keeps the IM3 bins two bins from the tones.
# At 4 ps the IM3 of -30 dBm tones reads 0.2 dB of IIP3 high, so the two-tones keep 2 ps.
TWO_TONE = {"f1": 6080e6, "f2": 6120e6, "f_lo": 5920e6, "settle": 30e-9, "window": 50e-9, "step": 2e-12}
# The transconductor alone has no slow loop, so its record starts sooner
GM_SETTLE_S = 10e-9


def gm_window(frequency, periods=30):
    return periods / frequency

# WHOLE MIXER, AGREEMENT

CONVERSION_RIG = "benches/rig/conversion.cir"


def conversion_deck(includes, rig, vdd, f_rf):
    """The whole mixer converting one RF frequency to 100 MHz, through the conversion bench's
    own rig narrowed to that pair, as the core's deck narrows it. The rig keeps the last gain
    at IF 100 MHz in its variable 'low', which the last block prints."""
    lines = [
        f"Khamix model: whole mixer at {f_rf / 1e6:.0f} MHz",
        *include_lines(includes),
        ".control",
        f"set rf_list = ( {f_rf:.6g} )",
        "set if_list = ( 100e6 )",
        ".endc",
        f".include {rig}",
        "* the rig sets the typical supply, and the corner's follows it",
        f".param vdd={vdd}",
        ".control",
        f'echo "gain_whole_db = $low"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
