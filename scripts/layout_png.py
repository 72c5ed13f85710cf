"""Renders a cell's GDS to a PNG.

Usage: $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers, drawn from the bottom up. The capacitor and the metal above the
# devices are left hollow so that the devices under them stay visible.
LAYERS = [
    ("nwell", 64, 20, "#c8c8ff", 1),
    ("diff", 65, 20, "#2e9b2e", 9),
    ("tap", 65, 44, "#7fbf3f", 9),
    ("poly", 66, 20, "#d42020", 5),
    ("li1", 67, 20, "#9e6bd6", 13),
    ("met1", 68, 20, "#2868d8", 7),
    ("met2", 69, 20, "#d88a1c", 8),
    ("via", 68, 44, "#101010", 0),
    ("via2", 69, 44, "#101010", 0),
    ("met3", 70, 20, "#20a0a0", 1),
    ("capm", 89, 44, "#c03090", 1),
    ("met4", 71, 20, "#606060", 1),
    ("met1 label", 68, 5, "#2868d8", 1),
    ("met2 label", 69, 5, "#d88a1c", 1),
]


def render(gds, png, width):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
        properties.width = 2 if pattern == 1 else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Square pixels at the cell's own aspect ratio.
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(box), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
