"""Renders a GDS to a small PNG with the kit's layer colours (KLayout, no window).

layout_png.py GDS PNG WIDTH HEIGHT [X1 Y1 X2 Y2]: the whole layout, or the window given in um."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (5, 9):
        sys.exit("usage: layout_png.py GDS PNG WIDTH HEIGHT [X1 Y1 X2 Y2]")
    gds, png = argv[1], argv[2]
    width, height = int(argv[3]), int(argv[4])
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no layout {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    for key, value in (("text-visible", "false"), ("grid-visible", "false"), ("background-color", "#ffffff")):
        view.set_config(key, value)
    if len(argv) == 9:
        view.zoom_box(db.DBox(*(float(v) for v in argv[5:9])))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"layout_png.py: {png} was not written")


if __name__ == "__main__":
    main(sys.argv)
