"""Liberty views: regenerated from the extracted netlists they match the committed
files, the comparison catches a damaged figure, and the tables are complete and sane."""

import numpy as np
import pytest

from qs import paths
from qs.cells import CELLS, GATES as NAMES
from qs.signoff import spice
from qs.views import liberty

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

CORNERS = list(spice.CORNERS)


def committed(corner):
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m qs.views.liberty")
    return p


def stale(lib_path, cells):
    """Cells whose committed tables were not characterised from the current extracted netlist."""
    have = liberty.recorded_provenance(lib_path)
    now = liberty.provenance(cells)
    return sorted(c for c in cells if have.get(c) != now[c])


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_from_current_pex(kit, corner):
    """Every cell with timing views (flip-flops too) was characterised from today's extraction,
    and no other cell is in the library."""
    from qs.cells import TIMED as ALL
    missing = [str(spice.pex_netlist(c)) for c in ALL if not spice.pex_netlist(c).is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing: {missing} (run the pex step first)")
    bad = stale(committed(corner), ALL)
    assert set(liberty.recorded_provenance(committed(corner))) == set(ALL)
    assert not bad, f"{bad}: characterised from another netlist: run python3 -m qs.views.liberty"


def test_stale_netlist_caught(kit):
    """A library whose header records another netlist for one cell is reported stale."""
    from qs.cells import TIMED as ALL
    src = committed("typ")
    cell = ALL[-1]
    have = liberty.recorded_provenance(src)[cell]
    damaged = paths.build("liberty_damage") / ("stale_" + src.name)
    damaged.write_text(src.read_text().replace(f" {cell} {have}", f" {cell} {'0' * len(have)}", 1))
    assert stale(src, ALL) == [] and stale(damaged, ALL) == [cell]


def test_central_cell_regenerates(kit):
    """The characteriser, run again on the central cell at typ, gives the committed tables
    (the other cells and corners: provenance above, the independent arc benches)."""
    cell = NAMES[0]
    out = paths.build("liberty_check")
    data = liberty.characterise("typ", "pex", [cell])
    fresh = liberty.lib_path("typ", out)
    fresh.parent.mkdir(parents=True, exist_ok=True)
    fresh.write_text(liberty.lib_text("typ", data, "pex"))
    diffs = liberty.compare(committed("typ"), fresh, cell=cell)
    assert not diffs, f"{len(diffs)} differences, first: " + "\n".join(diffs[:20])


def test_compare_catches_structure():
    src = committed("typ")
    damaged = paths.build("liberty_damage") / ("struct_" + src.name)
    damaged.write_text(src.read_text().replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1))
    assert liberty.compare(src, damaged)


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_complete(corner, cell):
    lib = liberty.read(committed(corner))
    assert lib.args == liberty.lib_name(corner)
    c = CELLS[cell]
    g = lib.find("cell", cell)
    assert len(g) == 1, f"{cell} not in {corner} library"
    g = g[0]
    # every arc, both directions on CLK, at least 5 x 5, delays rising with load
    for pin, out, _ in liberty.arcs(cell):
        kinds = ["cell_rise", "rise_transition"] + (["cell_fall", "fall_transition"] if pin == c["clock"] else [])
        for kind in kinds:
            rows = liberty.arc_table(lib, cell, out, pin, kind)
            assert len(rows) >= 5 and all(len(r) >= 5 for r in rows), (pin, out, kind)
            assert all(v > 0 for r in rows for v in r), (pin, out, kind)
            assert all(a < b for r in rows for a, b in zip(r, r[1:])), f"{pin}->{out} {kind} not rising with load"
    for p in [x for pair in c["inputs"] for x in pair] + [c["clock"]]:
        pin = g.find("pin", p)[0]
        assert pin.attr("direction") == "input" and pin.attr("clock") == ("true" if p == c["clock"] else None)
        assert 0.0001 < float(pin.attr("capacitance")) < 0.05, f"{p} capacitance"
    # the arc form: CLK -> output as two edge arcs (evaluation on the CLK rise, precharge on
    # the CLK fall), so that STA keeps the outputs out of the clock network; a rail ->
    # output arc combinational, positive_unate, rise only
    for o in c["outputs"]:
        for t in g.find("pin", o)[0].find("timing"):
            form = (t.attr("timing_type"), t.attr("timing_sense"), sorted(x.kind for x in t.groups))
            if t.attr("related_pin") == c["clock"]:
                assert form in (("rising_edge", None, ["cell_rise", "rise_transition"]),
                                ("falling_edge", None, ["cell_fall", "fall_transition"])), (o, form)
            else:
                assert form == ("combinational", "positive_unate", ["cell_rise", "rise_transition"]), (o, form)
        types = [t.attr("timing_type") for t in g.find("pin", o)[0].find("timing")
                 if t.attr("related_pin") == c["clock"]]
        assert sorted(types) == ["falling_edge", "rising_edge"], (o, types)
    leaks = g.find("leakage_power")
    assert len(leaks) == 1 + len(liberty.minterms(cell))
    assert all(float(x.attr("value")) > 0 for x in leaks)


