"""Liberty views: characterise every cell with ngspice, write one .lib per corner, read .lib back.

    python3 -m qs.views.liberty [--source pex|cdl] [--out DIR] [--workers N]   # -> lib/quiet_slice_<corner>.lib

How an SABL gate is modelled (also stated in each .lib header):
  * For STA, CLK is a clock pin (`clock : true`) and its arcs are edge arcs
    (timing_groups): OpenSTA starts paths at them, as at a flip-flop, and
    ends the clock network at CLK, so no gate output is a clock net (through
    a combinational CLK arc the clock would reach every output and every
    data pin they drive). Data arrive through the rail arcs.
  * CLK -> Y, Y_N: rising_edge, cell_rise = evaluation with the input rails
    already waiting (high HOLD_IN before CLK rises); falling_edge, cell_fall =
    precharge (CLK falls). The precharge path is what a flip-flop capturing at
    the CLK fall needs for its hold check.
  * rail -> every output the rail can raise: combinational, positive_unate,
    rise tables only. The rail arrives last, after CLK is high, as in a
    cascaded SABL chain; a rail times an output in the states where the DPDN
    waits for it (switch level on the schematic: without it the other rails
    do not conduct). An output never falls because a rail falls (it falls on
    precharge, timed by the CLK arc), so no fall tables.
  * Every measured edge follows at least one full cycle (evaluation and
    precharge) of every input state: the input sequence is a walk through all
    (previous state, state, trigger) triples. Each table entry is the worst
    (largest) over the states giving the arc and the states before them.
  * internal_power on the same arcs: supply energy of the edge's phase minus
    C*V^2 for a rising output (tools add C*V^2/2 per output toggle).
  * Pin capacitance: charge drawn from the ideal ramp source over its edge /
    VDD, worst over the states and the previous states, at the middle slew;
    each rail moves alone, rising before CLK and after it (then possibly into
    an already evaluated gate), first and last among the rails of its state,
    and falling first and last.
  * Leakage: the settled end of a transient per state: precharge (CLK and
    rails low) and each evaluated input state (CLK high, output latched).
The flip-flops (qs_saff*) are characterised by qs.views.liberty_flop and written after
the gates (write_all, lib_text): capture at the CLK fall (setup/hold_falling), launch at
the CLK rise (rising_edge: Q or Q_N rises), precharge at the CLK fall (falling_edge);
its docstring gives the model and the searches.
Runs: one ngspice process per cell, corner and slew walks the input sequence
at each load in turn (the pin capacitances have a walk of their own). Every
input edge of a run has that slew; phases last only as long as the edges need,
except the precharge, whose length sets the inner-node charge the next
evaluation starts from (HOLD_PRE). The step is fine only on edges: ngspice's
truncation-error control, tightened per load, with a coarse TMAX in between.
Units: ns, pF, pJ (internal energy), pW (leakage).
"""
import argparse
import itertools
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS, FLOPS, GATES, TIMED
from qs.signoff import spice

# Table axes: subsets of the kit's sg13g2_stdcell index_1/index_2 (x1 cells).
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)     # ns, 20-80 %
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)          # pF
MID = len(SLEWS) // 2                               # slew/load index of pin caps, Verilog and arc check
LO, HI = 0.2, 0.8                                   # slew thresholds (fractions of VDD)
# Timing of a run, in integer picoseconds so that every ramp corner is exact.
OFFSET = 200         # ps from phase start to ramp start
HOLD_IN = 1000       # ps after the ramp of a phase that moves no output (the rails wait this long for CLK)
HOLD_EVAL = 12000    # ps after an evaluation ramp: the slowest output (slow corner, 0.3 pF) settles within 1 %
HOLD_PRE = 12000     # ps after a precharge ramp, rails still high (a longer precharge slows the next evaluation)
# Transient step. TMAX bounds the step only in quiet stretches; on every edge ngspice's
# truncation-error control refines it (TRTOL per load index, far below ngspice's 7: heavier
# loads have slower edges). Each measured output edge must hold EDGE_POINTS steps between its
# 20 % and 80 % points, else that load is re-run with steps REFINE times finer (at most
# REFINE_RUNS times); crossings are read from the cubic through the samples around them.
TMAX = 1.0           # ns (2 ns and more: Newton fails on slow-slew evaluations)
TRTOL = (0.035, 0.3, 0.7, 1.0, 1.0)
CAP_TRTOL = 0.2      # pin-capacitance walk (charges, no edge timing)
RELTOL = 1e-4
EDGE_POINTS = 3
REFINE, REFINE_RUNS = 1.5, 3
# ngspice now and then ends a run with "timestep too small" for some values of TMAX only
# (Newton failing after a long step into an evaluation, or time one rounding step short of a
# ramp corner): such a load is run again alone with TMAX * RETRY.
RETRY = 0.5
# The step check (tests): a point re-run with every step FINER times finer agrees within
# STEP_REL. The truncation error of the trapezoidal rule goes as the cube of the step, so
# TRTOL / FINER**3 (with TMAX / FINER) makes the steps FINER times finer.
FINER, STEP_REL = 10, 0.02
# OMP_NUM_THREADS alone leaves ngspice two threads, which thrash when runs share cores.
ONE_THREAD = "set num_threads=1\n"
SETTLED = 0.01       # an output must end each phase within 1 % of its rail (its energy is the phase's)
QUIET = 0.3          # an output that must not rise stays below 30 % of VDD


def settled(end, level):
    """An output ends its phase within SETTLED of its rail (fractions of VDD)."""
    return abs(end - level) <= SETTLED


def quiet(peak):
    """An output that must not rise peaks below QUIET (fraction of VDD)."""
    return peak < QUIET
TIME_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ramp(slew):
    """Full 0-100 % ramp time (ns) of a linear edge with 20-80 % slew `slew` (ns)."""
    return slew / (HI - LO)


def ramp_ps(slew):
    return int(round(ramp(slew) * 1000))


# ---- logic of a cell --------------------------------------------------------------------
def minterms(cell):
    """[(rails high, true-output value)] for every valid dual-rail input state."""
    c = CELLS[cell]
    out = []
    for bits in itertools.product((1, 0), repeat=len(c["inputs"])):
        env = {p[0]: bool(b) for p, b in zip(c["inputs"], bits)}
        out.append((tuple(p[1 - b] for p, b in zip(c["inputs"], bits)), bool(eval(c["fn"], {}, env))))
    return out


