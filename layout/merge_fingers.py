import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields):
    params = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if not value:
            raise NetlistError(f"{fields[0]}: unreadable parameter {item!r}")
        params[key.lower()] = value
    return params


def finger(fields):
    drain, gate, source, bulk, model = fields[1:6]
    params = parameters(fields)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{fields[0]}: no {key}")
    if number(params.get("ng", "1")) != 1 or number(params.get("m", "1")) != 1:
        raise NetlistError(f"{fields[0]}: already has ng or m")
    return drain, gate, source, bulk, model, params


# Magic writes every finger of a multi-finger transistor as a device of its own. The kit's
# MOS models expect one instance with ng fingers and its junction areas and perimeters given
# whole, so the fingers are joined back into that form. A device whose four terminals are one
# net is dropped. Capacitors, resistors and wire capacitances pass through unchanged.
def merge(lines):
    devices, order, out = {}, [], []
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            drain, gate, source, bulk, model, params = finger(fields)
            if drain == gate == source == bulk:
                continue
            channel = tuple(sorted((drain, source)))
            key = (model, gate, bulk, channel, params["l"], params["w"])
            if key not in devices:
                devices[key] = {"count": 0, "area": {}, "perimeter": {}}
                order.append(key)
            device = devices[key]
            device["count"] += 1
            for net, area, perimeter in ((drain, params["ad"], params["pd"]),
                                         (source, params["as"], params["ps"])):
                device["area"][net] = device["area"].get(net, 0.0) + number(area)
                device["perimeter"][net] = device["perimeter"].get(net, 0.0) + number(perimeter)
            continue
        if line.lower().startswith(".ends"):
            for index, key in enumerate(order):
                model, gate, bulk, (first, second), length, width = key
                device = devices[key]
                count = device["count"]
                out.append(f"XM{index} {first} {gate} {second} {bulk} {model} "
                           f"w={number(width) * count:.6g} l={length} ng={count} "
                           f"ad={device['area'].get(first, 0.0):.6g} pd={device['perimeter'].get(first, 0.0):.6g} "
                           f"as={device['area'].get(second, 0.0):.6g} ps={device['perimeter'].get(second, 0.0):.6g} "
                           f"pre_layout=0")
            devices, order = {}, []
        out.append(line)
    if order:
        raise NetlistError("no .ends after the last device")
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        merged = merge(source.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
