"""Independent Liberty check: every entry type of every cell re-measured by a bench of its own.

    python3 -m qs.signoff.arc [--cells ...] [--corners typ slow] [--lib DIR]   # -> reports/arc.md

For every cell of the list at both corners, this bench measures every kind of
figure the committed .lib states again from the extracted netlist and compares
them: cell_rise / cell_fall, rise_ / fall_transition, rise_ / fall_power
(internal), timing_type / timing_sense and the set of arcs, each input pin's rise_ /
fall_capacitance and capacitance, every leakage_power `when` state and
cell_leakage_power. Tables are checked at three points: fastest slew and
lightest load, the middle index of both axes, slowest slew and heaviest load
(axes read from each table). Two cells x two corners: 20 ngspice runs, 130 to
160 s wall on two cores (taskset, idle cores); at most MAX_PROCS side by side.

Shared with the characteriser (qs.views.liberty): only qs.signoff.spice (run,
header, instance, CORNERS), the netlists and the cell list; the .lib is read
with liberty.read. Decks, sources, measurements and the worst-case logic are
this module's. The phase lengths below are the characteriser's conditions,
written out again here (a test checks that they still are).

Conditions (those the .lib header states) and how this bench reproduces them
------------------------------------------------------------------------------
- Worst over input states and previous states, by an explicit loop. Every
  (previous state, state, trigger) is its own instance of the cell in one
  ngspice run per (cell, corner, point): DC operating point with CLK and every
  rail low, one full CLK-triggered cycle of the previous state, then the
  measured cycle. Each instance has its own supply, loads and charge meter;
  instances share only ideal input sources. An entry is the largest figure
  over the instances that give the arc (cell_fall: every precharge after a
  timed evaluation).
- Arcs from the DPDN, found by simulation rather than from the schematic: every
  rail of every state is tried as the trigger (CLK and the state's other rails
  rise together, that rail after them). If the output had left its rail
  (> SETTLED) before the rail arrived, the DPDN did not wait for it and the
  instance gives no arc. The bench's arcs (related pin -> output) must be the
  .lib's, no more, no fewer, and every table on either side must have its
  counterpart.
- timing_sense from the edges: the output's direction (its levels before and
  after) against the input's, for every measured edge. Delays and transitions
  are taken on whichever edge occurs (meas WHEN ... CROSS=1, not RISE/FALL)
  and filed under rise or fall by that direction, so a flipped sense or a
  swapped rise/fall table shows as a disagreement, not as a missing measure.
  CLK arcs are edge arcs (the .lib's STA model): each table of a rising_edge
  group must be an output edge the bench saw only on the CLK rise, of a
  falling_edge group only on the CLK fall; a rail arc must be combinational.
- Cycle: the rails of the state rise; CLK rises (evaluation, cell_rise); CLK
  falls with the rails still high (precharge, cell_fall); the rails fall. A
  rail trigger r: CLK and the other rails rise, then r. Phase k lasts OFFSET
  + ramp + hold_k, holds HOLD_IN, HOLD_EVAL, HOLD_PRE, HOLD_IN. Sources: one
  PULSE per high interval, stacked in series (no PWL); ramp = slew / 0.6.
- Delay: input 50 % to output 50 %; transition: output 20 % to 80 %; ngspice
  `meas WHEN` crossings, each checked to lie in its phase.
- Internal energy: supply energy over the edge's phase (phase start to phase
  end, the characteriser's windows) minus C*V^2 on a rising output. The supply
  charge comes from an in-circuit charge meter (a CCCS copying the supply
  current into a capacitor), read with `meas FIND` at the phase ends: the
  solver integrates it by the same formula as every other capacitor, so the
  charge balance holds to Newton's tolerance.
- Pin capacitance: the charge a pin's source gives over the phase in which it
  alone moves, / VDD (a falling edge: the charge it takes back); worst over
  previous states, states, rail order (each rail first and last among the
  rails of its state, rising and falling) and CLK before or after the rails.
  One meter per pin and instance; slew as the .lib header states it, lightest
  load. capacitance = (rise + fall) / 2.
- Leakage: one instance per `when` state held at DC (precharge: CLK and
  rails low; each evaluated state: CLK and its rails high), the latched state
  picked by .ic on the outputs and sense nodes (the operating point is solved
  with them held, then they are free); the supply current halfway through the
  pin-capacitance run, which must be the same (1 %) at the run's end with the
  outputs at their rails at both times (a stable state, not the metastable
  point). cell_leakage_power: mean over the states.

Tolerances (x: the bench's figure, the reference; y: the .lib's)
----------------------------------------------------------------
  delay, transition   |y - x| <= max(5 % of |x|, 2 ps)
  internal energy     |y - x| <= max(5 % of |x|, E_FLOOR = 0.5 fJ)
  pin capacitance     |y - x| <= 10 % of |x|   (rise, fall and capacitance)
  leakage             |y - x| <= 10 % of |x|   (each state and the mean)
So 5.1 % above and 5.1 % below both fail, 4.9 % either way passes.

Internal energy at heavy load is the small difference of two large numbers:
at 0.3 pF C*V^2 is 432 fJ (typ) / 350 fJ (slow), the internal part 4..34 fJ.
Both benches subtract the same C*V^2, so their internal figures differ by as
much as their supply energies do. What the two benches agree to: run
converged (this bench at reltol 1e-5, the characteriser with every step 10x
finer), qs_xor2_sabl_1 typ, heaviest point, they agree within 0.03 fJ
(CLK->Y fall 32.47 / 32.49 fJ, rise 9.36 / 9.36 fJ). At its own settings this
bench is within 0.25 fJ of its converged run (fall_power, heavy point; every
other energy within 0.05 fJ). E_FLOOR = 0.5 fJ is twice that, 0.1 % of C*V^2
at 0.3 pF; it governs only below 10 fJ (the heavy point's rise_power: 4.2 to
9.5 fJ). It is under 1/8 of the smallest internal energy checked (4.2 fJ), so
a factor of 2 (|d| >= 2.1 fJ) or a sign error (|d| >= 8.5 fJ) is caught at
every entry; the tests assert both on every compared power figure.

Solver and step (measured on qs_and2_sabl_1 typ against the same decks at
reltol 1e-5, Gear): light point, trapezoidal at reltol 3e-4: delays within
0.1 ps, transitions within 0.9 ps (edges of 48..70 ps), energies 0.01 fJ.
Middle and heavy, trapezoidal at reltol 1e-3: delays 0.4 / 6.7 ps,
transitions 3.1 / 10.2 ps (under 0.8 % of edges of 0.4 / 1.4..1.7 ns),
energies 0.05 / 0.25 fJ. Pin-capacitance runs, Gear at reltol 1e-2: within
0.05 % of reltol 1e-4. Charges hold the step's error small: the meters are
read where the circuit is quiet or, at the heavy point's evaluation end, on a
smooth tail.

What this bench found
---------------------
- The characteriser read each phase's energy at the last sample before the
  phase's ends, not at the ends. Its samples are up to 1 ns apart there and a
  0.3 pF output at the slow corner is still settling when the evaluation ends,
  so up to 2.5 fJ moved from rise_power into fall_power (slow, heavy point:
  fall_power 29.24 fJ in the .lib, 26.31 fJ here). Fixed in
  qs.views.liberty.measure (read at the ends), lib/ regenerated.
- The characteriser's energies at the heaviest load are step-limited:
  qs_xor2_sabl_1 typ CLK->Y fall_power 33.67 fJ as characterised, 32.49 fJ
  with every step 10x finer (this bench: 32.47 fJ converged, 32.62 fJ at its
  settings). Within 5 %; it is the largest margin the check uses. Its step
  check covers delays and transitions at the lightest point only.
- The evaluation phase (HOLD_EVAL) is short for 0.3 pF at the slow corner:
  the output ends it at 99.3 % of VDD (slowest slew) and 96.9..99.0 % (fastest
  slew), so 0.7..3 % of C*V^2 (2.5..11 fJ) of load charge falls in the
  precharge window. Both benches use that window and agree; but at the
  fastest slew and 0.3 pF (not a checked point) the slow .lib's rise_power is
  negative (about -3.6 fJ; this bench -0.6 to -3.7 fJ over the states).
- The XOR2's DPDN maps onto itself: its worst and best input states differ by
  at most 4.3 % at the three points (cell_rise, light point), so a table
  giving the best case for the worst passes a 5 % check there. On the AND2
  they differ by up to 11 % (CLK->Y_N rise_transition, light point), and that
  damaged copy is caught.
"""
import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths
from qs.cells import CELLS, GATES
from qs.signoff import spice
from qs.views import liberty

