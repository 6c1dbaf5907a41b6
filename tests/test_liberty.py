"""Liberty views: regenerated from the extracted netlists they match the committed
files, the comparison catches a damaged figure, and the tables are complete and sane."""

import pytest

from qs import paths
from qs.cells import CELLS, NAMES
from qs.signoff import spice
from qs.views import liberty

CORNERS = list(spice.CORNERS)


def committed(corner):
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} missing: run python3 -m qs.views.liberty")
    return p


def test_regenerates_from_pex(kit):
    missing = [str(spice.pex_netlist(c)) for c in NAMES if not spice.pex_netlist(c).is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing: {missing} (run the pex step first)")
    out = paths.build("liberty_check")
    fresh = liberty.write_all("pex", out)
    diffs = []
    for corner, f in zip(CORNERS, fresh):
        diffs += liberty.compare(committed(corner), f)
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
        assert pin.attr("direction") == "input" and pin.attr("clock") is None
        assert 0.0001 < float(pin.attr("capacitance")) < 0.05, f"{p} capacitance"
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
