"""usage: layout_png.py GDS LYP PNG"""

import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit(__doc__)
gds, properties, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# capacitor plates as outlines, boundary and marker layers hidden
for layer in view.each_layer():
    if layer.source_layer in (36, 67, 126, 129):
        layer.dither_pattern = 1
    if layer.source_layer in (235, 189):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 420)
