"""Switch-size sweep: the switched gates redrawn with every switch size, extracted, benched.

For each switched cell of the list (form sw1 or sw2) the sweep draws the same
generator description with other switch sizes (fingers a side x finger width),
checks each variant in the kit's DRC and LVS, extracts it with Magic and runs
the memory-effect bench (qs.signoff.memory, typ and slow) on it. The variants
are study layouts, not cells of the library: their CDL is the cell's
hand-written CDL with its switch lines replaced (qs.cells.sabl.switch_devices
names them), written under build/sweep/.

Sizes, from the smallest contacted finger (Cnt.a + 2 Cnt.c = 0.30 um) up:
  sw1: 1 x 0.30, 1 x 0.75, 2 x 0.75, 4 x 0.75, 6 x 0.75, 8 x 0.75, 12 x 0.75, 16 x 0.75 a side
  sw2: 1 x 0.30, 1 x 0.50, 1 x 0.75 a side
0.75 um is the widest finger whose gate contact still lands on track 14
beside the PMOS row (so the switch does not move the NWell edge). The single
switch's sweep must reach a stop: a memory effect of 5 mV or less at both
corners, or an energy overhead over the plain gate above +50 %
(tests/test_sweep.py checks it does).

Energy per cycle here is the energy from VDD plus the energy the CLK pin
draws (the switches load CLK); overhead = that sum over the plain gate's,
at the same corner, minus 1.

    python3 -m qs.signoff.sweep          # -> reports/switch_sweep.md
"""
import importlib
import math
import sys
from pathlib import Path

from qs import draw, paths
from qs.cells import CELLS, NAMES
from qs.cells import sabl
from qs.cells.slice import SliceCell
from qs.rules import RULES as R, SLICE_H
from qs.signoff import drc, lvs, memory, pex, spice

REPORT = paths.REPORTS / "switch_sweep.md"
MIN_FINGER_W = round(R["Cnt_a"] + 2 * R["Cnt_c"], 3)    # the smallest finger with a diffusion contact
SIZES = {
    "sw1": [(1, MIN_FINGER_W), (1, 0.75), (2, 0.75), (4, 0.75), (6, 0.75), (8, 0.75), (12, 0.75),
            (16, 0.75)],
    "sw2": [(1, MIN_FINGER_W), (1, 0.50), (1, 0.75)],
}
STOP_MV = 5.0               # the sweep stops once the memory effect is this small ...
STOP_OVERHEAD = 0.50        # ... or the energy overhead passes this


def switched_cells():
    return [c for c in NAMES if CELLS[c]["form"] in SIZES]


def module(cell):
    return importlib.import_module(f"qs.cells.{cell}")


def committed_size(cell):
    """(fingers a side, finger width um) of the committed cell: its module and its CDL."""
    from qs.cells.slice import read_cdl
    _, devs = read_cdl(cell)
    ws = {d["w"] for n, d in devs.items() if n.startswith("MS")}
    if len(ws) != 1:
        raise ValueError(f"{cell}: switch fingers of unequal width {ws}")
    return module(cell).FINGERS, ws.pop()


def variant_name(cell, fingers, w):
    return f"{cell}_f{fingers}w{round(w * 100):03d}"


def variant_cdl(cell, fingers, w, out_dir):
    """The cell's hand-written CDL with its switch lines replaced by `fingers` x `w`."""
    m = module(cell)
    tok = m.PLAIN.DPDN.split()
    name = variant_name(cell, fingers, w)
    lines = []
    for ln in (paths.CDL / f"{cell}.cdl").read_text().splitlines():
        if ln.split()[:1] and ln.split()[0].startswith("MS"):
            continue
        if ln.startswith(".ENDS"):
            lines += [f"{dev} {a} CLK {b} VDD sg13_lv_pmos m=1 w={w:.2f}u l=0.13u ng=1"
                      for dev, a, b in sabl.switch_devices(m.FORM, fingers, tok[0], tok[4])]
        lines.append(ln.replace(f".SUBCKT {cell} ", f".SUBCKT {name} "))
    p = Path(out_dir) / f"{name}.cdl"
    p.write_text("\n".join(lines) + "\n")
    return p


def build_variant(cell, fingers, w):
    """GDS and CDL of one variant; returns (name, gds, cdl, width um)."""
    from qs.views import gds as gds_view
    m = module(cell)
    name = variant_name(cell, fingers, w)
    root = paths.build("sweep", name)
    cdl = variant_cdl(cell, fingers, w, root)
    spec = sabl.gate(name, m.PLAIN.DPDN, m.PLAIN.WIRING, switch=m.FORM, fingers=fingers)
    spec["cdl"] = cdl
    ly = draw.new_layout()
    sc = SliceCell(spec)
    sc.build(ly)
    gds = gds_view.write(ly, root / f"{name}.gds")
    CELLS[name] = dict(CELLS[cell])      # the benches read the gate's function from here
    return name, gds, cdl, sc.width


