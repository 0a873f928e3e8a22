import math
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
CMFB_INPUT_L = 1.0      # um, sets the headroom of the OTA tail
CMFB_MIRROR_W = 1.28    # um, PMOS mirror at the load source density
CMFB_MIRROR_L = 0.2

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


def gate_strap(cell, device, x, y=0.0, left=0.0, right=0.0, above=False):
    """Poly bar joining every finger, contacted, under the device (or over it). Returns its Metal1."""
    centres = [x + (finger[0] + finger[2]) / 2 for finger in device.fingers]
    first, last, middle = centres[0], centres[-1], (centres[0] + centres[-1]) / 2

    def rows(low, high):
        if above:
            top = y + max(a[3] for a in device.active)
            return top - high, top - low
        return y + low, y + high

    poly, contact = rows(-0.56, -0.10), rows(-0.46, -0.30)
    box(cell, GATPOLY, min(x + device.fingers[0][0], first - 0.15), poly[0],
        max(x + device.fingers[-1][2], last + 0.15), poly[1])
    for centre in centres:
        box(cell, CONT, centre - 0.08, contact[0], centre + 0.08, contact[1])
    low, high = rows(-0.51, -0.25)
    metal = (min(first - 0.13, middle - 0.25) - left, low,
             max(last + 0.13, middle + 0.25) + right, high)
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
    switch = Device("quad_switch", "nmos", w="24u", l="0.13u", ng="6")
    dummy = Device("quad_dummy", "nmos", w="8u", l="0.13u", ng="2")
    sink = Device("quad_sink", "nmos", w="40u", l="0.26u", ng="8")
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
            # One drop in the middle of each half, because quarter-point drops of the centre
            # halves would land beside the gate feeds that rise between the LO capacitors.
            metal = gate_strap(cell, device, x)
            gate_down(cell, metal, [(metal[0] + metal[2]) / 2], *buses[gate])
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

def draw_cmfb(library, compensation=True):
    # A finger that is no multiple of 10 nm gets no contacts from the PCell, and KLayout does not complain.
    half = CMFB_INPUT_W / 2
    if round(half * 1000) % 10:
        sys.exit(f"cmfb input half width {half} um is off the 10 nm grid")
    pair = Device("cmfb_input", "nmos", w=f"{half:g}u", l=f"{CMFB_INPUT_L:g}u", ng="1")
    tail = Device("cmfb_tail", "nmos", w="2u", l="1u", ng="1")
    load = Device("cmfb_load", "pmos", w=f"{CMFB_MIRROR_W:g}u", l=f"{CMFB_MIRROR_L:g}u", ng="1")
    sense = Device("cmfb_sense", "rhigh", w="0.5u", l="34u", b="0")
    for device in (pair, tail, load, sense):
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
    risers = {}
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
            risers[name, side] = drain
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
    # The mirror gate drops cross the bus band where the input drains rise, so each one
    # is placed midway between two drain risers.
    stub = (risers["M2", "right"] + risers["M1", "right"]) / 2
    load_width = max(a[2] for a in load.active)
    load_height = max(a[3] for a in load.active)
    well_tie = (row + load_height + 0.9, row + load_height + 1.4)
    for side in (-1, 1):
        activ_left = -1.5 - load_width if side < 0 else 1.5
        place(cell, load, activ_left, row)
        source, drain = column_centres(load, activ_left)[::-side]
        box(cell, METAL1, source - 0.08, row + 0.2, source + 0.08, well_tie[0] + 0.1)
        box(cell, METAL1, drain - 0.105, row - 0.02, drain + 0.105, row + 0.5)
        drop(cell, drain, row + 0.155, above["MIRROR" if side < 0 else "VCMP"])
        touch("MIRROR" if side < 0 else "VCMP", drain)
        finger = activ_left + (load.fingers[0][0] + load.fingers[0][2]) / 2
        extra = abs(side * stub - finger) - 0.05
        metal = gate_strap(cell, load, activ_left, row, left=extra if side < 0 else 0, right=extra if side > 0 else 0)
        drop(cell, side * stub, (metal[1] + metal[3]) / 2, above["MIRROR"])
        touch("MIRROR", side * stub)
    box(cell, NWELL, -3.9, row - 0.9, 3.9, well_tie[1] + 0.3)
    tap(cell, -3.5, well_tie[0], 3.5, well_tie[1], substrate=False)

    for net, (y0, y1) in {**below, **above}.items():
        low, high = reach[net]
        box(cell, METAL3, low - 0.3, y0, high + 0.3, y1)

    # SENSE DIVIDER, sense ends joined on the SENSE bus
    pads = sorted(sense.boxes(METAL1), key=lambda b: b[1])
    body = sense.boxes((128, 0))[0]
    sense_y = sum(below["SENSE"]) / 2
    origin_y = sense_y - (pads[0][1] + pads[0][3]) / 2
    sense_x = ring + 1.6
    for side, port in ((-1, "IFP"), (1, "IFN")):
        centre = side * sense_x
        place(cell, sense, centre - (body[0] + body[2]) / 2, origin_y)
        box(cell, VIA1, centre - 0.095, sense_y - 0.095, centre + 0.095, sense_y + 0.095)
        box(cell, METAL2, centre - 0.23, below["SENSE"][0], centre + 0.23, below["SENSE"][1])
        via2_at(cell, centre, *below["SENSE"])
        top = origin_y + (pads[1][1] + pads[1][3]) / 2
        box(cell, VIA1, centre - 0.095, top - 0.095, centre + 0.095, top + 0.095)
        box(cell, METAL2, centre - 0.3, top - 0.145, centre + 0.3, top + 0.6)
        label(cell, METAL2, port, centre, top + 0.35)
    box(cell, METAL3, -sense_x - 0.23, below["SENSE"][0], sense_x + 0.23, below["SENSE"][1])

    # COMPENSATION: VCMP on the top plate, VDD on the bottom plate
    # The core places the capacitor beside the load instead, where the frame is empty.
    if compensation:
        capacitor = Device("cmfb_compensation", "cmim", w="51.6u", l="51.6u")
        library.add(capacitor.cell)
        bottom = 36.0
        origin_x = -(capacitor.x0 + capacitor.x1) / 2
        place(cell, capacitor, origin_x, bottom - capacitor.y0)
        stack(cell, METAL3, METAL4, -0.5, above["VCMP"][0], 0.5, above["VCMP"][1])
        box(cell, METAL4, -0.5, above["VCMP"][0], 0.5, 31.0)
        stack(cell, METAL4, TOPMETAL1, -1.2, 30.0, 1.2, 32.4)
        box(cell, TOPMETAL1, -1.2, 30.0, 1.2, bottom + 1.0)
        for side in (-1, 1):
            stack(cell, METAL1, METAL5, side * 3.0 - 0.5, well_tie[0], side * 3.0 + 0.5, well_tie[1])
            box(cell, METAL5, side * 3.0 - 0.5, well_tie[0], side * 3.0 + 0.5, bottom + 0.5)

    # PORTS
    label(cell, METAL1, "VSS", 0, 2.85)
    label(cell, METAL1, "VDD", 0, sum(well_tie) / 2)
    label(cell, METAL3, "VCMP", -2.0, sum(above["VCMP"]) / 2)
    label(cell, METAL3, "VREF", 0, sum(below["VREF"]) / 2)
    label(cell, METAL3, "VBT", 0, sum(below["VBT"]) / 2)
    return cell


