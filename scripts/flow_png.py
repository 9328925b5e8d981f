# ------------------------------------------------------------------------------
# flow_png.py -- small picture of the routed control logic
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/flow_png.py -rd gds=IN.gds -rd png=OUT.png
# The picture is kept small for the documents, so it is drawn 600 pixels wide
# with the kit's layer colours.

import os

import pya

WIDTH_PX = 600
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

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height_px = int(WIDTH_PX * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
print(f"flow_png: {png} {WIDTH_PX}x{height_px}")
