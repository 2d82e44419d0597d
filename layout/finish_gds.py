# ----------------------------------------------------------------------------
# finish_gds.py  resistor marker layers and layout picture
# ----------------------------------------------------------------------------
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("finish_gds.py: the klayout Python module is missing (set PYTHON_EXE)")

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
MARGIN_UM = 0.18


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    margin = int(round(MARGIN_UM / layout.dbu))
    touched = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.begin_shapes_rec(poly)).bbox().enlarged(margin, margin)
        cell.shapes(extblock).insert(body)
        if kind == "rhigh":
            cell.shapes(nsd).insert(body)
        touched += 1
    if not touched:
        sys.exit("finish_gds.py: no rppd or rhigh cells found")
    partial = target + ".partial.gds"
    try:
        layout.write(partial)
        os.replace(partial, target)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def picture(source, target):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(source, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1600, 400)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        picture(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3:
        finish(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: finish_gds.py MAGIC_GDS OUT_GDS | --png GDS PNG")
