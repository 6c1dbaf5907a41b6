"""Energy bench of the sense-amplifier flip-flops beside the kit's sg13g2_dfrbp_1 and sg13g2_sdfbbp_1.

The question: does our flip-flop draw the same energy whatever the data, at
what cost against the kit's static flip-flops? Every cell gets the same data,
each in its own convention:

- ours (qs_saffr_1, qs_saffsc_1): D/D_N dual rail in the SABL convention
  (the rail of the value rises function.LAG = 150 ps after the CLK rise and
  falls LAG after the CLK fall); capture at the CLK fall, Q (captured 1) or
  Q_N (captured 0) rises in the next CLK high. Scan cell: SE low
  (functional mode), SI/SI_N in the same convention, carrying an
  independent seeded random stream (as the previous flip-flop's Q/Q_N would).
- the kit's: single-rail D, set LAG after its capture edge (the CLK rise):
  both conventions hold D for LAG past the capture edge, as a preceding
  stage's output would; the kit cells are copied out of the kit GDS and
  extracted with Magic (qs.signoff.wddl.extract_kit_cell) under build/, their
  ports checked against the kit's CDL. sg13g2_sdfbbp_1: SCE low, SCD the stream ours gets
  on SI, SET_B high.
RESET_B high throughout. function.CLOAD = 5 fF on Q and Q_N; corners typ and
slow; 100 MHz and 500 MHz (CLK high half the period).

Patterns (the state of a cycle: D, and SI / SCD for a scan cell): D constant
0, constant 1, toggling every cycle, seeded random (RANDOM_CYCLES), and
`pairs`, a de Bruijn order of the states holding every ordered pair
(previous, current) once (4 pairs of D; 16 of (D, SI) for a scan cell).
Each pattern starts with LEAD unmeasured cycles of its own (states(): why 2).
One ngspice run per cell, corner and frequency plays the patterns back to
back (sequence(): why one run), PWL sources; the master's DC start is a
stored 0 (.nodeset M, MN; its symmetric DC point is metastable); waveforms
analysed with numpy. Cycle counts are the least that cover every pattern and
pair: the CI budget (both benches, every cell, corner and frequency, about
3 minutes on two cores).

Solver: trapezoidal rule, reltol 3e-4, chgtol 1e-18 (the memory bench's
docstring: the default chgtol lets energies wander by 1 %), step limit
100 ps. Against reltol 1e-6 and a 50 ps limit (qs_saffr_1 and qs_saffsc_1
CDL, typ, 100 MHz): energies per cycle within 0.016 fJ, CLK-pin energies
within 0.026 fJ, delays within 0.1 ps, at a quarter of the time (a 200 ps
limit saves 7 % more and doubles the error).

Per measured cycle k (t0 = CLK 50 % rising of k; energy window [t0 -
WINDOW_LEAD, t0 - WINDOW_LEAD + period], from the quiet end of the previous
low phase: the window holds the launch of the value captured in cycle k - 1,
the capture of cycle k's value and the precharge after it):
  E_fJ       energy from VDD over the window
  Eclk_fJ    net energy the CLK source delivers into the CLK pin
  V<n>       ours: M, MN, A1, A2, T at t0 (the master as the evaluation starts)
  captured   the value the cell shows in the high phase of cycle k + 1 (ours:
             the output that rises through VDD/2, the other staying below and
             both precharged at the CLK rise; the kit's: Q and Q_N at
             function.SAMPLE before the CLK fall); a value other than cycle
             k's D is a capture error
  edge, delay_ps  CLK 50 % rising of cycle k + 1 to the output's 50 %:
             ours: `rise` = Q rising (captured 1), `fall` = Q_N rising
             (captured 0, the dual-rail Q falling); the kit's: Q rising / Q
             falling, in the cycles where Q changes
Figures per cell, corner and frequency: E mean / min / max over every
measured cycle of every pattern, NED = (Emax - Emin) / Emax, NSD = sigma /
mean (VDD energies, as the gates' table), E CLK mean, the mean energy of
each pattern (VDD, and VDD + CLK pin for the random one), clk->Q rise and
fall (the worst, i.e. largest, over the cycles), inner-node spread (ours:
per node, max - min over the cycles that hold the same value, the largest),
area (ours: SPEC sites x 0.48 um x 7.56 um; the kit's: its LEF SIZE).

    python3 -m qs.signoff.flop_energy [cell ...] [--source cdl] [--corners ..] [--mhz ..]
"""
import argparse
import importlib
import itertools
import json
import math
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS, FLOPS
from qs.rules import SITE, SLICE_H
from qs.signoff import function as fn
from qs.signoff import memory, spice, wddl

