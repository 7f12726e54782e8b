# Layout picture of a drawn block
# Generates a PNG, such as doc/sa_core_layout.png from build/gds/sa_core.gds; run with a Python that has klayout.

import argparse

import klayout.db as db
import klayout.lay as lay

# Drawn layers with their colours, bottom first
STYLE = [
    ((64, 20), "#8fbc8f", 2), ((65, 20), "#2e8b57", 3), ((65, 44), "#6b8e23", 3), ((66, 20), "#d62728", 5),
    ((66, 13), "#ff9896", 9), ((125, 44), "#17becf", 10), ((67, 20), "#9467bd", 7), ((68, 20), "#1f77b4", 6),
    ((69, 20), "#e377c2", 8), ((70, 20), "#bcbd22", 10), ((89, 44), "#ff7f0e", 9), ((71, 20), "#8c564b", 5),
    ((68, 16), "#000000", 1), ((69, 16), "#000000", 1), ((70, 16), "#000000", 1), ((71, 16), "#000000", 1),
]

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/gds/sa_core.gds")
parser.add_argument("--out", default="doc/sa_core_layout.png")
parser.add_argument("--width", type=int, default=260)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
options = parser.parse_args()

# Load the layout with one styled layer each
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
index = view.load_layout(options.gds, True)
view.max_hier()
for (layer, datatype), colour, pattern in STYLE:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)

# Frame the core and write the picture
box = db.DBox(*options.window) if options.window else view.cellview(index).cell.dbbox().enlarged(0.3, 0.3)
height = int(options.width * box.height() / box.width())
view.resize(options.width, height)
view.zoom_box(box)
view.save_image(options.out, options.width, height)
print(f"plot: wrote {options.out} ({options.width} x {height})")
