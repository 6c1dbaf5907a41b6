"""Independent re-measurement of every figure the memory-effect bench reports.

reports/memory_effect.md (summary) and the README's cell table state, per gate
and corner: energy per cycle from VDD (mean, min, max), energy through the CLK
pin (mean), NED, NSD, memory effect (mV), CLK->Y and CLK->Y_N delays, their
balance and the delay spread over the 16 (previous, current) input pairs. This
bench measures the same figures again under the same conditions, by another
method, and compares them with what the memory bench stored
(build/memory/<gate>_<corner>.json) and with what the documents print.

Shared with qs.signoff.memory: only qs.signoff.spice (run, header, instance,
subckt_ports), the netlists, the cell descriptions and the conditions
(memory.HALF / PERIOD, function.LAG / EDGE / CLOAD, spice.CORNERS), read from
those modules so that the same figure must come out; memory.load reads the
stored results this bench is compared with. Deck, drive, measurements and
statistics are this module's own.

Method (what differs from the memory bench)
-------------------------------------------
- One ngspice run per (previous, current) pair, 16 per gate and corner, not a
  de Bruijn sequence. History: the DC operating point with CLK and every rail
  low (the precharge state), then PREV = 2 cycles of the previous value, then
  the measured cycle of the current value. Measured on qs_and2_sabl_1 typ
  and qs_xor2_sabl_1 slow, all 16 pairs: 1, 2 and 3 cycles of the previous
  value give the same energies within 0.008 fJ (this solver's noise), inner
  nodes within 0.04 mV and delays within 0.05 ps, so 2 leaves a cycle of
  margin (the SABL DPDN ties every inner node to D, DN or F in each
  evaluation; the DC start sets what no evaluation drives).
- Sources: PULSE only. CLK is one periodic PULSE; each input rail one PULSE
  with a pulse count (ngspice's NP), or a series stack of such trains when a
  history makes a rail's high cycles non-contiguous. No PWL, no wrdata.
- Solver: Gear integration (the memory bench runs the default trapezoidal
  rule), reltol 1e-4, chgtol 1e-18, step limit STEP_MAX. The tight charge
  tolerance matters (the memory bench's docstring: chgtol 1e-14 lets the energy
  wander 1 %); reltol 1e-4 costs a third of the time of 1e-6. At reltol 1e-6
  this bench matched the memory bench on qs_and2_sabl_1 typ within 0.001 fJ,
  0.02 mV and 0.005 ps per pair; at 1e-4 (qs_and2/xor2, typ/slow) the
  energies move by +0.01..+0.03 fJ, a near-constant offset (scatter about it
  below 0.008 fJ) that cancels in NED, NSD and the offsets of min and max from
  the mean, inner nodes by < 1 mV, delays by < 0.12 ps.
- Measurements by ngspice `meas` in the run itself, no waveform leaves ngspice:
    energy from VDD   INTEG of -v(vdd)*i(VSUP) over [t0, t0 + PERIOD]
    energy CLK pin    INTEG of -v(clk)*i(VCK) over the same window
    inner node n      FIND v(n) WHEN v(clk) = VDD/2 RISE=<measured cycle>
    delay             TRIG v(clk) VAL=VDD/2 RISE=<measured cycle>,
                      TARG v(out) VAL=VDD/2 RISE=1 TD=t0, for both outputs
    function          MAX of each output over the evaluation, each output at t0
    precharge delay   CLK 50 % falling to the risen output's 50 % falling (kept
                      per pair for the damage tests: a falling edge for a rising one)
  t0 = CLK 50 % rising of the measured cycle; a `WHEN` measure of that edge
  must land on t0 (the PULSE timing is checked against the condition).
- Statistics by Python's `statistics` module over the 16 rows (population
  standard deviation, as NSD = sigma / mean).

What "within 2 %" means, per figure type
----------------------------------------
REL = 2 % of the memory bench's figure, with an absolute floor where 2 % of
the figure is below what two benches can agree to. Floors:

  E_FLOOR_FJ = 0.03 fJ   energy. The memory bench's docstring puts its own
      solver error at 0.01 fJ and its settling (HOLD) at 0.03 fJ; the
      difference between the two benches scatters by at most 0.0074 fJ
      (rms 0.0045) about its mean over the 16 pairs on the SABL cells, the mean
      being a common offset (Solver). The floor is 4x that scatter.
  D_FLOOR_PS = 1 ps      delay. Per-pair delays of the two benches agree to
      0.12 ps on the SABL cells; 1 ps is the resolution claimed for a delay
      difference between pairs (8x).
  MV_FLOOR = 2 mV        memory effect: inner nodes agree to 0.93 mV (Solver).

  energy level      E mean, min, max; E CLK mean:  |d| <= max(2 % of it, E_FLOOR)
  energy shape      E max - E mean, E mean - E min: |d| <= max(2 % of (E max -
                    E min), E_FLOOR). 2 % of 42 fJ (0.84 fJ) is 3 to 6 times the
                    SABL cells' whole min..max range, so the level check alone
                    would pass min given for max; the shape check does not.
  NED               |d| <= max(2 % of NED, 2 E_FLOOR / E max): each end of the
                    range may move by the floor.
  NSD               |d| <= max(2 % of NSD, E_FLOOR / E mean): |sigma(a) - sigma(b)|
                    <= the rms of the per-pair differences about their mean.
  memory effect     |d| <= max(2 %, MV_FLOOR); "n/a" (no inner nodes) must meet "n/a".
  delays            CLK->Y, CLK->Y_N: |d| <= 2 % of it (>= 4 ps on these gates,
                    far above the floor).
  delay percentages balance |Y - Y_N| / max and spread (max - min) / max over
                    the pairs: |d| <= max(2 % of it, 100 * 2 D_FLOOR / max delay)
                    percentage points (two delays each off by the floor).

Tight enough for (tests/test_refigure.py damages copies of the stored results):
a figure doubled or halved (halving NSD on qs_and2_sabl_1 slow is the closest
call, 1.3x its tolerance; NED 1.9x, the percentages 1.45x; the rest far more),
except a figure within twice its own tolerance (the balance of a balanced
XOR, 0.02 %); CLK->Y given for CLK->Y_N wherever they differ by more than 2 %
(and the bench measures each output's own rising edge, checked against the
function, so a swapped sense shows as a function error here); the precharge
(falling) delay for the evaluation one; min given for max (the shape check,
wherever the min..max range exceeds the floor: 0.23..0.35 fJ on the SABL
cells, 1.3..2.1 fJ on WDDL). Printed documents are compared with half a unit
of their last printed digit added to the tolerance.

A known limit (found by this bench): the kit WDDL gates are not history-free
over two cycles. A stack node inside sg13g2_and2_1 / or2_1 that neither the
previous nor the current value drives keeps the charge of an older value, so
their per-pair energies depend on the value before the previous one
(wddl_and2 typ, pair 00->10: 22.35 fJ after the DC start, 22.60 fJ with 11
before, 21.94 fJ with 01, 10 before), and the memory bench's WDDL figures on
the order its de Bruijn sequence happens to take. This bench's WDDL history is
the DC start (such a node at its leakage equilibrium). The two benches' WDDL
pairs differ by up to 0.41 fJ and 2.2 ps; fed the memory bench's own history
(history(before=...)) this bench matches them within 0.015 fJ and 0.18 ps.
The summary figures still agree (NSD of wddl_xor2 typ is the closest, at 0.88
of its tolerance); reports/refigure.md shows the margins.

    python3 -m qs.signoff.refigure [gate ...] [--corners typ slow]   # -> reports/refigure.md
"""
import argparse
import itertools
import json
import math
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths
from qs.cells import CELLS, GATES
from qs.signoff import function, memory, spice, wddl

