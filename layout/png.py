#!/usr/bin/env python3
"""Picture of the drawn core: generates docs/core_layout.png from the GDS"""
import os
import sys

import klayout.lay as lay

from rules import CannotRun, load

WIDTH_PX = 800

# background, and the kit's layer colours
BACKGROUND = "#ffffff"
KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")


def progress(text):
    print("png: " + text, file=sys.stderr, flush=True)


def main(argv):
    if len(argv) != 3:
        print("usage: png.py LAYOUT.gds TOPCELL OUT.png", file=sys.stderr)
        return 2
    path, cell_name, out = argv
    try:
        layout, cell = load(path, cell_name)   # the layout must outlive its cell
        extent = cell.dbbox()
    except CannotRun as exc:
        progress(str(exc))
        return 2

    # open the layout at its top cell, every level shown
    view = lay.LayoutView()
    index = view.load_layout(path, True)
    view.cellview(index).cell_name = cell_name
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")

    # A missing or broken layer file only costs the colours, so the default ones are
    # kept with a warning rather than failing the picture.
    if not os.path.isfile(KIT_LAYERS):
        progress("warning: no %s, default colours used" % KIT_LAYERS)
    else:
        try:
            view.load_layer_props(KIT_LAYERS)
            progress("layer colours from %s" % KIT_LAYERS)
        except RuntimeError as exc:
            progress("warning: %s not loaded (%s), default colours used"
                     % (KIT_LAYERS, str(exc).strip()))
    view.add_missing_layers()
    view.max_hier()

    # size the picture to the cell's aspect ratio
    margin = 0.02 * max(extent.width(), extent.height())
    target = extent.enlarged(margin, margin)
    height = max(1, round(WIDTH_PX * target.height() / target.width()))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    view.save_image_with_options(out, WIDTH_PX, height, 0, 0, 0, target, False)
    progress("%s, cell %s (%.1f x %.1f um) -> %s, %d x %d px"
             % (path, cell_name, extent.width(), extent.height(), out, WIDTH_PX, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
