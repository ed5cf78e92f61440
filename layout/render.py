"""Render a GDS to a PNG with the kit's layer colours.

Run from the project's root as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -zz -rd gds=GDS -rd png=PNG -rd width=PIXELS -r layout/render.py
"""

import os

import pya

LAYERS = os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (klayout -rd)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
pixels = int(width)  # noqa: F821 (klayout -rd)
view.save_image_with_options(png, pixels, round(pixels * box.height() / box.width()),  # noqa: F821
                             0, 0, 0, box.enlarged(1, 1), False)
print(f"{png}: {pixels} px wide")  # noqa: F821
