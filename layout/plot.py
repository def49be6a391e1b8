# Layout picture for the documents
# Run with: klayout -zz -rd gds=build/layout/stage.gds -rd png=doc/stage_layout.png -r layout/plot.py

import os

import pya

gds = globals().get("gds", "build/layout/stage.gds")
png = globals().get("png", "doc/stage_layout.png")

# load the layout with the kit's layer colours
print(f"plotting {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()

# hide the implants and wells, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 95) or (layer.source_layer, layer.source_datatype) == (64, 20):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 220)
print(f"wrote {png}")