# ---- conditions: the characteriser's own (the .lib header states them); only the code
# path (decks, sources, measurements) is this bench's
OFFSET = liberty.OFFSET / 1000          # ns from phase start to ramp start
HOLD_IN = liberty.HOLD_IN / 1000        # ns after the ramp of a phase that moves no output
HOLD_EVAL = liberty.HOLD_EVAL / 1000    # ns after an evaluating ramp
HOLD_PRE = liberty.HOLD_PRE / 1000      # ns after the precharge ramp
LO, HI = liberty.LO, liberty.HI         # slew thresholds
QUIET = liberty.QUIET                   # an output that must not move stays below this (of VDD)

# ---- this bench's own choices --------------------------------------------------------------------
SETTLED = 0.05        # (of VDD) an output below this has not moved; one that moved ends this close
                      # to its rail (arc detection and a sanity check, not the .lib's phase limit)
# Solver per run kind: (integration method, reltol); chgtol 1e-18 everywhere. See STEP_NOTE.
SOLVERS = {"light": ("trap", 3e-4), "middle": ("trap", 1e-3), "heavy": ("trap", 1e-3), "caps": ("gear", 1e-2)}
TMAX = 0.5                        # ns, step limit in quiet stretches
CQ_SUP, RQ_SUP = 1e-12, 1e9       # supply charge meter: 1 V per pC, 1 ms leak time constant
CQ_PIN, RQ_PIN = 1e-15, 1e12      # pin charge meters: 1 V per fC, 1 ms
MAX_PROCS = 4                     # ngspice processes side by side, at most
REPORT = paths.REPORTS / "arc.md"

# ---- tolerances ----------------------------------------------------------------------------------
REL_TIME, ABS_TIME = 0.05, 0.002   # ns
REL_ENERGY = 0.05
E_FLOOR = 0.0005                   # pJ (0.5 fJ), see the docstring
REL_CAP = REL_LEAK = 0.10

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


def within(kind, bench, lib):
    """The .lib figure `lib` agrees with the bench figure `bench` (the reference) for an
    entry of type `kind`: a timing table, a power table, "capacitance" or "leakage"."""
    d = abs(lib - bench)
    if kind in TIME_KINDS:
        return d <= max(REL_TIME * abs(bench), ABS_TIME)
    if kind in POWER_KINDS:
        return d <= max(REL_ENERGY * abs(bench), E_FLOOR)
    if kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
        return d <= REL_CAP * abs(bench)
    if kind in ("leakage", "cell_leakage_power"):
        return d <= REL_LEAK * abs(bench)
    raise ValueError(f"no tolerance for {kind}")