def cover(cell, out):
    """Minterms (tuples of high rails) after which `out` is high in evaluation."""
    want = out == CELLS[cell]["outputs"][0]
    return [m for m, v in minterms(cell) if v == want]


def raised(cell, m):
    """The output that state m raises."""
    return [o for o in CELLS[cell]["outputs"] if m in cover(cell, o)][0]


def rails(cell):
    return [p for pair in CELLS[cell]["inputs"] for p in pair]


def _cdl_nmos(cell):
    """(drain, gate, source) of every NMOS of the cell's hand-written schematic."""
    res = []
    for ln in (paths.CDL / f"{cell}.cdl").read_text().splitlines():
        f = ln.split()
        if len(f) >= 6 and f[0][0] in "Mm" and "nmos" in f[5].lower():
            res.append((f[1], f[2], f[3]))
    return res


def conducts(cell, high):
    """Switch level, on the schematic: with CLK and the rails in `high` high, do the
    rail- and CLK-gated NMOS tie one DPDN output (D or DN) to VSS?"""
    on = set(high) | {CELLS[cell]["clock"]}
    group = {}

    def root(n):
        while group.get(n, n) != n:
            n = group[n]
        return n

    for d, g, s in _cdl_nmos(cell):
        if g in on:
            group[root(d)] = root(s)
    return root("D") == root("VSS") or root("DN") == root("VSS")


def triggers(cell, m):
    """Inputs that can start the evaluation of state m: CLK (rails waiting), and each rail
    of m the DPDN waits for (without it, the other rails of m do not conduct). A rail the
    DPDN does not wait for never times the output in state m."""
    if not conducts(cell, m):
        raise ValueError(f"{cell}: the DPDN does not conduct for {m}")
    return [CELLS[cell]["clock"]] + [r for r in m if not conducts(cell, [q for q in m if q != r])]


def directions(cell, pin):
    """Output edges an arc from `pin` has: rise and fall from CLK, rise only from a rail."""
    return (True, False) if pin == CELLS[cell]["clock"] else (True,)


def timing_groups(cell, pin):
    """[(timing_type, output edges)] of the Liberty timing groups of an arc from `pin`. CLK's
    arcs are edge arcs, the evaluation (output rise) on the CLK rise and the precharge
    (output fall) on the CLK fall: STA starts paths at them and keeps the outputs out of
    the clock network (through a combinational arc the clock would reach every output).
    A rail's arc is combinational, positive_unate."""
    if pin == CELLS[cell]["clock"]:
        return [("rising_edge" if rise else "falling_edge", (rise,)) for rise in directions(cell, pin)]
    return [("combinational", directions(cell, pin))]


def arcs(cell):
    """[(related pin, output, [minterms])]: CLK arcs first, then rail arcs (a rail times an
    output in the states that raise it and wait for the rail)."""
    c = CELLS[cell]
    res = [(c["clock"], o, cover(cell, o)) for o in c["outputs"]]
    for r in rails(cell):
        for o in c["outputs"]:
            ms = [m for m in cover(cell, o) if r in triggers(cell, m)]
            if ms:
                res.append((r, o, ms))
    return res


# ---- the input sequence: every state after every state -------------------------------------
def cap_kinds(cell, m):
    """Cycles of state m in the pin-capacitance walk: (rail order, CLK high first?). The
    orders are the rotations of m, so each rail rises and falls once first (the other
    inputs' rails low) and once last (theirs high)."""
    orders = [tuple(m[i:]) + tuple(m[:i]) for i in range(len(m))]
    return [(order, clk_first) for order in orders for clk_first in (False, True)]


def walk(cell, kinds=triggers):
    """[(state, kind)], one evaluation per cycle; kind: the trigger (CLK or a rail arriving
    last), or for the pin-capacitance walk a cap_kinds entry. After the lead-in cycle (kind
    None), every (previous state, state, kind) occurs as two consecutive cycles: an Eulerian
    circuit of that graph, balanced with extra cycles of the first kind (measured too)."""
    states = [m for m, _ in minterms(cell)]
    n = len(states)
    todo = {p: [(m, t) for m in range(n) for t in kinds(cell, states[m])] for p in range(n)}
    into = [sum(m == v for p in todo for m, _ in todo[p]) for v in range(n)]
    need_out = [v for v in range(n) for _ in range(into[v] - len(todo[v]))]
    need_in = [v for v in range(n) for _ in range(len(todo[v]) - into[v])]
    for u, v in zip(need_out, need_in):
        todo[u].append((v, kinds(cell, states[v])[0]))
    stack, seq = [(0, None)], []
    while stack:
        v = stack[-1][0]
        if todo[v]:
            stack.append(todo[v].pop(0))
        else:
            seq.append(stack.pop())
    return [(states[m], t) for m, t in seq[::-1]]


def cycle(cell, m, kind):
    """Phases of one cycle: [({pin: level}, output that ends the phase moved, or None)].

    CLK trigger: the rails of m rise (CLK low), CLK rises (evaluation), CLK falls (precharge,
    rails still high), the rails fall. Rail trigger r: CLK and the other rails of m rise, r
    rises (evaluation), CLK falls, the rails fall."""
    clk, o = CELLS[cell]["clock"], raised(cell, m)
    rest = [q for q in m if q != kind]
    if kind in (None, clk):
        ph = [({r: 1 for r in m}, None), ({clk: 1}, o)]
    else:
        ph = [({clk: 1, **{q: 1 for q in rest}}, None), ({kind: 1}, o)]
    return ph + [({clk: 0}, o), ({r: 0 for r in m}, None)]


def cap_cycle(cell, m, kind):
    """Phases of one cycle of the pin-capacitance walk, one pin per phase:
    [({pin: level}, output that ends the phase moved or None, output free to rise or None)].
    The rails of m rise one by one in `order`, before CLK or (clk_first) after it: then the
    output rises with the rail that completes the DPDN, whichever that is (it is free to
    rise before the last one); CLK falls; the rails fall one by one in `order`."""
    clk, o = CELLS[cell]["clock"], raised(cell, m)
    order, clk_first = kind if kind else (m, False)
    if not clk_first:
        ph = [({r: 1}, None, None) for r in order] + [({clk: 1}, o, None)]
    else:
        ph = [({clk: 1}, None, None)] + [({r: 1}, None, o) for r in order[:-1]] + [({order[-1]: 1}, o, None)]
    return ph + [({clk: 0}, o, None)] + [({r: 0}, None, None) for r in order]


