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


# ---- which rails time an output -------------------------------------------------------------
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
