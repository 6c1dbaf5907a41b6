"""The flip-flops' Liberty entries re-measured by an independent bench (qs.signoff.arc_flop): every
entry type, both cells, both corners, three table points (constraints on their diagonal); the
comparison's limits just past and just inside; damaged copies (setup and hold swapped, the
rising_edge and falling_edge tables swapped) caught."""
import re
from pathlib import Path

import pytest

from qs.cells import CELLS, FLOPS as ALL_FLOPS, TIMED

FLOPS = [c for c in ALL_FLOPS if c in TIMED]     # the flip-flops with Liberty groups
from qs import unmet
from qs.signoff import arc_flop, damage, spice
from qs.views import liberty, liberty_flop

CELL_FAMILY = "saff"
CELL_TIMED = True       # a flip-flop without timing views (qs.cells: timed) has no Liberty group

CORNERS = list(spice.CORNERS)
_RESULTS = {}


def measured():
    """The bench's results for both flip-flops at both corners, on the extraction, once."""
    if "res" not in _RESULTS:
        missing = [str(spice.pex_netlist(c)) for c in FLOPS if not spice.pex_netlist(c).is_file()]
        if missing:
            pytest.fail(f"extracted netlists missing: {missing} (run the pex step first)")
        _RESULTS["res"] = arc_flop.measure(FLOPS, CORNERS)
    return _RESULTS["res"]


def committed(corner):
    p = liberty.lib_path(corner)
    if arc_flop.lib_cell(p, FLOPS[0]) is None:
        pytest.fail(f"{p}: no flip-flop groups (run python3 -m qs.views.liberty)")
    return p


def rows_of(corner, cell, path=None):
    return arc_flop.compare(measured(), path or committed(corner), [cell])


# ---- the committed files agree ----------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_runs_clean(kit, corner, cell):
    """No bench error and no structural difference (groups, tables, arcs, states, a figure
    outside the bracket the bench searched)."""
    d = measured()[cell][corner]
    _, bad = rows_of(corner, cell)
    assert not d["errors"] and not bad, "\n".join(d["errors"][:10] + bad[:10])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("entry", arc_flop.ENTRY_TYPES)
def test_entry_agrees(kit, corner, cell, entry):
    """Every entry of the type within its limit. Leakage is a goal (a miss is a row of UNMET.md
    with the count): a state with floating nodes (RESET_B low, CLK low: the foot's node F)
    still drifts at the time both benches read it, so its figure follows the history before."""
    rows, _ = rows_of(corner, cell)
    mine = [r for r in rows if r["entry"] == entry]
    assert mine, f"no {entry} compared"
    bad = [f"{r['where']} {r['point']}: .lib {r['lib']:.6g}, bench {r['bench']:.6g}" for r in mine if not r["ok"]]
    if entry in arc_flop.LEAK_KINDS:
        why = unmet.goal(f"Liberty {entry} within 10 % of the independent bench: {cell} {corner}",
                         len(bad), not bad, rel=0)
        assert not why, why + "\n" + "\n".join(bad)
    else:
        assert not bad, "\n".join(bad)


# ---- the comparison's limits --------------------------------------------------------------------
@pytest.mark.parametrize("kind", arc_flop.TIME_KINDS + arc_flop.CONSTRAINT_KINDS + arc_flop.MPW_KINDS)
def test_time_limits(kind):
    """5 % of the bench figure either way, or 5 ps where that is larger (negative figures too)."""
    for x in (1.0, -1.0):
        assert arc_flop.within(kind, x, 1.049 * x) and arc_flop.within(kind, x, 0.951 * x)
        assert not arc_flop.within(kind, x, 1.051 * x) and not arc_flop.within(kind, x, 0.949 * x)
    assert arc_flop.within(kind, 0.050, 0.0549) and arc_flop.within(kind, -0.050, -0.0451)   # 5 % = 2.5 ps
    assert not arc_flop.within(kind, 0.050, 0.0551) and not arc_flop.within(kind, -0.050, -0.0449)


def test_energy_cap_leak_limits():
    for kind in arc_flop.POWER_KINDS:
        assert arc_flop.within(kind, 0.03, 0.03 * 1.049) and not arc_flop.within(kind, 0.03, 0.03 * 1.051)
        assert arc_flop.within(kind, 0.03, 0.03 * 0.951) and not arc_flop.within(kind, 0.03, 0.03 * 0.949)
        assert arc_flop.within(kind, 0.004, 0.00449) and not arc_flop.within(kind, 0.004, 0.00451)  # 0.5 fJ floor
        assert not arc_flop.within(kind, 0.004, -0.004) and not arc_flop.within(kind, 0.004, 0.008)
    for kind in arc_flop.CAP_KINDS + arc_flop.LEAK_KINDS:
        assert arc_flop.within(kind, 100.0, 109.9) and arc_flop.within(kind, 100.0, 90.1)
        assert not arc_flop.within(kind, 100.0, 110.1) and not arc_flop.within(kind, 100.0, 89.9)