LAG = fn.LAG
EDGE = fn.EDGE
CLOAD = fn.CLOAD
SAMPLE = fn.SAMPLE
CORNERS = list(spice.CORNERS)
MHZ = (100, 500)
INNER = ("M", "MN", "A1", "A2", "T")

PATTERNS = ("const0", "const1", "toggle", "random", "pairs")
MEASURED = dict(const0=1, const1=1, toggle=2, random=6)     # `pairs`: one per ordered pair
RANDOM_CYCLES = MEASURED["random"]
LEAD = 2                    # unmeasured cycles of the pattern before its first measured cycle
TAIL = 1                    # the cycle that shows the last measured capture
WINDOW_LEAD = SAMPLE        # a cycle's energy window starts this long before its CLK rise
SEED = 1                    # D of the random pattern
SEED_SCAN = 100             # SI / SCD (plus the pattern's index)
TMAX = 100e-12
OPTIONS = ".option reltol=3e-4 chgtol=1e-18"
BENCH = "flop_energy/1"
REPORT = paths.REPORTS / "flop_energy.md"
README_BEGIN, README_END = "<!-- flop-table -->", "<!-- /flop-table -->"
SOURCES = dict(pex="Magic's extraction (build/pex)", cdl="the hand-written CDL")

# The kit's flip-flops: drive in the bench's terms. data: the pins of the state's bits.
KIT = {
    "sg13g2_dfrbp_1": dict(counterpart="qs_saffr_1", clock="CLK", data=("D",),
                           ties=dict(RESET_B=1), outputs=("Q", "Q_N")),
    "sg13g2_sdfbbp_1": dict(counterpart="qs_saffsc_1", clock="CLK", data=("D", "SCD"),
                            ties=dict(RESET_B=1, SET_B=1, SCE=0), outputs=("Q", "Q_N")),
}
KIT_NAMES = list(KIT)
REFERENCE = {k["counterpart"]: name for name, k in KIT.items()}     # ours -> its kit cell
ENERGY_REFERENCE = "sg13g2_dfrbp_1"      # the energy goal: its random-data energy

# ---- thresholds: the tests call these, and their just-past cases too ---------------------------
NED_MAX = 0.02              # ours: NED <= 2 % at every corner and frequency
AREA_RATIO_MAX = 1.2        # ours <= 1.2 x its kit cell's area


def ned_ok(ned):
    """NED as a fraction: met at or below 2 %."""
    return ned <= NED_MAX


def area_ok(area_um2, kit_area_um2):
    """At most 1.2 x the kit cell's area (um2, compared to 1e-6 um2: both are products of
    grid numbers, equal at the limit up to float rounding)."""
    return round(area_um2, 6) <= round(AREA_RATIO_MAX * kit_area_um2, 6)


def energy_ok(e_fJ, kit_random_fJ):
    """Energy per cycle (VDD + CLK pin) at or below the kit's random-data energy."""
    return e_fJ <= kit_random_fJ


def delay_ok(ours_ps, kit_ps):
    """clk->Q at or below the kit's."""
    return ours_ps <= kit_ps


# ---- cells ---------------------------------------------------------------------------------------

def is_kit(cell):
    return cell in KIT


def drive(cell):
    """How the bench drives a cell: clock pin, the pins of each state bit (ours: a (true,
    false) rail pair; the kit's: one pin), tied pins {pin: 0/1}, outputs, inner nodes."""
    if is_kit(cell):
        k = KIT[cell]
        return dict(clock=k["clock"], data=list(k["data"]), ties=dict(k["ties"]),
                    outputs=k["outputs"], inner=())
    c = CELLS[cell]
    data = list(c["inputs"]) + ([c["scan"][1]] if c["scan"] else [])
    ties = {c["reset"]: 1, **({c["scan"][0]: 0} if c["scan"] else {})}
    return dict(clock=c["clock"], data=data, ties=ties, outputs=c["outputs"], inner=INNER)


