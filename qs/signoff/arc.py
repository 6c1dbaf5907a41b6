"""Arc re-simulation: one Liberty table value checked by a bench of its own.

CLK -> true output, cell_rise, at the middle slew and load of the committed
typical library. Unlike the characteriser (qs.views.liberty: PWL sources,
alter loops in .control, gear-free reltol-tightened runs, many phases), this
bench holds the rails high from t=0 (DC precharge state), clocks CLK with a
PULSE source and measures the second evaluation with a .meas card (the first
one starts from the DC state of the inner nodes, not from a cycle's history),
with a fixed 1 ps step limit and one load. The worst case over the input states that raise the output is taken,
as the library does; the input states are derived here from the cell's `fn`.

    python3 -m qs.signoff.arc
"""
import argparse
import itertools
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths
from qs.cells import CELLS, NAMES
from qs.signoff import spice
from qs.views import liberty

CORNER = "typ"
TABLE = "cell_rise"
REL, ABS_NS = 0.05, 0.002     # 5 % or 2 ps, whichever is larger
T_CLK = 2.0                   # ns, CLK first starts rising here
HALF = 6.0                    # ns, half clock period: every edge settles well inside
EDGE = 2                      # measure the second CLK rise
STEP = 0.001                  # ns, step limit


def raising_states(cell):
    """Sets of high rails after which the true output is high (CLK high)."""
    c = CELLS[cell]
    res = []
    for bits in itertools.product((0, 1), repeat=len(c["inputs"])):
        env = {t: bool(b) for (t, _), b in zip(c["inputs"], bits)}
        if eval(c["fn"], {}, env):
            res.append({t if b else f for (t, f), b in zip(c["inputs"], bits)})
    return res


def point(lib, cell):
    """(slew ns, load pF, table value ns) at the middle index of the library's table."""
    c = CELLS[cell]
    out = c["outputs"][0]
    pin = lib.find("cell", cell)[0].find("pin", out)[0]
    tim = [t for t in pin.find("timing") if t.attr("related_pin") == c["clock"]][0]
    g = tim.find(TABLE)[0]
    slews = liberty.numbers(g.attr("index_1"))
    loads = liberty.numbers(g.attr("index_2"))
    i, j = len(slews) // 2, len(loads) // 2
    return slews[i], loads[j], liberty.values(g)[i][j]


def deck(cell, netlist, slew, load, high):
    c = CELLS[cell]
    vdd = spice.CORNERS[CORNER]["vdd"]
    tr = slew / 0.6                                   # 20-80 % slew -> 0-100 % ramp
    conn = {p: p.lower() for p in spice.subckt_ports(netlist, cell)}
    conn.update(VDD="vdd", VSS="0")
    rails = [r for pair in c["inputs"] for r in pair]
    y = c["outputs"][0].lower()
    lines = [f"* arc check {cell} CLK->{c['outputs'][0]} rise", spice.header(CORNER).rstrip(),
             f".include {netlist}", f"VSUP vdd 0 {vdd}"]
    lines += [f"VR{r} {r.lower()} 0 {vdd if r in high else 0}" for r in rails]
    lines.append(f"VCK {c['clock'].lower()} 0 PULSE(0 {vdd} {T_CLK}n {tr}n {tr}n {HALF - tr}n {2 * HALF}n)")
    lines += [f"CL{o} {o.lower()} 0 {load}p" for o in c["outputs"]]
    lines.append(spice.instance("XDUT", cell, netlist, conn))
    lines.append(f".meas tran tdel TRIG v({c['clock'].lower()}) VAL={vdd / 2} RISE={EDGE} "
                 f"TARG v({y}) VAL={vdd / 2} RISE={EDGE}")
    lines += [".control", "set num_threads=1", f"tran {STEP}n {T_CLK + 2 * HALF * EDGE}n 0 {STEP}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _one(job):
    cell, netlist, slew, load, high, run_dir = job
    _, m = spice.run(deck(cell, netlist, slew, load, high), run_dir, "arc")
    if "tdel" not in m:
        raise RuntimeError(f"no delay measured in {run_dir}")
    return m["tdel"] * 1e9


def check(cell, source="pex", lib_dir=None):
    """dict(sim, table, slew, load, ok) for the CLK -> true output rise arc."""
    netlist = spice.netlist(cell, source)
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"no {source} netlist {netlist}")
    slew, load, table = point(liberty.read(liberty.lib_path(CORNER, lib_dir)), cell)
    states = raising_states(cell)
    jobs = [(cell, str(netlist), slew, load, h, paths.build("arc", source, cell, f"s{i}"))
            for i, h in enumerate(states)]
    with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count())) as ex:
        sim = max(ex.map(_one, jobs))
    return dict(sim=sim, table=table, slew=slew, load=load, ok=within(sim, table))


def within(sim, table):
    return abs(sim - table) <= max(REL * abs(table), ABS_NS)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    a = ap.parse_args()
    for cell in NAMES:
        print(cell, check(cell, a.source))


if __name__ == "__main__":
    main()
