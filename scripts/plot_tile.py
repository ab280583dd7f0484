"""Generates doc/plots/tile.png from build/layout/sacram_tile.gds (run `make layout` first)."""
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [
    # layer, datatype, fill colour, dither pattern
    (64, 20, 0x9fc5e8, 1),
    (65, 20, 0x38a838, 2),
    (65, 44, 0x2b7a2b, 2),
    (66, 20, 0xd03030, 0),
    (67, 20, 0x9060c0, 3),
    (68, 20, 0x3060e0, 5),
    (69, 20, 0xe0a020, 9),
]


def main(source="build/layout/sacram_tile.gds", target="doc/plots/tile.png"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for number, datatype, colour, pattern in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    if layout.top_cell() is None:
        sys.exit(f"{source} holds no top cell")
    view.save_image_with_options(target, 600, 1200, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:])