# ---- edited copies of the committed files: one entry just past / just inside its limit ----------
def flop_table_set(lib_path, cell, pin, related, ttype, table, i, j, value, kind="timing"):
    """A copy with entry [i][j] of `table` in the timing group (related, timing_type) of a pin
    (kind "internal_power": the group with that related_pin) set to `value`."""
    text = Path(lib_path).read_text()
    span = damage._lib_group(text, cell, pin)
    for g0, g1 in damage._children(text, span, f"{kind} ()"):
        body = text[g0:g1]
        if f'related_pin : "{related}";' in body and (ttype is None or f"timing_type : {ttype};" in body):
            v0, v1 = damage._table_values(text, (g0, g1), table)
            grp = next(t for t in liberty.read(lib_path).find("cell", cell)[0].find("pin", pin)[0].find(kind)
                       if t.attr("related_pin") == related and (ttype is None or t.attr("timing_type") == ttype))
            rows = liberty.values(grp.find(table)[0])
            rows[i][j] = value
            body = " \\\n" + ", \\\n".join('"' + ", ".join(f"{x:.9g}" for x in r) + '"' for r in rows) + " \\\n"
            return damage._write_copy(text[:v0] + body + text[v1:], lib_path, cell,
                                      f"{pin}_{ttype}_{table}_{i}{j}_{value:.6g}")
    raise ValueError(f"{cell}: no {kind} {related} -> {pin} {ttype}")


def flop_attr_set(lib_path, cell, pin, attr, value, when=None):
    """A copy with a pin's attribute (or, when=..., a leakage state's value) set to `value`."""
    text = Path(lib_path).read_text()
    if when is None:
        a, b = damage._lib_group(text, cell, pin)
    else:
        a, b = next(s for s in damage._children(text, damage._lib_group(text, cell), "leakage_power ()")
                    if f'when : "{when}";' in text[s[0]:s[1]])
    body = re.sub(rf"(\n\s*{attr} : )([-+\d.eE]+);", lambda m: f"{m.group(1)}{value:.9g};", text[a:b], count=1)
    return damage._write_copy(text[:a] + body + text[b:], lib_path, cell, f"{pin}_{attr}_{value:.6g}")


INDEX = {"light": 0, "middle": 2, "heavy": 4}
DIAG = {"light": 0, "middle": 1, "heavy": 2}
FACTORS = [(1.051, True), (0.949, True), (1.049, False), (0.951, False)]
IDS = ["5.1pct_above", "5.1pct_below", "4.9pct_above", "4.9pct_below"]


def bench_row(corner, cell, entry, where, point=""):
    rows, _ = rows_of(corner, cell)
    return next(r for r in rows if r["entry"] == entry and r["where"] == where and r["point"] == point)


def new_failures(path, corner, cell):
    """The disagreements of a damaged copy that the committed file does not have already."""
    base = set(arc_flop.failures(measured(), committed(corner), [cell]))
    return [f for f in arc_flop.failures(measured(), path, [cell]) if f not in base]


def just_past(fails, caught, words):
    if caught:
        assert len(fails) == 1 and all(w in fails[0] for w in words), fails
    else:
        assert fails == [], fails


# (entry, pin, related, timing_type, point): tables whose 5 % governs (figures above 100 ps)
TABLE_CASES = [("cell_rise", "Q", "CLK", "rising_edge", "middle"),
               ("fall_transition", "Q_N", "CLK", "falling_edge", "heavy"),
               ("cell_fall", "Q", "RESET_B", "clear", "light"),
               ("rise_power", "Q", "CLK", None, "middle")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", TABLE_CASES, ids=[c[0] for c in TABLE_CASES])
@pytest.mark.parametrize("factor, caught", FACTORS, ids=IDS)
def test_table_entry_just_past(kit, corner, cell, case, factor, caught):
    entry, pin, rel, tt, point = case
    where = f"{rel}->{pin}" + (f" {tt}" if tt else "")
    x = bench_row(corner, cell, entry, where, point)["bench"]
    assert arc_flop.limit(entry, x) == pytest.approx(0.05 * abs(x)), "the relative limit must govern here"
    kind = "internal_power" if entry in arc_flop.POWER_KINDS else "timing"
    path = flop_table_set(committed(corner), cell, pin, rel, tt, entry, INDEX[point], INDEX[point], x * factor, kind)
    just_past(new_failures(path, corner, cell), caught, [entry, where, point])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("step, caught", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)],
                         ids=["2pct_past_limit_above", "2pct_past_limit_below", "2pct_inside_above", "2pct_inside_below"])