# TRANSCONDUCTOR

def extent(device, layer=ACTIV):
    found = device.boxes(layer)
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


def mirrored(cell, x, y=0.0):
    """Reference mirrored about the vertical line through its own origin."""
    return gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)


def plate_tab(cell, capacitor, origin_x, origin_y, target):
    """TopMetal1 from a MIM top plate out to the box target, across the bottom plate rim."""
    plate = capacitor.boxes(TOPMETAL1)[0]
    x0, y0, x1, y1 = target
    if x0 > origin_x + plate[2]:
        box(cell, TOPMETAL1, origin_x + plate[2] - 1.0, y0, x0 + 0.5, y1)
    else:
        box(cell, TOPMETAL1, x1 - 0.5, y0, origin_x + plate[0] + 1.0, y1)


def draw_gm_side(library):
    """The P side with the inner edge of Cc at x = 0 and the shared drain at y = 0.

    Returns the cell and the points where the level above joins it."""
    nmos = Device("gm_nmos", "nmos", w="63u", l="0.13u", ng="21")
    pmos = Device("gm_pmos", "pmos", w="105u", l="0.13u", ng="21")
    pin = Device("gm_pin", "cmim", w="30u", l="30u")
    coupling = Device("gm_coupling", "cmim", w="48.3u", l="48.3u")
    feed = Device("gm_feed", "rhigh", w="0.5u", l="3.3u", b="0")
    for device in (nmos, pmos, pin, coupling, feed):
        library.add(device.cell)
    cell = library.new_cell("khamix_gm_side")
    pads = sorted(feed.boxes(METAL1), key=lambda b: b[1])
    feed_body = feed.boxes((128, 0))[0]
    feed_centre = (feed_body[0] + feed_body[2]) / 2
    low_pad, high_pad = ((pad[1] + pad[3]) / 2 for pad in pads)

    # Cc, centred on the drain level
    cc_x = -coupling.x1
    cc_y = -(coupling.y0 + coupling.y1) / 2
    place(cell, coupling, cc_x, cc_y)

    # drain link from both drain stripes up to the top plate of Cc
    drain = {"nmos": (-2.05, -1.45), "pmos": (1.45, 2.05)}
    link = (cc_x + coupling.x0 - 3.2, -1.2, cc_x + coupling.x0 - 0.8, 1.2)
    box(cell, METAL3, link[0], drain["nmos"][0], link[2], drain["pmos"][1])
    stack(cell, METAL3, TOPMETAL1, *link)
    plate_tab(cell, coupling, cc_x, cc_y, link)

    # transistor column, NMOS under the drain level and PMOS over it
    feed_x = link[0] - 1.5
    active = extent(pmos)
    device_x = feed_x - 1.65 - active[2]
    nmos_y, pmos_y = -1.0 - extent(nmos)[3], 1.0
    left, right = device_x + active[0], device_x + active[2]
    supply = (left - 0.3, left + 0.5)
    rails = {"nmos": (-3.55, -2.95), "pmos": (4.2, 4.8)}
    for kind, device, y in (("nmos", nmos, nmos_y), ("pmos", pmos, pmos_y)):
        place(cell, device, device_x, y)
        centres = column_centres(device, device_x)
        for index, centre in enumerate(centres):
            column_tap(cell, centre, rails[kind] if index % 2 == 0 else drain[kind])
        box(cell, METAL3, supply[0], rails[kind][0], max(centres[::2]) + 0.3, rails[kind][1])
        box(cell, METAL3, min(centres[1::2]) - 0.3, drain[kind][0], link[2], drain[kind][1])
        stack(cell, METAL3, METAL4, supply[0], rails[kind][0], supply[1], rails[kind][1])

    # body ties, a substrate strip under the NMOS gate bar and a well strip over the PMOS one
    ground_tie = (nmos_y - 1.6, nmos_y - 1.1)
    well_tie = (pmos_y + extent(pmos)[3] + 1.0, pmos_y + extent(pmos)[3] + 1.5)
    tap(cell, left - 0.2, ground_tie[0], right + 0.2, ground_tie[1])
    tap(cell, left + 0.1, well_tie[0], right - 0.1, well_tie[1], substrate=False)
    box(cell, NWELL, left - 0.31, pmos_y - 0.31, right + 0.31, well_tie[1] + 0.31)
    stack(cell, METAL1, METAL4, supply[0], ground_tie[0], supply[1], ground_tie[1])
    stack(cell, METAL1, METAL4, supply[0], well_tie[0], supply[1], well_tie[1])

    # pin capacitors, bottom plates joined along the drain level
    gate_stack_x = (left - 3.2, left - 1.0)
    pin_x = gate_stack_x[0] - 0.8 - pin.x1
    pins = {"GNP": -pin.y1, "GPP": -pin.y0}
    for origin_y in pins.values():
        place(cell, pin, pin_x, origin_y)
    top = pins["GPP"] + pin.y1
    bottom = pins["GNP"] + pin.y0

    # supply runs out of the top and bottom of the side
    box(cell, METAL4, supply[0], bottom, supply[1], rails["nmos"][1])
    box(cell, METAL4, supply[0], rails["pmos"][0], supply[1], top)

    # GATES: each bar out to a stack beside its pin capacitor
    first = device_x + (nmos.fingers[0][0] + nmos.fingers[0][2]) / 2
    reach = first - 0.13 - (gate_stack_x[1] - 0.3)
    gates = {}
    for device, y, net, above in ((nmos, nmos_y, "GNP", False), (pmos, pmos_y, "GPP", True)):
        extra = feed_x + 0.23 - (device_x + (device.fingers[-1][0] + device.fingers[-1][2]) / 2 + 0.13)
        metal = gate_strap(cell, device, device_x, y, left=reach, right=extra if above else 0.0,
                           above=above)
        centre = (metal[1] + metal[3]) / 2
        target = (gate_stack_x[0], centre - 1.1, gate_stack_x[1], centre + 1.1)
        stack(cell, METAL1, TOPMETAL1, *target)
        plate_tab(cell, pin, pin_x, pins[net], target)
        gates[net] = (metal, target)

    # GATE FEEDS: the PMOS one from the drain stripe, the NMOS one down to VBN
    metal, _ = gates["GPP"]
    origin_y = (drain["pmos"][0] + drain["pmos"][1]) / 2 - low_pad
    place(cell, feed, feed_x - feed_centre, origin_y)
    drop(cell, feed_x, origin_y + low_pad, drain["pmos"])
    box(cell, METAL1, feed_x - 0.23, origin_y + high_pad, feed_x + 0.23, metal[3])

    _, target = gates["GNP"]
    bias_x = (target[0] + target[2]) / 2
    origin_y = target[1] - 0.6 - pads[1][3]
    place(cell, feed, bias_x - feed_centre, origin_y)
    box(cell, METAL1, bias_x - 0.23, origin_y + high_pad, bias_x + 0.23, target[1] + 0.3)
    y = snap(origin_y + low_pad)
    box(cell, VIA1, bias_x - 0.095, y - 0.095, bias_x + 0.095, y + 0.095)
    box(cell, METAL2, bias_x - 0.15, bottom, bias_x + 0.15, y + 0.145)

    points = {"VSS": ((supply[0] + supply[1]) / 2, bottom), "VDD": ((supply[0] + supply[1]) / 2, top),
              "VBN": (bias_x, bottom), "RF": (pin_x + pin.x0 + 0.3, 0.0),
              "S": (cc_x + coupling.x1 - 0.3, 0.0), "top": top, "bottom": bottom,
              "width": -(pin_x + pin.x0)}
    return cell, points


