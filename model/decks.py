import math

from model.mixer import frozen_gate_drive

LO_EMF = 0.447
# eta_q settles with a time constant near 12 ns after the LO starts (the gate feeds), so
# 30 ns leaves it within 0.3% of its periodic value
SETTLE_S = 30e-9
STEP_S = 2e-12


def include_lines(includes):
    return [f".include {path}" for path in includes]


def preamble(title, includes, mixer, rf_emf=0.0, f_rf=6e9, lo=True, f_lo=5.9e9, nodesets=None):
    """Title, includes (header, netlist, variants), supply, reference, RF as one differential
    EMF and LO as the benches drive them, and the next stage. The source, LO and next-stage
    resistors make no noise, so that a noise run holds the mixer's own noise only."""
    lo_sine = f"sin(0 {LO_EMF} {f_lo} 0 0 0)" if lo else ""
    lo_sine_n = f"sin(0 {LO_EMF} {f_lo} 0 0 180)" if lo else ""
    lines = [
        f"Khamix model: {title}",
        *include_lines(includes),
        "vdd vdd 0 {vdd}",
        "iref vdd iref 100u",
        f"vrf srfp srfn dc 0 ac 1 sin(0 {2 * rf_emf} {f_rf} 0 0 0)",
        "rsp srfp rfp 50 noisy=0",
        "rsn srfn rfn 50 noisy=0",
        f"vlop slop 0 dc 0 {lo_sine}",
        f"vlon slon 0 dc 0 {lo_sine_n}",
        "rlop slop lop 50 noisy=0",
        "rlon slon lon 50 noisy=0",
        "cif ifp ifn 1p",
        "rif ifp ifn 2k noisy=0",
    ]
    if mixer == "frozen":
        lines += [
            "xdut rfp rfn lop lon ifp ifn iref vdd 0 vlob vlobp vlobn iccp iccn qsp qsn qifp qifn khamix_frozen",
            "* the LO frozen at a phase: half the differential gate voltage on each feed",
            "bvlobp vlobp 0 v = v(vlob) + v(vdh)",
            "bvlobn vlobn 0 v = v(vlob) - v(vdh)",
            "vdh vdh 0 dc 0",
            "itest ifn ifp dc 0 ac 0",
        ]
    else:
        lines += ["xdut rfp rfn lop lon ifp ifn iref vdd 0 khamix"]
    if nodesets:
        lines += ["* every node from the balanced operating point, so that each frozen state",
                  "* converges without gmin or source stepping",
                  *(f".nodeset v({node})={value:.6g}" for node, value in nodesets.items())]
    return lines


def operating_point_deck(includes):
    """The frozen mixer at rest, every node printed."""
    lines = preamble("operating point at rest", includes, "frozen", lo=False)
    return "\n".join(lines + control(["op", "print all > op.txt"]))


def control(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end", ""]


def probe_window(f_lo):
    """Probe IF, window and step for the eta transient at one LO frequency: the probe IF is
    f_LO / N near 250 MHz, so the window of one probe IF period holds whole periods of the
    LO and of the RF probe at f_LO + f_IF."""
    harmonic = max(1, round(f_lo / 250e6))
    f_probe = f_lo / harmonic
    window = 1 / f_probe
    count = math.ceil(window / STEP_S)
    return f_probe, window, window / count, count


ETA_SAVES = ["v(iccp)", "v(iccn)", "v(qsp)", "v(qsn)", "v(qifp)", "v(qifn)",
             "v(xdut.xcore.xquad_gp)", "v(xdut.xcore.xquad_gn)"]


def eta_deck(includes, f_lo, rf_emf, nodesets=None):
    """Periodic transient with the LO running and a small RF probe, IF loaded."""
    f_probe, window, step, count = probe_window(f_lo)
    lines = preamble(f"eta_q at LO {f_lo / 1e6:.0f} MHz", includes, "frozen",
                     rf_emf=rf_emf, f_rf=f_lo + f_probe, f_lo=f_lo, nodesets=nodesets)
    body = [f"save {' '.join(ETA_SAVES)}",
            f"tran {step:.6e} {SETTLE_S + window:.6e} {SETTLE_S - 10 * step:.6e} {step:.6e}",
            f"wrdata eta.txt {' '.join(ETA_SAVES)}"]
    return "\n".join(lines + control(body))


def frozen_deck(includes, cases, phases, noise_cases, sweep_case, nodesets=None):
    """Operating point, AC and noise at frozen LO phases.

    cases: (name, f_rf, f_if, f_lo, gate_amplitude); noise_cases: names of cases that also
    get the noise runs; sweep_case: the case whose IF impedance is also swept."""
    lines = preamble("frozen LO phases", includes, "frozen", lo=False, nodesets=nodesets)
    body = []
    for name, f_rf, f_if, f_lo, amplitude in cases:
        for k, phase in enumerate(phases):
            tag = f"{name}_k{k}"
            body += [
                f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}",
                "alter @vrf[acmag] = 1",
                "alter @itest[acmag] = 0",
                f"ac lin 1 {f_rf} {f_rf}",
                f"wrdata rf_{tag}.txt v(rfp)-v(rfn) v(iccp)-v(iccn) v(qsp)-v(qsn) v(qifp)-v(qifn)",
                "alter @vrf[acmag] = 0",
                "alter @itest[acmag] = 1",
                f"ac lin 1 {f_if} {f_if}",
                f"wrdata if_{tag}.txt (v(ifp)-v(ifn))/2",
            ]
            if name == sweep_case:
                body += ["ac dec 40 10e6 10e9", f"wrdata sweep_{tag}.txt (v(ifp)-v(ifn))/2"]
            if name in noise_cases:
                rf_points = [f_lo + f_if, f_lo - f_if, 3 * f_lo + f_if, 3 * f_lo - f_if]
                for n, f in enumerate(rf_points):
                    body += [f"noise v(iccp,iccn) vrf lin 1 {f} {f} 1",
                             f"print all > noise_rf{n}_{tag}.txt", "destroy all"]
                body += [f"noise v(ifp,ifn) vrf lin 1 {f_if} {f_if} 1",
                         f"print all > noise_if_{tag}.txt", "destroy all"]
            body += ["destroy all"]
    return "\n".join(lines + control(body))


