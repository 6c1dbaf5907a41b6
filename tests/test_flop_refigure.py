"""Every figure reports/flop_energy.md and the README's flip-flop table state, re-measured by an
independent bench (qs.signoff.flop_refigure: PULSE sources, ngspice `meas`, own statistics,
area from the drawn boundaries) within 2 % (floors: the module docstring).

Needs the energy bench's stored results (build/flop_energy/results/pex): tests/test_flop_energy.py
runs first. The runs of this file start together (conftest Prefetch) and rewrite
reports/flop_refigure.md. Damaged copies of the stored results and of the printed tables
(a factor 2, rise and fall swapped, min given for max) must be caught; just-past cases of every
tolerance at the bottom.
"""
import copy
import math
import re

import pytest

from qs import paths
from qs.cells import FLOPS
from qs.signoff import flop_energy as fe
from qs.signoff import flop_refigure as fr
from qs.signoff import spice

CELL_FAMILY = "saff"

SPECS = fe.specs()
SELFTEST = ("qs_saffr_1", "typ", 500)


def stored(spec):
    r = fe.load(*spec)
    if r is None:
        pytest.fail(f"no stored energy-bench result for {spec} ({fe.store_dir()}): "
                    "run `python3 -m pytest -q tests/test_flop_energy.py` first")
    return r


def _swapped_outputs():
    """Our CDL with Q and Q_N traded inside the cell."""
    text = spice.cdl_netlist(SELFTEST[0]).read_text()
    out = paths.build("flop_refigure", "selftest") / "swapped.spice"
    out.write_text(re.sub(r"\bQ(_N)?\b", lambda m: "Q" if m.group(1) else "Q_N", text))
    return out


def _selftest(net):
    cell, corner, mhz = SELFTEST
    return fr.measure_run((cell, str(net), corner, mhz, str(paths.build("flop_refigure", "selftest", "run")),
                           ("toggle",)))


@pytest.fixture
def measured(kit, prefetch):
    """This bench's results, every (cell, corner, MHz) once, side by side; the report rewritten."""
    if prefetch.ex is None:
        for s in SPECS:
            stored(s)                                   # fail before an expensive run
        for c in FLOPS:
            if not spice.pex_netlist(c).is_file():
                pytest.fail(f"{spice.pex_netlist(c)} missing: run the extraction first (make pex)")
        jobs = {s: (fr.measure, (*s, "pex")) for s in SPECS}
        jobs["selftest"] = (_selftest, (_swapped_outputs(),))
        prefetch.start(jobs)
        results = [prefetch.get(s) for s in SPECS]
        fr.write_report(results, fr.check_all(results))
    return {s: prefetch.get(s) for s in SPECS} | {"selftest": prefetch.get("selftest")}


def _failed(rows):
    return "\n".join(f"{r['figure']}: this bench {r['ours']}, reference {r['ref']}, "
                     f"difference {r['diff']}, tolerance {r['tol']}" for r in fr.failures(rows))


# ---- the figures agree ----------------------------------------------------------------------------

@pytest.mark.parametrize("spec", SPECS, ids=["-".join(map(str, s)) for s in SPECS])
def test_agrees_with_energy_bench(measured, spec):
    ours, ref = measured[spec], stored(spec)
    # a wrong capture is the energy bench's goal (UNMET.md); here both benches must see the same
    # captures (last assert), and nothing else may go wrong
    other = [e for e in ours["errors"] if "after capturing" not in e]
    assert not other, "\n".join(other[:20])
    assert ours["netlist"] == ref["netlist"], "the benches measured different netlists"
    rows = fr.compare(ours, ref)
    want = set(fr.FIGURES) - ({"inner_spread_max_mV"} if fe.is_kit(spec[0]) else set())
    assert {r["figure"] for r in rows if r["ref"] is not None} == want
    assert not fr.failures(rows), f"{spec} vs build/flop_energy:\n" + _failed(rows)
    assert [(r["prev"], r["cur"], r["captured"]) for r in ours["rows"]] == \
        [(r["prev"], r["cur"], r["captured"]) for r in ref["rows"]]


