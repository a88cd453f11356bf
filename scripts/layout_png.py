#!/usr/bin/env python3
"""Picture of a drawn block for the design note, with KLayout's Python: layout_png.py GDS PNG [WIDTH]."""
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top, with their colours
LAYERS = [
    ((31, 0), 0x4a6b2a, "NWell"),
    ((1, 0), 0x2e8b57, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((128, 0), 0xb05080, "PolyRes"),
    ((8, 0), 0x4060d0, "Metal1"),
    ((10, 0), 0x909090, "Metal2"),
    ((30, 0), 0xc08030, "Metal3"),
    ((50, 0), 0x30a0a0, "Metal4"),
    ((67, 0), 0x9060c0, "Metal5"),
    ((36, 0), 0xe0c060, "MIM"),
    ((126, 0), 0xe8e0b0, "TopMetal1"),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (1, 5, 36) else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, int(width), height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
