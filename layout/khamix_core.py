import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
DEVICES = BUILD / "devices"

# CMFB SIZES
CMFB_INPUT_W = 0.5      # um, one OTA input device
CMFB_INPUT_L = 0.5      # um, sets the headroom of the OTA tail

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
CUT = 0.19
CUT_SPACE = 0.29        # array rule, safe for every via size used here


# DEVICES FROM THE KIT'S PCELLS

class Device:
    def __init__(self, name, kind, **params):
        path = DEVICES / f"{name}.gds"
        arguments = [f"{key}={value}" for key, value in params.items()]
        # The kit's PCell loader writes preprocessed modules under fixed names in the
        # temporary folder, so each checkout gets its own to keep parallel runs apart.
        environment = dict(os.environ, TMPDIR=str(BUILD / "tmp"),
                           KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout" / "pcell.py"),
                        name, kind, str(path), *arguments], check=True, env=environment)
        self.cell = gdstk.read_gds(str(path)).cells[0]
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width = self.x1 - self.x0
        self.active = self.boxes(ACTIV)
        self.columns = sorted(set(self.boxes(METAL1)))
        self.fingers = sorted(set(self.boxes(GATPOLY)))

    def boxes(self, layer):
        found = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == layer]
        return [(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in found]


# DRAWING

def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE):
    pitch = size + space
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = (x0 + x1 - (count_x - 1) * pitch - size) / 2
    start_y = (y0 + y1 - (count_y - 1) * pitch - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round(start_x + i * pitch, 3)
            y = round(start_y + j * pitch, 3)
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Metals bottom..top over the box, with via arrays 0.1 um inside it."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        if VIAS[level] == TOPVIA1:
            cuts(cell, TOPVIA1, x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42, 0.42, 0.42)
        else:
            cuts(cell, VIAS[level], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def tap(cell, x0, y0, x1, y1, margin=0.07, substrate=True):
    """Substrate tie strip, or a well tie with substrate=False, with its Metal1."""
    box(cell, ACTIV, x0, y0, x1, y1)
    if substrate:
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cuts(cell, CONT, x0 + margin, y0 + margin, x1 - margin, y1 - margin, 0.16, 0.2)
    box(cell, METAL1, x0, y0, x1, y1)


def place(cell, device, x, y=0.0):
    cell.add(gdstk.Reference(device.cell, (x, y)))


def column_centres(device, x):
    return [x + (c[0] + c[2]) / 2 for c in device.columns]


def strap_columns(cell, device, x, which, via1=True):
    """Widen the chosen Metal1 columns to carry Via1, and lay Metal2 over them."""
    top = max(a[3] for a in device.active)
    for index, centre in enumerate(column_centres(device, x)):
        if not which(index):
            continue
        box(cell, METAL1, centre - 0.105, 0, centre + 0.105, top)
        if via1:
            box(cell, METAL2, centre - 0.105, 0, centre + 0.105, top)
            y = 0.1
            while y + CUT <= top - 0.1:
                box(cell, VIA1, centre - 0.095, y, centre + 0.095, y + CUT)
                y += 0.5


def column_tap(cell, centre, stripe):
    """Two Via1 and a Via2 from a device column to the Metal3 stripe over it.

    Metal2 stays a short pad, because full-height Metal2 beside every column doubled
    the drain-to-source wiring capacitance."""
    y = (stripe[0] + stripe[1]) / 2
    for layer in (METAL1, METAL2):
        box(cell, layer, centre - 0.105, y - 0.35, centre + 0.105, y + 0.35)
    for offset in (-0.205, 0.205):
        box(cell, VIA1, centre - 0.095, y + offset - 0.095, centre + 0.095, y + offset + 0.095)
    via2_at(cell, centre, *stripe)


def gate_strap(cell, device, x, y=0.0, left=0.0, right=0.0):
    """Poly bar joining every finger, contacted, under the device. Returns its Metal1."""
    centres = [x + (finger[0] + finger[2]) / 2 for finger in device.fingers]
    first, last, middle = centres[0], centres[-1], (centres[0] + centres[-1]) / 2
    box(cell, GATPOLY, min(x + device.fingers[0][0], first - 0.15), y - 0.56,
        max(x + device.fingers[-1][2], last + 0.15), y - 0.10)
    for centre in centres:
        box(cell, CONT, centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
    metal = (min(first - 0.13, middle - 0.25) - left, y - 0.51,
             max(last + 0.13, middle + 0.25) + right, y - 0.25)
    box(cell, METAL1, *metal)
    return metal


def drop(cell, x, y, bus):
    """Via1 at (x, y) and a Metal2 run from there to a Metal3 bus, up or down."""
    x = snap(x)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.15, min(y - 0.145, bus[0]), x + 0.15, max(y + 0.145, bus[1]))
    via2_at(cell, x, *bus)


def gate_down(cell, metal, xs, bus_bottom, bus_top):
    for x in xs:
        drop(cell, x, (metal[1] + metal[3]) / 2, (bus_bottom, bus_top))


def via2_at(cell, x, y_bottom, y_top):
    y = (y_bottom + y_top) / 2
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# QUAD

def draw_quad(library):
    switch = Device("quad_switch", "nmos", w="48u", l="0.13u", ng="12")
    dummy = Device("quad_dummy", "nmos", w="8u", l="0.13u", ng="2")
    sink = Device("quad_sink", "nmos", w="80u", l="0.26u", ng="16")
    coupling = Device("quad_coupling", "cmim", w="36.5u", l="36.5u")
    feed = Device("quad_feed", "rhigh", w="0.5u", l="7.4u", b="0")
    for device in (switch, dummy, sink, coupling, feed):
        library.add(device.cell)
    cell = library.new_cell("khamix_quad")

    # stripes over the row and buses under it (Metal3)
    stripes = {"IFP": (3.25, 3.85), "SP": (2.25, 2.85), "SN": (1.15, 1.75), "IFN": (0.15, 0.75)}
    buses = {"GP": (-1.6, -1.0), "GN": (-2.6, -2.0), "VBQ": (-3.6, -3.0)}

    # ROW: sink, dummy, eight switch halves in mirror order, dummy, sink
    # Each switch is split in two halves placed mirror-wise, so all four share one centroid.
    halves = ["M1", "M2", "M3", "M4", "M4", "M3", "M2", "M1"]
    nets = {"M1": ("IFP", "GP", "SP"), "M2": ("IFN", "GN", "SP"),
            "M3": ("IFN", "GP", "SN"), "M4": ("IFP", "GN", "SN")}
    gap = 0.8
    order = [("sink", "SP"), ("dummy", None)] + [("switch", h) for h in halves] + [("dummy", None), ("sink", "SN")]
    widths = {"sink": sink.width, "dummy": dummy.width, "switch": switch.width}
    total = sum(widths[kind] for kind, _ in order) + gap * (len(order) - 1)
    x = -total / 2
    spans = {}
    for kind, name in order:
        device = {"sink": sink, "dummy": dummy, "switch": switch}[kind]
        place(cell, device, x)
        if kind == "switch":
            drain, gate, source = nets[name]
            for index, centre in enumerate(column_centres(device, x)):
                column_tap(cell, centre, stripes[source if index % 2 == 0 else drain])
            metal = gate_strap(cell, device, x)
            quarter = (metal[2] - metal[0]) / 4
            gate_down(cell, metal, [metal[0] + quarter, metal[2] - quarter], *buses[gate])
            spans.setdefault(drain, []).append((x, x + device.width))
            spans.setdefault(source, []).append((x, x + device.width))
            spans.setdefault(gate, []).append((x, x + device.width))
        elif kind == "sink":
            for index, centre in enumerate(column_centres(device, x)):
                if index % 2 == 1:
                    column_tap(cell, centre, stripes[name])
                else:
                    box(cell, METAL1, centre - 0.08, 4.9, centre + 0.08, 5.8)
            metal = gate_strap(cell, device, x)
            quarter = (metal[2] - metal[0]) / 4
            gate_down(cell, metal, [metal[0] + quarter, metal[2] - quarter], *buses["VBQ"])
            spans.setdefault(name, []).append((x, x + device.width))
            spans.setdefault("VBQ", []).append((x, x + device.width))
        else:
            for centre in column_centres(device, x):
                box(cell, METAL1, centre - 0.08, 3.9, centre + 0.08, 5.8)
            metal = gate_strap(cell, device, x)
            box(cell, METAL1, metal[0], -0.9, metal[2], metal[3])
        x += device.width + gap
    half = total / 2

    # stripes and buses, each as long as its mirror partner
    for pair in (("SP", "SN"), ("IFP", "IFN"), ("GP", "GN")):
        left = min(a for net in pair for a, _ in spans[net])
        right = max(b for net in pair for _, b in spans[net])
        for net in pair:
            y0, y1 = stripes.get(net) or buses[net]
            box(cell, METAL3, left, y0, right, y1)
    left = min(a for a, _ in spans["VBQ"])
    right = max(b for _, b in spans["VBQ"])
    box(cell, METAL3, left, buses["VBQ"][0], right, buses["VBQ"][1])

    # substrate ring
    ring = half + 1.0
    tap(cell, -ring - 0.5, 5.6, ring + 0.5, 6.1)
    tap(cell, -ring - 0.5, -1.3, ring + 0.5, -0.8)
    tap(cell, -ring - 0.5, -0.8, -ring, 5.6, margin=0.3)
    tap(cell, ring, -0.8, ring + 0.5, 5.6, margin=0.3)

    # LO coupling capacitors, top plate on the gate and bottom plate on the LO pin
    # The top plate reaches its gate bus through a TopMetal1 tab and a stack outside the
    # Metal5 plate, so no gate wiring is drawn in Metal5.
    top_edge = -5.0
    inner = 2.0
    plate = coupling.boxes(TOPMETAL1)[0]
    for side, net, port in ((-1, "GP", "LOP"), (1, "GN", "LON")):
        origin_x = -inner - coupling.x1 if side < 0 else inner - coupling.x0
        origin_y = top_edge - coupling.y1
        place(cell, coupling, origin_x, origin_y)

        tab_x = 10.5 * side
        bus = buses[net]
        stack(cell, METAL3, METAL4, tab_x - 1.5, bus[0], tab_x + 1.5, bus[1])
        stack(cell, METAL4, TOPMETAL1, tab_x - 1.5, bus[0] - 0.4, tab_x + 1.5, bus[1] + 0.4)
        box(cell, TOPMETAL1, tab_x - 1.5, origin_y + plate[3] - 1.0, tab_x + 1.5, bus[0] - 0.4)

        centre_x = origin_x + (coupling.x0 + coupling.x1) / 2
        label(cell, METAL5, port, centre_x, origin_y + coupling.y0 + 0.3)

    # gate feeds in the gap between the capacitors
    feed_top = -6.2
    for side, net, port in ((-1, "GP", "VLOBP"), (1, "GN", "VLOBN")):
        body = feed.boxes((128, 0))[0]
        origin_x = side * 1.0 - (body[0] + body[2]) / 2
        pads = sorted(feed.boxes(METAL1), key=lambda b: b[1])
        origin_y = feed_top - pads[-1][3]
        place(cell, feed, origin_x, origin_y)
        centre = side * 1.0
        top_pad = pads[-1]
        box(cell, VIA1, centre - 0.095, origin_y + top_pad[1] + 0.035,
            centre + 0.095, origin_y + top_pad[1] + 0.225)
        bus = buses[net]
        box(cell, METAL2, centre - 0.15, origin_y + top_pad[1] - 0.02, centre + 0.15, bus[1])
        via2_at(cell, centre, *bus)
        low_pad = pads[0]
        box(cell, VIA1, centre - 0.095, origin_y + low_pad[1] + 0.035,
            centre + 0.095, origin_y + low_pad[1] + 0.225)
        box(cell, METAL2, centre - 0.3, origin_y + low_pad[1] - 0.5, centre + 0.3, origin_y + low_pad[3])
        label(cell, METAL2, port, centre, origin_y + low_pad[1] - 0.2)

    # PORTS
    label(cell, METAL3, "IFP", 0, sum(stripes["IFP"]) / 2)
    label(cell, METAL3, "IFN", 0, sum(stripes["IFN"]) / 2)
    label(cell, METAL3, "SP", -half + 2, sum(stripes["SP"]) / 2)
    label(cell, METAL3, "SN", half - 2, sum(stripes["SN"]) / 2)
    label(cell, METAL3, "VBQ", 0, sum(buses["VBQ"]) / 2)
    label(cell, METAL1, "VSS", 0, 5.85)
    return cell


# CMFB

def draw_cmfb(library):
    # A finger that is no multiple of 10 nm gets no contacts from the PCell, and KLayout does not complain.
    half = CMFB_INPUT_W / 2
    if round(half * 1000) % 10:
        sys.exit(f"cmfb input half width {half} um is off the 10 nm grid")
    pair = Device("cmfb_input", "nmos", w=f"{half:g}u", l=f"{CMFB_INPUT_L:g}u", ng="1")
    tail = Device("cmfb_tail", "nmos", w="2u", l="1u", ng="1")
    load = Device("cmfb_load", "pmos", w="0.31u", l="0.13u", ng="1")
    sense = Device("cmfb_sense", "rhigh", w="0.5u", l="34u", b="0")
    compensation = Device("cmfb_compensation", "cmim", w="51.6u", l="51.6u")
    for device in (pair, tail, load, sense, compensation):
        library.add(device.cell)
    cell = library.new_cell("khamix_cmfb")

    below = {"SENSE": (-1.7, -1.3), "VREF": (-2.4, -2.0), "VBT": (-3.1, -2.7)}
    above = {"TAIL": (1.0, 1.4), "MIRROR": (3.6, 4.0), "VCMP": (4.4, 4.8)}
    reach = {}

    def touch(net, x):
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # NMOS ROW: dummy, input halves in ABBA order around the tail, dummy
    order = [("dummy", None), ("M1", "left"), ("M2", "left"), ("tail", None),
             ("M2", "right"), ("M1", "right"), ("dummy", None)]
    drains = {"M1": "MIRROR", "M2": "VCMP"}
    gates = {"M1": "SENSE", "M2": "VREF"}
    gap = 0.6
    devices = [tail if name == "tail" else pair for name, _ in order]
    total = sum(device.width for device in devices) + gap * (len(order) - 1)
    x = -total / 2
    for (name, side), device in zip(order, devices):
        place(cell, device, x)
        centres = column_centres(device, x)
        metal = gate_strap(cell, device, x)
        if name == "dummy":
            for centre in centres:
                box(cell, METAL1, centre - 0.08, 0.2, centre + 0.08, 2.7)
            box(cell, METAL1, metal[0], -0.9, metal[2], metal[3])
        elif name == "tail":
            box(cell, METAL1, centres[0] - 0.08, -0.9, centres[0] + 0.08, 0.1)
            strap_columns(cell, device, x, lambda i: i == 1)
            via2_at(cell, centres[1], *above["TAIL"])
            touch("TAIL", centres[1])
            gate_down(cell, metal, [(metal[0] + metal[2]) / 2], *below["VBT"])
            touch("VBT", (metal[0] + metal[2]) / 2)
        else:
            drain, source = (centres[0], centres[1]) if side == "left" else (centres[1], centres[0])
            for centre, net in ((drain, drains[name]), (source, "TAIL")):
                box(cell, METAL1, centre - 0.105, 0.02, centre + 0.105, 0.75)
                drop(cell, centre, 0.6, above[net])
                touch(net, centre)
            gate = (metal[0] + metal[2]) / 2
            gate_down(cell, metal, [gate], *below[gates[name]])
            touch(gates[name], gate)
        x += device.width + gap
    edge = total / 2

    # substrate ring
    ring = edge + 1.0
    tap(cell, -ring - 0.5, 2.6, ring + 0.5, 3.1)
    tap(cell, -ring - 0.5, -1.3, ring + 0.5, -0.8)
    tap(cell, -ring - 0.5, -0.8, -ring, 2.6, margin=0.3)
    tap(cell, ring, -0.8, ring + 0.5, 2.6, margin=0.3)

    # PMOS MIRROR: diode on the left, output on the right
    row = 6.2
    stub = 3.1
    for side in (-1, 1):
        activ_left = -1.5 - 0.81 if side < 0 else 1.5
        place(cell, load, activ_left, row)
        source, drain = column_centres(load, activ_left)[::-side]
        box(cell, METAL1, source - 0.08, row + 0.2, source + 0.08, row + 1.3)
        box(cell, METAL1, drain - 0.105, row - 0.02, drain + 0.105, row + 0.5)
        drop(cell, drain, row + 0.155, above["MIRROR" if side < 0 else "VCMP"])
        touch("MIRROR" if side < 0 else "VCMP", drain)
        finger = activ_left + (load.fingers[0][0] + load.fingers[0][2]) / 2
        extra = abs(side * stub - finger) - 0.05
        metal = gate_strap(cell, load, activ_left, row, left=extra if side < 0 else 0, right=extra if side > 0 else 0)
        drop(cell, side * stub, (metal[1] + metal[3]) / 2, above["MIRROR"])
        touch("MIRROR", side * stub)
    box(cell, NWELL, -3.9, row - 0.9, 3.9, row + 2.0)
    tap(cell, -3.5, row + 1.2, 3.5, row + 1.7, substrate=False)

    for net, (y0, y1) in {**below, **above}.items():
        low, high = reach[net]
        box(cell, METAL3, low - 0.3, y0, high + 0.3, y1)

    # SENSE DIVIDER, sense ends joined on the SENSE bus
    pads = sorted(sense.boxes(METAL1), key=lambda b: b[1])
    body = sense.boxes((128, 0))[0]
    sense_y = sum(below["SENSE"]) / 2
    origin_y = sense_y - (pads[0][1] + pads[0][3]) / 2
    for side, port in ((-1, "IFP"), (1, "IFN")):
        centre = side * 9.0
        place(cell, sense, centre - (body[0] + body[2]) / 2, origin_y)
        box(cell, VIA1, centre - 0.095, sense_y - 0.095, centre + 0.095, sense_y + 0.095)
        box(cell, METAL2, centre - 0.23, below["SENSE"][0], centre + 0.23, below["SENSE"][1])
        via2_at(cell, centre, *below["SENSE"])
        top = origin_y + (pads[1][1] + pads[1][3]) / 2
        box(cell, VIA1, centre - 0.095, top - 0.095, centre + 0.095, top + 0.095)
        box(cell, METAL2, centre - 0.3, top - 0.145, centre + 0.3, top + 0.6)
        label(cell, METAL2, port, centre, top + 0.35)
    box(cell, METAL3, -9.23, below["SENSE"][0], 9.23, below["SENSE"][1])

    # COMPENSATION: VCMP on the top plate, VDD on the bottom plate
    bottom = 36.0
    origin_x = -(compensation.x0 + compensation.x1) / 2
    place(cell, compensation, origin_x, bottom - compensation.y0)
    stack(cell, METAL3, METAL4, -0.5, above["VCMP"][0], 0.5, above["VCMP"][1])
    box(cell, METAL4, -0.5, above["VCMP"][0], 0.5, 31.0)
    stack(cell, METAL4, TOPMETAL1, -1.2, 30.0, 1.2, 32.4)
    box(cell, TOPMETAL1, -1.2, 30.0, 1.2, bottom + 1.0)
    for side in (-1, 1):
        stack(cell, METAL1, METAL5, side * 3.0 - 0.5, row + 1.2, side * 3.0 + 0.5, row + 1.7)
        box(cell, METAL5, side * 3.0 - 0.5, row + 1.2, side * 3.0 + 0.5, bottom + 0.5)

    # PORTS
    label(cell, METAL1, "VSS", 0, 2.85)
    label(cell, METAL1, "VDD", 0, row + 1.45)
    label(cell, METAL3, "VCMP", -2.0, sum(above["VCMP"]) / 2)
    label(cell, METAL3, "VREF", 0, sum(below["VREF"]) / 2)
    label(cell, METAL3, "VBT", 0, sum(below["VBT"]) / 2)
    return cell


# OUTPUT

def write(name, draw):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(str(BUILD / f"{name}.gds"))


def main():
    DEVICES.mkdir(parents=True, exist_ok=True)
    (BUILD / "tmp").mkdir(parents=True, exist_ok=True)
    blocks = {"khamix_quad": draw_quad, "khamix_cmfb": draw_cmfb}
    for name in sys.argv[1:] or blocks:
        write(name, blocks[name])


if __name__ == "__main__":
    main()
