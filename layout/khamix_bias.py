import math
import sys
from pathlib import Path

import gdstk

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, VIA3, Device, box,
                         column_centres, drop, gate_strap, label, main, place, snap, stack, tap)

LANE = 0.4              # um, Metal3 lane width
PITCH = 0.8             # um from lane to lane
GAP = 0.6               # um between actives in a row
GROUP_GAP = 1.6         # um between groups, room for a supply stack
RING_WIDTH = 0.5
CAPACITOR_GAP = 2.5     # um between bottom plates

# TRANSISTOR CELLS: kind, w, l, ng
MOS = {
    "pulldown": ("nmos", "0.15u", "10u", 1),
    "schmitt_n": ("nmos", "1u", "0.5u", 1),
    "hysteresis_n": ("nmos", "0.5u", "0.5u", 1),
    "switch_n": ("nmos", "1u", "0.13u", 1),
    "follower": ("nmos", "1u", "1u", 1),
    "startup": ("nmos", "4u", "0.13u", 1),
    "reference": ("nmos", "2.5u", "0.13u", 1),
    "replica_n": ("nmos", "3u", "0.13u", 1),
    "feed_n": ("nmos", "1.14u", "0.13u", 1),
    "cascode_dummy": ("nmos", "4u", "0.13u", 1),
    "feed_cascode": ("nmos", "8u", "0.13u", 2),
    "lift": ("nmos", "40u", "0.13u", 10),
    "load_half": ("nmos", "1u", "1u", 1),
    "switch_replica": ("nmos", "4u", "0.13u", 1),
    "sink_cascode": ("nmos", "12u", "0.13u", 3),
    "sink_replica": ("nmos", "5u", "0.26u", 1),
    "tail_diode": ("nmos", "2u", "1u", 1),
    "schmitt_p": ("pmos", "2u", "0.5u", 1),
    "hysteresis_p": ("pmos", "1u", "0.5u", 1),
    "inverter_p": ("pmos", "2u", "0.13u", 1),
    "switch_p": ("pmos", "1u", "0.13u", 1),
    "tail_switch": ("pmos", "2u", "0.13u", 1),
    "divider_switch": ("pmos", "8u", "0.13u", 2),
    "replica_p": ("pmos", "5u", "0.13u", 1),
    "pair_half": ("pmos", "2u", "0.5u", 1),
    "feed_finger": ("pmos", "2u", "1u", 1),
}

