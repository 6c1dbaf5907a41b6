"""The committed Liberty files re-measured by an independent bench (qs.signoff.arc): every
entry type of every cell, both corners, three table points; the comparison's limits just
past and just inside; damaged copies caught."""
import math
import re

import pytest

from qs import paths
from qs.cells import CELLS, GATES as NAMES
from qs.signoff import arc, damage, spice
from qs.views import liberty

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

CORNERS = list(spice.CORNERS)
POINTS = ("light", "middle", "heavy")
INDEX = {"light": (0, 0), "middle": (2, 2), "heavy": (4, 4)}
_RESULTS = {}


def measured():
    """The bench's results for every cell and corner, run once per test session."""
    if "res" not in _RESULTS:
        missing = [str(spice.pex_netlist(c)) for c in NAMES if not spice.pex_netlist(c).is_file()]
        if missing:
            pytest.fail(f"extracted netlists missing: {missing} (run the pex step first)")
        _RESULTS["res"] = arc.measure(NAMES, CORNERS)
    return _RESULTS["res"]


def committed(corner):
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m qs.views.liberty")
    return p


def rows_of(corner, cell, path=None):
    return arc.compare(measured(), path or committed(corner), [cell])


# ---- the committed files agree ------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_runs_clean(kit, corner, cell):
    """No bench error (a failed measure, an output that moved when it must not or did not
    settle) and no structural difference: arcs, timing types and senses, tables, pins,
    `when` states."""
    d = measured()[cell][corner]
    _, bad = rows_of(corner, cell)
    assert not d["errors"] and not bad, "\n".join(d["errors"][:10] + bad[:10])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("entry", arc.ENTRY_TYPES)
def test_entry_agrees(kit, corner, cell, entry):
    """Every figure of this entry type (tables at all three points) within its tolerance."""
    rows, _ = rows_of(corner, cell)
    mine = [r for r in rows if r["entry"] == entry]
    assert mine, f"no {entry} compared"
    if entry in arc.TIME_KINDS + arc.POWER_KINDS:
        lib = liberty.read(committed(corner))
        arcs = {(t.attr("related_pin"), p.args) for p in lib.find("cell", cell)[0].find("pin")
                for t in p.find("timing" if entry in arc.TIME_KINDS else "internal_power") if t.find(entry)}
        assert {(r["where"], r["point"]) for r in mine} == {(f"{a}->{o}", n) for a, o in arcs for n in POINTS}
    bad = [f"{r['where']} {r['point']}: .lib {r['lib']:.6g}, bench {r['bench']:.6g}" for r in mine if not r["ok"]]
    assert not bad, "\n".join(bad)


def test_arcs_found_by_simulation(kit):
    """The AND2's DPDN discharges DN through B_N alone, so A and A_N time no output in
    the states with B_N; the bench finds that by simulation (the output rises before them)."""
    arcs = {(k[0], k[1]) for k in arc.entries(measured()["qs_and2_sabl_1"]["typ"])}
    assert ("A", "Y_N") not in arcs and ("A_N", "Y_N") in arcs and ("B_N", "Y_N") in arcs
    recs = measured()["qs_and2_sabl_1"]["typ"]["points"]["middle"]["records"]
    assert not [r for r in recs if r["pin"] == "A_N" and "B_N" in r["state"]]


# ---- the comparison's limits ----------------------------------------------------------------
def test_time_limits():
    """5 % of the bench figure either way, or 2 ps where that is larger."""
    for kind in arc.TIME_KINDS:
        assert arc.within(kind, 1.0, 1.049) and arc.within(kind, 1.0, 0.951)
        assert not arc.within(kind, 1.0, 1.051) and not arc.within(kind, 1.0, 0.949)
        assert arc.within(kind, 0.010, 0.0119) and arc.within(kind, 0.010, 0.0081)      # 5 % = 0.5 ps
        assert not arc.within(kind, 0.010, 0.0121) and not arc.within(kind, 0.010, 0.0079)


