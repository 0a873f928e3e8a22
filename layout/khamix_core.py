import sys
from pathlib import Path

import gdstk

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, Device, box, label,
                         main, mirrored, place, plate_tab, ring, riser, stack, via2_at)
from layout.khamix_cmfb import draw_cmfb
from layout.khamix_gm import draw_gm, draw_gm_side
from layout.khamix_load import draw_load
from layout.khamix_nic import draw_nic
from layout.khamix_quad import draw_quad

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
BIAS_X = {"VBN": -70.0, "VBT": -45.6, "VBQ": -41.5, "VLOB": 0.0, "PDBI": 41.5, "VREF": 45.6}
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
    for net, width in (("VBT", 0.6), ("VREF", 0.6), ("PDBI", 0.3)):
        bus = shape("cmfb", METAL3, net)
        x = BIAS_X[net]
        box(cell, METAL3, min(x - 0.4, bus[0]), bus[1], max(x + 0.4, bus[2]), bus[3])
        stack(cell, METAL3, METAL4, x - 0.4, bus[1], x + 0.4, bus[3])
        riser(cell, x, bus[3], edge[1], width=width)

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


if __name__ == "__main__":
    main({"khamix_quad": draw_quad, "khamix_cmfb": draw_cmfb, "khamix_gm": draw_gm,
          "khamix_load": draw_load, "khamix_nic": draw_nic, "khamix_core": draw_core})
