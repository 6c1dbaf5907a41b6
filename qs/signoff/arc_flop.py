"""Independent Liberty check of the flip-flops: every entry type re-measured by a bench of its own.

    python3 -m qs.signoff.arc_flop [--cells ...] [--corners typ slow] [--lib DIR] [--source pex|cdl]
                                                                            # -> reports/arc_flop.md

The sequential characteriser (qs.views.liberty_flop) writes the flip-flops' groups into the
two .lib files. This bench measures every kind of figure those groups state again, from the
netlist, with its own decks, sources and measurements, and compares:
  - CLK -> Q, Q_N: rising_edge (cell_rise, rise_transition: the slave's evaluation at the CLK
    rise) and falling_edge (cell_fall, fall_transition: precharge after the CLK fall);
  - RESET_B -> Q, Q_N (clear): Q falls, Q_N rises while CLK is high;
  - setup_falling / hold_falling rise_ and fall_constraint of D, D_N (SE, SI, SI_N) against
    CLK, recovery_falling / removal_falling of RESET_B: each found by bisection;
  - min_pulse_width_high / _low of CLK, min_pulse_width_low of RESET_B: by bisection;
  - internal_power, input pin capacitances, leakage states.
Tables are checked at three points: delay tables (slew x load) at the fastest slew and
lightest load, the middle, the slowest slew and heaviest load; constraint tables (data slew
x clock slew) on their diagonal. Shared with the characteriser: only qs.signoff.spice, the
netlists, the cell list and the .lib reader (liberty.read); stimuli, decks, measurements and
the pass/fail rules are this module's (sources, charge meters and the Liberty key helpers
of qs.signoff.arc, the gates' independent bench, are reused).

Conditions (this bench's own; the timing discipline of cdl/qs_saffr_1.cdl)
----------------------------------------------------------------------------
The quantities are the ones the characteriser defines (the .lib header states them); where
the two benches once defined one differently, the definition a library user needs was chosen
and both state it (marked * below).
- Data rails rise LAG after the CLK rise's ramp has ended and fall LAG after the CLK fall's
  ramp has ended (an SABL gate's evaluation and precharge delays), at DATA_SLEW. RESET_B and
  SE move at DATA_SLEW too where they are not the timed pin.
- Delays: input 50 % to output 50 %; transitions 20 % to 80 %; ngspice `meas WHEN ...
  CROSS=1` (the edge is filed as rise or fall by the output's levels, so a swapped table
  shows as a disagreement); each crossing must lie in its phase.
- CLK arcs: one instance per (p, v): the flop starts reset (RESET_B low at the DC point,
  released before the first cycle), captures p, then v, then n = !v; the measured cycle is
  the one that shows v (its CLK rise: v's output rises; its CLK fall: it falls back) while p
  was shown the cycle before and n is being captured. Entry = worst over (p, v).
  * The CLK low phase before the measured cycle lasts LOW_STATIC longer: the master has been
    static a long time (as after any long low phase). A short low phase evaluates faster
    (4 % at slow, light): the long one is the worst case, the one a table must hold.
- Clear arcs: a flop showing 1 (CLK high, Q high, previous capture 0 or 1) gets RESET_B
  falling once Q has settled: Q falls (cell_fall), Q_N rises (cell_rise).
- Internal energy: supply energy of the edge's phase (from its start to the next phase's
  start) minus C*V^2 on a rising output, from an in-circuit charge meter.
  * RESET_B -> Q_N (rise_power): RESET_B low with CLK high draws a static current (the reset
    fights the master), a leakage state of its own (when "CLK&!RESET_B"): the energy stops
    when Q_N has settled within STATIC_AT of VDD; the static current after that (read over
    the phase's last STATIC_W) is not the edge's. Counted in, the figure grew with the
    phase's length (0.70 pJ instead of 0.29 at slow, heavy).
- Constraints and pulse widths: BISECTION on one edge time x per search. Each probe is one
  transient:
  * started from a reset: RESET_B low at the DC point (every other input low, SE high on
    the SI path), released half a phase before the first CLK rise (recovery: released by
    the searched edge only); the master's inner nodes keep a trace of the cycles before, so
    the start is part of the definition. Then a lead-in capture of the previous value p
    (CLK falls at 2h), the cycle showing it, the capture under test (CLK falls at 4h), the
    readout evaluation (CLK rises at 5h); h = LAG + SETTLE_PROBE + 2 (CLK ramp + pin ramp).
  p is the previous capture after which a missing rail does NOT give the value wanted (the
  no-data probes find it, per point and pair), else the opposite value ('against': the worst
  case). PASS when, READ after the readout CLK rise's 50 % point, the output of the right
  value is within RAIL of VDD and the other within RAIL of 0 (and the pulse widths' own
  checks, below). The searches of one cell, corner, table point and p run in one ngspice
  process whose control loop does the bisection (alter of the PULSE sources, tran, meas,
  if); ROUNDS probes each, the bracket centred on the .lib's figure (+-max(BRACKET_REL of
  it, BRACKET_ABS)); without a .lib figure the whole window and WIDE_ROUNDS.
  * The search window: offsets +-(WINDOW + half the two ramps), CLK phases from one CLK ramp
    to the probe's phase h, RESET_B pulses from one ramp to SETTLE_PROBE; brackets never
    leave it. A figure whose every probe passed down to the window's lower end IS that end
    (the earliest offset or shortest pulse the probe cycle expresses; a conservative figure:
    the cell needs no more), as the characteriser's; a figure beyond any other bracket end
    is reported as outside; a bracket ending at the window's upper end first probes that end
    (a pass there bounds the figure; a fail: the figure is reported as above).
  x is defined so that larger x passes:
    setup rise  (rail r): r rises x before the CLK fall (50 % points); value(r) captured;
                        * r falls with the precharge (LAG after the CLK fall's ramp), or 1 ps
                          after its rise ramp where it rose later (an SABL rail never stays
                          high through the precharge)
    setup fall  (rail r): r was high, falls x before the CLK fall, its partner high; the
                          partner's value captured
    hold  fall  (rail r): r high, falls x after the CLK fall; value(r) captured
    hold  rise  (rail r): r rises x after the CLK fall, its partner high; partner's value
    SE: setup rise/fall: SE moves x before the fall, the newly selected pair's value; hold:
        SE moves x after it, the previously selected pair's value (D and SI pairs opposite)
    recovery (RESET_B rise, x before the CLK fall): D = 1 captured
    removal  (RESET_B rise, x after the CLK fall): 0 captured (the reset still wins)
    CLK high: the evaluation showing p is a high pulse of width x (50 % to 50 %): p's outputs
              at their rails (RAIL) at the CLK fall's 50 % point, and the capture of the
              opposite value right at the readout
    CLK low:  the low phase of the capture under test is x: both outputs back to 0 (RAIL) at
              the CLK rise's 50 % point, and the value (opposite of p) right at the readout
    RESET_B low: a pulse of width x while CLK is low after a capture of 1 (LAG after the
              rails fell): 0 shown at the readout; or * while the slave shows 1 (RESET_SHOW
              after the CLK rise): Q, Q_N at 0, 1 (RAIL) at the CLK fall's 50 % point and the
              capture under test (1, from its rails) right at the readout (a capture without
              rails, outside the discipline, showed the master's trace of earlier cycles,
              not the pulse's work); entry = the worse of the two
  * Pulse widths at the middle slew (CLK and RESET_B, the slew of the pin capacitances): a
    scalar figure; at the fastest slew (the cell's own limit) it is short for any slower
    clock (16 % at slow).
- Pin capacitance: the charge a pin's source gives from OFFSET/2 before its ramp to CAP_WIN
  after it, / VDD, at the middle slew with the lightest load, worst over the instances (data
  rails rising with CLK high and falling with CLK low, CLK edges in every (p, v), RESET_B
  and SE edges with CLK high and low).
  * The pin moves alone in a settled cell: CAP_GAP after the CLK ramp, every internal node
    at rest (the pin's own capacitance, as the gates' "each rail moving alone"). A rail
    moving LAG after the CLK edge meets the master still moving and gives more (D rising,
    slow: 1.9 fF instead of 1.34): the CLK edge's charge, not the pin's.
- Leakage: each `when` state of the .lib held at its pin levels after a capture of each
  value (a state that does not fix the stored value: the mean over both); supply current
  at the end of a settled transient.
  * cell_leakage_power: the mean over the states with RESET_B high (normal operation). The
    RESET_B-low states draw a static current (the reset fights the master latch, 70 uW at
    slow): their own `when` states weight it by the design's reset probability; in the
    default figure it would count a held reset as 2 states in 5.

Tolerances (x: the bench's figure, the reference; y: the .lib's)
----------------------------------------------------------------
  delay, transition, constraint, pulse width   |y - x| <= max(5 % of |x|, 5 ps)
  internal energy                              |y - x| <= max(5 % of |x|, E_FLOOR = 0.5 fJ)
  pin capacitance, leakage                     |y - x| <= 10 % of |x|
The time floor is the issue's (5 ps); it also covers the bisection's resolution (ROUNDS
probes over +-BRACKET_ABS: 0.8 ps; a figure at the window's lower end: half the last bracket
above it, 3 to 11 ps, inside 5 % of those figures) and the difference of the two benches' low-phase lengths
(a metastable capture resolves exponentially, so a longer low phase moves the boundary by
well under a picosecond). Energy and pin capacitance: the same tolerances as the gates'
bench (qs.signoff.arc), for the same reasons: the two benches integrate charges with
different steps and windows (0.5 fJ is 0.1 % of C*V^2 at 0.3 pF) and take the worst over
different sets of neighbouring edges (a pin's Miller charge depends on what its neighbours
do, 10 %); leakage: two DC-settled states agree to well under 1 %, 10 % leaves room for the
.lib's choice among equivalent latched states and still catches a factor of 2.

Cost: every probe is one transient of the flop (0.3 to 0.5 s with the kit's models); ROUNDS
probes per search with the .lib's figure, WIDE_ROUNDS without. qs_saffr_1 has 36 searches per
corner, qs_saffsc_1 84.

What this bench found on the schematic (CDL, typ), before the .lib had flip-flop groups
------------------------------------------------------------------------------------------
(Since then the probes start from a reset and a figure at the window's lower end is that end;
the figures below are the record of that first run.)
- hold_falling fall_constraint of every rail lies below any bracket the cycle holds (light
  -231 ps, middle -749 ps, heavy -4.38 ns: every probe passed): the master's floating inner
  nodes keep the value of a rail that was high for only ~50 ps of the evaluation phase, so a
  rail may leave long before the capture. The figure is the earliest fall the probe cycle
  can express, not a property of the cell.
- With no rail at the capture the flop captures the value it captured the cycle before (the
  no-data probes, every point): hence the "previous capture opposite" worst case.
- min_pulse_width_high / _low of CLK pass at one ramp (the search's floor) at the middle slew;
  a RESET_B low pulse while CLK is low never stores 0 within the 1 ns searched (the master's
  NMOS latch outdrives MPR1); only a pulse during the evaluation resets (passes at the floor).
"""
import argparse
import itertools
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths
from qs.cells import CELLS, FLOPS, input_pins
from qs.signoff import arc, spice
from qs.views import liberty

