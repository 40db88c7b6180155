#!/usr/bin/env python3
"""Draw a small PNG of a GDS cell with the kit's layer colours."""
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

# Layers a reader needs to see the floorplan; diffusion and implants would
# only grey the picture at this size.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (66, 13), (64, 16), (65, 44), (66, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="biquad")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = int(args.pixels * box.height() / box.width())
    view.save_image(args.png, args.pixels, height)


if __name__ == "__main__":
    main()
