import re
from pathlib import Path

from tools.measure import MeasureError

CORE = "khamix_core"
FROZEN_CORE = "khamix_core_frozen"
FROZEN_MIXER = "khamix_frozen"
GM_BLOCK = "khamix_gm_block"
QUAD_BLOCK = "khamix_quad_block"
GM_SIDE = "khamix_gm_side"
QUAD_SIDE = "khamix_quad_side"
GATE_NETS = {"xquad_gp": "VLOBP", "xquad_gn": "VLOBN"}
CC_NETS = {("xgm_xp", "sp"): "p", ("xgm_xn", "sn"): "n"}
SOURCE_NETS = {"sp": "p", "sn": "n"}
DRAIN_NETS = {"IFP": "p", "IFN": "n"}
PROBE_PORTS = ["ICCP", "ICCN", "QSP", "QSN", "QIFP", "QIFN"]
X_NETS = {"xgm_xp": "XP", "xgm_xn": "XN"}
GM_PINS = ("RFP", "RFN", "VBN")
SUPPLIES = ("VDD", "VSS", "0")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix: '0.2u' is 2e-7."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """The header words and the body lines of one .subckt."""
    lines = joined_lines(text)
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of {name} in the netlist")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start].split(), lines[start + 1:end]
    raise MeasureError(f"{name} has no .ends")


def frozen_core(netlist_text):
    """khamix_core with split quad gate feeds, current probes and gate sources, and the list
    of its transistors as (gate source, model, width, length, instance)."""
    header, body = subcircuit(netlist_text, CORE)
    ports = header[2:]
    if "VLOB" not in ports or any(port in ports for port in ["VLOBP", "VLOBN"] + PROBE_PORTS):
        raise MeasureError(f"{CORE} ports are not as expected: {' '.join(ports)}")
    found = {"feed": [], "cc": [], "switch": []}
    transistors = []
    out = []
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and "rhigh" in words:
            pair = words[1:3]
            gate = [net for net in pair if net in GATE_NETS]
            if gate and "VLOB" in pair:
                found["feed"].append(gate[0])
                words[1 + pair.index("VLOB")] = GATE_NETS[gate[0]]
        if len(words) >= 3 and words[0][0] in "xX" and "cap_cmim" in words:
            side = CC_NETS.get((words[1], words[2]))
            if side:
                found["cc"].append(side)
                words[2] = f"model_cc{side}"
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            # The switches are known by their channel nets alone, because a view with gate
            # resistors moves their gates off the feed nets.
            drain, gate, source = words[1:4]
            if source in DRAIN_NETS and drain in SOURCE_NETS:
                drain, source = source, drain
                words[1], words[3] = words[3], words[1]
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                words[6:] = [swap.get(word.split("=")[0], word.split("=")[0]) + "=" + word.split("=", 1)[1]
                             if "=" in word else word for word in words[6:]]
            if drain in DRAIN_NETS and source in SOURCE_NETS:
                found["switch"].append(drain + source)
                words[1] = f"model_q{drain.lower()}"
                words[3] = f"model_q{source}"
            index = len(transistors)
            words[2] = f"model_vt{index}"
            out.append(f"vvt{index} {gate} model_vt{index} 0")
            values = parameters(words[6:])
            transistors.append((f"vvt{index}", words[5], spice_number(values["w"]), spice_number(values["l"]),
                                words[0].lower()))
        out.append(" ".join(words))
    if sorted(found["feed"]) != ["xquad_gn", "xquad_gp"]:
        raise MeasureError(f"quad gate feeds from VLOB not found once each: {found['feed']}")
    if sorted(found["cc"]) != ["n", "p"]:
        raise MeasureError(f"coupling capacitors Cc not found once each: {found['cc']}")
    if sorted(found["switch"]) != ["IFNsn", "IFNsp", "IFPsn", "IFPsp"]:
        raise MeasureError(f"quad switches not found once each: {found['switch']}")
    probe_lines = [
        "* current probes, 1 V per A: Cc into the source node, source node into its switch",
        "* pair, switch drains into the IF side",
        "vccp model_ccp sp 0",
        "vccn model_ccn sn 0",
        "vqsp sp model_qsp 0",
        "vqsn sn model_qsn 0",
        "vqifp model_qifp IFP 0",
        "vqifn model_qifn IFN 0",
        "hccp ICCP VSS vccp 1",
        "hccn ICCN VSS vccn 1",
        "hqsp QSP VSS vqsp 1",
        "hqsn QSN VSS vqsn 1",
        "hqifp QIFP VSS vqifp 1",
        "hqifn QIFN VSS vqifn 1",
    ]
    new_header = [".subckt", FROZEN_CORE] + ports + ["VLOBP", "VLOBN"] + PROBE_PORTS
    text = "\n".join([" ".join(new_header)] + out + probe_lines + [f".ends {FROZEN_CORE}", ""])
    return text, transistors


def frozen_mixer(top_text):
    """The khamix top of the IP twice: with the frozen core, exposing VLOB, VLOBP, VLOBN and
    the probes, and as it is, for the whole mixer."""
    header, body = subcircuit(top_text, "khamix")
    out = []
    cores = 0
    for line in body:
        words = line.split()
        if words and words[-1] == CORE:
            cores += 1
            words = words[:-1] + ["VLOBP", "VLOBN"] + PROBE_PORTS + [FROZEN_CORE]
        out.append(" ".join(words))
    if cores != 1:
        raise MeasureError(f"the khamix top holds {cores} cores")
    new_header = [".subckt", FROZEN_MIXER] + header[2:] + ["VLOB", "VLOBP", "VLOBN"] + PROBE_PORTS
    mixer = [" ".join(new_header)] + out + [f".ends {FROZEN_MIXER}"]
    plain = [" ".join(header)] + body + [".ends khamix"]
    return "\n".join(mixer + plain + [""])


def write_frozen(netlist_path, top_path, out_path):
    """Writes the frozen core, the frozen mixer and both block sides to out_path, and returns
    the transistors of the quad side."""
    core, transistors = frozen_core(Path(netlist_path).read_text())
    blocks, ports, quad_transistors = block_cores(core, transistors)
    top_text = Path(top_path).read_text()
    Path(out_path).write_text(
        "* generated by model/netlist.py from the netlist under simulation; do not edit\n"
        + core + frozen_mixer(top_text) + blocks + block_sides(top_text, ports))
    return quad_transistors


def element_nets(words):
    """The nets of one netlist line: a subcircuit's words up to its name, two for R, C and V,
    the output pair of an H."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        return nodes[:-1]
    if kind in "rcvh":
        return words[1:3]
    raise MeasureError(f"{words[0]}: no rule for this kind of element when the core is split")