# ---- this bench's conditions -----------------------------------------------------------------
LAG = 0.150              # ns: data rails after the CLK edge (see the docstring)
DATA_SLEW = 0.0966       # ns (20-80 %): data rails, RESET_B and SE where they are not the timed pin
OFFSET = 0.2             # ns from a phase's start to its ramp
SETTLE = (1.0, 30.0)     # ns + ns/pF: after a ramp, outputs settle within SETTLED (checked)
RAIL = 0.1               # (of VDD) a checked output reads as its level within this of the rail
READ = 1.0               # ns after the readout CLK rise's 50 % point: the outputs are read
SETTLE_PROBE = 1.0       # ns of settling in each CLK phase of a probe
WINDOW = 0.6             # ns: the widest bracket is +-(WINDOW + half the two ramps), as the characteriser's
RESET_SHOW = 0.6         # ns after the CLK rise ramp: a reset pulse during the evaluation
QUIET = 0.3              # (of VDD) an output that must not move stays below this
STATIC_W = 0.3           # ns: RESET_B low's static supply current is read over the clear phase's last STATIC_W
LOW_STATIC = 12.0        # ns more in the CLK low phase before the measured cycle: the master held
                         # static (a short low phase evaluates faster: 4 % at slow), the worst case
CLEAR_SETTLE = 2.0       # ns more in a clear instance's high phase: the output settles within STATIC_AT first
STATIC_AT = 0.01         # (of VDD) the clear energy stops at the output's settling this close to its rail
SETTLED = 0.05           # (of VDD) an output ends a phase this close to its rail
LO, HI = 0.2, 0.8        # slew thresholds
PROBE_LOAD = 0.0234      # pF on each output in the probes
ROUNDS, WIDE_ROUNDS = 5, 12
BRACKET_REL, BRACKET_ABS = 0.3, 0.025   # +- around the .lib's figure (ns)
SOLVER = ("trap", 1e-3)
PROBE_TMAX = 0.03        # ns: a coarser step lets the sense amplifier resolve wrong in ngspice (at 0.1 ns
                         # hold boundaries moved by 5 to 10 ps; 0.03 ns gives the 0.01 ns outcomes)
CQ_SUP, RQ_SUP = 1e-12, 1e9
CQ_PIN, RQ_PIN = 1e-15, 1e12
REPORT = paths.REPORTS / "arc_flop.md"

# ---- tolerances ----------------------------------------------------------------------------------
REL_TIME, ABS_TIME = 0.05, 0.005     # ns
REL_ENERGY, E_FLOOR = 0.05, 0.0005   # pJ
REL_CAP = REL_LEAK = 0.10

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
POWER_KINDS = ("rise_power", "fall_power")
MPW_KINDS = ("min_pulse_width_high", "min_pulse_width_low")
CAP_KINDS = ("rise_capacitance", "fall_capacitance", "capacitance")
LEAK_KINDS = ("leakage", "cell_leakage_power")


def within(kind, bench, lib):
    """The .lib figure `lib` agrees with the bench figure `bench` for an entry of type `kind`."""
    return abs(lib - bench) <= limit(kind, bench)


def limit(kind, bench):
    """The largest |lib - bench| that `within` accepts."""
    if kind in TIME_KINDS + CONSTRAINT_KINDS + MPW_KINDS:
        return max(REL_TIME * abs(bench), ABS_TIME)
    if kind in POWER_KINDS:
        return max(REL_ENERGY * abs(bench), E_FLOOR)
    if kind in CAP_KINDS:
        return REL_CAP * abs(bench)
    if kind in LEAK_KINDS:
        return REL_LEAK * abs(bench)
    raise ValueError(f"no tolerance for {kind}")


# ---- the cell ---------------------------------------------------------------------------------
def outputs(cell):
    return CELLS[cell]["outputs"]


def out_of(cell, value):
    """The output that shows a captured value (1: Q, 0: Q_N)."""
    return outputs(cell)[0 if value else 1]


def ramp(slew):
    return slew / (HI - LO)


def settle(load):
    return SETTLE[0] + SETTLE[1] * load


# ---- sources ---------------------------------------------------------------------------------
def sources(edges, pins, slews, vdd, stop):
    """Edges [(ramp start, pin, level)] -> (source lines, {pin: node}); waves shared by
    identical pins' intervals; a pin starting high is an inverted PULSE."""
    lines, nodes = [], {}
    for pin in pins:
        mine = sorted((t, lv) for t, p, lv in edges if p == pin)
        start_high = bool(mine) and mine[0][1] == 0
        if start_high:
            mine = [(-1.0, 1)] + mine
        iv = arc.intervals([(t, pin, lv) for t, lv in mine], [pin])[pin]
        node = f"{pin.lower()}_w{abs(hash((tuple(iv), slews[pin]))) % 10**8}"
        if node not in {n for n in nodes.values()}:
            tr = ramp(slews[pin])
            if start_high:
                lines += inverted_stack(node, iv, vdd, tr, stop)
            else:
                lines += arc.pulse_stack(node, iv, vdd, tr, stop)[0]
        nodes[pin] = node
    return lines, nodes


def inverted_stack(node, highs, vdd, tr, stop):
    """A pin high from the start: its first interval (-1, fall) as an inverted PULSE, the rest
    as PULSEs, all in series."""
    (_, f0), rest = highs[0], highs[1:]
    taps = [node] + [f"{node}_{k}" for k in range(1, len(highs))] + ["0"]
    end = f0 if f0 is not None else 4 * stop
    out = [f"v{node}_0 {taps[0]} {taps[1]} pulse({vdd:g} 0 {end:.6f}n {tr:.6f}n {tr:.6f}n "
           f"{8 * stop:.6f}n {16 * stop:.6f}n)"]
    for k, (a, b) in enumerate(rest, 1):
        pw = (b if b is not None else 2 * stop) - a - tr
        out.append(f"v{node}_{k} {taps[k]} {taps[k + 1]} pulse(0 {vdd:g} {a:.6f}n {tr:.6f}n {tr:.6f}n "
                   f"{pw:.6f}n {4 * stop:.6f}n)")
    return out


def dut(name, cell, netlist, nodes, outs, vdd_node):
    conn = dict(nodes, VDD=vdd_node, VSS="0")
    conn.update(outs)
    return spice.instance(name, cell, netlist, conn)


def header(corner, netlist, title, solver=SOLVER):
    return arc.header(corner, netlist, title, solver)


# ---- CLK and clear arcs: one run per (cell, corner, point) -------------------------------------
class Cycles:
    """CLK cycles after a reset lead-in: cycle k rises at rise(k), falls at fall(k); each phase
    lasts OFFSET + CLK ramp + settle (+ `extra` in the measured cycle's high phase, + `low_extra`
    in the low phase before it)."""

    def __init__(self, rc, load, extra=0.0, measured=3, phase=None, low_extra=0.0):
        self.rc, self.extra, self.measured, self.low_extra = rc, extra, measured, low_extra
        self.phase = phase if phase is not None else OFFSET + rc + settle(load)
        self.t0 = OFFSET + ramp(DATA_SLEW) + OFFSET          # RESET_B released before it

    def start(self, k):
        """Start of cycle k's high phase (cycles from 1)."""
        return (self.t0 + (k - 1) * 2 * self.phase + (self.extra if k > self.measured else 0.0)
                + (self.low_extra if k >= self.measured else 0.0))

    def rise(self, k):
        return self.start(k) + OFFSET

    def pre(self, k):
        """Start of cycle k's low phase."""
        return self.start(k) + self.phase + (self.extra if k == self.measured else 0.0)

    def fall(self, k):
        return self.pre(k) + OFFSET

    def end(self, k):
        return self.pre(k) + self.phase


