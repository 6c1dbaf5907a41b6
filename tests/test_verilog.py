"""Verilog models: generated (equal to a fresh generation), specify values equal to
the Liberty table values they name, and they compile and behave in Icarus."""
import itertools
import re
import shutil

import pytest

from qs import paths
from qs.cells import CELLS
from qs.signoff import icarus
from qs.views import liberty, verilog

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

SPEC = re.compile(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);\s*//\s*"
                  r"(\w+)->(\w+) (\w+)\[(\d+)\]\[(\d+)\], (\w+)->(\w+) (\w+)\[(\d+)\]\[(\d+)\]")


def model(cell):
    p = paths.VERILOG / f"{cell}.v"
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m qs.views.verilog")
    return p


def specify(cell):
    """{(pin, out): (rise, fall)} and the table references, from the committed model."""
    vals, refs = {}, []
    for m in SPEC.finditer(model(cell).read_text()):
        g = m.groups()
        vals[g[0], g[1]] = (float(g[2]), float(g[3]))
        refs += [(float(g[2]), g[4:9]), (float(g[3]), g[9:14])]
    return vals, refs


def test_regenerates(cell):
    fresh = verilog.write_all(paths.build("verilog_check"))
    got = {p.name: p.read_text() for p in fresh}
    assert got[f"{cell}.v"] == model(cell).read_text(), "verilog/ is stale: run python3 -m qs.views.verilog"


def test_specify_from_liberty(cell):
    lib = liberty.read(liberty.lib_path(verilog.CORNER))
    vals, refs = specify(cell)
    assert set(vals) == {(p, o) for p, o, _ in liberty.arcs(cell)}, "one specify path per Liberty arc"
    for value, (rel, out, table, i, j) in refs:
        want = liberty.arc_table(lib, cell, out, rel, table)[int(i)][int(j)]
        assert abs(value - want) <= 0.0005, f"{rel}->{out} {table}[{i}][{j}]: {value} != {want}"


def test_icarus(cell):
    """Every valid input state, arriving before CLK and after it: outputs (and their
    change times, from the specify block) as the cell's function says."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog missing")
    c = CELLS[cell]
    clk, (yt, yf) = c["clock"], c["outputs"]
    rails = [r for pair in c["inputs"] for r in pair]
    delays, _ = specify(cell)
    period, events, expect = 10, [], []      # ns; expect: (time, out, level)
    t = 0
    for bits in itertools.product((0, 1), repeat=len(c["inputs"])):
        env = {p[0]: bool(b) for p, b in zip(c["inputs"], bits)}
        high = [p[1 - b] for p, b in zip(c["inputs"], bits)]
        out = yt if eval(c["fn"], {}, env) else yf
        last = high[-1]
        for early in (True, False):           # rails wait for CLK / last rail after CLK
            t_clk, t_last = (t + 2, t + 4) if not early else (t + 4, t + 2)
            events += [(t + 2, r, 1) for r in high if r != last] + [(t_last, last, 1), (t_clk, clk, 1),
                                                                       (t + 6, clk, 0)]
            events += [(t + 8, r, 0) for r in high]
            rel = clk if early else last
            expect += [(max(t_clk, t_last) + delays[rel, out][0], out, 1),
                       (t + 6 + delays[clk, out][1], out, 0)]
            t += period
    first = min(te for te, p, _ in events if p == clk)
    run = paths.build("verilog_sim", cell)
    body = "".join(f"    #{b - a:.3f} {p} = {v};\n" for (a, _, _), (b, p, v) in
                   zip([(0, None, None)] + sorted(events)[:-1], sorted(events)))
    tb = (
        "`timescale 1ns/1ps\nmodule tb;\n"
        f"  reg {', '.join(rails + [clk])};\n  wire {yt}, {yf};\n"
        f"  {cell} dut(" + ", ".join(f".{p}({p})" for p in rails + [clk, yt, yf]) + ");\n"
        f"  always @({yt}) $display(\"E %.3f {yt} %b\", $realtime, {yt});\n"
        f"  always @({yf}) $display(\"E %.3f {yf} %b\", $realtime, {yf});\n"
        "  initial begin\n    " + " ".join(f"{p} = 0;" for p in rails + [clk]) + "\n"
        + body + "    #5 $finish;\n  end\nendmodule\n")
    stdout = icarus.run(tb, model(cell), run)
    got = [(float(f[1]), f[2], int(f[3])) for f in (ln.split() for ln in stdout.splitlines())
           if len(f) == 4 and f[0] == "E" and float(f[1]) > first]
    # (the x -> 0 settling after time 0 is not an output edge)
    assert [(o, v) for _, o, v in got] == [(o, v) for _, o, v in expect], stdout
    for (tg, o, v), (te, _, _) in zip(got, expect):
        assert abs(tg - te) < 0.0015, f"{o} -> {v} at {tg} ns, expected {te} ns"