def draw_gm(library, spacing=4.0):
    side, points = draw_gm_side(library)
    cell = library.new_cell("khamix_gm")
    cell.add(gdstk.Reference(side, (-spacing / 2, 0)))
    cell.add(mirrored(side, spacing / 2))

    def both(name):
        x, y = points[name]
        return (x - spacing / 2, y), (spacing / 2 - x, y)

    (vdd, _), (vss, _), (vbn, _) = both("VDD"), both("VSS"), both("VBN")
    top, bottom = points["top"], points["bottom"]
    box(cell, METAL4, vdd[0] - 0.4, top - 0.1, -vdd[0] + 0.4, top + 1.0)
    box(cell, METAL4, vss[0] - 0.4, bottom - 1.0, -vss[0] + 0.4, bottom + 0.1)
    bus = (bottom - 2.4, bottom - 1.8)
    for x in (vbn[0], -vbn[0]):
        box(cell, METAL2, x - 0.15, bus[0], x + 0.15, bottom + 0.1)
        via2_at(cell, x, *bus)
    box(cell, METAL3, vbn[0] - 0.3, bus[0], -vbn[0] + 0.3, bus[1])

    # PORTS
    for (port_p, port_n), name in ((("RFP", "RFN"), "RF"), (("SP", "SN"), "S")):
        (xp, yp), (xn, yn) = both(name)
        label(cell, METAL5, port_p, xp, yp)
        label(cell, METAL5, port_n, xn, yn)
    label(cell, METAL4, "VDD", 0, top + 0.45)
    label(cell, METAL4, "VSS", 0, bottom - 0.45)
    label(cell, METAL3, "VBN", 0, sum(bus) / 2)
    return cell


