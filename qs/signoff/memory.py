"""Memory-effect bench: inner nodes, energy, CLK-pin energy and delay for every (previous, current) pair.

Condition (the paper's): 100 MHz, i.e. PERIOD = 10 ns (5 ns precharge, then
5 ns evaluation); input rails lag CLK by function.LAG = 150 ps, so the
previous value is still on the DPDN gates at the start of precharge and leaves
a value-dependent charge on the inner nodes; function.CLOAD = 5 fF on each
output; corners typ and slow. The deck and the drive are the function
bench's own (function.deck / function.events with half=HALF); the function
bench keeps its 4 ns period, which the Icarus bench shares.

Order of the inputs: one long sequence, not one run per pair. The de Bruijn
order of the 4 input values (function.de_bruijn, 17 values) holds every
ordered pair (previous, current) once; each value is held for HOLD = 2
cycles, and a pair is measured in the first cycle of its current value, so
it is preceded by 2 cycles of its previous value (the cycle before those
carries some other value). Why 2 is enough: every inner node of these DPDNs
is tied to D, DN or F in every evaluation, so the evaluation just before
sets its charge. Measured on the old extracted and2 and the and2 and xor2
CDL, typ and slow: with 1 or 2 cycles of the previous value after any third
value, the inner nodes at the start of the current evaluation agree within
0.1 mV and the energy within 0.03 fJ (solver noise); HOLD = 2 leaves a cycle
of margin for a layout whose node floats longer. Cost: 17 x 2 = 34 cycles
(36 with the cut below) per gate and corner against 16 x 3 = 48 for one run
per pair (2 settling cycles + the pair), and 2 ngspice start-ups instead of
16. The sequence is cut into CHUNKS = 2
runs (pairs 0-7 and 8-15; each run starts with HOLD cycles of its first
value, one extra value per cut), which run side by side: a gate x corner
then takes one run's time on 2 cores. CHUNKS is fixed, not taken from the
core count, so every machine gets the same figures.

Solver: the kit's PSP devices leave the step control to the default charge
tolerance (chgtol 1e-14 C, ten times a 1 fF node's full swing), which let
the energy wander by 1 % and the inner nodes by 6 mV against a 0.5 ps step
limit (old and2 extraction, typ). With reltol 1e-6 and chgtol 1e-18
(OPTIONS) and tmax 50 ps the energy is within 0.01 fJ of that reference and
the inner nodes within 0.1 mV, in less than half the time a 2 ps step limit
takes (which is itself 0.02 fJ off) and an eighth of the reference's.

Measured per pair (cycle k = first cycle of the current value, t0 = CLK 50 %
rising of its evaluation, window [t0, t0 + PERIOD] = evaluation + the
following precharge):
  Vn      inner node n at t0 (only the cell's `inner` nodes the netlist has)
  E_fJ    energy from VDD over the window
  Eclk_fJ energy the CLK source delivers into the CLK pin over the window
          (net: -integral v(clk) i(vclk); negative when the cell pushes
          charge back into the CLK source while CLK is high)
  out     the output that rose (first through VDD/2), delay_ps: t0 to it
Checked in every cycle of the sequence: in each evaluation the output the
cell's `fn` names rises through VDD/2 and the other stays below it; at the
end of every phase (function.SAMPLE = 100 ps before the CLK edge) every
output is within SETTLE_PCT = 2 % of VDD of its rail.
"""
import argparse
import itertools
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS, GATES
from qs.signoff import function as fn
from qs.signoff import spice, wddl

HALF = 5e-9                 # 100 MHz: 5 ns precharge + 5 ns evaluation
PERIOD = 2 * HALF
HOLD = 2                    # cycles each value is held (see the docstring)
CHUNKS = 2                  # runs the sequence is cut into
TMAX = 50e-12
OPTIONS = ".option reltol=1e-6 chgtol=1e-18"
MAX_WORKERS = 3             # ngspice processes side by side, at most
BENCH = "memory/2"          # stored results of another bench version are ignored
CORNERS = list(spice.CORNERS)
REPORT = paths.REPORTS / "memory_effect.md"

