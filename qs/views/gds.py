"""GDS view: every cell of the list from its generator, and the abutment array.

`python3 -m qs.views.gds` writes build/gds/<cell>.gds and build/gds/<cell>_array.gds.
Written without time stamps, so two builds are byte-identical.
"""
import importlib
import sys

import klayout.db as db

from qs import draw, paths
from qs.cells import NAMES
from qs.cells.slice import SliceCell
from qs.rules import SLICE_H


def generate(cell):
    """(layout, SliceCell) of one cell, drawn from its module's SPEC."""
    spec = importlib.import_module(f"qs.cells.{cell}").SPEC
    ly = draw.new_layout()
    sc = SliceCell(spec)
    sc.build(ly)
    return ly, sc


def write(layout, path):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), opt)
    return path


def array(layout, cell, width, cols=3):
    """Rows as a placer makes them: as drawn, mirrored about X (VDD meets VDD),
    then flipped about Y (VSS meets VSS); `cols` cells abut in each row."""
    top = layout.create_cell(f"{cell}_array")
    ci = layout.cell(cell).cell_index()
    W, H = int(round(width / draw.DBU)), int(round(SLICE_H / draw.DBU))
    for c in range(cols):
        x = c * W
        top.insert(db.CellInstArray(ci, db.Trans(db.Trans.R0, x, 0)))
        top.insert(db.CellInstArray(ci, db.Trans(db.Trans.M0, x, 2 * H)))
        top.insert(db.CellInstArray(ci, db.Trans(db.Trans.M90, x + W, 2 * H)))
    return top


MIXED = "qs_mixed_array"


def mixed_array(cells=NAMES):
    """Every cell of the list abutting every other, in the three row kinds of
    `array` (as drawn, mirrored about X, flipped about Y), the order reversed
    in the flipped row so each cell meets a different neighbour."""
    ly = draw.new_layout()
    widths = {}
    for c in cells:
        spec = importlib.import_module(f"qs.cells.{c}").SPEC
        sc = SliceCell(spec)
        sc.build(ly)
        widths[c] = sc.width
    top = ly.create_cell(MIXED)
    H = int(round(SLICE_H / draw.DBU))
    for trans, y, order in ((db.Trans.R0, 0, cells), (db.Trans.M0, 2 * H, cells),
                            (db.Trans.M90, 2 * H, cells[::-1])):
        x = 0
        for c in order:
            W = int(round(widths[c] / draw.DBU))
            top.insert(db.CellInstArray(ly.cell(c).cell_index(),
                                        db.Trans(trans, x + (W if trans == db.Trans.M90 else 0), y)))
            x += W
    return write(ly, paths.build("gds") / f"{MIXED}.gds")


def build(cell):
    ly, sc = generate(cell)
    out = paths.build("gds")
    write(ly, out / f"{cell}.gds")
    array(ly, cell, sc.width)
    write(ly, out / f"{cell}_array.gds")
    return out / f"{cell}.gds", sc


def main(argv):
    for cell in argv or NAMES:
        path, sc = build(cell)
        print(f"{path}  {sc.width:.2f} x {SLICE_H:.2f} um")
    if not argv:
        print(mixed_array())


if __name__ == "__main__":
    main(sys.argv[1:])