@pytest.mark.parametrize("spec", SPECS, ids=["-".join(map(str, s)) for s in SPECS])
def test_report_agrees(measured, spec):
    """reports/flop_energy.md as printed (half a printed unit added): summary and patterns."""
    tables, _ = fr.documents()
    assert spec in tables, f"no {spec} row in {fe.REPORT}"
    fig, slack = tables[spec]
    rows = fr.compare(measured[spec], fig, slack)
    assert len(rows) == len(fr.FIGURES)
    assert not fr.failures(rows), f"{fe.REPORT} {spec}:\n" + _failed(rows)


@pytest.mark.parametrize("name", FLOPS + fe.KIT_NAMES)
def test_readme_agrees(measured, name):
    """The README's flip-flop table (typ, 100 MHz), as printed."""
    _, readme = fr.documents()
    assert readme.get(name), f"README has no measured row for {name}"
    fig, slack = readme[name]
    rows = fr.compare(measured[name, "typ", 100], fig, slack)
    assert len(rows) == 12          # every figure of the table, the energy shape included
    assert not fr.failures(rows), f"README {name}:\n" + _failed(rows)


def test_bench_can_fail(measured):
    """Q and Q_N traded inside the cell: this bench's capture check fires on every cycle."""
    run = measured["selftest"]
    assert all(r["captured"] == 1 - int(r["cur"][0]) for r in run["rows"])
    assert len([e for e in run["errors"] if "shows" in e]) == len(run["rows"])


# ---- damaged copies of the stored results are caught ---------------------------------------------

BASE = [k for k in fr.FIGURES if k not in fr.DERIVED]


def _caught(ours, damaged, figure):
    return figure in {r["figure"] for r in fr.failures(fr.compare(ours, damaged))}


@pytest.mark.parametrize("spec", SPECS, ids=["-".join(map(str, s)) for s in SPECS])
def test_factor_two_caught(measured, spec):
    """Each figure doubled, and halved, in a copy of the stored result. Exempt only a figure
    within twice its own tolerance (halving it moves it by no more than the benches agree
    to): ours' inner-node spread (under 2 mV, the floor) and balance figures near their
    floors; never an energy level, a delay or an area."""
    ours, ref = measured[spec], stored(spec)
    exempt = []
    for key in BASE:
        f = fr.figures(ref)
        if f.get(key) is None or f[key] != f[key]:       # not stated (nan: no clk->Q where a capture is wrong)
            continue
        if abs(f[key]) <= 2 * fr.tolerance(key, f):
            exempt.append(key)
            continue
        for factor in (2.0, 0.5):
            bad = copy.deepcopy(ref)
            if key.startswith("E_") and key[2:-3] in fe.PATTERNS:
                bad["patterns"][key[2:-3]]["E_fJ"] *= factor
            else:
                bad[key] *= factor
            assert _caught(ours, bad, key), f"{key} x{factor} not caught"
    assert set(exempt) <= {"inner_spread_max_mV", "ned", "nsd"}, exempt


@pytest.mark.parametrize("spec", SPECS, ids=["-".join(map(str, s)) for s in SPECS])
def test_swapped_edges_caught(measured, spec):
    """clk->Q rise given for fall and back. Where the two are within twice the tolerance (ours
    are balanced), both benches' rise is first moved by the same offset to 4 % above the
    reference's fall (the unswapped pair must still agree), so the swap is a real one."""
    ours, ref = copy.deepcopy(measured[spec]), copy.deepcopy(stored(spec))
    rise, fall = ref["delay_rise_ps"], ref["delay_fall_ps"]
    if rise != rise or fall != fall:        # no clk->Q stated (a wrong capture): neither bench has one
        assert all(r[k] != r[k] for r in (ours, ref) for k in ("delay_rise_ps", "delay_fall_ps"))
        return
    if abs(rise - fall) <= 2 * fr.tolerance("delay_rise_ps", fr.figures(ref)):
        offset = 1.04 * fall - rise
        for r in (ours, ref):
            r["delay_rise_ps"] += offset
        assert not fr.failures(fr.compare(ours, ref, keys=("delay_rise_ps", "delay_fall_ps")))
    bad = dict(ref, delay_rise_ps=ref["delay_fall_ps"], delay_fall_ps=ref["delay_rise_ps"])
    assert _caught(ours, bad, "delay_rise_ps") and _caught(ours, bad, "delay_fall_ps")


