# Slice layout plot
#
# Generates doc/slice_layout.png from build/layout/slice.gds with KLayout:
#   klayout -zz -r layout/plot.py -rd gds=build/layout/slice.gds -rd png=doc/slice_layout.png

import pya

# Layers shown, with the PDK's colours; the MIM plates are drawn as outlines
# because they would hide the devices under them
SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "89/44", "68/5", "69/5"}
OUTLINED = {"89/44"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")

print("plot: layers")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = f"{properties.source_layer}/{properties.source_datatype}"
    properties.visible = key in SHOWN
    if key in OUTLINED:
        properties.dither_pattern = 1
        properties.width = 2
    view.set_layer_properties(layer, properties)
    layer.next()

print(f"plot: writing {png}")
view.zoom_fit()
view.save_image(png, 800, 870)