# ---- one run: the walk at one slew, the loads in turn ---------------------------------------
class Deck:
    """Piecewise-linear sources for the walk at one slew (every input edge has that slew)
    and the phases the measurements are taken from."""

    def __init__(self, cell, corner, slew, single=False):
        self.cell, self.corner, self.slew, self.single = cell, corner, slew, single
        self.vdd = spice.CORNERS[corner]["vdd"]
        self.rp = ramp_ps(slew)
        clk = CELLS[cell]["clock"]
        self.pins = rails(cell) + [clk]
        self.pwl = {p: [(0, 0)] for p in self.pins}
        self.phases = []        # dict(t0, length (ps), edges, out, state, prev, trigger, measured)
        self.t = 0
        prev = None
        for m, kind in walk(cell, cap_kinds if single else triggers):
            phases = cap_cycle(cell, m, kind) if single else [ph + (None,) for ph in cycle(cell, m, kind)]
            for edges, out, free in phases:
                hold = HOLD_IN if not (out or free) else HOLD_PRE if edges.get(clk) == 0 else HOLD_EVAL
                for pin, level in edges.items():
                    v0 = self.pwl[pin][-1][1]
                    self.pwl[pin] += [(self.t + OFFSET, v0), (self.t + OFFSET + self.rp, level)]
                self.phases.append(dict(t0=self.t, length=OFFSET + self.rp + hold, edges=edges, out=out,
                                        free=free, state=m, prev=prev, trigger=kind,
                                        measured=kind is not None and not single))
                self.t += OFFSET + self.rp + hold
            prev = m

    def corners(self):
        """Times (ns) of every ramp corner: ngspice lands on each one and restarts from it
        with a backward-Euler step."""
        return np.unique(np.array([t for w in self.pwl.values() for t, _ in w], float)) / 1000

    def text(self, netlist, loads, trtols, tmax=TMAX):
        c = CELLS[self.cell]
        conn = {p: p.lower() for p in spice.subckt_ports(netlist, self.cell)}
        conn.update(VDD="vdd", VSS="0")
        src = "".join(f"v{p.lower()} {p.lower()} 0 pwl(" + " ".join(f"{t}p {v * self.vdd:.6g}" for t, v in w)
                      + ")\n" for p, w in self.pwl.items())
        cl = "".join(f"cl{o.lower()} {o.lower()} 0 {loads[0]}p\n" for o in c["outputs"])
        save = " ".join([f"v({o.lower()})" for o in c["outputs"]] + ["i(vvdd)"]
                        + [f"i(v{p.lower()})" for p in self.pins])
        ctl = ["set filetype=binary"]
        for k, (load, trtol) in enumerate(zip(loads, trtols)):
            ctl.append(f"option trtol={trtol:g}")
            ctl += [f"alter cl{o.lower()} = {load}p" for o in c["outputs"]]
            ctl += [f"tran 1p {self.t}p 0 {tmax:g}n", f"write load{k}.raw {save}", "destroy all"]
        return (spice.header(self.corner) + f".option reltol={RELTOL:g}\n"
                + f".include {netlist}\nvvdd vdd 0 {self.vdd}\n" + src + cl
                + spice.instance("xdut", self.cell, netlist, conn) + "\n"
                + ".control\n" + ONE_THREAD + "\n".join(ctl) + "\n.endc\n.end\n")


