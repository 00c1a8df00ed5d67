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

    # the longer side gets the full size; the margin below holds the scale bar
    outline = view.active_cellview().cell.dbbox()
    margin = 0.08 * max(outline.width(), outline.height())
    outline = outline.enlarged(margin / 2, margin)
    view.zoom_box(outline)
    scale = size / max(outline.width(), outline.height())
    view.save_image(picture, max(300, round(outline.width() * scale)), max(300, round(outline.height() * scale)))


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
