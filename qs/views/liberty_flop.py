"""Liberty model of the sense-amplifier flip-flops (qs_saffr_1, qs_saffsc_1): characterisation
with ngspice and the cell text; qs.views.liberty writes it after the gates.

Timing discipline (cdl/qs_saffr_1.cdl): capture at the CLK FALL (the master sense amplifier
resolves while the rails still hold), launch at the CLK RISE (the slave, an SABL buffer,
evaluates the master: Q or Q_N rises), both outputs back to 0 after the CLK fall (precharge).
How the flip-flop is modelled (also stated in each .lib header):
  * ff (IQ, IQN): clocked_on "!CLK", next_state "D" (scan: "(D&!SE)|(SI&SE)"), clear
    "!RESET_B". Q : "IQ", Q_N : "IQN": STA times Q and Q_N as register outputs launched by
    the CLK rise; that they return to 0 in precharge is the falling_edge arc, not the function.
  * CLK -> Q, Q_N: rising_edge (cell_rise, rise_transition: the evaluation showing the
    captured value) and falling_edge (cell_fall, fall_transition: the precharge). Each entry
    is the worst over the value shown and the value shown the cycle before. Every edge has a
    phase of its own (HOLD after it): an evaluation follows a long CLK low phase, the master
    static (a short low phase evaluates faster, 4 % at slow: the long one is the worst case).
  * RESET_B -> Q: clear, positive_unate, cell_fall; RESET_B -> Q_N: clear, negative_unate,
    cell_rise: RESET_B falls while the slave shows 1.
  * D, D_N (SE, SI, SI_N): setup_falling and hold_falling against CLK, rise_constraint = the
    pin rising, fall_constraint = the pin falling, index_1 the pin's slew, index_2 CLK's
    (SCAN_SLEWS = indices 0, 2, 3 of liberty.SLEWS; the last is the inputs' max_transition). For a rail r (partner r'):
      setup rise  r rises o before the CLK fall, r' low:            pass = r's value captured
      hold fall   r rose normally and falls o after the CLK fall:  pass = r's value
      setup fall  r, high since the cycle before, falls o before,
                  r' rises normally:                               pass = r''s value
      hold rise   r' rose normally, r rises o after the CLK fall:  pass = r''s value
    SE rising selects SI, falling D (D and SI carry opposite values; each value tried).
    A setup-rise rail falls with the precharge (LAG after the CLK fall), or 1 ps after its
    rise where it rose later (an SABL rail never stays high through the precharge).
    A pass = the value shown at the next evaluation with Q and Q_N within RAIL of their rails.
    Every probe starts from a reset (RESET_B low at the DC point, released half a phase
    before the first CLK rise; recovery: released by the searched edge), then captures the
    previous value: the master's inner nodes keep a trace of the cycles before, so the start
    is part of the definition.
    The master's inner nodes keep a trace of the cycle before, so a capture with no data
    gives the previous value or its opposite depending on the cycle time and the corner
    (found by simulation): every search starts after the previous capture whose no-data
    outcome is the value NOT wanted (the worst case, `against`).
  * RESET_B: recovery_falling / removal_falling (rise_constraint: the release before / after
    the CLK fall; pass = 1 / 0 captured), min_pulse_width_low (the worst of a pulse while the
    slave shows 1: pass = Q, Q_N at 0, 1 (RAIL) at the CLK fall and the next capture, of 1,
    right; and a pulse while CLK is low after a capture of 1: pass = 0 shown next). The
    pulse in the evaluation is not judged by a capture without rails (outside the timing
    discipline: its outcome is the master's trace of earlier cycles, not the pulse's work).
  * CLK: clock, min_pulse_width_high / low: the shortest phases after which the value shown
    in that phase and the next capture are right (each captured value), at the middle slew
    (MPW_SLEW, as RESET_B's min_pulse_width_low): a scalar figure must hold for the clocks a
    design has; at the fastest slew it was the cell's own limit, short for slower clocks.
  * A search window's lower end (offsets -(WINDOW_PS + half the ramps), pulses one ramp)
    that passes is the figure: the earliest offset or shortest pulse the probe cycle
    expresses (conservative: the cell needs no more).
  * internal_power on the CLK arcs: supply energy of the evaluation (minus C*V^2 for the rising
    output) or the precharge, on the output that moves; RESET_B -> Q_N: the reset phase up to
    Q_N settled within liberty.SETTLED (RESET_B low with CLK high then draws a static
    current, the leakage state "CLK&!RESET_B", not the edge's energy).
  * Pin capacitance: charge from the pin's source over its edge / VDD, worst over the edges of
    the delay run at the middle slew: the pin moves alone in a settled cell (HOLD after the
    CLK edge), its own capacitance as the gates' (a rail moving LAG after CLK meets the
    master still moving: that charge is the CLK edge's). Leakage: precharge (each stored
    value, averaged) and each evaluated value, and RESET_B low (CLK low, high): a static
    current, states of their own; cell_leakage_power = the mean of the RESET_B-high states.
Searches: bisection on the offset, every search one probe a round; a round's probes run in
`workers` ngspice processes, each process altering the sources probe after probe (one model
load per process). Units: ns, pF, pJ, pW.
"""
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS, FLOPS, input_pins
from qs.signoff import spice
from qs.views import liberty
from qs.views.liberty import LOADS, SLEWS, num, ramp_ps

SCAN_SLEWS = (0, 2, 3)      # liberty.SLEWS indices of the constraint tables (pin slew x CLK slew);
                            # the last is every input's max_transition: with a 2.5 ns ramp the
                            # sense amplifier misses a rising rail even at schematic level