def read_raw(path):
    """ngspice binary raw file (one real plot) -> {vector name (lower case): array}."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
    npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1].lower() for k in range(nvar)]
    a = np.frombuffer(body, dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: a[:, k].copy() for k, n in enumerate(names)}


# ---- measurements on the samples ------------------------------------------------------------
class Unresolved(RuntimeError):
    """A measured edge holds fewer than EDGE_POINTS steps between its 20 % and 80 % points."""


def resolved(trans, step):
    """The step resolves an edge of 20-80 % time `trans`: at least EDGE_POINTS steps in it."""
    return step * EDGE_POINTS <= trans


def agree(value, finer):
    """A table figure agrees with its re-run at a finer step: within STEP_REL of it."""
    return abs(value - finer) <= STEP_REL * abs(finer)


def crossing(t, v, level, rise, start):
    """First time after `start` at which v passes `level` upwards (rise) or downwards, read
    from the cubic through the four samples around the pass; None if it does not pass."""
    k0 = max(int(np.searchsorted(t, start, "right")), 1)
    a, b = v[k0 - 1:-1], v[k0:]
    hit = np.nonzero((a < level) & (b >= level) if rise else (a > level) & (b <= level))[0]
    if not len(hit):
        return None
    k = k0 + int(hit[0])
    lo, h = t[k - 1], t[k] - t[k - 1]
    i = min(max(k - 2, 0), len(t) - 4)
    c = [float(x) for x in np.polyfit((t[i:i + 4] - lo) / h, v[i:i + 4], 3)]
    x0, x1 = 0.0, 1.0                                   # the cubic passes `level` in between: bisect
    for _ in range(50):
        xm = (x0 + x1) / 2
        if (((c[0] * xm + c[1]) * xm + c[2]) * xm + c[3] < level) == rise:
            x0 = xm
        else:
            x1 = xm
    return lo + h * (x0 + x1) / 2


def charge(t, i, corners):
    """Running integral of a current over the samples as ngspice integrates it: trapezoids,
    except the backward-Euler step that follows each ramp corner."""
    h = t[1:] - t[:-1]
    k = np.minimum(np.searchsorted(corners, t[:-1]), len(corners) - 1)
    euler = np.abs(corners[k] - t[:-1]) < 1e-7
    return np.concatenate(([0.0], np.cumsum(np.where(euler, h * i[1:], h * (i[1:] + i[:-1]) / 2))))


def max_step(t, a, b):
    """Largest step of the samples that cover [a, b]."""
    i, j = max(int(np.searchsorted(t, a, "right")) - 1, 0), int(np.searchsorted(t, b, "left"))
    return float(np.max(np.diff(t[i:j + 1])))


def measure(deck, w, load, where):
    """Every phase of one run -> (instances, caps): instances {(pin, out, rise): [dict(delay,
    trans, energy, points, prev, state)]} in ns and pJ, caps {(pin, rise): [pF]} of the phases
    that move one pin. Raises when an output does not settle or rises when it must not, and
    Unresolved when the step does not resolve a measured edge."""
    cell, vdd = deck.cell, deck.vdd
    outs = CELLS[cell]["outputs"]
    t = w["time"] * 1e9
    if t[-1] < deck.t / 1000 - 1e-6:
        raise RuntimeError(f"{where}: the run stops at {t[-1]:.3f} ns of {deck.t / 1000:.3f} ns (load {load} pF)")
    corners = deck.corners()
    q = {name: charge(t, w[name], corners) * 1e-9 for name in w if name.startswith("i(")}   # C

    def delivered(name, a, b):
        """Charge a source gives over [a, b], the running charge read at a and at b (linear
        between the samples around each). Not at the sample before: samples lie up to TMAX
        apart there, and a heavy output may still be settling at a phase end (slow corner,
        0.3 pF: 99.3 % of VDD when the evaluation phase ends), so up to 2.5 fJ would move
        from the evaluation's energy into the precharge's (found by qs.signoff.arc)."""
        return -(np.interp(b, t, q[name]) - np.interp(a, t, q[name]))

    inst, caps = {}, {}
    for ph in deck.phases:
        a = ph["t0"] / 1000
        b = a + ph["length"] / 1000
        i, j = np.searchsorted(t, a), np.searchsorted(t, b)
        what = (f"{where}: " + " ".join(f"{p} {'rise' if v else 'fall'}" for p, v in ph["edges"].items())
                + f" at {a:.3f} ns (load {load} pF)")
        for o in outs:
            v = w[f"v({o.lower()})"]
            if o not in (ph["out"], ph["free"]) and not quiet(np.max(v[i:j + 1]) / vdd):
                raise RuntimeError(f"{what}: {o} rose")
            end = np.interp(b - OFFSET / 1000, t, v) / vdd
            if o == ph["out"] and not settled(end, list(ph["edges"].values())[0]):
                raise RuntimeError(f"{what}: {o} ended at {end:.4f} VDD")
        if len(ph["edges"]) == 1 and ph["trigger"] is not None:
            # not in the lead-in cycle: it starts from the DC point, a state no cycle
            # leaves (the single switch's inner nodes then took 23 % more CLK charge)
            (pin, level), = ph["edges"].items()
            cq = delivered(f"i(v{pin.lower()})", a, b) / vdd * 1e12                 # pF
            caps.setdefault((pin, bool(level)), []).append(cq if level else -cq)
        if not (ph["out"] and ph["measured"]):
            continue
        (pin, level), = ph["edges"].items()                                         # one edge, timed
        rise, v = bool(level), w[f"v({ph['out'].lower()})"]
        t_in = a + (OFFSET + deck.rp / 2) / 1000                                     # input at VDD/2
        tc = crossing(t, v, vdd / 2, rise, a)
        t1 = crossing(t, v, (LO if rise else HI) * vdd, rise, a)
        t2 = crossing(t, v, (HI if rise else LO) * vdd, rise, a)
        if None in (tc, t1, t2):
            raise RuntimeError(f"{what}: no {ph['out']} edge")
        trans, step = t2 - t1, max_step(t, t1, t2)
        if not resolved(trans, step):
            raise Unresolved(f"{what}: step {step * 1e3:.2f} ps does not resolve the "
                             f"{trans * 1e3:.1f} ps {ph['out']} edge")
        energy = delivered("i(vvdd)", a, b) * vdd * 1e12 - (load * vdd * vdd if rise else 0.0)   # pJ
        inst.setdefault((pin, ph["out"], rise), []).append(
            dict(delay=tc - t_in, trans=trans, energy=energy, points=trans / step, prev=ph["prev"],
                 state=ph["state"]))
    return inst, caps


def trtol(k, single=False, finer=1):
    """ngspice's TRTOL for load index k. The truncation error of the trapezoidal rule goes
    as the cube of the step, so steps `finer` times finer need it finer**3 times tighter."""
    return (CAP_TRTOL if single else TRTOL[k]) / finer ** 3


def complete(deck, raw):
    """The raw file exists and reaches the end of the walk."""
    if not Path(raw).is_file():
        return False
    return read_raw(raw)["time"][-1] * 1e12 >= deck.t - 1


def simulate(deck, netlist, ks, finer, run_dir):
    """ngspice on the walk at the loads `ks`, every step `finer` times finer -> one raw file
    per load. A load that ngspice ends with "Timestep too small" is run again alone with
    TMAX * RETRY (see RETRY)."""
    try:
        spice.run(deck.text(netlist, [LOADS[k] for k in ks], [trtol(k, deck.single, finer) for k in ks],
                            TMAX / finer), run_dir)
    except RuntimeError:
        if "Timestep too small" not in (Path(run_dir) / "deck.out").read_text():
            raise
    raws = []
    for n, k in enumerate(ks):
        raw = Path(run_dir) / f"load{n}.raw"
        if not complete(deck, raw):
            sub = Path(run_dir) / f"load{n}_retry"
            spice.run(deck.text(netlist, [LOADS[k]], [trtol(k, deck.single, finer)], TMAX * RETRY / finer), sub)
            raw = sub / "load0.raw"
        raws.append(raw)
    return raws


def run_deck(job):
    """One ngspice run: the walk of a cell at one slew, the loads `ks` (indices) in turn ->
    {k: (instances, caps)}. single: the pin-capacitance walk. finer: every step that many
    times finer. A load whose edges the step does not resolve is run again with finer steps."""
    cell, corner, si, ks, netlist, run_dir, single, finer = job
    deck = Deck(cell, corner, SLEWS[si], single)
    run_dir = Path(run_dir)
    res = {}
    for n, (k, raw) in enumerate(zip(ks, simulate(deck, netlist, ks, finer, run_dir))):
        try:
            res[k] = measure(deck, read_raw(raw), LOADS[k], raw.parent)
        except Unresolved:
            for r in range(1, REFINE_RUNS + 1):
                f = finer * REFINE ** r
                sub = run_dir / f"load{n}_refine{r}"
                raw, = simulate(deck, netlist, [k], f, sub)
                try:
                    res[k] = measure(deck, read_raw(raw), LOADS[k], sub)
                    break
                except Unresolved:
                    if r == REFINE_RUNS:
                        raise
    return res


# ---- leakage: one transient, one instance per state, currents once settled --------------
LEAK_T = 1000.0     # ns: every state has settled (supply current flat) long before
LEAK_OPT = ".option method=gear\n"   # trapezoidal rings in source currents at large steps


def leakage(cell, corner, netlist, run_root):
    """{when-string: leakage pW} for precharge and every evaluated state.

    A DC operating point cannot be used: the evaluated sense amplifier is
    bistable and Newton lands on its metastable point. So each state is
    reached by a normal precharge -> evaluation transient instead."""
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    fast, off = ramp(SLEWS[0]), OFFSET / 1000
    states = [((), None)] + [(m, raised(cell, m)) for m, _ in minterms(cell)]
    lines, checks = [], []
    for i, (m, out) in enumerate(states):
        high = set(m) | ({clk} if out else set())
        conn = {p: f"{p.lower()}_{i}" for p in spice.subckt_ports(netlist, cell)}
        conn.update(VDD=f"vdd_{i}", VSS="0")
        lines.append(f"vvdd_{i} vdd_{i} 0 {vdd}")
        for p in rails(cell) + [clk]:
            t = 2 * off if p == clk else off               # rails first, then CLK
            v = vdd if p in high else 0
            lines.append(f"v{p.lower()}_{i} {p.lower()}_{i} 0 pwl(0 0 {t}n 0 {t + fast}n {v})")
        lines.append(spice.instance(f"xs{i}", cell, netlist, conn))
        checks += [(f"{o.lower()}_{i}", vdd if o == out else 0.0) for o in c["outputs"]]
    end = f"at={LEAK_T}n"
    deck = (spice.header(corner) + LEAK_OPT + f".include {netlist}\n" + "\n".join(lines) + "\n"
            + ".control\n" + ONE_THREAD + f"tran 1n {LEAK_T + off}n 0 {LEAK_T / 100}n\n"
            + "".join(f"meas tran lk_{i} find i(vvdd_{i}) {end}\n" for i in range(len(states)))
            + "".join(f"meas tran lv_{n} find v({n}) {end}\n" for n, _ in checks)
            + ".endc\n.end\n")
    run_dir = Path(run_root) / f"{cell}_{corner}_leak"
    _, meas = spice.run(deck, run_dir)
    for n, level in checks:
        if not settled(meas[f"lv_{n}"] / vdd, level / vdd):
            raise RuntimeError(f"{run_dir}: {n} = {meas[f'lv_{n}']:.3f} V, expected {level}")
    res = {}
    for i, (m, out) in enumerate(states):
        high = set(m) | ({clk} if out else set())
        when = "&".join(p if p in high else "!" + p for p in [clk] + rails(cell))
        res[when] = -meas[f"lk_{i}"] * vdd * 1e12
    return res


# ---- characterisation -----------------------------------------------------------------------
CAP_LOADS = (0,)     # load index of the pin-capacitance walk (the input charge hardly depends on it)


def collect(cell, runs, cap_runs):
    """Tables and pin caps of one cell from its runs: runs[si][k] = (instances, caps)."""
    states = [m for m, _ in minterms(cell)]
    tables = {}
    for pin, o, ms in arcs(cell):
        for rise in directions(cell, pin):
            for si in range(len(SLEWS)):
                for k in range(len(LOADS)):
                    got = runs[si][k][0].get((pin, o, rise), [])
                    for m in ms:
                        seen = {x["prev"] for x in got if x["state"] == m}
                        if seen != set(states):
                            raise RuntimeError(f"{cell} {pin}->{o} in {m}: measured after {sorted(seen)} only")
            for q in ("delay", "trans", "energy"):
                tables[(pin, o, rise, q)] = [[max(x[q] for x in runs[si][k][0][(pin, o, rise)])
                                              for k in range(len(LOADS))] for si in range(len(SLEWS))]
    caps = {(pin, rise): max(x for k in cap_runs for x in cap_runs[k][1][(pin, rise)])
            for pin in rails(cell) + [CELLS[cell]["clock"]] for rise in (True, False)}
    return tables, caps


def characterise_all(corners, source="pex", cells=GATES, workers=None):
    """{corner: {cell: dict(tables, caps, leak)}}; one process pool for every run."""
    nets = {}
    for cell in cells:
        nets[cell] = spice.netlist(cell, source)
        if not Path(nets[cell]).is_file():
            raise FileNotFoundError(f"no {source} netlist {nets[cell]}")
    jobs = []
    for corner in corners:
        for cell in cells:
            root = paths.build("liberty", source, corner)
            jobs += [(cell, corner, si, tuple(range(len(LOADS))), str(nets[cell]), str(root / f"{cell}_s{si}"),
                      False, 1) for si in reversed(range(len(SLEWS)))]
            jobs.append((cell, corner, MID, CAP_LOADS, str(nets[cell]), str(root / f"{cell}_caps"), True, 1))
    # longest first (the biggest netlist, the slow corner), so no long run is left alone
    # at the end on a machine with few cores; results do not depend on the order
    order = sorted(range(len(jobs)), key=lambda i: (-os.path.getsize(jobs[i][4]), jobs[i][1] != "slow", i))
    with ProcessPoolExecutor(max_workers=spice.workers(workers, len(jobs))) as ex:
        submitted = {i: ex.submit(run_deck, jobs[i]) for i in order}
        futs = [submitted[i] for i in range(len(jobs))]
        leaks = {(corner, cell): ex.submit(leakage, cell, corner, str(nets[cell]),
                                           str(paths.build("liberty", source, corner)))
                 for corner in corners for cell in cells}
        runs = {}
        for j, f in zip(jobs, futs):
            runs.setdefault((j[1], j[0]), {})["caps" if j[6] else j[2]] = f.result()
    out = {corner: {} for corner in corners}
    for corner in corners:
        for cell in cells:
            r = runs[(corner, cell)]
            tables, caps = collect(cell, r, r["caps"])
            out[corner][cell] = dict(tables=tables, caps=caps, leak=leaks[(corner, cell)].result())
    return out


def characterise(corner, source="pex", cells=GATES, workers=None):
    """{cell: dict(tables, caps, leak)} at one corner."""
    return characterise_all((corner,), source, cells, workers)[corner]


def step_check(cell, corner="typ", source="pex", workers=None):
    """The lightest point (fastest slew, lightest load) run as characterised and with every
    step FINER times finer: [(arc, quantity, value, finer value)] for the delay and the
    transition of every arc (worst over the states and previous states, as in the tables)."""
    net = spice.netlist(cell, source)
    if not Path(net).is_file():
        raise FileNotFoundError(f"no {source} netlist {net}")
    root = paths.build("liberty_step", source, corner)
    jobs = [(cell, corner, 0, (0,), str(net), str(root / f"{cell}_x{f}"), False, f) for f in (1, FINER)]
    with ProcessPoolExecutor(max_workers=spice.workers(workers, len(jobs))) as ex:
        (normal, _), (fine, _) = [r[0] for r in ex.map(run_deck, jobs)]
    return [(arc, q, max(x[q] for x in normal[arc]), max(x[q] for x in fine[arc]))
            for arc in sorted(fine) for q in ("delay", "trans")]


# ---- writer ---------------------------------------------------------------------------------
def num(v):
    return f"{v:.6g}"


def area(cell):
    """Cell area in um^2 from the LEF abstract, None while there is no layout."""
    lef = paths.LEF / "quiet_slice.lef"
    if not lef.is_file():
        return None
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return float(m.group(1)) * float(m.group(2)) if m else None


def lib_name(corner):
    return f"quiet_slice_{spice.CORNERS[corner]['name']}"


def lib_path(corner, out_dir=None):
    return Path(out_dir or paths.LIB) / f"{lib_name(corner)}.lib"


HEADER_NOTE = """\
  Generated by qs.views.liberty (python3 -m qs.views.liberty); do not edit.
  Characterised with ngspice on {netlist} netlists, corner {corner}.

  SABL gates for STA: CLK is a clock pin and its arcs are edge arcs, so STA
  starts paths at them (OpenSTA calls the gate a flip-flop) and the clock
  network ends at CLK: no gate output is a clock net. Data arrive through
  the rail arcs.
    CLK -> Y, Y_N   rising_edge: cell_rise = evaluation with the input rails
                    already high; falling_edge: cell_fall = precharge (the
                    path a flip-flop capturing at the CLK fall holds on).
    rail -> output  combinational, positive_unate, rise tables only, for
                    each output the rail can raise, in the states whose
                    DPDN waits for it: the rail arrives last, after CLK
                    rose (cascaded SABL). Outputs fall only on precharge.
  Every measured edge follows a full cycle of every input state; tables hold
  the worst value over the input states giving the arc and the states before.
  internal_power = supply energy of the edge minus C*V^2 on a rising output.
  Pin capacitance: worst charge/VDD at input slew {mid_slew} ns, each rail
  moving alone, before and after CLK, with the other inputs' rails low and high.
  Leakage per state: precharge, and each evaluated input state.

  Flip-flops (qs_saff*, qs.views.liberty_flop): capture at the CLK FALL,
  launch at the CLK RISE, outputs back to 0 after the CLK fall.
    ff (IQ, IQN)    clocked_on "!CLK", clear "!RESET_B"; Q : "IQ", Q_N : "IQN"
                    (STA times them as register outputs launched by CLK; they
                    return to 0 in precharge: the falling_edge arcs).
    CLK -> Q, Q_N   rising_edge: cell_rise = the evaluation showing the value
                    captured; falling_edge: cell_fall = precharge.
    RESET_B         clear arcs (Q falls, Q_N rises while the slave shows 1),
                    recovery/removal_falling against CLK, min_pulse_width_low.
    data pins       setup_falling / hold_falling against CLK: rise_constraint
                    = the pin rising, fall_constraint = the pin falling;
                    index_1 the pin's slew, index_2 CLK's. Each figure is the
                    smallest passing offset of a bisection: a pass is the
                    value shown at the next evaluation, outputs within 10 %
                    of their rails, after the previous capture that leaves a
                    missing rail showing the other value (worst case). Every
                    probe starts from a reset (RESET_B low at the DC point,
                    released before the first CLK rise); rails move 150 ps
                    after the CLK edges' ramps, a rail rising late falls with
                    the precharge (or right after its rise). A figure at the
                    search window's end (-(600 ps + half the two ramps)) is
                    that end: the cell needs no more (conservative).
    CLK             clock; min_pulse_width_high/low: shortest phases with the
                    value shown and the next capture right, at input slew
                    {mid_slew} ns (RESET_B's min_pulse_width_low too: the
                    worse of a pulse clearing an evaluation showing 1 (0 shown
                    by the CLK fall, the next capture right) and one clearing
                    a master holding 1 in CLK low (0 shown next); a pulse is
                    at least one ramp; longer at slower slews).
    CLK arcs        measured after a long CLK low phase (the master static:
                    the slowest evaluation).
  Flip-flop pin capacitance: each pin moving alone in a settled cell.
  Flip-flop leakage: RESET_B held low draws a static current (the reset
  fights the master): its own when states; cell_leakage_power is the mean
  of the RESET_B-high states. RESET_B -> Q_N rise_power: the reset edge up
  to Q_N settled, without the static current after it.
