# Render one drawn cell to a small PNG with the kit's layer colours.
# klayout -zz -r layout/render.py -rd gds=build/layout/CELL.gds -rd png=doc/layout_CELL.png
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

box = view.active_cellview().cell.dbbox()
height = max(1, int(WIDTH * box.height() / box.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box.enlarged(box.width() / 50, box.height() / 50), False)
