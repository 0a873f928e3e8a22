import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL2, METAL5, PSD, Device, box, label, main, mirrored, place,
                         stack, tap)

GAP = 1.0               # um between the two bodies, across the centre line
RING_SPACE = 0.8        # um from the resistor implant to the tie ring
RING_WIDTH = 0.5
PAD_HEIGHT = 1.6        # um of RF pad over each top head


def draw_term(library):
    resistor = Device("term_resistor", "rppd", w="10u", l="1.5u", b="0")
    library.add(resistor.cell)
    cell = library.new_cell("khamix_term")
    body = resistor.boxes((128, 0))[0]
    heads = sorted(resistor.boxes(METAL1), key=lambda b: b[1])
    low_head, high_head = heads[0], heads[-1]
    implants = resistor.boxes(PSD)
    implant = (min(b[0] for b in implants), min(b[1] for b in implants),
               max(b[2] for b in implants), max(b[3] for b in implants))

    def reach(x):
        """Distance from the centre line of the device's own x, on either side."""
        return GAP / 2 + body[2] - x

    # RESISTORS, RFP left and RFN right, mirror images about x = 0
    # No dummies: each body sees the mirror image of the other's surroundings, and at 10 um
    # wide their edges move the value by well under a percent.
    place(cell, resistor, -GAP / 2 - body[2])
    cell.add(mirrored(resistor.cell, GAP / 2 + body[2]))

    # substrate ring
    side = reach(implant[0]) + RING_SPACE
    pad = (high_head[1], high_head[3] + PAD_HEIGHT)
    ring = (-side, implant[1] - RING_SPACE, side, pad[1] + RING_SPACE)
    edge = (ring[0] - RING_WIDTH, ring[1] - RING_WIDTH, ring[2] + RING_WIDTH, ring[3] + RING_WIDTH)
    tap(cell, edge[0], edge[1], edge[2], ring[1])
    tap(cell, edge[0], ring[3], edge[2], edge[3])
    tap(cell, edge[0], ring[1], ring[0], ring[3], margin=0.3)
    tap(cell, ring[2], ring[1], edge[2], ring[3], margin=0.3)

    # RF PADS over the top heads, as wide as the heads so that every contact takes its share,
    # up to Metal5 and out over the ring to the cell's edge
    vias = (implant[3] + 0.1, pad[1])
    for sign in (-1, 1):
        x0, x1 = sorted((sign * reach(high_head[0]), sign * reach(high_head[2])))
        box(cell, METAL1, x0, pad[0], x1, pad[1])
        stack(cell, METAL1, METAL5, x0, vias[0], x1, vias[1])
        box(cell, METAL5, min(x0, sign * edge[2]), vias[0], max(x1, sign * edge[2]), vias[1])

    # VSS PLATE joining both bottom heads across the centre line and down to the ring
    # The differential current crosses the centre here, so the midpoint stays a ground of its
    # own whatever VSS wiring meets the cell.
    box(cell, METAL1, -reach(low_head[0]), edge[1], reach(low_head[0]), low_head[3])
    stack(cell, METAL1, METAL2, edge[0], edge[1], edge[2], implant[1] - 0.1)

    # PORTS
    y = (vias[0] + vias[1]) / 2
    label(cell, METAL5, "RFP", -reach(body[2] / 2), y)
    label(cell, METAL5, "RFN", reach(body[2] / 2), y)
    label(cell, METAL2, "VSS", 0, (edge[1] + ring[1]) / 2)
    return cell


if __name__ == "__main__":
    main({"khamix_term": draw_term})
