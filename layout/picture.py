# -----------------------------------------------------------------------------
# picture.py : plan view of the drawn macro for the datasheet
# -----------------------------------------------------------------------------
# Run as klayout -zz -r layout/picture.py after make layout.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "busnip.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown, with the rest hidden so that the plan stays legible
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    shown = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.visible = shown
    layer.dither_pattern = 1 if (layer.source_layer, layer.source_datatype) in {(126, 0), (134, 0), (36, 0)} else layer.dither_pattern
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 840)
print(f"wrote {PNG}")
