"""Core layout picture

Generates doc/core_layout.png from the core's GDS with the kit's layer colours:

    $PYTHON_EXE scripts/plot_layout.py build/layout/core.gds doc/core_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 900

# Layers drawn, by GDS number: wells, active, poly, resistor body, metals 1 to 5, MIM, TopMetal1
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(gds, png):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Load the layout with the kit's colours
    print(f"plot_layout: reading {gds}")
    view.load_layout(gds, True)
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()

    # Show the main layers only
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png} ({Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