# ---- thresholds: the tests call these, and their just-past cases too -------------------
NED_MAX = 0.01              # NED <= 1 %
MEMORY_MIN_MV = 50.0        # the plain form must show the effect the switched forms remove
SWITCHED_MEMORY_MAX_MV = 5.0    # a switched form removes it: at most 5 mV
SW2_NED_MAX = 0.002         # the dual switch: NED <= 0.2 %
DELAY_PCT = 5.0             # CLK->Y vs CLK->Y_N, and the spread over the pairs
SETTLE_PCT = 2.0            # outputs within 2 % of VDD of their rail at the end of a phase


def ned_ok(ned):
    """NED as a fraction: met at or below 1 %."""
    return ned <= NED_MAX


def memory_ok(mv):
    """Memory effect (mV) the plain form must show."""
    return mv >= MEMORY_MIN_MV


def switched_memory_ok(mv):
    """Memory effect (mV) of a switched form: met at or below 5 mV."""
    return mv <= SWITCHED_MEMORY_MAX_MV


def sw2_ned_ok(ned):
    """NED (fraction) of a dual-switch form: met at or below 0.2 %."""
    return ned <= SW2_NED_MAX


def below_plain(x, x_plain):
    """A switched form's NED or NSD must be strictly below its plain gate's."""
    return x < x_plain


def within_pct(a, b, pct=DELAY_PCT):
    """a and b differ by at most pct % of the larger magnitude."""
    return abs(a - b) <= pct / 100 * max(abs(a), abs(b))


def spread_pct(values):
    """(max - min) / max in %."""
    return (max(values) - min(values)) / max(values) * 100


def spread_ok(values, pct=DELAY_PCT):
    return within_pct(max(values), min(values), pct)


def settled(v, rail, vdd, pct=SETTLE_PCT):
    """v within pct % of VDD of its rail (either side)."""
    return abs(v - rail) <= pct / 100 * vdd


def is_high(v, vdd):
    """The logic threshold: above VDD/2."""
    return v > vdd / 2


# ---- gates -------------------------------------------------------------------------------

def desc(gate):
    """Description of one of our cells or of a kit WDDL gate (same keys)."""
    return CELLS[gate] if gate in CELLS else wddl.GATES[gate]


def expected_output(gate, value):
    """The output the cell's function names for an input value (tuple of true-rail bits)."""
    d = desc(gate)
    env = {t: bool(b) for (t, _), b in zip(d["inputs"], value)}
    return d["outputs"][0] if eval(d["fn"], {}, env) else d["outputs"][1]


def netlist_nodes(path, gate):
    """Lower-case names of every net that appears inside `.subckt gate`."""
    nodes, inside = set(), False
    for ln in Path(path).read_text().replace("\n+", " ").splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == gate
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and not f[0].startswith("*"):
            nodes.update(x.lower() for x in f[1:] if "=" not in x)
    return nodes


def area(gate):
    """(width, height) um of our cell from its GDS boundary (qs.report), None without a GDS;
    for a WDDL gate (None, None) and the sum of its kit cells' LEF areas."""
    if gate in wddl.NAMES:
        return None, None, wddl.area(gate)
    from qs import report
    try:
        w, h = report.area(gate)
    except (OSError, RuntimeError, AttributeError):
        return None, None, None
    return w, h, w * h


# ---- the sequence ----------------------------------------------------------------------------

def schedule(values, hold=HOLD, chunks=CHUNKS):
    """[(cycle values, [(cycle index, prev, cur)])] per run: the de Bruijn order, each value
    held `hold` cycles, its pairs split over `chunks` runs."""
    order = [values[i] for i in fn.de_bruijn(len(values))]
    npairs = len(order) - 1
    cuts = [round(i * npairs / chunks) for i in range(chunks + 1)]
    runs = []
    for a, b in zip(cuts, cuts[1:]):
        seq = [v for v in order[a:b + 1] for _ in range(hold)]
        runs.append((seq, [((j - a + 1) * hold, order[j], order[j + 1]) for j in range(a, b)]))
    return runs


