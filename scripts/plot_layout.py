"""Picture of a drawn cell from its GDS"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((1, 0), 0x20a020, 0x108010, 1),     # Activ
    ((5, 0), 0xd02020, 0xa01010, 1),     # GatPoly
    ((31, 0), 0xe0c060, 0xb09030, 5),    # NWell
    ((8, 0), 0x3050e0, 0x2040b0, 2),     # Metal1
    ((10, 0), 0x8050d0, 0x6030a0, 3),    # Metal2
    ((30, 0), 0x30b0b0, 0x208080, 4),    # Metal3
    ((50, 0), 0xd08030, 0xa06020, 5),    # Metal4
    ((67, 0), 0x808080, 0x505050, 6),    # Metal5
    ((36, 0), 0xe040a0, 0xb02070, 7),    # MIM
    ((126, 0), 0xf0a0a0, 0xc07070, 8),   # TopMetal1
    ((134, 0), 0xe0e040, 0xb0b010, 9),   # TopMetal2
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    print(f"plot_layout: {gds}, top cell {layout.top_cell().name}")

    # Draw the chosen layers only, lowest first
    view.clear_layers()
    for (layer, datatype), fill, frame, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
