"""Flip-flop Verilog models: generated (equal to a fresh generation), every specify value
equal to the Liberty table value it names, and they behave in Icarus as the timing
discipline says (cdl/qs_saffr_1.cdl header), with their specify delays."""
import re
import shutil

import pytest

from qs import paths
from qs.cells import CELLS, FLOPS
from qs.signoff import icarus
from qs.views import liberty, verilog

CELL_FAMILY = "saff"
CELL_TIMED = True       # a flip-flop without timing views (qs.cells: timed) has no Liberty group

NUM = re.compile(r"-?\d+\.\d+")
REF = re.compile(r"^(\w+)->(\w+) (\w+) (\w+)\[(\d+)\]\[(\d+)\]$|^(\w+) (min_pulse_width_\w+)$")


def model(cell):
    """The committed model; a clear failure while the flip-flops have no Liberty groups (no model)."""
    p = paths.VERILOG / f"{cell}.v"
    return p if p.is_file() else pytest.fail(f"{p} missing: run python3 -m qs.views.verilog "
                                             "(after the flip-flops' Liberty groups)")


def specify(cell):
    """{statement with its values as '#': ([values], [reference])}; a reference is (related, pin,
    timing_type, table, i, j) of a table entry or (pin, attribute) of a pin's attribute."""
    text = model(cell).read_text()
    out = {}
    for ln in text[text.index("  specify"):text.index("endspecify")].splitlines()[1:]:
        code, _, note = ln.partition("//")
        if code.strip() and not code.startswith("`"):
            refs = [REF.match(r.strip()) for r in note.split(",")]
            assert all(refs), f"unreadable table reference: {ln}"
            out[NUM.sub("#", code.strip())] = ([float(v) for v in NUM.findall(code)],
                                               [tuple(g for g in m.groups() if g is not None) for m in refs])
    return out


def expected(cell):
    """{statement: [(related, pin, timing_type, table) or (pin, attribute) of its values}: the paths and checks the
    model must have, written out here from the discipline (not taken from the generator)."""
    data = ["D", "D_N"] + (["SE", "SI", "SI_N"] if CELLS[cell]["scan"] else [])
    want = {}
    for o in ("Q", "Q_N"):
        want[f"(CLK => {o}) = (#, #);"] = [("CLK", o, "rising_edge", "cell_rise"),
                                           ("CLK", o, "falling_edge", "cell_fall")]
    want["(RESET_B => Q) = #;"] = [("RESET_B", "Q", "clear", "cell_fall")]
    want["(RESET_B => Q_N) = #;"] = [("RESET_B", "Q_N", "clear", "cell_rise")]
    for p in data:
        for edge, t in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            want[f"$setuphold(negedge CLK, {edge} {p}, #, #);"] = [("CLK", p, "setup_falling", t),
                                                                   ("CLK", p, "hold_falling", t)]
    want["$recrem(posedge RESET_B, negedge CLK, #, #);"] = [
        ("CLK", "RESET_B", "recovery_falling", "rise_constraint"),
        ("CLK", "RESET_B", "removal_falling", "rise_constraint")]
    want["$width(posedge CLK, #);"] = [("CLK", "min_pulse_width_high")]
    want["$width(negedge CLK, #);"] = [("CLK", "min_pulse_width_low")]
    want["$width(negedge RESET_B, #);"] = [("RESET_B", "min_pulse_width_low")]
    return want


@pytest.mark.parametrize("any_flop", FLOPS)
def test_regenerates(any_flop):
    """Every flip-flop's model (one without timing views: function only) is the generator's."""
    try:
        fresh = verilog.write_all(paths.build("verilog_check"))
    except KeyError as e:
        pytest.fail(f"the Liberty file lacks a flip-flop group: {e}")
    got = {p.name: p.read_text() for p in fresh}
    assert got[f"{any_flop}.v"] == model(any_flop).read_text(), "verilog/ is stale: run python3 -m qs.views.verilog"
    assert ("endspecify" in got[f"{any_flop}.v"]) == CELLS[any_flop].get("timed", True)


def test_specify_from_liberty(cell):
    """Every path and check is there, and each value is the Liberty table entry it names."""
    lib = liberty.read(liberty.lib_path(verilog.CORNER))
    got, want = specify(cell), expected(cell)
    assert set(got) == set(want), f"missing {set(want) - set(got)}, extra {set(got) - set(want)}"
    for stmt, (vals, refs) in got.items():
        assert [r[:4] for r in refs] == want[stmt] and len(vals) == len(refs), stmt
        for value, ref in zip(vals, refs):
            try:
                if len(ref) == 2:
                    lib_value = verilog.flop_attr(lib, cell, *ref)
                else:
                    rel, pin, timing_type, table, i, j = ref
                    lib_value = verilog.flop_table(lib, cell, pin, rel, timing_type, table)[int(i)][int(j)]
            except KeyError as e:
                pytest.fail(f"the Liberty file lacks a flip-flop group: {e}")
            assert abs(value - lib_value) <= 0.0005, f"{stmt}: {value} != {lib_value} ({ref})"