# ---- conditions: the report's, read from the modules that state them ---------------------------
HALF = memory.HALF                  # 5 ns precharge + 5 ns evaluation
PERIOD = memory.PERIOD
LAG = function.LAG                  # rails follow CLK's edges by 150 ps
EDGE = function.EDGE                # linear 0-100 % ramp of every source
CLOAD = function.CLOAD              # on each output
CORNERS = list(memory.CORNERS)

# ---- this bench's own choices (see the docstring) ------------------------------------------------
PREV = 2                            # cycles of the previous value after the DC start
SOLVER = ".options method=gear reltol=1e-4 chgtol=1e-18"
STEP_MAX = 50e-12
MAX_PROCS = 3                       # ngspice processes side by side, at most
BENCH = "refigure/1"
REPORT = paths.REPORTS / "refigure.md"
STORED = " vs build/memory"          # title suffix of a check against the stored results

# ---- tolerances -----------------------------------------------------------------------------------
REL = 0.02
E_FLOOR_FJ = 0.03
D_FLOOR_PS = 1.0
MV_FLOOR = 2.0

# compared figure -> (kind, what the documents call it)
FIGURES = {
    "E_mean_fJ": ("energy", "E from VDD, mean (fJ)"),
    "E_min_fJ": ("energy", "E from VDD, min (fJ)"),
    "E_max_fJ": ("energy", "E from VDD, max (fJ)"),
    "E_max_above_mean_fJ": ("shape", "E max - E mean (fJ)"),
    "E_min_below_mean_fJ": ("shape", "E mean - E min (fJ)"),
    "Eclk_mean_fJ": ("energy", "E CLK pin, mean (fJ)"),
    "ned": ("ned", "NED"),
    "nsd": ("nsd", "NSD"),
    "memory_effect_mV": ("mv", "memory effect (mV)"),
    "delay_Y_ps": ("delay", "CLK->Y (ps)"),
    "delay_YN_ps": ("delay", "CLK->Y_N (ps)"),
    "delay_balance_pct": ("points", "Y vs Y_N (%)"),
    "delay_spread_pct": ("points", "delay spread (%)"),
}
DERIVED = ("E_max_above_mean_fJ", "E_min_below_mean_fJ")     # from E mean, min and max