def test_energy_limits():
    """5 % either way, or E_FLOOR = 0.5 fJ (0.0005 pJ) where that is larger."""
    assert arc.E_FLOOR == 0.0005
    for kind in arc.POWER_KINDS:
        assert arc.within(kind, 0.03, 0.03 * 1.049) and arc.within(kind, 0.03, 0.03 * 0.951)
        assert not arc.within(kind, 0.03, 0.03 * 1.051) and not arc.within(kind, 0.03, 0.03 * 0.949)
        assert arc.within(kind, 0.004, 0.00449) and arc.within(kind, 0.004, 0.00351)     # 5 % = 0.2 fJ
        assert not arc.within(kind, 0.004, 0.00451) and not arc.within(kind, 0.004, 0.00349)
        assert not arc.within(kind, 0.004, -0.004) and not arc.within(kind, 0.004, 0.008)


def test_cap_and_leakage_limits():
    """10 % of the bench figure either way."""
    for kind in ("rise_capacitance", "fall_capacitance", "capacitance", "leakage", "cell_leakage_power"):
        assert arc.within(kind, 100.0, 109.9) and arc.within(kind, 100.0, 90.1)
        assert not arc.within(kind, 100.0, 110.1) and not arc.within(kind, 100.0, 89.9)


# One .lib entry set just past / just inside its limit from the bench's own figure: the
# comparison must report exactly that entry (and nothing just inside). `cname`: conftest
# parametrises `cell` itself. The slow corner's rise_power is below 10 fJ everywhere, where
# the 0.5 fJ floor governs: its relative case is at typ, its floor case below.
EDIT_CASES = [(corner, *case) for corner in CORNERS for case in (   # (corner, entry, cell, related, output, point)
    ("cell_rise", "qs_and2_sabl_1", "CLK", "Y", "middle"),
    ("cell_fall", "qs_xor2_sabl_1", "CLK", "Y_N", "heavy"),
    ("rise_transition", "qs_xor2_sabl_1", "B", "Y", "heavy"),
    ("fall_transition", "qs_and2_sabl_1", "CLK", "Y", "light"),
    ("fall_power", "qs_xor2_sabl_1", "CLK", "Y", "middle"),
)] + [("typ", "rise_power", "qs_and2_sabl_1", "A", "Y", "light")]


def edited(corner, entry, cell, rel, out, point, value):
    i, j = INDEX[point]
    kind = "timing" if entry in arc.TIME_KINDS else "internal_power"
    path = damage.liberty_entry_set(committed(corner), cell, out, rel, entry, i, j, value, kind)
    return arc.failures(measured(), path, [cell])


def bench_figure(corner, entry, cell, rel, out, point):
    return arc.entries(measured()[cell][corner])[(rel, out, entry)][point][0]


@pytest.mark.parametrize("corner, entry, cname, rel, out, point", EDIT_CASES)
@pytest.mark.parametrize("factor, caught", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)],
                         ids=["5.1pct_above", "5.1pct_below", "4.9pct_above", "4.9pct_below"])
def test_table_entry_just_past(kit, corner, entry, cname, rel, out, point, factor, caught):
    bench = bench_figure(corner, entry, cname, rel, out, point)
    assert arc.limit(entry, bench) == pytest.approx(0.05 * bench), "the relative limit must govern here"
    fails = edited(corner, entry, cname, rel, out, point, bench * factor)
    if caught:
        assert len(fails) == 1 and f"{entry} {rel}->{out} {point}" in fails[0], fails
    else:
        assert fails == []


@pytest.mark.parametrize("delta, caught", [(0.00051, True), (-0.00051, True), (0.00049, False), (-0.00049, False)],
                         ids=["0.51fJ_above", "0.51fJ_below", "0.49fJ_above", "0.49fJ_below"])
def test_energy_floor_on_a_copy(kit, delta, caught):
    """A real figure where E_FLOOR governs (5 % of it is below 0.5 fJ): 0.51 fJ off fails,
    0.49 fJ passes."""
    case = ("slow", "rise_power", "qs_and2_sabl_1", "A", "Y", "light")
    bench = bench_figure(*case)
    assert 0.05 * bench < 0.00049 and arc.limit("rise_power", bench) == arc.E_FLOOR
    fails = edited(*case, bench + delta)
    if caught:
        assert len(fails) == 1 and "rise_power A->Y light" in fails[0], fails
    else:
        assert fails == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta, caught", [(0.0021, True), (-0.0021, True), (0.0019, False), (-0.0019, False)],
                         ids=["2.1ps_above", "2.1ps_below", "1.9ps_above", "1.9ps_below"])