MPW_SLEW = liberty.MID      # SLEWS index of the pulse-width searches: the middle slew, as the pin
                            # capacitances (a scalar figure; at the fastest slew it was the cell's
                            # own limit, optimistic for any slower clock: 16 % short at slow)
LAG = 150                   # ps: rails move this long after CLK has finished its edge (an SABL stage)
SETTLE = 1000               # ps of margin in each phase of a probe
READ = 1000                 # ps after the readout CLK rise (its 50 % point) at which outputs are read
RAIL = 0.1                  # an output read as a value lies within 10 % of VDD of its rail
PROBE_LOAD = LOADS[1]       # pF on Q and Q_N in the searches
PROBE_TMAX = 0.03           # ns: at 1 ns the sense amplifier, deciding from a small difference, resolved wrong in ngspice
                            # (a slow-slew setup probe of the schematic); at 0.1 ns boundaries still moved by 5 to 10 ps
                            # (hold probes: typ middle, slow light); 0.03 ns gives the 0.01 ns outcomes
RETRIES = 3                 # a probe ending with "Timestep too small" runs again with a finer TMAX
RES_PS, RES_REL = 2.0, 0.001    # search resolution: 2 ps + 0.1 % of the two ramps (the figure is the bracket's
                                # passing end: at 1 % it lay up to 44 ps above the boundary at the slowest slews)
WINDOW_PS = 600.0           # search window: +- (600 ps + half the two ramps): the extracted master holds a late rail for longer than 200 ps
HOLD = liberty.HOLD_EVAL    # ps after an edge of the delay run: outputs settle within 1 %
STATIC_T = 1.0              # ns: the static supply current of a phase is read over its last STATIC_T
RESET_SHOW = 600            # ps after CLK rise (its end) before a reset pulse in a searched evaluation
LEAK_T = liberty.LEAK_T


def at_rail(v, level):
    """An output voltage (fraction of VDD) reads as `level` (0 or 1): within RAIL of it."""
    return abs(v - level) <= RAIL


def resolution(rc, rd):
    """Bisection stops when the bracket is this narrow (ps), rc/rd the CLK and pin ramps."""
    return RES_PS + RES_REL * (rc + rd)


# ---- pins and values ---------------------------------------------------------------------
def pairs(cell):
    """{path: (true rail, false rail)}: "D" and, for the scan flop, "SI"."""
    c = CELLS[cell]
    out = {"D": c["inputs"][0]}
    if c["scan"]:
        out["SI"] = c["scan"][1]
    return out


def rail_value(cell, rail):
    """(path, value the rail stands for)."""
    for path, (t, f) in pairs(cell).items():
        if rail in (t, f):
            return path, int(rail == t)
    raise KeyError(rail)


def rail_of(cell, path, value):
    t, f = pairs(cell)[path]
    return t if value else f


def constrained_pins(cell):
    c = CELLS[cell]
    out = list(c["inputs"][0])
    if c["scan"]:
        out += [c["scan"][0], *c["scan"][1]]
    return out


# ---- waveforms -----------------------------------------------------------------------------
class Waves:
    """PWL sources built from 50 % crossing times (ps), one ramp per edge."""

    def __init__(self, vdd, levels):
        self.vdd, self.w = vdd, {p: [(0.0, float(v))] for p, v in levels.items()}

    def level(self, pin):
        return self.w[pin][-1][1]

    def edge(self, pin, t50, level, ramp):
        v0 = self.level(pin)
        if v0 == level:
            return
        t0 = t50 - ramp / 2
        if t0 < self.w[pin][-1][0]:
            raise ValueError(f"{pin}: edge at {t50:.1f} ps overlaps the one before")
        self.w[pin] += [(t0, v0), (t0 + ramp, float(level))]

    def pwl(self, pin):
        return " ".join(f"{t:.3f}p {v * self.vdd:.6g}" for t, v in self.w[pin])

    def corners(self):
        return np.unique(np.array([t for w in self.w.values() for t, _ in w])) / 1000


def input_levels(cell):
    """Every input low but RESET_B."""
    return {p: int(p == CELLS[cell]["reset"]) for p in input_pins(cell)}