def test_constraint_just_past(kit, corner, cell, step, caught):
    """The constraint at the lightest point with the smallest |figure| (the data rails' setup
    and hold tables, RESET_B's recovery and removal), moved by its limit (5 % of the bench
    figure or 5 ps, the larger) times `step`: just past it is reported, just inside it is not.
    Below 100 ps the 5 ps floor is the limit (asserted where such a figure exists)."""
    c = CELLS[cell]
    cands = [(p, tt, tab) for p in c["inputs"][0] for tt in ("setup_falling", "hold_falling")
             for tab in ("rise_constraint", "fall_constraint")]
    cands += [(c["reset"], tt, "rise_constraint") for tt in ("recovery_falling", "removal_falling")]
    got = [(abs(bench_row(corner, cell, tab, f"{pin} {tt}", "light")["bench"]), pin, tt, tab) for pin, tt, tab in cands]
    _, pin, tt, tab = min(got)
    where = f"{pin} {tt}"
    x = bench_row(corner, cell, tab, where, "light")["bench"]
    lim = arc_flop.limit(tab, x)
    assert lim == (arc_flop.ABS_TIME if abs(x) < 0.1 else pytest.approx(0.05 * abs(x)))
    path = flop_table_set(committed(corner), cell, pin, "CLK", tt, tab, 0, 0, x + step * lim)
    just_past(new_failures(path, corner, cell), caught, [tab, where, "light"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, caught", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)],
                         ids=["10.1pct_above", "10.1pct_below", "9.9pct_above", "9.9pct_below"])
def test_cap_and_leakage_just_past(kit, corner, cell, factor, caught):
    x = bench_row(corner, cell, "rise_capacitance", "D")["bench"]
    path = flop_attr_set(committed(corner), cell, "D", "rise_capacitance", x * factor)
    just_past(new_failures(path, corner, cell), caught, ["rise_capacitance", "D"])
    when = f"!{CELLS[cell]['clock']}&{CELLS[cell]['reset']}"          # precharge, RESET_B high
    x = bench_row(corner, cell, "leakage", when)["bench"]
    path = flop_attr_set(committed(corner), cell, None, "value", x * factor, when=when)
    fails = [f for f in new_failures(path, corner, cell) if "cell_leakage_power" not in f]
    just_past(fails, caught, ["leakage", when])


# ---- damaged copies -------------------------------------------------------------------------------
def types_swapped(lib_path, cell, pin, a, b):
    """A copy with the timing_type of two of a pin's timing groups exchanged (their tables swap
    meaning): setup_falling <-> hold_falling, rising_edge <-> falling_edge."""
    text = Path(lib_path).read_text()
    p0, p1 = damage._lib_group(text, cell, pin)
    body = text[p0:p1].replace(f"timing_type : {a};", "timing_type : @;")
    body = body.replace(f"timing_type : {b};", f"timing_type : {a};").replace("timing_type : @;", f"timing_type : {b};")
    return damage._write_copy(text[:p0] + body + text[p1:], lib_path, cell, f"{pin}_{a}_{b}_swapped")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["D", "D_N"])
def test_setup_hold_swapped_caught(kit, corner, cell, pin):
    fails = arc_flop.failures(measured(), types_swapped(committed(corner), cell, pin, "setup_falling", "hold_falling"),
                              [cell])
    assert any(f"{pin} setup_falling" in f or f"{pin} hold_falling" in f for f in fails), fails[:5]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_rise_fall_edges_swapped_caught(kit, corner, cell, pin):
    fails = arc_flop.failures(measured(), types_swapped(committed(corner), cell, pin, "rising_edge", "falling_edge"),
                              [cell])
    assert any(f"CLK->{pin}" in f and ("rising_edge" in f or "falling_edge" in f) for f in fails), fails[:5]


# ---- no kit: conditions and probes ------------------------------------------------------------------
def test_conditions_are_the_characterisers():
    """The figures' conditions (the .lib header states them) written out again here: still equal."""
    assert arc_flop.LAG * 1000 == liberty_flop.LAG
    assert arc_flop.SETTLE_PROBE * 1000 == liberty_flop.SETTLE and arc_flop.READ * 1000 == liberty_flop.READ
    assert arc_flop.RAIL == liberty_flop.RAIL and arc_flop.PROBE_LOAD == liberty_flop.PROBE_LOAD
    assert arc_flop.RESET_SHOW * 1000 == liberty_flop.RESET_SHOW
    assert arc_flop.WINDOW * 1000 == liberty_flop.WINDOW_PS           # the search window (its end: a figure)
    assert arc_flop.PROBE_TMAX == liberty_flop.PROBE_TMAX               # the probes' step (the boundaries move with it)
    assert liberty_flop.SCAN_SLEWS[1] == liberty_flop.MPW_SLEW == liberty.MID   # pulse widths: middle slew


