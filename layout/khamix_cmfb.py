import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, Device,
                         box, column_centres, drop, gate_down, gate_strap, label, main, place,
                         stack, strap_columns, tap, via2_at)


# CMFB SIZES
CMFB_INPUT_W = 0.5      # um, one OTA input device
CMFB_INPUT_L = 1.0      # um, sets the headroom of the OTA tail
CMFB_MIRROR_W = 1.28    # um, PMOS mirror at the load source density
CMFB_MIRROR_L = 0.2


def draw_cmfb(library, compensation=True):
    # A finger that is no multiple of 10 nm gets no contacts from the PCell, and KLayout does not complain.
    half = CMFB_INPUT_W / 2
    if round(half * 1000) % 10:
        sys.exit(f"cmfb input half width {half} um is off the 10 nm grid")
    pair = Device("cmfb_input", "nmos", w=f"{half:g}u", l=f"{CMFB_INPUT_L:g}u", ng="1")
    tail = Device("cmfb_tail", "nmos", w="2u", l="1u", ng="1")
    load = Device("cmfb_load", "pmos", w=f"{CMFB_MIRROR_W:g}u", l=f"{CMFB_MIRROR_L:g}u", ng="1")
    pullup = Device("cmfb_pullup", "pmos", w="1u", l="0.13u", ng="1")
    sense = Device("cmfb_sense", "rhigh", w="0.5u", l="34u", b="0")
    for device in (pair, tail, load, pullup, sense):
        library.add(device.cell)
    cell = library.new_cell("khamix_cmfb")

    below = {"SENSE": (-1.7, -1.3), "VREF": (-2.4, -2.0), "VBT": (-3.1, -2.7)}
    # PDBI is 0.5 um tall, so the lone pad under its via meets the Metal2 area rule (M2.d).
    above = {"TAIL": (1.0, 1.4), "MIRROR": (3.6, 4.0), "VCMP": (4.4, 4.8), "PDBI": (5.57, 6.07)}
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

    # POWER-DOWN PULL-UP right of the mirror, source inside, drain on VCMP
    # The well grows on both sides alike, so the mirror halves keep equal well edges.
    pullup_x = stub + 1.2
    place(cell, pullup, pullup_x, row)
    source, drain = column_centres(pullup, pullup_x)
    box(cell, METAL1, source - 0.08, row + 0.2, source + 0.08, well_tie[0] + 0.1)
    box(cell, METAL1, drain - 0.105, row - 0.02, drain + 0.105, row + 0.5)
    drop(cell, drain, row + 0.155, above["VCMP"])
    touch("VCMP", drain)
    gate = stub + 0.65
    finger = pullup_x + (pullup.fingers[0][0] + pullup.fingers[0][2]) / 2
    metal = gate_strap(cell, pullup, pullup_x, row, left=finger - gate - 0.05)
    drop(cell, gate, (metal[1] + metal[3]) / 2, above["PDBI"])
    touch("PDBI", gate)
    well = pullup_x + max(a[2] for a in pullup.active) + 0.6
    box(cell, NWELL, -well, row - 0.9, well, well_tie[1] + 0.3)
    tap(cell, -well + 0.4, well_tie[0], well - 0.4, well_tie[1], substrate=False)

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
    label(cell, METAL3, "PDBI", reach["PDBI"][0], sum(above["PDBI"]) / 2)
    return cell


if __name__ == "__main__":
    main({"khamix_cmfb": draw_cmfb})