def state_bits(cell):
    return len(drive(cell)["data"])


def kit_cdl_ports(cell):
    """The kit cell's ports as the kit's CDL states them."""
    return spice.subckt_ports(paths.STDCELL / "cdl" / "sg13g2_stdcell.cdl", cell)


def kit_netlist(cell, extract=True):
    """The kit cell extracted with Magic under build/flop_energy/kit (never committed)."""
    out = paths.build("flop_energy", "kit")
    path = out / f"{cell}.spice"
    if extract or not path.is_file():
        path = wddl.extract_kit_cell(cell, out)
    if sorted(spice.subckt_ports(path, cell)) != sorted(kit_cdl_ports(cell)):
        raise RuntimeError(f"{path}: ports {spice.subckt_ports(path, cell)} are not the kit CDL's "
                           f"{kit_cdl_ports(cell)}")
    return path


def netlist(cell, source="pex", extract=True):
    """Ours: spice.netlist(cell, source); the kit's: its extraction."""
    return kit_netlist(cell, extract) if is_kit(cell) else spice.netlist(cell, source)


def area(cell):
    """(width, height, area) in um: ours from the layout's SPEC (sites x SITE, SLICE_H),
    None while the cell has no layout description; the kit's from its LEF SIZE."""
    if is_kit(cell):
        w, h = wddl.lef_size(cell)
        return w, h, w * h
    try:
        spec = importlib.import_module(f"qs.cells.{cell}").SPEC
    except ModuleNotFoundError:
        return None, None, None
    w = round(spec["sites"] * SITE, 3)
    return w, SLICE_H, w * SLICE_H


# ---- patterns ---------------------------------------------------------------------------------------

def states(pattern, bits):
    """The cycle states (tuples of `bits` bits: D, then SI / SCD) of one pattern: LEAD
    unmeasured cycles, the measured ones, TAIL. Every cell with the same `bits` gets the
    same states; D is the same for every cell. Why LEAD = 2: a kit cell's cycle energy
    depends on the two values before it (Q changes to the previous value while D changes
    to the current one), so a constant pattern needs two cycles of its value first."""
    if pattern == "pairs":
        vals = list(itertools.product((0, 1), repeat=bits))
        order = [vals[i] for i in fn.de_bruijn(len(vals))]
        return [order[0]] * (LEAD - 1) + order + [order[-1]] * TAIL
    n = LEAD + MEASURED[pattern] + TAIL
    rnd = random.Random(SEED)
    d = {"const0": [0] * n, "const1": [1] * n, "toggle": [k % 2 for k in range(n)],
         "random": [rnd.randint(0, 1) for _ in range(n)]}[pattern]
    scan = random.Random(SEED_SCAN + PATTERNS.index(pattern))
    return [(b,) + tuple(scan.randint(0, 1) for _ in range(bits - 1)) for b in d]


def sequence(cell, patterns=PATTERNS):
    """(cycle states of the one run, [(pattern, measured cycle)]): the patterns back to
    back in PATTERNS order (a bench's self-test plays fewer), each pattern's TAIL dropped but the last one's (the next
    pattern's first cycle shows its last capture). Why one run, the same for both benches:
    ours' slave nodes X / XN creep up while their side is not evaluated (0.70 to 0.76 V
    over four cycles, qs_saffsc_1 CDL, slow, 500 MHz), so a cycle's energy depends on when
    each side was last discharged, many cycles back."""
    seq, where = [], []
    for p in patterns:
        s = states(p, state_bits(cell))
        seq = seq[:len(seq) - TAIL] if seq else seq
        where += [(p, len(seq) + k) for k in range(LEAD, len(s) - TAIL)]
        seq += s
    return seq, where


def fmt(state):
    return "".join(map(str, state))


# ---- the deck -----------------------------------------------------------------------------------------