def test_time_floor_on_a_copy(kit, corner, delta, caught):
    """No real time figure is below 40 ps, where 5 % would be under 2 ps: the bench's light
    point fall transition is scaled to 30 ps, where the 2 ps floor governs, and the .lib entry
    set 2.1 ps off it fails, 1.9 ps off passes."""
    cell, rel, out = "qs_and2_sabl_1", "CLK", "Y"
    bench = arc.entries(measured()[cell][corner])[(rel, out, "fall_transition")]["light"][0]
    res = {cell: {corner: dict(measured()[cell][corner])}}
    small = 0.030                                           # ns: 5 % of it is 1.5 ps, the floor governs
    scale = small / bench
    res[cell][corner]["points"] = {n: dict(p, records=[dict(r, trans=r["trans"] * scale) if
                                                       (r["pin"], r["out"], r["out_rise"]) == (rel, out, False)
                                                       else r for r in p["records"]])
                                   for n, p in measured()[cell][corner]["points"].items()}
    x = arc.entries(res[cell][corner])[(rel, out, "fall_transition")]["light"][0]
    assert x == pytest.approx(small) and arc.limit("fall_transition", x) == arc.ABS_TIME
    path = damage.liberty_entry_set(committed(corner), cell, out, rel, "fall_transition", 0, 0, x + delta)
    fails = [f for f in arc.failures(res, path, [cell]) if "fall_transition CLK->Y light" in f]
    assert bool(fails) == caught, fails


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, caught", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)],
                         ids=["10.1pct_above", "10.1pct_below", "9.9pct_above", "9.9pct_below"])
def test_cap_and_leakage_just_past(kit, corner, cell, factor, caught):
    pin = CELLS[cell]["inputs"][0][1]
    bench = arc.caps(measured()[cell][corner])[(pin, "rise_capacitance")]
    lib = committed(corner)
    # the .lib figure put at bench * factor
    lib_now = float(liberty.read(lib).find("cell", cell)[0].find("pin", pin)[0].attr("rise_capacitance"))
    path = damage.liberty_pin_attr_scaled(lib, cell, pin, bench * factor / lib_now, ("rise_capacitance",))
    fails = arc.failures(measured(), path, [cell])
    assert bool(fails) == caught and all(f"rise_capacitance {pin}" in f for f in fails), fails
    when, x = next(iter(measured()[cell][corner]["leak"].items()))
    lib_leak = next(float(g.attr("value")) for g in liberty.read(lib).find("cell", cell)[0].find("leakage_power")
                    if arc.when_key(g.attr("when")) == arc.when_key(when))
    path = damage.liberty_leakage_scaled(lib, cell, when, x * factor / lib_leak)
    fails = [f for f in arc.failures(measured(), path, [cell]) if "cell_leakage_power" not in f]
    assert bool(fails) == caught and all(f"leakage {when}" in f for f in fails), fails


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_floor_keeps_factor_two_and_sign(kit, corner, cell):
    """At every compared internal energy the floor is below half the figure, and the figure
    doubled, halved or negated fails."""
    rows, _ = rows_of(corner, cell)
    power = [r for r in rows if r["entry"] in arc.POWER_KINDS]
    assert power
    for r in power:
        x = r["bench"]
        assert arc.E_FLOOR < abs(x) / 2, r
        assert not any(arc.within(r["entry"], x, y) for y in (2 * x, x / 2, -x)), r


# ---- damaged copies -------------------------------------------------------------------------
def caught(corner, cell, path, *words):
    fails = arc.failures(measured(), path, [cell])
    assert fails and any(all(w in f for w in words) for f in fails), \
        f"{path.name} not caught as {words}: {fails[:5]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_fall_swapped_caught(kit, corner, cell):
    clk, out = CELLS[cell]["clock"], CELLS[cell]["outputs"][0]
    caught(corner, cell, damage.liberty_tables_swapped(committed(corner), cell, out, clk, "cell_rise", "cell_fall"),
           "cell_", f"{clk}->{out}")


