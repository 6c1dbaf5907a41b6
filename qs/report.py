"""The README's cell table: the memory-effect bench's summary of each cell at typ.

Area comes from the GDS boundary (area() below, which the bench stores in its
summary), energies, NED, NSD, memory effect and delays from the bench's stored
result (build/memory/<cell>_typ.json, qs.signoff.memory). A cell without one
gets a "not measured" row, which tests/test_report.py refuses.

`python3 -m qs.report` rewrites the table between the README markers;
tests/test_report.py requires the committed README to carry the same figures.
"""
import re

import klayout.db as db

from qs import paths
from qs.cells import CELLS, GATES
from qs.rules import LAYERS

BEGIN, END = "<!-- cell-table -->", "<!-- /cell-table -->"


def area(cell):
    ly = db.Layout()
    ly.read(str(paths.BUILD / "gds" / f"{cell}.gds"))
    b = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["prBoundary.drawing"]))).bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


NOT_MEASURED = "not measured"
HEADER = ["| cell | form | W x H (um) | area (um2) | E/cycle from VDD, mean [min..max] (fJ) "
          "| E CLK pin (fJ) | NED | NSD | memory effect (mV) | CLK->Y / CLK->Y_N (ps) |",
          "|---|---|---|---|---|---|---|---|---|---|"]


def _n(x, spec):
    return "n/a" if x is None or x != x else format(x, spec)


def row(cell, corner="typ"):
    from qs.signoff import memory
    r = memory.load(cell, corner)
    if r is None:
        return f"| {cell} | {CELLS[cell]['form']} | {NOT_MEASURED} (no {corner} result of the memory bench) |"
    size = (f"{r['width_um']:.2f} x {r['height_um']:.2f}" if r["width_um"] is not None else "n/a")
    return (f"| {cell} | {r['form']} | {size} | {_n(r['area_um2'], '.1f')} "
            f"| {r['E_mean_fJ']:.1f} [{r['E_min_fJ']:.1f}..{r['E_max_fJ']:.1f}] | {r['Eclk_mean_fJ']:.2f} "
            f"| {r['ned']:.4f} | {r['nsd']:.4f} | {_n(r['memory_effect_mV'], '.0f')} "
            f"| {_n(r['delay_Y_ps'], '.0f')} / {_n(r['delay_YN_ps'], '.0f')} |")


def table():
    return "\n".join(HEADER + [row(c) for c in GATES])


def readme_table(text):
    m = re.search(re.escape(BEGIN) + r"\n(.*?)\n" + re.escape(END), text, re.S)
    return m.group(1) if m else None


def main():
    p = paths.ROOT / "README.md"
    text = p.read_text()
    new = f"{BEGIN}\n{table()}\n{END}"
    text = re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), lambda _: new, text, flags=re.S)
    p.write_text(text)
    print(table())


if __name__ == "__main__":
    main()