def _integral(t, y, a, b):
    """Integral of y over [a, b] (trapezoids, ends interpolated)."""
    c = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    return float(np.interp(b, t, c) - np.interp(a, t, c))


def _rise(t, v, level, t_from, t_to):
    """First time in (t_from, t_to) where v rises through level, NaN if none."""
    i = np.nonzero((t > t_from) & (t < t_to) & (v >= level))[0]
    if not len(i) or v[i[0] - 1] >= level:
        return math.nan
    j = i[0]
    return float(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def _run(args):
    """One ngspice run of a part of the sequence: per-pair rows and the cycle checks."""
    gate, netlist_path, corner, values, measured, inner, run_dir, half = args
    d = desc(gate)
    outs, clk = d["outputs"], d["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    period = 2 * half
    tstop = fn.clk_rise(len(values), half) + 0.1e-9     # past the last window
    save = ([f"v({o.lower()})" for o in outs] + [f"v(x1.{n.lower()})" for n in inner]
            + ["i(vdd)", f"v({clk.lower()})", f"i(v{clk.lower()})"])
    spice.run(fn.deck(gate, netlist_path, corner, values, save, tstop, half=half, desc=d,
                      tmax=TMAX, options=OPTIONS), run_dir, "memory")
    w = fn.read_wave(Path(run_dir) / "wave.txt")
    t = w["time"]
    v = {o: w[f"v({o.lower()})"] for o in outs}
    where = f"{gate} {corner} {Path(run_dir).name}"

    # every cycle: the named output rises, the other stays low, all settle by the phase's end
    func_err, settle_err, worst = [], [], {"precharge": 0.0, "evaluation": 0.0}
    for k, val in enumerate(values):
        t_r, t_f = fn.clk_rise(k, half), fn.clk_fall(k, half)
        want = expected_output(gate, val)
        tag = f"{where} cycle {k} in={fn.fmt(val)}"
        for o in outs:
            m = (t > t_r) & (t < t_f)
            peak = float(v[o][m].max())
            if o == want and not is_high(peak, vdd):
                func_err.append(f"{tag}: {o} should rise, peaks at {peak:.3f} V")
            if o != want and is_high(peak, vdd):
                func_err.append(f"{tag}: {o} should stay low, peaks at {peak:.3f} V")
        for phase, ts in zip(("precharge", "evaluation"), fn.sample_times(k, half)):
            for o in outs:
                rail = vdd if phase == "evaluation" and o == want else 0.0
                x = float(np.interp(ts, t, v[o]))
                worst[phase] = max(worst[phase], abs(x - rail) / vdd * 100)
                if not settled(x, rail, vdd):
                    settle_err.append(f"{tag} {phase}: {o} = {x:.4f} V, rail {rail:g} V")

    rows = []
    for k, prev, cur in measured:
        t0 = fn.clk_rise(k, half)
        row = dict(prev=fn.fmt(prev), cur=fn.fmt(cur))
        for n in inner:
            row[f"V{n}"] = float(np.interp(t0, t, w[f"v(x1.{n.lower()})"]))
        # sources deliver while their current is negative: E = -integral(v * i)
        row["E_fJ"] = -vdd * _integral(t, w["i(vdd)"], t0, t0 + period) * 1e15
        row["Eclk_fJ"] = -_integral(t, w[f"v({clk.lower()})"] * w[f"i(v{clk.lower()})"],
                                    t0, t0 + period) * 1e15
        cross = {o: _rise(t, v[o], vdd / 2, t0, fn.clk_fall(k, half)) for o in outs}
        first = min((o for o in outs if math.isfinite(cross[o])), key=cross.get, default=None)
        row["out"] = first
        row["expected"] = expected_output(gate, cur)
        row["delay_ps"] = (cross[first] - t0) * 1e12 if first else math.nan
        rows.append(row)
    return dict(rows=rows, function_errors=func_err, settle_errors=settle_err, settle_worst_pct=worst)


def _jobs(gate, netlist_path, corner, run_dir, half):
    d = desc(gate)
    have = netlist_nodes(netlist_path, gate)
    inner = [n for n in d.get("inner", ()) if n.lower() in have]
    vals = list(itertools.product((0, 1), repeat=len(d["inputs"])))   # as fn.input_values
    return inner, [(gate, str(netlist_path), corner, seq, measured, inner,
                    str(Path(run_dir) / f"run{i}"), half)
                   for i, (seq, measured) in enumerate(schedule(vals))]


def workers(n_jobs):
    """Processes side by side: the cores this process may use, at most MAX_WORKERS."""
    return max(1, min(MAX_WORKERS, len(os.sched_getaffinity(0)), n_jobs))


def measure_many(specs, half=HALF, max_workers=None):
    """Results for [(gate, netlist, corner, run_dir)], every run of every spec in one pool."""
    plan = [_jobs(g, n, c, r, half) for g, n, c, r in specs]
    flat = [j for _, jobs in plan for j in jobs]
    with ProcessPoolExecutor(max_workers=max_workers or workers(len(flat))) as ex:
        parts = iter(list(ex.map(_run, flat)))
    out = []
    for (gate, net, corner, _), (inner, jobs) in zip(specs, plan):
        got = [next(parts) for _ in jobs]
        out.append(summarise(gate, net, corner, inner, got, half))
    return out


def measure(gate, netlist_path, corner, run_dir, half=HALF, max_workers=None):
    """Rows and summary of one gate at one corner (see the module docstring)."""
    return measure_many([(gate, netlist_path, corner, run_dir)], half, max_workers)[0]


def _mean(x):
    return float(np.mean(x)) if len(x) else math.nan


def summarise(gate, netlist_path, corner, inner, parts, half=HALF):
    d = desc(gate)
    rows = sorted((r for p in parts for r in p["rows"]), key=lambda r: (r["prev"], r["cur"]))
    e = np.array([r["E_fJ"] for r in rows])
    ec = np.array([r["Eclk_fJ"] for r in rows])
    mem = {}
    for n in inner:
        spread = {}
        for cur in sorted({r["cur"] for r in rows}):
            x = [r[f"V{n}"] for r in rows if r["cur"] == cur]
            spread[cur] = max(x) - min(x)
        mem[n] = spread
    worst = max((s for sp in mem.values() for s in sp.values()), default=None)
    y, yn = d["outputs"]
    dy = [r["delay_ps"] for r in rows if r["out"] == y]
    dyn = [r["delay_ps"] for r in rows if r["out"] == yn]
    delays = [r["delay_ps"] for r in rows]
    w, h, a = area(gate)
    return dict(
        bench=BENCH, gate=gate, form=d["form"], family=d["family"], corner=corner,
        netlist=str(netlist_path), period_ns=2 * half * 1e9, lag_ps=fn.LAG * 1e12,
        cload_fF=fn.CLOAD * 1e15, hold=HOLD, chunks=len(parts), inner=list(inner),
        missing_inner=[n for n in d.get("inner", ()) if n not in inner],
        rows=rows,
        ned=float((e.max() - e.min()) / e.max()), nsd=float(e.std() / e.mean()),
        E_mean_fJ=float(e.mean()), E_min_fJ=float(e.min()), E_max_fJ=float(e.max()),
        Eclk_mean_fJ=float(ec.mean()), Eclk_min_fJ=float(ec.min()), Eclk_max_fJ=float(ec.max()),
        memory_spread_V=mem, memory_effect_mV=None if worst is None else worst * 1e3,
        delay_Y_ps=_mean(dy), delay_YN_ps=_mean(dyn),
        delay_balance_pct=(abs(_mean(dy) - _mean(dyn)) / max(_mean(dy), _mean(dyn)) * 100
                           if dy and dyn else math.nan),
        delay_spread_pct=spread_pct(delays) if all(map(math.isfinite, delays)) else math.nan,
        delay_ps=(min(delays), max(delays)),
        width_um=w, height_um=h, area_um2=a,
        function_errors=[x for p in parts for x in p["function_errors"]],
        settle_errors=[x for p in parts for x in p["settle_errors"]],
        settle_worst_pct={ph: max(p["settle_worst_pct"][ph] for p in parts)
                          for ph in ("precharge", "evaluation")},
    )


# ---- stored results and the report --------------------------------------------------------------

def store_dir(store=None):
    return Path(store) if store else paths.build("memory")


def save(res, store=None):
    out = store_dir(store)
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{res['gate']}_{res['corner']}.json"
    p.write_text(json.dumps(res, indent=1))
    return p


def load(gate, corner, store=None):
    """A stored result of this bench version, or None."""
    p = store_dir(store) / f"{gate}_{corner}.json"
    if not p.is_file():
        return None
    r = json.loads(p.read_text())
    return r if r.get("bench") == BENCH else None


def _plot(res, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keys = [f"V{n}" for n in res["inner"]] + ["E_fJ", "Eclk_fJ"]
    curs = sorted({r["cur"] for r in res["rows"]})
    prevs = sorted({r["prev"] for r in res["rows"]})
    fig, axs = plt.subplots(1, len(keys), figsize=(4 * len(keys), 3.2))
    for ax, key in zip(axs, keys):
        for j, p in enumerate(prevs):
            y = [next(r[key] for r in res["rows"] if r["prev"] == p and r["cur"] == c) for c in curs]
            bw = 0.8 / len(prevs)
            ax.bar(np.arange(len(curs)) + bw * (j - (len(prevs) - 1) / 2), y, bw, label=f"prev {p}")
        ax.set_xticks(range(len(curs)), curs)
        ax.set_xlabel("current input")
        ax.set_title(key)
    axs[0].legend(fontsize=6, loc="best")
    fig.suptitle(f"{res['gate']} {res['corner']} {res['period_ns']:g} ns")
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def _f(x, spec, none="n/a"):
    return none if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, spec)


def gate_order():
    """Each plain gate, then its switched forms, then its kit WDDL counterpart; then any
    gate without a plain gate."""
    order = []
    for c in GATES:
        if CELLS[c]["form"] != "plain":
            continue
        order.append(c)
        order += [s for s in GATES if CELLS[s].get("plain") == c]
        order += [g for g in wddl.NAMES if wddl.GATES[g]["counterpart"] == c]
    return order + [g for g in GATES + wddl.NAMES if g not in order]


def energy_total(res):
    """Energy per cycle from VDD plus the CLK pin's (mean over the pairs), fJ."""
    return res["E_mean_fJ"] + res["Eclk_mean_fJ"]


def overhead(res, base):
    """Energy overhead of a switched form over its plain gate (fraction): VDD + CLK pin."""
    return energy_total(res) / energy_total(base) - 1


def summary_table(results):
    lines = ["| gate | form | corner | memory effect (mV) | NED | NSD | E from VDD, mean [min..max] (fJ) "
             "| E CLK pin, mean (fJ) | E overhead vs plain (%) | CLK->Y (ps) | CLK->Y_N (ps) | Y vs Y_N (%) "
             "| delay spread (%) | area (um2) | settled (worst % of VDD) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    by = {(r["gate"], r["corner"]): r for r in results}
    for r in results:
        sw = max(r["settle_worst_pct"].values())
        base = by.get((CELLS.get(r["gate"], {}).get("plain"), r["corner"]))
        ovh = f"{overhead(r, base) * 100:+.1f}" if base else "-"
        lines.append(
            f"| {r['gate']} | {r['form']} | {r['corner']} | {_f(r['memory_effect_mV'], '.0f')} "
            f"| {r['ned']:.4f} | {r['nsd']:.4f} | {r['E_mean_fJ']:.2f} [{r['E_min_fJ']:.2f}..{r['E_max_fJ']:.2f}] "
            f"| {r['Eclk_mean_fJ']:.2f} | {ovh} | {_f(r['delay_Y_ps'], '.1f')} | {_f(r['delay_YN_ps'], '.1f')} "
            f"| {_f(r['delay_balance_pct'], '.1f')} | {_f(r['delay_spread_pct'], '.1f')} "
            f"| {_f(r['area_um2'], '.1f')} | {'yes' if not r['settle_errors'] else 'NO'} ({sw:.2f}) |")
    return lines


def write_report(res=None, path=REPORT, store=None):
    """Store `res` (and its plot) and rewrite the markdown from every stored result."""
    out = store_dir(store)
    if res is not None:
        save(res, out)
        _plot(res, out / f"{res['gate']}_{res['corner']}.png")
    results = [r for g in gate_order() for k in CORNERS if (r := load(g, k, out))]
    lines = ["# Memory effect and energy per input pair", "",
             f"Period {PERIOD * 1e9:g} ns ({1 / PERIOD / 1e6:g} MHz): {HALF * 1e9:g} ns precharge "
             f"+ {HALF * 1e9:g} ns evaluation. Input rails rise/fall {fn.LAG * 1e12:.0f} ps after CLK "
             f"rises/falls; {fn.CLOAD * 1e15:g} fF on each output. All 16 (previous, current) pairs "
             f"in one de Bruijn sequence, each value held {HOLD} cycles (qs/signoff/memory.py says why).",
             "Vn: inner node at CLK 50 % rising of the current evaluation. "
             "E: energy from VDD over one period from that edge (current evaluation + following precharge); "
             "E CLK: net energy the CLK source delivers into the CLK pin over the same window. "
             "Delay: CLK 50 % to the rising output 50 % (includes the 150 ps input lag); "
             "CLK->Y / CLK->Y_N: mean over the pairs where that output rises.",
             "Memory effect: for each current input, max-min of Vn over the previous inputs; largest shown. "
             f"Settled: every output within {SETTLE_PCT:g} % of VDD of its rail {fn.SAMPLE * 1e12:.0f} ps "
             "before each phase ends, in every cycle.",
             "E overhead: (E from VDD + E CLK pin) of a switched form over its plain gate's, same corner. "
             "Forms: plain SABL; sw1, one switch ties n1 to n2 while CLK is low; sw2, a switch from each of "
             "n1 and n2 to VDD (shared/refs/000 Figs. 7-11). Plots: reports/memory_<gate>.png, the three "
             "forms side by side.",
             "WDDL: the kit's pair (qs/signoff/wddl.py), sg13g2_and2_1 / sg13g2_or2_1 extracted with Magic, "
             "inputs precharged to 0, no CLK pin (CLK energy 0), no inner DPDN nodes; "
             "area = sum of the kit cells' LEF areas.", "",
             "## Summary", ""]
    lines += summary_table(results)
    lines.append("")
    for r in results:
        inner = r["inner"]
        lines += [f"## {r['gate']} {r['corner']} ({spice.CORNERS[r['corner']]['name']})", "",
                  f"Netlist: `{_rel(r['netlist'])}`"
                  + (f" (inner nodes missing from it: {', '.join(r['missing_inner'])})"
                     if r["missing_inner"] else ""), "",
                  "| prev | cur | " + " | ".join(f"V{n} (V)" for n in inner)
                  + (" | " if inner else "") + "E (fJ) | E CLK (fJ) | delay (ps) | out |",
                  "|---|---|" + "---|" * len(inner) + "---|---|---|---|"]
        for row in r["rows"]:
            lines.append(f"| {row['prev']} | {row['cur']} | "
                         + "".join(f"{row[f'V{n}']:.3f} | " for n in inner)
                         + f"{row['E_fJ']:.2f} | {row['Eclk_fJ']:.2f} | {_f(row['delay_ps'], '.1f')} "
                         f"| {row['out']} |")
        per = ", ".join(f"{n} {max(s.values()) * 1e3:.0f} mV" for n, s in r["memory_spread_V"].items())
        lines += ["", f"NED {r['ned']:.4f}, NSD {r['nsd']:.4f}"
                  + (f", memory effect {r['memory_effect_mV']:.0f} mV ({per})" if per else ""), ""]
        for kind in ("function_errors", "settle_errors"):
            if r[kind]:
                lines += [f"{kind.replace('_', ' ')}:", ""] + [f"- {x}" for x in r[kind][:10]] + [""]
    Path(path).write_text("\n".join(lines))
    if Path(path) == REPORT:
        for g in GATES:
            if CELLS[g]["form"] == "plain":
                plot_forms(g, results)
    return Path(path)


def plot_forms(plain, results, out_dir=None):
    """reports/memory_<plain>.png: n1, n2 at the start of evaluation and the energy per
    cycle (VDD + CLK pin) over the 16 pairs, the plain gate and its switched forms side by
    side, typ and slow; written only when every form has both corners."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    gates = [plain] + [s for s in GATES if CELLS[s].get("plain") == plain]
    by = {(r["gate"], r["corner"]): r for r in results}
    if not all((g, k) in by for g in gates for k in CORNERS):
        return None
    keys = [("Vn1", "n1 at CLK rise (V)"), ("Vn2", "n2 at CLK rise (V)"), (None, "E VDD + CLK (fJ)")]
    fig, axs = plt.subplots(len(CORNERS), len(keys), figsize=(15, 7), squeeze=False)
    for i, k in enumerate(CORNERS):
        for j, (key, title) in enumerate(keys):
            ax = axs[i][j]
            rows0 = by[(plain, k)]["rows"]
            x = np.arange(len(rows0))
            bw = 0.8 / len(gates)
            for n, g in enumerate(gates):
                rs = by[(g, k)]["rows"]
                y = [r[key] if key else r["E_fJ"] + r["Eclk_fJ"] for r in rs]
                ax.bar(x + bw * (n - (len(gates) - 1) / 2), y, bw, label=f"{CELLS[g]['form']} ({g})")
            ax.set_xticks(x, [f"{r['prev']}>{r['cur']}" for r in rows0], rotation=90, fontsize=6)
            ax.set_title(f"{title}, {k}", fontsize=9)
            if key is None:
                lo = min(r["E_fJ"] + r["Eclk_fJ"] for g in gates for r in by[(g, k)]["rows"])
                ax.set_ylim(lo * 0.95, None)
    axs[0][0].legend(fontsize=7)
    fig.suptitle(f"{plain} and its switched forms: inner nodes and energy per (previous > current) pair, "
                 f"{PERIOD * 1e9:g} ns", fontsize=10)
    fig.tight_layout()
    png = Path(out_dir or paths.REPORTS) / f"memory_{plain}.png"
    fig.savefig(png, dpi=80, metadata={"Software": None})
    plt.close(fig)
    return png


def _rel(p):
    try:
        return os.path.relpath(p, paths.ROOT)
    except ValueError:
        return p


# ---- command line ----------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="memory-effect bench on every cell and the kit WDDL pair")
    ap.add_argument("gates", nargs="*", help="default: every cell and every WDDL gate")
    ap.add_argument("--source", choices=("pex", "cdl"), default="pex",
                    help="our cells' netlists (cdl: results and report under build/memory/cdl/)")
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    a = ap.parse_args(argv)
    gates = a.gates or GATES + wddl.NAMES
    store = paths.build("memory", "cdl") if a.source == "cdl" else None
    report = store / "memory_effect.md" if store else REPORT
    specs = []
    for g in gates:
        net = wddl.netlist(g) if g in wddl.NAMES else spice.netlist(g, a.source)
        if not Path(net).is_file():
            print(f"{g}: no netlist {net}, skipped")
            continue
        for k in a.corners:
            specs.append((g, net, k, paths.build("memory", "runs", a.source, g, k)))
    for r in measure_many(specs):
        write_report(r, report, store)
        print(f"{r['gate']} {r['corner']}: NED {r['ned']:.4f} NSD {r['nsd']:.4f} "
              f"E {r['E_mean_fJ']:.2f} fJ Eclk {r['Eclk_mean_fJ']:.2f} fJ "
              f"mem {_f(r['memory_effect_mV'], '.0f')} mV Y {r['delay_Y_ps']:.1f} ps "
              f"Y_N {r['delay_YN_ps']:.1f} ps spread {r['delay_spread_pct']:.1f} % "
              f"errors {len(r['function_errors'])}/{len(r['settle_errors'])}")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
