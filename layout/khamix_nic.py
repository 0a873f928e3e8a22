import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL3, METAL5, TOPMETAL1, Device, box, column_centres, column_tap,
                         drop, gate_down, gate_strap, label, main, place, stack, tap)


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


if __name__ == "__main__":
    main({"khamix_nic": draw_nic})
