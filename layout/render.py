"""Renders a GDS cell to a PNG with KLayout's own layer colours, headless."""

import argparse

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (67, 20): "li1",
         (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4", (89, 44): "mim top plate",
         (86, 20): "poly resistor implant"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="cusp_core")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.add_missing_layers()
    for node in list(view.each_layer()):
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    view.save_image(args.png, args.width, int(args.width * box.height() / box.width()))


if __name__ == "__main__":
    main()
