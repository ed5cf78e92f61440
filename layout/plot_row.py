"""Render build/gds/cell_row.gds to doc/cell_row.png with the kit's layer colours.

Run from the project's root as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_row.py
"""

import os

import pya

LAYERS = os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp"
view = pya.LayoutView()
view.load_layout("build/gds/cell_row.gds", True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
width = 2400
height = round(width * box.height() / box.width()) + 20
view.save_image_with_options("doc/cell_row.png", width, height, 0, 0, 0, box.enlarged(1, 1), False)
print(f"doc/cell_row.png: {width} x {height} px")