def net_side(net):
    if net in SUPPLIES:
        return "supply"
    if net in X_NETS:
        return "x"
    if net in GM_PINS or net.startswith("xgm_"):
        return "gm"
    return "quad"


def block_cores(frozen_text, transistors):
    """The frozen core cut at the shared drains X into the transconductor block and the quad
    block (quad, sinks, load, nic and CMFB, with Cc and the probes). Nets are told apart by
    name: the transconductor's start with xgm_, X is its shared drain, everything else is the
    quad side. A capacitor between the two sides (under a femtofarad in the drawn core) is kept
    in both, its far end on VSS. Returns the text and the quad side's transistors."""
    header, body = subcircuit(frozen_text, FROZEN_CORE)

    # a gate behind its layout resistor, and a gate source, are on the side of the gate's net
    gate_side = {}
    for line in body:
        words = line.split()
        if len(words) >= 3 and words[0][0] in "rR" and words[0].endswith("_gate") and words[2].endswith("_gate"):
            gate_side[words[2]] = net_side(words[1])
    side = lambda net: gate_side.get(net) or net_side(net)
    for line in body:
        words = line.split()
        if words and words[0].startswith("vvt"):
            gate_side[words[2]] = side(words[1])
    gm, quad, kept = [], [], set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nets = element_nets(words)
        sides = {side(net) for net in nets} - {"supply"}
        if {"gm", "quad"} <= sides:
            if words[0][0].lower() != "c" and "cap_cmim" not in words:
                raise MeasureError(f"{words[0]} joins the transconductor and the quad side")
            for target, foreign in ((gm, "quad"), (quad, "gm")):
                moved = list(words)
                for i, net in enumerate(nets, 1):
                    if side(net) == foreign:
                        moved[i] = "VSS"
                target.append(" ".join(moved))
        elif "quad" in sides:
            quad.append(line)
            kept.add(words[0])
        else:
            gm.append(line)
    ports = header[2:]
    gm_ports = [port for port in ports if net_side(port) == "gm"] + list(X_NETS) + ["VDD", "VSS"]
    quad_ports = list(X_NETS) + [port for port in ports if net_side(port) == "quad"] + ["VDD", "VSS"]
    missing = [net for net in X_NETS if not any(net in line.split()[1:3] for line in quad)]
    if missing:
        raise MeasureError(f"no coupling capacitor on {', '.join(missing)} in the quad block")
    text = "\n".join([" ".join([".subckt", GM_BLOCK] + gm_ports)] + gm + [f".ends {GM_BLOCK}"]
                     + [" ".join([".subckt", QUAD_BLOCK] + quad_ports)] + quad + [f".ends {QUAD_BLOCK}", ""])
    ports = {CORE: [port for port in ports if port not in ("VLOBP", "VLOBN") + tuple(PROBE_PORTS)],
             GM_BLOCK: gm_ports, QUAD_BLOCK: quad_ports}
    return text, ports, [device for device in transistors if device[0] in kept]


