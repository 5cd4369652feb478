#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py   PNG of the drawn tap array
# ----------------------------------------------------------------------------
"""Draw build/gds/tap_array.gds with the kit's layer colours.

    $PYTHON_EXE tools/layout_plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
MARKERS = {40, 51, 52, 63}          # Substrate, HeatTrans, HeatRes, TEXT


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/tap_array.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/img/tap_array_layout.png"
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make gds first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    view.max_hier()

    # The PCells' marker layers carry device names: hidden, so that only the
    # port labels remain
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer in MARKERS:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    # margin for the labels at the side edges
    cell = view.cellview(0).cell
    view.zoom_box(cell.dbbox().enlarged(14.0, 4.0))

    # The cell is tall and narrow, so the picture is too.
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 480, 1240)
    print(f"wrote {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
