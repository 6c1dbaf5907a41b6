"""Function bench for the flip-flops: ngspice on a netlist against the Verilog model in Icarus.

    python3 -m qs.signoff.flop_function [--source pex|cdl] [cell ...]   # both corners, FREQS

The gate bench's way (qs.signoff.function): both simulators get the same
events and are sampled at the same points near the end of each phase; the
expected values come from verilog/<cell>.v, and the verdict is the gate
bench's (function.compare_samples: VDD/2 digitises, a level between 20 % and
80 % of VDD is reported), judged per flip-flop instance.

Timing discipline (cdl/qs_saffr_1.cdl): data rails (and SE) follow the SABL
convention, high from LAG after a CLK rise to LAG after the CLK fall; the
master captures at the CLK fall, the outputs show that value in the next
high phase. The sequence, one entry per cycle:
  * cycle 0 holds RESET_B low from time 0 over the first capture (a defined
    start for both simulators);
  * the data of every instance runs through every (previous, current) pair
    (de Bruijn), odd instances of a chain with the complement;
  * RESET_B low within a CLK high phase while Q is high (it must flip at
    once), within a CLK low phase after a capture of 1 (the master must
    clear), and from a high phase across the capture edge (it stores 0);
  * scan cell: three instances in a chain (Q, Q_N of one to SI, SI_N of the
    next), SE high for SHIFT cycles with a pattern on the first SI and every
    D driven with the complement of the value its cell shifts in, then SE low
    for the rest (SI of the first cell still moving).
At 100 MHz and 500 MHz (FREQS: phase length), typ and slow.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS, FLOPS
from qs.signoff import function, icarus, spice
from qs.signoff.function import LAG, clk_fall, clk_rise, de_bruijn, sample_times

FREQS = {"100MHz": 5e-9, "500MHz": 1e-9}   # name -> phase length (half period), s
CHAIN = 3                 # instances of the scan cell's deck (a shift chain)
SHIFT = (1, 0, 0, 1, 1, 1, 0, 1)          # first SI during the SE-high cycles: every (previous, current) pair
TMAX = 50e-12             # largest transient step: samples agree with 5 ps within 10 mV (CDL, slow), 7x faster
# RESET_B low windows as (assert, release): phase fractions after the CLK rise or fall of the cycle
RESET = {
    "high": ("rise", 0.1, "rise", 0.45),        # within the high phase (released early: at 500 MHz the
    "low": ("fall", 0.1, "fall", 0.45),         # master must clear again before the capture), and
                                                # within the low phase after a capture
    "capture": ("rise", 0.25, "fall", 0.3),     # from the high phase over the capture edge
    "start": (None, 0, "fall", 0.3),            # from time 0 over the first capture
}


@dataclass(frozen=True)
class Cycle:
    """Inputs of one clock cycle: data bit per instance, SE, the first SI, RESET_B window."""
    d: tuple
    se: int = 0
    si: int = 0
    reset: str = ""

    def __str__(self):
        return f"D={''.join(map(str, self.d))} SE={self.se} SI={self.si} reset={self.reset or '-'}"


def instances(cell):
    return CHAIN if CELLS[cell]["scan"] else 1


def sequence(cell):
    """The cycles of the cell's deck (see the module docstring)."""
    n = instances(cell)

    def data(bit):                       # odd instances of a chain get the complement
        return tuple(bit ^ (i % 2) for i in range(n))

    cycles = [Cycle(data(1), reset="start")]
    if CELLS[cell]["scan"]:
        for k, si in enumerate(SHIFT):   # instance i captures the first SI of i cycles before
            d = tuple(1 - SHIFT[k - i] if k >= i else 1 for i in range(n))   # (else: the reset's 0)
            cycles.append(Cycle(d, se=1, si=si))
    normal = [(b, "") for b in de_bruijn(2)] + [(1, ""), (1, "high"), (1, "low"), (1, ""), (1, "capture"),
                                                (1, ""), (0, "")]
    cycles += [Cycle(data(b), si=1 - b, reset=r) for b, r in normal]
    return cycles