def _pwl(start, points, vdd):
    """PWL from level `start` (0/1) through [(t50, level)] with linear EDGE ramps."""
    s = [f"0 {start * vdd:g}"]
    for t, lvl in points:
        s.append(f"{t - EDGE / 2:.5e} {(1 - lvl) * vdd:g} {t + EDGE / 2:.5e} {lvl * vdd:g}")
    return "PWL(" + " ".join(s) + ")"


def sources(cell, seq, half):
    """{pin: (level at t = 0, [(t50, level)])} of the clock and every data pin."""
    d = drive(cell)
    src = {d["clock"]: (0, [])}
    for k in range(len(seq)):
        src[d["clock"]][1].extend([(fn.clk_rise(k, half), 1), (fn.clk_fall(k, half), 0)])
    for i, pins in enumerate(d["data"]):
        if is_kit(cell):
            pts = [(fn.clk_rise(k, half) + LAG, seq[k][i]) for k in range(1, len(seq))
                   if seq[k][i] != seq[k - 1][i]]
            src[pins] = (seq[0][i], pts)
            continue
        for rail in pins:
            src[rail] = (0, [])
        for k, s in enumerate(seq):
            on = pins[0] if s[i] else pins[1]
            src[on][1].extend([(fn.clk_rise(k, half) + LAG, 1), (fn.clk_fall(k, half) + LAG, 0)])
    return src


def deck(cell, net, corner, seq, half, save, tstop, nodeset=()):
    """The run; `nodeset`: [(node, 0/1)] the DC solution starts from (ours' master as a
    stored 0: its symmetric DC point is metastable and the first capture can go wrong)."""
    d = drive(cell)
    vdd = spice.CORNERS[corner]["vdd"]
    conn = {p: p.lower() for p in spice.subckt_ports(net, cell)}
    conn.update(VDD="vdd", VSS="0")
    lines = [f"* flop_energy {cell} {corner} {' '.join(map(fmt, seq))}", spice.header(corner).rstrip(),
             f".include {Path(net).resolve()}", spice.instance("X1", cell, net, conn),
             f"VDD vdd 0 {vdd}"]
    for pin, (start, pts) in sources(cell, seq, half).items():
        lines.append(f"V{pin} {pin.lower()} 0 {_pwl(start, pts, vdd)}")
    for pin, lvl in d["ties"].items():
        lines.append(f"V{pin} {pin.lower()} 0 {lvl * vdd:g}")
    for o in d["outputs"]:
        lines.append(f"C{o} {o.lower()} 0 {CLOAD}")
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v(x1.{n.lower()})={lvl * vdd:g}" for n, lvl in nodeset))
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {fn.TSTEP} {tstop} 0 {TMAX}", "wrdata wave.txt " + " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- one run ------------------------------------------------------------------------------------------

def _cross(t, v, level, t_from, t_to, rising):
    """First time in (t_from, t_to) where v crosses level in the given sense, NaN if none."""
    s = v if rising else -v
    lvl = level if rising else -level
    return memory._rise(t, s, lvl, t_from, t_to)