# ---- gates -----------------------------------------------------------------------------------

def describe(gate):
    """The cell list's entry, or the kit WDDL gate's (same keys)."""
    return CELLS[gate] if gate in CELLS else wddl.GATES[gate]


def gate_netlist(gate):
    """The netlist the memory bench measured: build/pex for our cells, the composed WDDL
    subcircuit (kit cells extracted only if missing) for the WDDL gates."""
    return wddl.netlist(gate, extract=False) if gate in wddl.NAMES else spice.pex_netlist(gate)


def input_values(gate):
    """Every value of the true input rails, first input as the left bit."""
    return list(itertools.product((0, 1), repeat=len(describe(gate)["inputs"])))


def label(value):
    return "".join("1" if b else "0" for b in value)


def raised(gate, value):
    """The output the cell's function raises for `value`."""
    d = describe(gate)
    names = {t: bool(b) for (t, _), b in zip(d["inputs"], value)}
    y, y_n = d["outputs"]
    return y if eval(d["fn"], {"__builtins__": {}}, names) else y_n


def subckt_nets(path, gate):
    """Lower-case nets inside `.subckt gate` (ports included)."""
    text = Path(path).read_text().replace("\n+", " ")
    nets, inside = set(), False
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        key = f[0].lower()
        if key == ".subckt":
            inside = len(f) > 1 and f[1] == gate
            if inside:
                nets.update(x.lower() for x in f[2:] if "=" not in x)
        elif key == ".ends":
            inside = False
        elif inside:
            nets.update(x.lower() for x in f[1:] if "=" not in x)
    return nets


def inner_nodes(gate, netlist):
    have = subckt_nets(netlist, gate)
    return [n for n in describe(gate).get("inner", ()) if n.lower() in have]


# ---- the deck --------------------------------------------------------------------------------------

def clk_edge(cycle):
    """CLK 50 % rising of `cycle` (cycle 0 starts with its precharge at t = 0)."""
    return HALF + cycle * PERIOD


def pulse(vdd, first, count=None, lag=0.0):
    """PULSE high in cycles first .. first+count-1 (every cycle from `first` if count is
    None), each edge `lag` after CLK's 50 % point, linear EDGE ramps."""
    td = clk_edge(first) + lag - EDGE / 2
    n = "" if count is None else f" {count}"
    return f"PULSE(0 {vdd:g} {td:.6e} {EDGE:.6e} {EDGE:.6e} {HALF - EDGE:.6e} {PERIOD:.6e}{n})"


def runs_of(cycles):
    """Sorted cycle numbers -> [(first, count)] of consecutive runs."""
    out = []
    for c in cycles:
        if out and out[-1][0] + out[-1][1] == c:
            out[-1] = (out[-1][0], out[-1][1] + 1)
        else:
            out.append((c, 1))
    return out


def history(prev, cur, before=()):
    """Input value of every cycle: `before`, PREV cycles of prev, then cur (measured)."""
    return [tuple(v) for v in before] + [tuple(prev)] * PREV + [tuple(cur)]