# ---- just past the comparison's limits: 1 % of the committed figure, 0.0005 ns for times ----
# Each case changes one figure of a copy of a committed file; the comparison must
# report exactly that figure past the limit and nothing just inside it.
REL_CASES = [  # (group, attr, pick): a time table, an energy table, a pin capacitance
    ("cell_rise", "values", "max"),
    ("rise_power", "values", "max"),
    ("pin", "capacitance", "first"),
]


def one_change(corner, cell, group, attr, pick, factor=1.0, delta=0.0):
    from qs.signoff import damage
    src = committed(corner)
    copy, x, y = damage.liberty_figure_changed(src, cell, group, attr, pick, factor, delta)
    return src, copy, x, y


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("group, attr, pick", REL_CASES)
@pytest.mark.parametrize("factor", [1.0101, 0.9899], ids=["1.01pct_above", "1.01pct_below"])
def test_compare_fails_1p01_pct_off(corner, cell, group, attr, pick, factor):
    src, copy, x, y = one_change(corner, cell, group, attr, pick, factor)
    if group in liberty.TIME_GROUPS:   # the relative limit must govern, not the 0.0005 ns one
        assert abs(y - x) > 0.0005, f"{x} ns too small for a relative case"
    diffs = liberty.compare(src, copy)
    assert len(diffs) == 1 and f"cell({cell})" in diffs[0] and f"{x:g} != {y:g}" in diffs[0], diffs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("group, attr, pick", REL_CASES)
@pytest.mark.parametrize("factor", [1.0099, 0.9901], ids=["0.99pct_above", "0.99pct_below"])
def test_compare_passes_0p99_pct_off(corner, cell, group, attr, pick, factor):
    src, copy, x, y = one_change(corner, cell, group, attr, pick, factor)
    assert y != x
    assert liberty.compare(src, copy) == []


# A time figure where 0.0005 ns is more than 1 %: the slew axis of a timing
# table (index_1, input_net_transition; its first point is 0.0186 ns).
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta, caught", [(0.00051, True), (-0.00051, True), (0.00049, False), (-0.00049, False)],
                         ids=["0.51ps_above", "0.51ps_below", "0.49ps_above", "0.49ps_below"])
def test_compare_absolute_limit_on_times(corner, cell, delta, caught):
    src, copy, x, y = one_change(corner, cell, "cell_rise", "index_1", "min", delta=delta)
    assert 0.01 * x < 0.00049, f"{x} ns: the relative limit would govern"
    diffs = liberty.compare(src, copy)
    if caught:
        assert len(diffs) == 1 and "cell_rise" in diffs[0] and "index_1" in diffs[0], diffs
    else:
        assert diffs == []


@pytest.mark.parametrize("corner", CORNERS)
def test_compare_absolute_limit_not_on_loads(corner, cell):
    """The load axis of a timing table is in pF: 0.49 ps-sized change (0.00049) is 49 % of 0.001 pF."""
    src, copy, x, y = one_change(corner, cell, "cell_rise", "index_2", "min", delta=0.00049)
    assert 0.01 * x < 0.00049
    diffs = liberty.compare(src, copy)
    assert len(diffs) == 1 and "index_2" in diffs[0], diffs


@pytest.mark.parametrize("corner", CORNERS)
def test_compare_passes_unchanged_copy(corner, cell):
    src, copy, x, y = one_change(corner, cell, "cell_rise", "values", "max", 1.0)
    assert y == x and liberty.compare(src, copy) == []

