import sys
from pathlib import Path

from layout.gate_resistance import LayoutError, finger_table, read_layout
from layout.merge_fingers import MOS_MODELS, NetlistError, number, parameters


def transistors(lines):
    """Index and fields of every MOS instance; a netlist without one fails."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            found.append((index, fields))
    if not found:
        raise NetlistError("no transistor in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")
    return found


def rf_mode(lines):
    out = list(lines)
    for index, fields in transistors(lines):
        if "rfmode" in parameters(fields):
            raise NetlistError(f"{fields[0]}: already has rfmode")
        out[index] = lines[index].rstrip() + " rfmode=1"
    return out


def gate_resistors(lines, table):
    """Each transistor's gate behind a resistor of its fingers' layout gate resistance."""
    out = list(lines)
    for index, fields in reversed(transistors(lines)):
        name, drain, gate, source, bulk, model = fields[:6]
        params = parameters(fields)
        if "rfmode" in params:
            raise NetlistError(f"{name}: the design view is for the default mode")
        fingers = number(params.get("ng", "1"))
        width = number(params["w"]) / fingers * 1e6
        length = number(params["l"]) * 1e6
        kind = "pmos" if "pmos" in model else "nmos"
        key = (kind, round(width, 3), round(length, 3))
        if key not in table:
            raise NetlistError(f"{name}: no drawn {kind} finger of {width:g}/{length:g} um")
        resistance = table[key] / fingers
        inner = f"{name}_gate"
        out[index] = " ".join([name, drain, inner, source, bulk, model, *fields[6:]])
        out.insert(index, f"R{name}_gate {gate} {inner} {resistance:.4g}")
    return out


# Wiring capacitances of a few attofarads on nodes that carried none slow every transient
# through its step control, by about half on the bias block, and move nothing at its DC nodes.
SMALLEST_WIRING = 1e-16


def small_wiring_dropped(lines, smallest=SMALLEST_WIRING):
    """The netlist without the wiring capacitors (Cw...) under smallest farads."""
    out, kept = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            if len(fields) != 4:
                raise NetlistError(f"{fields[0]}: expected two nets and a value")
            if number(fields[3]) < smallest:
                continue
            kept += 1
        out.append(line)
    if not kept:
        raise NetlistError("no wiring capacitor in the netlist")
    return out


def main():
    usage = ("usage: views.py design JOINED.spice LAYOUT.gds OUT.spice | views.py rf NETLIST.spice OUT.spice"
             " | views.py trimmed NETLIST.spice OUT.spice")
    if len(sys.argv) < 2 or (sys.argv[1], len(sys.argv)) not in (("design", 5), ("rf", 4), ("trimmed", 4)):
        sys.exit(usage)
    try:
        lines = Path(sys.argv[2]).read_text().splitlines()
        if sys.argv[1] == "design":
            rows, _ = read_layout(sys.argv[3])
            view = gate_resistors(lines, finger_table(rows))
        elif sys.argv[1] == "trimmed":
            view = small_wiring_dropped(lines)
        else:
            view = rf_mode(lines)
    except (OSError, RuntimeError, LayoutError, NetlistError) as error:
        sys.exit(f"views: {error}")
    Path(sys.argv[-1]).write_text("\n".join(view) + "\n")


if __name__ == "__main__":
    main()