@pytest.mark.parametrize("corner", CORNERS)
def test_sense_flipped_caught(kit, corner, cell):
    out = CELLS[cell]["outputs"][1]
    rel = CELLS[cell]["inputs"][1][1]
    caught(corner, cell, damage.liberty_sense_flipped(committed(corner), cell, out, rel),
           f"{rel}->{out}", "timing_sense")


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_arcs_combinational_caught(kit, corner, cell):
    """CLK -> output arcs combinational again (the form through which STA carries the clock
    to every output): caught."""
    clk = CELLS[cell]["clock"]
    caught(corner, cell, damage.liberty_clock_arcs_combinational(committed(corner), [cell], cell),
           f"{clk}->", "timing_type combinational")


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_edge_types_swapped_caught(kit, corner, cell):
    """The evaluation filed under the CLK fall and the precharge under the CLK rise: caught."""
    clk, out = CELLS[cell]["clock"], CELLS[cell]["outputs"][0]
    text = committed(corner).read_text()
    swap = {"rising_edge": "falling_edge", "falling_edge": "rising_edge"}
    path = paths.build("damage", cell) / f"clock_edges_swapped_{committed(corner).name}"
    path.write_text(re.sub(r"timing_type : (rising_edge|falling_edge);",
                           lambda m: f"timing_type : {swap[m.group(1)]};", text))
    caught(corner, cell, path, f"{clk}->{out} cell_rise", "timing_type falling_edge")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin_is_clock", [True, False], ids=["clk_arc", "rail_arc"])
def test_transition_swapped_with_delay_caught(kit, corner, cell, pin_is_clock):
    out = CELLS[cell]["outputs"][0]
    rel = CELLS[cell]["clock"] if pin_is_clock else CELLS[cell]["inputs"][0][0]
    caught(corner, cell, damage.liberty_tables_swapped(committed(corner), cell, out, rel, "cell_rise",
                                                       "rise_transition"), f"{rel}->{out}")


BEST_CASE = ("qs_and2_sabl_1", "CLK", "Y_N", "rise_transition")   # the widest state spread, see arc.py


@pytest.mark.parametrize("corner", CORNERS)
def test_best_case_for_worst_caught(kit, corner):
    """One table given as the best case over the input states: every entry scaled by the
    bench's (best state's worst) / (worst) at the nearest checked point."""
    cell, rel, out, kind = BEST_CASE
    e = arc.entries(measured()[cell][corner])[(rel, out, kind)]
    ratio = {n: best / worst for n, (worst, best) in e.items()}
    assert min(ratio.values()) < 0.95, f"state spread {ratio}: too small to be caught"
    rows = liberty.arc_table(liberty.read(committed(corner)), cell, out, rel, kind)

    def nearest(i, j):
        return min(POINTS, key=lambda n: max(abs(i - INDEX[n][0]), abs(j - INDEX[n][1])))

    best = [[v * ratio[nearest(i, j)] for j, v in enumerate(r)] for i, r in enumerate(rows)]
    path = damage.liberty_table_set(committed(corner), cell, out, rel, kind, best, tag=f"best_case_{kind}")
    caught(corner, cell, path, kind, f"{rel}->{out}", "light")


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_cap_doubled_caught(kit, corner, cell):
    pin = CELLS[cell]["inputs"][1][0]
    caught(corner, cell, damage.liberty_pin_attr_scaled(committed(corner), cell, pin, 2.0), "capacitance", pin)


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_halved_caught(kit, corner, cell):
    when = next(w for w in measured()[cell][corner]["leak"] if w.startswith("CLK"))
    caught(corner, cell, damage.liberty_leakage_scaled(committed(corner), cell, when, 0.5), "leakage", when)


# ---- no kit: conditions, logic and decks ----------------------------------------------------
def test_states_from_fn(cell):
    st = arc.states(cell)
    c = CELLS[cell]
    assert len(st) == 2 ** len(c["inputs"])
    for m, o in st:
        env = {t: t in m for t, _ in c["inputs"]}
        assert (o == c["outputs"][0]) == bool(eval(c["fn"], {}, env))
        assert all((t in m) != (f in m) for t, f in c["inputs"])