# ROWS: instance, cell, column nets from left to right, gate
# None is a gap between groups. A dummy has every terminal on the row's rail. Every device
# keeps the PCell's orientation, so matched fingers face the same way.
NMOS_ROW = [
    # power-down buffer
    ("xpdr1", "pulldown", ["PDR", "PD"], "VDD"),
    ("xpdr2", "pulldown", ["VSS", "PDR"], "VDD"),
    ("xsn1", "schmitt_n", ["VSS", "SNM"], "PD"),
    ("xsn2", "schmitt_n", ["SNM", "PDBI"], "PD"),
    ("xsn3", "hysteresis_n", ["SNM", "VDD"], "PDBI"),
    ("xin1", "switch_n", ["VSS", "PDI"], "PDBI"),
    None,
    # power-down switches
    ("xsbn", "switch_n", ["VSS", "VBN"], "PDI"),
    ("xsbq", "switch_n", ["VSS", "VBQ"], "PDI"),
    ("xsbt", "switch_n", ["VSS", "VBT"], "PDI"),
    ("xslo", "switch_n", ["VSS", "VLOB"], "PDI"),
    ("xsrb", "switch_n", ["VSS", "RBOT"], "PDBI"),
    None,
    # start-up
    ("xsu0", "follower", ["VBN", "SUD"], "DREF"),
    ("xmsu", "startup", ["VCN", "VBP"], "VBN"),
    None,
    # reference with its copies
    ("dummy", "reference", None, None),
    ("xnr", "replica_n", ["VSS", "XR"], "VBN"),
    ("xmn0", "reference", ["VSS", "DREF"], "VBN"),
    ("xmn1", "feed_n", ["VSS", "VCN"], "VBN"),
    ("dummy", "reference", None, None),
    None,
    # VG devices, the feed cascode split about the lift
    ("dummy", "cascode_dummy", None, None),
    ("xmn1c", "feed_cascode", ["VCN", "VBP", "VCN"], "VG"),
    ("xmg", "lift", ["XR", "VG"] * 5 + ["XR"], "VG"),
    ("xmn1c", "feed_cascode", ["VCN", "VBP", "VCN"], "VG"),
    ("dummy", "cascode_dummy", None, None),
    None,
    # error amplifier loads, ABBA
    ("dummy", "load_half", None, None),
    ("xel1", "load_half", ["VSS", "EAD"], "EAD"),
    ("xel2", "load_half", ["VSS", "VBN"], "EAD"),
    ("xel2", "load_half", ["VSS", "VBN"], "EAD"),
    ("xel1", "load_half", ["VSS", "EAD"], "EAD"),
    ("dummy", "load_half", None, None),
    None,
    # switch, sink and tail replicas
    ("xms", "switch_replica", ["SREP", "VLOB"], "VLOB"),
    ("xmqc", "sink_cascode", ["DQ", "VBQ", "DQ", "VBQ"], "VLOB"),
    ("xmq", "sink_replica", ["VSS", "DQ"], "VBQ"),
    ("xmt", "tail_diode", ["VSS", "VBT"], "VBT"),
]

# PMOS feed finger by finger: xmp0 A, xmp1 B, xmp2 C, xmp3 D
# The order reads the same from either end, so every mirror shares the row's centre, and the
# odd xmp1 finger takes the middle.
FEED = {"A": "VBP", "B": "VLOB", "C": "VBQ", "D": "VBT"}
FEED_HALF = "CACBCACDCACBCAC"
FEED_ORDER = FEED_HALF + "B" + FEED_HALF[::-1]

PMOS_ROW = [
    # power-down buffer
    ("xsp1", "schmitt_p", ["VDD", "SPM"], "PD"),
    ("xsp2", "schmitt_p", ["SPM", "PDBI"], "PD"),
    ("xsp3", "hysteresis_p", ["SPM", "VSS"], "PDBI"),
    ("xip1", "inverter_p", ["VDD", "PDI"], "PDBI"),
    None,
    # power-down switches
    ("xstail", "tail_switch", ["VDD", "TAILF"], "PDI"),
    ("xssu", "switch_p", ["VDD", "SUD"], "PDI"),
    ("xsrt", "divider_switch", ["VDD", "RTOP", "VDD"], "PDI"),
    ("xsbp", "switch_p", ["VDD", "VBP"], "PDBI"),
    None,
    ("xpr", "replica_p", ["VDD", "VG"], "XR"),
    None,
    # error amplifier pair, ABBA
    ("dummy", "pair_half", None, None),
    ("xea1", "pair_half", ["TAIL", "EAD"], "DREF"),
    ("xea2", "pair_half", ["TAIL", "VBN"], "XR"),
    ("xea2", "pair_half", ["TAIL", "VBN"], "XR"),
    ("xea1", "pair_half", ["TAIL", "EAD"], "DREF"),
    ("dummy", "pair_half", None, None),
    None,
    # feed mirror
    ("dummy", "feed_finger", None, None),
    *[("xmp", "feed_finger", ["VDD", FEED[key]], "VBP") for key in FEED_ORDER],
    ("dummy", "feed_finger", None, None),
]