"""


def table(name, template, rows, ind="        "):
    vals = ", \\\n".join(f'{ind}  "' + ", ".join(num(v) for v in row) + '"' for row in rows)
    return (f"{ind}{name} ({template}) {{\n"
            f'{ind}  index_1 ("{", ".join(num(s) for s in SLEWS)}");\n'
            f'{ind}  index_2 ("{", ".join(num(c) for c in LOADS)}");\n'
            f"{ind}  values ( \\\n{vals} \\\n{ind}  );\n{ind}}}\n")


def function(cell, out, mul="*", add="+"):
    """Boolean function of an output over the rails (and CLK): sum of its minterms."""
    terms = [mul.join(m) for m in cover(cell, out)]
    return f"{CELLS[cell]['clock']}{mul}(" + add.join(f"({t})" for t in terms) + ")"


def cell_text(cell, data):
    c = CELLS[cell]
    clk = c["clock"]
    t = data["tables"]
    s = [f"  cell ({cell}) {{\n"]
    a = area(cell)
    if a is not None:
        s.append(f"    area : {num(a)};\n")
    leak = data["leak"]
    s.append(f"    cell_leakage_power : {num(sum(leak.values()) / len(leak))};\n")
    for when, v in leak.items():
        s.append(f'    leakage_power () {{\n      value : {num(v)};\n      when : "{when}";\n    }}\n')
    for o in c["outputs"]:
        s.append(f'    pin ({o}) {{\n      direction : output;\n      function : "{function(cell, o)}";\n'
                 f"      max_capacitance : {num(LOADS[-1])};\n")
        my = [(pin, ms) for pin, oo, ms in arcs(cell) if oo == o]
        for pin, _ in my:
            for kind, rises in timing_groups(cell, pin):
                sense = "        timing_sense : positive_unate;\n" if kind == "combinational" else ""
                s.append(f'      timing () {{\n        related_pin : "{pin}";\n{sense}'
                         f"        timing_type : {kind};\n")
                for rise in rises:
                    d = ("rise", "fall")[not rise]
                    s.append(table(f"cell_{d}", "delay_template", t[(pin, o, rise, "delay")]))
                    s.append(table(f"{d}_transition", "delay_template", t[(pin, o, rise, "trans")]))
                s.append("      }\n")
        for pin, _ in my:
            s.append(f'      internal_power () {{\n        related_pin : "{pin}";\n')
            for rise in directions(cell, pin):
                d = ("rise", "fall")[not rise]
                s.append(table(f"{d}_power", "energy_template", t[(pin, o, rise, "energy")]))
            s.append("      }\n")
        s.append("    }\n")
    for pin in rails(cell) + [clk]:
        r, f = data["caps"][(pin, True)], data["caps"][(pin, False)]
        is_clock = "      clock : true;\n" if pin == clk else ""
        s.append(f"    pin ({pin}) {{\n      direction : input;\n{is_clock}      capacitance : {num((r + f) / 2)};\n"
                 f"      rise_capacitance : {num(r)};\n      fall_capacitance : {num(f)};\n"
                 f"      max_transition : {num(SLEWS[-1])};\n    }}\n")
    s.append("  }\n")
    return "".join(s)


def lib_text(corner, chars, source):
    from qs.views import liberty_flop       # it imports this module
    c = spice.CORNERS[corner]
    name = lib_name(corner)
    idx = f'    index_1 ("{", ".join(num(x) for x in SLEWS)}");\n    index_2 ("{", ".join(num(x) for x in LOADS)}");\n'
    head = HEADER_NOTE.format(netlist=source, corner=c["name"], mid_slew=num(SLEWS[MID]))
    head += "".join(f"  {PROVENANCE} {cell} {d}\n" for cell, d in provenance(chars, source).items())
    return (f"/*\n{head}*/\nlibrary ({name}) {{\n"
            "  delay_model : table_lookup;\n"
            '  time_unit : "1ns";\n  voltage_unit : "1V";\n  current_unit : "1uA";\n'
            '  leakage_power_unit : "1pW";\n  pulling_resistance_unit : "1kohm";\n'
            "  capacitive_load_unit (1, pf);\n"
            f"  nom_process : 1;\n  nom_temperature : {num(c['temp'])};\n  nom_voltage : {num(c['vdd'])};\n"
            f"  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {num(c['temp'])};\n"
            f"    voltage : {num(c['vdd'])};\n  }}\n  default_operating_conditions : {name};\n"
            + "".join(f"  input_threshold_pct_{d} : 50;\n  output_threshold_pct_{d} : 50;\n"
                      f"  slew_lower_threshold_pct_{d} : {num(LO * 100)};\n"
                      f"  slew_upper_threshold_pct_{d} : {num(HI * 100)};\n" for d in ("rise", "fall"))
            + "  slew_derate_from_library : 1;\n"
            f"  default_max_transition : {num(SLEWS[-1])};\n"
            "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0;\n"
            "  default_leakage_power_density : 0;\n  default_cell_leakage_power : 0;\n"
            "  default_fanout_load : 1;\n"
            "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n" + idx + "  }\n"
            "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
            "    variable_2 : total_output_net_capacitance;\n" + idx + "  }\n"
            + liberty_flop.template_text()
            + "".join((cell_text if cell in GATES else liberty_flop.cell_text)(cell, chars[cell]) for cell in chars)
            + "}\n")


PROVENANCE = "characterised from netlist sha256:"


def provenance(cells, source="pex"):
    """{cell: first 16 hex digits of the sha256 of the netlist it is characterised from}:
    written in each library's header, so a check can tell that the committed tables come
    from the current extraction without characterising every cell again."""
    import hashlib
    return {cell: hashlib.sha256(Path(spice.netlist(cell, source)).read_bytes()).hexdigest()[:16]
            for cell in cells}


def recorded_provenance(path):
    """{cell: digest} a library's header records (see provenance)."""
    return dict(re.findall(re.escape(PROVENANCE) + r" (\S+) ([0-9a-f]+)", Path(path).read_text()))


