#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_png.py  picture of a built GDS for the documents
# ------------------------------------------------------------------
"""Draw a GDS's top cell, flattened, with one colour a layer.

Usage: layout_png.py LAYOUT.gds OUT.png [WIDTH_PX]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype and fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0xb0b0b0),   # nwell
    ((65, 20), 0x3fbf3f),   # diffusion
    ((66, 20), 0xd03030),   # poly
    ((67, 20), 0x9b59d0),   # local interconnect
    ((68, 20), 0x3a7bd5),   # metal 1
    ((69, 20), 0xd08a30),   # metal 2
    ((70, 20), 0x30b0b0),   # metal 3
    ((89, 44), 0x808000),   # MIM
    ((71, 20), 0xd03090),   # metal 4
]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"layout_png: {source} has no top cell")

    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer == 64 else 1
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv)