# ---- the step resolves the fastest edge ----------------------------------------------------
def step_runs(prefetch):
    """Every cell's step check, side by side (conftest.Prefetch), one process each."""
    for c in NAMES:
        if not spice.pex_netlist(c).is_file():
            pytest.fail(f"{spice.pex_netlist(c)} missing (run the pex step first)")
    return prefetch.start({c: (liberty.step_check, (c, "typ", "pex", 1)) for c in NAMES})


def test_step_resolves_fastest_edge(kit, prefetch, cell):
    """The lightest point (fastest slew, 1 fF) re-run with every step ten times finer: every
    arc's delay and transition agree within 2 %."""
    rows = step_runs(prefetch).get(cell)
    bad = [f"{pin}->{out} {'rise' if rise else 'fall'} {q}: {v * 1e3:.2f} ps, {liberty.FINER}x finer {f * 1e3:.2f} ps"
           for (pin, out, rise), q, v, f in rows if not liberty.agree(v, f)]
    assert rows and not bad, "\n".join(bad)


def test_step_tolerance():
    """2 % of the finer run's figure (value, finer)."""
    assert liberty.STEP_REL == 0.02
    assert liberty.agree(1.019, 1.0) and liberty.agree(0.981, 1.0)
    assert not liberty.agree(1.021, 1.0) and not liberty.agree(0.979, 1.0)


def test_edge_resolution():
    """A measured edge holds at least EDGE_POINTS steps between its 20 % and 80 % points."""
    n = liberty.EDGE_POINTS
    assert n == 3
    assert liberty.resolved(0.3, 0.3 / n) and liberty.resolved(0.3, 0.3 / (n + 0.1))
    assert not liberty.resolved(0.3, 0.3 / (n - 0.1))


def test_crossing_and_charge():
    """Crossings come from the cubic through the samples; charge from trapezoids, with a
    backward-Euler step after each ramp corner."""
    t = np.linspace(0.0, 1.0, 11)
    v = t ** 3
    assert liberty.crossing(t, v, 0.2, True, 0.0) == pytest.approx(0.2 ** (1 / 3), abs=1e-9)
    assert liberty.crossing(t, 1 - v, 0.8, False, 0.0) == pytest.approx(0.2 ** (1 / 3), abs=1e-9)
    assert liberty.crossing(t, v, 2.0, True, 0.0) is None
    i = np.where(t > 0.5, 1.0, 0.0)                 # a current step at the corner t = 0.5
    q = liberty.charge(t, i, np.array([0.5]))
    assert q[-1] == pytest.approx(0.5)              # trapezoids alone would give 0.45


# ---- what the input sequence covers ---------------------------------------------------------
def test_walk_covers_previous_states(cell):
    """After a lead-in cycle every (previous state, state, trigger) occurs as two consecutive
    cycles, and every trigger is CLK or a rail of the state."""
    w = liberty.walk(cell)
    assert w[0][1] is None and all(t is not None for _, t in w[1:])
    seen = {(p, m, t) for (p, _), (m, t) in zip(w, w[1:])}
    states = [m for m, _ in liberty.minterms(cell)]
    need = {(p, m, t) for p in states for m in states for t in liberty.triggers(cell, m)}
    assert need <= seen, f"missing {sorted(need - seen)[:5]}"
    assert {(m, t) for _, m, t in seen} <= {(m, t) for _, m, t in need}


def test_triggers_follow_the_dpdn(cell):
    """CLK triggers every state; a rail triggers a state when the DPDN waits for it."""
    clk = CELLS[cell]["clock"]
    for m, _ in liberty.minterms(cell):
        assert liberty.conducts(cell, m)
        t = liberty.triggers(cell, m)
        assert t[0] == clk and set(t[1:]) <= set(m) and len(t) > 1
        for r in m:
            assert (r in t) == (not liberty.conducts(cell, [q for q in m if q != r]))


def test_and2_early_rail():
    """The AND2 DPDN discharges DN through B_N alone (DN -B_N- n2 -B_N- F): B_N triggers the
    NAND output whatever A is, and A never times Y_N."""
    cell = "qs_and2_sabl_1"
    assert liberty.triggers(cell, ("A", "B_N")) == ["CLK", "B_N"]
    assert liberty.triggers(cell, ("A_N", "B")) == ["CLK", "A_N", "B"]
    assert ("A", "Y_N") not in {(p, o) for p, o, _ in liberty.arcs(cell)}