def limit(kind, bench):
    """The largest |lib - bench| that `within` accepts."""
    if kind in TIME_KINDS:
        return max(REL_TIME * abs(bench), ABS_TIME)
    if kind in POWER_KINDS:
        return max(REL_ENERGY * abs(bench), E_FLOOR)
    return (REL_CAP if "capacitance" in kind else REL_LEAK) * abs(bench)


# ---- the cell's logic, from its fn -----------------------------------------------------------------
def states(cell):
    """[(rails high, output the state raises)] for every input value."""
    c = CELLS[cell]
    out = []
    for bits in itertools.product((1, 0), repeat=len(c["inputs"])):
        env = {t: bool(b) for (t, _), b in zip(c["inputs"], bits)}
        high = tuple(t if b else f for (t, f), b in zip(c["inputs"], bits))
        y = eval(c["fn"], {"__builtins__": {}}, env)
        out.append((high, c["outputs"][0] if y else c["outputs"][1]))
    return out


def input_pins(cell):
    c = CELLS[cell]
    return [r for pair in c["inputs"] for r in pair] + [c["clock"]]


def tag(m):
    return "+".join(m)


# ---- sources -----------------------------------------------------------------------------------
def intervals(edges, pins):
    """[(ramp start ns, pin, 1 rise / 0 fall)] -> {pin: [(rise start, fall start)]}; a pin
    still high at the end gets fall start None."""
    res = {p: [] for p in pins}
    up = {}
    for t, p, level in sorted(edges):
        if level:
            if p in up:
                raise ValueError(f"{p} rises twice at {up[p]} and {t} ns")
            up[p] = t
        else:
            res[p].append((up.pop(p), t))
    for p, t in up.items():
        res[p].append((t, None))
    return res


def pulse_stack(node, highs, vdd, tr, stop):
    """Source lines driving `node`: one PULSE per high interval, in series; DC 0 if none.
    Returns (lines, name of the source next to ground: its current is the node's)."""
    if not highs:
        return [f"v{node} {node} 0 0"], f"v{node}"
    taps = [node] + [f"{node}_{k}" for k in range(1, len(highs))] + ["0"]
    out = []
    for k, (a, b) in enumerate(highs):
        pw = (b if b is not None else 2 * stop) - a - tr
        out.append(f"v{node}_{k} {taps[k]} {taps[k + 1]} pulse(0 {vdd:g} {a:.6f}n {tr:.6f}n {tr:.6f}n "
                   f"{pw:.6f}n {4 * stop:.6f}n)")
    return out, f"v{node}_{len(highs) - 1}"


class Timeline:
    """Phases of equal cycles: phase k lasts OFFSET + ramp + holds[k]."""

    def __init__(self, holds, tr):
        self.tr = tr
        self.lengths = [OFFSET + tr + h for h in holds]
        self.cycle = sum(self.lengths)

    def start(self, c, k):
        return c * self.cycle + sum(self.lengths[:k])

    def edge(self, c, k):
        return self.start(c, k) + OFFSET


def meter(node_src, q, cq, rq):
    """Charge meter: q rises by the charge `node_src` delivers (1 V per cq coulomb)."""
    return [f"f{q} {q} 0 {node_src} 1", f"c{q} {q} 0 {cq:g}", f"r{q} {q} 0 {rq:g}"]


def header(corner, netlist, title, solver):
    method, reltol = solver
    return (f"* {title}\n" + spice.header(corner) + f".options method={method} reltol={reltol:g} chgtol=1e-18\n"
            + f".include {Path(netlist).resolve()}\n")


def control(save, stop, meas):
    return (".control\nset num_threads=1\nsave " + " ".join(save) + "\n"
            + f"tran 0.01n {stop:.6f}n 0 {TMAX:g}n\n" + "\n".join(meas) + "\n.endc\n.end\n")


# ---- timing: one run per (cell, corner, point) -----------------------------------------------------
TIMING_HOLDS = (HOLD_IN, HOLD_EVAL, HOLD_PRE, HOLD_IN)


def timing_cycle(cell, m, trig):
    """Edges of one cycle, per phase: [[(pin, level)]]."""
    clk = CELLS[cell]["clock"]
    if trig == clk:
        first = [(r, 1) for r in m]
    else:
        first = [(clk, 1)] + [(r, 1) for r in m if r != trig]
    return [first, [(trig, 1)], [(clk, 0)], [(r, 0) for r in m]]


def timing_instances(cell):
    """[(previous state, state, raised output, trigger)]: CLK and every rail of the state."""
    clk = CELLS[cell]["clock"]
    st = states(cell)
    return [(p, m, o, g) for p, _ in st for m, o in st for g in [clk] + list(m)]