def write(corner, source="pex", out_dir=None, cells=GATES, workers=None):
    return _write({corner: characterise(corner, source, cells, workers)}, source, out_dir)[0]


def write_all(source="pex", out_dir=None, workers=None):
    """Both corners: the gates, then the flip-flops (qs.views.liberty_flop)."""
    from qs.views import liberty_flop       # it imports this module
    corners = tuple(spice.CORNERS)
    chars = _kept(GATES, source, ("liberty.py",), characterise_all, corners, source, GATES, workers)
    timed = [f for f in FLOPS if f in TIMED]
    flops = _kept(timed, source, ("liberty.py", "liberty_flop.py"), liberty_flop.characterise_all,
                  corners, source, timed, workers)
    for corner in corners:
        chars[corner].update(flops[corner])
    return _write(chars, source, out_dir)


def _kept(cells, source, code, fn, *args):
    """fn(*args), kept in build/ under a digest of the cells' netlists and the characteriser's
    code: a run that fails in the flip-flops does not lose the gates' hour of simulation."""
    import hashlib
    import pickle
    key = hashlib.sha256(repr(sorted(provenance(cells, source).items())).encode())
    for mod in code:
        key.update((Path(__file__).parent / mod).read_bytes())
    key.update(Path(spice.__file__).read_bytes())
    p = paths.build("liberty", source) / f"chars_{key.hexdigest()[:20]}.pkl"
    if p.is_file():
        return pickle.loads(p.read_bytes())
    out = fn(*args)
    p.write_bytes(pickle.dumps(out))
    return out


