# ============================================================================
# doc/column_layout.py  picture of the drawn column from its GDS
# ============================================================================
"""``$PYTHON_EXE doc/column_layout.py build/layout/column.gds doc/column_layout.png``

The whole column on the left, and on the right its lowest two pairs of
cells with the write driver, precharge, sense stage and latch, enlarged."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

HEIGHT_PX = 1000
DETAIL_TOP = 12.6  # periphery and pairs 0 and 1
ENLARGE = 2.2
GAP = 1.5

# layers shown: wells, diffusion, tap, poly, li1, met1, met2
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20)]


def compose(gds):
    """A layout holding the column and its enlarged lower part, flat."""
    source = db.Layout()
    source.read(gds)
    column = source.top_cell()
    detail_box = db.DBox(0.0, column.dbbox().bottom - 0.3, 5.0, DETAIL_TOP)
    picture = db.Layout()
    picture.dbu = source.dbu
    top = picture.create_cell("picture")
    window = db.Region(detail_box.to_itype(source.dbu))
    shift = column.dbbox().right + GAP - detail_box.left * ENLARGE
    detail = db.DCplxTrans(ENLARGE, 0, False, shift, -detail_box.bottom * ENLARGE + column.dbbox().bottom)
    for layer, datatype in SHOWN:
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.Region(column.begin_shapes_rec(index))
        target = picture.layer(layer, datatype)
        top.shapes(target).insert(shapes)
        enlarged = (shapes & window).transformed(detail.to_itrans(source.dbu))
        top.shapes(target).insert(enlarged)
    return picture


def render(gds, png):
    picture = compose(gds)
    with tempfile.TemporaryDirectory() as folder:
        flat = os.path.join(folder, "picture.gds")
        picture.write(flat)
        view = lay.LayoutView()
        view.load_layout(flat)
        layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
        if os.path.exists(layers):
            view.load_layer_props(layers)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        box = picture.top_cell().dbbox()
        width = int(HEIGHT_PX * box.width() / box.height()) + 20
        view.zoom_fit()
        view.save_image(png, width, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: column_layout.py COLUMN.gds OUT.png")
    if not os.path.exists(sys.argv[1]):
        sys.exit(f"column_layout: no file {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