# LANES, bottom to top: under the NMOS row, over it, under the PMOS row and over it
LOW = ["SREP", "VBNZ", "VBQ", "VLOB", "VBT", "EAD", "VG", "VBN", "DREF", "PDI", "PDBI", "PD", "VDD"]
NMOS_DRAINS = ["PDR", "PD", "SNM", "PDBI", "VDD", "PDI", "VBN", "VBQ", "VBT", "VLOB", "RBOT", "SUD",
               "VCN", "VBP", "XR", "DREF", "VG", "EAD", "SREP", "DQ", "VREF", "RTOP", "TAIL", "TAILF"]
PMOS_GATES = ["PD", "PDBI", "PDI", "XR", "DREF", "VBP"]
HIGH = ["SPM", "PDBI", "VSS", "PDI", "TAILF", "SUD", "RTOP", "VBP", "VG", "TAIL", "EAD",
        "VBN", "VLOB", "VBQ", "VBT", "VREF", "IREF", "DREF"]

# TRUNKS: Metal4 from a net's lowest lane to its highest, at these x
TRUNKS = {"PD": 8.5, "PDI": 9.5, "PDBI": 10.5, "SUD": 12.0, "XR": 20.0, "DREF": 25.0, "EAD": 27.0,
          "VBN": 30.0, "VG": 33.0, "VBP": 45.0, "SREP": 78.0, "VLOB": 81.0, "VBQ": 83.0, "VBT": 85.0,
          "VREF": 95.0, "RTOP": 97.0, "TAIL": 99.0, "TAILF": 101.0}


class Band:
    """Metal3 lanes, one a net, each drawn as long as the points that touch it."""

    def __init__(self, bottom, nets):
        self.lanes = {net: (bottom + i * PITCH, bottom + i * PITCH + LANE) for i, net in enumerate(nets)}
        self.bottom = bottom
        self.top = bottom + (len(nets) - 1) * PITCH + LANE
        self.reach = {}

    def __getitem__(self, net):
        return self.lanes[net]

    def __contains__(self, net):
        return net in self.lanes

    def centre(self, net):
        return sum(self.lanes[net]) / 2

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        for net, (low, high) in self.reach.items():
            y0, y1 = self.lanes[net]
            box(cell, METAL3, low - 0.3, y0, high + 0.3, y1)