def scan_shown(cell):
    """Cycles whose evaluation shows a value captured with SE high."""
    return {k + 1 for k, c in enumerate(sequence(cell)) if c.se}


# ---- nets and events shared by both simulators ----------------------------------------------

def nets(cell, i):
    """{pin: net} of instance i (outputs q<i>, q_n<i>; a chain's SI from the instance before)."""
    c = CELLS[cell]
    d, d_n = c["inputs"][0]
    conn = {d: f"d{i}", d_n: f"d_n{i}", c["clock"]: "clk", c["reset"]: "reset_b",
            c["outputs"][0]: f"q{i}", c["outputs"][1]: f"q_n{i}"}
    if c["scan"]:
        se, (si, si_n) = c["scan"]
        conn.update({se: "se", si: "si" if i == 0 else f"q{i - 1}", si_n: "si_n" if i == 0 else f"q_n{i - 1}"})
    return conn


def outputs(cell):
    return [n for i in range(instances(cell)) for n in (f"q{i}", f"q_n{i}")]


def events(cell, cycles, half):
    """{driven net: [(t50, level)]}; every net starts low at t=0 (RESET_B too: cycle 0 resets)."""
    scan = bool(CELLS[cell]["scan"])
    n = instances(cell)
    ev = {net: [] for net in ["clk", "reset_b"] + [f"{r}{i}" for i in range(n) for r in ("d", "d_n")]
          + (["se", "si", "si_n"] if scan else [])}
    se = 0
    for k, c in enumerate(cycles):
        rise, fall = clk_rise(k, half), clk_fall(k, half)
        ev["clk"] += [(rise, 1), (fall, 0)]
        high = [f"d{i}" if b else f"d_n{i}" for i, b in enumerate(c.d)]
        if scan:
            high.append("si" if c.si else "si_n")
            if c.se != se:
                ev["se"].append((rise + LAG, c.se))
                se = c.se
        for net in high:
            ev[net] += [(rise + LAG, 1), (fall + LAG, 0)]
        if c.reset:
            edge = {"rise": rise, "fall": fall}
            a_at, a, r_at, r = RESET[c.reset]
            if a_at:
                ev["reset_b"].append((edge[a_at] + a * half, 0))
            ev["reset_b"].append((edge[r_at] + r * half, 1))
    return ev


# ---- ngspice side ------------------------------------------------------------------------

