"""The kit's WDDL pair: the reference the memory-effect bench measures our cells against.

Wave dynamic differential logic (WDDL) built from the kit's own standard
cells, each rail an ordinary positive gate, both rails precharged to 0 by
their inputs (which return to 0 while CLK is low: the bench's drive):

    wddl_and2 : Y = A & B                 (sg13g2_and2_1)
                Y_N = A_N | B_N           (sg13g2_or2_1)
    wddl_xor2 : Y = A & B_N | A_N & B     (2 x sg13g2_and2_1 + sg13g2_or2_1)
                Y_N = A & B | A_N & B_N   (2 x sg13g2_and2_1 + sg13g2_or2_1)

Each kit cell is copied out of the kit GDS and extracted with Magic
(qs.signoff.pex) under build/wddl/ at run time; nothing of the kit is kept
in the project. A small composed subcircuit with our cells' pins
(A A_N B B_N CLK Y Y_N VDD VSS, CLK unconnected) instantiates the extracted
cells, so the bench drives it exactly as it drives ours. The wires between
the cells of wddl_xor2 carry no parasitics (cells abutted); the cells'
own extracted capacitances are kept.

Area: the sum of the kit cells' LEF SIZE (the cells as placed, no routing).
"""
import re
from pathlib import Path

from qs import paths
from qs.signoff import spice

PINS = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]

# name -> description with the cell list's keys (benches read it like CELLS[cell]),
# plus `parts`: (instance, kit cell, {kit pin: net}).
GATES = {
    "wddl_and2": dict(
        family="wddl", form="wddl", counterpart="qs_and2_sabl_1",
        inputs=[("A", "A_N"), ("B", "B_N")], clock="CLK",
        outputs=("Y", "Y_N"), fn="A and B", inner=(),
        parts=[("XT", "sg13g2_and2_1", dict(A="A", B="B", X="Y")),
               ("XF", "sg13g2_or2_1", dict(A="A_N", B="B_N", X="Y_N"))],
    ),
    "wddl_xor2": dict(
        family="wddl", form="wddl", counterpart="qs_xor2_sabl_1",
        inputs=[("A", "A_N"), ("B", "B_N")], clock="CLK",
        outputs=("Y", "Y_N"), fn="A != B", inner=(),
        parts=[("XT1", "sg13g2_and2_1", dict(A="A", B="B_N", X="t1")),
               ("XT2", "sg13g2_and2_1", dict(A="A_N", B="B", X="t2")),
               ("XT", "sg13g2_or2_1", dict(A="t1", B="t2", X="Y")),
               ("XF1", "sg13g2_and2_1", dict(A="A", B="B", X="f1")),
               ("XF2", "sg13g2_and2_1", dict(A="A_N", B="B_N", X="f2")),
               ("XF", "sg13g2_or2_1", dict(A="f1", B="f2", X="Y_N"))],
    ),
}
NAMES = list(GATES)
KIT_CELLS = sorted({p[1] for g in GATES.values() for p in g["parts"]})


def folder():
    return paths.build("wddl")


def extract_kit_cell(cell, out_dir=None):
    """Copy one kit cell out of the kit GDS (under build/ only) and extract it."""
    import klayout.db as db

    from qs.signoff import pex
    out_dir = Path(out_dir or folder())
    src = db.Layout()
    src.read(str(paths.STDCELL_GDS))
    if src.cell(cell) is None:
        raise ValueError(f"no {cell} in {paths.STDCELL_GDS}")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(cell).copy_tree(src.cell(cell))
    gds = out_dir / f"{cell}.gds"
    ly.write(str(gds))
    return pex.extract(gds, cell, out_dir)


def netlist(gate, out_dir=None, extract=True):
    """The composed subcircuit of `gate` (extracting the kit cells it uses unless present)."""
    g = GATES[gate]
    out_dir = Path(out_dir or folder())
    nets = {}
    for kc in sorted({p[1] for p in g["parts"]}):
        path = out_dir / f"{kc}.spice"
        if extract or not path.is_file():
            path = extract_kit_cell(kc, out_dir)
        nets[kc] = path
    lines = [f"* {gate}: WDDL from the kit's extracted {', '.join(sorted(nets))}",
             *[f".include {p.resolve()}" for p in nets.values()],
             f".subckt {gate} {' '.join(PINS)}"]
    for inst, kc, conn in g["parts"]:
        lines.append(spice.instance(inst, kc, nets[kc], dict(conn, VDD="VDD", VSS="VSS")))
    lines += [".ends", ""]
    out = out_dir / f"{gate}.spice"
    out.write_text("\n".join(lines))
    return out


def lef_size(cell, lef=None):
    """(width, height) in um of a kit cell from the kit LEF's SIZE."""
    lef = Path(lef or paths.STDCELL / "lef" / "sg13g2_stdcell.lef")
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                  lef.read_text(), re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {cell} in {lef}")
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    return float(s.group(1)), float(s.group(2))


def area(gate):
    """Sum of the kit cells' LEF areas (um2)."""
    return sum(w * h for w, h in (lef_size(p[1]) for p in GATES[gate]["parts"]))
