#!/usr/bin/env python3
# ==============================================================================
# plot.py  Picture of a GDS in the kit's layer colours
# ==============================================================================
# Run as: python3 layout/plot.py LAYOUT.gds PICTURE.png, with the klayout module and PDK_ROOT.
# The picture carries a 10 um grid and a scale bar in um. doc/plots.py imports draw().

import os
import sys

import klayout.lay as lay

SIZE = 900


def draw(layout, picture, size=SIZE):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-micron", "10")
    view.load_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, size, size)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
