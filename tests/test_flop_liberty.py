"""Liberty model of the flip-flops: the ff group and its pins, complete and sane tables, the
comparison of a regenerated file catches a damaged flip-flop figure, the search's thresholds.
(test_liberty.py regenerates the whole library, flip-flops included, and compares it.)"""

import pytest

from qs.cells import CELLS
from qs.signoff import spice
from qs.views import liberty
from qs.views import liberty_flop as lf

CELL_FAMILY = "saff"
CELL_TIMED = True       # a flip-flop without timing views (qs.cells: timed) has no Liberty group

CORNERS = list(spice.CORNERS)
N_CON = len(lf.SCAN_SLEWS)


def committed(corner):
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m qs.views.liberty")
    return p


def flop(corner, cell):
    g = liberty.read(committed(corner)).find("cell", cell)
    assert len(g) == 1, f"{cell} not in the {corner} library"
    return g[0]


def timing(pin, related, kind):
    got = [t for t in pin.find("timing") if t.attr("related_pin") == related and t.attr("timing_type") == kind]
    assert len(got) == 1, f"{pin.args}: {len(got)} {kind} groups from {related}"
    return got[0]


def rows(group, name):
    g = group.find(name)
    assert len(g) == 1, f"no {name}"
    return liberty.values(g[0])


@pytest.mark.parametrize("corner", CORNERS)
def test_ff_group(corner, cell):
    c = CELLS[cell]
    g = flop(corner, cell)
    ff, = g.find("ff")
    assert ff.args == "IQ, IQN"
    assert ff.attr("clocked_on") == "!CLK" and ff.attr("clear") == "!RESET_B"
    assert ff.attr("next_state") == ("(D&!SE)|(SI&SE)" if c["scan"] else "D")
    q, qn = (g.find("pin", o)[0] for o in c["outputs"])
    assert q.attr("function") == "IQ" and qn.attr("function") == "IQN"


@pytest.mark.parametrize("corner", CORNERS)
def test_only_clk_is_clock(corner, cell):
    g = flop(corner, cell)
    clocks = [p.args for p in g.find("pin") if p.attr("clock") == "true"]
    assert clocks == ["CLK"]


@pytest.mark.parametrize("corner", CORNERS)
def test_output_arcs(corner, cell):
    """CLK rise -> output rise, CLK fall -> output fall, RESET_B -> Q fall / Q_N rise: 5 x 5,
    positive, delays and transitions rising with load; energies on every CLK edge."""
    g = flop(corner, cell)
    q, qn = CELLS[cell]["outputs"]
    for o in (q, qn):
        pin = g.find("pin", o)[0]
        arcs = [("CLK", "rising_edge", "rise"), ("CLK", "falling_edge", "fall"),
                ("RESET_B", "clear", "fall" if o == q else "rise")]
        for related, kind, d in arcs:
            t = timing(pin, related, kind)
            assert not t.find("cell_" + ("fall" if d == "rise" else "rise")), (o, kind)
            for name in (f"cell_{d}", f"{d}_transition"):
                r = rows(t, name)
                assert len(r) == len(liberty.SLEWS) and all(len(x) == len(liberty.LOADS) for x in r)
                assert all(v > 0 for x in r for v in x), (o, kind, name)
                assert all(a < b for x in r for a, b in zip(x, x[1:])), f"{o} {kind} {name} not rising with load"
        sense = timing(pin, "RESET_B", "clear").attr("timing_sense")
        assert sense == ("positive_unate" if o == q else "negative_unate")
        power = [p for p in pin.find("internal_power") if p.attr("related_pin") == "CLK"]
        assert len(power) == 1 and power[0].find("rise_power") and power[0].find("fall_power")


@pytest.mark.parametrize("corner", CORNERS)
def test_constraints(corner, cell):
    """Every constrained pin: setup and hold against the CLK fall, rise and fall, 3 x 3; hold
    rise positive; RESET_B recovery and removal 3 x 3; pulse widths positive."""
    g = flop(corner, cell)
    for p in lf.constrained_pins(cell):
        pin = g.find("pin", p)[0]
        tab = {}
        for kind in ("setup_falling", "hold_falling"):
            t = timing(pin, "CLK", kind)
            for d in ("rise", "fall"):
                r = rows(t, f"{d}_constraint")
                assert len(r) == N_CON and all(len(x) == N_CON for x in r), (p, kind, d)
                tab[(kind, d)] = r
        # The windows (setup rise + hold fall, setup fall + hold rise) may be negative: the
        # master keeps a trace of the rail that was high in the CLK high phase, so a rail that
        # fell before the CLK fall is still captured, and one that rises after it (both rails
        # high) waits for the other to fall. What must hold: a rail rising after the CLK fall
        # disturbs the capture for a positive time (the sense amplifier is not latched at the
        # edge itself), the hold rise figure.
        assert all(x > 0 for r in tab[("hold_falling", "rise")] for x in r), (p, tab[("hold_falling", "rise")])
    rst = g.find("pin", "RESET_B")[0]
    rec = rows(timing(rst, "CLK", "recovery_falling"), "rise_constraint")
    rem = rows(timing(rst, "CLK", "removal_falling"), "rise_constraint")
    # recovery and removal come from different histories (reset held from the start / reset
    # during the evaluation), so their sum is not a window; each is a finite table
    assert len(rec) == len(rem) == N_CON and all(len(r) == N_CON for r in rec + rem)
    clk = g.find("pin", "CLK")[0]
    for attr, pin in (("min_pulse_width_high", clk), ("min_pulse_width_low", clk), ("min_pulse_width_low", rst)):
        assert 0 < float(pin.attr(attr)) < 5, (pin.args, attr)


