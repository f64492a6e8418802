# ============================================================================
# picture.py  PNG of a drawn block in the kit's layer colours
# ============================================================================

import os
import pya

WIDTH = 600
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

# the cell and a 4 % margin, height in proportion
cell_box = view.active_cellview().cell.dbbox()
extent = cell_box.enlarged(0.04 * cell_box.width(), 0.04 * cell_box.width())
view.zoom_box(extent)
height = max(1, round(WIDTH * extent.height() / extent.width()))
view.save_image(output, WIDTH, height)
