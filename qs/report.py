"""The README's cell table: area from the GDS, energy per cycle from the memory-effect bench.

`python3 -m qs.report` rewrites the table between the README markers;
tests/test_report.py requires the committed README to carry the same figures.
"""
import json
import re

import klayout.db as db

from qs import paths
from qs.cells import CELLS, NAMES
from qs.rules import LAYERS

BEGIN, END = "<!-- cell-table -->", "<!-- /cell-table -->"


def area(cell):
    ly = db.Layout()
    ly.read(str(paths.BUILD / "gds" / f"{cell}.gds"))
    b = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["prBoundary.drawing"]))).bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


def energy(cell, corner="typ"):
    d = json.loads((paths.BUILD / "memory" / f"{cell}_{corner}.json").read_text())
    e = [r["E_fJ"] for r in d["rows"]]
    return sum(e) / len(e), min(e), max(e), d["ned"], d["memory_effect_mV"]


def table():
    rows = ["| cell | form | W x H (um) | area (um2) | E/cycle at 1.2 V, mean [min..max] (fJ) | NED | memory effect (mV) |",
            "|---|---|---|---|---|---|---|"]
    for c in NAMES:
        w, h = area(c)
        mean, lo, hi, ned, mem = energy(c)
        rows.append(f"| {c} | {CELLS[c]['form']} | {w:.2f} x {h:.2f} | {w * h:.1f} | "
                    f"{mean:.1f} [{lo:.1f}..{hi:.1f}] | {ned:.3f} | {mem:.0f} |")
    return "\n".join(rows)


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