@pytest.mark.parametrize("corner", CORNERS)
def test_pins_and_leakage(corner, cell):
    g = flop(corner, cell)
    for p in lf.input_levels(cell):
        pin = g.find("pin", p)[0]
        assert pin.attr("direction") == "input"
        assert 0.0001 < float(pin.attr("capacitance")) < 0.05, f"{p} capacitance"
    leaks = g.find("leakage_power")
    assert len(leaks) == 5 and all(float(x.attr("value")) > 0 for x in leaks)


# ---- the comparison covers the flip-flop groups: 1 % of the committed figure -----------------
FLOP_CASES = [("rise_constraint", "values", "max"), ("cell_rise", "values", "max"), ("rise_power", "values", "max")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("group, attr, pick", FLOP_CASES)
@pytest.mark.parametrize("factor, caught", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)],
                         ids=["1.01pct_above", "1.01pct_below", "0.99pct_above", "0.99pct_below"])
def test_compare_catches_flop_figure(corner, cell, group, attr, pick, factor, caught):
    from qs.signoff import damage
    src = committed(corner)
    copy, x, y = damage.liberty_figure_changed(src, cell, group, attr, pick, factor)
    diffs = liberty.compare(src, copy)
    if caught:
        assert len(diffs) == 1 and f"cell({cell})" in diffs[0] and f"{x:g} != {y:g}" in diffs[0], diffs
    else:
        assert y != x and diffs == []


@pytest.mark.parametrize("corner", CORNERS)
def test_compare_catches_flop_structure(corner, cell):
    from qs import paths
    src = committed(corner)
    text = src.read_text()
    at = text.index(f"cell ({cell})")
    for old, new in (("timing_type : hold_falling;", "timing_type : hold_rising;"),
                     ('clocked_on : "!CLK";', 'clocked_on : "CLK";')):
        i = text.index(old, at)
        damaged = paths.build("liberty_damage") / f"flop_{cell}_{corner}.lib"
        damaged.write_text(text[:i] + new + text[i + len(old):])
        assert liberty.compare(src, damaged), old


# ---- the search's thresholds -------------------------------------------------------------------
def test_rail_limit():
    """A value is read when the output lies within 10 % of VDD of its rail."""
    assert lf.RAIL == 0.1
    assert lf.at_rail(0.901, 1) and lf.at_rail(0.099, 0)
    assert not lf.at_rail(0.899, 1) and not lf.at_rail(0.101, 0)
    assert not lf.at_rail(1.101, 1) and not lf.at_rail(-0.101, 0)


def test_against_the_bias():
    """The lead-in capture is the one after which a missing rail shows the other value."""
    assert lf.against({0: 0, 1: 1}, 1) == 0 and lf.against({0: 0, 1: 1}, 0) == 1
    assert lf.against({0: 1, 1: 0}, 1) == 1 and lf.against({0: 1, 1: 0}, 0) == 0
    assert lf.against({0: 0, 1: 0}, 0) == 1               # no such capture: the opposite one


def test_resolution():
    """Bisection stops at 2 ps plus 0.1 % of the two ramps (the figure, the bracket's passing end,
    lies at most that far above the boundary: well inside the bench's 5 ps / 5 %)."""
    assert lf.resolution(0, 0) == pytest.approx(2.0)
    assert lf.resolution(100, 300) == pytest.approx(2.4)
    assert lf.resolution(2105, 2105) < 5.0 * 1.3


def test_probe_edges_and_checks(cell):
    """A setup probe moves the rail at the offset before the CLK fall and reads the value at
    the next evaluation; the lead-in captures the previous value."""
    wv, checks, tstop = lf.probe(cell, "typ", "setup_rise", "D", 0, 0, 37.0, 1, 0)
    rc = liberty.ramp_ps(liberty.SLEWS[0])
    h = lf.LAG + lf.SETTLE + 4 * rc
    d = wv.w["D"]
    assert d[1][0] == pytest.approx(4 * h - 37.0 - rc / 2) and d[2][1] == 1.0
    assert [(o, lv) for _, o, lv in checks] == [("Q", 1), ("Q_N", 0)]
    assert checks[0][0] == pytest.approx(5 * h + rc / 2 + lf.READ)
    dn = wv.w["D_N"]
    assert dn[2][1] == 1.0 and dn[2][0] < 2 * h                     # lead-in capture of 0