def timing_deck(cell, corner, netlist, slew, load, solver):
    """(deck text, plan): instance i of the deck is plan[i] = dict(prev, state, out, trig,
    windows), windows the measured cycle's (evaluation, precharge) phases in ns."""
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    tr = slew / (HI - LO)
    tl = Timeline(TIMING_HOLDS, tr)
    pins = input_pins(cell)
    p0, p1, p2, p3 = (tl.start(1, k) for k in range(4))
    stop = p3 + OFFSET
    h = vdd / 2
    waves, lines, meas, save, plan = {}, [], [], [], []
    for i, (p, m, o, g) in enumerate(timing_instances(cell)):
        edges = [(tl.edge(cyc, k), pin, lvl)
                 for cyc, (mm, gg) in enumerate(((p, clk), (m, g)))
                 for k, ph in enumerate(timing_cycle(cell, mm, gg)) for pin, lvl in ph]
        iv = intervals(edges, pins)
        conn = {}
        for pin in pins:
            key = tuple(iv[pin])
            if key not in waves:
                waves[key] = f"w{len(waves)}"
                lines += pulse_stack(waves[key], iv[pin], vdd, tr, stop)[0]
            conn[pin] = waves[key]
        outs = {x: f"{x.lower()}_{i}" for x in c["outputs"]}
        conn.update(outs, VDD=f"vdd_{i}", VSS="0")
        lines += [spice.instance(f"x{i}", cell, netlist, conn), f"vsup_{i} vdd_{i} 0 {vdd:g}"]
        lines += meter(f"vsup_{i}", f"q_{i}", CQ_SUP, RQ_SUP)
        lines += [f"cl{k}_{i} {n} 0 {load:g}p" for k, n in enumerate(outs.values())]
        out, other = outs[o], [n for x, n in outs.items() if x != o][0]
        meas += [f"meas tran pre_{i} MAX v({out}) FROM={p0:.6f}n TO={p1:.6f}n",
                 f"meas tran oth_{i} MAX v({other}) FROM={p0:.6f}n TO={stop:.6f}n"]
        meas += [f"meas tran l{k}_{i} FIND v({out}) AT={t:.6f}n" for k, t in enumerate((p1, p2, p3))]
        meas += [f"meas tran q{k}_{i} FIND v(q_{i}) AT={t:.6f}n" for k, t in enumerate((p1, p2, p3))]
        for e, (node, td) in enumerate(((conn[g], p1), (conn[clk], p2))):   # e0 trigger edge, e1 CLK fall
            meas.append(f"meas tran in{e}_{i} WHEN v({node})={h:g} CROSS=1 TD={td:.6f}n")
            for lvl, f in (("20", LO), ("50", 0.5), ("80", HI)):
                meas.append(f"meas tran o{lvl}{e}_{i} WHEN v({out})={f * vdd:g} CROSS=1 TD={td:.6f}n")
        save += list(outs.values()) + [f"q_{i}"]
        plan.append(dict(prev=p, state=m, out=o, trig=g, windows=((p1, p2), (p2, p3))))
    save += sorted(set(waves.values()))
    text = header(corner, netlist, f"arc timing {cell} {corner} slew {slew} ns load {load} pF", solver) \
        + "\n".join(lines) + "\n" + control(save, stop, meas)
    return text, plan


def timing_records(cell, corner, load, plan, m):
    """Per instance and edge: dict(prev, state, trig, out, input/output direction, delay,
    trans (ns), energy (pJ)); and the errors found (an output that moved when it must not,
    did not settle, a failed measure)."""
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    recs, errors = [], []
    for i, x in enumerate(plan):
        where = f"{cell} {corner} {tag(x['prev'])} -> {tag(x['state'])} by {x['trig']} ({x['out']})"

        def get(name):
            v = m.get(f"{name}_{i}")
            if v is None:
                errors.append(f"{where}: measure {name} failed")
                return math.nan
            return v

        if get("oth") > QUIET * vdd:
            errors.append(f"{where}: the other output rose to {m[f'oth_{i}']:.3f} V")
            continue
        pre = get("pre")
        if not pre < SETTLED * vdd:        # moved before its trigger came
            if x["trig"] == clk:
                errors.append(f"{where}: {x['out']} rose to {pre:.3f} V before CLK")
            continue                       # the DPDN did not wait for this rail: no arc here
        levels = [get(f"l{k}") for k in range(3)]
        q = [get(f"q{k}") for k in range(3)]
        for e, (pin, in_rise) in enumerate(((x["trig"], True), (clk, False))):
            a, b = levels[e], levels[e + 1]
            if min(abs(a), abs(a - vdd)) > SETTLED * vdd or min(abs(b), abs(b - vdd)) > SETTLED * vdd:
                errors.append(f"{where}: {x['out']} not settled ({a:.3f} V -> {b:.3f} V) around the "
                              f"{pin} {'rise' if in_rise else 'fall'}")
                continue
            if (a > vdd / 2) == (b > vdd / 2):
                errors.append(f"{where}: {x['out']} does not move on the {pin} edge")
                continue
            out_rise = b > a
            lo, hi = x["windows"][e]
            t_in, t20, t50, t80 = (get(f"{k}{e}") * 1e9 for k in ("in", "o20", "o50", "o80"))
            if not all(lo <= t <= hi for t in (t_in, t20, t50, t80)):
                errors.append(f"{where}: crossings outside the phase")
                continue
            dq = (q[e + 1] - q[e]) * CQ_SUP                      # C delivered by the supply
            energy = (dq * vdd - (load * 1e-12 * vdd * vdd if out_rise else 0.0)) * 1e12
            recs.append(dict(prev=list(x["prev"]), state=list(x["state"]), trig=x["trig"], pin=pin,
                             out=x["out"], in_rise=in_rise, out_rise=out_rise, delay=t50 - t_in,
                             trans=abs(t80 - t20), energy=energy, supply=dq * vdd * 1e12))
    return recs, errors


# ---- pin capacitance and leakage: one run per (cell, corner, CLK first or not) ----------------------
def cap_cycle(cell, m, order, clk_first):
    """(edges per phase, holds): every pin moves alone. Rails of m rise in `order` before CLK
    (or after it: clk_first), CLK falls (rails high), the rails fall in `order`."""
    clk = CELLS[cell]["clock"]
    rise = [[(r, 1)] for r in order]
    if clk_first:
        ph, holds = [[(clk, 1)]] + rise, [HOLD_IN] + [HOLD_EVAL] * len(order)
    else:
        ph, holds = rise + [[(clk, 1)]], [HOLD_IN] * len(order) + [HOLD_EVAL]
    return ph + [[(clk, 0)]] + [[(r, 0)] for r in order], holds + [HOLD_PRE] + [HOLD_IN] * len(order)


def orders(m):
    """Each rail of m once first and once last: the rotations of m."""
    return [tuple(m[k:]) + tuple(m[:k]) for k in range(len(m))]