def deck(gate, netlist, corner, hist):
    """One run: the DC precharge state, the cycles of `hist`, measures on the last one."""
    d = describe(gate)
    vdd = spice.CORNERS[corner]["vdd"]
    mid = f"{vdd / 2:g}"
    clk = d["clock"].lower()
    k = len(hist) - 1
    t0 = clk_edge(k)
    conn = {p: p.lower() for p in spice.subckt_ports(netlist, gate)}
    conn.update(VDD="vdd", VSS="0")
    lines = [f"* refigure {gate} {corner}: " + " ".join(label(v) for v in hist),
             spice.header(corner).rstrip(),
             f".include {Path(netlist).resolve()}",
             spice.instance("XDUT", gate, netlist, conn),
             f"VSUP vdd 0 DC {vdd:g}",
             f"VCK {clk} 0 {pulse(vdd, 0)}"]
    for i, (t, f) in enumerate(d["inputs"]):
        for rail, level in ((t, 1), (f, 0)):
            node = rail.lower()
            trains = runs_of([c for c, v in enumerate(hist) if v[i] == level])
            if not trains:
                lines.append(f"VR{rail} {node} 0 DC 0")
            # one PULSE train per run of high cycles, stacked in series
            taps = [node] + [f"{node}_t{j}" for j in range(1, len(trains))] + ["0"]
            for j, (first, count) in enumerate(trains):
                lines.append(f"VR{rail}_{j} {taps[j]} {taps[j + 1]} {pulse(vdd, first, count, LAG)}")
    for o in d["outputs"]:
        lines.append(f"CL{o} {o.lower()} 0 {CLOAD:.6e}")
    lines.append(SOLVER)
    edge = f"v({clk})={mid} RISE={k + 1}"
    win = f"FROM={t0:.6e} TO={t0 + PERIOD:.6e}"
    lines += [".control", "set num_threads=1",
              f"tran {STEP_MAX:.3e} {t0 + PERIOD + EDGE:.6e} 0 {STEP_MAX:.3e}",
              "let rf_psup = -v(vdd) * vsup#branch",
              f"let rf_pclk = -v({clk}) * vck#branch",
              f"meas tran rf_t0 WHEN {edge}",
              f"meas tran rf_esup INTEG rf_psup {win}",
              f"meas tran rf_eclk INTEG rf_pclk {win}"]
    for n in inner_nodes(gate, netlist):
        lines.append(f"meas tran rf_v_{n.lower()} FIND v(xdut.{n.lower()}) WHEN {edge}")
    for j, o in enumerate(d["outputs"]):
        v = f"v({o.lower()})"
        lines += [f"meas tran rf_d{j} TRIG v({clk}) VAL={mid} RISE={k + 1} "
                  f"TARG {v} VAL={mid} RISE=1 TD={t0:.6e}",
                  f"meas tran rf_pf{j} TRIG v({clk}) VAL={mid} FALL={k + 1} "
                  f"TARG {v} VAL={mid} FALL=1 TD={t0 + HALF - EDGE:.6e}",
                  f"meas tran rf_pk{j} MAX {v} FROM={t0:.6e} TO={t0 + HALF:.6e}",
                  f"meas tran rf_at{j} FIND {v} AT={t0:.6e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- one pair ------------------------------------------------------------------------------------

def measure_pair(job):
    """Row of one (previous, current) pair: inner nodes, energies, delay, errors."""
    gate, netlist, corner, prev, cur, before, run_dir = job
    d = describe(gate)
    vdd = spice.CORNERS[corner]["vdd"]
    hist = history(prev, cur, before)
    t0 = clk_edge(len(hist) - 1)
    start = time.monotonic()
    _, m = spice.run(deck(gate, netlist, corner, hist), run_dir, "refigure")
    where = f"{gate} {corner} {label(prev)}->{label(cur)}"
    errors = []

    def get(name):
        if name not in m:
            errors.append(f"{where}: measure {name} failed ({run_dir}/refigure.out)")
            return math.nan
        return m[name]

    if abs(get("rf_t0") - t0) > 1e-12:
        errors.append(f"{where}: CLK edge at {m.get('rf_t0')} s, not {t0} s")
    row = dict(prev=label(prev), cur=label(cur))
    for n in inner_nodes(gate, netlist):
        row[f"V{n}"] = get(f"rf_v_{n.lower()}")
    row["E_fJ"] = get("rf_esup") * 1e15
    row["Eclk_fJ"] = get("rf_eclk") * 1e15
    want = raised(gate, cur)
    rose = []
    for j, o in enumerate(d["outputs"]):
        if get(f"rf_at{j}") >= vdd / 2:
            errors.append(f"{where}: {o} = {m[f'rf_at{j}']:.3f} V at the CLK edge, not precharged")
        high = get(f"rf_pk{j}") > vdd / 2
        if high != (o == want):
            errors.append(f"{where}: {o} {'rises' if high else 'stays low'} (peak "
                          f"{m.get(f'rf_pk{j}', math.nan):.3f} V), function raises {want}")
        if high:
            rose.append((o, m.get(f"rf_d{j}", math.nan), m.get(f"rf_pf{j}", math.nan)))
    row["expected"] = want
    row["out"] = rose[0][0] if len(rose) == 1 else None
    row["delay_ps"] = rose[0][1] * 1e12 if len(rose) == 1 else math.nan
    row["precharge_ps"] = rose[0][2] * 1e12 if len(rose) == 1 else math.nan
    if len(rose) == 1 and not math.isfinite(row["delay_ps"]):
        errors.append(f"{where}: no CLK->{row['out']} delay")
    row["errors"] = errors
    row["run_s"] = time.monotonic() - start
    return row


# ---- statistics (own code) -------------------------------------------------------------------

def _pct(a, b):
    """|a - b| / max(a, b) in %."""
    return abs(a - b) / max(a, b) * 100


def summarise(gate, corner, netlist, rows):
    d = describe(gate)
    y, y_n = d["outputs"]
    e = [r["E_fJ"] for r in rows]
    e_mean = statistics.fmean(e)
    e_min, e_max = min(e), max(e)
    inner = inner_nodes(gate, netlist)
    spread = {}
    for n in inner:
        by_cur = {}
        for r in rows:
            by_cur.setdefault(r["cur"], []).append(r[f"V{n}"])
        spread[n] = {c: max(v) - min(v) for c, v in sorted(by_cur.items())}
    worst = [s for sp in spread.values() for s in sp.values()]
    dy = [r["delay_ps"] for r in rows if r["out"] == y]
    dyn = [r["delay_ps"] for r in rows if r["out"] == y_n]
    delays = [r["delay_ps"] for r in rows]
    mean_y = statistics.fmean(dy) if dy else math.nan
    mean_yn = statistics.fmean(dyn) if dyn else math.nan
    return dict(
        bench=BENCH, gate=gate, corner=corner, netlist=str(netlist), prev_cycles=PREV,
        solver=SOLVER, step_max_ps=STEP_MAX * 1e12, period_ns=PERIOD * 1e9, lag_ps=LAG * 1e12,
        cload_fF=CLOAD * 1e15, inner=inner, rows=rows,
        errors=[x for r in rows for x in r["errors"]],
        E_mean_fJ=e_mean, E_min_fJ=e_min, E_max_fJ=e_max,
        Eclk_mean_fJ=statistics.fmean(r["Eclk_fJ"] for r in rows),
        ned=(e_max - e_min) / e_max, nsd=statistics.pstdev(e) / e_mean,
        memory_spread_V=spread, memory_effect_mV=max(worst) * 1e3 if worst else None,
        delay_Y_ps=mean_y, delay_YN_ps=mean_yn,
        delay_balance_pct=_pct(mean_y, mean_yn) if dy and dyn else math.nan,
        delay_spread_pct=(_pct(max(delays), min(delays))
                          if all(math.isfinite(x) for x in delays) else math.nan),
        delay_max_ps=max(delays),
        precharge_Y_ps=statistics.fmean(r["precharge_ps"] for r in rows if r["out"] == y) if dy else math.nan,
        precharge_YN_ps=statistics.fmean(r["precharge_ps"] for r in rows if r["out"] == y_n) if dyn else math.nan,
    )


def workers(n_jobs):
    """Processes side by side: the cores this process may use, at most MAX_PROCS."""
    return max(1, min(MAX_PROCS, len(os.sched_getaffinity(0)), n_jobs))


def measure_many(specs, max_procs=None):
    """Results for [(gate, corner)] or [(gate, corner, netlist)] (another netlist of the
    gate, e.g. a sweep variant's): every pair of every spec in one pool of processes."""
    jobs, plan = [], []
    for spec in specs:
        gate, corner = spec[:2]
        net = str(spec[2] if len(spec) > 2 else gate_netlist(gate))
        if not Path(net).is_file():
            raise FileNotFoundError(f"{net} missing: run the extraction first (make pex)")
        vals = input_values(gate)
        pairs = [(p, c) for p in vals for c in vals]
        plan.append((gate, corner, net, len(pairs)))
        jobs += [(gate, net, corner, p, c, (),
                  str(paths.build("refigure", "runs", gate, corner, f"{label(p)}_{label(c)}")))
                 for p, c in pairs]
    t = time.monotonic()
    with ProcessPoolExecutor(max_workers=max_procs or workers(len(jobs))) as ex:
        rows = iter(list(ex.map(measure_pair, jobs)))
    wall = time.monotonic() - t
    out = []
    for gate, corner, net, n in plan:
        res = summarise(gate, corner, net, [next(rows) for _ in range(n)])
        res["wall_s_all"] = wall
        res["procs"] = max_procs or workers(len(jobs))
        out.append(res)
    return out


def save(res, store=None):
    out = Path(store) if store else paths.build("refigure")
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{res['gate']}_{res['corner']}.json"
    p.write_text(json.dumps(res, indent=1))
    return p


# ---- comparison --------------------------------------------------------------------------------------

def figures(res):
    """The compared figures of a result (memory bench's or this bench's; same keys),
    with the shape of the energy range as two derived figures."""
    f = {k: res.get(k) for k in FIGURES if k in res}
    if None not in (res.get("E_max_fJ"), res.get("E_min_fJ"), res.get("E_mean_fJ")):
        f["E_max_above_mean_fJ"] = res["E_max_fJ"] - res["E_mean_fJ"]
        f["E_min_below_mean_fJ"] = res["E_mean_fJ"] - res["E_min_fJ"]
    return f


def tolerance(key, ref):
    """Allowed |ours - ref[key]| (docstring); ref: the reference's figures (the floors of
    NED, NSD and the percentages scale with its energies and delays)."""
    return tol_of(FIGURES[key][0], ref[key], ref)


def tol_of(kind, x, ref=None):
    """Allowed difference from a reference value x of figure type `kind`."""
    x = abs(x)
    if kind == "energy":
        return max(REL * x, E_FLOOR_FJ)
    if kind == "shape":
        return max(REL * (ref["E_max_fJ"] - ref["E_min_fJ"]), E_FLOOR_FJ)
    if kind == "ned":
        return max(REL * x, 2 * E_FLOOR_FJ / ref["E_max_fJ"])
    if kind == "nsd":
        return max(REL * x, E_FLOOR_FJ / ref["E_mean_fJ"])
    if kind == "mv":
        return max(REL * x, MV_FLOOR)
    if kind == "delay":
        return REL * x
    if kind == "points":
        return max(REL * x, 100 * 2 * D_FLOOR_PS / max(ref["delay_Y_ps"], ref["delay_YN_ps"]))
    raise KeyError(kind)


def _missing(x):
    return x is None or (isinstance(x, float) and math.isnan(x))


def agree(key, ours, ref, slack=0.0):
    """(ok, difference, tolerance) of figure `key`: ours against ref[key]; `slack` widens
    the tolerance by a printed number's rounding."""
    theirs = ref.get(key)
    if _missing(ours) or _missing(theirs):
        return _missing(ours) and _missing(theirs), None, None
    tol = tolerance(key, ref) + slack
    diff = ours - theirs
    return abs(diff) <= tol, diff, tol


def compare(ours, ref, slack=None, keys=None):
    """[dict(figure, ours, ref, diff, tol, ok)] over the figures both state.
    ours, ref: results or figure dicts; slack: {figure: extra tolerance}."""
    a, b = figures(ours), figures(ref)
    out = []
    for key in FIGURES:
        if key not in b or (keys and key not in keys):
            continue
        ok, diff, tol = agree(key, a.get(key), b, (slack or {}).get(key, 0.0))
        out.append(dict(figure=key, ours=a.get(key), ref=b[key], diff=diff, tol=tol, ok=ok))
    return out


def failures(rows):
    return [r for r in rows if not r["ok"]]


# per-pair figure -> type (the per-pair tables of the memory report)
ROW_FIGURES = {"E_fJ": "energy", "Eclk_fJ": "energy", "delay_ps": "delay"}


def compare_rows(ours, ref):
    """Per pair: the same output rises, and E, E CLK, delay and every inner node (in mV)
    agree by their type's tolerance. [] or a list of what differs; and the worst
    |difference| per figure."""
    theirs = {(r["prev"], r["cur"]): r for r in ref["rows"]}
    bad, worst = [], {}
    if sorted(theirs) != sorted((r["prev"], r["cur"]) for r in ours["rows"]):
        return ["the two benches measured different pairs"], worst
    for r in ours["rows"]:
        t = theirs[r["prev"], r["cur"]]
        where = f"{r['prev']}->{r['cur']}"
        if r["out"] != t["out"]:
            bad.append(f"{where}: {r['out']} rises here, {t['out']} in the reference")
        figs = dict(ROW_FIGURES, **{f"V{n}": "mv" for n in ours["inner"]})
        for key, kind in figs.items():
            scale = 1e3 if kind == "mv" else 1.0
            a, b = r[key] * scale, t[key] * scale
            d = abs(a - b)
            worst[key] = max(worst.get(key, 0.0), d)
            if not d <= tol_of(kind, b):
                bad.append(f"{where}: {key} {a:.4g} vs {b:.4g} (tolerance {tol_of(kind, b):.3g})")
    return bad, worst


# ---- the documents: the figures as printed -------------------------------------------------------

def _num(s):
    s = s.strip()
    return None if s in ("n/a", "") else float(s)


def _half(s):
    """Half a unit of the last printed digit of s."""
    s = s.strip()
    return 0.5 * 10 ** -(len(s.split(".")[1]) if "." in s else 0)


def _energy(cell):
    """'42.15 [42.02..42.33]' -> (mean, min, max) and their half units."""
    mean, rest = cell.split("[")
    lo, hi = rest.rstrip("] ").split("..")
    return [(_num(x), _half(x)) for x in (mean, lo, hi)]


def _with_shape(fig, slack, e_half):
    fig["E_max_above_mean_fJ"] = fig["E_max_fJ"] - fig["E_mean_fJ"]
    fig["E_min_below_mean_fJ"] = fig["E_mean_fJ"] - fig["E_min_fJ"]
    slack["E_max_above_mean_fJ"] = e_half[0] + e_half[2]
    slack["E_min_below_mean_fJ"] = e_half[0] + e_half[1]


def overhead_pct(res, base):
    """Energy overhead (%) of a switched form over its plain gate from this bench's results:
    (E from VDD + E CLK pin), means over the pairs."""
    return ((res["E_mean_fJ"] + res["Eclk_mean_fJ"]) / (base["E_mean_fJ"] + base["Eclk_mean_fJ"]) - 1) * 100


def overhead_agrees(ours_pct, ref_pct, slack_pct=0.0):
    """The energy ratios 1 + overhead agree within REL of the reference's (plus the
    printed half unit)."""
    return abs(ours_pct - ref_pct) <= REL * (100 + ref_pct) + slack_pct


def report_summary(text):
    """{(gate, corner): (figures, slack)} from the memory report's summary table; the
    printed energy overhead of a switched form (%, None for others) is in figures under
    "overhead_pct" (not one of FIGURES: test_refigure compares it on its own)."""
    out = {}
    summary = text.split("## Summary", 1)[1].split("\n## ", 1)[0]
    for ln in summary.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) < 13 or c[0] in ("gate", "") or c[0].startswith("---"):
            continue
        (em, hm), (lo, hl), (hi, hh) = _energy(c[6])
        fig = dict(memory_effect_mV=_num(c[3]), ned=_num(c[4]), nsd=_num(c[5]),
                   E_mean_fJ=em, E_min_fJ=lo, E_max_fJ=hi, Eclk_mean_fJ=_num(c[7]),
                   delay_Y_ps=_num(c[9]), delay_YN_ps=_num(c[10]),
                   delay_balance_pct=_num(c[11]), delay_spread_pct=_num(c[12]))
        slack = dict(memory_effect_mV=_half(c[3]), ned=_half(c[4]), nsd=_half(c[5]),
                     E_mean_fJ=hm, E_min_fJ=hl, E_max_fJ=hh, Eclk_mean_fJ=_half(c[7]),
                     delay_Y_ps=_half(c[9]), delay_YN_ps=_half(c[10]),
                     delay_balance_pct=_half(c[11]), delay_spread_pct=_half(c[12]))
        _with_shape(fig, slack, (hm, hl, hh))
        fig["overhead_pct"] = None if c[8] == "-" else float(c[8])
        slack["overhead_pct"] = None if c[8] == "-" else _half(c[8])
        out[c[0], c[2]] = (fig, slack)
    return out


