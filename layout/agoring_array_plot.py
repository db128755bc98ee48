# ==============================================================================
# agoring_array_plot.py        Renders the array GDS to a PNG
# ==============================================================================
import os

import klayout.db as db
import klayout.lay as lay

GDS     = "build/gds/agoring_array.gds"
PNG     = "doc/plots/agoring_array_layout.png"
LAYERS  = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH   = 560

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# labels and pin shapes clutter a picture this small
for layer in view.each_layer():
    if layer.source_datatype in (5, 16):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

bounds = view.active_cellview().cell.dbbox()
height = int(WIDTH * bounds.height() / bounds.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, bounds.enlarged(0.3, 0.3), False)
print("%s  %d x %d px, %d bytes" % (PNG, WIDTH, height, os.path.getsize(PNG)))
