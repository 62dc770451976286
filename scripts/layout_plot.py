"""Picture of the drawn array from its GDS: the whole array on its side, and its bottom end enlarged below it."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1000)
parser.add_argument("--detail", default="-1,-6.5,15,29", help="x1,y1,x2,y2 in um of the part shown enlarged")
parser.add_argument("--zoom", type=float, default=3.0)
args = parser.parse_args()

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(properties):
    sys.exit(f"no layer properties at {properties}")

layout = db.Layout()
layout.read(args.gds)
if not layout.has_cell(args.cell):
    sys.exit(f"{args.gds} has no cell {args.cell}")
top = layout.cell(args.cell)

# whole array turned right, so that its bottom end is on the left, and that end enlarged below it
x1, y1, x2, y2 = (float(part) for part in args.detail.split(","))
detail = layout.cell(layout.clip(top.cell_index(), db.DBox(x1, y1, x2, y2)))
picture = layout.create_cell("picture")
whole = top.dbbox()
picture.insert(db.DCellInstArray(top.cell_index(), db.DCplxTrans(1, 270, False, -whole.bottom, whole.right)))
gap = 4.0
picture.insert(db.DCellInstArray(detail.cell_index(), db.DCplxTrans(args.zoom, 270, False, -args.zoom * y1, args.zoom * x1 - gap)))

with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "picture.gds")
    layout.write(path)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    view.active_cellview().cell_name = "picture"
    view.load_layer_props(properties)
    view.max_hier()

    # Markers, implants and the cut layers only blur a picture this small, so they are left out.
    # The upper layers are drawn as outlines, so that the devices and rails under them show.
    filled = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}
    outlined = {(50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in filled | outlined
        layer.dither_pattern = 0 if source in filled else 1
        layer.width = 1 if source in filled else 2

    box = layout.cell(picture.cell_index()).dbbox()
    view.zoom_box(box.enlarged(1, 1))
    height = round(args.width * (box.height() + 2) / (box.width() + 2))
    view.save_image(args.png, args.width, height)
