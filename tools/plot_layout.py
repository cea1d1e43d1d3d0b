#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py: PNG picture of a drawn cell
# ==============================================================================
"""Usage: plot_layout.py CELL_GDS OUT_PNG [WIDTH]

Runs under $PYTHON_EXE, which has the klayout module. The top cell is drawn
flat with the PDK's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implant, thick-oxide, boundary and marker layers hide the devices.
HIDDEN = {(75, 20), (93, 44), (94, 20), (235, 4)}
HIDDEN_LAYERS = {81}


def main(source, target, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        number, datatype = properties.source_layer, properties.source_datatype
        if (number, datatype) in HIDDEN or number in HIDDEN_LAYERS:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(width * box.height() / box.width()))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