def offset_deck(includes, amplitude, phases, steps, nodesets=None):
    """IF DC at frozen phases with each mismatch step applied in turn; steps are (name, the
    alter that applies it, the alter that takes it back)."""
    lines = preamble("offset sensitivities", includes, "frozen", lo=False, nodesets=nodesets)
    body = []
    for k, phase in enumerate(phases):
        body += [f"alter vdh dc = {frozen_gate_drive(amplitude, phase) / 2:.6e}", "op",
                 "let base = v(ifp)-v(ifn)", f"wrdata offset_k{k}_base.txt base", "destroy all"]
        for name, apply, undo in steps:
            body += [apply, "op", f"wrdata offset_k{k}_{name}.txt v(ifp)-v(ifn)", undo, "destroy all"]
    return "\n".join(lines + control(body))


# A record of two common periods, so that a Hann window keeps the IM3 bins two bins from the tones
TWO_TONE = {"f1": 6080e6, "f2": 6120e6, "f_lo": 5920e6, "settle": 30e-9, "window": 50e-9}


def two_tone_deck(includes, amplitude):
    """The whole mixer with two RF tones of this EMF amplitude per side and the LO running."""
    lines = [
        f"Khamix model: two tones of {amplitude} V a side",
        *include_lines(includes),
        "vdd vdd 0 {vdd}",
        "iref vdd iref 100u",
        f"vrf1 srfp srf1 sin(0 {2 * amplitude} {TWO_TONE['f1']} 0 0 0)",
        f"vrf2 srf1 srfn sin(0 {2 * amplitude} {TWO_TONE['f2']} 0 0 0)",
        "rsp srfp rfp 50",
        "rsn srfn rfn 50",
        f"vlop slop 0 sin(0 {LO_EMF} {TWO_TONE['f_lo']} 0 0 0)",
        f"vlon slon 0 sin(0 {LO_EMF} {TWO_TONE['f_lo']} 0 0 180)",
        "rlop slop lop 50",
        "rlon slon lon 50",
        "cif ifp ifn 1p",
        "rif ifp ifn 2k",
        "xdut rfp rfn lop lon ifp ifn iref vdd 0 khamix",
    ]
    stop = TWO_TONE["settle"] + TWO_TONE["window"]
    body = ["save v(ifp) v(ifn)", f"tran {STEP_S} {stop} {TWO_TONE['settle'] - 1e-9} {STEP_S}",
            "wrdata tones.txt v(ifp)-v(ifn)"]
    return "\n".join(lines + control(body))


CONVERSION_RIG = "benches/rig/conversion.cir"


def conversion_deck(includes, rig, vdd):
    """The whole mixer converting 6072 MHz to 100 MHz, through the conversion bench's own rig
    narrowed to that pair, as the core's deck narrows it."""
    lines = [
        "Khamix model: whole mixer at 6072 MHz",
        *include_lines(includes),
        ".control",
        "set rf_list = ( 6072e6 )",
        "set if_list = ( 100e6 )",
        ".endc",
        f".include {rig}",
        "* the rig sets the typical supply, and the corner's follows it",
        f".param vdd={vdd}",
        ".end",
        "",
    ]
    return "\n".join(lines)
