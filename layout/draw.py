import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
DEVICES = BUILD / "devices"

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


def riser(cell, x, y0, y1, layer=METAL4, width=0.6):
    box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def ring(cell, layer, inner, width):
    x0, y0, x1, y1 = inner
    box(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    box(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    box(cell, layer, x0 - width, y0, x0, y1)
    box(cell, layer, x1, y0, x1 + width, y1)


# OUTPUT

def write(name, draw):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(str(BUILD / f"{name}.gds"))


def main(blocks):
    """Write each named block, or all of them, to build/layout/<block>.gds."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    (BUILD / "tmp").mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:] or blocks:
        write(name, blocks[name])