def _write(chars, source, out_dir):
    res = []
    for corner, data in chars.items():
        p = lib_path(corner, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(lib_text(corner, data, source))
        res.append(p)
    return res


# ---- reader and comparison -----------------------------------------------------------------
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, [], []

    def find(self, kind, args=None):
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]

    def attr(self, name):
        return next((v for k, v in self.attrs if k == name), None)

    def label(self):
        return f"{self.kind}({self.args})"


TOKEN = re.compile(r'"(?:\\.|[^"])*"|[{}();:,]|[^\s{}();:,"]+')


def read(path):
    """Parse a Liberty file into a tree of Group; attribute values are strings or lists of strings."""
    text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    toks = TOKEN.findall(text)
    root = Group("root", "")
    stack, i = [root], 0
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
        elif toks[i + 1] == ":":                      # simple attribute  name : value ;
            j = toks.index(";", i)
            stack[-1].attrs.append((t, " ".join(toks[i + 2:j]).strip('"')))
            i = j + 1
        elif toks[i + 1] == "(":                      # group or complex attribute
            j = toks.index(")", i)
            args = [a.strip('"') for a in toks[i + 2:j] if a != ","]
            if toks[j + 1] == "{":
                g = Group(t, ", ".join(args))
                stack[-1].groups.append(g)
                stack.append(g)
            else:
                stack[-1].attrs.append((t, args))
            i = j + 2
        else:
            raise ValueError(f"{path}: cannot parse near {' '.join(toks[i:i + 5])}")
    return root.groups[0]