def _run(args):
    """One ngspice run of every pattern (or of `patterns`) of one cell, corner and frequency:
    the rows."""
    cell, net, corner, half, run_dir, *patterns = args
    d = drive(cell)
    vdd = spice.CORNERS[corner]["vdd"]
    period = 2 * half
    seq, where = sequence(cell, *patterns)
    have = memory.netlist_nodes(net, cell)
    inner = [n for n in d["inner"] if n.lower() in have]
    clk = d["clock"].lower()
    outs = d["outputs"]
    save = ([f"v({o.lower()})" for o in outs] + [f"v(x1.{n.lower()})" for n in inner]
            + ["i(vdd)", f"v({clk})", f"i(v{clk})"])
    tstop = fn.clk_fall(len(seq) - 1, half) + EDGE
    start = [(n, lvl) for n, lvl in (("M", 0), ("MN", 1)) if n in inner]
    spice.run(deck(cell, net, corner, seq, half, save, tstop, start), run_dir, "flop_energy")
    w = fn.read_wave(Path(run_dir) / "wave.txt")
    t = w["time"]
    v = {o: w[f"v({o.lower()})"] for o in outs}
    rows = []
    for pattern, k in where:
        t0, t1, t2 = fn.clk_rise(k, half), fn.clk_rise(k + 1, half), fn.clk_fall(k + 1, half)
        row = dict(pattern=pattern, cycle=k, prev=fmt(seq[k - 1]), cur=fmt(seq[k]))
        for n in inner:
            row[f"V{n}"] = float(np.interp(t0, t, w[f"v(x1.{n.lower()})"]))
        ta = t0 - WINDOW_LEAD
        row["E_fJ"] = -vdd * memory._integral(t, w["i(vdd)"], ta, ta + period) * 1e15
        row["Eclk_fJ"] = -memory._integral(t, w[f"v({clk})"] * w[f"i(v{clk})"], ta, ta + period) * 1e15
        want = seq[k][0]
        q, qn = outs
        if is_kit(cell):
            lv = {o: float(np.interp(t2 - SAMPLE, t, v[o])) > vdd / 2 for o in outs}
            row["captured"] = int(lv[q]) if lv[q] != lv[qn] else None
            was = seq[k - 1][0]
            row["edge"] = None if was == want else ("rise" if want else "fall")
            tx = _cross(t, v[q], vdd / 2, t1, t2, bool(want)) if row["edge"] else math.nan
        else:
            peak = {o: float(v[o][(t > t1) & (t < t2)].max()) for o in outs}
            low = all(float(np.interp(t1, t, v[o])) < vdd / 2 for o in outs)
            up = [o for o in outs if peak[o] > vdd / 2]
            row["captured"] = (1 if up == [q] else 0) if len(up) == 1 and low else None
            row["edge"] = "rise" if want else "fall"
            tx = _cross(t, v[q if want else qn], vdd / 2, t1, t2, True)
        row["delay_ps"] = (tx - t1) * 1e12 if row["edge"] else None
        row["expected"] = want
        rows.append(row)
    tag = f"{cell} {corner} {Path(run_dir).name}"
    errors = [f"{tag} {r['pattern']} cycle {r['cycle']} ({r['prev']}->{r['cur']}): shows "
              f"{r['captured']}, captured {r['expected']}" for r in rows if r["captured"] != r["expected"]]
    errors += [f"{tag} {r['pattern']} cycle {r['cycle']}: no clk->Q {r['edge']}"
               for r in rows if r["edge"] and not math.isfinite(r["delay_ps"])]
    return dict(rows=rows, inner=inner, errors=errors)


# ---- figures -----------------------------------------------------------------------------------------

def _max(x):
    return max(x) if x else math.nan


def summarise(cell, net, corner, mhz, part, source):
    rows = part["rows"]
    wrong = any(r["captured"] != r["expected"] for r in rows)
    e = np.array([r["E_fJ"] for r in rows])
    ec = np.array([r["Eclk_fJ"] for r in rows])
    spread = {}
    for n in part["inner"]:
        held = {}
        for r in rows:
            held.setdefault(r["prev"][0], []).append(r[f"V{n}"])
        spread[n] = max(max(x) - min(x) for x in held.values()) * 1e3
    pattern = {}
    for p in PATTERNS:
        rs = [r for r in rows if r["pattern"] == p]
        pattern[p] = dict(cycles=len(rs), E_fJ=float(np.mean([r["E_fJ"] for r in rs])),
                          Eclk_fJ=float(np.mean([r["Eclk_fJ"] for r in rs])))
    w, h, a = area(cell)
    return dict(
        bench=BENCH, cell=cell, kit=is_kit(cell), corner=corner, mhz=mhz, source=source,
        netlist=str(net), period_ns=1e3 / mhz, lag_ps=LAG * 1e12, cload_fF=CLOAD * 1e15,
        inner=part["inner"], rows=rows, patterns=pattern,
        E_mean_fJ=float(e.mean()), E_min_fJ=float(e.min()), E_max_fJ=float(e.max()),
        ned=float((e.max() - e.min()) / e.max()), nsd=float(e.std() / e.mean()),
        Eclk_mean_fJ=float(ec.mean()), E_total_fJ=float(e.mean() + ec.mean()),
        E_random_fJ=pattern["random"]["E_fJ"],
        E_random_total_fJ=pattern["random"]["E_fJ"] + pattern["random"]["Eclk_fJ"],
        # a clk->Q only where every capture is right (a wrong one makes the edges ill-defined)
        delay_rise_ps=_max([r["delay_ps"] for r in rows if r["edge"] == "rise"]) if not wrong else math.nan,
        delay_fall_ps=_max([r["delay_ps"] for r in rows if r["edge"] == "fall"]) if not wrong else math.nan,
        inner_spread_mV=spread, inner_spread_max_mV=max(spread.values()) if spread else None,
        width_um=w, height_um=h, area_um2=a, errors=part["errors"],
    )