def test_cap_walk_orders(cell):
    """Pin capacitance: every rail moves alone. It rises before CLK and after it, each time
    both while the other inputs' rails are low and while one of them is high, and it falls
    (CLK low) both while the others are high and while they are low."""
    deck = liberty.Deck(cell, "typ", liberty.SLEWS[liberty.MID], single=True)
    clk = CELLS[cell]["clock"]
    inputs = CELLS[cell]["inputs"]
    level = {p: 0 for p in deck.pins}
    seen = set()
    for ph in deck.phases:
        assert len(ph["edges"]) == 1
        (pin, v), = ph["edges"].items()
        if pin != clk:
            others = [r for pair in inputs if pin not in pair for r in pair]
            seen.add((pin, v, any(level[r] for r in others), level[clk]))
        level[pin] = v
    for r in liberty.rails(cell):
        for clk_level in (0, 1):
            assert {(r, 1, False, clk_level), (r, 1, True, clk_level)} <= seen, f"{r} rise, CLK {clk_level}"
        assert {(r, 0, False, 0), (r, 0, True, 0)} <= seen, f"{r} fall"


def test_collect_needs_every_previous_state():
    """A table entry measured after only some of the previous states is an error."""
    cell = "qs_and2_sabl_1"
    states = [m for m, _ in liberty.minterms(cell)]
    inst = {}
    for pin, o, ms in liberty.arcs(cell):
        for rise in liberty.directions(cell, pin):
            inst[(pin, o, rise)] = [dict(delay=1.0, trans=1.0, energy=1.0, prev=p, state=m)
                                    for m in ms for p in states]
    caps = {(p, r): [1e-3] for p in liberty.rails(cell) + ["CLK"] for r in (True, False)}
    full = {si: {k: (inst, caps) for k in range(len(liberty.LOADS))} for si in range(len(liberty.SLEWS))}
    tables, _ = liberty.collect(cell, full, {0: (inst, caps)})
    assert tables[("CLK", "Y", True, "delay")][0][0] == 1.0
    short = {key: lst[1:] for key, lst in inst.items()}          # one (state, previous) pair gone
    full[2][3] = (short, caps)
    with pytest.raises(RuntimeError, match="measured after"):
        liberty.collect(cell, full, {0: (inst, caps)})


def test_retry_on_timestep_too_small(monkeypatch, tmp_path):
    """A load that ngspice ends with "Timestep too small" is run again alone with TMAX * RETRY;
    any other failure is an error."""
    cell = "qs_and2_sabl_1"
    deck = liberty.Deck(cell, "typ", liberty.SLEWS[0])
    net = spice.cdl_netlist(cell)
    calls = []

    def fake(text, run_dir, name="deck"):
        calls.append(float(text.split("tran 1p ")[1].split()[2].rstrip("n")))
        if len(calls) == 1:
            (run_dir / "deck.out").write_text(msg)
            raise RuntimeError("ngspice failed")
        return "", {}

    monkeypatch.setattr(liberty.spice, "run", fake)
    msg = "doAnalyses: TRAN:  Timestep too small; time = 7e-09"
    raws = liberty.simulate(deck, net, [0], 1, tmp_path)
    assert calls == [liberty.TMAX, pytest.approx(liberty.TMAX * liberty.RETRY)]
    assert raws == [tmp_path / "load0_retry" / "load0.raw"]
    calls.clear()
    msg = "some other error"
    with pytest.raises(RuntimeError):
        liberty.simulate(deck, net, [0], 1, tmp_path)
    assert len(calls) == 1


def test_settle_and_quiet_limits():
    """Phase ends within 1 % of the rail (its energy is the phase's); a quiet output below 30 %."""
    assert liberty.settled(0.9901, 1) and liberty.settled(0.0099, 0)
    assert not liberty.settled(0.9899, 1) and not liberty.settled(0.0101, 0)
    assert not liberty.settled(1.0101, 1) and not liberty.settled(-0.0101, 0)
    assert liberty.quiet(0.299) and not liberty.quiet(0.301)
