# ------------------------------------------------------------------------------
# layout_png.py -- picture of a layout for the documents
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd width=PIXELS] [-rd margin=MICRONS]
# The kit's layer properties give the colours; the picture is drawn from the
# GDS alone and names no run.

import os

import pya

width_px = int(globals().get("width", 1400))
margin_um = float(globals().get("margin", 5))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(margin_um, margin_um)
height_px = int(width_px * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width_px, height_px)
print(f"layout_png: {png} {width_px}x{height_px}")
