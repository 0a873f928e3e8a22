import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA1, Device, box,
                         column_centres, column_tap, gate_down, gate_strap, label, main, place,
                         stack, tap, via2_at)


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


if __name__ == "__main__":
    main({"khamix_quad": draw_quad})