def _signoff(args):
    name, gds, cdl, root = args
    d = drc.run(gds, name, Path(root) / "drc")
    ok, _ = lvs.run(gds, cdl, name, Path(root) / "lvs")
    return d, ok


def run(cells=None):
    """Build, sign off, extract and bench every variant; returns rows."""
    from concurrent.futures import ProcessPoolExecutor
    cells = cells or switched_cells()
    plan = []
    for cell in cells:
        for f, w in SIZES[CELLS[cell]["form"]]:
            name, gds, cdl, width = build_variant(cell, f, w)
            plan.append(dict(cell=cell, name=name, fingers=f, w=w, gds=gds, cdl=cdl, width=width,
                             root=paths.build("sweep", name)))
    with ProcessPoolExecutor(max_workers=spice.workers(jobs=len(plan))) as ex:
        checks = list(ex.map(_signoff, [(p["name"], p["gds"], p["cdl"], p["root"]) for p in plan]))
    specs = []
    for p, (d, ok) in zip(plan, checks):
        p["drc"], p["lvs"] = d, ok
        p["netlist"] = pex.extract(p["gds"], p["name"], p["root"] / "pex")
        for k in memory.CORNERS:
            specs.append((p["name"], p["netlist"], k, p["root"] / "memory" / k))
    for c in sorted({plain_of(c) for c in cells}):
        for k in memory.CORNERS:
            specs.append((c, spice.pex_netlist(c), k, paths.build("sweep", "plain", c, k)))
    res = memory.measure_many(specs, max_workers=spice.workers(jobs=len(specs)))
    by = {(r["gate"], r["corner"]): r for r in res}
    rows = []
    for p in plan:
        row = dict(cell=p["cell"], name=p["name"], form=CELLS[p["cell"]]["form"], fingers=p["fingers"],
                   finger_w=p["w"], w_total=round(2 * p["fingers"] * p["w"], 3),
                   area_um2=round(p["width"] * SLICE_H, 2), drc=p["drc"], lvs=p["lvs"])
        for k in memory.CORNERS:
            r, base = by[(p["name"], k)], by[(plain_of(p["cell"]), k)]
            e, e0 = r["E_mean_fJ"] + r["Eclk_mean_fJ"], base["E_mean_fJ"] + base["Eclk_mean_fJ"]
            row[k] = dict(mem_mV=r["memory_effect_mV"], ned=r["ned"], nsd=r["nsd"], E_fJ=e,
                          overhead=e / e0 - 1, errors=len(r["function_errors"]),
                          plain_mem_mV=base["memory_effect_mV"], plain_ned=base["ned"], plain_E_fJ=e0)
        rows.append(row)
    return rows


def plain_of(cell):
    return module(cell).PLAIN.__name__.rsplit(".", 1)[1]


def stopped(row):
    """The sweep may stop at this size: memory effect <= 5 mV at both corners, or the
    energy overhead above +50 % at either."""
    return (all(row[k]["mem_mV"] <= STOP_MV for k in memory.CORNERS)
            or any(row[k]["overhead"] > STOP_OVERHEAD for k in memory.CORNERS))


def _clean(rows):
    return [r for r in rows if r["drc"] == {} and r["lvs"]]


def best(rows, budget=None):
    """The size the sweep shows best (BEST_RULE). rows: one cell's; budget: {corner:
    overhead} a single switch must stay below (the committed dual switch's, same gate)."""
    ok = _clean(rows)
    met = [r for r in ok if all(r[k]["mem_mV"] <= STOP_MV for k in memory.CORNERS)]
    if budget is None:
        if not met:
            raise ValueError("no size removes the memory effect: a dual switch needs a budget rule")
        return min(met, key=lambda r: max(r[k]["overhead"] for k in memory.CORNERS))
    within = [r for r in ok if all(r[k]["overhead"] < budget[k] for k in memory.CORNERS)]
    if not within:
        raise ValueError("no single-switch size stays within the dual switch's energy")
    return min(within, key=lambda r: (max(r[k]["mem_mV"] for k in memory.CORNERS),
                                      max(r[k]["overhead"] for k in memory.CORNERS)))


