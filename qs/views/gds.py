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


if __name__ == "__main__":
    main(sys.argv[1:])
