"""Picture of a drawn cell from its GDS, in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=700)
parser.add_argument("--region", help="x1,y1,x2,y2 in um; the whole cell by default")
args = parser.parse_args()

layout = db.Layout()
layout.read(args.gds)
if not layout.has_cell(args.cell):
    sys.exit(f"{args.gds} has no cell {args.cell}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(args.gds, True)
view.active_cellview().cell_name = args.cell
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(properties):
    sys.exit(f"no layer properties at {properties}")
view.load_layer_props(properties)
view.max_hier()

# The marker and implant layers hide the devices, so only wells, diffusion, poly and metals are shown.
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = layout.cell(args.cell).dbbox()
if args.region:
    x1, y1, x2, y2 = (float(part) for part in args.region.split(","))
    box = db.DBox(x1, y1, x2, y2)
view.zoom_box(box.enlarged(1, 1))
height = round(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