# ---- one probe: lead-in capture, test cycle, readout --------------------------------------
def probe(cell, corner, kind, pin, cs, ds, o, value, prev):
    """(Waves, checks, tstop): checks = [(time ps, output, level)] that pass the probe.

    kind: setup_rise, hold_fall, setup_fall, hold_rise (pin a rail or SE), recovery,
    removal (pin RESET_B), nodata (no test data; checks read the value shown as `value`),
    mpw_high, mpw_low (pin CLK, o = the phase), mpw_reset_eval, mpw_reset_low (o = the pulse).
    value: the value a pass shows; prev: the value captured in the lead-in cycle (None: none)."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    q, qn = c["outputs"]
    rc, rd = ramp_ps(SLEWS[cs]), ramp_ps(SLEWS[ds])
    h = LAG + SETTLE + 2 * (rc + rd)
    wv = Waves(spice.CORNERS[corner]["vdd"], input_levels(cell))
    rise = lambda k: (2 * k + 1) * h                               # CLK 50 % times
    fall = lambda k: (2 * k + 2) * h
    up = lambda t: t + rc / 2 + LAG + rd / 2                       # a rail's normal edge after a CLK edge
    path = lead_path(cell, kind, pin)
    se = c["scan"][0] if c["scan"] else None
    if path == "SI":
        wv.w[se] = [(0.0, 1.0)]                                    # SE high from the start
    wv.w[rst] = [(0.0, 0.0)]                                       # a defined start: reset (the master's
    if kind != "recovery":                                         # clear needs Q or Q_N, so from the DC
        wv.edge(rst, h / 2, 1, rd)                                 # point it may not clear at all)
    clk_edges = [(rise(0), 1), (fall(0), 0), (rise(1), 1), (fall(1), 0), (rise(2), 1)]
    if kind == "mpw_high":
        clk_edges[3] = (rise(1) + o, 0)
        clk_edges[4] = (rise(1) + o + h, 1)
    if kind == "mpw_low":
        clk_edges[4] = (fall(1) + o, 1)
    f1, r2 = clk_edges[3][0], clk_edges[4][0]
    for t, lv in clk_edges:
        wv.edge(clk, t, lv, rc)
    if prev is not None:                                           # lead-in capture of prev
        r = rail_of(cell, path, prev)
        wv.edge(r, up(rise(0)), 1, rd)
        if not (kind == "setup_fall" and r == pin):
            wv.edge(r, up(fall(0)), 0, rd)
    normal = lambda r: (wv.edge(r, up(rise(1)), 1, rd), wv.edge(r, up(f1), 0, rd))
    checks = [(r2 + rc / 2 + READ, q, value), (r2 + rc / 2 + READ, qn, 1 - value)]
    if kind in ("setup_rise", "hold_fall", "setup_fall", "hold_rise") and pin != se:
        partner = rail_of(cell, path, 1 - rail_value(cell, pin)[1])
        if kind == "setup_rise":
            wv.edge(pin, f1 - o, 1, rd)
            wv.edge(pin, max(up(f1), f1 - o + rd + 1), 0, rd)
        elif kind == "hold_fall":
            wv.edge(pin, up(rise(1)), 1, rd)
            wv.edge(pin, f1 + o, 0, rd)
        elif kind == "setup_fall":
            wv.edge(pin, f1 - o, 0, rd)
            normal(partner)
        else:
            normal(partner)
            wv.edge(pin, f1 + o, 1, rd)
    elif pin == se:                                                # SE: D and SI carry opposite values
        sel_after = kind in ("setup_rise", "hold_fall")            # SI selected when a pass
        d_val = 1 - value if sel_after else value
        normal(rail_of(cell, "D", d_val))
        normal(rail_of(cell, "SI", 1 - d_val))
        t = f1 - o if kind.startswith("setup") else f1 + o
        wv.edge(se, t, int(kind.endswith("rise")), rd)
    elif kind == "recovery":
        wv.edge(rst, f1 - o, 1, rd)
        normal(rail_of(cell, "D", 1))
    elif kind == "removal":
        wv.edge(rst, rise(1) + rc / 2 + LAG, 0, rd)
        wv.edge(rst, f1 + o, 1, rd)
        normal(rail_of(cell, "D", 1))
    elif kind == "mpw_high":                                       # the rail as from an SABL gate: rises
        normal(rail_of(cell, path, value))                         # LAG after the CLK rise (a rail waiting
        checks += [(f1, q, prev), (f1, qn, 1 - prev)]              # through CLK low is outside the discipline)
    elif kind == "mpw_low":
        normal(rail_of(cell, path, value))
        checks += [(r2, q, 0), (r2, qn, 0)]
    elif kind == "mpw_reset_eval":                                 # slave shows 1, the pulse clears it:
        t = rise(1) + rc / 2 + RESET_SHOW                          # 0 shown at the CLK fall, then the
        wv.edge(rst, t, 0, rd)                                     # capture of `value` (rails as usual:
        wv.edge(rst, t + o, 1, rd)                                 # no capture without one) shown next
        normal(rail_of(cell, path, value))
        checks += [(f1, q, 0), (f1, qn, 1)]
    elif kind == "mpw_reset_low":                                  # 1 stored, CLK low, the pulse stores 0
        normal(rail_of(cell, path, 1))
        t = up(f1) + rd + LAG
        wv.edge(rst, t, 0, rd)
        wv.edge(rst, t + o, 1, rd)
    elif kind != "nodata":
        raise ValueError(kind)
    return wv, checks, checks[0][0] + 1


def lead_path(cell, kind, pin):
    """The pair SE selects at the lead-in capture: SI for the SI rails and for SE falling."""
    c = CELLS[cell]
    if pin in pairs(cell).get("SI", ()) or (c["scan"] and pin == c["scan"][0] and kind.endswith("fall")):
        return "SI"
    return "D"


def probe_window(kind, cs, ds):
    """(lo, hi) ps: the first bracket of a search (lo expected to fail, hi to pass)."""
    rc, rd = ramp_ps(SLEWS[cs]), ramp_ps(SLEWS[ds])
    if kind in ("mpw_high", "mpw_low"):
        return rc, LAG + SETTLE + 2 * (rc + rd)
    if kind.startswith("mpw_reset"):
        return rd, SETTLE
    w = WINDOW_PS + (rc + rd) / 2
    if kind.startswith("hold"):     # up to the end of the CLK low phase (less a ramp): at slow the
        return -w, SETTLE + rc + 2 * rd     # master is disturbed by a rail rising 631 ps after the fall
    return -w, w


def deck_head(cell, corner, netlist, loads, wv=None):
    """One instance per load, each with its own sources (wv's waveforms, or flat ones that
    the probes alter) and VDD source: a source's charge is its instance's."""
    c = CELLS[cell]
    vdd = spice.CORNERS[corner]["vdd"]
    pins = input_pins(cell)
    s = [spice.header(corner) + f".include {netlist}\n"]
    for i, load in enumerate(loads):
        s += [f"v{p.lower()}_{i} {p.lower()}_{i} 0 pwl({wv.pwl(p) if wv else '0 0 1p 0'})\n" for p in pins]
        conn = {p: f"{p.lower()}_{i}" for p in pins}
        conn.update({o: f"{o.lower()}_{i}" for o in c["outputs"]}, VDD=f"vdd_{i}", VSS="0")
        s.append(f"vvdd_{i} vdd_{i} 0 {vdd}\n" + spice.instance(f"x{i}", cell, netlist, conn) + "\n")
        s += [f"cl_{o.lower()}_{i} {o.lower()}_{i} 0 {load}p\n" for o in c["outputs"]]
    return "".join(s)


def run_probes(job, tmax=PROBE_TMAX):
    """One ngspice process: the probes one after the other -> [pass] (or for nodata probes,
    the value shown: 1, 0 or None). A probe that ngspice ends with "Timestep too small" is run
    again alone with tmax * liberty.RETRY (see liberty.RETRY), at most RETRIES times."""
    cell, corner, netlist, run_dir, specs = job
    pins = input_pins(cell)
    ctl = [liberty.ONE_THREAD.strip()]
    built = []
    for n, spec in enumerate(specs):
        wv, checks, tstop = probe(cell, corner, *spec)
        built.append(checks)
        ctl += [f"alter @v{p.lower()}_0[pwl] = [ {wv.pwl(p).replace('p ', 'e-12 ')} ]" for p in pins]
        ctl.append(f"tran 1p {tstop:.3f}p 0 {tmax:g}n")
        ctl += [f"meas tran p{n}_{k} find v({o.lower()}_0) at={t:.3f}p" for k, (t, o, _) in enumerate(checks)]
        ctl.append("destroy all")
    deck = deck_head(cell, corner, netlist, [PROBE_LOAD]) + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    try:
        _, meas = spice.run(deck, run_dir)
    except RuntimeError:
        text = (Path(run_dir) / "deck.out").read_text()
        if "Timestep too small" not in text or tmax < PROBE_TMAX * liberty.RETRY ** RETRIES:
            raise
        meas = spice.measures(text)
    vdd = spice.CORNERS[corner]["vdd"]
    out = []
    for n, (spec, checks) in enumerate(zip(specs, built)):
        if any(f"p{n}_{k}" not in meas for k in range(len(checks))):
            out += run_probes((cell, corner, netlist, f"{run_dir}_retry{n}", [spec]), tmax * liberty.RETRY)
            continue
        got = [meas[f"p{n}_{k}"] / vdd for k in range(len(checks))]
        if spec[0] == "nodata":
            shown = [v for v in (1, 0) if at_rail(got[0], v) and at_rail(got[1], 1 - v)]
            out.append(shown[0] if shown else None)
        else:
            out.append(all(at_rail(g, lv) for g, (_, _, lv) in zip(got, checks)))
    return out


def run_round(ex, cell_jobs, root, tag, workers):
    """cell_jobs: {(cell, corner): (netlist, [spec])} -> {(cell, corner): [result]}, the specs
    split into `workers` processes per (cell, corner)."""
    futs = {}
    for (cell, corner), (net, specs) in cell_jobs.items():
        n = max(1, min(workers, len(specs)))
        chunks = [specs[i::n] for i in range(n)]
        futs[(cell, corner)] = [
            (ch, ex.submit(run_probes, (cell, corner, net, str(root / f"{cell}_{corner}_{tag}_{i}"), ch)))
            for i, ch in enumerate(chunks) if ch]
    out = {}
    for key, parts in futs.items():
        res = {}
        for ch, f in parts:
            res.update(zip(map(tuple, ch), f.result()))
        out[key] = res
    return out


# ---- the searches --------------------------------------------------------------------------
def searches(cell):
    """[(kind, pin, cs, ds, value, prev or "against")] of one cell; value: what a pass shows."""
    c = CELLS[cell]
    se = c["scan"][0] if c["scan"] else None
    out = []
    grid = [(cs, ds) for cs in SCAN_SLEWS for ds in SCAN_SLEWS]
    for pin in constrained_pins(cell):
        for kind in ("setup_rise", "hold_fall", "setup_fall", "hold_rise"):
            for cs, ds in grid:
                if pin == se:
                    out += [(kind, pin, cs, ds, v, "against") for v in (1, 0)]
                    continue
                v = rail_value(cell, pin)[1]
                if kind == "setup_fall":
                    out.append((kind, pin, cs, ds, 1 - v, v))
                else:
                    out.append((kind, pin, cs, ds, v if kind in ("setup_rise", "hold_fall") else 1 - v, "against"))
    for cs, ds in grid:
        out += [("recovery", c["reset"], cs, ds, 1, None), ("removal", c["reset"], cs, ds, 0, 1)]
    mid = MPW_SLEW                   # pulse widths at the middle slew (see MPW_SLEW)
    out += [(k, c["clock"], mid, mid, v, 1 - v) for k in ("mpw_high", "mpw_low") for v in (1, 0)]
    out += [("mpw_reset_eval", c["reset"], mid, mid, 1, 1), ("mpw_reset_low", c["reset"], mid, mid, 0, 0)]
    return out


def bias_groups(cell, specs):
    """(cs, ds, path) whose no-data outcome a search needs."""
    return sorted({(s[2], s[3], lead_path(cell, s[0], s[1])) for s in specs if s[5] == "against"})


def against(bias, value):
    """The previous capture whose no-data outcome is not `value` ({prev: shown} -> prev); the
    opposite of `value` when none is (a missing rail then shows `value` whatever came before)."""
    ok = [p for p in (1 - value, value) if bias[p] is not None and bias[p] != value]
    return ok[0] if ok else 1 - value


def search_all(cells, corners, nets, ex, root, workers):
    """({(cell, corner): {search spec: (lo, hi)}}, {(cell, corner): [spec]}): hi is the smallest
    passing offset found; the second lists the searches whose window has no passing end (the
    cell captures wrong there: its figure is the window's end, the cell is marked dont_use)."""
    specs = {(cell, corner): searches(cell) for cell in cells for corner in corners}
    # the no-data outcome after each previous capture, per group
    jobs = {k: (nets[k], [("nodata", "D" if g[2] == "D" else rail_of(k[0], "SI", 1), g[0], g[1], 0, 0, p)
                             for g in bias_groups(k[0], s) for p in (0, 1)]) for k, s in specs.items()}
    shown = run_round(ex, jobs, root, "bias", workers)
    for (cell, corner), s in specs.items():
        res = shown[(cell, corner)]
        for i, spec in enumerate(s):
            if spec[5] == "against":
                path = lead_path(cell, spec[0], spec[1])
                key = lambda p: ("nodata", "D" if path == "D" else rail_of(cell, "SI", 1), spec[2], spec[3], 0, 0, p)
                s[i] = spec[:5] + (against({p: res[key(p)] for p in (0, 1)}, spec[4]),)
    state = {k: {sp: probe_window(sp[0], sp[2], sp[3]) for sp in s} for k, s in specs.items()}
    # the bracket ends, then bisection
    ends = run_round(ex, {k: (nets[k], [probe_spec(sp, x) for sp, b in st.items() for x in b])
                          for k, st in state.items()}, root, "ends", workers)
    failed = {k: [] for k in state}
    for k, st in state.items():
        for sp, (lo, hi) in st.items():
            if not ends[k][probe_spec(sp, hi)]:        # no pass in the window: a capture that fails
                failed[k].append(sp)
                st[sp] = (hi, hi)
            elif ends[k][probe_spec(sp, lo)]:          # no fail in the window: its end is the figure
                st[sp] = (lo, lo)
    for r in range(64):
        todo = {k: [(sp, (lo + hi) / 2) for sp, (lo, hi) in st.items()
                    if hi - lo > resolution(ramp_ps(SLEWS[sp[2]]), ramp_ps(SLEWS[sp[3]]))]
                for k, st in state.items()}
        todo = {k: v for k, v in todo.items() if v}
        if not todo:
            return state, failed
        got = run_round(ex, {k: (nets[k], [probe_spec(sp, x) for sp, x in v]) for k, v in todo.items()},
                        root, f"r{r}", workers)
        for k, v in todo.items():
            for sp, x in v:
                lo, hi = state[k][sp]
                state[k][sp] = (lo, x) if got[k][probe_spec(sp, x)] else (x, hi)
    raise RuntimeError("bisection did not converge")


def probe_spec(sp, x):
    """The probe() arguments of search `sp` at offset x (ps, rounded to 0.001)."""
    kind, pin, cs, ds, value, prev = sp
    return (kind, pin, cs, ds, round(x, 3), value, prev)


# ---- delays, transitions, energies, pin capacitances: one run per slew, a load per instance --
SEQUENCE = (0, 1, 1, 0, 0, 1, 0)   # captures: each value shown after each value; the reset hits the last 1 shown


def delay_waves(cell, corner, si):
    """(Waves, phases): the sequence at slew index si on every pin; phases [dict(t0, t1, kind,
    out, rise, edge)] with kind "clk" (CLK edge moving `out`), "reset" or "pin" (an input edge)."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    q, qn = c["outputs"]
    rp = ramp_ps(SLEWS[si])
    wv = Waves(spice.CORNERS[corner]["vdd"], input_levels(cell))
    se = c["scan"][0] if c["scan"] else None
    phases, t = [], 0.0
    shown = None

    def step(pin, level, out=None, rise=None, kind="pin"):
        nonlocal t
        t50 = t + liberty.OFFSET + rp / 2
        wv.edge(pin, t50, level, rp)
        length = liberty.OFFSET + rp + (HOLD if out else LAG + SETTLE)
        phases.append(dict(t0=t, t1=t + length, kind=kind, out=out, rise=rise, pin=pin, level=level,
                           edge=t50, measured=shown is not None))
        t += length

    wv.w[rst] = [(0.0, 0.0)]           # a defined start: reset, released before the first evaluation
    step(rst, 1)
    values = SEQUENCE
    for k, v in enumerate(values):
        out = None if shown is None else (q if shown else qn)
        step(clk, 1, out, True, "clk")                                         # evaluation shows `shown`
        r = rail_of(cell, "D", v)
        step(r, 1)
        if c["scan"]:
            step(rail_of(cell, "SI", 1 - v), 1)
        if k == len(values) - 1:                                              # slave shows 1: reset it
            step(rst, 0, qn, True, "reset")
            step(rst, 1)
            if se:
                step(se, 1)
                step(se, 0)
        step(clk, 0, qn if k == len(values) - 1 else out, False, "clk")       # precharge, capture v
        step(r, 0)
        if c["scan"]:
            step(rail_of(cell, "SI", 1 - v), 0)
        shown = v
    return wv, phases, t


def delay_run(job):
    """One slew, the loads in turn (each with its TRTOL, liberty.TRTOL) -> {load index:
    dict(arcs {(related, out, rise): [dict(delay, trans, energy)]}, caps {(pin, rise): [pF]})}."""
    cell, corner, si, netlist, run_dir = job
    c = CELLS[cell]
    wv, phases, tstop = delay_waves(cell, corner, si)
    save = " ".join([f"v({o.lower()}_0)" for o in c["outputs"]] + ["i(vvdd_0)"]
                    + [f"i(v{p.lower()}_0)" for p in input_pins(cell)])
    ctl = [liberty.ONE_THREAD.strip(), "set filetype=binary"]
    for k, load in enumerate(LOADS):
        ctl += [f"option trtol={liberty.TRTOL[k]:g}"] + [f"alter cl_{o.lower()}_0 = {load}p" for o in c["outputs"]]
        ctl += [f"tran 1p {tstop:.3f}p 0 {liberty.TMAX:g}n", f"write load{k}.raw {save}", "destroy all"]
    deck = (deck_head(cell, corner, netlist, [LOADS[0]], wv) + f".option reltol={liberty.RELTOL:g}\n"
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(deck, run_dir)
    res = {}
    for i, load in enumerate(LOADS):
        res[i] = delay_measure(cell, corner, wv, phases, tstop, Path(run_dir) / f"load{i}.raw", load)
    return res


def delay_measure(cell, corner, wv, phases, tstop, raw, load):
    """dict(arcs, caps) of one load's run (see delay_run)."""
    c = CELLS[cell]
    q = c["outputs"][0]
    vdd = spice.CORNERS[corner]["vdd"]
    w = liberty.read_raw(raw)
    tt = w["time"] * 1e9
    if tt[-1] < tstop / 1000 - 1e-6:
        raise RuntimeError(f"{raw}: the run stops at {tt[-1]:.3f} ns")
    corners = wv.corners()
    delivered = lambda qv, a, b: -(np.interp(b, tt, qv) - np.interp(a, tt, qv))
    qv = liberty.charge(tt, w["i(vvdd_0)"], corners) * 1e-9
    arcs, caps = {}, {}
    for ph in phases:
        a, b = ph["t0"] / 1000, ph["t1"] / 1000
        where = f"{raw}: {ph['pin']} {'rise' if ph['level'] else 'fall'} at {a:.3f} ns (load {load} pF)"
        if ph["measured"]:
            qp = liberty.charge(tt, w[f"i(v{ph['pin'].lower()}_0)"], corners) * 1e-9
            cq = delivered(qp, a, b) / vdd * 1e12
            caps.setdefault((ph["pin"], bool(ph["level"])), []).append(cq if ph["level"] else -cq)
        if not (ph["out"] and ph["measured"]):
            continue
        outs = [(ph["out"], ph["rise"])] + ([(q, False)] if ph["kind"] == "reset" else [])
        energy = delivered(qv, a, b) * vdd * 1e12 - (load * vdd * vdd if ph["rise"] else 0.0)
        if ph["kind"] == "reset":           # RESET_B low with CLK high draws a static current once the
            settled_at = liberty.crossing(tt, w[f"v({ph['out'].lower()}_0)"], (1 - liberty.SETTLED) * vdd, True, a)
            energy -= delivered(qv, b - STATIC_T, b) / STATIC_T * (b - settled_at) * vdd * 1e12   # slave flipped
        related = c["clock"] if ph["kind"] == "clk" else c["reset"]
        for o, rise in outs:
            v = w[f"v({o.lower()}_0)"]
            end = np.interp(b - liberty.OFFSET / 1000, tt, v) / vdd
            if not liberty.settled(end, float(rise)):
                raise RuntimeError(f"{where}: {o} ended at {end:.4f} VDD")
            tc = liberty.crossing(tt, v, vdd / 2, rise, a)
            t1 = liberty.crossing(tt, v, (liberty.LO if rise else liberty.HI) * vdd, rise, a)
            t2 = liberty.crossing(tt, v, (liberty.HI if rise else liberty.LO) * vdd, rise, a)
            if None in (tc, t1, t2):
                raise RuntimeError(f"{where}: no {o} edge")
            if not liberty.resolved(t2 - t1, liberty.max_step(tt, t1, t2)):
                raise liberty.Unresolved(f"{where}: the step does not resolve the {o} edge")
            arcs.setdefault((related, o, rise), []).append(
                dict(delay=tc - ph["edge"] / 1000, trans=t2 - t1, energy=energy if o == ph["out"] else None))
    return dict(arcs=arcs, caps=caps)


# ---- leakage ---------------------------------------------------------------------------------
def leakage(job):
    """{when: pW}: precharge (CLK low, the average of 0 and 1 stored), each value shown, and
    RESET_B low with CLK low and high (a static current: the reset fights the master)."""
    cell, corner, netlist, run_dir = job
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    q, qn = c["outputs"]
    vdd = spice.CORNERS[corner]["vdd"]
    states = [(0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1), (1, 0, 0), (1, 1, 0)]     # (captured, CLK, RESET_B)
    lines, checks = [], []
    rp = ramp_ps(SLEWS[0])
    ports = spice.subckt_ports(netlist, cell)
    for i, (v, high, rb) in enumerate(states):
        wv = Waves(vdd, input_levels(cell))
        for k in range(2):                                          # capture v twice, then stop
            wv.edge(clk, (2 * k + 1) * 2000, 1, rp)
            wv.edge(rail_of(cell, "D", v), (2 * k + 1) * 2000 + 300, 1, rp)
            wv.edge(clk, (2 * k + 2) * 2000, 0, rp)
            wv.edge(rail_of(cell, "D", v), (2 * k + 2) * 2000 + 300, 0, rp)
        wv.edge(clk, 5 * 2000, high, rp)
        wv.edge(rst, 5 * 2000 + 500, rb, rp)
        conn = {p: f"{p.lower()}_{i}" for p in ports}
        conn.update(VDD=f"vdd_{i}", VSS="0")
        lines.append(f"vvdd_{i} vdd_{i} 0 {vdd}")
        lines += [f"v{p.lower()}_{i} {p.lower()}_{i} 0 pwl({wv.pwl(p)})" for p in input_pins(cell)]
        lines.append(spice.instance(f"xs{i}", cell, netlist, conn))
        if rb:
            checks += [(f"{q.lower()}_{i}", v if high else 0), (f"{qn.lower()}_{i}", (1 - v) if high else 0)]
    end = LEAK_T + 12
    deck = (spice.header(corner) + liberty.LEAK_OPT + f".include {netlist}\n" + "\n".join(lines) + "\n"
            + ".control\n" + liberty.ONE_THREAD + f"tran 10p {end}n 0 {LEAK_T / 100}n\n"
            + "".join(f"meas tran lk_{i} find i(vvdd_{i}) at={end}n\n" for i in range(len(states)))
            + "".join(f"meas tran lv_{n} find v({n}) at={end}n\n" for n, _ in checks) + ".endc\n.end\n")
    _, meas = spice.run(deck, run_dir)
    for n, level in checks:
        if not liberty.settled(meas[f"lv_{n}"] / vdd, level):
            raise RuntimeError(f"{run_dir}: {n} = {meas[f'lv_{n}']:.3f} V, expected {level}")
    pw = [-meas[f"lk_{i}"] * vdd * 1e12 for i in range(len(states))]
    return {f"!{clk}&{rst}": (pw[0] + pw[1]) / 2, f"{clk}&{rst}&{q}&!{qn}": pw[2], f"{clk}&{rst}&!{q}&{qn}": pw[3],
            f"!{clk}&!{rst}": pw[4], f"{clk}&!{rst}": pw[5]}


# ---- characterisation ------------------------------------------------------------------------
def characterise_all(corners, source="pex", cells=FLOPS, workers=None):
    """{corner: {cell: dict(tables, caps, leak, constraints, mpw)}}."""
    nets = {}
    for cell in cells:
        nets[cell] = spice.netlist(cell, source)
        if not Path(nets[cell]).is_file():
            raise FileNotFoundError(f"no {source} netlist {nets[cell]}")
    n = spice.workers(workers)
    root = paths.build("liberty_flop", source)
    with ProcessPoolExecutor(max_workers=n) as ex:
        delays = {(cell, corner, si): ex.submit(delay_run, (cell, corner, si, str(nets[cell]),
                                                            str(root / f"{cell}_{corner}_s{si}")))
                  for corner in corners for cell in cells for si in reversed(range(len(SLEWS)))}
        leaks = {(cell, corner): ex.submit(leakage, (cell, corner, str(nets[cell]),
                                                     str(root / f"{cell}_{corner}_leak")))
                 for corner in corners for cell in cells}
        found, failed = search_all(cells, corners, {(c, k): str(nets[c]) for c in cells for k in corners},
                                   ex, root, n)
        out = {corner: {} for corner in corners}
        for corner in corners:
            for cell in cells:
                runs = {si: delays[(cell, corner, si)].result() for si in range(len(SLEWS))}
                out[corner][cell] = dict(collect(cell, runs), leak=leaks[(cell, corner)].result(),
                                         failed=sorted(map(str, failed[(cell, corner)])),
                                         **constraints(cell, found[(cell, corner)]))
    return out


def collect(cell, runs):
    """tables {(related, out, rise, quantity)}: 5 x 5, each entry the worst over the edges of
    that arc; caps {(pin, rise)}: the worst at the middle slew."""
    tables = {}
    for key in runs[0][0]["arcs"]:
        for qty in ("delay", "trans", "energy"):
            got = [[[x[qty] for x in runs[si][k]["arcs"][key] if x[qty] is not None] for k in range(len(LOADS))]
                   for si in range(len(SLEWS))]
            if all(cell_vals for row in got for cell_vals in row):
                tables[key + (qty,)] = [[max(v) for v in row] for row in got]
    caps = {key: max(v) for key, v in runs[liberty.MID][0]["caps"].items()}
    return dict(tables=tables, caps=caps)


def constraints(cell, found):
    """{constraints: {(pin, timing_type, rise): 3 x 3 ns}, mpw: {(pin, "high"|"low"): ns}}:
    the worst (largest) passing offset over the values a search was run for."""
    cons, mpw = {}, {}
    for sp, (lo, hi) in found.items():
        kind, pin = sp[0], sp[1]
        x = hi / 1000
        if kind.startswith("mpw"):
            key = (pin, "high" if kind == "mpw_high" else "low")
            mpw[key] = max(mpw.get(key, -math.inf), x)
            continue
        tt = {"recovery": "recovery_falling", "removal": "removal_falling"}.get(kind, kind.split("_")[0] + "_falling")
        rise = kind in ("recovery", "removal") or kind.endswith("rise")
        tab = cons.setdefault((pin, tt, rise), [[-math.inf] * len(SCAN_SLEWS) for _ in SCAN_SLEWS])
        i, j = SCAN_SLEWS.index(sp[3]), SCAN_SLEWS.index(sp[2])          # pin slew, CLK slew
        tab[i][j] = max(tab[i][j], x)
    return dict(constraints=cons, mpw=mpw)


# ---- writer ----------------------------------------------------------------------------------
TEMPLATE = "constraint_template"


def template_text():
    idx = ", ".join(num(SLEWS[i]) for i in SCAN_SLEWS)
    return (f"  lu_table_template ({TEMPLATE}) {{\n    variable_1 : constrained_pin_transition;\n"
            f"    variable_2 : related_pin_transition;\n"
            f'    index_1 ("{idx}");\n    index_2 ("{idx}");\n  }}\n')


def constraint_table(name, rows, ind="        "):
    idx = ", ".join(num(SLEWS[i]) for i in SCAN_SLEWS)
    vals = ", \\\n".join(f'{ind}  "' + ", ".join(num(v) for v in row) + '"' for row in rows)
    return (f"{ind}{name} ({TEMPLATE}) {{\n{ind}  index_1 (\"{idx}\");\n{ind}  index_2 (\"{idx}\");\n"
            f"{ind}  values ( \\\n{vals} \\\n{ind}  );\n{ind}}}\n")


def next_state(cell):
    c = CELLS[cell]
    d = c["inputs"][0][0]
    if c["scan"]:
        se, (si, _) = c["scan"][0], c["scan"][1]
        return f"({d}&!{se})|({si}&{se})"
    return d


def cell_text(cell, data):
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    q, qn = c["outputs"]
    t = data["tables"]
    s = [f"  cell ({cell}) {{\n"]
    if data.get("failed"):          # searches with no passing end: the cell captures wrong there
        s.append("    /* captures wrong in " + "; ".join(data["failed"]) + " */\n    dont_use : true;\n")
    a = liberty.area(cell)
    if a is not None:
        s.append(f"    area : {num(a)};\n")
    leak = data["leak"]
    normal = [v for when, v in leak.items() if f"!{rst}" not in when]      # RESET_B low: a static current
    s.append(f"    cell_leakage_power : {num(sum(normal) / len(normal))};\n")
    for when, v in leak.items():
        s.append(f'    leakage_power () {{\n      value : {num(v)};\n      when : "{when}";\n    }}\n')
    s.append(f'    ff (IQ, IQN) {{\n      clocked_on : "!{clk}";\n      next_state : "{next_state(cell)}";\n'
             f'      clear : "!{rst}";\n    }}\n')
    for o, var in ((q, "IQ"), (qn, "IQN")):
        s.append(f"    pin ({o}) {{\n      direction : output;\n      function : \"{var}\";\n"
                 f"      max_capacitance : {num(LOADS[-1])};\n")
        for kind, rise in (("rising_edge", True), ("falling_edge", False)):
            d = "rise" if rise else "fall"
            s.append(f'      timing () {{\n        related_pin : "{clk}";\n        timing_type : {kind};\n')
            s.append(liberty.table(f"cell_{d}", "delay_template", t[(clk, o, rise, "delay")]))
            s.append(liberty.table(f"{d}_transition", "delay_template", t[(clk, o, rise, "trans")]))
            s.append("      }\n")
        rise = o == qn                                            # reset: Q falls, Q_N rises
        d = "rise" if rise else "fall"
        s.append(f'      timing () {{\n        related_pin : "{rst}";\n        timing_sense : '
                 f'{"negative_unate" if rise else "positive_unate"};\n        timing_type : clear;\n')
        s.append(liberty.table(f"cell_{d}", "delay_template", t[(rst, o, rise, "delay")]))
        s.append(liberty.table(f"{d}_transition", "delay_template", t[(rst, o, rise, "trans")]))
        s.append("      }\n")
        s.append(f'      internal_power () {{\n        related_pin : "{clk}";\n')
        for rise in (True, False):
            s.append(liberty.table(f"{'rise' if rise else 'fall'}_power", "energy_template",
                                   t[(clk, o, rise, "energy")]))
        s.append("      }\n")
        if o == qn:
            s.append(f'      internal_power () {{\n        related_pin : "{rst}";\n')
            s.append(liberty.table("rise_power", "energy_template", t[(rst, o, True, "energy")]))
            s.append("      }\n")
        s.append("    }\n")
    for pin in input_pins(cell):
        r, f = data["caps"][(pin, True)], data["caps"][(pin, False)]
        s.append(f"    pin ({pin}) {{\n      direction : input;\n")
        if pin == clk:
            s.append("      clock : true;\n")
        s.append(f"      capacitance : {num((r + f) / 2)};\n      rise_capacitance : {num(r)};\n"
                 f"      fall_capacitance : {num(f)};\n      max_transition : {num(SLEWS[SCAN_SLEWS[-1]])};\n")
        if pin == clk:
            s.append(f"      min_pulse_width_high : {num(data['mpw'][(clk, 'high')])};\n"
                     f"      min_pulse_width_low : {num(data['mpw'][(clk, 'low')])};\n")
        if pin == rst:
            s.append(f"      min_pulse_width_low : {num(data['mpw'][(rst, 'low')])};\n")
        for tt in ("setup_falling", "hold_falling", "recovery_falling", "removal_falling"):
            got = [(rise, data["constraints"][(pin, tt, rise)]) for rise in (True, False)
                   if (pin, tt, rise) in data["constraints"]]
            if not got:
                continue
            s.append(f'      timing () {{\n        related_pin : "{clk}";\n        timing_type : {tt};\n')
            for rise, rows in got:
                s.append(constraint_table(f"{'rise' if rise else 'fall'}_constraint", rows))
            s.append("      }\n")
        s.append("    }\n")
    s.append("  }\n")
    return "".join(s)
