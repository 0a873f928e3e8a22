import os
import re
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
GRID = 1e-3     # um, the drawing's database unit


class LayoutError(ValueError):
    pass


def default_itf():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


# KIT SHEET AND CONTACT RESISTANCE

def read_itf(path):
    text = Path(path).read_text()
    poly = re.search(r"^\s*CONDUCTOR\s+GatPoly\s*\{([^}]*)\}", text, re.MULTILINE)
    contact = re.search(r"^\s*VIA\s+\S+\s*\{([^}]*FROM\s*=\s*GatPoly\b[^}]*)\}", text, re.MULTILINE)
    if poly is None or contact is None:
        raise LayoutError(f"{path}: no GatPoly conductor or GatPoly contact")
    sheet = re.search(r"\bRPSQ\s*=\s*([0-9.eE+-]+)", poly.group(1))
    per_cut = re.search(r"\bRPV\s*=\s*([0-9.eE+-]+)", contact.group(1))
    if sheet is None or per_cut is None:
        raise LayoutError(f"{path}: GatPoly has no RPSQ or its contact no RPV")
    return float(sheet.group(1)), float(per_cut.group(1))


# GEOMETRY

def rectangles(polygons):
    found = set()
    for polygon in polygons:
        points = polygon.points if hasattr(polygon, "points") else polygon
        xs = sorted({round(x / GRID) for x, _ in points})
        ys = sorted({round(y / GRID) for _, y in points})
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise LayoutError(f"a gate or contact shape is no rectangle: {points.tolist()}")
        found.add((xs[0], ys[0], xs[1], ys[1]))
    return sorted(found)


def layer_rectangles(cell, layer, depth=None):
    return rectangles(cell.get_polygons(layer=layer[0], datatype=layer[1], depth=depth))


def overlap(low_a, high_a, low_b, high_b):
    return min(high_a, high_b) - max(low_a, low_b)


def gates(poly, active):
    """Each poly finger over active, turned so that its channel width runs along y."""
    found = []
    for p in poly:
        for a in active:
            if p[0] >= a[0] and p[2] <= a[2] and p[1] < a[1] and p[3] > a[3]:
                found.append(("y", p, a))
            elif p[1] >= a[1] and p[3] <= a[3] and p[0] < a[0] and p[2] > a[2]:
                found.append(("x", p, a))
    best = {}
    for axis, p, a in found:
        width = a[3] - a[1] if axis == "y" else a[2] - a[0]
        if p not in best or width > best[p][0]:
            best[p] = (width, axis, a)
    return [(axis, p, a) for p, (_, axis, a) in sorted(best.items())]


def turn(box, axis):
    return box if axis == "y" else (box[1], box[0], box[3], box[2])


def finger_ends(axis, finger, active, poly, contacts):
    """Access length in um and contact cuts at the low and the high end of one finger."""
    f, a = turn(finger, axis), turn(active, axis)
    column = (f[0], f[2])
    poly = [turn(p, axis) for p in poly]
    contacts = [turn(c, axis) for c in contacts]
    ends = []
    for low_side in (True, False):
        stub = (f[0], f[1], f[2], a[1]) if low_side else (f[0], a[3], f[2], f[3])
        straps = [p for p in poly if p != f and overlap(p[0], p[2], *column) > 0 and overlap(p[1], p[3], stub[1], stub[3]) >= 0
                  and (p[3] <= a[1] if low_side else p[1] >= a[3])]
        region = [stub] + straps
        cuts = [c for c in contacts
                if any(c[0] >= r[0] and c[2] <= r[2] and c[1] >= r[1] and c[3] <= r[3] for r in region)]
        own = [c for c in cuts if overlap(c[0], c[2], *column) > 0]
        if cuts and not own:
            raise LayoutError(f"finger at {finger} is fed along its strap, which is not modelled")
        if not own:
            ends.append(None)
            continue
        if straps:
            edge = max(p[3] for p in straps) if low_side else min(p[1] for p in straps)
            access = (a[1] - edge) if low_side else (edge - a[3])
        else:
            nearest = max(c[3] for c in own) if low_side else min(c[1] for c in own)
            access = (a[1] - nearest) if low_side else (nearest - a[3])
        ends.append((max(access, 0) * GRID, len(own)))
    return ends


# DEVICES OF THE DRAWING

def device_cells(library):
    found = {}
    for cell in library.cells:
        if cell.references:
            continue
        poly = layer_rectangles(cell, GATPOLY)
        active = layer_rectangles(cell, ACTIV)
        if gates(poly, active):
            found[cell.name] = cell
    return found


def instances(cell, devices, chain=()):
    for reference in cell.references:
        if reference.repetition.size > 1:
            raise LayoutError(f"{cell.name}: arrayed reference of {reference.cell.name} is not handled")
        if reference.cell.name in devices:
            yield chain + (reference,)
        else:
            yield from instances(reference.cell, devices, chain + (reference,))


def placed(chain):
    """The last cell of a chain of references, flattened into the top cell's coordinates."""
    inner = chain[-1].cell
    for depth, reference in enumerate(reversed(chain)):
        wrapper = gdstk.Cell(f"placed_{depth}")
        wrapper.add(gdstk.Reference(inner, reference.origin, reference.rotation,
                                    reference.magnification, reference.x_reflection))
        inner = wrapper
    return inner