def test_sources():
    """High intervals from edges; one PULSE per interval, in series; a pin never high is DC 0."""
    iv = arc.intervals([(1.0, "A", 1), (3.0, "A", 0), (5.0, "A", 1), (0.5, "CLK", 1)], ["A", "B", "CLK"])
    assert iv == {"A": [(1.0, 3.0), (5.0, None)], "B": [], "CLK": [(0.5, None)]}
    lines, src = arc.pulse_stack("a", iv["A"], 1.2, 0.1, 10.0)
    assert len(lines) == 2 and lines[0].startswith("va_0 a a_1 pulse(0 1.2 1.000000n 0.100000n 0.100000n 1.900000n")
    assert lines[1].startswith("va_1 a_1 0 ") and src == "va_1"
    assert arc.pulse_stack("b", [], 1.2, 0.1, 10.0) == (["vb b 0 0"], "vb")
    with pytest.raises(ValueError):
        arc.intervals([(1.0, "A", 1), (2.0, "A", 1)], ["A"])


def test_cap_cycles_cover_first_and_last(cell):
    """Each rail rises and falls alone, first and last among its state's rails, with CLK low
    and (rising) with CLK high."""
    clk = CELLS[cell]["clock"]
    seen = set()
    for m, _ in arc.states(cell):
        for order in arc.orders(m):
            for clk_first in (False, True):
                phases, holds = arc.cap_cycle(cell, m, order, clk_first)
                assert len(phases) == len(holds) and all(len(p) == 1 for p in phases)
                for r in m:
                    seen.add((r, order.index(r) == 0, clk_first))
                assert phases[0 if clk_first else len(m)] == [(clk, 1)]
    rails = [r for pair in CELLS[cell]["inputs"] for r in pair]
    assert seen == {(r, first, cf) for r in rails for first in (True, False) for cf in (False, True)}


def test_timing_deck_builds(cell):
    """A deck per point: one instance per (previous state, state, trigger), a meter each."""
    net = spice.cdl_netlist(cell)
    text, plan = arc.timing_deck(cell, "typ", str(net), 0.3294, 0.0648, arc.SOLVERS["middle"])
    n = len(arc.states(cell))
    assert len(plan) == n * n * (1 + len(CELLS[cell]["inputs"]))
    assert text.count(f" {cell}\n") == len(plan) and text.count("\nfq_") == len(plan)
    assert "pwl" not in text.lower() and ".options method=trap reltol=0.001" in text


def test_when_key():
    assert arc.when_key("CLK&!A&B") == arc.when_key("B & CLK & !A") == {("CLK", True), ("A", False), ("B", True)}
    assert math.isclose(arc.limit("leakage", 200.0), 20.0)


def test_form_rules():
    """The timing_type / timing_sense rule on bench edges of one output: CLK arcs are edge
    arcs holding the output edges of their own CLK edge; rail arcs are combinational with
    the measured sense."""
    rec = [dict(pin="CLK", out="Y", in_rise=True, out_rise=True),
           dict(pin="CLK", out="Y", in_rise=False, out_rise=False),
           dict(pin="A", out="Y", in_rise=True, out_rise=True)]
    d = {"points": {"light": {"records": rec}}}
    sen, edges = arc.senses(d), arc.input_edges(d)

    def fails(rel, kind, sense, table):
        t = liberty.Group("timing", "")
        t.attrs = [("related_pin", rel), ("timing_type", kind)] + ([("timing_sense", sense)] if sense else [])
        t.groups = [liberty.Group(table, "delay_template")]
        return arc.form_failures("qs_and2_sabl_1", "Y", t, sen, edges)

    assert fails("CLK", "rising_edge", None, "cell_rise") == []
    assert fails("CLK", "falling_edge", None, "fall_transition") == []
    assert fails("A", "combinational", "positive_unate", "cell_rise") == []
    assert fails("CLK", "rising_edge", None, "cell_fall")           # the precharge on the CLK rise
    assert fails("CLK", "falling_edge", None, "cell_rise")          # the evaluation on the CLK fall
    assert fails("CLK", "combinational", "positive_unate", "cell_rise")
    assert fails("A", "combinational", "negative_unate", "cell_rise")
    assert fails("A", "rising_edge", None, "cell_rise")
