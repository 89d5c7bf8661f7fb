#!/usr/bin/env python3
"""Render the drawn core to a small PNG for the README, with the kit's layer colours.

usage: render_png.py LAYOUT.gds OUT.png
Generator of doc/img/mixer_core_layout.png (make layout-png).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"render_png.py: {gds} is missing; run make layout first", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"render_png.py: the kit's layer properties {properties} are missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(png, 900, 700, 0, 0, 0, db.DBox(), False)
    print(f"render_png.py: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