def finger_resistance(width, length, ends, sheet, per_cut):
    fed = [end for end in ends if end is not None]
    if not fed:
        return None
    factor = 1 / 3 if len(fed) == 1 else 1 / 12
    feeds = [sheet * access / length + per_cut / cuts for access, cuts in fed]
    return sheet * width / length * factor + 1 / sum(1 / r for r in feeds)


def read_layout(gds, itf=None, top=None):
    sheet, per_cut = read_itf(itf or default_itf())
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if top is not None:
        tops = [cell for cell in tops if cell.name == top]
    if len(tops) != 1:
        raise LayoutError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    top_cell = tops[0]
    devices = device_cells(library)
    poly = layer_rectangles(top_cell, GATPOLY)
    contacts = layer_rectangles(top_cell, CONT)
    rows = []
    counted = 0
    for chain in instances(top_cell, devices):
        cell = placed(chain)
        fingers = gates(layer_rectangles(cell, GATPOLY), layer_rectangles(cell, ACTIV))
        implant = layer_rectangles(cell, PSD)
        counted += len(fingers)
        shapes = []
        for axis, finger, active in fingers:
            width = (active[3] - active[1] if axis == "y" else active[2] - active[0]) * GRID
            length = (finger[2] - finger[0] if axis == "y" else finger[3] - finger[1]) * GRID
            ends = finger_ends(axis, finger, active, poly, contacts)
            pmos = any(overlap(i[0], i[2], finger[0], finger[2]) > 0 and overlap(i[1], i[3], finger[1], finger[3]) > 0
                       for i in implant)
            shapes.append((width, length, ends, pmos))
        kinds = {(round(w, 3), round(l, 3), tuple(e), p) for w, l, e, p in shapes}
        if len(kinds) != 1:
            raise LayoutError(f"{chain[-1].cell.name}: fingers of one device differ: {sorted(kinds)}")
        width, length, ends, pmos = kinds.pop()
        per_finger = finger_resistance(width, length, ends, sheet, per_cut)
        rows.append({
            "cell": chain[-1].cell.name,
            "path": "/".join(r.cell.name for r in chain),
            "type": "pmos" if pmos else "nmos",
            "width": width, "length": length, "fingers": len(shapes), "ends": ends,
            "finger_ohm": per_finger,
            "device_ohm": None if per_finger is None else per_finger / len(shapes),
        })
    everywhere = gates(poly, layer_rectangles(top_cell, ACTIV))
    if len(everywhere) != counted:
        raise LayoutError(f"{len(everywhere)} gates in the drawing, {counted} inside device cells")
    if not rows:
        raise LayoutError(f"{gds}: no transistor found")
    return rows, (sheet, per_cut)


def per_cell(rows):
    """One row a device cell, its placements counted; placements that differ fail."""
    cells = {}
    for row in rows:
        key = row["cell"]
        same = {k: v for k, v in row.items() if k != "path"}
        if key in cells:
            if cells[key]["row"] != same:
                raise LayoutError(f"placements of {key} differ")
            cells[key]["count"] += 1
        else:
            cells[key] = {"row": same, "count": 1}
    return [dict(entry["row"], placements=entry["count"]) for entry in cells.values()]


def finger_table(rows):
    """Gate resistance of one finger by (type, finger width, length), for the netlist's devices.

    Fingers of one size that no gate contact feeds are left out, and sizes whose fed
    fingers carry different resistances fail, because the netlist cannot tell them apart."""
    table = {}
    for row in rows:
        if row["finger_ohm"] is None:
            continue
        key = (row["type"], round(row["width"], 3), round(row["length"], 3))
        if key in table and abs(table[key] - row["finger_ohm"]) > 1e-6 * table[key]:
            raise LayoutError(f"fingers of {key} carry {table[key]:.3f} and {row['finger_ohm']:.3f} ohm")
        table[key] = row["finger_ohm"]
    return table


def describe(ends):
    fed = [end for end in ends if end is not None]
    where = {0: "none", 1: "one end", 2: "both ends"}[len(fed)]
    cuts = "/".join(str(count) for _, count in fed) or "-"
    access = "/".join(f"{length:.2f}" for length, _ in fed) or "-"
    return where, cuts, access


def report(rows, sheet, per_cut):
    lines = [f"GatPoly {sheet:g} ohm/sq, contact on GatPoly {per_cut:g} ohm a cut",
             f"{'cell':<18} {'placed':>6} {'type':>5} {'W um':>6} {'L um':>5} {'ng':>4} "
             f"{'fed at':>9} {'cuts':>5} {'access um':>9} {'finger ohm':>10} {'device ohm':>10}"]
    for row in per_cell(rows):
        fed, cuts, access = describe(row["ends"])
        finger = "-" if row["finger_ohm"] is None else f"{row['finger_ohm']:.1f}"
        device = "-" if row["device_ohm"] is None else f"{row['device_ohm']:.2f}"
        lines.append(f"{row['cell']:<18} {row['placements']:>6} {row['type']:>5} {row['width']:>6.2f} "
                     f"{row['length']:>5.2f} {row['fingers']:>4} {fed:>9} {cuts:>5} {access:>9} "
                     f"{finger:>10} {device:>10}")
    return lines


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: gate_resistance.py LAYOUT.gds [KIT.itf]")
    try:
        rows, (sheet, per_cut) = read_layout(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    except (OSError, RuntimeError, LayoutError) as error:
        sys.exit(f"gate_resistance: {error}")
    print("\n".join(report(rows, sheet, per_cut)))


if __name__ == "__main__":
    main()
