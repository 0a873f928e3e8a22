import os
import sys

# KIT PCELL LIBRARY
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library


def make(cell_name, device, path, params):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        sys.exit(f"no PCell {device} in SG13_dev")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        sys.exit(f"{device} has no parameter {sorted(unknown)}")

    pcell = layout.create_cell(device, "SG13_dev", params)
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    for index in [c.cell_index() for c in layout.each_cell() if c.name != cell_name]:
        layout.delete_cell(index)
    if top.bbox().empty():
        sys.exit(f"{cell_name}: the PCell drew nothing")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py CELL DEVICE OUT.gds key=value ...")
    cell_name, device, path = sys.argv[1:4]
    params = dict(arg.split("=", 1) for arg in sys.argv[4:])
    make(cell_name, device, path, params)
