import math
import sys
from pathlib import Path

import gdstk

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL2, METAL3, NWELL, PSD, VIA1, Device, box, column_centres,
                         column_tap, cuts, drop, gate_strap, label, main, place, tap)


def active_span(device):
    return max(a[2] for a in device.active), max(a[3] for a in device.active)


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
            metal = gate_strap(cell, device, x, above=True)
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


if __name__ == "__main__":
    main({"khamix_load": draw_load})
