"""Render a drawn cell's GDS (the core, the detector, the comparator) to a small PNG for the docs
(KLayout's LayoutView, offline).

    $PYTHON_EXE scripts/plot_layout.py build/core/munco_core.gds build/core/munco_core.png

Layers and colours come from the kit's KLayout layer properties (sky130A.lyp); the picture
shows the whole cell flattened, at 800 x 800 pixels.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=800):
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
    print("wrote", png, os.path.getsize(png), "bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