# CORE FRAME
# The quad sits at the origin with its LO capacitors towards the bottom edge. The nic, the
# load and the CMFB are stacked above it on the centre line. The transconductor sides take
# the left and right edges, and a VSS ring inside a VDD ring closes the frame.

GM_SPACING = 100.0                  # um between the inner edges of the two Cc
NIC_Y = 34.0                        # nic capacitor 0.7 um over the quad ring
LOAD_Y = NIC_Y + 9.8                # load ring laid on the nic ring
CMFB_Y = LOAD_Y + 11.7
COMPENSATION_X = 68.7               # CMFB capacitor beside the load, over the right transconductor side
COMPENSATION_Y = 33.5
IF_X = 13.0                         # IF risers, just outside the nic capacitor and the sense divider
QUAD_VSS_X = 42.95                  # quad VSS drops, outside the LO capacitors
BIAS_X = {"VBN": -70.0, "VBT": -45.6, "VBQ": -41.5, "VLOB": 0.0, "VREF": 45.6}
VBN_BUS = (-45.6, -45.0)
RING_WIDTH = 3.0


def shape_at(cell, layer, point):
    """Bounding box of the largest top-level shape on layer that holds point."""
    found = [p.bounding_box() for p in cell.polygons
             if (p.layer, p.datatype) == layer and p.contain(point)]
    if not found:
        sys.exit(f"{cell.name}: nothing on {layer} at {point}")
    (x0, y0), (x1, y1) = max(found, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x0, y0, x1, y1


def ports_of(cell):
    """Label positions of a drawn block, which are then removed, because the core
    labels its own ports and a block's pin names are no nets of the core."""
    found = {item.text: item.origin for item in cell.labels}
    cell.remove(*cell.labels)
    return found


def moved(shape, x, y):
    return shape[0] + x, shape[1] + y, shape[2] + x, shape[3] + y


def riser(cell, x, y0, y1, layer=METAL4, width=0.6):
    box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def ring(cell, layer, inner, width):
    x0, y0, x1, y1 = inner
    box(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    box(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    box(cell, layer, x0 - width, y0, x0, y1)
    box(cell, layer, x1, y0, x1 + width, y1)


def draw_core(library):
    quad = draw_quad(library)
    nic = draw_nic(library)
    load = draw_load(library)
    cmfb = draw_cmfb(library, compensation=False)
    side, gm = draw_gm_side(library)
    capacitor = Device("cmfb_compensation", "cmim", w="51.6u", l="51.6u")
    library.add(capacitor.cell)
    blocks = {"quad": (quad, 0.0), "nic": (nic, NIC_Y), "load": (load, LOAD_Y), "cmfb": (cmfb, CMFB_Y)}
    ports = {name: ports_of(block) for name, (block, _) in blocks.items()}
    cell = library.new_cell("khamix_core")

    def shape(name, layer, net):
        block, y = blocks[name]
        return moved(shape_at(block, layer, ports[name][net]), 0.0, y)

    # PLACEMENT
    for block, y in blocks.values():
        cell.add(gdstk.Reference(block, (0.0, y)))
    cell.add(gdstk.Reference(side, (-GM_SPACING / 2, 0.0)))
    cell.add(mirrored(side, GM_SPACING / 2))
    origin = (COMPENSATION_X - capacitor.x0, COMPENSATION_Y - capacitor.y0)
    place(cell, capacitor, *origin)
    top = max(CMFB_Y + cmfb.bounding_box()[1][1], COMPENSATION_Y + capacitor.y1 - capacitor.y0)
    inner = (-GM_SPACING / 2 - gm["width"] - 2.5, VBN_BUS[0] - 2.4,
             GM_SPACING / 2 + gm["width"] + 2.5, top + 2.2)
    ground = inner
    supply = (inner[0] - RING_WIDTH - 1.0, inner[1] - RING_WIDTH - 1.0,
              inner[2] + RING_WIDTH + 1.0, inner[3] + RING_WIDTH + 1.0)
    edge = (supply[0] - RING_WIDTH, supply[1] - RING_WIDTH, supply[2] + RING_WIDTH, supply[3] + RING_WIDTH)

    # RAILS: VSS ring on Metal2, VDD ring on Metal3 around it
    ring(cell, METAL2, ground, RING_WIDTH)
    ring(cell, METAL3, supply, RING_WIDTH)

    # SOURCE NODES: Cc bottom plate over to the quad's source stripes
    for sign, net in ((-1, "SP"), (1, "SN")):
        stripe = shape("quad", METAL3, net)
        tab = sorted((sign * GM_SPACING / 2, sign * (GM_SPACING / 2 - 2.4)))
        stack(cell, METAL3, METAL5, tab[0] + sign * 0.3, stripe[1] - 0.4, tab[1] + sign * 0.3, stripe[3] + 0.4)
        end = stripe[0] if sign < 0 else stripe[2]
        box(cell, METAL3, sign * (GM_SPACING / 2 - 2.0), stripe[1], end - sign * 0.5, stripe[3])

    # IF RISERS from the quad stripes through the nic, the load and the sense divider to the top edge
    for sign, net in ((-1, "IFP"), (1, "IFN")):
        x = sign * IF_X
        stripe = shape("quad", METAL3, net)
        stack(cell, METAL3, METAL4, x - 0.4, stripe[1], x + 0.4, stripe[3])
        riser(cell, x, stripe[1], edge[3], width=0.4)
        stripe = shape("nic", METAL3, net)
        box(cell, METAL3, stripe[0] if sign < 0 else stripe[2], stripe[1], x + sign * 0.4, stripe[3])
        stack(cell, METAL3, METAL4, x - 0.4, stripe[1], x + 0.4, stripe[3])
        stripe = shape("load", METAL3, net)
        stack(cell, METAL3, METAL4, x - 0.4, stripe[1], x + 0.4, stripe[3])
        pad = shape("cmfb", METAL2, net)
        y = (pad[1] + pad[3]) / 2
        box(cell, METAL2, min(pad[0], x - 0.4), y - 0.3, max(pad[2], x + 0.4), y + 0.3)
        stack(cell, METAL2, METAL4, x - 0.4, y - 0.3, x + 0.4, y + 0.3)
        label(cell, METAL4, net, x, edge[3] - 0.5)

    # VCMP from the CMFB down to the load stripe, and along it to the capacitor
    bus, stripe = shape("cmfb", METAL3, "VCMP"), shape("load", METAL3, "VCMP")
    stack(cell, METAL3, METAL4, -0.5, bus[1], 0.5, bus[3])
    box(cell, METAL4, -0.5, stripe[1], 0.5, bus[3])
    stack(cell, METAL3, METAL4, -0.5, stripe[1], 0.5, stripe[3])
    link = (COMPENSATION_X - 3.2, COMPENSATION_X - 0.8)
    y = (stripe[1] + stripe[3]) / 2
    target = (link[0], y - 1.2, link[1], y + 1.2)
    box(cell, METAL3, stripe[2], stripe[1], link[1], stripe[3])
    stack(cell, METAL3, TOPMETAL1, *target)
    plate_tab(cell, capacitor, *origin, target)

    # VBQ up the centre line from the quad bus to the nic bus
    low, high = shape("quad", METAL3, "VBQ"), shape("nic", METAL3, "VBQ")
    box(cell, METAL2, -0.15, low[1], 0.15, high[3])
    via2_at(cell, 0.0, low[1], low[3])
    via2_at(cell, 0.0, high[1], high[3])

    # TRANSCONDUCTOR SUPPLIES AND BIAS
    for sign in (-1, 1):
        x = sign * (GM_SPACING / 2 - gm["VSS"][0])
        riser(cell, x, gm["VSS"][1], gm["bottom"] - 2.0, width=0.8)
        box(cell, METAL4, x - sign * 0.4, gm["bottom"] - 2.0, sign * (ground[2] + RING_WIDTH), gm["bottom"] - 1.2)
        outer = sorted((sign * ground[2], sign * (ground[2] + RING_WIDTH)))
        stack(cell, METAL2, METAL4, outer[0], gm["bottom"] - 2.0, outer[1], gm["bottom"] - 1.2)
        riser(cell, x, gm["VDD"][1], gm["top"] + 2.0, width=0.8)
        box(cell, METAL4, x - sign * 0.4, gm["top"] + 1.2, sign * (supply[2] + RING_WIDTH), gm["top"] + 2.0)
        outer = sorted((sign * supply[2], sign * (supply[2] + RING_WIDTH)))
        stack(cell, METAL3, METAL4, outer[0], gm["top"] + 1.2, outer[1], gm["top"] + 2.0)
        x = sign * (GM_SPACING / 2 - gm["VBN"][0])
        riser(cell, x, gm["VBN"][1], VBN_BUS[0], layer=METAL2, width=0.3)
        via2_at(cell, x, *VBN_BUS)
    x = GM_SPACING / 2 - gm["VBN"][0]
    box(cell, METAL3, -x - 0.3, VBN_BUS[0], x + 0.3, VBN_BUS[1])

    # QUAD SUPPLY, BIAS AND LO
    # The quad ring reaches VSS outside the LO capacitors, so that no VSS runs under their plates.
    strip = shape("quad", METAL1, "VSS")
    for sign in (-1, 1):
        end = strip[0] if sign < 0 else strip[2]
        stack(cell, METAL1, METAL2, end, strip[1], end - sign * 0.5, strip[3])
        box(cell, METAL2, end, strip[1], sign * QUAD_VSS_X, strip[3])
        box(cell, METAL2, sign * QUAD_VSS_X, ground[1], sign * (QUAD_VSS_X + 0.5), strip[3])
    bus = shape("quad", METAL3, "VBQ")
    box(cell, METAL3, BIAS_X["VBQ"] - 0.4, bus[1], bus[0], bus[3])
    stack(cell, METAL3, METAL4, BIAS_X["VBQ"] - 0.4, bus[1], BIAS_X["VBQ"] + 0.4, bus[3])
    riser(cell, BIAS_X["VBQ"], bus[1], edge[1])
    pads = [shape("quad", METAL2, net) for net in ("VLOBP", "VLOBN")]
    box(cell, METAL2, pads[0][0], pads[0][1], pads[1][2], pads[0][1] + 0.6)
    riser(cell, BIAS_X["VLOB"], pads[0][1], VBN_BUS[0] - 1.0, layer=METAL2)
    stack(cell, METAL2, METAL4, -0.4, VBN_BUS[0] - 1.8, 0.4, VBN_BUS[0] - 1.0)
    riser(cell, BIAS_X["VLOB"], VBN_BUS[0] - 1.8, edge[1])
    stack(cell, METAL3, METAL4, BIAS_X["VBN"] - 0.4, VBN_BUS[0], BIAS_X["VBN"] + 0.4, VBN_BUS[1])
    riser(cell, BIAS_X["VBN"], VBN_BUS[0], edge[1])
    for net in ("LOP", "LON"):
        x, y = ports["quad"][net]
        box(cell, METAL5, x - 1.0, edge[1], x + 1.0, y + 0.3)
        label(cell, METAL5, net, x, edge[1] + 0.5)

    # NIC AND LOAD SUPPLIES
    # The nic ring reaches VSS through the load ring laid on it.
    strip = shape("load", METAL1, "VSS")
    for sign in (-1, 1):
        end = strip[0] if sign < 0 else strip[2]
        stack(cell, METAL1, METAL2, end, strip[1], end - sign * 0.5, strip[3])
        box(cell, METAL2, end - sign * 0.5, strip[1] - 0.5, sign * (ground[2] + RING_WIDTH / 2), strip[3])
    rail = shape("load", METAL1, "VDD")
    for sign in (-1, 1):
        end = rail[0] if sign < 0 else rail[2]
        stack(cell, METAL2, METAL3, end, rail[1], end - sign * 1.0, rail[3])
        box(cell, METAL3, end - sign * 1.0, rail[1] - 0.6, sign * (supply[2] + RING_WIDTH / 2), rail[3])

    # CMFB SUPPLY AND BIAS
    strip = shape("cmfb", METAL1, "VSS")
    for x0, x1, wall in ((strip[0], strip[0] + 1.0, ground[0]), (strip[2] - 1.0, strip[2], ground[2])):
        stack(cell, METAL1, METAL2, x0, strip[1], x1, strip[3])
        box(cell, METAL2, min(x0, wall), strip[1], max(x1, wall), strip[3])
    strip = shape("cmfb", METAL1, "VDD")
    for x0, x1 in ((strip[0], strip[0] + 1.0), (strip[2] - 1.0, strip[2])):
        stack(cell, METAL1, METAL3, x0, strip[1], x1, strip[3])
    box(cell, METAL3, supply[0], strip[1], strip[0] + 1.0, strip[3])
    box(cell, METAL3, strip[2] - 1.0, strip[1], supply[2], strip[3])
    y = (strip[1] + strip[3]) / 2
    stack(cell, METAL3, METAL5, link[0], y - 1.2, link[1], y + 1.2)
    box(cell, METAL5, link[0], y - 1.2, COMPENSATION_X + 0.5, y + 1.2)
    for net in ("VBT", "VREF"):
        bus = shape("cmfb", METAL3, net)
        x = BIAS_X[net]
        box(cell, METAL3, min(x - 0.4, bus[0]), bus[1], max(x + 0.4, bus[2]), bus[3])
        stack(cell, METAL3, METAL4, x - 0.4, bus[1], x + 0.4, bus[3])
        riser(cell, x, bus[3], edge[1])

    # PORTS
    for net in BIAS_X:
        label(cell, METAL4, net, BIAS_X[net], edge[1] + 0.5)
    for sign, net in ((-1, "RFP"), (1, "RFN")):
        x = sign * (GM_SPACING / 2 - gm["RF"][0])
        box(cell, METAL5, sign * edge[2], -1.0, x, 1.0)
        label(cell, METAL5, net, sign * (edge[2] - 0.5), 0.0)
    label(cell, METAL3, "VDD", supply[0] - RING_WIDTH / 2, supply[1] + 10.0)
    label(cell, METAL2, "VSS", ground[0] - RING_WIDTH / 2, ground[1] + 10.0)
    return cell


# LOAD

def active_span(device):
    return max(a[2] for a in device.active), max(a[3] for a in device.active)


def gate_strap_above(cell, device, x, y=0.0):
    """Poly bar joining every finger, contacted, over the device. Returns its Metal1."""
    top = y + active_span(device)[1]
    centres = [x + (finger[0] + finger[2]) / 2 for finger in device.fingers]
    first, last, middle = centres[0], centres[-1], (centres[0] + centres[-1]) / 2
    box(cell, GATPOLY, min(x + device.fingers[0][0], first - 0.15), top + 0.10,
        max(x + device.fingers[-1][2], last + 0.15), top + 0.56)
    for centre in centres:
        box(cell, CONT, centre - 0.08, top + 0.30, centre + 0.08, top + 0.46)
    metal = (min(first - 0.13, middle - 0.25), top + 0.25, max(last + 0.13, middle + 0.25), top + 0.51)
    box(cell, METAL1, *metal)
    return metal


def place_turned(cell, device, x, y, quarter_turns):
    cell.add(gdstk.Reference(device.cell, (x, y), rotation=quarter_turns * math.pi / 2))


def draw_load(library):
    source = Device("load_source", "pmos", w="240u", l="0.2u", ng="48")
    dummy = Device("load_dummy", "pmos", w="10u", l="0.2u", ng="2")
    resistor = Device("load_resistor", "rppd", w="4u", l="8u", b="0")
    for device in (source, dummy, resistor):
        library.add(device.cell)
    cell = library.new_cell("khamix_load")

    stripes = {"IFP": (3.0, 3.8), "MID": (2.1, 2.7), "IFN": (1.0, 1.8)}
    vcmp = (6.2, 7.0)
    rail = (-2.0, -0.8)
    well_tie = (-1.75, -1.05)
    source_width, height = active_span(source)
    dummy_width = active_span(dummy)[0]
    gap = 0.6
    inner = 12.0                # NWell 1.6 um off the resistor implants

    # SOURCE HALVES, each dummy, sources, dummy; the left one mirrors the right
    # Drain columns, two fingers each, go to IFP, IFN and MID in the order ABMMBA four times,
    # so each row reads the same from either end and all three sources share its centre.
    # IFP and IFN take neighbouring columns because their match sets the IF offset.
    pattern = ["IFP", "IFN", "MID", "MID", "IFN", "IFP"]
    half_width = 2 * dummy_width + source_width + 2 * gap
    for side in (-1, 1):
        start = inner if side > 0 else -inner - half_width
        x = start
        for device in (dummy, source, dummy):
            place(cell, device, x)
            centres = column_centres(device, x)
            metal = gate_strap_above(cell, device, x)
            if device is dummy:
                for centre in centres:
                    box(cell, METAL1, centre - 0.08, rail[1] - 0.1, centre + 0.08, 0.1)
                middle = centres[len(centres) // 2]
                box(cell, METAL1, middle - 0.08, height - 0.1, middle + 0.08, metal[3])
            else:
                for index, centre in enumerate(centres):
                    if index % 2 == 0:
                        box(cell, METAL1, centre - 0.08, rail[1] - 0.1, centre + 0.08, 0.1)
                    else:
                        column_tap(cell, centre, stripes[pattern[(index // 2) % len(pattern)]])
                count = 6
                step = (metal[2] - metal[0] - 1.0) / (count - 1)
                for number in range(count):
                    drop(cell, metal[0] + 0.5 + number * step, (metal[1] + metal[3]) / 2, vcmp)
            x += active_span(device)[0] + gap
        box(cell, NWELL, start - 0.6, rail[0] - 0.05, start + half_width + 0.6, height + 1.0)
        box(cell, PSD, start - 0.18, -0.3, start + half_width + 0.18, height + 0.3)    # pSD.b across the gaps
        tap(cell, start, well_tie[0], start + half_width, well_tie[1], substrate=False)
    edge = inner + half_width

    # DIFFERENTIAL LOAD, two halves end to end with MID on the centre line
    # The resistors are turned a quarter each way, so their outer heads lie under both
    # stripes and their inner heads face each other across the centre. The MID box between
    # the inner heads lies under the MID stripe and is joined to it in place.
    body_gap = 1.2
    bottom = 0.4
    place_turned(cell, resistor, -body_gap, bottom, 1)
    place_turned(cell, resistor, body_gap, bottom + 4.0, -1)
    pads = sorted(resistor.boxes(METAL1), key=lambda b: b[1])
    inner_head = (body_gap + pads[0][1], body_gap + pads[0][3])
    outer_head = body_gap + (pads[1][1] + pads[1][3]) / 2
    box(cell, METAL1, -inner_head[1], 2.1, inner_head[1], 2.7)
    column_tap(cell, 0.0, stripes["MID"])
    column_tap(cell, -outer_head, stripes["IFP"])
    column_tap(cell, outer_head, stripes["IFN"])

    # RAIL AND STRIPES
    for y0, y1 in (*stripes.values(), vcmp):
        box(cell, METAL3, -edge, y0, edge, y1)
    box(cell, METAL1, -edge, rail[0], edge, rail[1])
    box(cell, METAL2, -edge, rail[0], edge, rail[1])
    cuts(cell, VIA1, -edge + 0.1, rail[0] + 0.1, edge - 0.1, rail[1] - 0.1)

    # substrate ring
    ring = edge + 1.5
    tap(cell, -ring - 0.5, 7.4, ring + 0.5, 7.9)
    tap(cell, -ring - 0.5, -3.3, ring + 0.5, -2.8)
    tap(cell, -ring - 0.5, -2.8, -ring, 7.4, margin=0.3)
    tap(cell, ring, -2.8, ring + 0.5, 7.4, margin=0.3)

    # PORTS
    for net, (y0, y1) in {**stripes, "VCMP": vcmp}.items():
        label(cell, METAL3, net, 0, (y0 + y1) / 2)
    label(cell, METAL1, "VDD", 0, sum(rail) / 2)
    label(cell, METAL1, "VSS", 0, -3.05)
    return cell


# NIC

def draw_nic(library):
    pair = Device("nic_pair", "nmos", w="25u", l="0.13u", ng="5")
    dummy = Device("nic_dummy", "nmos", w="10u", l="0.13u", ng="2")
    sink = Device("nic_sink", "nmos", w="16u", l="0.26u", ng="3")
    source_cap = Device("nic_source_cap", "cmim", w="23u", l="23u")
    for device in (pair, dummy, sink, source_cap):
        library.add(device.cell)
    cell = library.new_cell("khamix_nic")

    # stripes over the row, bus under it (Metal3)
    stripes = {"IFP": (4.1, 4.7), "SP": (2.9, 3.5), "SN": (1.5, 2.1), "IFN": (0.3, 0.9)}
    vbq = (-2.0, -1.4)
    nets = {"M1": ("IFP", "IFN", "SP"), "M2": ("IFN", "IFP", "SN")}

    # ROW: sink, dummy, pair halves in ABBA order, dummy, sink
    # Each gate rises to the other side's drain stripe on Metal2, in the wide gap beside it.
    order = [("sink", "SP"), ("dummy", None), ("M1", "left"), ("M2", "left"),
             ("M2", "right"), ("M1", "right"), ("dummy", None), ("sink", "SN")]
    gaps = [0.8, 1.0, 0.8, 1.0, 0.8, 1.0, 0.8]
    kinds = {"sink": sink, "dummy": dummy, "M1": pair, "M2": pair}
    total = sum(kinds[name].width for name, _ in order) + sum(gaps)
    x = -total / 2
    risers = {}
    for position, (name, role) in enumerate(order):
        device = kinds[name]
        place(cell, device, x)
        centres = column_centres(device, x)
        left_gap = x - gaps[position - 1] / 2 if position else None
        right_gap = x + device.width + gaps[position] / 2 if position < len(gaps) else None
        if name == "sink":
            for index, centre in enumerate(centres):
                if (index % 2 == 1) == (role == "SP"):
                    column_tap(cell, centre, stripes[role])
                else:
                    box(cell, METAL1, centre - 0.08, 5.0, centre + 0.08, 6.2)
            metal = gate_strap(cell, device, x)
            quarter = (metal[2] - metal[0]) / 4
            gate_down(cell, metal, [metal[0] + quarter, metal[2] - quarter], *vbq)
        elif name == "dummy":
            for centre in centres:
                box(cell, METAL1, centre - 0.08, 4.6, centre + 0.08, 6.2)
            metal = gate_strap(cell, device, x)
            box(cell, METAL1, metal[0], -0.9, metal[2], metal[3])
        else:
            drain, gate, source = nets[name]
            for index, centre in enumerate(centres):
                is_drain = (index % 2 == 1) == (role == "left")
                column_tap(cell, centre, stripes[drain if is_drain else source])
            # M1 takes the outer gap and M2 the centre one
            riser = left_gap if (name == "M1") == (role == "left") else right_gap
            first = x + (device.fingers[0][0] + device.fingers[0][2]) / 2
            last = x + (device.fingers[-1][0] + device.fingers[-1][2]) / 2
            if riser < x:
                gate_strap(cell, device, x, left=first - 0.13 - (riser - 0.145))
            else:
                gate_strap(cell, device, x, right=riser + 0.145 - (last + 0.13))
            risers[riser] = stripes[gate]
        x += device.width + (gaps[position] if position < len(gaps) else 0.0)
    half = total / 2
    for riser, stripe in risers.items():
        drop(cell, riser, -0.38, stripe)

    # substrate ring
    ring = half + 1.0
    tap(cell, -ring - 0.5, 6.0, ring + 0.5, 6.5)
    tap(cell, -ring - 0.5, -1.3, ring + 0.5, -0.8)
    tap(cell, -ring - 0.5, -0.8, -ring, 6.0, margin=0.3)
    tap(cell, ring, -0.8, ring + 0.5, 6.0, margin=0.3)

    # SOURCE CAPACITOR, SP on the top plate and SN on the bottom plate
    # SP and SN leave their stripes at opposite ends and come down outside the ring.
    top_edge = vbq[0] - 1.0
    origin_x = -(source_cap.x0 + source_cap.x1) / 2
    origin_y = top_edge - source_cap.y1
    place(cell, source_cap, origin_x, origin_y)
    plate = source_cap.boxes(TOPMETAL1)[0]
    bottom_plate = source_cap.boxes(METAL5)[0]
    column = ring + 1.7
    landing = (top_edge - 3.9, top_edge - 1.5)
    for side, net in ((-1, "SP"), (1, "SN")):
        centre = side * column
        stripe = stripes[net]
        box(cell, METAL3, min(side * half, centre - 0.3), stripe[0], max(side * half, centre + 0.3), stripe[1])
        box(cell, METAL3, centre - 0.3, landing[1], centre + 0.3, stripe[1])
        if net == "SP":
            stack(cell, METAL3, TOPMETAL1, centre - 1.2, landing[0], centre + 1.2, landing[1])
            box(cell, TOPMETAL1, centre - 1.2, landing[0], origin_x + plate[0] + 1.0, landing[1])
        else:
            stack(cell, METAL3, METAL5, centre - 1.2, landing[0], centre + 1.2, landing[1])
            box(cell, METAL5, origin_x + bottom_plate[2] - 0.5, landing[0], centre + 1.2, landing[1])

    # stripes and bus, each as long as its mirror partner
    for net, (y0, y1) in stripes.items():
        box(cell, METAL3, -half, y0, half, y1)
    box(cell, METAL3, -half, vbq[0], half, vbq[1])

    # PORTS
    for net, (y0, y1) in stripes.items():
        label(cell, METAL3, net, 0, (y0 + y1) / 2)
    label(cell, METAL3, "VBQ", 0, sum(vbq) / 2)
    label(cell, METAL1, "VSS", 0, 6.25)
    return cell


# OUTPUT

def write(name, draw):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(str(BUILD / f"{name}.gds"))


def main():
    DEVICES.mkdir(parents=True, exist_ok=True)
    (BUILD / "tmp").mkdir(parents=True, exist_ok=True)
    blocks = {"khamix_quad": draw_quad, "khamix_cmfb": draw_cmfb, "khamix_gm": draw_gm,
              "khamix_load": draw_load, "khamix_nic": draw_nic, "khamix_core": draw_core}
    for name in sys.argv[1:] or blocks:
        write(name, blocks[name])


if __name__ == "__main__":
    main()
