import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern
STYLE = [
    ((31, 0), 0xc8e6c8, 1),
    ((1, 0), 0x2e8b57, 0),
    ((44, 0), 0xb0b0b0, 2),
    ((5, 0), 0xd03030, 0),
    ((8, 0), 0x3050c0, 2),
    ((10, 0), 0x8060d0, 2),
    ((30, 0), 0x40a0a0, 2),
    ((50, 0), 0xc08040, 2),
    ((67, 0), 0x909020, 3),
    ((126, 0), 0xe0a020, 3),
    ((134, 0), 0xe04080, 0),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