def half_period(mhz):
    return 0.5e-6 / mhz


def store_dir(source="pex"):
    """Stored results of one netlist source; the kit's (source "kit") apart."""
    return paths.build("flop_energy", "results", source)


def source_of(cell, source):
    """The kit's cells have one netlist whatever ours come from."""
    return "kit" if is_kit(cell) else source


def run_dir(cell, corner, mhz, source="pex"):
    return paths.build("flop_energy", "runs", source, cell, f"{corner}_{mhz}")


def job(cell, corner, mhz, source="pex", extract=False):
    """Arguments of _run for one cell, corner and frequency (the netlist resolved now)."""
    return (cell, str(netlist(cell, source, extract)), corner, half_period(mhz),
            str(run_dir(cell, corner, mhz, source_of(cell, source))))


def measure(cell, corner, mhz, source="pex", extract=False):
    """Result of one cell at one corner and frequency (stored under build/flop_energy)."""
    args = job(cell, corner, mhz, source, extract)
    res = summarise(cell, args[1], corner, mhz, _run(args), source_of(cell, source))
    save(res)
    return res


def save(res):
    p = store_dir(res["source"]) / f"{res['cell']}_{res['corner']}_{res['mhz']}.json"
    p.write_text(json.dumps(res, indent=1))
    return p


def load(cell, corner, mhz, source="pex"):
    """A stored result of this bench version, or None."""
    p = store_dir(source_of(cell, source)) / f"{cell}_{corner}_{mhz}.json"
    if not p.is_file():
        return None
    r = json.loads(p.read_text())
    return r if r.get("bench") == BENCH else None


def specs(cells=None, corners=CORNERS, mhzs=MHZ):
    """Every (cell, corner, MHz): ours and the kit's."""
    return [(c, k, f) for c in (cells or FLOPS + KIT_NAMES) for k in corners for f in mhzs]


def cells_in_order():
    """Each of ours, then its kit cell."""
    return [x for c in FLOPS for x in (c, REFERENCE[c])]


# ---- documents ---------------------------------------------------------------------------------------

def _f(x, spec):
    return "n/a" if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, spec)


def energy_cell(r):
    return f"{r['E_mean_fJ']:.2f} [{r['E_min_fJ']:.2f}..{r['E_max_fJ']:.2f}]"


def goals(r, kit, dfrbp):
    """Goal figures of one of ours against its kit cell (and dfrbp_1's random-data energy):
    [(key, measured, unit, met)]; the tests call it and the report prints it."""
    tag = f"{r['cell']} {r['corner']} {r['mhz']} MHz"
    out = [(f"flip-flop NED <= 2 %: {tag}", r["ned"] * 100, "%", ned_ok(r["ned"])),
           (f"flip-flop energy per cycle <= {ENERGY_REFERENCE} random data: {tag}",
            r["E_total_fJ"], "fJ", energy_ok(r["E_total_fJ"], dfrbp["E_random_total_fJ"]))]
    for edge in ("rise", "fall"):
        key = f"delay_{edge}_ps"
        out.append((f"flip-flop clk->Q {edge} <= {kit['cell']}: {tag}", r[key], "ps",
                    delay_ok(r[key], kit[key])))
    return out


def area_goal(cell):
    """(key, measured um2, met) of the area goal, None while ours has no layout."""
    kit = REFERENCE[cell]
    a, ka = area(cell)[2], area(kit)[2]
    if a is None:
        return None
    return f"flip-flop area <= 1.2 x {kit}: {cell}", a, area_ok(a, ka)


