import sys
from pathlib import Path

import gdstk

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1,
                         Device, box, column_centres, column_tap, drop, gate_strap, label, main,
                         mirrored, place, plate_tab, snap, stack, tap, via2_at)


def extent(device, layer=ACTIV):
    found = device.boxes(layer)
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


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


if __name__ == "__main__":
    main({"khamix_gm": draw_gm})