def capture_edges(cell, cyc, k, value):
    """Edges of the rail encoding `value` captured at cycle k's fall."""
    rail = CELLS[cell]["inputs"][0][0 if value else 1]
    return [(cyc.rise(k) + cyc.rc + LAG, rail, 1), (cyc.fall(k) + cyc.rc + LAG, rail, 0)]


def clk_edges(cell, cyc, n):
    clk = CELLS[cell]["clock"]
    return [e for k in range(1, n + 1) for e in ((cyc.rise(k), clk, 1), (cyc.fall(k), clk, 0))]


def reset_release(cell):
    return [(OFFSET, CELLS[cell]["reset"], 1)]


def timing_instances(cell):
    """[(kind, p, v, n)]: CLK arcs for every (p, v), the next capture n the opposite of v (its
    rails switch sides while v is shown); clear arcs for p with v = 1."""
    res = [("clk", p, v, 1 - v) for p, v in itertools.product((0, 1), repeat=2)]
    return res + [("clear", p, 1, 0) for p in (0, 1)]


def timing_deck(cell, corner, netlist, slew, load, solver=SOLVER):
    """(deck, plan): instance i is plan[i] = dict(kind, p, v, n, edges to time)."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    vdd = spice.CORNERS[corner]["vdd"]
    pins = input_pins(cell)
    rc = ramp(slew)
    lines, meas, save, plan = [], [], [], []
    stops = []
    insts = []
    for kind, p, v, n in timing_instances(cell):
        extra = OFFSET + rc + settle(load) + CLEAR_SETTLE if kind == "clear" else 0.0
        cyc = Cycles(rc, load, extra, low_extra=LOW_STATIC)
        edges = reset_release(cell) + clk_edges(cell, cyc, 3)
        for k, val in ((1, p), (2, v), (3, n)):
            edges += capture_edges(cell, cyc, k, val)
        slews = {q: DATA_SLEW for q in pins}
        slews[clk] = slew
        if kind == "clear":
            t_rst = cyc.rise(3) + OFFSET + rc + settle(load)           # Q has settled
            edges += [(t_rst, rst, 0), (cyc.fall(3) + rc + LAG, rst, 1)]
            slews[rst] = slew
        stops.append(cyc.end(3))
        insts.append((kind, p, v, n, cyc, edges, slews, t_rst if kind == "clear" else None))
    stop = max(stops)
    for i, (kind, p, v, n, cyc, edges, slews, t_rst) in enumerate(insts):
        # the reset lead-in: RESET_B low at the DC point
        src, nodes = sources(edges, pins, slews, vdd, stop)
        lines += [ln for ln in src if ln not in lines]
        outs = {o: f"{o.lower()}_{i}" for o in outputs(cell)}
        lines += [dut(f"x{i}", cell, netlist, nodes, outs, f"vdd_{i}"), f"vsup_{i} vdd_{i} 0 {vdd:g}"]
        lines += arc.meter(f"vsup_{i}", f"qm_{i}", CQ_SUP, RQ_SUP)
        lines += [f"cl{k}_{i} {nd} 0 {load:g}p" for k, nd in enumerate(outs.values())]
        save += list(outs.values()) + [f"qm_{i}"]
        shown = out_of(cell, v)
        if kind == "clk":
            timed = [("rise", clk, cyc.rise(3) + rc / 2, shown, cyc.start(3), cyc.pre(3)),
                     ("fall", clk, cyc.fall(3) + rc / 2, shown, cyc.pre(3), cyc.end(3))]
        else:
            timed = [("clear", rst, t_rst + ramp(slews[rst]) / 2, o, t_rst - OFFSET, cyc.pre(3))
                     for o in outputs(cell)]
        for e, (what, pin, t_in, o, a, b) in enumerate(timed):
            node = outs[o]
            meas += [f"meas tran la{e}_{i} FIND v({node}) AT={a:.6f}n", f"meas tran lb{e}_{i} FIND v({node}) AT={b:.6f}n",
                     f"meas tran qa{e}_{i} FIND v(qm_{i}) AT={a:.6f}n", f"meas tran qb{e}_{i} FIND v(qm_{i}) AT={b:.6f}n"]
            for lvl, f in (("20", LO), ("50", 0.5), ("80", HI)):
                meas.append(f"meas tran o{lvl}{e}_{i} WHEN v({node})={f * vdd:g} CROSS=1 TD={a:.6f}n")
            if what == "clear":     # the static current of RESET_B low, and when the output has settled
                rises = o == out_of(cell, 0)
                meas += [f"meas tran qs{e}_{i} FIND v(qm_{i}) AT={b - STATIC_W:.6f}n",
                         f"meas tran os{e}_{i} WHEN v({node})={(1 - STATIC_AT if rises else STATIC_AT) * vdd:g} "
                         f"CROSS=1 TD={a:.6f}n"]
        other = outs[out_of(cell, 1 - v)]
        if kind == "clk":      # the other output stays low through the measured cycle
            meas.append(f"meas tran oth_{i} MAX v({other}) FROM={cyc.start(3):.6f}n TO={cyc.end(3):.6f}n")
        # the cycle before showed p
        meas.append(f"meas tran prev_{i} MAX v({outs[out_of(cell, p)]}) FROM={cyc.start(2):.6f}n TO={cyc.pre(2):.6f}n")
        plan.append(dict(kind=kind, p=p, v=v, n=n, timed=[(w, pin, t, o, a, b) for w, pin, t, o, a, b in timed]))
    text = header(corner, netlist, f"arc_flop timing {cell} {corner} slew {slew} ns load {load} pF", solver) \
        + "\n".join(lines) + "\n" + arc.control(save, stop, meas)
    return text, plan


def timing_records(cell, corner, load, plan, m):
    """Per instance and timed edge: dict(kind, p, v, n, pin, out, out_rise, delay, trans, energy)."""
    vdd = spice.CORNERS[corner]["vdd"]
    recs, errors = [], []
    for i, x in enumerate(plan):
        where = f"{cell} {corner} {x['kind']} p{x['p']} v{x['v']} n{x['n']}"

        def get(name):
            val = m.get(f"{name}_{i}")
            if val is None:
                errors.append(f"{where}: measure {name} failed")
                return math.nan
            return val

        if not get("prev") > (1 - SETTLED) * vdd:
            errors.append(f"{where}: the cycle before did not show {x['p']}")
        if x["kind"] == "clk" and not get("oth") < QUIET * vdd:
            errors.append(f"{where}: the other output rose to {m.get(f'oth_{i}', math.nan):.3f} V")
        for e, (what, pin, t_in, o, a, b) in enumerate(x["timed"]):
            la, lb = get(f"la{e}"), get(f"lb{e}")
            if min(abs(la), abs(la - vdd)) > SETTLED * vdd or min(abs(lb), abs(lb - vdd)) > SETTLED * vdd:
                errors.append(f"{where}: {o} not settled ({la:.3f} V -> {lb:.3f} V) around the {pin} {what}")
                continue
            if (la > vdd / 2) == (lb > vdd / 2):
                errors.append(f"{where}: {o} does not move on the {pin} {what}")
                continue
            t20, t50, t80 = (get(f"o{k}{e}") * 1e9 for k in ("20", "50", "80"))
            if not all(a <= t <= b for t in (t20, t50, t80)):
                errors.append(f"{where}: {o} crossings outside the phase ({pin} {what})")
                continue
            rise = lb > la
            dq = (get(f"qb{e}") - get(f"qa{e}")) * CQ_SUP
            energy = (dq * vdd - (load * 1e-12 * vdd * vdd if rise else 0.0)) * 1e12
            if what == "clear":     # RESET_B low with CLK high: a static current once the slave has
                t_s = get(f"os{e}") * 1e9                                  # flipped (a leakage state)
                static = (get(f"qb{e}") - get(f"qs{e}")) * CQ_SUP / STATIC_W   # C per ns
                if not a < t_s < b - STATIC_W:
                    errors.append(f"{where}: {o} settles within {STATIC_AT:g} VDD only at {t_s:.3f} ns "
                                  f"(the static current is read from {b - STATIC_W:.3f} ns)")
                energy -= static * (b - t_s) * vdd * 1e12
            recs.append(dict(kind=x["kind"], p=x["p"], v=x["v"], n=x["n"], pin=pin, out=o, edge=what,
                             out_rise=rise, delay=t50 - t_in, trans=abs(t80 - t20), energy=energy))
    return recs, errors


# ---- constraints and pulse widths: bisection in ngspice ----------------------------------------
class Lin:
    """An edge time a + b * x (ns), x the searched figure (ns)."""

    def __init__(self, a, b=0):
        self.a, self.b = a, b

    def __add__(self, d):
        return Lin(self.a + d, self.b)

    def at(self, x):
        return self.a + self.b * x

    def expr(self):
        return f"({self.a:.6f} + {self.b:g} * x) * 1e-9" if self.b else f"{self.a * 1e-9:.6e}"


class LinMax:
    """The later of two edge times (Lin), e.g. a rail that falls with the precharge or, when it
    rose later than that, right after its rise."""

    def __init__(self, p, q):
        self.p, self.q = p, q

    def __add__(self, d):
        return LinMax(self.p + d, self.q + d)

    def at(self, x):
        return max(self.p.at(x), self.q.at(x))

    def expr(self):
        a, b = self.p.expr(), self.q.expr()
        return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


class Search:
    """One bisection of x in [lo, hi] (x larger passes). waves {pin: [(rise, fall)]}: Lin ramp
    starts, rise None = high from the start, fall None = high to the end; slews {pin: ns}.
    PASS: every check (time ns, output, level) reads the output within RAIL of its level."""

    def __init__(self, key, waves, slews, checks, lo, hi, rounds, floor=None, ceil=None):
        self.key, self.waves, self.slews, self.checks = key, waves, slews, checks
        self.lo, self.hi, self.rounds, self.floor, self.ceil = lo, hi, rounds, floor, ceil

    def stop(self):
        return max(t for t, _, _ in self.checks) + OFFSET

    def edges_at(self, x):
        """[(ramp start, pin, level)] at x (tests)."""
        out = []
        for pin, ws in self.waves.items():
            for r, f in ws:
                out += [(r.at(x), pin, 1)] if r is not None else []
                out += [(f.at(x), pin, 0)] if f is not None else []
        return sorted(out)


def bracket(lib_value, wide):
    """(lo, hi, rounds): +-max(BRACKET_REL, BRACKET_ABS) around the .lib's figure, else
    `wide` = (lo, hi), the search window; never beyond the window's ends (a figure whose
    every probe passed down to the window's lower end is that end, see `figure`)."""
    if lib_value is None:
        (lo, hi), rounds = wide, WIDE_ROUNDS
    else:
        d = max(BRACKET_REL * abs(lib_value), BRACKET_ABS)
        lo, hi, rounds = lib_value - d, lib_value + d, ROUNDS
    return max(lo, wide[0]), min(hi, wide[1]), rounds