def cap_instances(cell, clk_first):
    st = states(cell)
    return [(p, m, o, order) for p, _ in st for m, o in st for order in orders(m)]


def when_key(when):
    """A `when` string as the set of (pin, level) it states: "CLK&!A" -> {(CLK, 1), (A, 0)}."""
    return frozenset((t.lstrip("!"), not t.startswith("!")) for t in when.replace(" ", "").split("&"))


def leak_states(cell):
    """[(when string, pins high, output high or None)]: precharge, then every evaluated state."""
    c = CELLS[cell]
    clk = c["clock"]
    res = [((), None)] + [((clk,) + m, o) for m, o in states(cell)]
    out = []
    for high, o in res:
        when = "&".join(p if p in high else "!" + p for p in [clk] + input_pins(cell)[:-1])
        out.append((when, set(high), o))
    return out


def sense_nodes(cell):
    """(node under the true output, node under the complement): the first node pair of the
    cell whose order follows the outputs' (Z drives Y through an inverter)."""
    return CELLS[cell]["pairs"][0]


def cap_deck(cell, corner, netlist, slew, load, clk_first, solver, leak=False):
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    tr = slew / (HI - LO)
    pins = input_pins(cell)
    lines, meas, save, plan = [], [], [], []
    stop = None
    for i, (p, m, o, order) in enumerate(cap_instances(cell, clk_first)):
        (ph_p, holds), (ph_m, _) = cap_cycle(cell, p, tuple(p), clk_first), cap_cycle(cell, m, order, clk_first)
        tl = Timeline(holds, tr)
        stop = tl.start(2, 0)
        edges = [(tl.edge(cyc, k), pin, lvl) for cyc, phs in enumerate((ph_p, ph_m))
                 for k, ph in enumerate(phs) for pin, lvl in ph]
        iv = intervals(edges, pins)
        conn = {}
        for pin in pins:
            node = f"{pin.lower()}_{i}"
            src_lines, src = pulse_stack(node, iv[pin], vdd, tr, stop)
            lines += src_lines + meter(src, f"q{pin.lower()}_{i}", CQ_PIN, RQ_PIN)
            conn[pin] = node
        outs = {x: f"{x.lower()}_{i}" for x in c["outputs"]}
        conn.update(outs, VDD="vdd", VSS="0")
        lines.append(spice.instance(f"x{i}", cell, netlist, conn))
        lines += [f"cl{k}_{i} {n} 0 {load:g}p" for k, n in enumerate(outs.values())]
        phases = []
        for k, ph in enumerate(ph_m):
            (pin, lvl), = ph
            a, b = tl.start(1, k), tl.start(1, k + 1)
            qn = f"q{pin.lower()}_{i}"
            meas += [f"meas tran qa{k}_{i} FIND v({qn}) AT={a:.6f}n",
                     f"meas tran qb{k}_{i} FIND v({qn}) AT={b:.6f}n"]
            phases.append((pin, lvl))
            save.append(qn)
        first = {r: k == 0 for k, r in enumerate(order)}
        plan.append(dict(prev=p, state=m, order=order, clk_first=clk_first, phases=phases, first=first))
    lines.append(f"vsup vdd 0 {vdd:g}")
    leaks = []
    if leak:
        for k, (when, high, o) in enumerate(leak_states(cell)):
            conn = {pin: f"lk{k}_{pin.lower()}" for pin in pins}
            outs = {x: f"lk{k}_{x.lower()}" for x in c["outputs"]}
            conn.update(outs, VDD=f"lk{k}_vdd", VSS="0")
            lines += [f"v{conn[pin]} {conn[pin]} 0 {vdd if pin in high else 0:g}" for pin in pins]
            lines += [spice.instance(f"xlk{k}", cell, netlist, conn), f"vlk{k} lk{k}_vdd 0 {vdd:g}"]
            if o is not None:
                j = c["outputs"].index(o)
                sn = sense_nodes(cell)
                # .ic, not .nodeset: the operating point is solved with these held, so the
                # run starts in the latch's basin (at slow the sense amplifier's metastable
                # point was found despite a .nodeset); the current is read once it is free
                lines.append(f".ic v({outs[o]})={vdd:g} v({outs[c['outputs'][1 - j]]})=0 "
                             f"v(xlk{k}.{sn[j].lower()})=0 v(xlk{k}.{sn[1 - j].lower()})={vdd:g}")
            for t, n in ((stop / 2, "a"), (stop - 0.001, "b")):
                meas.append(f"meas tran lk{n}{k} FIND i(vlk{k}) AT={t:.6f}n")
                meas += [f"meas tran lv{n}{k}_{x.lower()} FIND v({outs[x]}) AT={t:.6f}n" for x in c["outputs"]]
            save += [f"i(vlk{k})"] + list(outs.values())
            leaks.append(dict(when=when, out=o))
    text = header(corner, netlist, f"arc caps {cell} {corner} slew {slew} ns clk_first {clk_first}", solver) \
        + "\n".join(lines) + "\n" + control(save, stop, meas)
    return text, dict(caps=plan, leak=leaks)