def numbers(value):
    """Floats in an attribute value (a string or a list of "a, b, c" strings), or None."""
    items = value if isinstance(value, list) else [value]
    try:
        return [float(x) for s in items for x in s.replace(",", " ").split()]
    except ValueError:
        return None


def values(g):
    """Rows of a table group as lists of floats."""
    return [numbers(r) for r in g.attr("values")]


TIME_VARIABLES = ("input_net_transition", "input_transition_time")   # template axes in time units


def time_axes(lib):
    """{template name: {"index_1", "index_2"} subset whose axis is a time} of a read library."""
    out = {}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template"):
            out[g.args] = {f"index_{i}" for i in (1, 2, 3) if g.attr(f"variable_{i}") in TIME_VARIABLES}
    return out


def compare(committed_path, fresh_path, rel=0.01, abs_ns=0.0005, cell=None):
    """Differences between two Liberty files: structure, strings, and figures outside
    `rel` of the committed figure (or, for times in ns, outside `abs_ns` as well).

    A fresh figure y passes against the committed figure x when
    |y - x| <= rel * |x|, the committed value being the reference (so 1.01 %
    above fails as 1.01 % below does), or, for a time, when |y - x| <= abs_ns.
    Times are the `values` of a timing table (TIME_GROUPS: cell_rise, ...)
    and those of its index axes whose template variable is a transition
    time; a load axis (pF) of the same table gets the relative test only."""
    diffs = []
    committed, fresh = read(committed_path), read(fresh_path)
    axes = time_axes(committed)
    if cell is not None:          # one cell's group only (a partial regeneration)
        got = [lib.find("cell", cell) for lib in (committed, fresh)]
        if [len(g) for g in got] != [1, 1]:
            return [f"cell {cell}: {len(got[0])} committed, {len(got[1])} fresh groups"]
        committed, fresh = got[0][0], got[1][0]

    def walk(a, b, where, table):
        if a.kind in TIME_GROUPS:
            table = axes.get(a.args, set()) | {"values"}
        if [k for k, _ in a.attrs] != [k for k, _ in b.attrs]:
            diffs.append(f"{where}: attributes {[k for k, _ in a.attrs]} != {[k for k, _ in b.attrs]}")
        for (k, va), (_, vb) in zip(a.attrs, b.attrs):
            na, nb = numbers(va), numbers(vb)
            timed = k in table
            if na is None or nb is None:
                if va != vb:
                    diffs.append(f"{where}/{k}: {va!r} != {vb!r}")
            elif len(na) != len(nb):
                diffs.append(f"{where}/{k}: {len(na)} figures != {len(nb)}")
            else:
                for i, (x, y) in enumerate(zip(na, nb)):
                    ok = abs(x - y) <= rel * abs(x) or (timed and abs(x - y) <= abs_ns)
                    if not ok:
                        diffs.append(f"{where}/{k}[{i}]: {x:g} != {y:g}")
        if [g.label() for g in a.groups] != [g.label() for g in b.groups]:
            diffs.append(f"{where}: groups {[g.label() for g in a.groups]} != {[g.label() for g in b.groups]}")
        for ga, gb in zip(a.groups, b.groups):
            rp = ga.attr("related_pin")
            walk(ga, gb, f"{where}/{ga.label()}" + (f"[{rp}]" if rp else ""), table)

    walk(committed, fresh, Path(committed_path).name, set())
    return diffs


def arc_table(lib, cell, out, related, kind):
    """The values rows of table `kind` (e.g. cell_rise) of arc related -> out in a read library."""
    c = lib.find("cell", cell)[0]
    pin = c.find("pin", out)[0]
    for t in pin.find("timing"):
        if t.attr("related_pin") == related:
            g = t.find(kind)
            if g:
                return values(g[0])
    raise KeyError(f"{cell}: no {kind} for {related} -> {out}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    ap.add_argument("--out", default=None, help="output folder (default lib/)")
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default $QS_WORKERS or cores)")
    a = ap.parse_args()
    for p in write_all(a.source, a.out, a.workers):
        print(p)


if __name__ == "__main__":
    main()
