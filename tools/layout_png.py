"""Render build/layout/tw_core.gds to doc/layout/tw_core.png, layers coloured."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tw_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout/tw_core.png"

# gds layer, datatype, colour, dither pattern; drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, 0xc8c8c8, 1),
    ("diff", 65, 20, 0x2e9e3e, 0),
    ("tap", 65, 44, 0x7a5c2e, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("li1", 67, 20, 0x8a4fd0, 5),
    ("met1", 68, 20, 0x2060e0, 5),
    ("via", 68, 44, 0x101010, 0),
    ("met2", 69, 20, 0xe0a020, 9),
    ("via2", 69, 44, 0x303030, 0),
    ("met3", 70, 20, 0x20b0b0, 9),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.8")
    view.set_config("text-color", "#000000")
    view.load_layout(GDS, False)
    view.max_hier()
    view.clear_layers()
    for name, layer, dtype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "70/5@1"
    labels.name = "labels"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    scale = 18  # pixels per um
    view.save_image_with_options(PNG, int(box.width() * scale), int(box.height() * scale),
                                 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
