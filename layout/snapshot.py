# ----------------------------------------------------------------------------
# snapshot.py  PNG of a drawn cell for the documents
# ----------------------------------------------------------------------------
# Run as klayout -zz -rd gds=FILE -rd png=FILE -r layout/snapshot.py
import os

import pya

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (33, 0), (128, 0),
         (8, 25), (10, 25), (67, 25)}

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 960, 600)