@pytest.mark.parametrize("spec", SPECS, ids=["-".join(map(str, s)) for s in SPECS])
def test_min_for_max_caught(measured, spec):
    """E min given as E max and E max as E min: the level check alone passes it where the range
    is within 2 % (ours), the shape check does not."""
    ours, ref = measured[spec], stored(spec)
    assert _caught(ours, dict(ref, E_max_fJ=ref["E_min_fJ"]), "E_max_above_mean_fJ")
    assert _caught(ours, dict(ref, E_min_fJ=ref["E_max_fJ"]), "E_min_below_mean_fJ")


def test_damaged_readme_caught(measured):
    """README rows with a doubled energy, swapped delays, min and max traded are refused."""
    r = measured["sg13g2_dfrbp_1", "typ", 100]
    good = (f"| sg13g2_dfrbp_1 | 13.92 x 3.78 | 52.6 | {fe.energy_cell(r)} | {r['Eclk_mean_fJ']:.2f} "
            f"| {r['E_random_total_fJ']:.2f} | {r['ned']:.4f} | {r['nsd']:.4f} "
            f"| {r['delay_rise_ps']:.0f} / {r['delay_fall_ps']:.0f} |")
    damaged = {
        "E_mean_fJ": good.replace(f"{r['E_mean_fJ']:.2f} [", f"{2 * r['E_mean_fJ']:.2f} ["),
        "delay_rise_ps": good.replace(f"{r['delay_rise_ps']:.0f} / {r['delay_fall_ps']:.0f}",
                                      f"{r['delay_fall_ps']:.0f} / {r['delay_rise_ps']:.0f}"),
        "E_max_above_mean_fJ": good.replace(f"..{r['E_max_fJ']:.2f}]", f"..{r['E_min_fJ']:.2f}]"),
    }
    for key, row in [(None, good)] + list(damaged.items()):
        text = "\n".join([fe.README_BEGIN, *fe.README_HEADER, row, fe.README_END])
        fig, slack = fr.readme_rows(text)["sg13g2_dfrbp_1"]
        bad = {x["figure"] for x in fr.failures(fr.compare(r, fig, slack))}
        assert (key in bad) if key else not bad, (key, bad)


# ---- just past every tolerance (no kit) -------------------------------------------------------------

REF = dict(E_mean_fJ=35.0, E_min_fJ=34.9, E_max_fJ=35.1, Eclk_mean_fJ=1.7, E_total_fJ=36.7,
           E_random_total_fJ=36.6, ned=0.2, nsd=0.1, delay_rise_ps=140.0, delay_fall_ps=139.0,
           inner_spread_max_mV=150.0, area_um2=61.7,
           patterns={p: dict(E_fJ=35.0) for p in fe.PATTERNS})


def _ok(key, value, ref=REF):
    ours = copy.deepcopy(ref)
    if key.startswith("E_") and key[2:-3] in fe.PATTERNS:
        ours["patterns"][key[2:-3]]["E_fJ"] = value
    else:
        ours[key] = value
    row = next(r for r in fr.compare(ours, ref) if r["figure"] == key)
    return row["ok"]


def _sides(key, x, limit, ref=REF):
    assert not _ok(key, x + 1.05 * limit, ref), (key, "above")
    assert not _ok(key, x - 1.05 * limit, ref), (key, "below")
    assert _ok(key, x + 0.95 * limit, ref) and _ok(key, x - 0.95 * limit, ref), key


@pytest.mark.parametrize("key", [k for k in BASE if k not in ("E_min_fJ", "E_max_fJ", "E_mean_fJ")])
def test_two_percent(key):
    """Where 2 % is above the floor: 2.1 % off fails above and below, 1.9 % passes."""
    x = fr.figures(REF)[key]
    assert fr.tolerance(key, fr.figures(REF)) == pytest.approx(0.02 * x)
    _sides(key, x, 0.02 * x)


def test_energy_level_two_percent():
    """E mean / min / max alone (the shape figures move with them: compared without them)."""
    for key in ("E_mean_fJ", "E_min_fJ", "E_max_fJ"):
        x = REF[key]
        for f, ok in ((1.021, False), (0.979, False), (1.019, True), (0.981, True)):
            row = next(r for r in fr.compare(dict(REF, **{key: x * f}), REF, keys=(key,)))
            assert row["ok"] is ok, (key, f)