def cap_records(cell, corner, plan, m):
    vdd = spice.CORNERS[corner]["vdd"]
    recs, errors = [], []
    for i, x in enumerate(plan["caps"]):
        for k, (pin, lvl) in enumerate(x["phases"]):
            a, b = m.get(f"qa{k}_{i}"), m.get(f"qb{k}_{i}")
            if a is None or b is None:
                errors.append(f"{cell} {corner} {tag(x['prev'])} -> {tag(x['state'])}: charge of {pin} failed")
                continue
            q = (b - a) * CQ_PIN                                   # C the source delivered
            recs.append(dict(pin=pin, rise=bool(lvl), cap=(q if lvl else -q) / vdd * 1e12,
                             prev=list(x["prev"]), state=list(x["state"]), clk_first=x["clk_first"],
                             first=x["first"].get(pin)))
    leak = {}
    c = CELLS[cell]
    for k, x in enumerate(plan["leak"]):
        ia, ib = m.get(f"lka{k}"), m.get(f"lkb{k}")
        if ia is None or ib is None:
            errors.append(f"{cell} {corner} leakage {x['when']}: measure failed")
            continue
        if abs(ib - ia) > 0.01 * abs(ia):
            errors.append(f"{cell} {corner} leakage {x['when']}: {-ia * vdd * 1e12:.2f} pW halfway, "
                          f"{-ib * vdd * 1e12:.2f} pW at the end: not a settled state")
        for n in "ab":
            for o in c["outputs"]:
                v, want = m.get(f"lv{n}{k}_{o.lower()}", math.nan), vdd if o == x["out"] else 0.0
                if not abs(v - want) <= SETTLED * vdd:
                    errors.append(f"{cell} {corner} leakage {x['when']}: {o} = {v:.3f} V, not {want:g}")
        leak[x["when"]] = -ia * vdd * 1e12                                  # pW
    return recs, leak, errors


