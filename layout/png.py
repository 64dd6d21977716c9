# Generates doc/fcore_layout.png from the GDS that make layout writes.
# Run as: klayout -zz -r layout/png.py -rd gds=build/layout/fcore.gds -rd png=doc/fcore_layout.png
import os

import pya

gds = globals().get("gds", "build/layout/fcore.gds")
png = globals().get("png", "doc/fcore_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Only the drawing layers that show the floorplan; the implants and markers hide it
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 18)}
for entry in view.each_layer():
    entry.visible = (entry.source_layer, entry.source_datatype) in shown

box = view.cellview(0).layout().top_cell().dbbox()
width = 1000
view.save_image(png, width, round(width * box.height() / box.width()))
