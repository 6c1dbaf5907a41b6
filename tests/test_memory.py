"""Memory-effect bench at 100 MHz on every cell's extracted netlist and on the kit's WDDL pair.

Checks (hard): 16 pairs measured, the function-named output rises in every
evaluation and the other stays low, every output settles within 2 % of its
rail before each phase ends (typ and slow), the plain form shows a memory
effect of at least 50 mV. Goals (qs.unmet.goal: a miss needs its UNMET.md
row): NED <= 1 %, CLK->Y and CLK->Y_N within 5 % of each other, delay
spread over the 16 pairs <= 5 %. Every threshold is the function in
qs.signoff.memory that the just-past cases at the bottom call too.
"""
import itertools
import math
import re

import pytest

from qs import paths, unmet
from qs.cells import CELLS
from qs.signoff import function, memory, spice, wddl

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

CORNERS = memory.CORNERS
_RESULTS = {}


def result(gate, corner):
    """The bench's result for gate x corner, measured once per session, stored and reported."""
    if (gate, corner) not in _RESULTS:
        if gate in wddl.GATES:
            net = wddl.netlist(gate)
        else:
            net = spice.pex_netlist(gate)
            if not net.is_file():
                pytest.fail(f"{net} missing: run the extraction first (make pex)")
        res = memory.measure(gate, net, corner, paths.build("memory", "runs", gate, corner))
        before = memory.REPORT.stat().st_mtime_ns if memory.REPORT.exists() else -1
        path = memory.write_report(res)
        assert path.stat().st_mtime_ns > before
        assert f"## {gate} {corner}" in path.read_text()
        _RESULTS[gate, corner] = res
    return _RESULTS[gate, corner]


def bench_sound(res):
    """What every gate must show for the bench's figures to mean anything."""
    d = memory.desc(res["gate"])
    assert res["period_ns"] == pytest.approx(10.0)
    assert len(res["rows"]) == 4 ** len(d["inputs"])
    vals = [function.fmt(v) for v in itertools.product((0, 1), repeat=len(d["inputs"]))]
    assert sorted((r["prev"], r["cur"]) for r in res["rows"]) == [(p, c) for p in vals for c in vals]
    figs = [res["ned"], res["nsd"], res["E_mean_fJ"], res["Eclk_mean_fJ"]] + [
        r[k] for r in res["rows"] for k in r if k not in ("prev", "cur", "out", "expected")]
    assert all(math.isfinite(x) for x in figs), res["rows"]
    assert not res["function_errors"], "\n".join(res["function_errors"][:20])
    assert all(r["out"] == r["expected"] for r in res["rows"]), res["rows"]