class Edges:
    """A probe's input edges by 50 % time (Lin), per pin in time order, from DC levels."""

    def __init__(self, cell, start):
        self.cell, self.start, self.e = cell, dict(start), {p: [] for p in input_pins(cell)}

    def add(self, pin, t50, level, rmp):
        self.e[pin].append((t50 if isinstance(t50, (Lin, LinMax)) else Lin(t50), level, rmp))

    def waves(self):
        """{pin: [(rise ramp start or None, fall ramp start or None)]}."""
        out = {}
        for pin, ev in self.e.items():
            ws, up = [], (None if self.start[pin] else False)
            for t, level, rmp in ev:
                t0 = t + (-rmp / 2)
                if level:
                    up = t0
                elif up is False:
                    raise ValueError(f"{pin} falls while low")
                else:
                    ws.append((up, t0))
                    up = False
            if up is not False:
                ws.append((up, None))
            out[pin] = ws
        return out


def phase(rc, rd):
    """CLK high and low (50 % to 50 %) in a probe: a rail's edge, LAG, settling and the ramps."""
    return LAG + SETTLE_PROBE + 2 * (rc + rd)


def probe(cell, kind, pin, cs, ds, value, prev):
    """(waves, slews, checks) of one probe, x free. The CLK rises at h, falls at 2h (lead-in
    capture of prev, none if None), rises at 3h (shows it), falls at 4h (the capture under
    test), rises at 5h (readout, checks READ after its 50 % point). kind: setup_rise,
    hold_fall, setup_fall, hold_rise (pin a rail or SE), recovery, removal (RESET_B),
    nodata (no data in the test cycle), mpw_high, mpw_low (CLK: the test cycle's high or low
    phase is x), mpw_reset_eval, mpw_reset_low (a RESET_B low pulse of width x)."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    q, qn = outputs(cell)
    se = c["scan"][0] if c["scan"] else None
    rc, rd = ramp(cs), ramp(ds)
    h = phase(rc, rd)
    path = "SI" if (pin in dict(scan_pairs(cell)).get("SI", ()) or (pin == se and kind.endswith("fall"))) else "D"
    start = {p: 0 for p in input_pins(cell)}                   # a defined start: RESET_B low at the
    if path == "SI":                                           # DC point, released half a phase before
        start[se] = 1                                          # the first CLK rise (recovery: released
    ed = Edges(cell, start)                                    # by the searched edge)
    if kind != "recovery":
        ed.add(rst, h / 2, 1, rd)
    up = lambda t: t + rc / 2 + LAG + rd / 2
    f1, r2 = Lin(4 * h), Lin(5 * h)
    if kind == "mpw_high":
        f1, r2 = Lin(3 * h, 1), Lin(4 * h, 1)
    if kind == "mpw_low":
        r2 = Lin(4 * h, 1)
    for t, lv in ((Lin(h), 1), (Lin(2 * h), 0), (Lin(3 * h), 1), (f1, 0), (r2, 1)):
        ed.add(clk, t, lv, rc)
    if prev is not None:
        r = rail(cell, path, prev)
        ed.add(r, up(h), 1, rd)
        if not (kind == "setup_fall" and r == pin):
            ed.add(r, up(2 * h), 0, rd)

    def normal(r):
        ed.add(r, up(3 * h), 1, rd)
        ed.add(r, f1 + (rc / 2 + LAG + rd / 2), 0, rd)

    read = r2 + (rc / 2 + READ)
    checks = [(read, q, value), (read, qn, 1 - value)]
    if kind in ("setup_rise", "hold_fall", "setup_fall", "hold_rise") and pin != se:
        partner = rail(cell, path, 1 - rail_value(cell, pin))
        if kind == "setup_rise":           # x before the fall; falls with the rails' precharge (LAG
            ed.add(pin, Lin(4 * h, -1), 1, rd)                  # after the CLK fall) or, when it rose
            ed.add(pin, LinMax(Lin(up(4 * h)), Lin(4 * h + rd + 0.001, -1)), 0, rd)   # later, 1 ps after its rise
        elif kind == "hold_fall":
            ed.add(pin, up(3 * h), 1, rd)
            ed.add(pin, Lin(4 * h, 1), 0, rd)
        elif kind == "setup_fall":
            ed.add(pin, Lin(4 * h, -1), 0, rd)
            normal(partner)
        else:
            normal(partner)
            ed.add(pin, Lin(4 * h, 1), 1, rd)
    elif kind in ("setup_rise", "hold_fall", "setup_fall", "hold_rise"):      # SE
        sel_after = kind in ("setup_rise", "hold_fall")
        d_val = 1 - value if sel_after else value
        normal(rail(cell, "D", d_val))
        normal(rail(cell, "SI", 1 - d_val))
        ed.add(se, Lin(4 * h, -1 if kind.startswith("setup") else 1), int(kind.endswith("rise")), rd)
    elif kind == "recovery":
        ed.add(rst, Lin(4 * h, -1), 1, rd)
        normal(rail(cell, "D", 1))
    elif kind == "removal":
        ed.add(rst, 3 * h + rc / 2 + LAG, 0, rd)
        ed.add(rst, Lin(4 * h, 1), 1, rd)
        normal(rail(cell, "D", 1))
    elif kind == "mpw_high":                                   # the rail as from an SABL gate (LAG
        normal(rail(cell, path, value))                        # after the CLK rise)
        checks += [(f1, q, prev), (f1, qn, 1 - prev)]
    elif kind == "mpw_low":
        normal(rail(cell, path, value))
        checks += [(r2, q, 0), (r2, qn, 0)]
    elif kind == "mpw_reset_eval":                             # the slave shows 1, the pulse clears it:
        t = 3 * h + rc / 2 + RESET_SHOW                        # 0 at the CLK fall; then `value` captured
        ed.add(rst, t, 0, rd)                                  # from its rails and shown at the readout
        ed.add(rst, Lin(t, 1), 1, rd)
        normal(rail(cell, path, value))
        checks += [(f1, q, 0), (f1, qn, 1)]
    elif kind == "mpw_reset_low":                              # 1 stored, CLK low, the pulse stores 0
        normal(rail(cell, path, 1))
        t = up(4 * h) + rd + LAG
        ed.add(rst, t, 0, rd)
        ed.add(rst, Lin(t, 1), 1, rd)
    elif kind != "nodata":
        raise ValueError(kind)
    slews = {p: ds for p in input_pins(cell)}
    slews[clk] = cs
    return ed.waves(), slews, checks


def WIDE_LO(rc, rd):
    """How far after the CLK fall (ns) the widest setup bracket reaches."""
    return WINDOW + (rc + rd) / 2


def wide(kind, rc, rd):
    """(lo, hi) of a search without a .lib figure: CLK phases from one ramp to the whole phase,
    reset pulses up to SETTLE_PROBE, offsets +-(WINDOW + half the ramps), a hold up to the end
    of the CLK low phase less a ramp."""
    if kind in ("mpw_high", "mpw_low"):
        return rc, phase(rc, rd)
    if kind.startswith("mpw_reset"):
        return rd, SETTLE_PROBE
    if kind.startswith("hold"):      # up to the end of the CLK low phase less a ramp, as the characteriser
        return -WIDE_LO(rc, rd), SETTLE_PROBE + rc + 2 * rd
    return -WIDE_LO(rc, rd), WIDE_LO(rc, rd)


def scan_pairs(cell):
    """[(path, (true rail, false rail))]: "D" and, for the scan flop, "SI"."""
    c = CELLS[cell]
    return [("D", c["inputs"][0])] + ([("SI", c["scan"][1])] if c["scan"] else [])


def rail(cell, path, value):
    t, f = dict(scan_pairs(cell))[path]
    return t if value else f


def rail_value(cell, r):
    return next(int(r == t) for _, (t, f) in scan_pairs(cell) if r in (t, f))


SLOTS = 3      # PULSE sources in series per pin


def slot_lines(name, wave, vdd, tr, big):
    """ngspice control lines setting the PULSE `name` to the interval `wave` (or to 0)."""
    if wave is None:
        return [f"alter @{name}[pulse] = [ 0 0 0 {tr:.6e} {tr:.6e} {big:.6e} {2 * big:.6e} ]"]
    r, f = wave
    if r is None and f is None:
        return [f"alter @{name}[pulse] = [ {vdd:g} {vdd:g} 0 {tr:.6e} {tr:.6e} {big:.6e} {2 * big:.6e} ]"]
    if r is None:
        return [f"let td_ = {f.expr()}",
                f"alter @{name}[pulse] = [ {vdd:g} 0 $&td_ {tr:.6e} {tr:.6e} {big:.6e} {2 * big:.6e} ]"]
    lines = [f"let td_ = {r.expr()}"]
    pw = f"{big:.6e}" if f is None else "$&pw_"
    if f is not None:
        lines.append(f"let pw_ = {f.expr()} - td_ - {tr:.6e}")
    return lines + [f"alter @{name}[pulse] = [ 0 {vdd:g} $&td_ {tr:.6e} {tr:.6e} {pw} {2 * big:.6e} ]"]


def probe_deck(cell, corner, netlist, searches):
    """One ngspice run bisecting every search in turn (its control loop alters the PULSE
    sources, runs the transient, reads the checks and halves the bracket)."""
    vdd = spice.CORNERS[corner]["vdd"]
    pins = input_pins(cell)
    nodes = {q: q.lower() for q in pins}
    lines = []
    for q in pins:
        taps = [nodes[q]] + [f"{nodes[q]}_{k}" for k in range(1, SLOTS)] + ["0"]
        lines += [f"vp_{q.lower()}_{k} {taps[k]} {taps[k + 1]} pulse(0 0 0 1p 1p 1n 2n)" for k in range(SLOTS)]
    outs = {o: o.lower() for o in outputs(cell)}
    lines += [f"vsup vdd 0 {vdd:g}", dut("xdut", cell, netlist, nodes, outs, "vdd")]
    lines += [f"cl_{o} {o} 0 {PROBE_LOAD:g}p" for o in outs.values()]
    ctl = ["set num_threads=1", "save " + " ".join(outs.values())]
    for sid, sr in enumerate(searches):
        stop = max(t.at(sr.hi) if isinstance(t, Lin) else t for t, _, _ in sr.checks) + OFFSET
        big = 4 * stop * 1e-9
        body = []
        for q in pins:
            ws = sr.waves[q]
            if len(ws) > SLOTS:
                raise ValueError(f"{q}: more than {SLOTS} high intervals")
            for k in range(SLOTS):
                body += slot_lines(f"vp_{q.lower()}_{k}", ws[k] if k < len(ws) else None, vdd,
                                   ramp(sr.slews[q]) * 1e-9, big)
        body.append(f"tran 0.01n {stop:.6f}n 0 {PROBE_TMAX:g}n")
        conds = []
        for k, (t, o, level) in enumerate(sr.checks):
            body += [f"let t_ = {t.expr()}" if isinstance(t, Lin) else f"let t_ = {t * 1e-9:.6e}",
                     f"meas tran c{k} FIND v({outs[o]}) AT=$&t_"]
            conds.append(f"(c{k} gt {(1 - RAIL) * vdd:g})" if level else f"(c{k} lt {RAIL * vdd:g})")
        body += [f"let ok = {' and '.join(conds)}", 'set okv = "$&ok"',
                 f"echo PROBE {sid} $&x $okv " + " ".join(f"$&c{k}" for k in range(len(sr.checks))),
                 "setplot const", "if $okv", "let hi = x", "else", "let lo = x", "end", "destroy all"]
        ctl += ["setplot const", f"let lo = {sr.lo:.6f}", f"let hi = {sr.hi:.6f}"]
        if sr.ceil is not None and sr.hi >= sr.ceil - 1e-9 and sr.lo < sr.hi:
            ctl += ["setplot const", "let x = hi"] + body     # the window's end: is it a pass?
        ctl += [f"repeat {sr.rounds}", "setplot const",
                "let x = (lo + hi) / 2" if sr.rounds > 1 or sr.lo != sr.hi else "let x = lo"] + body + ["end"]
    return header(corner, netlist, f"arc_flop probes {cell} {corner}") + "\n".join(lines) + "\n" \
        + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def probe_results(searches, stdout):
    """{search index: dict(lo, hi, probes [(x, pass, [check voltages])])}: the bracket the
    probes left (lo failed, hi passed)."""
    res = {i: dict(lo=s.lo, hi=s.hi, probes=[]) for i, s in enumerate(searches)}
    for m in re.finditer(r"^PROBE (\d+) (\S+) (\S+)(.*)$", stdout, re.M):
        i, x, ok = int(m.group(1)), float(m.group(2)), float(m.group(3)) != 0
        r = res[i]
        r["probes"].append((x, ok, [float(v) for v in m.group(4).split()]))
        r["hi" if ok else "lo"] = x
    return res


def nodata_searches(cell, slews):
    """One probe per (point, pair, previous capture) with no data in the test cycle: which
    value does the flop then capture?"""
    out = []
    for (name, k), (path, _) in itertools.product(zip(POINTS, range(3)), scan_pairs(cell)):
        for prev in (0, 1):
            pin = rail(cell, path, 1)
            w, sl, ch = probe(cell, "nodata", pin, slews[k], slews[k], 1, prev)
            out.append(Search(("nodata", name, path, prev), w, sl, ch, 0.0, 0.0, 1))
    return out


def shown_values(cell, corner, searches, res):
    """{(point, path, prev): value shown (0, 1) or None} from the no-data probes."""
    vdd = spice.CORNERS[corner]["vdd"]
    out = {}
    for i, s in enumerate(searches):
        (_, _, v), = res[i]["probes"]
        q, qn = (x / vdd for x in v)
        out[s.key[1:]] = 1 if (q > 1 - RAIL and qn < RAIL) else 0 if (q < RAIL and qn > 1 - RAIL) else None
    return out


def against(shown, point, path, value):
    """The previous capture after which a missing rail does NOT give `value` (the worst case);
    where a missing rail gives `value` after either, the opposite of `value` (the capture
    must still change the stored value)."""
    ok = [p for p in (1 - value, value) if shown[(point, path, p)] not in (None, value)]
    return ok[0] if ok else 1 - value


KINDS = {"setup_falling": ("setup_rise", "setup_fall"), "hold_falling": ("hold_rise", "hold_fall")}


def search_jobs(cell, g, slews, shown):
    """Every Search of a cell (constraints at the diagonal points, pulse widths at the middle
    slew); `g` the .lib's cell group (brackets) or None, `shown` the no-data outcomes."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    se = c["scan"][0] if c["scan"] else None
    out = []

    def add(key, kind, pin, cs, ds, value, prev, lib_value, point):
        rc, rd = ramp(cs), ramp(ds)
        if prev == "against":
            path = "SI" if (pin in dict(scan_pairs(cell)).get("SI", ()) or (pin == se and kind.endswith("fall"))) else "D"
            prev = against(shown, point, path, value)
        w, sl, ch = probe(cell, kind, pin, cs, ds, value, prev)
        win = wide(kind, rc, rd)
        lo, hi, rounds = bracket(lib_value, win)
        out.append(Search(key, w, sl, ch, lo, hi, rounds, win[0], win[1]))

    for name, k in zip(POINTS, range(3)):
        sl = slews[k]
        for pin in [p for p in input_pins(cell) if p not in (clk, rst)]:
            for tt, (rise_kind, fall_kind) in KINDS.items():
                for table, kind in (("rise_constraint", rise_kind), ("fall_constraint", fall_kind)):
                    lv = lib_constraint(g, pin, tt, table, k)
                    if pin == se:
                        for v in (1, 0):
                            add((pin, tt, table, name, v), kind, pin, sl, sl, v, "against", lv, name)
                        continue
                    v = rail_value(cell, pin)
                    if kind == "setup_fall":
                        add((pin, tt, table, name, 1 - v), kind, pin, sl, sl, 1 - v, v, lv, name)
                    else:
                        want = v if kind in ("setup_rise", "hold_fall") else 1 - v
                        add((pin, tt, table, name, want), kind, pin, sl, sl, want, "against", lv, name)
        add((rst, "recovery_falling", "rise_constraint", name, 1), "recovery", rst, sl, sl, 1, None,
            lib_constraint(g, rst, "recovery_falling", "rise_constraint", k), name)
        add((rst, "removal_falling", "rise_constraint", name, 0), "removal", rst, sl, sl, 0, 1,
            lib_constraint(g, rst, "removal_falling", "rise_constraint", k), name)
    mid = slews[1]
    for kind, attr in (("mpw_high", "min_pulse_width_high"), ("mpw_low", "min_pulse_width_low")):
        for v in (1, 0):
            add((clk, attr, v), kind, clk, mid, mid, v, 1 - v, lib_mpw(g, clk, attr), "middle")
    for kind, value, prev in (("mpw_reset_eval", 1, 1), ("mpw_reset_low", 0, 0)):
        add((rst, "min_pulse_width_low", kind), kind, rst, mid, mid, value, prev,
            lib_mpw(g, rst, "min_pulse_width_low"), "middle")
    return out


