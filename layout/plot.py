"""Layout picture from a GDS"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers of the kit, back to front: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9a9a9a),  # nwell
    (65, 20, 0x2e9e3e),  # diffusion
    (65, 44, 0x7fbf7f),  # tap
    (66, 20, 0xd03030),  # poly
    (67, 20, 0xa050d0),  # local interconnect
    (68, 20, 0x3070e0),  # metal 1
    (69, 20, 0xe0a020),  # metal 2
    (70, 20, 0x20b0b0),  # metal 3
]


def main(gds, png, width=1600):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    print(f"plot: {top.name} from {gds}")

    # Show only the drawn layers, each filled with its colour
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    # Scale the picture to the cell's aspect ratio
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height}, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
