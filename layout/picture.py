#!/usr/bin/env python3
"""Column layout picture"""
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "column.gds"
PICTURE = ROOT / "doc" / "column_layout.png"

# GDS layer, colour and stipple, drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, 0xC8C8C8, 1),
    ("diff", 65, 20, 0x2CA02C, 0),
    ("tap", 65, 44, 0x98DF8A, 0),
    ("poly", 66, 20, 0xD62728, 0),
    ("licon", 66, 44, 0x000000, 0),
    ("li1", 67, 20, 0x9467BD, 5),
    ("met1", 68, 20, 0x1F77B4, 5),
    ("via1", 68, 44, 0x000000, 0),
    ("met2", 69, 20, 0xFF7F0E, 9),
    ("via2", 69, 44, 0x000000, 0),
    ("met3", 70, 20, 0x17BECF, 9),
]
HEIGHT = 1400


def main():
    if not GDS.exists():
        print(f"picture: no {GDS.relative_to(ROOT)}; run make layout first", file=sys.stderr)
        return 1

    # load the layout flat, with no layers of its own
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), False)
    view.clear_layers()
    view.max_hier()

    # add the layers that show the drawing
    for name, layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    # size the picture to the column's aspect ratio
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = max(1, round(HEIGHT * box.width() / box.height()))
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), width, HEIGHT)
    print(f"wrote {PICTURE.relative_to(ROOT)}, {width} by {HEIGHT} pixels, {PICTURE.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