def picks(table):
    """{cell: picked row} for every cell of a sweep table {cell: rows}: the dual switch
    first, then the single switch within the dual switch's energy on the same gate."""
    out = {}
    for cell, rs in table.items():
        if CELLS[cell]["form"] == "sw2":
            out[cell] = best(rs)
    for cell, rs in table.items():
        if CELLS[cell]["form"] == "sw1":
            dual = next(c for c in out if CELLS[c]["plain"] == CELLS[cell]["plain"])
            out[cell] = best(rs, {k: out[dual][k]["overhead"] for k in memory.CORNERS})
    return out


BEST_RULE = ("dual switch: the least energy overhead (worst corner) among the sizes with a memory "
             "effect of at most 5 mV at both corners; single switch: the smallest worst-corner "
             "memory effect among the sizes whose overhead stays below the committed dual switch's "
             "of the same gate at both corners (where the dual switch removes the effect for less "
             "energy, a wider single switch has no use)")


def write_report(rows, path=REPORT):
    import json
    paths.build("sweep").joinpath("sweep.json").write_text(json.dumps(rows, indent=1, default=str))
    lines = ["# Switch-size sweep", "",
             "Each switched gate redrawn with every switch size by its own generator description "
             "(qs/signoff/sweep.py), clean in the kit's DRC and LVS, extracted with Magic, and run "
             "through the memory-effect bench (100 MHz, 16 pairs, rails lagging CLK by 150 ps, 5 fF). "
             "Size: fingers a side x finger width; W: total switch width (both ends). "
             "E: energy per cycle from VDD plus the CLK pin's, mean over the 16 pairs; "
             "overhead: against the plain gate at the same corner. "
             f"The sweep stops at a memory effect of {STOP_MV:g} mV (both corners) or an overhead "
             f"above +{STOP_OVERHEAD * 100:.0f} %. Committed: {BEST_RULE} (marked *).", ""]
    table = {}
    for r in rows:
        table.setdefault(r["cell"], []).append(r)
    chosen = picks(table)
    for cell in sorted(table, key=NAMES.index):
        rs = table[cell]
        pick = chosen[cell]
        p = rs[0]
        lines += [f"## {cell}", "",
                  f"Plain gate ({plain_of(cell)}): memory effect "
                  + ", ".join(f"{k} {p[k]['plain_mem_mV']:.1f} mV" for k in memory.CORNERS)
                  + "; NED " + ", ".join(f"{k} {p[k]['plain_ned'] * 100:.2f} %" for k in memory.CORNERS)
                  + "; E " + ", ".join(f"{k} {p[k]['plain_E_fJ']:.2f} fJ" for k in memory.CORNERS), "",
                  "| size | W (um) | area (um2) | memory typ (mV) | memory slow (mV) | NED typ (%) "
                  "| NED slow (%) | E typ (fJ) | overhead typ (%) | overhead slow (%) | DRC, LVS |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rs:
            t, s = r["typ"], r["slow"]
            mark = " *" if r is pick else ""
            chk = ("clean" if not r["drc"] else f"DRC {r['drc']}") + (", match" if r["lvs"] else ", LVS MISMATCH")
            lines.append(f"| {r['fingers']} x {r['finger_w']:.2f}{mark} | {r['w_total']:.2f} | {r['area_um2']:.1f} "
                         f"| {t['mem_mV']:.2f} | {s['mem_mV']:.2f} | {t['ned'] * 100:.3f} | {s['ned'] * 100:.3f} "
                         f"| {t['E_fJ']:.2f} | {t['overhead'] * 100:+.1f} | {s['overhead'] * 100:+.1f} | {chk} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return Path(path)


def main(argv):
    rows = run(argv or None)
    print(write_report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


def read_report(text=None):
    """{cell: [row]} from reports/switch_sweep.md, rows shaped as run() makes them (the
    figures as printed) plus `marked` for the committed size."""
    import re
    text = REPORT.read_text() if text is None else text
    out, cell = {}, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cell = ln[3:].strip()
            out[cell] = []
            continue
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if cell is None or len(c) != 11 or not re.match(r"\d+ x ", c[0]):
            continue
        m = re.match(r"(\d+) x ([\d.]+)( \*)?$", c[0])
        f, w = int(m.group(1)), float(m.group(2))
        out[cell].append(dict(
            cell=cell, fingers=f, finger_w=w, w_total=float(c[1]), area_um2=float(c[2]),
            marked=bool(m.group(3)), drc={} if c[10].startswith("clean") else {"?": 1},
            lvs=c[10].endswith("match") and "MISMATCH" not in c[10],
            typ=dict(mem_mV=float(c[3]), ned=float(c[5]) / 100, E_fJ=float(c[7]), overhead=float(c[8]) / 100),
            slow=dict(mem_mV=float(c[4]), ned=float(c[6]) / 100, overhead=float(c[9]) / 100)))
    return out
