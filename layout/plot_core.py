"""Pictures of the drawn core for doc/: the assembled core and its sense amplifier.

Reads build/layout/inval_core.gds and sense_amp.gds, written by layout/core.tcl, and
draws them with the kit's KLayout layer colours. Run from the project's root, after the
layout, with a Python that has the klayout module:
    $PYTHON_EXE layout/plot_core.py
Writes doc/inval_core.png and doc/sense_amp.png (layout, not a simulation).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
PICTURES = [
    ("inval_core", "inval_core: the replica column (16 cells,\nsources on vssa), its detector,\n"
     "one data column's periphery between\nvss shields (Metal2 lines, TopMetal1 strips)", 720, 1000),
    ("sense_amp", "sense_amp: the pair mirrored about\nthe centre line, dummies outside", 700, 900),
]


def picture(cell, title, width, height):
    gds = os.path.join("build/layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run layout/core.tcl in Magic first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, os.path.join(TECH, "sg13g2.lyt"), True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(box.left, box.top + 0.08 * box.height() / 2)
    note.fmt = f"{title}\nlayout/core.tcl ({cell}.gds): {box.width():.1f} x {box.height():.1f} um"
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.14 * box.height()))
    out = os.path.join("doc", cell + ".png")
    view.save_image(out, width, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    for args in PICTURES:
        picture(*args)