def via3_at(cell, x, y):
    box(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def turned(cell, device, quarter_turns, x, y):
    """Place device turned, the lower left corner of its outline at (x, y).

    Returns the map of the device's own points into the cell, and the outline."""
    angle = quarter_turns * math.pi / 2
    cos, sin = round(math.cos(angle)), round(math.sin(angle))

    def rotate(px, py):
        return cos * px - sin * py, sin * px + cos * py

    corners = [rotate(px, py) for px in (device.x0, device.x1) for py in (device.y0, device.y1)]
    low_x, low_y = min(c[0] for c in corners), min(c[1] for c in corners)
    high_x, high_y = max(c[0] for c in corners), max(c[1] for c in corners)
    origin = (x - low_x, y - low_y)
    cell.add(gdstk.Reference(device.cell, origin, rotation=angle))

    def at(px, py):
        rx, ry = rotate(px, py)
        return snap(origin[0] + rx), snap(origin[1] + ry)

    return at, (x, y, x + high_x - low_x, y + high_y - low_y)


def heads(device, at):
    """Centres of a resistor's two contact heads in the cell."""
    pads = device.boxes(METAL1)
    return [at((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in pads]


def draw_bias(library):
    cells = {name: Device(f"bias_{name}", kind, w=w, l=l, ng=str(ng))
             for name, (kind, w, l, ng) in MOS.items()}
    link = Device("bias_link", "rppd", w="2u", l="1u", b="0")
    zero = Device("bias_zero", "rppd", w="1u", l="34u", b="0")
    source = Device("bias_source", "rppd", w="1u", l="40u", b="0")
    tail = Device("bias_tail", "rhigh", w="0.5u", l="3.3u", b="0")
    upper = Device("bias_upper", "rppd", w="0.5u", l="10u", b="6")
    lower = Device("bias_lower", "rppd", w="0.5u", l="10u", b="17")
    decoupling = Device("bias_decoupling", "cmim", w="36.5u", l="36.5u")
    tail_cap = Device("bias_tail_cap", "cmim", w="26u", l="26u")
    reference_cap = Device("bias_reference_cap", "cmim", w="18u", l="18u")
    upper_cap = Device("bias_upper_cap", "cmim", w="37.1u", l="37.1u")
    lower_cap = Device("bias_lower_cap", "cmim", w="23u", l="23u")
    for device in (*cells.values(), link, zero, source, tail, upper, lower, decoupling, tail_cap,
                   reference_cap, upper_cap, lower_cap):
        library.add(device.cell)
    cell = library.new_cell("khamix_bias")

    def height(device):
        return max(a[3] for a in device.active)

    # ROWS AND BANDS, bottom to top
    nmos_top = max(height(cells[entry[1]]) for entry in NMOS_ROW if entry)
    pmos_top = max(height(cells[entry[1]]) for entry in PMOS_ROW if entry)
    low = Band(-1.3 - (len(LOW) - 1) * PITCH - LANE, LOW)
    substrate_tie = (nmos_top + 0.8, nmos_top + 1.3)
    nmos_drains = Band(substrate_tie[1] + 0.8, NMOS_DRAINS)
    pmos_gates = Band(nmos_drains.top + 0.8, PMOS_GATES)
    pmos_y = pmos_gates.top + 1.3
    well_tie = (pmos_y + pmos_top + 0.8, pmos_y + pmos_top + 1.3)
    high = Band(well_tie[1] + 0.8, HIGH)
    bands = [low, nmos_drains, pmos_gates, high]

    def lay_row(entries, y, rail, below, above, tie):
        """Gates down to the band below, columns up to the band above or to the rail's tie."""
        x = 0.0
        gaps = []
        for entry in entries:
            if entry is None:
                gaps.append(x - GAP + GROUP_GAP / 2)
                x += GROUP_GAP - GAP
                continue
            _, kind, columns, gate = entry
            device = cells[kind]
            place(cell, device, x, y)
            top = y + height(device)
            centres = column_centres(device, x)
            if columns is None:
                # dummy, gate bar tied to its first column
                finger = x + (device.fingers[0][0] + device.fingers[0][2]) / 2
                metal = gate_strap(cell, device, x, y, left=finger - 0.25 - centres[0] + 0.08)
                box(cell, METAL1, centres[0] - 0.08, metal[1], centres[0] + 0.08, y + 0.1)
                columns = [rail] * len(centres)
            else:
                metal = gate_strap(cell, device, x, y)
                middle = (metal[0] + metal[2]) / 2
                drop(cell, middle, (metal[1] + metal[3]) / 2, below[gate])
                below.touch(gate, middle)
            for centre, net in zip(centres, columns):
                if net == rail:
                    box(cell, METAL1, centre - 0.08, top - 0.1, centre + 0.08, tie[0] + 0.1)
                else:
                    box(cell, METAL1, centre - 0.105, top - 0.45, centre + 0.105, top)
                    drop(cell, centre, top - 0.2, above[net])
                    above.touch(net, centre)
            x += max(a[2] for a in device.active) + GAP
        return x - GAP, gaps

    nmos_end, _ = lay_row(NMOS_ROW, 0.0, "VSS", low, nmos_drains, substrate_tie)
    pmos_end, pmos_gaps = lay_row(PMOS_ROW, pmos_y, "VDD", pmos_gates, high, well_tie)

    # WELL, its tie and the VDD trunk from the first group gap
    box(cell, NWELL, -1.0, pmos_y - 0.9, pmos_end + 1.0, well_tie[1] + 0.4)
    box(cell, PSD, -0.18, pmos_y - 0.3, pmos_end + 0.18, pmos_y + pmos_top + 0.3)    # pSD.b across the gaps
    tap(cell, -0.5, well_tie[0], pmos_end + 0.5, well_tie[1], substrate=False)
    supply_x = pmos_gaps[0]
    stack(cell, METAL1, METAL5, supply_x - 0.5, well_tie[0], supply_x + 0.5, well_tie[1])
    box(cell, METAL4, supply_x - 0.2, low["VDD"][0], supply_x + 0.2, well_tie[1])
    for band in (low, nmos_drains):
        via3_at(cell, supply_x, band.centre("VDD"))
        band.touch("VDD", supply_x)

    # DIVIDER AND TAIL RESISTORS, right of the NMOS row under the feed
    # Turned heads up to the NMOS drain lanes; a head left at the bottom rises beside its body.
    floor = nmos_drains.bottom - 0.6
    at, outline = turned(cell, lower, 2, nmos_end + 2.5, floor - (lower.y1 - lower.y0))
    for (x, y), net in zip(heads(lower, at), ["VREF", "RBOT"]):
        drop(cell, x, y, nmos_drains[net])
        nmos_drains.touch(net, x)
    x = outline[2] + 1.2
    for device, (bottom_net, top_net) in ((upper, ("RTOP", "VREF")), (tail, ("TAIL", "TAILF"))):
        at, outline = turned(cell, device, 2, x, floor - (device.y1 - device.y0))
        (x_low, y_low), (x_high, y_high) = sorted(heads(device, at), key=lambda point: point[1])
        drop(cell, x_high, y_high, nmos_drains[top_net])
        nmos_drains.touch(top_net, x_high)
        side = outline[2] + 0.5
        box(cell, METAL1, x_low - 0.23, y_low - 0.13, side + 0.15, y_low + 0.13)
        drop(cell, side, y_low, nmos_drains[bottom_net])
        nmos_drains.touch(bottom_net, side)
        x = side + 1.2
    right = x

    # ZERO AND SWITCH REPLICA RESISTORS, end to end under the gate lanes
    body_top = low.bottom - 1.2
    x = 0.0
    for device, nets in ((zero, ("VBNZ", "VBN")), (source, ("VSS", "SREP"))):
        at, outline = turned(cell, device, 1, x, body_top - (device.x1 - device.x0))
        for (head_x, head_y), net in zip(sorted(heads(device, at)), nets):
            if net == "VSS":
                ground_head = (head_x, head_y)
            else:
                drop(cell, head_x, head_y, low[net])
                low.touch(net, head_x)
        x = outline[2] + 1.2
    resistor_bottom = body_top - 1.4

    # TRUNKS
    for net, x in TRUNKS.items():
        levels = [band for band in bands if net in band]
        for band in levels:
            via3_at(cell, x, band.centre(net))
            band.touch(net, x)
        box(cell, METAL4, x - 0.2, min(band[net][0] for band in levels), x + 0.2,
            max(band[net][1] for band in levels))

    # SUBSTRATE RING
    # The NMOS tie runs into the ring, because a tie that meets VSS only through the
    # substrate is an open for the sign-off.
    bottom_zone = (resistor_bottom - 3.4, resistor_bottom - 1.0)
    top_zone = (high.top + 1.0, high.top + 3.4)
    x0, y0, x1, y1 = -2.5, bottom_zone[0] - 0.8, right + 1.0, top_zone[1] + 0.8
    tap(cell, x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y0)
    tap(cell, x0 - RING_WIDTH, y1, x1 + RING_WIDTH, y1 + RING_WIDTH)
    tap(cell, x0 - RING_WIDTH, y0, x0, y1, margin=0.3)
    tap(cell, x1, y0, x1 + RING_WIDTH, y1, margin=0.3)
    tap(cell, x0, substrate_tie[0], nmos_end + 0.5, substrate_tie[1])
    box(cell, METAL1, ground_head[0] - 0.15, y0 - 0.1, ground_head[0] + 0.15, ground_head[1] + 0.13)
    stack(cell, METAL1, METAL3, x0 - RING_WIDTH, high["VSS"][0] - 0.3, x0, high["VSS"][1] + 0.3)
    high.touch("VSS", x0 - RING_WIDTH / 2)

    # CAPACITORS outside the ring
    # Each top plate is tabbed across the ring to a landing, whose riser drops to the lane.
    def capacitors(row, edge_y, facing, zone, band):
        x = x0 - RING_WIDTH
        for device, net, plate_net, tab in row:
            plate = device.boxes(TOPMETAL1)[0]
            origin_x = x - device.x0
            origin_y = edge_y - (device.y1 if facing > 0 else device.y0)
            place(cell, device, origin_x, origin_y)
            tab_x = origin_x + tab
            landing = (tab_x - 1.2, zone[0], tab_x + 1.2, zone[1])
            stack(cell, METAL4, TOPMETAL1, *landing)
            if facing > 0:
                box(cell, TOPMETAL1, landing[0], origin_y + plate[3] - 1.0, landing[2], zone[1])
            else:
                box(cell, TOPMETAL1, landing[0], zone[0], landing[2], origin_y + plate[1] + 1.0)
            lane = band[net]
            box(cell, METAL4, tab_x - 0.2, min(zone[0], lane[0]), tab_x + 0.2, max(zone[1], lane[1]))
            via3_at(cell, tab_x, band.centre(net))
            band.touch(net, tab_x)

            plate_edge = edge_y - 0.5 * facing
            if plate_net == "VSS":
                ring = (y0 - RING_WIDTH, y0) if facing > 0 else (y1, y1 + RING_WIDTH)
                strap_x = tab_x + 4.0
                box(cell, METAL5, strap_x - 1.5, min(plate_edge, ring[0]), strap_x + 1.5,
                    max(plate_edge, ring[1]))
                stack(cell, METAL1, METAL5, strap_x - 1.5, ring[0], strap_x + 1.5, ring[1])
            else:
                # VDD plate down to the stack on the well tie
                box(cell, METAL5, supply_x - 1.0, well_tie[0], supply_x + 1.0, plate_edge)
            x = origin_x + device.x1 + CAPACITOR_GAP

    # device, top plate, bottom plate, tab from the plate's left edge, clear of the trunks
    capacitors([(decoupling, "VBNZ", "VSS", 4.0), (decoupling, "VBQ", "VSS", 22.0),
                (decoupling, "VLOB", "VSS", 9.5)], y0 - RING_WIDTH - 1.0, 1, bottom_zone, low)
    capacitors([(upper_cap, "VREF", "VDD", 19.5), (lower_cap, "VREF", "VSS", 10.0),
                (reference_cap, "IREF", "VSS", 9.0), (tail_cap, "VBT", "VSS", 6.0)],
               y1 + RING_WIDTH + 1.0, -1, top_zone, high)

    # REFERENCE LINK in the top zone, beside the IREF landing
    at, _ = turned(cell, link, 1, high.reach["IREF"][0] - 4.2, top_zone[0])
    for (x, y), net in zip(sorted(heads(link, at)), ("DREF", "IREF")):
        drop(cell, x, y, high[net])
        high.touch(net, x)

    for band in bands:
        band.draw(cell)

    # PORTS
    for net in ("PD", "PDBI", "VBN", "VBQ", "VBT", "VLOB", "VREF"):
        label(cell, METAL4, net, TRUNKS[net], nmos_drains.centre(net))
    label(cell, METAL3, "IREF", high.reach["IREF"][1], high.centre("IREF"))
    label(cell, METAL1, "VDD", supply_x, sum(well_tie) / 2)
    label(cell, METAL1, "VSS", x0 - RING_WIDTH / 2, (y0 + y1) / 2)
    return cell


if __name__ == "__main__":
    main({"khamix_bias": draw_bias})