def summary_table(results):
    lines = ["| cell | corner | MHz | E from VDD, mean [min..max] (fJ) | E CLK pin (fJ) | E VDD + CLK (fJ) "
             "| E random data, VDD + CLK (fJ) | NED | NSD | clk->Q rise / fall (ps) | inner spread (mV) "
             "| area (um2) | captures |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(
            f"| {r['cell']} | {r['corner']} | {r['mhz']} | {energy_cell(r)} | {r['Eclk_mean_fJ']:.2f} "
            f"| {r['E_total_fJ']:.2f} | {r['E_random_total_fJ']:.2f} | {r['ned']:.4f} | {r['nsd']:.4f} "
            f"| {_f(r['delay_rise_ps'], '.1f')} / {_f(r['delay_fall_ps'], '.1f')} "
            f"| {_f(r['inner_spread_max_mV'], '.1f')} | {_f(r['area_um2'], '.1f')} "
            f"| {'ok' if not r['errors'] else 'WRONG'} |")
    return lines


def pattern_table(results):
    lines = ["| cell | corner | MHz | " + " | ".join(PATTERNS) + " |", "|---|---|---|" + "---|" * len(PATTERNS)]
    for r in results:
        lines.append(f"| {r['cell']} | {r['corner']} | {r['mhz']} | "
                     + " | ".join(f"{r['patterns'][p]['E_fJ']:.2f}" for p in PATTERNS) + " |")
    return lines


def all_results(source="pex"):
    return [r for c in cells_in_order() for k in CORNERS for f in MHZ
            if (r := load(c, k, f, source))]