# ---- behaviour in Icarus: a sequence of cycles, and the outputs the discipline gives -------------
# Each cycle: the input pins high from LAG after the CLK rise to LAG after the CLK fall, and
# where RESET_B is low: "start" (from time 0 over the first capture), "high" (within the CLK
# high phase), "low" (within the precharge after the capture), "capture" (across the CLK fall).
# Comments: what the outputs show in that cycle (the value captured at the fall before),
# and what the cycle captures.
PERIOD, LAG = 10000, 150        # ps
CYCLES = [
    ({"D"}, "start"),                  # shows 0 (reset at the rise); captures 0 (reset)
    ({"D"}, None),                     # 0; 1
    ({"D_N"}, None),                   # 1; 0
    ({"D"}, None),                     # 0; 1
    ({"D"}, "high"),                   # 1, then 0 at the reset; 1 (released before the fall)
    ({"D"}, "low"),                    # 1; 1, cleared after the fall
    ({"D"}, None),                     # 0; 1
    ({"D"}, "capture"),                # 1, then 0 at the reset; 0 (reset)
    ({"D", "D_N"}, None),              # 0; x (both rails high)
    (set(), None),                     # x; x (both rails low)
    ({"D_N"}, None),                   # x; 0
    ({"D"}, None),                     # 0; 1
]
SCAN_CYCLES = [
    ({"SE", "SI", "D_N"}, None),       # 1; 1 (SI)
    ({"SE", "SI_N", "D"}, None),       # 1; 0 (SI_N)
    ({"SE", "SI", "SI_N", "D"}, None), # 0; x
    ({"D", "SI_N"}, None),             # x; 1 (D)
    ({"D_N", "SI"}, None),             # 1; 0 (D_N)
    ({"D"}, None),                     # 0; 1
]


def stimulus(cell):
    """[(time ps, pin, level)] of the cell's sequence, sorted."""
    c = CELLS[cell]
    cycles = CYCLES + (SCAN_CYCLES if c["scan"] else [])
    ev = []
    for k, (high, reset) in enumerate(cycles):
        rise, fall = k * PERIOD + PERIOD // 2, (k + 1) * PERIOD
        ev += [(rise, "CLK", 1), (fall, "CLK", 0)]
        ev += [(t, p, v) for p in sorted(high) for t, v in ((rise + LAG, 1), (fall + LAG, 0))]
        window = {"start": (None, fall + 2000), "high": (rise + 1000, rise + 3000),
                  "low": (fall + 1000, fall + 3000), "capture": (fall - 2000, fall + 2000)}.get(reset)
        if window:
            ev += [(t, "RESET_B", v) for t, v in zip(window, (0, 1)) if t is not None]
    return sorted(ev)


def reference(cell, delays):
    """[(time ps, output, level)]: the output changes the discipline gives, zero-delay
    (master, slave as in the CDL header), each delayed by the specify value of its cause."""
    c = CELLS[cell]
    ins = {p: 0 for p in verilog.input_pins(cell)}        # RESET_B low from time 0
    master = slave = "0"
    out = {"Q": "0", "Q_N": "0"}
    changes = []
    for t, pin, v in stimulus(cell):
        ins[pin] = v
        d, d_n = ("SI", "SI_N") if c["scan"] and ins["SE"] else ("D", "D_N")
        if pin == "CLK" and not v:
            master = "0" if not ins["RESET_B"] else str(ins[d]) if ins[d] != ins[d_n] else "x"
        if not ins["RESET_B"]:
            master = slave = "0"
        elif not ins["CLK"]:
            slave = master
        now = {"Q": slave if ins["CLK"] else "0",
               "Q_N": {"0": "1", "1": "0", "x": "x"}[slave] if ins["CLK"] else "0"}
        for o in ("Q", "Q_N"):
            if now[o] != out[o]:
                assert pin in ("CLK", "RESET_B"), (t, pin, o)
                r, f = delays[pin, o]
                rising = now[o] == "1" or (now[o] == "x" and out[o] == "0")
                changes.append((t + round(1000 * (r if rising else f)), o, now[o]))
                out[o] = now[o]
    return sorted(changes)


def test_icarus(cell):
    """The model against the discipline over CYCLES (and SCAN_CYCLES): every output change,
    its value and its time (the specify delay of CLK or RESET_B after its cause)."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog missing")
    vals = specify(cell)
    delays = {}
    for o in ("Q", "Q_N"):
        delays["CLK", o] = vals[f"(CLK => {o}) = (#, #);"][0]
        delays["RESET_B", o] = vals[f"(RESET_B => {o}) = #;"][0] * 2
    ins = verilog.input_pins(cell)
    body, now = [], 0
    for t, p, v in stimulus(cell):
        body.append(f"    #{t - now} {p} = 1'b{v};")
        now = t
    tb = "\n".join([
        "`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(ins)};", "  wire Q, Q_N;",
        f"  {cell} dut(" + ", ".join(f".{p}({p})" for p in ins + ["Q", "Q_N"]) + ");",
        '  always @(Q) $display("E %0d Q %b", $time, Q);',
        '  always @(Q_N) $display("E %0d Q_N %b", $time, Q_N);',
        "  initial begin", "    " + " ".join(f"{p} = 1'b0;" for p in ins),
        *body, "    #2000 $finish;", "  end", "endmodule", ""])
    stdout = icarus.run(tb, model(cell), paths.build("flop_verilog_sim", cell))
    first = PERIOD // 2
    got = sorted((int(f[1]), f[2], f[3]) for f in (ln.split() for ln in stdout.splitlines())
           if len(f) == 4 and f[0] == "E" and int(f[1]) > first)
    want = reference(cell, delays)
    assert [(o, v) for _, o, v in got] == [(o, v) for _, o, v in want], stdout
    for (tg, o, v), (te, _, _) in zip(got, want):
        assert abs(tg - te) <= 1, f"{o} -> {v} at {tg} ps, expected {te} ps"
