#!/usr/bin/env python3
# ==============================================================================
# layout_plot.py    PNG of a GDS top cell, drawn with KLayout
# ==============================================================================
"""Usage: layout_plot.py LAYOUT.gds OUT.png [WIDTH_PX]"""

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn, bottom to top (GDS layer, datatype, colour)
# ------------------------------------------------------------------------------
LAYERS = [
    (64, 20, 0x9a9a50),   # nwell
    (65, 20, 0x30a030),   # diffusion
    (66, 20, 0xd03030),   # poly
    (67, 20, 0x8080ff),   # li
    (68, 20, 0x4060ff),   # metal1
    (69, 20, 0xc060c0),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (89, 44, 0xe0a020),   # MIM top plate
    (71, 20, 0x80c040),   # metal4
    (72, 20, 0xc0c0c0),   # metal5
]


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