POINTS = ("light", "middle", "heavy")


def lib_constraint(g, pin, ttype, kind, k):
    """The .lib's constraint figure [k][k] (the diagonal) or None."""
    t = timing_group(g, pin, CELLS[g.args]["clock"] if g is not None else None, ttype) if g is not None else None
    if t is None or not t.find(kind):
        return None
    return liberty.values(t.find(kind)[0])[k][k]


def lib_mpw(g, pin, kind):
    p = g.find("pin", pin) if g is not None else []
    v = p[0].attr(kind) if p else None
    return float(v) if v is not None else None


def timing_group(g, pin, related, ttype):
    p = g.find("pin", pin)
    if not p:
        return None
    return next((t for t in p[0].find("timing") if t.attr("related_pin") == related
                 and t.attr("timing_type") == ttype), None)


# ---- pin capacitance and leakage: one run per (cell, corner) ----------------------------------------
CAP_GAP = 12.0      # ns between a CLK ramp's end and the rails' ramps in the capacitance run: every
                    # node has settled after the CLK edge (the pin moves alone in a settled cell)
CAP_WIN = 1.0       # ns after a ramp's end: the charge window ends here
LEAK_T = (600.0, 1000.0)   # ns after the state is set: the supply current read twice (drift reported)


def cap_instances(cell):
    """[(pair, p, v, extra pin toggled or None)]: data cycles on each pair, RESET_B and SE."""
    c = CELLS[cell]
    res = [(path, p, v, None) for path, _ in scan_pairs(cell) for p, v in itertools.product((0, 1), repeat=2)]
    res.append(("D", 0, 1, c["reset"]))
    if c["scan"]:
        res.append(("D", 0, 1, c["scan"][0]))
    return res


