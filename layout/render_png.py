"""Renders a GDS to a small PNG with the kit's layer colours: render_png.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 720, 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
