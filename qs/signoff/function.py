"""Function bench: ngspice on a DUT netlist against the cell's Verilog model in Icarus.

Both simulators get the same vectors with the same timing (a de Bruijn order
of input values, one clock cycle each: precharge then evaluation) and are
sampled at the same points near the end of each phase.  The expected values
come from verilog/<cell>.v, never from Python, so the check also tests the
model the digital flow will use.
"""
import itertools
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS
from qs.signoff import icarus, spice

HALF = 2.0e-9       # each phase lasts 2 ns: the slowest cell (dual-switch AND/NAND, slow corner,
                    # CLK->Y 850 ps with the input lag) settles well inside
PERIOD = 2 * HALF
# Input rails lag CLK as the outputs of a preceding SABL stage would (its CLK->Y
# delay): they rise LAG after CLK rises and fall LAG after CLK falls, so at the
# start of precharge the previous value is still on the DPDN gates.
LAG = 150e-12
EDGE = 50e-12       # 10-90 % ramp of CLK and input rails (event times are 50 % points)
SAMPLE = 100e-12    # sample this long before the phase ends
CLOAD = 5e-15       # on each output
TSTEP = 2e-12       # maximum transient step


def de_bruijn(k):
    """Symbols 0..k-1 such that every ordered pair (prev, cur) occurs once: k*k+1 values."""
    # Eulerian circuit on the complete directed graph with loops (Hierholzer).
    unused = {v: list(range(k)) for v in range(k)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def input_values(cell):
    """All values of the cell's true input rails, as tuples of bits (first input = MSB)."""
    return list(itertools.product((0, 1), repeat=len(CELLS[cell]["inputs"])))


def sequence(cell):
    vals = input_values(cell)
    return [vals[i] for i in de_bruijn(len(vals))]


def fmt(value):
    return "".join(map(str, value))


# ---- timing shared by both simulators ---------------------------------------

# Every timing function takes the phase length `half` (default HALF, the
# function bench's and the Icarus bench's); the memory bench passes its own.

def clk_rise(k, half=HALF):
    """CLK 50 % rising (start of evaluation) of cycle k."""
    return (2 * k + 1) * half


def clk_fall(k, half=HALF):
    """CLK 50 % falling (end of evaluation, start of the next precharge) of cycle k."""
    return (2 * k + 2) * half


def sample_times(k, half=HALF):
    """(precharge, evaluation) sample times of cycle k."""
    return clk_rise(k, half) - SAMPLE, clk_fall(k, half) - SAMPLE


def describe(cell, desc=None):
    """The cell's entry in the cell list, or `desc` for a gate outside it (same keys)."""
    return desc if desc is not None else CELLS[cell]


def events(cell, values, half=HALF, desc=None):
    """{pin: [(t50, level)]} for CLK and every input rail; all start low at t=0."""
    c = describe(cell, desc)
    ev = {c["clock"]: []}
    for pair in c["inputs"]:
        for rail in pair:
            ev[rail] = []
    for k, val in enumerate(values):
        ev[c["clock"]] += [(clk_rise(k, half), 1), (clk_fall(k, half), 0)]
        for bit, (t, f) in zip(val, c["inputs"]):
            on = t if bit else f
            ev[on] += [(clk_rise(k, half) + LAG, 1), (clk_fall(k, half) + LAG, 0)]
    return ev


# ---- ngspice side --------------------------------------------------------------

def pwl(points, vdd):
    s = ["0 0"]
    for t, lvl in points:
        a, b = (0, vdd) if lvl else (vdd, 0)
        s.append(f"{t - EDGE / 2:.5e} {a} {t + EDGE / 2:.5e} {b}")
    return "PWL(" + " ".join(s) + ")"


def deck(cell, netlist_path, corner, values, save, tstop, data="wave.txt",
         half=HALF, desc=None, tmax=TSTEP, options=""):
    """Transient deck: ideal supply VDD (its current is the cell's), PWL drive, CLOAD on outputs.

    Sources are named V<pin> (VCLK, VA, ...), so i(vclk) is the CLK pin's current.
    half, desc: see events(); tmax: largest time step; options: extra
    `.option` line(s) (solver tolerances of a bench that needs them).
    """
    c = describe(cell, desc)
    vdd = spice.CORNERS[corner]["vdd"]
    conn = {p: p.lower() for p in [c["clock"], *c["outputs"]] + [r for pr in c["inputs"] for r in pr]}
    conn.update(VDD="vdd", VSS="0")
    lines = [f"* {cell} {corner} {' '.join(map(fmt, values))}", spice.header(corner).rstrip(),
             f".include {Path(netlist_path).resolve()}",
             spice.instance("X1", cell, netlist_path, conn),
             f"VDD vdd 0 {vdd}"]
    for pin, pts in events(cell, values, half, desc).items():
        lines.append(f"V{pin} {pin.lower()} 0 {pwl(pts, vdd)}")
    for o in c["outputs"]:
        lines.append(f"C{o} {o.lower()} 0 {CLOAD}")
    if options:
        lines.append(options)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {TSTEP} {tstop} 0 {tmax}",
              f"wrdata {data} " + " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """wrdata file -> {vector name (lower case): array}, 'time' included."""
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    a = np.loadtxt(path, skiprows=1)
    return {n: a[:, i] for i, n in enumerate(names)}


def spice_samples(cell, netlist_path, corner, values, run_dir):
    """{(cycle, 'P'|'E'): (voltages of the outputs)} from one ngspice run."""
    outs = CELLS[cell]["outputs"]
    tstop = len(values) * PERIOD
    spice.run(deck(cell, netlist_path, corner, values,
                   [f"v({o.lower()})" for o in outs], tstop), run_dir, "function")
    w = read_wave(Path(run_dir) / "wave.txt")
    res = {}
    for k in range(len(values)):
        for ph, t in zip("PE", sample_times(k)):
            res[k, ph] = tuple(float(np.interp(t, w["time"], w[f"v({o.lower()})"])) for o in outs)
    return res


# ---- Icarus side -----------------------------------------------------------------

def testbench(cell, values):
    """Verilog testbench: same events as the ngspice deck, prints 'S k P|E bits' at the sample times."""
    c = CELLS[cell]
    outs = c["outputs"]
    rails = [r for pr in c["inputs"] for r in pr]
    ev = [(round(t * 1e12), f"{p} = 1'b{lvl};") for p, pts in events(cell, values).items()
          for t, lvl in pts]
    for k in range(len(values)):
        for ph, t in zip("PE", sample_times(k)):
            ev.append((round(t * 1e12), f'$display("S {k} {ph} %b%b", {", ".join(outs)});'))
    ev.sort(key=lambda e: e[0])  # stable: an edge and a sample never share a time
    body, now = [], 0
    for t, stmt in ev:
        body.append(f"    #{t - now} {stmt}" if t > now else f"    {stmt}")
        now = t
    ports = ", ".join(f".{p}({p})" for p in [*rails, c["clock"], *outs])
    return "\n".join([
        "`timescale 1ps/1ps",
        "module tb;",
        f"  reg {', '.join([*rails, c['clock']])};",
        f"  wire {', '.join(outs)};",
        f"  {cell} dut({ports});",
        "  initial begin",
        "    " + " ".join(f"{p} = 1'b0;" for p in [*rails, c["clock"]]),
        *body,
        f"    #{round(SAMPLE * 1e12)} $finish;",
        "  end",
        "endmodule", ""])


def model_path(cell):
    return paths.VERILOG / f"{cell}.v"


def require_model(cell, model=None):
    model = Path(model or model_path(cell))
    if not model.is_file():
        raise FileNotFoundError(f"Verilog model {model} missing: generate the views first")
    return model


def icarus_samples(cell, values, run_dir, model=None):
    """{(cycle, 'P'|'E'): 'bits'} from the Verilog model (specify delays on)."""
    model = require_model(cell, model)
    out = icarus.run(testbench(cell, values), model, run_dir)
    res = {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 4 and f[0] == "S":
            res[int(f[1]), f[2]] = f[3]
    return res


# ---- the check ---------------------------------------------------------------------

LOW, HIGH = 0.2, 0.8    # a level strictly between these fractions of VDD is no logic level


def check_function(cell, netlist_path, corner, run_dir, model=None):
    """Mismatches (strings) between ngspice on netlist_path and the Verilog model; [] = pass.

    Runs both simulators and judges the samples with compare_samples."""
    require_model(cell, model)  # fail before the ngspice run
    values = sequence(cell)
    run_dir = Path(run_dir)
    sim = spice_samples(cell, netlist_path, corner, values, run_dir)
    ref = icarus_samples(cell, values, run_dir, model)
    return compare_samples(cell, corner, values, sim, ref)


def compare_samples(cell, corner, values, sim, ref):
    """The bench's verdict on sampled voltages, no simulation: mismatches (strings); [] = pass.

    sim: {(cycle, 'P'|'E'): (output voltages)} as spice_samples returns;
    ref: {(cycle, 'P'|'E'): 'bits'} as icarus_samples returns (expected).
    An output counts as 1 above VDD/2; a level strictly between 20 % and
    80 % of VDD is reported too, since a half-driven output is a fault even
    if it digitises right (20 % and 80 % themselves pass).
    """
    outs = CELLS[cell]["outputs"]
    vdd = spice.CORNERS[corner]["vdd"]
    bad = []
    for k, val in enumerate(values):
        for ph in "PE":
            v = sim[k, ph]
            got = "".join("1" if x > vdd / 2 else "0" for x in v)
            exp = ref.get((k, ph), "missing")
            where = (f"{corner} cycle {k} {'precharge' if ph == 'P' else 'evaluation'} "
                     f"in={fmt(val)} prev={fmt(values[k - 1]) if k else '-'}")
            volts = ", ".join(f"{o}={x:.3f} V" for o, x in zip(outs, v))
            if got != exp:
                bad.append(f"{where}: spice {got} ({volts}) vs verilog {exp}")
            elif any(LOW * vdd < x < HIGH * vdd for x in v):
                bad.append(f"{where}: output not at a rail ({volts})")
    return bad