def cap_deck(cell, corner, netlist, slew, load):
    """(deck, plan): every input pin its own source and charge meter; plan[i] = windows
    [(pin, rise, from, to)] of the measured cycle's single-pin edges."""
    c = CELLS[cell]
    clk, rst = c["clock"], c["reset"]
    vdd = spice.CORNERS[corner]["vdd"]
    pins = input_pins(cell)
    r = ramp(slew)
    lines, meas, plan, stops = [], [], [], []
    insts = []
    for i, (path, p, v, extra) in enumerate(cap_instances(cell)):
        cyc = Cycles(r, load, extra=(OFFSET + r + settle(load)) if extra else 0.0,
                     phase=OFFSET + r + CAP_GAP + r + CAP_WIN + OFFSET)
        rails = dict(scan_pairs(cell))[path]
        edges = reset_release(cell) + clk_edges(cell, cyc, 3)
        for k, val in ((1, p), (2, v), (3, 1 - v)):
            rail = rails[0 if val else 1]
            edges += [(cyc.rise(k) + r + CAP_GAP, rail, 1), (cyc.fall(k) + r + CAP_GAP, rail, 0)]
        if path == "SI":
            edges.append((0.0, c["scan"][0], 1))
        moving = rails[1 if v else 0]                           # the rail of the value captured in cycle 3
        windows = [(clk, 1, cyc.rise(3)), (clk, 0, cyc.fall(3)),
                   (moving, 1, cyc.rise(3) + r + CAP_GAP), (moving, 0, cyc.fall(3) + r + CAP_GAP)]
        if extra:
            t_x = cyc.rise(3) + r + CAP_GAP + r + CAP_WIN + OFFSET
            t_y = cyc.fall(3) + r + CAP_GAP + r + CAP_WIN + OFFSET
            edges += [(t_x, extra, 0 if extra == rst else 1), (t_y, extra, 1 if extra == rst else 0)]
            windows += [(extra, 0 if extra == rst else 1, t_x), (extra, 1 if extra == rst else 0, t_y)]
        stops.append(max([cyc.end(3)] + [t + r + CAP_WIN for _, _, t in windows]) + OFFSET)
        insts.append((edges, windows))
    stop = max(stops)
    for i, (edges, windows) in enumerate(insts):
        nodes = {}
        for pin in pins:
            node = f"{pin.lower()}_{i}"
            mine = [(t, pin, lv) for t, q, lv in edges if q == pin]
            iv = arc.intervals(mine, [pin])[pin]
            src_lines, src = arc.pulse_stack(node, iv, vdd, r, stop)
            lines += src_lines + arc.meter(src, f"qp{pin.lower()}_{i}", CQ_PIN, RQ_PIN)
            nodes[pin] = node
        outs = {o: f"{o.lower()}_{i}" for o in outputs(cell)}
        lines += [dut(f"x{i}", cell, netlist, nodes, outs, "vdd")]
        lines += [f"cl{k}_{i} {nd} 0 {load:g}p" for k, nd in enumerate(outs.values())]
        win = []
        for w, (pin, lv, t) in enumerate(windows):
            a, b = t - OFFSET / 2, t + r + CAP_WIN
            meas += [f"meas tran ca{w}_{i} FIND v(qp{pin.lower()}_{i}) AT={a:.6f}n",
                     f"meas tran cb{w}_{i} FIND v(qp{pin.lower()}_{i}) AT={b:.6f}n"]
            win.append((pin, lv))
        plan.append(win)
    lines.append(f"vsup vdd 0 {vdd:g}")
    save = [f"qp{pin.lower()}_{i}" for i in range(len(insts)) for pin in pins]
    text = header(corner, netlist, f"arc_flop caps {cell} {corner} slew {slew} ns", ("gear", 1e-3)) \
        + "\n".join(lines) + "\n" + arc.control(save, stop, meas)
    return text, plan


def cap_records(cell, corner, plan, m):
    """{(pin, "rise_capacitance" | "fall_capacitance"): [pF]} and errors."""
    vdd = spice.CORNERS[corner]["vdd"]
    out, errors = {}, []
    for i, win in enumerate(plan):
        for w, (pin, lv) in enumerate(win):
            a, b = m.get(f"ca{w}_{i}"), m.get(f"cb{w}_{i}")
            if a is None or b is None:
                errors.append(f"{cell} {corner}: charge of {pin} failed")
                continue
            q = (b - a) * CQ_PIN
            key = (pin, "rise_capacitance" if lv else "fall_capacitance")
            out.setdefault(key, []).append((q if lv else -q) / vdd * 1e12)
    return out, errors


def when_levels(when):
    """{pin: level} of a `when` string ("!CLK&D" -> {CLK: 0, D: 1})."""
    return {p: int(lv) for p, lv in arc.when_key(when)}


def leak_deck(cell, corner, netlist, whens):
    """(deck, plan): one instance per (`when` state, stored value s): the flop captures s, then
    its input pins go to the state's levels and stay; plan[i] = (when, s)."""
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    pins = input_pins(cell)
    r = ramp(DATA_SLEW)
    lines, meas, plan = [], [], []
    cyc = Cycles(r, 0.0)
    t_set = cyc.end(1) + OFFSET
    stop = t_set + LEAK_T[1] + OFFSET
    k = 0
    for when in whens:
        lv = when_levels(when)
        stored = [lv[q] for q in ("IQ", "Q") if q in lv][:1] or ([1] if lv.get(c["reset"]) == 0 else [0, 1])
        # RESET_B low: the reset clears a stored 1 (the characteriser's state, qs.views.liberty_flop)
        for s in stored:
            edges = reset_release(cell) + clk_edges(cell, cyc, 1) + capture_edges(cell, cyc, 1, s)
            edges += [(t_set, q, 1) for q in pins if lv.get(q) == 1 and q != c["reset"]]
            if lv.get(c["reset"]) == 0:
                edges.append((t_set, c["reset"], 0))
            src, nodes = sources(edges, pins, {q: DATA_SLEW for q in pins}, vdd, stop)
            lines += [ln for ln in src if ln not in lines]
            outs = {o: f"{o.lower()}_l{k}" for o in outputs(cell)}
            lines += [dut(f"xl{k}", cell, netlist, nodes, outs, f"vdd_l{k}"), f"vl{k} vdd_l{k} 0 {vdd:g}"]
            meas += [f"meas tran lk{n}_{k} FIND i(vl{k}) AT={t_set + t:.6f}n" for n, t in zip("ab", LEAK_T)]
            plan.append((when, s))
            k += 1
    text = header(corner, netlist, f"arc_flop leakage {cell} {corner}", ("gear", 1e-3)) \
        + "\n".join(lines) + "\n" + arc.control([f"i(vl{i})" for i in range(k)], stop, meas).replace(
            f"tran 0.01n {stop:.6f}n 0 {arc.TMAX:g}n", f"tran 0.01n {stop:.6f}n 0 10n")
    return text, plan


def leak_records(cell, corner, plan, m):
    """({when: pW, mean over the stored values the state allows}, {when: drift}, errors): read
    LEAK_T[1] after the state is set; drift = the relative change since LEAK_T[0] (the floating
    master nodes discharge for microseconds: the figure is the one at the .lib's time)."""
    vdd = spice.CORNERS[corner]["vdd"]
    vals, drift, errors = {}, {}, []
    for k, (when, s) in enumerate(plan):
        a, b = m.get(f"lka_{k}"), m.get(f"lkb_{k}")
        if a is None or b is None:
            errors.append(f"{cell} {corner} leakage {when}: measure failed")
            continue
        vals.setdefault(when, []).append(-b * vdd * 1e12)
        drift.setdefault(when, []).append((a - b) / b)
    return {w: sum(v) / len(v) for w, v in vals.items()}, {w: max(v, key=abs) for w, v in drift.items()}, errors


# ---- jobs ---------------------------------------------------------------------------------------
def lib_cell(lib_path, cell):
    """The cell's group in a .lib file, or None (no file, or no such cell yet)."""
    if lib_path is None or not Path(lib_path).is_file():
        return None
    g = liberty.read(lib_path).find("cell", cell)
    return g[0] if g else None