def deck(cell, netlist_path, corner, cycles, half, data="wave.txt"):
    """The instances on an ideal VDD, PWL sources V<net>, function.CLOAD on every output."""
    vdd = spice.CORNERS[corner]["vdd"]
    lines = [f"* {cell} {corner} half={half:g} s, {len(cycles)} cycles", spice.header(corner).rstrip(),
             f".include {Path(netlist_path).resolve()}", f"VDD vdd 0 {vdd}"]
    for i in range(instances(cell)):
        lines.append(spice.instance(f"X{i}", cell, netlist_path, dict(nets(cell, i), VDD="vdd", VSS="0")))
    lines += [f"V{net} {net} 0 {function.pwl(pts, vdd)}" for net, pts in events(cell, cycles, half).items()]
    lines += [f"C{o} {o} 0 {function.CLOAD}" for o in outputs(cell)]
    tstop = clk_fall(len(cycles) - 1, half)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {function.TSTEP} {tstop} 0 {TMAX}",
              f"wrdata {data} " + " ".join(f"v({o})" for o in outputs(cell)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice_samples(cell, netlist_path, corner, cycles, half, run_dir):
    """{(cycle, 'P'|'E'): (voltages of q0, q_n0, q1, ...)} from one ngspice run."""
    spice.run(deck(cell, netlist_path, corner, cycles, half), run_dir, "flop_function")
    w = function.read_wave(Path(run_dir) / "wave.txt")
    return {(k, ph): tuple(float(np.interp(t, w["time"], w[f"v({o})"])) for o in outputs(cell))
            for k in range(len(cycles)) for ph, t in zip("PE", sample_times(k, half))}


# ---- Icarus side ---------------------------------------------------------------------------

def testbench(cell, cycles, half):
    """The same events and the same instances in Verilog; prints 'S k P|E bits' (bits of
    q0 q_n0 q1 ...) at the sample times."""
    ev = [(round(t * 1e12), f"{net} = 1'b{lvl};") for net, pts in events(cell, cycles, half).items()
          for t, lvl in pts]
    outs = outputs(cell)
    ev += [(round(t * 1e12), f'$display("S {k} {ph} {"%b" * len(outs)}", {", ".join(outs)});')
           for k in range(len(cycles)) for ph, t in zip("PE", sample_times(k, half))]
    ev.sort(key=lambda e: e[0])           # stable: no edge shares a time with a sample
    body, now = [], 0
    for t, stmt in ev:
        body.append(f"    #{t - now} {stmt}" if t > now else f"    {stmt}")
        now = t
    driven = list(events(cell, cycles, half))
    insts = [f"  {cell} x{i}(" + ", ".join(f".{p}({net})" for p, net in nets(cell, i).items()) + ");"
             for i in range(instances(cell))]
    return "\n".join(["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(driven)};",
                      f"  wire {', '.join(outs)};", *insts, "  initial begin",
                      "    " + " ".join(f"{net} = 1'b0;" for net in driven), *body,
                      f"    #{round(function.SAMPLE * 1e12)} $finish;", "  end", "endmodule", ""])


def icarus_samples(cell, cycles, half, run_dir, model=None):
    """{(cycle, 'P'|'E'): 'bits'} from the Verilog model (specify delays on)."""
    model = function.require_model(cell, model)
    res = {}
    for f in (ln.split() for ln in icarus.run(testbench(cell, cycles, half), model, run_dir).splitlines()):
        if len(f) == 4 and f[0] == "S":
            res[int(f[1]), f[2]] = f[3]
    return res


# ---- the check -----------------------------------------------------------------------------

def compare(cell, corner, freq, cycles, sim, ref):
    """Mismatches of every instance (function.compare_samples on its two outputs), each
    prefixed with the instance and the frequency; [] = pass."""
    bad = []
    for i in range(instances(cell)):
        own = {key: v[2 * i:2 * i + 2] for key, v in sim.items()}
        exp = {key: b[2 * i:2 * i + 2] for key, b in ref.items()}
        bad += [f"X{i} {freq} {m}" for m in function.compare_samples(cell, corner, list(map(str, cycles)), own, exp)]
    return bad


def simulate(cell, netlist_path, corner, freq, run_dir, model=None):
    """(cycles, ngspice samples, Icarus samples) of the cell's sequence at one corner and
    frequency (FREQS)."""
    function.require_model(cell, model)  # fail before the ngspice run
    cycles, half, run_dir = sequence(cell), FREQS[freq], Path(run_dir)
    return (cycles, spice_samples(cell, netlist_path, corner, cycles, half, run_dir),
            icarus_samples(cell, cycles, half, run_dir, model))


def check_function(cell, netlist_path, corner, freq, run_dir, model=None):
    """Mismatches between ngspice on netlist_path and the Verilog model; [] = pass."""
    return compare(cell, corner, freq, *simulate(cell, netlist_path, corner, freq, run_dir, model))


def check_source(cell, corner, freq, source="pex"):
    """check_function on the cell's netlist of `source` (pex, cdl), in build/flop_function/."""
    return check_function(cell, spice.netlist(cell, source), corner, freq,
                          paths.build("flop_function", source, cell, corner, freq))


def main(argv=None):
    import argparse
    from concurrent.futures import ProcessPoolExecutor
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=FLOPS)
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    a = ap.parse_args(argv)
    keys = [(c, k, f) for c in a.cells for k in spice.CORNERS for f in FREQS]
    with ProcessPoolExecutor(spice.workers(jobs=len(keys))) as ex:
        results = list(ex.map(check_source, *zip(*keys), [a.source] * len(keys)))
    for key, bad in zip(keys, results):
        print(" ".join(key), "pass" if not bad else f"{len(bad)} mismatches")
        for m in bad:
            print("  " + m)
    return int(any(results))


if __name__ == "__main__":
    raise SystemExit(main())
