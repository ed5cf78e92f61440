"""Render the routed sequencer (build/flow, from make flow) to doc/sequencer.png.

Run from the project's root as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/plot.py
"""

import os

import pya

GDS = "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
LAYERS = os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp"
OUT = "doc/sequencer.png"

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
width = 700
height = round(width * box.height() / box.width())
view.save_image_with_options(OUT, width, height, 0, 0, 0, box.enlarged(1, 1), False)
print(f"{OUT}: {width} x {height} px")
