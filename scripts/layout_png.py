# ------------------------------------------------------------------------------
# layout_png.py -- picture of the drawn core for the documents
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
# The kit's layer properties give the colours; the picture is drawn from the
# GDS alone and names no run.

import os

import pya

WIDTH_PX = 1400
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

box = view.active_cellview().cell.dbbox().enlarged(5, 5)
height_px = int(WIDTH_PX * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
print(f"layout_png: {png} {WIDTH_PX}x{height_px}")
