"""Every figure the memory report and the README state, re-measured by an independent bench
(qs.signoff.refigure: one run per pair, PULSE sources, ngspice `meas`, Gear) within 2 %.

Needs the memory bench's stored results (build/memory/*.json): tests/test_memory.py runs
first (conftest STEPS). This bench measures every gate and corner once per session, all
pairs in one pool of processes (the cores this process may use, at most 3), and rewrites
reports/refigure.md. "Within 2 %" per figure type: see the module docstring; the cases
just past every tolerance and the damaged copies of the stored results are at the bottom.
"""
import copy
import math
import re

import pytest

from qs import paths
from qs.cells import GATES as NAMES
from qs.signoff import memory, spice, wddl
from qs.signoff import refigure as rf

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

CORNERS = rf.CORNERS
SPECS = [(g, k) for g in NAMES + wddl.NAMES for k in CORNERS]
_MEASURED = {}


def stored(gate, corner):
    """The memory bench's stored result; a clear failure without one."""
    r = memory.load(gate, corner)
    if r is None:
        pytest.fail(f"no stored memory-bench result for {gate} {corner} "
                    f"({memory.store_dir()}/{gate}_{corner}.json, bench {memory.BENCH}): "
                    "run `python3 -m pytest -q tests/test_memory.py` first")
    return r


def measured(gate, corner):
    """This bench's result; every gate and corner measured on first use, once per session."""
    if not _MEASURED:
        for g, k in SPECS:
            stored(g, k)                     # fail before an expensive run
        for g in NAMES:
            if not spice.pex_netlist(g).is_file():
                pytest.fail(f"{spice.pex_netlist(g)} missing: run the extraction first (make pex)")
        results = rf.measure_many(SPECS)
        for r in results:
            rf.save(r)
            _MEASURED[r["gate"], r["corner"]] = r
        rf.write_report(results, rf.check_all(results), rf.check_pairs(results))
    return _MEASURED[gate, corner]


def _failed(rows):
    return "\n".join(f"{r['figure']}: this bench {r['ours']}, reference {r['ref']}, "
                     f"difference {r['diff']}, tolerance {r['tol']}" for r in rf.failures(rows))


def _sound(res):
    d = rf.describe(res["gate"])
    assert len(res["rows"]) == 4 ** len(d["inputs"])
    assert not res["errors"], "\n".join(res["errors"][:20])
    assert all(r["out"] == r["expected"] for r in res["rows"])
    assert all(math.isfinite(r[k]) for r in res["rows"] for k in ("E_fJ", "Eclk_fJ", "delay_ps"))


def _agrees(gate, corner):
    ours, ref = measured(gate, corner), stored(gate, corner)
    _sound(ours)
    assert ref["netlist"] == ours["netlist"], "the benches measured different netlists"
    rows = rf.compare(ours, ref)
    assert {r["figure"] for r in rows} == set(rf.FIGURES)
    assert not rf.failures(rows), f"{gate} {corner} vs build/memory:\n" + _failed(rows)
    problems, _ = rf.compare_rows(ours, ref)
    assert not problems, "\n".join(problems[:20])


# ---- the figures agree -------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_agrees_with_memory_bench(kit, cell, corner):
    _agrees(cell, corner)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", wddl.NAMES)
def test_wddl_agrees_with_memory_bench(kit, gate, corner):
    _agrees(gate, corner)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", NAMES + wddl.NAMES)
def test_memory_report_agrees(kit, gate, corner):
    """The summary row of reports/memory_effect.md, as printed (half a printed unit added)."""
    summary, _ = rf.documents()
    assert (gate, corner) in summary, f"no {gate} {corner} row in {memory.REPORT}"
    fig, slack = summary[gate, corner]
    rows = rf.compare(measured(gate, corner), fig, slack)
    assert len(rows) == len(rf.FIGURES)
    assert not rf.failures(rows), f"{memory.REPORT} {gate} {corner}:\n" + _failed(rows)


