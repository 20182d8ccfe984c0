# ----------------------------------------------------------------------
# plot.py  small picture of the drawn core for the docs
# ----------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 740

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Devices read better without their implant and marker layers.
hidden = ("nsdm", "psdm", "npc", "hvtp", "lvtn", "areaid", "cap2m", "pad", "boundary")
for layer in view.each_layer():
    if any(word in layer.source_name.lower() or word in layer.name.lower() for word in hidden):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
