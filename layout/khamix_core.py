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
    load = Device("cmfb_load", "pmos", w=f"{CMFB_MIRROR_W:g}u", l=f"{CMFB_MIRROR_L:g}u", ng="1")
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
    bottom = 36.0
    origin_x = -(compensation.x0 + compensation.x1) / 2
    place(cell, compensation, origin_x, bottom - compensation.y0)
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
    source = Device("load_source", "pmos", w="400u", l="0.2u", ng="80")
    dummy = Device("load_dummy", "pmos", w="10u", l="0.2u", ng="2")
    resistor = Device("load_resistor", "rppd", w="4u", l="8u", b="0")
    for device in (source, dummy, resistor):
        library.add(device.cell)
    cell = library.new_cell("khamix_load")

    stripes = {"IFP": (3.0, 3.8), "IFN": (1.0, 1.8)}
    vcmp = (6.2, 7.0)
    rail = (-2.0, -0.8)
    well_tie = (-1.75, -1.05)
    source_width, height = active_span(source)
    dummy_width = active_span(dummy)[0]
    gap = 0.6
    inner = 12.0                # NWell 1.6 um off the resistor implants

    # SOURCE HALVES, each dummy, sources, dummy; the left one mirrors the right
    # Drain columns go to IFP and IFN in the order ABBA ABBA..., two fingers a column, so
    # the whole row reads the same from either end and both sources share its centre.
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
                        unit = (index // 2) % 4
                        column_tap(cell, centre, stripes["IFP" if unit in (0, 3) else "IFN"])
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
    # stripes and their inner heads face each other across the centre.
    body_gap = 1.2
    bottom = 0.4
    place_turned(cell, resistor, -body_gap, bottom, 1)
    place_turned(cell, resistor, body_gap, bottom + 4.0, -1)
    pads = sorted(resistor.boxes(METAL1), key=lambda b: b[1])
    inner_head = (body_gap + pads[0][1], body_gap + pads[0][3])
    outer_head = body_gap + (pads[1][1] + pads[1][3]) / 2
    box(cell, METAL1, -inner_head[1], 2.1, inner_head[1], 2.7)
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
    blocks = {"khamix_quad": draw_quad, "khamix_cmfb": draw_cmfb, "khamix_load": draw_load,
              "khamix_nic": draw_nic}
    for name in sys.argv[1:] or blocks:
        write(name, blocks[name])


if __name__ == "__main__":
    main()