def test_floors():
    """0.03 fJ on a small energy and on the energy shape (range 0.2 fJ: 2 % of it is less);
    2 x 0.03 fJ / E max on NED, 0.03 fJ / E mean on NSD; 2 mV on the inner spread."""
    floor = fr.rf.E_FLOOR_FJ
    _sides("Eclk_mean_fJ", 1.0, floor, dict(REF, Eclk_mean_fJ=1.0))
    for key, end in (("E_max_above_mean_fJ", "E_max_fJ"), ("E_min_below_mean_fJ", "E_min_fJ")):
        assert fr.tolerance(key, fr.figures(REF)) == floor
        for f, ok in ((1.05, False), (-1.05, False), (0.95, True), (-0.95, True)):
            ours = dict(REF, **{end: REF[end] + f * floor})
            assert next(r for r in fr.compare(ours, REF) if r["figure"] == key)["ok"] is ok, (key, f)
    ref = dict(REF, ned=0.001, nsd=0.0005)
    _sides("ned", 0.001, 2 * floor / REF["E_max_fJ"], ref)
    _sides("nsd", 0.0005, floor / REF["E_mean_fJ"], ref)
    _sides("inner_spread_max_mV", 0.5, fr.rf.MV_FLOOR, dict(REF, inner_spread_max_mV=0.5))


def test_missing_figures():
    """n/a meets only n/a (the kit's inner spread); a number never meets n/a."""
    kit = dict(REF, inner_spread_max_mV=None)
    assert _ok("inner_spread_max_mV", None, kit)
    assert not _ok("inner_spread_max_mV", 1.0, kit)
    assert not _ok("inner_spread_max_mV", None, REF)
    assert not _ok("delay_rise_ps", math.nan, REF)


def test_documents_parse():
    """The report's tables and the README row read back as the figures they print."""
    text = ("## Summary\n\n| cell | corner | MHz | E | E CLK | tot | rand | NED | NSD | d | inner | area "
            "| captures |\n|---|\n| qs_x | typ | 100 | 31.22 [31.12..31.30] | 1.74 | 32.96 | 32.96 "
            "| 0.0060 | 0.0026 | 138.1 / 138.2 | 0.7 | 61.7 | ok |\n| k | slow | 500 | 40.49 [21.62..60.20] "
            "| 1.54 | 42.03 | 42.04 | 0.6408 | 0.3398 | 340.2 / 335.2 | n/a | 52.6 | ok |\n\n"
            "## Goals\n\n| goal | met |\n\n## Energy per pattern from VDD, mean (fJ)\n\n"
            "| cell | corner | MHz | " + " | ".join(fe.PATTERNS) + " |\n|---|\n"
            "| qs_x | typ | 100 | 31.20 | 31.21 | 31.22 | 31.23 | 31.24 |\n")
    t = fr.report_tables(text)
    fig, slack = t["qs_x", "typ", 100]
    assert (fig["E_max_fJ"], fig["delay_fall_ps"], fig["E_toggle_fJ"], fig["area_um2"]) == (31.30, 138.2, 31.22, 61.7)
    assert fig["E_max_above_mean_fJ"] == pytest.approx(0.08) and slack["E_max_above_mean_fJ"] == pytest.approx(0.01)
    assert slack["ned"] == 0.00005 and slack["delay_rise_ps"] == 0.05
    assert t["k", "slow", 500][0]["inner_spread_max_mV"] is None
    readme = "\n".join([fe.README_BEGIN, *fe.README_HEADER,
                        "| c | 8.16 x 7.56 | 61.7 | 31.22 [31.12..31.30] | 1.74 | 32.96 | 0.0060 | 0.0026 "
                        "| 138 / 139 |", "| d | not measured |", fe.README_END])
    r = fr.readme_rows(readme)
    assert r["d"] is None
    fig, slack = r["c"]
    assert (fig["delay_rise_ps"], fig["delay_fall_ps"], fig["E_min_fJ"]) == (138, 139, 31.12)
    assert fig["E_random_total_fJ"] == 32.96
    assert slack["delay_rise_ps"] == 0.5 and slack["area_um2"] == 0.05
