"""Draw a GDS as a small PNG for the documentation (KLayout's layout view, the kit's layer colours).

usage: python3 layout/plot.py IN.gds OUT.png [WIDTH_PX]
The run needs the klayout module ($PYTHON_EXE has it). The PNG is a picture of the drawn cell, not
a check of it.
"""
import os
import sys

import klayout.lay as klay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=900):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    view = klay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(view.active_cellview_index).cell.dbbox().enlarged(2.0, 2.0)
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    return width, height


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    w, h = plot(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 900)
    print(f"{argv[2]}: {w} x {h} px")


if __name__ == "__main__":
    main(sys.argv)