# ---- jobs --------------------------------------------------------------------------------------
def points(lib, cell):
    """[(name, slew index, load index, slew ns, load pF)] from the axes of the cell's first table."""
    g = lib.find("cell", cell)[0]
    t = next(tt for p in g.groups if p.kind == "pin" for tt in p.find("timing"))
    tab = next(x for x in t.groups if x.kind in TIME_KINDS)
    s, l = liberty.numbers(tab.attr("index_1")), liberty.numbers(tab.attr("index_2"))
    idx = [("light", 0, 0), ("middle", len(s) // 2, len(l) // 2), ("heavy", len(s) - 1, len(l) - 1)]
    return [(n, i, j, s[i], l[j]) for n, i, j in idx]


def cap_conditions(lib_path, lib, cell):
    """(slew, load) of the pin-capacitance runs: the slew the .lib header states, the lightest load."""
    m = re.search(r"input slew ([\d.eE+-]+) ns", Path(lib_path).read_text())
    if not m:
        raise ValueError(f"{lib_path}: the header states no pin-capacitance slew")
    return float(m.group(1)), points(lib, cell)[0][4]


def _run(job):
    kind, cell, corner, netlist, args, run_dir = job
    t = time.monotonic()
    if kind == "timing":
        name, slew, load = args
        text, plan = timing_deck(cell, corner, netlist, slew, load, SOLVERS[name])
        _, m = spice.run(text, run_dir, "arc")
        recs, errors = timing_records(cell, corner, load, plan, m)
        return dict(kind=kind, cell=cell, corner=corner, point=name, slew=slew, load=load, records=recs,
                    errors=errors, seconds=time.monotonic() - t)
    slew, load, clk_first = args
    text, plan = cap_deck(cell, corner, netlist, slew, load, clk_first, SOLVERS["caps"], leak=not clk_first)
    _, m = spice.run(text, run_dir, "arc")
    recs, leak, errors = cap_records(cell, corner, plan, m)
    return dict(kind=kind, cell=cell, corner=corner, clk_first=clk_first, records=recs, leak=leak,
                errors=errors, seconds=time.monotonic() - t)


def workers(n_jobs, n=None):
    n = n or int(os.environ.get("QS_WORKERS", 0)) or len(os.sched_getaffinity(0))
    return max(1, min(MAX_PROCS, n, n_jobs))


def measure(cells=GATES, corners=tuple(spice.CORNERS), lib_dir=None, source="pex", n_workers=None):
    """Every run of the bench -> {cell: {corner: dict(points, caps, leak, errors, seconds)}}."""
    jobs = []
    for corner in corners:
        lib_path = liberty.lib_path(corner, lib_dir)
        lib = liberty.read(lib_path)
        for cell in cells:
            net = spice.netlist(cell, source)
            if not Path(net).is_file():
                raise FileNotFoundError(f"no {source} netlist {net} (run the pex step first)")
            root = paths.build("arc", source, corner, cell)
            for name, _, _, slew, load in points(lib, cell):
                jobs.append(("timing", cell, corner, str(net), (name, slew, load), str(root / name)))
            cs, cl = cap_conditions(lib_path, lib, cell)
            for cf in (False, True):
                jobs.append(("caps", cell, corner, str(net), (cs, cl, cf), str(root / f"caps_clk{int(cf)}")))
    # longest first: the slowest slew, then the caps, then the rest
    order = {"heavy": 0, "middle": 2, "light": 3}
    jobs.sort(key=lambda j: order.get(j[4][0], 1) if j[0] == "timing" else 1)
    res = {cell: {corner: dict(points={}, caps=[], leak={}, errors=[], seconds=0.0) for corner in corners}
           for cell in cells}
    with ProcessPoolExecutor(max_workers=workers(len(jobs), n_workers)) as ex:
        for r in ex.map(_run, jobs):
            d = res[r["cell"]][r["corner"]]
            d["errors"] += r["errors"]
            d["seconds"] += r["seconds"]
            d.setdefault("runs", []).append((r.get("point", f"caps_clk{int(r.get('clk_first', 0))}"), r["seconds"]))
            if r["kind"] == "timing":
                d["points"][r["point"]] = dict(slew=r["slew"], load=r["load"], records=r["records"])
            else:
                d["caps"] += r["records"]
                d["leak"].update(r["leak"])
    return res


# ---- what the bench measured, as Liberty entries -----------------------------------------------------
GROUP = {(True, "delay"): "cell_rise", (False, "delay"): "cell_fall",
         (True, "trans"): "rise_transition", (False, "trans"): "fall_transition",
         (True, "energy"): "rise_power", (False, "energy"): "fall_power"}


def entries(d):
    """{(related pin, output, group): {point: (worst, best state's worst)}} from one cell and
    corner's records; groups as the .lib names them. worst: over every (previous, state)
    giving the arc; best: the smallest over the states of each state's worst."""
    out = {}
    for name, pt in d["points"].items():
        for r in pt["records"]:
            for q in ("delay", "trans", "energy"):
                key = (r["pin"], r["out"], GROUP[(r["out_rise"], q)])
                out.setdefault(key, {}).setdefault(name, {}).setdefault(tuple(r["state"]), []).append(r[q])
    return {k: {n: (max(max(v) for v in by.values()), min(max(v) for v in by.values()))
                for n, by in pts.items()} for k, pts in out.items()}


def senses(d):
    """{(related pin, output): timing_sense} from the edges' directions."""
    seen = {}
    for pt in d["points"].values():
        for r in pt["records"]:
            seen.setdefault((r["pin"], r["out"]), set()).add(r["in_rise"] == r["out_rise"])
    return {k: "positive_unate" if v == {True} else "negative_unate" if v == {False} else "non_unate"
            for k, v in seen.items()}


def input_edges(d):
    """{(related pin, output, output rises?): {input rises?}} of the measured edges."""
    seen = {}
    for pt in d["points"].values():
        for r in pt["records"]:
            seen.setdefault((r["pin"], r["out"], r["out_rise"]), set()).add(r["in_rise"])
    return seen


EDGE_TYPES = {"rising_edge": True, "falling_edge": False}     # timing_type -> the related pin rises?


def form_failures(cell, out, t, sen, edges):
    """A timing group's timing_type and timing_sense against the bench's edges. The clock's
    arcs must be edge arcs (STA then keeps the outputs out of the clock network), each
    table an output edge the bench saw only on that clock edge; a rail's arc must be
    combinational with the measured sense."""
    rel, kind, sense = t.attr("related_pin"), t.attr("timing_type"), t.attr("timing_sense")
    where = f"{cell} {rel}->{out}"
    if rel != CELLS[cell]["clock"]:
        want = sen.get((rel, out))
        return [] if (kind, sense) == ("combinational", want) else \
            [f"{where}: timing_type {kind}, timing_sense {sense}; the bench's edges are combinational {want}"]
    if kind not in EDGE_TYPES:
        return [f"{where}: timing_type {kind}; the clock's arcs must be rising_edge / falling_edge"]
    bad = []
    for tab in t.groups:
        if tab.kind in TIME_KINDS:
            seen = edges.get((rel, out, tab.kind in ("cell_rise", "rise_transition")), set())
            if seen != {EDGE_TYPES[kind]}:
                got = sorted(f"{rel} {'rise' if x else 'fall'}" for x in seen)
                bad.append(f"{where} {tab.kind}: timing_type {kind}; the bench sees this output edge on {got}")
    return bad


def caps(d):
    """{(pin, "rise_capacitance"|"fall_capacitance"|"capacitance"): pF}, worst over the cases."""
    out = {}
    for r in d["caps"]:
        k = (r["pin"], "rise_capacitance" if r["rise"] else "fall_capacitance")
        out[k] = max(out.get(k, -math.inf), r["cap"])
    for pin in {p for p, _ in out}:
        out[(pin, "capacitance")] = (out[(pin, "rise_capacitance")] + out[(pin, "fall_capacitance")]) / 2
    return out


# ---- comparison with a .lib -----------------------------------------------------------------------
def compare(res, lib_path, cells=None):
    """Rows dict(cell, entry, where, point, bench, lib, ok) for every compared figure of every cell
    in `res` at this .lib's corner, and a list of structural failures (arcs, senses, tables,
    states that one side has and the other lacks). ok False: outside the tolerance."""
    lib = liberty.read(lib_path)
    corner = next(k for k, c in spice.CORNERS.items() if lib.args.endswith(c["name"]))
    rows, bad = [], []
    for cell in cells or list(res):
        d = res[cell][corner]
        g = lib.find("cell", cell)
        if not g:
            bad.append(f"{cell}: not in {Path(lib_path).name}")
            continue
        g = g[0]
        ent, sen, edges = entries(d), senses(d), input_edges(d)
        pts = {n: (i, j, s, l) for n, i, j, s, l in points(lib, cell)}
        lib_arcs, lib_inputs, cp = set(), set(), caps(d)

        def row(entry, where, point, bench, value):
            rows.append(dict(cell=cell, corner=corner, entry=entry, where=where, point=point, bench=bench,
                             lib=value, ok=within(entry, bench, value)))

        for pin in g.find("pin"):
            for grp_kind, kinds in (("timing", TIME_KINDS), ("internal_power", POWER_KINDS)):
                for t in pin.find(grp_kind):
                    rel = t.attr("related_pin")
                    arc = (rel, pin.args)
                    if grp_kind == "timing":
                        lib_arcs.add(arc)
                        bad += form_failures(cell, pin.args, t, sen, edges)
                    for tab in t.groups:
                        if tab.kind not in kinds:
                            continue
                        key = (rel, pin.args, tab.kind)
                        if key not in ent:
                            bad.append(f"{cell} {rel}->{pin.args} {tab.kind}: no such edge in the bench")
                            continue
                        s, l = liberty.numbers(tab.attr("index_1")), liberty.numbers(tab.attr("index_2"))
                        vals = liberty.values(tab)
                        for n, (i, j, slew, load) in pts.items():
                            if n not in ent[key]:
                                bad.append(f"{cell} {rel}->{pin.args} {tab.kind}: not measured at {n}")
                                continue
                            if not (math.isclose(s[i], slew) and math.isclose(l[j], load)):
                                bad.append(f"{cell} {rel}->{pin.args} {tab.kind}: axes differ from the bench's")
                                continue
                            row(tab.kind, f"{rel}->{pin.args}", n, ent[key][n][0], vals[i][j])
            if pin.attr("direction") == "input":
                lib_inputs.add(pin.args)
                for a in ("rise_capacitance", "fall_capacitance", "capacitance"):
                    if (pin.args, a) not in cp or pin.attr(a) is None:
                        bad.append(f"{cell} pin {pin.args}: {a} only on one side")
                        continue
                    row(a, pin.args, "", cp[(pin.args, a)], float(pin.attr(a)))
        for pin in sorted({p for p, _ in cp} - lib_inputs):
            bad.append(f"{cell} pin {pin}: measured by the bench, no input pin in the .lib")
        bench_arcs = {(k[0], k[1]) for k in ent}
        for a in sorted(bench_arcs - lib_arcs):
            bad.append(f"{cell} {a[0]}->{a[1]}: the bench times this arc, the .lib has no timing group")
        for a in sorted(lib_arcs - bench_arcs):
            bad.append(f"{cell} {a[0]}->{a[1]}: timing group in the .lib, no such arc in the bench")
        for key in ent:
            grp = "timing" if key[2] in TIME_KINDS else "internal_power"
            pin = g.find("pin", key[1])
            if not pin or not any(t.attr("related_pin") == key[0] and t.find(key[2]) for t in pin[0].find(grp)):
                bad.append(f"{cell} {key[0]}->{key[1]} {key[2]}: measured by the bench, not in the .lib")
        lib_leak = {when_key(x.attr("when")): (x.attr("when"), float(x.attr("value")))
                    for x in g.find("leakage_power")}
        bench_leak = {when_key(w): (w, v) for w, v in d["leak"].items()}
        for k in sorted(set(lib_leak) | set(bench_leak), key=sorted):
            if k not in lib_leak or k not in bench_leak:
                bad.append(f"{cell} leakage when {(lib_leak.get(k) or bench_leak.get(k))[0]}: only on one side")
                continue
            row("leakage", lib_leak[k][0], "", bench_leak[k][1], lib_leak[k][1])
        if d["leak"] and g.attr("cell_leakage_power") is not None:
            row("cell_leakage_power", "mean", "", sum(d["leak"].values()) / len(d["leak"]),
                float(g.attr("cell_leakage_power")))
    return rows, bad


def failures(res, lib_path, cells=None):
    rows, bad = compare(res, lib_path, cells)
    return bad + [" ".join(x for x in (r["cell"], r["entry"], r["where"], r["point"]) if x)
                  + f": .lib {r['lib']:.6g}, bench {r['bench']:.6g}" for r in rows if not r["ok"]]


# ---- report ----------------------------------------------------------------------------------------
ENTRY_TYPES = TIME_KINDS + POWER_KINDS + ("rise_capacitance", "fall_capacitance", "capacitance", "leakage",
                                          "cell_leakage_power")


def worst_rows(rows):
    """{entry type: the row with the largest |lib - bench| / limit}."""
    out = {}
    for r in rows:
        r = dict(r, ratio=abs(r["lib"] - r["bench"]) / limit(r["entry"], r["bench"]))
        if r["entry"] not in out or r["ratio"] > out[r["entry"]]["ratio"]:
            out[r["entry"]] = r
    return out


def report(res, lib_paths, seconds, n_workers):
    lines = ["# Independent Liberty check", "",
             "Written by `python3 -m qs.signoff.arc` (method and tolerances: qs/signoff/arc.py). Every entry type",
             "of every cell at three table points, typ and slow; the closest call per entry type, as the",
             "fraction of its tolerance used (1.00 = at the limit).", ""]
    allbad = []
    for p in lib_paths:
        rows, bad = compare(res, p)
        allbad += bad
        lines += [f"## {Path(p).name}", "", "| entry | worst | where | point | .lib | bench | of tolerance |",
                  "|---|---|---|---|---|---|---|"]
        w = worst_rows(rows)
        for e in ENTRY_TYPES:
            if e in w:
                r = w[e]
                lines.append(f"| {e} | {r['cell']} | {r['where']} | {r['point']} | {r['lib']:.6g} | "
                             f"{r['bench']:.6g} | {r['ratio']:.2f} |")
        n_bad = sum(not r["ok"] for r in rows)
        lines += ["", f"{len(rows)} figures compared, {n_bad} outside tolerance; "
                      f"{len(bad)} structural differences.", ""]
    errs = [e for c in res.values() for d in c.values() for e in d["errors"]]
    lines += [f"Bench errors: {len(errs)}. Wall time {seconds:.0f} s with {n_workers} ngspice processes.", ""]
    return "\n".join(lines), allbad, errs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=GATES)
    ap.add_argument("--corners", nargs="*", default=list(spice.CORNERS))
    ap.add_argument("--lib", default=None, help="folder of the .lib files (default lib/)")
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--json", default=None, help="also write the bench's results here")
    ap.add_argument("--no-report", action="store_true")
    a = ap.parse_args()
    t = time.monotonic()
    n = workers(100, a.workers)
    res = measure(a.cells, a.corners, a.lib, a.source, a.workers)
    seconds = time.monotonic() - t
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1))
    text, bad, errs = report(res, [liberty.lib_path(c, a.lib) for c in a.corners], seconds, n)
    print(text)
    if not a.no_report:
        REPORT.write_text(text)
    lines = errs + bad + [f for c in a.corners for f in failures(res, liberty.lib_path(c, a.lib))
                          if f not in bad]
    for x in lines:
        print("FAIL", x)
    sys.exit(1 if lines else 0)


if __name__ == "__main__":
    main()
