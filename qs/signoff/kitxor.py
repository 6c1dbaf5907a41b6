"""Our cells must not be kit cells in disguise: XOR of Activ, GatPoly and Metal1
against every cell of the kit's sg13g2_stdcell.gds (both flattened).

Two alignments are tried: as drawn (origins on each other) and with the
lower-left corners of the three layers' bounding boxes on each other, so a
copied cell that was moved still shows up.
"""
import sys
from functools import lru_cache

import klayout.db as db

from qs import paths
from qs.cells import NAMES

LAYERS = [(1, 0), (5, 0), (8, 0)]   # Activ, GatPoly, Metal1


def shapes(ly, cell):
    """The cell's layers as flat merged regions (dbu scaled to 1 nm)."""
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell}")
    scale = db.ICplxTrans(ly.dbu / 0.001)
    return [db.Region(c.begin_shapes_rec(ly.layer(*l))).transformed(scale).merged()
            for l in LAYERS]


def lower_left(regs):
    bb = db.Box()
    for r in regs:
        bb += r.bbox()
    return bb.p1 if not bb.empty() else db.Point(0, 0)


@lru_cache(maxsize=1)
def kit_cells():
    ly = db.Layout()
    ly.read(str(paths.STDCELL_GDS))
    return {c.name: shapes(ly, c.name) for c in ly.each_cell()}


def same(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def equal_kit_cells(gds_path, cell):
    """Names of kit cells whose Activ, GatPoly and Metal1 all XOR to nothing."""
    ly = db.Layout()
    ly.read(str(gds_path))
    ours = shapes(ly, cell)
    d = lower_left(ours)
    ours_ll = [r.moved(-d.x, -d.y) for r in ours]
    found = []
    for name, kit in kit_cells().items():
        k = lower_left(kit)
        kit_ll = [r.moved(-k.x, -k.y) for r in kit]
        if same(ours, kit) or same(ours_ll, kit_ll):
            found.append(name)
    return found


def main(argv):
    bad = 0
    for cell in argv or NAMES:
        eq = equal_kit_cells(paths.BUILD / "gds" / f"{cell}.gds", cell)
        print(f"{cell}: {'equal to ' + ', '.join(eq) if eq else 'no kit cell equal'}")
        bad += bool(eq)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