@pytest.mark.parametrize("corner", CORNERS)
def test_memory(kit, cell, corner):
    bench_sound(result(cell, corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_settle(kit, cell, corner):
    res = result(cell, corner)
    assert not res["settle_errors"], f"{len(res['settle_errors'])} late outputs:\n" + \
        "\n".join(res["settle_errors"][:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_memory_effect(kit, cell, corner):
    """The plain form must show the effect (hard: >= 50 mV, else the bench proves nothing);
    a switched form must remove it (goal: <= 5 mV, a miss is an UNMET.md row)."""
    form = CELLS[cell]["form"]
    res = result(cell, corner)
    assert not res["missing_inner"], f"inner nodes {res['missing_inner']} not in {res['netlist']}"
    mv = res["memory_effect_mV"]
    if form == "plain":
        assert memory.memory_ok(mv), res["memory_spread_V"]
    elif form in ("sw1", "sw2"):
        bad = unmet.goal(f"memory effect <= 5 mV: {cell} {corner}", mv, memory.switched_memory_ok(mv))
        assert bad is None, bad
    else:
        pytest.fail(f"{cell}: no memory-effect limit for form {form!r}")


@pytest.mark.parametrize("corner", CORNERS)
def test_switched_beats_plain(kit, cell, corner):
    """Goals of a switched form at the same corner: NED and NSD strictly below its plain
    gate's; the dual switch also NED <= 0.2 %."""
    d = CELLS[cell]
    if d["form"] == "plain":
        return
    res, base = result(cell, corner), result(d["plain"], corner)
    bad = [unmet.goal(f"NED below the plain form: {cell} {corner}", res["ned"] * 100,
                      memory.below_plain(res["ned"], base["ned"])),
           unmet.goal(f"NSD below the plain form: {cell} {corner}", res["nsd"] * 100,
                      memory.below_plain(res["nsd"], base["nsd"]))]
    if d["form"] == "sw2":
        bad.append(unmet.goal(f"NED <= 0.2 %: {cell} {corner}", res["ned"] * 100, memory.sw2_ned_ok(res["ned"])))
    assert not any(bad), [b for b in bad if b]


@pytest.mark.parametrize("corner", CORNERS)
def test_ned_goal(kit, cell, corner):
    res = result(cell, corner)
    bad = unmet.goal(f"NED <= 1 %: {cell} {corner}", res["ned"] * 100, memory.ned_ok(res["ned"]))
    assert bad is None, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_goals(kit, cell, corner):
    res = result(cell, corner)
    y, yn = res["delay_Y_ps"], res["delay_YN_ps"]
    delays = [r["delay_ps"] for r in res["rows"]]
    bad = [unmet.goal(f"CLK->Y vs CLK->Y_N within 5 %: {cell} {corner}",
                      res["delay_balance_pct"], memory.within_pct(y, yn)),
           unmet.goal(f"delay spread over the 16 pairs <= 5 %: {cell} {corner}",
                      res["delay_spread_pct"], memory.spread_ok(delays))]
    assert not any(bad), [b for b in bad if b]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", wddl.NAMES)
def test_wddl(kit, gate, corner):
    """The kit's WDDL pair through the same bench: sound figures, beside ours in the report."""
    res = result(gate, corner)
    bench_sound(res)
    assert not res["settle_errors"], "\n".join(res["settle_errors"][:20])
    assert res["area_um2"] == pytest.approx(
        sum(w * h for w, h in (wddl.lef_size(p[1]) for p in wddl.GATES[gate]["parts"])))
    text = memory.REPORT.read_text()
    summary = text.split("## Summary")[1].split("\n## ")[0]
    assert f"| {gate} | wddl | {corner} |" in summary


def test_form_plots(kit, tmp_path):
    """A plot per plain gate puts its forms side by side (committed as reports/memory_<gate>.png)."""
    for g in [c for c in CELLS if CELLS[c]["form"] == "plain"]:
        forms = [g] + [c for c in CELLS if CELLS[c].get("plain") == g]
        results = [result(c, k) for c in forms for k in CORNERS]
        png = memory.plot_forms(g, results, tmp_path)
        assert png is not None and png.stat().st_size > 10000, f"no plot for {g}"
        assert (paths.REPORTS / f"memory_{g}.png").is_file(), f"reports/memory_{g}.png not committed"
        assert memory.plot_forms(g, results[:-1], tmp_path / "x") is None    # a form missing: no plot


def test_wddl_has_no_clk(kit):
    """The composed WDDL gates leave CLK unconnected (so their CLK energy is 0)."""
    for gate in wddl.NAMES:
        net = wddl.netlist(gate)
        assert spice.subckt_ports(net, gate) == wddl.PINS
        assert "clk" not in memory.netlist_nodes(net, gate)


def test_bench_can_fail(kit):
    """The bench's own checks fire: outputs swapped -> function errors; a phase far too
    short for the cell -> settle errors."""
    net = spice.cdl_netlist("qs_and2_sabl_1")
    swapped = paths.build("memory", "selftest") / "swapped.spice"
    text = net.read_text()
    # the nets Y and Y_N trade names everywhere: the pins stay, the function is inverted
    swapped.write_text(re.sub(r"\bY(_N)?\b", lambda m: "Y" if m.group(1) else "Y_N", text))
    assert swapped.read_text() != text
    d = paths.build("memory", "selftest")
    res = memory.measure("qs_and2_sabl_1", swapped, "typ", d / "swapped", half=function.HALF)
    assert res["function_errors"] and all(r["out"] != r["expected"] for r in res["rows"])
    res = memory.measure("qs_and2_sabl_1", net, "slow", d / "short", half=0.3e-9)
    assert res["settle_errors"]


# ---- just past each threshold: the same functions the checks above use ---------------------------

def test_ned_threshold():
    assert not memory.ned_ok(0.0101)
    assert memory.ned_ok(0.0099)


def test_memory_effect_threshold():
    assert not memory.memory_ok(49.9)
    assert memory.memory_ok(50.1)


def test_switched_thresholds():
    assert not memory.switched_memory_ok(5.1)
    assert memory.switched_memory_ok(4.9)
    assert not memory.sw2_ned_ok(0.00201)
    assert memory.sw2_ned_ok(0.00199)
    assert not memory.below_plain(0.0072, 0.0072)        # equal to plain fails
    assert not memory.below_plain(0.0073, 0.0072)
    assert memory.below_plain(0.0071, 0.0072)


def test_delay_thresholds():
    assert not memory.within_pct(100.0, 94.9)       # 5.1 %, second smaller
    assert not memory.within_pct(94.9, 100.0)       # 5.1 %, first smaller
    assert memory.within_pct(100.0, 95.1)           # 4.9 %
    assert memory.within_pct(95.1, 100.0)
    assert not memory.spread_ok([97.0, 100.0, 94.9, 99.0])
    assert memory.spread_ok([97.0, 100.0, 95.1, 99.0])
    assert memory.spread_pct([100.0, 94.9]) == pytest.approx(5.1)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_settle_threshold(vdd):
    for rail in (0.0, vdd):
        assert not memory.settled(rail + 0.021 * vdd, rail, vdd)    # 2.1 % above
        assert not memory.settled(rail - 0.021 * vdd, rail, vdd)    # 2.1 % below
        assert memory.settled(rail + 0.019 * vdd, rail, vdd)
        assert memory.settled(rail - 0.019 * vdd, rail, vdd)


def test_logic_threshold():
    assert memory.is_high(0.51 * 1.2, 1.2)
    assert not memory.is_high(0.49 * 1.2, 1.2)