def readme_table(text):
    """{cell: (figures, slack)} from the README's cell table (typ corner); a row that says
    `not measured` maps to None."""
    from qs import report
    out = {}
    body = report.readme_table(text) or ""
    for ln in body.splitlines()[2:]:
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) < 10:
            out[c[0]] = None
            continue
        (em, hm), (lo, hl), (hi, hh) = _energy(c[4])
        dy, dyn = c[9].split("/")
        fig = dict(E_mean_fJ=em, E_min_fJ=lo, E_max_fJ=hi, Eclk_mean_fJ=_num(c[5]),
                   ned=_num(c[6]), nsd=_num(c[7]), memory_effect_mV=_num(c[8]),
                   delay_Y_ps=_num(dy), delay_YN_ps=_num(dyn))
        slack = dict(E_mean_fJ=hm, E_min_fJ=hl, E_max_fJ=hh, Eclk_mean_fJ=_half(c[5]),
                     ned=_half(c[6]), nsd=_half(c[7]), memory_effect_mV=_half(c[8]),
                     delay_Y_ps=_half(dy), delay_YN_ps=_half(dyn))
        _with_shape(fig, slack, (hm, hl, hh))
        out[c[0]] = (fig, slack)
    return out


# ---- report ------------------------------------------------------------------------------------------

