import argparse

import pya

# LAYER STYLES
# layer: (name, colour, KLayout dither pattern). Contacts, vias, implants and markers are
# left out, because at the zoom of a whole block they only turn the picture grey.
STYLES = {
    (31, 0): ("NWell", "#7f7f7f", 1),
    (1, 0): ("Activ", "#20a020", 2),
    (5, 0): ("GatPoly", "#d02020", 0),
    (128, 0): ("PolyRes", "#802000", 9),
    (8, 0): ("Metal1", "#2060ff", 5),
    (10, 0): ("Metal2", "#a040e0", 8),
    (30, 0): ("Metal3", "#ff8000", 4),
    (50, 0): ("Metal4", "#00a0a0", 7),
    (67, 0): ("Metal5", "#b09000", 11),
    (36, 0): ("MIM", "#006040", 1),
    (126, 0): ("TopMetal1", "#805030", 5),
}


def render(gds, cell_name, out, width):
    view = pya.LayoutView()
    for key, value in (("grid-visible", "false"), ("background-color", "#ffffff"),
                       ("text-visible", "true"), ("text-color", "#000000"),
                       ("text-font", "0"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)

    index = view.load_layout(gds, False)
    view.cellview(index).set_cell_name(cell_name)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (number, datatype), (name, colour, pattern) in STYLES.items():
        for kind in (datatype, 25):
            node = pya.LayerPropertiesNode()
            node.source = f"{number}/{kind}@{index + 1}"
            node.name = name
            node.fill_color = node.frame_color = int(colour[1:], 16)
            node.dither_pattern = pattern
            node.width = 2 if (number, datatype) == (36, 0) else 1
            view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, linewidth=1, oversampling=1,
                                 resolution=0.5, target=box, monochrome=False)


def main():
    parser = argparse.ArgumentParser(description="PNG of one drawn cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.cell, arguments.png, arguments.width)


if __name__ == "__main__":
    main()
