# ============================================================================
# doc/column_layout.py  picture of the drawn column from its GDS
# ============================================================================
"""``$PYTHON_EXE doc/column_layout.py build/layout/column.gds doc/column_layout.png``"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 360
HEIGHT_PX = 900

# layers shown: wells, diffusion, poly, li1, met1, met2
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20)]


def render(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()

    # hide everything but the drawing layers above
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: column_layout.py COLUMN.gds OUT.png")
    if not os.path.exists(sys.argv[1]):
        sys.exit(f"column_layout: no file {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