def test_probe_starts_from_reset(cell):
    """Every probe but recovery's starts with RESET_B low, released before the first CLK rise."""
    rst = CELLS[cell]["reset"]
    pin = CELLS[cell]["inputs"][0][0]
    for kind in ("setup_rise", "hold_fall", "nodata", "mpw_high", "removal", "recovery"):
        w, sl, checks = arc_flop.probe(cell, kind, pin if kind != "recovery" else rst, 0.0966, 0.0966, 1, 0)
        s = arc_flop.Search(("t",), w, sl, checks, 0.0, 0.0, 1)
        h = arc_flop.phase(arc_flop.ramp(0.0966), arc_flop.ramp(0.0966))
        first = [t for t, p, lv in s.edges_at(0.0) if p == rst][0]
        assert (first < h) == (kind != "recovery"), kind


def test_setup_rise_rail_falls_with_precharge(cell):
    """A setup-rise rail falls LAG after the CLK fall's ramp, or 1 ps after its own rise if later."""
    pin = CELLS[cell]["inputs"][0][0]
    w, sl, checks = arc_flop.probe(cell, "setup_rise", pin, 0.0966, 0.0966, 1, 0)
    s = arc_flop.Search(("t",), w, sl, checks, -0.5, 0.5, 1)
    r = arc_flop.ramp(0.0966)
    h = arc_flop.phase(r, r)
    for x in (0.1, -0.05, -0.4):
        ed = [t for t, p, lv in s.edges_at(x) if p == pin]
        rise, fall = ed[-2], ed[-1]
        assert rise == pytest.approx(4 * h - x - r / 2)
        assert fall == pytest.approx(max(4 * h + r / 2 + arc_flop.LAG, rise + r + 0.001))


@pytest.mark.parametrize("kind, before", [("setup_rise", True), ("setup_fall", True), ("hold_rise", False),
                                          ("hold_fall", False)])
def test_probe_moves_one_edge(cell, kind, before):
    """Of a probe's edges only the timed one moves with x, by x, on the side of the CLK fall the
    kind says; the CLK falls (capture) at 4 h and rises (readout) at 5 h."""
    pin = CELLS[cell]["inputs"][0][0]
    w, sl, checks = arc_flop.probe(cell, kind, pin, 0.0966, 0.0966, 1, 1 if kind == "setup_fall" else 0)
    s = arc_flop.Search(("t",), w, sl, checks, -0.1, 0.1, 1)
    e0, e1 = s.edges_at(0.0), s.edges_at(0.05)

    def by_pin(edges):
        return {(p, lv, k): t for p0 in w for k, (t, p, lv) in enumerate([e for e in edges if e[1] == p0])}

    a, b = by_pin(e0), by_pin(e1)
    moved = {k: b[k] - a[k] for k in a if b[k] != a[k]}
    assert len(moved) == 1 and next(iter(moved))[0] == pin
    assert next(iter(moved.values())) == pytest.approx(-0.05 if before else 0.05)
    h = arc_flop.phase(arc_flop.ramp(0.0966), arc_flop.ramp(0.0966))
    clk = [t + arc_flop.ramp(0.0966) / 2 for t, p, _ in e0 if p == "CLK"]
    assert clk == pytest.approx([h, 2 * h, 3 * h, 4 * h, 5 * h])


def test_probe_deck_builds(cell):
    """PULSE sources only; one bisection loop per search."""
    net = spice.cdl_netlist(cell)
    shown = {(n, p, prev): prev for n in arc_flop.POINTS for p, _ in arc_flop.scan_pairs(cell) for prev in (0, 1)}
    searches = arc_flop.search_jobs(cell, None, [0.0186, 0.3294, 2.5074], shown)
    text = arc_flop.probe_deck(cell, "typ", str(net), searches)
    assert "pwl" not in text.lower() and text.count("\nrepeat ") == len(searches)
    keys = {s.key[:3] for s in searches}
    for pin in [p for p in CELLS[cell]["inputs"][0]]:
        for tt in ("setup_falling", "hold_falling"):
            assert {(pin, tt, "rise_constraint"), (pin, tt, "fall_constraint")} <= keys


def test_figure_outside_bracket():
    assert arc_flop.figure(dict(lo=0.1, hi=0.2, probes=[(0.15, True, []), (0.12, False, [])])) == \
        pytest.approx((0.15, "inside"))
    assert arc_flop.figure(dict(lo=0.1, hi=0.11, probes=[(0.15, True, []), (0.12, True, [])]))[1] == "below"
    assert arc_flop.figure(dict(lo=0.19, hi=0.2, probes=[(0.15, False, [])]))[1] == "above"