def axes(g, cell):
    """(delay points [(name, slew, load)], constraint slews [3], pin-capacitance slew): from the
    cell's tables when it has them, else the characteriser's stated axes."""
    clk = CELLS[cell]["clock"]
    s, l = list(liberty.SLEWS), list(liberty.LOADS)
    cs = [s[0], s[len(s) // 2], s[-1]]
    if g is not None:
        t = timing_group(g, outputs(cell)[0], clk, "rising_edge")
        if t is not None and t.find("cell_rise"):
            tab = t.find("cell_rise")[0]
            s, l = liberty.numbers(tab.attr("index_1")), liberty.numbers(tab.attr("index_2"))
        t = timing_group(g, CELLS[cell]["inputs"][0][0], clk, "setup_falling")
        if t is not None and t.find("rise_constraint"):
            cs = liberty.numbers(t.find("rise_constraint")[0].attr("index_1"))
    pts = [(n, s[i], l[j]) for n, i, j in zip(POINTS, (0, len(s) // 2, len(s) - 1), (0, len(l) // 2, len(l) - 1))]
    return pts, cs, s[len(s) // 2]


def _run(job):
    kind, cell, corner, netlist, args, run_dir = job
    t = time.monotonic()
    out = dict(kind=kind, cell=cell, corner=corner, errors=[])
    if kind == "timing":
        name, slew, load = args
        text, plan = timing_deck(cell, corner, netlist, slew, load)
        _, m = spice.run(text, run_dir, "timing")
        recs, errors = timing_records(cell, corner, load, plan, m)
        out.update(point=name, slew=slew, load=load, records=recs, errors=errors)
    elif kind in ("probes", "nodata"):
        searches, = args
        stdout, _ = spice.run(probe_deck(cell, corner, netlist, searches), run_dir, "probes")
        res = probe_results(searches, stdout)
        if kind == "nodata":
            out["shown"] = shown_values(cell, corner, searches, res)
        else:
            out["searches"] = [dict(key=sr.key, bracket=(sr.lo, sr.hi), rounds=sr.rounds, floor=sr.floor, **res[i])
                               for i, sr in enumerate(searches)]
    else:
        slew, load, whens = args
        text, plan = cap_deck(cell, corner, netlist, slew, load)
        _, m = spice.run(text, Path(run_dir) / "caps", "caps")
        caps, errors = cap_records(cell, corner, plan, m)
        text, plan = leak_deck(cell, corner, netlist, whens)
        _, m = spice.run(text, Path(run_dir) / "leak", "leak")
        leak, drift, e2 = leak_records(cell, corner, plan, m)
        out.update(caps=caps, leak=leak, drift=drift, errors=errors + e2)
    out["seconds"] = time.monotonic() - t
    return out


def workers(n_jobs, n=None):
    """One ngspice process per usable core (QS_WORKERS overrides), never more than the jobs."""
    n = n or int(os.environ.get("QS_WORKERS", 0)) or len(os.sched_getaffinity(0))
    return max(1, min(n, n_jobs))


PROBE_JOBS = 4      # probe runs per cell and corner (side by side)
LEAK_WHENS = ("!CLK", "CLK&Q&!Q_N", "CLK&!Q&Q_N")   # without a .lib: the states the model states


def measure(cells=FLOPS, corners=tuple(spice.CORNERS), lib_dir=None, source="pex", n_workers=None):
    """Every run of the bench -> {cell: {corner: dict(points, searches, caps, leak, errors, runs)}}.
    The no-data probes go first (they pick each search's previous capture), then the searches;
    the delay, capacitance and leakage runs fill the pool meanwhile."""
    res = {cell: {corner: dict(points={}, searches=[], caps={}, leak={}, errors=[], runs=[]) for corner in corners}
           for cell in cells}
    first, later, setup = [], [], {}
    for corner in corners:
        lib_path = liberty.lib_path(corner, lib_dir)
        for cell in cells:
            net = spice.netlist(cell, source)
            if not Path(net).is_file():
                raise FileNotFoundError(f"no {source} netlist {net} (run the pex step first)")
            g = lib_cell(lib_path, cell)
            pts, cs, cap_slew = axes(g, cell)
            root = paths.build("arc_flop", source, corner, cell)
            setup[(cell, corner)] = (str(net), g, cs, root)
            first.append(("nodata", cell, corner, str(net), (nodata_searches(cell, cs),), str(root / "nodata")))
            later += [("timing", cell, corner, str(net), (name, slew, load), str(root / f"timing_{name}"))
                      for name, slew, load in pts]
            whens = [x.attr("when") for x in g.find("leakage_power")] if g is not None else list(LEAK_WHENS)
            later.append(("caps", cell, corner, str(net), (cap_slew, pts[0][2], whens), str(root)))
    n = workers(len(first) + len(later), n_workers)

    def file(r):
        d = res[r["cell"]][r["corner"]]
        d["errors"] += r["errors"]
        d["runs"].append((r["kind"], r.get("point", ""), r["seconds"]))
        if r["kind"] == "timing":
            d["points"][r["point"]] = dict(slew=r["slew"], load=r["load"], records=r["records"])
        elif r["kind"] == "probes":
            d["searches"] += r["searches"]
        elif r["kind"] == "caps":
            d["caps"], d["leak"], d["drift"] = r["caps"], r["leak"], r["drift"]

    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = [ex.submit(_run, j) for j in first] + [ex.submit(_run, j) for j in later]
        probes = []
        for f in futs[:len(first)]:
            r = f.result()
            file(r)
            net, g, cs, root = setup[(r["cell"], r["corner"])]
            searches = search_jobs(r["cell"], g, cs, r["shown"])
            probes += [ex.submit(_run, ("probes", r["cell"], r["corner"], net, (searches[k::PROBE_JOBS],),
                                        str(root / f"probes{k}"))) for k in range(PROBE_JOBS)]
        for f in futs[len(first):] + probes:
            file(f.result())
    return res


# ---- what the bench measured, as Liberty entries ---------------------------------------------------
TTYPE = {"rise": "rising_edge", "fall": "falling_edge", "clear": "clear"}


def delays(d):
    """{(related pin, output, timing_type, table): {point: worst}} and {(related, output,
    rise_/fall_power): {point: worst}} from one cell and corner's records."""
    t, pw = {}, {}
    for name, pt in d["points"].items():
        for r in pt["records"]:
            tt = TTYPE[r["edge"]]
            for q, kind in (("delay", "cell_rise" if r["out_rise"] else "cell_fall"),
                            ("trans", "rise_transition" if r["out_rise"] else "fall_transition")):
                k = (r["pin"], r["out"], tt, kind)
                t.setdefault(k, {})[name] = max(t.get(k, {}).get(name, -math.inf), r[q])
            if r["edge"] != "clear" or r["out_rise"]:          # a reset: the output that rises
                k = (r["pin"], r["out"], "rise_power" if r["out_rise"] else "fall_power")
                pw.setdefault(k, {})[name] = max(pw.get(k, {}).get(name, -math.inf), r["energy"])
    return t, pw


def figure(s):
    """(figure, where): the middle of the bracket the probes left; where "inside", or "below" /
    "above" when every probe passed / failed (the figure lies beyond that bracket end), or
    "floor" when every probe passed and the bracket starts at the search window's lower end
    (the earliest offset, or the shortest pulse, the probe cycle expresses: the figure is that
    end, as the characteriser's; reported at the bench's resolution above it)."""
    outcomes = {ok for _, ok, _ in s["probes"]}
    where = "inside" if outcomes == {True, False} else "below" if outcomes == {True} else "above"
    if where == "below" and s.get("floor") is not None and s["bracket"][0] <= s["floor"] + 1e-9:
        where = "floor"
    return (s["lo"] + s["hi"]) / 2, where


def constraints(d):
    """{(pin, timing_type, table, point) or (pin, min_pulse_width_*): (figure, where)}: the worst
    (largest) over the variants of an entry (the value captured, the kind of reset pulse); a
    variant that failed at every probe makes the entry "above"."""
    got = {}
    for s in d["searches"]:
        got.setdefault(tuple(s["key"][:-1]), []).append(figure(s))
    out = {}
    for key, figs in got.items():
        above = [f for f in figs if f[1] == "above"]
        out[key] = max(above or figs)
    return out


def caps(d):
    out = {k: max(v) for k, v in d["caps"].items()}
    for pin in {p for p, _ in out if (p, "rise_capacitance") in out and (p, "fall_capacitance") in out}:
        out[(pin, "capacitance")] = (out[(pin, "rise_capacitance")] + out[(pin, "fall_capacitance")]) / 2
    return out


# ---- comparison with a .lib --------------------------------------------------------------------------
def compare(res, lib_path, cells=None):
    """Rows dict(cell, corner, entry, where, point, bench, lib, ok) for every compared figure, and
    structural failures (groups, tables, arcs, states that one side has and the other lacks, a
    search whose figure lies outside its bracket)."""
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
        tim, pw = delays(d)
        con, cp = constraints(d), caps(d)
        pts = {n: (s, l) for n, s, l in axes(g, cell)[0]}
        seen = set()

        def row(entry, where, point, bench, value, ok=True):
            rows.append(dict(cell=cell, corner=corner, entry=entry, where=where, point=point, bench=bench,
                             lib=value, ok=ok and within(entry, bench, value)))

        for pin in g.find("pin"):
            for t in pin.find("timing"):
                rel, tt = t.attr("related_pin"), t.attr("timing_type")
                for tab in t.groups:
                    vals = liberty.values(tab) if tab.attr("values") else None
                    s1, s2 = liberty.numbers(tab.attr("index_1") or "0"), liberty.numbers(tab.attr("index_2") or "0")
                    if tab.kind in TIME_KINDS:
                        key = (rel, pin.args, tt, tab.kind)
                        seen.add(key)
                        if key not in tim:
                            bad.append(f"{cell} {rel}->{pin.args} {tt} {tab.kind}: no such edge in the bench")
                            continue
                        for n, i, j in zip(POINTS, (0, len(s1) // 2, len(s1) - 1), (0, len(s2) // 2, len(s2) - 1)):
                            if not (math.isclose(s1[i], pts[n][0]) and math.isclose(s2[j], pts[n][1])):
                                bad.append(f"{cell} {rel}->{pin.args} {tt} {tab.kind}: axes differ from the bench's")
                                break
                            row(tab.kind, f"{rel}->{pin.args} {tt}", n, tim[key][n], vals[i][j])
                    elif tab.kind in CONSTRAINT_KINDS:
                        for n, k in zip(POINTS, (0, 1, 2)):
                            key = (pin.args, tt, tab.kind, n)
                            seen.add(key)
                            if key not in con:
                                bad.append(f"{cell} {pin.args} {tt} {tab.kind}: not measured by the bench")
                                break
                            x, where = con[key]
                            if where not in ("inside", "floor"):
                                bad.append(f"{cell} {pin.args} {tt} {tab.kind} {n}: the figure lies {where} the "
                                           f"bench's bracket around the .lib's {vals[k][k]:.4g} ns")
                            row(tab.kind, f"{pin.args} {tt}", n, x, vals[k][k], where in ("inside", "floor"))
            for t in pin.find("internal_power"):
                rel = t.attr("related_pin")
                for tab in t.groups:
                    if tab.kind in POWER_KINDS and rel is not None:
                        key = (rel, pin.args, tab.kind)
                        seen.add(key)
                        if key not in pw:
                            bad.append(f"{cell} {rel}->{pin.args} {tab.kind}: not measured by the bench")
                            continue
                        vals = liberty.values(tab)
                        s1, s2 = liberty.numbers(tab.attr("index_1")), liberty.numbers(tab.attr("index_2"))
                        for n, i, j in zip(POINTS, (0, len(s1) // 2, len(s1) - 1), (0, len(s2) // 2, len(s2) - 1)):
                            row(tab.kind, f"{rel}->{pin.args}", n, pw[key][n], vals[i][j])
            for kind in MPW_KINDS:
                if pin.attr(kind) is not None:
                    key = (pin.args, kind)
                    seen.add(key)
                    if key not in con:
                        bad.append(f"{cell} {pin.args} {kind}: not measured by the bench")
                        continue
                    x, where = con[key]
                    if where not in ("inside", "floor"):
                        bad.append(f"{cell} {pin.args} {kind}: the figure lies {where} the bench's bracket")
                    row(kind, pin.args, "", x, float(pin.attr(kind)), where in ("inside", "floor"))
            if pin.attr("direction") == "input":
                for a in CAP_KINDS:
                    if (pin.args, a) not in cp or pin.attr(a) is None:
                        bad.append(f"{cell} pin {pin.args}: {a} only on one side")
                        continue
                    row(a, pin.args, "", cp[(pin.args, a)], float(pin.attr(a)))
        for key in sorted(set(tim) | set(con) | {k for k in pw if k[0] == CELLS[cell]["clock"]}, key=str):
            if key not in seen:
                bad.append(f"{cell} {' '.join(key)}: measured by the bench, not in the .lib")
        lib_leak = {arc.when_key(x.attr("when")): (x.attr("when"), float(x.attr("value")))
                    for x in g.find("leakage_power")}
        bench_leak = {arc.when_key(w): v for w, v in d["leak"].items()}
        for k, (when, value) in sorted(lib_leak.items(), key=lambda kv: kv[1][0]):
            if k not in bench_leak:
                bad.append(f"{cell} leakage when {when}: not measured by the bench")
                continue
            row("leakage", when, "", bench_leak[k], value)
        if not lib_leak:
            bad.append(f"{cell}: no leakage_power states")
        elif g.attr("cell_leakage_power") is not None:
            normal = normal_states(cell, d["leak"])
            if not normal:
                bad.append(f"{cell}: no leakage state with {CELLS[cell]['reset']} high")
            else:
                row("cell_leakage_power", "mean", "", sum(normal.values()) / len(normal),
                    float(g.attr("cell_leakage_power")))
    return rows, bad


def normal_states(cell, leak):
    """{when: pW} of the states with RESET_B high (normal operation): cell_leakage_power is their
    mean. RESET_B held low draws a static current (the reset fights the master latch): a state
    of its own, weighted by the user's own state probabilities, not part of the default figure."""
    rst = CELLS[cell]["reset"]
    return {w: v for w, v in leak.items() if when_levels(w).get(rst, 1) == 1}


def failures(res, lib_path, cells=None):
    rows, bad = compare(res, lib_path, cells)
    return bad + [" ".join(x for x in (r["cell"], r["entry"], r["where"], r["point"]) if x)
                  + f": .lib {r['lib']:.6g}, bench {r['bench']:.6g}" for r in rows if not r["ok"]]


# ---- report ---------------------------------------------------------------------------------------
ENTRY_TYPES = TIME_KINDS + CONSTRAINT_KINDS + MPW_KINDS + POWER_KINDS + CAP_KINDS + LEAK_KINDS


def report(res, lib_dir=None, out=REPORT, source="pex"):
    lines = ["# Flip-flop Liberty entries re-measured (independent bench)", "",
             f"Netlists: {source}; corners: {', '.join(sorted({c for r in res.values() for c in r}))}.", "",
             "`python3 -m qs.signoff.arc_flop` (conditions and tolerances: its docstring). Per cell, corner and",
             "entry type: the largest |.lib - bench| as a share of the tolerance (1.00 = at the limit).", "",
             "| cell | corner | entry | worst where | .lib | bench | |d| / limit | ok |", "|---|---|---|---|---|---|---|---|"]
    bad_all = []
    for corner in {c for r in res.values() for c in r}:
        path = liberty.lib_path(corner, lib_dir)
        if lib_cell(path, next(iter(res))) is None:
            bad_all.append(f"{path.name}: no flip-flop groups yet")
            continue
        rows, bad = compare(res, path)
        bad_all += bad
        worst = {}
        for r in rows:
            r = dict(r, ratio=abs(r["lib"] - r["bench"]) / limit(r["entry"], r["bench"]))
            k = (r["cell"], r["entry"])
            if k not in worst or r["ratio"] > worst[k]["ratio"]:
                worst[k] = r
        for (cell, entry), r in sorted(worst.items()):
            lines.append(f"| {cell} | {corner} | {entry} | {r['where']} {r['point']} | {r['lib']:.5g} | "
                         f"{r['bench']:.5g} | {r['ratio']:.2f} | {'yes' if r['ok'] else 'NO'} |")
    lines += ["", "## The bench's own figures", "",
              "ns (times), fJ (internal energy), fF (capacitance), pW (leakage); tables at light / middle /",
              "heavy (delays: slew x load; constraints: the diagonal of pin slew x CLK slew); a figure marked",
              "< or > lies beyond the bracket the bisection searched (every probe passed / failed), = at the",
              "search window's lower end (every probe passed down to it: the figure is that end).", "",
              "| cell | corner | entry | light | middle | heavy |", "|---|---|---|---|---|---|"]
    mark = {"inside": "", "below": "<", "above": ">", "floor": "="}
    for cell, r in res.items():
        for corner, d in r.items():
            tim, pw = delays(d)
            for key, v in sorted(tim.items()):
                lines.append(f"| {cell} | {corner} | {' '.join(key)} | " + " | ".join(f"{v[n]:.4f}" for n in POINTS) + " |")
            for key, v in sorted(pw.items()):
                lines.append(f"| {cell} | {corner} | {' '.join(key)} | " + " | ".join(f"{v[n] * 1e3:.2f}" for n in POINTS) + " |")
            con = constraints(d)
            for key in sorted({k[:3] for k in con if len(k) == 4}):
                lines.append(f"| {cell} | {corner} | {' '.join(key)} | " + " | ".join(
                    f"{mark[con[key + (n,)][1]]}{con[key + (n,)][0]:.4f}" for n in POINTS) + " |")
            for key in sorted(k for k in con if len(k) == 2):
                lines.append(f"| {cell} | {corner} | {' '.join(key)} | | {mark[con[key][1]]}{con[key][0]:.4f} | |")
            for key, v in sorted(caps(d).items()):
                lines.append(f"| {cell} | {corner} | {' '.join(key)} | | {v * 1e3:.3f} | |")
            for when, v in sorted(d["leak"].items()):
                lines.append(f"| {cell} | {corner} | leakage {when} | | {v:.1f} | |")
    lines += ["", "Structural differences and bench errors:", ""]
    lines += [f"- {b}" for b in bad_all + [e for r in res.values() for d in r.values() for e in d["errors"]]] or ["- none"]
    lines += ["", "Run times (s): " + ", ".join(f"{cell} {corner} {sum(t for _, _, t in d['runs']):.0f}"
                                                for cell, r in res.items() for corner, d in r.items())]
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=FLOPS)
    ap.add_argument("--corners", nargs="*", default=list(spice.CORNERS))
    ap.add_argument("--lib", default=None, help="folder of the .lib files (default lib/)")
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    a = ap.parse_args()
    res = measure(a.cells, a.corners, a.lib, a.source)
    print(report(res, a.lib, source=a.source))
    fails = [f for corner in a.corners if lib_cell(liberty.lib_path(corner, a.lib), a.cells[0]) is not None
             for f in failures(res, liberty.lib_path(corner, a.lib), a.cells)]
    print("\n".join(fails) or "all entries agree")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