def _fmt(x, spec=".4g"):
    return "n/a" if _missing(x) else format(x, spec)


def write_report(results, checks, pair_checks=(), path=REPORT):
    """results: this bench's; checks: [(title, comparison rows)] (check_all);
    pair_checks: [(title, problems, worst)] (check_pairs)."""
    lines = ["# Independent re-measurement of the memory bench's figures", "",
             "qs/signoff/refigure.py: one ngspice run per (previous, current) pair, PULSE sources, "
             f"DC start + {PREV} cycles of the previous value, Gear integration, figures by ngspice "
             "`meas` (INTEG, FIND/WHEN, TRIG/TARG), statistics of its own. Conditions as the memory "
             f"bench: {PERIOD * 1e9:g} ns period, rails {LAG * 1e12:.0f} ps after CLK, "
             f"{CLOAD * 1e15:g} fF per output. Tolerance: {REL * 100:g} % of the reference figure, "
             f"with floors ({E_FLOOR_FJ:g} fJ, {D_FLOOR_PS:g} ps, {MV_FLOOR:g} mV) where 2 % is below "
             "what two benches agree to; energy shape, NED, NSD and the delay percentages are "
             "compared as the module docstring says. ratio = |difference| / tolerance (fails above 1).",
             ""]
    if results:
        runs = [r for res in results for r in res["rows"]]
        lines += [f"Bench: {len(runs)} ngspice runs, {sum(r['run_s'] for r in runs):.0f} s of runs, "
                  f"{results[0]['wall_s_all']:.0f} s wall on {results[0]['procs']} processes.", ""]
    worst = {}
    for title, rows in checks:
        if not title.endswith(STORED):
            continue
        for r in rows:
            ratio = 0.0 if r["tol"] is None else abs(r["diff"]) / r["tol"]
            if not r["ok"]:
                ratio = math.inf if r["tol"] is None else ratio
            if ratio >= worst.get(r["figure"], (-1,))[0]:
                worst[r["figure"]] = (ratio, title, r)
    lines += ["## Worst agreement per figure, against the stored results", "",
              "| figure | worst ratio | reference | this bench | difference | % of reference "
              "| tolerance | where |", "|---|---|---|---|---|---|---|---|"]
    for key in FIGURES:
        if key in worst:
            ratio, title, r = worst[key]
            pct = (_fmt(100 * r["diff"] / r["ref"], "+.3f") if r["diff"] is not None and r["ref"]
                   else "-")
            lines.append(f"| {FIGURES[key][1]} | {ratio:.2f} | {_fmt(r['ref'])} | {_fmt(r['ours'])} "
                         f"| {_fmt(r['diff'], '+.3g')} | {pct} | {_fmt(r['tol'], '.3g')} "
                         f"| {title.split(' vs ')[0]} |")
    lines += ["", "## Every check", "", "| check | result | worst ratio (figure) |", "|---|---|---|"]
    for title, rows in checks:
        bad = failures(rows)
        ratios = [(abs(r["diff"]) / r["tol"], r["figure"]) for r in rows if r["tol"]]
        w = max(ratios, default=(0.0, "-"))
        lines.append(f"| {title} | {'agrees' if not bad else 'DISAGREES: ' + ', '.join(r['figure'] for r in bad)} "
                     f"| {w[0]:.2f} ({w[1]}) |")
    if pair_checks:
        lines += ["", "## Per pair, against the stored rows", "",
                  "| check | result | worst E (fJ) | worst E CLK (fJ) | worst delay (ps) | worst inner node (mV) |",
                  "|---|---|---|---|---|---|"]
        for title, problems, w in pair_checks:
            v = max((x for k, x in w.items() if k.startswith("V")), default=None)
            lines.append(f"| {title} | {'agrees' if not problems else f'{len(problems)} differ'} "
                         f"| {_fmt(w.get('E_fJ'), '.3f')} | {_fmt(w.get('Eclk_fJ'), '.3f')} "
                         f"| {_fmt(w.get('delay_ps'), '.2f')} | {_fmt(v, '.2f')} |")
        lines += ["", "The kit WDDL gates' per-pair energies depend on the value before the previous one "
                  "(a stack node inside the kit cells that neither value drives keeps an older charge); "
                  "this bench starts every pair from the DC state, the memory bench from its de Bruijn "
                  "order, hence their larger per-pair differences (module docstring)."]
    lines.append("")
    for title, rows in checks:
        if failures(rows):
            lines += [f"## {title}", "", "| figure | reference | this bench | difference | tolerance | ok |",
                      "|---|---|---|---|---|---|"]
            lines += [f"| {FIGURES[r['figure']][1]} | {_fmt(r['ref'])} | {_fmt(r['ours'])} "
                      f"| {_fmt(r['diff'], '+.3g')} | {_fmt(r['tol'], '.3g')} | {'yes' if r['ok'] else 'NO'} |"
                      for r in rows]
            lines.append("")
    for r in results:
        if r["errors"]:
            lines += [f"bench errors {r['gate']} {r['corner']}:", ""] + [f"- {x}" for x in r["errors"][:10]] + [""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def gates():
    return GATES + wddl.NAMES


def documents():
    """(report summary {(gate, corner): (figures, slack)}, README {cell: (figures, slack) or None})."""
    text = memory.REPORT.read_text() if memory.REPORT.is_file() else ""
    summary = report_summary(text) if "## Summary" in text else {}
    return summary, readme_table((paths.ROOT / "README.md").read_text())


def check_all(results):
    """[(title, comparison rows)]: this bench against the stored memory results, the
    memory report's summary and the README's table, wherever they state the figure."""
    checks = []
    summary, readme = documents()
    for r in results:
        g, k = r["gate"], r["corner"]
        stored = memory.load(g, k)
        if stored is not None:
            checks.append((f"{g} {k}{STORED}", compare(r, stored)))
        if (g, k) in summary:
            fig, slack = summary[g, k]
            checks.append((f"{g} {k} vs reports/memory_effect.md", compare(r, fig, slack)))
        if k == "typ" and readme.get(g):
            fig, slack = readme[g]
            checks.append((f"{g} {k} vs README", compare(r, fig, slack)))
    return checks


def check_pairs(results):
    """[(title, problems, worst)] per result with a stored memory result."""
    out = []
    for r in results:
        stored = memory.load(r["gate"], r["corner"])
        if stored is not None:
            out.append((f"{r['gate']} {r['corner']}", *compare_rows(r, stored)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gates", nargs="*", help="default: every cell and every WDDL gate")
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    a = ap.parse_args(argv)
    results = measure_many([(g, k) for g in (a.gates or gates()) for k in a.corners])
    for r in results:
        save(r)
    checks = check_all(results)
    write_report(results, checks, check_pairs(results))
    bad = 0
    for title, rows in checks:
        f = failures(rows)
        bad += len(f)
        print(f"{title}: " + ("agrees" if not f else ", ".join(
            f"{x['figure']} {x['ours']:.4g} vs {x['ref']:.4g} (tol {x['tol']:.3g})" if x["tol"] else x["figure"]
            for x in f)))
    errs = [e for r in results for e in r["errors"]]
    print("\n".join(errs[:20]))
    print(REPORT)
    return 1 if bad or errs else 0


if __name__ == "__main__":
    sys.exit(main())