def write_report(results=None, path=REPORT):
    results = all_results() if results is None else results
    by = {(r["cell"], r["corner"], r["mhz"]): r for r in results}
    rnd = [x[0] for x in states("random", 1)[LEAD - 1:-TAIL]]
    changes = sum(a != b for a, b in zip(rnd, rnd[1:]))
    ours = sorted({r["source"] for r in results if not r["kit"]})
    lines = ["# Flip-flop energy: ours beside the kit's", "",
             "qs/signoff/flop_energy.py. Same data for every cell: D constant 0, constant 1, toggling, "
             f"seeded random ({RANDOM_CYCLES} cycles, D changes in {changes}) and every ordered "
             "(previous, current) pair of the input state (D; D and SI / SCD for the scan cells). Ours: "
             f"D/D_N dual rail, rising {LAG * 1e12:.0f} ps after the CLK rise and falling "
             f"{LAG * 1e12:.0f} ps after the CLK fall (capture at the CLK fall); SE low, SI/SI_N an "
             f"independent random stream. Kit: single-rail D set {LAG * 1e12:.0f} ps after its capture "
             "edge (CLK rise); SCE low, SCD that stream, RESET_B (and SET_B) high. "
             f"{CLOAD * 1e15:g} fF on Q and Q_N. Netlists: ours {', '.join(SOURCES[x] for x in ours)}, "
             "the kit cells extracted with Magic from the kit GDS.",
             f"E: energy per cycle from VDD ({WINDOW_LEAD * 1e12:.0f} ps before a CLK rise to as long "
             "before the next) over every measured cycle of every pattern; NED = (Emax - Emin) / Emax, "
             "NSD = sigma / mean of it; E CLK pin: net energy "
             "the CLK source delivers; E random data: the random pattern's mean, VDD + CLK pin. "
             "clk->Q: CLK 50 % rising to the output's 50 %, worst over the cycles; ours: rise = Q "
             "rising (a 1), fall = Q_N rising (a 0); kit: Q rising / falling. Inner spread: ours' "
             "M, MN, A1, A2, T at the CLK rise, max - min over the cycles holding the same value. "
             "Area: ours SPEC sites x 0.48 um x 7.56 um, the kit's LEF SIZE. Captures: every "
             "captured value checked against D.", "", "## Summary", ""]
    lines += summary_table(results)
    lines += ["", "## Goals (ours; the figures are the summary's)", "", "| goal | met |", "|---|---|"]
    for c in FLOPS:
        ag = area_goal(c)
        if ag:
            lines.append(f"| {ag[0]} | {'yes' if ag[2] else 'NO'} |")
        for k in CORNERS:
            for f in MHZ:
                r, kit, ref = (by.get((x, k, f)) for x in (c, REFERENCE[c], ENERGY_REFERENCE))
                if r and kit and ref:
                    lines += [f"| {key} | {'yes' if met else 'NO'} |" for key, _, _, met in goals(r, kit, ref)]
    lines += ["", "## Energy per pattern from VDD, mean (fJ)", ""] + pattern_table(results) + [""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


README_HEADER = ["| cell | W x H (um) | area (um2) | E/cycle from VDD, mean [min..max] (fJ) | E CLK pin (fJ) "
                 "| E random data, VDD + CLK (fJ) | NED | NSD | clk->Q rise / fall (ps) |",
                 "|---|---|---|---|---|---|---|---|---|"]


def readme_table(results=None):
    """The README's flip-flop table: typ, 100 MHz, each of ours above its kit cell."""
    by = {(r["cell"], r["corner"], r["mhz"]): r for r in (all_results() if results is None else results)}
    lines = list(README_HEADER)
    for c in cells_in_order():
        r = by.get((c, "typ", 100))
        if r is None:
            lines.append(f"| {c} | not measured |")
            continue
        size = f"{r['width_um']:.2f} x {r['height_um']:.2f}" if r["width_um"] else "n/a"
        lines.append(f"| {c} | {size} | {_f(r['area_um2'], '.1f')} | {energy_cell(r)} "
                     f"| {r['Eclk_mean_fJ']:.2f} | {r['E_random_total_fJ']:.2f} | {r['ned']:.4f} "
                     f"| {r['nsd']:.4f} | {_f(r['delay_rise_ps'], '.0f')} / {_f(r['delay_fall_ps'], '.0f')} |")
    return "\n".join(lines)


def readme_section(text):
    """The table between the README's flop-table markers, None without them."""
    a, b = text.find(README_BEGIN), text.find(README_END)
    return text[a + len(README_BEGIN):b].strip("\n") if 0 <= a < b else None


def write_readme(table, path=paths.ROOT / "README.md"):
    text = Path(path).read_text()
    a, b = text.find(README_BEGIN), text.find(README_END)
    Path(path).write_text(text[:a + len(README_BEGIN)] + "\n" + table + "\n" + text[b:])


# ---- command line ---------------------------------------------------------------------------------------

def workers(n_jobs):
    return spice.workers(jobs=n_jobs)


def measure_many(todo, source="pex", max_workers=None):
    """Results of [(cell, corner, MHz)], all runs in one pool."""
    for c in {c for c, _, _ in todo if is_kit(c)}:
        kit_netlist(c)
    jobs = [job(c, k, f, source) for c, k, f in todo]
    with ProcessPoolExecutor(max_workers=max_workers or workers(len(jobs))) as ex:
        parts = list(ex.map(_run, jobs))
    out = []
    for (c, k, f), args, part in zip(todo, jobs, parts):
        res = summarise(c, args[1], k, f, part, source_of(c, source))
        save(res)
        out.append(res)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="default: ours and the kit's")
    ap.add_argument("--source", choices=("pex", "cdl"), default="pex")
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.add_argument("--mhz", nargs="*", type=int, default=list(MHZ))
    ap.add_argument("--readme", action="store_true", help="rewrite the README's flop table")
    a = ap.parse_args(argv)
    results = measure_many(specs(a.cells, a.corners, a.mhz), a.source)
    for r in results:
        print(f"{r['cell']} {r['corner']} {r['mhz']} MHz: E {energy_cell(r)} fJ Eclk {r['Eclk_mean_fJ']:.2f} "
              f"NED {r['ned']:.4f} NSD {r['nsd']:.4f} rise {r['delay_rise_ps']:.1f} fall "
              f"{r['delay_fall_ps']:.1f} ps errors {len(r['errors'])}")
        for e in r["errors"][:5]:
            print("  " + e)
    if a.source == "pex":
        print(write_report())
        if a.readme:
            write_readme(readme_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