def block_sides(top_text, ports):
    """The khamix top around each block: the other block's pins and the elements on them
    left out, the bias and the wire loads kept. ports: the core's ports and each block's."""
    header, body = subcircuit(top_text, "khamix")
    core_lines = [line for line in body if line.split() and line.split()[-1] == CORE]
    if len(core_lines) != 1:
        raise MeasureError(f"the khamix top holds {len(core_lines)} cores")
    core_nets = core_lines[0].split()[1:-1]
    if len(core_nets) != len(ports[CORE]):
        raise MeasureError(f"the khamix top connects {len(core_nets)} nets to a core of {len(ports[CORE])} ports")
    top_net = dict(zip(ports[CORE], core_nets)) | {net: pin for net, pin in X_NETS.items()}
    pins = header[2:]
    sides = []
    for name, block, instance, other in ((GM_SIDE, GM_BLOCK, "xgm", "quad"), (QUAD_SIDE, QUAD_BLOCK, "xq", "gm")):
        foreign = {top_net[port] for port in ports[CORE] if net_side(port) == other} & set(pins)
        lines = [line for line in body if line.split() and not line.startswith("*") and line not in core_lines
                 and not foreign & set(element_nets(line.split()))]
        nets = [top_net.get(port, port) for port in ports[block]]
        lines.append(" ".join([instance] + nets + [block]))
        side_ports = list(X_NETS.values()) + [pin for pin in pins if pin not in foreign]
        if block == QUAD_BLOCK:
            side_ports += [top_net["VLOB"], "VLOBP", "VLOBN"] + PROBE_PORTS
        sides += [" ".join([".subckt", name] + side_ports)] + lines + [f".ends {name}"]
    return "\n".join(sides + [""])


def core_blocks(netlist_text):
    """The block of each of the core's devices, by lower-case name, from the labelled nets
    that the device touches."""
    header, body = subcircuit(netlist_text, CORE)
    rules = [
        ("transconductor", lambda nets: any(net.startswith("xgm_") or net in ("RFP", "RFN") for net in nets)),
        ("quad switches", lambda nets: any(net in GATE_NETS for net in nets)
         or (any(net in DRAIN_NETS for net in nets) and any(net in SOURCE_NETS for net in nets))),
        ("quad sinks", lambda nets: any(net in SOURCE_NETS for net in nets)),
        ("nic", lambda nets: any(net.startswith("xnic_") for net in nets)),
        ("cmfb", lambda nets: any(net.startswith("xcmfb_") for net in nets)),
        ("load", lambda nets: any(net in DRAIN_NETS for net in nets)),
    ]
    blocks = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xXmMrR":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        blocks[words[0].lower()] = next((block for block, rule in rules if rule(nets)), "core, other")

    # a gate resistor of the design view belongs to its transistor's block
    for name in blocks:
        device = name[1:-len("_gate")] if name.startswith("r") and name.endswith("_gate") else None
        if device in blocks:
            blocks[name] = blocks[device]
    return blocks