SWITCHED = [c for c in NAMES if memory.desc(c).get("plain")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", SWITCHED)
def test_overhead_agrees(kit, gate, corner):
    """The printed energy overhead of a switched form over its plain gate, from this
    bench's energies of both: the ratio (1 + overhead) within 2 % (half a printed unit
    added), so a doubled or halved overhead, or one against the other corner, fails."""
    summary, _ = rf.documents()
    fig, slack = summary[gate, corner]
    assert fig["overhead_pct"] is not None, f"no overhead printed for {gate} {corner}"
    ours = rf.overhead_pct(measured(gate, corner), measured(memory.desc(gate)["plain"], corner))
    assert rf.overhead_agrees(ours, fig["overhead_pct"], slack["overhead_pct"]), (ours, fig["overhead_pct"])


def test_overhead_tolerance():
    """Just past the ratio's 2 % on each side, and a factor of 2 either way."""
    ref = 40.0                                   # printed +40 %: ratio 1.40
    assert rf.overhead_agrees(ref + 0.0199 * 140, ref)
    assert not rf.overhead_agrees(ref + 0.0201 * 140, ref)
    assert rf.overhead_agrees(ref - 0.0199 * 140, ref)
    assert not rf.overhead_agrees(ref - 0.0201 * 140, ref)
    assert not rf.overhead_agrees(30.0, 15.0, 0.05) and not rf.overhead_agrees(7.5, 15.0, 0.05)


def test_readme_agrees(kit, cell):
    """The README's cell table (typ), as printed."""
    _, readme = rf.documents()
    assert readme.get(cell), f"README has no measured row for {cell}"
    fig, slack = readme[cell]
    rows = rf.compare(measured(cell, "typ"), fig, slack)
    assert len(rows) == 11          # every figure of the table, min/max shape included
    assert not rf.failures(rows), f"README {cell}:\n" + _failed(rows)


# ---- damaged copies of the stored results are caught ---------------------------------------------------

BASE = [k for k in rf.FIGURES if k not in rf.DERIVED]


def _caught(ours, damaged, figure):
    bad = {r["figure"] for r in rf.failures(rf.compare(ours, damaged))}
    return figure in bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", NAMES + wddl.NAMES)
def test_factor_two_caught(kit, gate, corner):
    """Each figure doubled, and halved, in a copy of the stored result. Exempt only: a
    figure within twice its own tolerance (halving it moves it by no more than what the
    benches agree to): the balance figures of a well-balanced gate (NED, NSD, delay
    balance and spread near their floors), a memory effect a switch removes (0 mV), and
    WDDL's zero CLK energy and absent memory effect; the test names them."""
    ours, ref = measured(gate, corner), stored(gate, corner)
    exempt = []
    for key in BASE:
        if ref[key] is None or abs(ref[key]) <= 2 * rf.tolerance(key, rf.figures(ref)):
            exempt.append(key)
            continue
        for factor in (2.0, 0.5):
            bad = copy.deepcopy(ref)
            bad[key] *= factor
            assert _caught(ours, bad, key), f"{key} x{factor} not caught"
    # exempt only what a well-balanced gate drives towards zero: its balance figures, and the
    # memory effect where a switch removes it (WDDL: none, and no CLK pin); never an energy
    # or a delay
    balance = {"ned", "nsd", "delay_balance_pct", "delay_spread_pct"}
    removed = {"memory_effect_mV"} if memory.desc(gate)["form"] in ("sw1", "sw2", "wddl") else set()
    allowed = balance | removed | ({"Eclk_mean_fJ"} if gate in wddl.GATES else set())
    assert set(exempt) <= allowed, exempt


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", NAMES + wddl.NAMES)
def test_swapped_outputs_caught(kit, gate, corner):
    """CLK->Y given for CLK->Y_N and back. Where the two differ by less than twice the
    tolerance, both benches' CLK->Y is first moved by the same offset to 4 % above the
    reference's CLK->Y_N (the unswapped pair must still agree), so the swap is a real one."""
    ours, ref = copy.deepcopy(measured(gate, corner)), copy.deepcopy(stored(gate, corner))
    y, yn = ref["delay_Y_ps"], ref["delay_YN_ps"]
    if abs(y - yn) <= 2 * rf.tolerance("delay_Y_ps", ref):
        offset = 1.04 * yn - y
        for r in (ours, ref):
            r["delay_Y_ps"] += offset
        assert not rf.failures(rf.compare(ours, ref, keys=("delay_Y_ps", "delay_YN_ps")))
    bad = copy.deepcopy(ref)
    bad["delay_Y_ps"], bad["delay_YN_ps"] = ref["delay_YN_ps"], ref["delay_Y_ps"]
    assert _caught(ours, bad, "delay_Y_ps") and _caught(ours, bad, "delay_YN_ps")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", NAMES + wddl.NAMES)
def test_falling_edge_caught(kit, gate, corner):
    """The precharge delay (CLK falling to the output falling, which this bench measures
    per pair too) given for the evaluation delay, on either output. Exempt only where
    the two are within twice the tolerance of each other: wddl_xor2, whose rails fall
    through the same kit gates they rose through (rise 323.1 ps, fall 324.0 ps at typ)."""
    ours, ref = measured(gate, corner), stored(gate, corner)
    for key, pre in (("delay_Y_ps", "precharge_Y_ps"), ("delay_YN_ps", "precharge_YN_ps")):
        assert math.isfinite(ours[pre])
        if abs(ours[pre] - ref[key]) <= 2 * rf.tolerance(key, ref):
            assert gate == "wddl_xor2", (key, ours[pre], ref[key])
            continue
        assert _caught(ours, dict(ref, **{key: ours[pre]}), key), (key, ours[pre], ref[key])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", NAMES + wddl.NAMES)
def test_min_for_max_caught(kit, gate, corner):
    """E min reported as E max, and E max as E min (within 2 % of each other on every gate
    here, so only the shape check can see it)."""
    ours, ref = measured(gate, corner), stored(gate, corner)
    bad = dict(ref, E_max_fJ=ref["E_min_fJ"])
    assert _caught(ours, bad, "E_max_above_mean_fJ")
    bad = dict(ref, E_min_fJ=ref["E_max_fJ"])
    assert _caught(ours, bad, "E_min_below_mean_fJ")


def test_stale_readme_caught(kit):
    """The README row the project carried before this check (old and2 extraction)."""
    row = ("| qs_and2_sabl_1 | plain | 6.72 x 7.56 | 50.8 | 45.1 [43.6..46.1] | 1.07 | 0.0525 "
           "| 0.0215 | 189 | 520 / 449 |")
    from qs import report
    text = "\n".join([report.BEGIN, *report.HEADER, row, report.END])
    fig, slack = rf.readme_table(text)["qs_and2_sabl_1"]
    bad = {r["figure"] for r in rf.failures(rf.compare(measured("qs_and2_sabl_1", "typ"), fig, slack))}
    assert {"E_mean_fJ", "ned", "nsd", "Eclk_mean_fJ", "delay_Y_ps"} <= bad


def test_bench_can_fail(kit):
    """Y and Y_N traded inside the netlist: the bench's function check fires and the
    per-pair comparison sees the other output rise."""
    net = spice.cdl_netlist("qs_and2_sabl_1")
    swapped = paths.build("refigure", "selftest") / "swapped.spice"
    text = net.read_text()
    swapped.write_text(re.sub(r"\bY(_N)?\b", lambda m: "Y" if m.group(1) else "Y_N", text))
    row = rf.measure_pair(("qs_and2_sabl_1", str(swapped), "typ", (1, 1), (0, 1), (),
                           str(paths.build("refigure", "selftest", "run"))))
    assert row["errors"] and row["out"] == "Y" and row["expected"] == "Y_N"


# ---- just past every tolerance (no kit) ----------------------------------------------------------------

REF = dict(E_mean_fJ=40.0, E_min_fJ=39.8, E_max_fJ=40.4, Eclk_mean_fJ=3.0, ned=0.1, nsd=0.05,
           memory_effect_mV=150.0, delay_Y_ps=450.0, delay_YN_ps=440.0,
           delay_balance_pct=40.0, delay_spread_pct=30.0)


def _ok(key, value, ref=REF):
    return rf.agree(key, value, rf.figures(ref))[0]


def _sides(key, x, limit, ref=REF):
    """Just past `limit` on each side fails, just inside passes."""
    assert not _ok(key, x + 1.05 * limit, ref), (key, "above")
    assert not _ok(key, x - 1.05 * limit, ref), (key, "below")
    assert _ok(key, x + 0.95 * limit, ref) and _ok(key, x - 0.95 * limit, ref), key


@pytest.mark.parametrize("key", ["E_mean_fJ", "E_min_fJ", "E_max_fJ", "Eclk_mean_fJ", "ned", "nsd",
                                 "memory_effect_mV", "delay_Y_ps", "delay_YN_ps",
                                 "delay_balance_pct", "delay_spread_pct"])
def test_two_percent(key):
    """Where 2 % of the figure is above its floor: 2.1 % off fails above and below, 1.9 % passes."""
    x = REF[key]
    assert rf.tolerance(key, rf.figures(REF)) == pytest.approx(0.02 * x)
    assert not _ok(key, x * 1.021) and not _ok(key, x * 0.979)
    assert _ok(key, x * 1.019) and _ok(key, x * 0.981)


def test_energy_floor():
    """0.03 fJ where 2 % is less (a small CLK energy, WDDL's zero)."""
    for x in (0.0, 1.0):
        ref = dict(REF, Eclk_mean_fJ=x)
        _sides("Eclk_mean_fJ", x, rf.E_FLOOR_FJ, ref)


def test_shape_floor_and_two_percent():
    """E max - E mean and E mean - E min: 2 % of the min..max range, at least 0.03 fJ."""
    f = rf.figures(REF)                                   # range 0.6 fJ: the floor rules
    for key in ("E_max_above_mean_fJ", "E_min_below_mean_fJ"):
        _sides(key, f[key], rf.E_FLOOR_FJ)
    wide = dict(REF, E_min_fJ=35.0, E_max_fJ=45.0)        # range 10 fJ: 2 % = 0.2 fJ
    fw = rf.figures(wide)
    for key in ("E_max_above_mean_fJ", "E_min_below_mean_fJ"):
        _sides(key, fw[key], 0.2, wide)


def test_ned_nsd_floor():
    """NED: 2 x 0.03 fJ / E max; NSD: 0.03 fJ / E mean, where 2 % of them is less."""
    ref = dict(REF, ned=0.002, nsd=0.0005)
    _sides("ned", 0.002, 2 * rf.E_FLOOR_FJ / REF["E_max_fJ"], ref)
    _sides("nsd", 0.0005, rf.E_FLOOR_FJ / REF["E_mean_fJ"], ref)


def test_memory_effect_floor():
    """2 mV where 2 % is less; n/a meets only n/a."""
    ref = dict(REF, memory_effect_mV=60.0)
    _sides("memory_effect_mV", 60.0, 2.0, ref)
    assert rf.agree("memory_effect_mV", None, dict(REF, memory_effect_mV=None))[0]
    assert not rf.agree("memory_effect_mV", 60.0, dict(REF, memory_effect_mV=None))[0]
    assert not rf.agree("memory_effect_mV", None, REF)[0]


def test_delay_percent_floor():
    """Balance and spread: 100 x 2 x 1 ps / the larger delay, in percentage points."""
    ref = dict(REF, delay_balance_pct=1.0, delay_spread_pct=2.5)
    floor = 100 * 2 * rf.D_FLOOR_PS / 450.0
    _sides("delay_balance_pct", 1.0, floor, ref)
    _sides("delay_spread_pct", 2.5, floor, ref)


def test_printed_slack():
    """A printed figure gets half its last digit on top of the tolerance."""
    ref = dict(REF, ned=0.002, nsd=0.0005)
    tol = 2 * rf.E_FLOOR_FJ / REF["E_max_fJ"] + 0.00005
    f = rf.figures(ref)
    assert rf.agree("ned", 0.002 + 0.99 * tol, f, 0.00005)[0]
    assert not rf.agree("ned", 0.002 + 1.01 * tol, f, 0.00005)[0]


def test_documents_parse():
    """The report's summary row and the README row read back as the figures they print."""
    text = ("## Summary\n\n| gate | form | corner | memory effect (mV) | NED | NSD | E |  E CLK | overhead "
            "| Y | Y_N | bal | spread | area | settled |\n|---|\n"
            "| g | plain | typ | 193 | 0.0072 | 0.0024 | 42.15 [42.02..42.33] | 3.50 | - | 453.2 | 447.3 "
            "| 1.3 | 2.5 | 50.8 | yes (0.00) |\n| w | wddl | slow | n/a | 0.0689 | 0.0181 "
            "| 18.65 [17.76..19.07] | 0.00 | - | 307.0 | 256.5 | 16.4 | 23.2 | 18.1 | yes (0.00) |\n"
            "| s | sw2 | typ | 0 | 0.0014 | 0.0006 | 58.23 [58.10..58.31] | 4.97 | +41.6 | 511.3 | 511.4 "
            "| 0.0 | 3.1 | 72.6 | yes (0.00) |\n\n## g typ\n")
    s = rf.report_summary(text)
    fig, slack = s["g", "typ"]
    assert fig["E_max_fJ"] == 42.33 and fig["delay_YN_ps"] == 447.3 and fig["memory_effect_mV"] == 193
    assert fig["overhead_pct"] is None and fig["delay_balance_pct"] == 1.3 and fig["delay_spread_pct"] == 2.5
    assert s["s", "typ"][0]["overhead_pct"] == 41.6 and s["s", "typ"][1]["overhead_pct"] == 0.05
    assert fig["E_max_above_mean_fJ"] == pytest.approx(0.18)
    assert slack["E_mean_fJ"] == 0.005 and slack["ned"] == 0.00005 and slack["memory_effect_mV"] == 0.5
    assert slack["E_max_above_mean_fJ"] == pytest.approx(0.01)
    assert s["w", "slow"][0]["memory_effect_mV"] is None
    from qs import report
    readme = "\n".join([report.BEGIN, *report.HEADER,
                        "| c | plain | 6.72 x 7.56 | 50.8 | 42.1 [42.0..42.3] | 3.50 | 0.0072 | 0.0024 "
                        "| 193 | 453 / 447 |", "| d | plain | not measured (no typ result) |", report.END])
    r = rf.readme_table(readme)
    assert r["d"] is None
    fig, slack = r["c"]
    assert (fig["delay_Y_ps"], fig["delay_YN_ps"], fig["E_min_fJ"]) == (453, 447, 42.0)
    assert slack["delay_Y_ps"] == 0.5 and slack["E_min_fJ"] == 0.05
