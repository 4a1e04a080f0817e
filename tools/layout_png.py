"""Render a GDS's top cell to a PNG with the kit's layer colours: layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# Only the top cell's labels: the generators label every terminal of their devices
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.8")
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()

# Implant and marker layers would hide the devices; the resistor bodies stay
hidden = {"prBoundary", "Substrate", "HeatRes", "EXTBlock", "nSD", "pSD", "SalBlock", "ThickGateOx"}
node = view.begin_layers()
while not node.at_end():
    name = node.current().name.split(".")[0]
    if name in hidden or node.current().source.split("@")[0].endswith(("/4", "/21", "/22")):
        node.current().visible = False
    elif name == "PolyRes":
        node.current().visible = True
    node.next()

box = top.dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
height = max(1, round(width * (box.height() + 2) / (box.width() + 2)))
view.save_image(png, width, height)
