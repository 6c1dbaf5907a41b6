"""Energy bench of the flip-flops beside the kit's sg13g2_dfrbp_1 / sg13g2_sdfbbp_1
(qs.signoff.flop_energy) on the extracted netlists, typ and slow, 100 and 500 MHz.

Hard checks: every captured value right, every ordered input pair measured. Goals
(qs.unmet.goal: a miss needs its UNMET.md row with the measured figure): our NED <= 2 %
everywhere, our area <= 1.2 x the kit cell's, energy per cycle (VDD + CLK pin) <=
dfrbp_1's random-data energy, clk->Q rise and fall <= the kit cell's. The bench runs of the file start together
(conftest Prefetch); reports/flop_energy.md is rewritten from them. Just-past cases of
every threshold at the bottom.
"""
import itertools
import math
import re

import pytest

from qs import paths, unmet
from qs.cells import CELLS, FLOPS
from qs.rules import SITE, SLICE_H
from qs.signoff import flop_energy as fe
from qs.signoff import spice

CELL_FAMILY = "saff"

SPECS = fe.specs()
SELFTEST = ("qs_saffr_1", "typ", 500)


def _swapped_outputs():
    """Our CDL with Q and Q_N traded inside the cell: every capture shows the other value."""
    text = spice.cdl_netlist(SELFTEST[0]).read_text()
    out = paths.build("flop_energy", "selftest") / "swapped.spice"
    out.write_text(re.sub(r"\bQ(_N)?\b", lambda m: "Q" if m.group(1) else "Q_N", text))
    return out


def _selftest(net):
    cell, corner, mhz = SELFTEST
    return fe._run((cell, str(net), corner, fe.half_period(mhz),
                    str(paths.build("flop_energy", "selftest", "run")), ("toggle",)))


@pytest.fixture
def bench(kit, prefetch):
    """Every (cell, corner, MHz) measured once, side by side; the report rewritten."""
    if prefetch.ex is None:
        for c in FLOPS:
            if not spice.pex_netlist(c).is_file():
                pytest.fail(f"{spice.pex_netlist(c)} missing: run the extraction first (make pex)")
        for c in fe.KIT_NAMES:
            fe.kit_netlist(c)                # extracted here, one after the other
        jobs = {s: (fe.measure, (*s, "pex")) for s in SPECS}
        jobs["selftest"] = (_selftest, (_swapped_outputs(),))
        prefetch.start(jobs)
        results = [prefetch.get(s) for s in SPECS]
        fe.write_report(results)
    return {s: prefetch.get(s) for s in SPECS} | {"selftest": prefetch.get("selftest")}


@pytest.mark.parametrize("name,corner,mhz", SPECS)
def test_bench_sound(bench, name, corner, mhz):
    """Every cycle measured, every ordered pair of input states; every capture right (the
    kit's: hard; ours: a goal, a miss is a row of UNMET.md with the count of wrong cycles)."""
    r = bench[name, corner, mhz]
    seq, where = fe.sequence(name)
    assert len(r["rows"]) == len(where)
    vals = ["".join(v) for v in itertools.product("01", repeat=fe.state_bits(name))]
    pairs = sorted((x["prev"], x["cur"]) for x in r["rows"] if x["pattern"] == "pairs")
    assert pairs == [(p, c) for p in vals for c in vals]
    wrong = sum(x["captured"] != x["expected"] for x in r["rows"])
    if fe.is_kit(name):
        assert not r["errors"] and not wrong, "\n".join(r["errors"][:20])
    else:
        why = unmet.goal(f"flip-flop captures right in the energy bench: {name} {corner} {mhz} MHz",
                         wrong, not wrong, rel=0)
        assert not why, why + "\n" + "\n".join(r["errors"][:20])
        assert wrong or not r["errors"], "\n".join(r["errors"][:20])     # with every capture right, no error
    figs = [r[k] for k in ("E_mean_fJ", "E_min_fJ", "E_max_fJ", "ned", "nsd", "Eclk_mean_fJ",
                           "E_random_total_fJ") + (("delay_rise_ps", "delay_fall_ps") if not wrong else ())]
    assert all(math.isfinite(x) for x in figs), figs
    if not fe.is_kit(name):
        assert set(r["inner"]) == set(fe.INNER), f"inner nodes missing from {r['netlist']}"


def test_timed_flag(bench, cell):
    """A flip-flop gets timing views (qs.cells: timed) exactly when its extracted netlist
    captures right at every point of this bench; a miss is a row of UNMET.md (the count of
    points with a wrong capture)."""
    bad = sum(any(x["captured"] != x["expected"] for x in bench[cell, k, f]["rows"])
              for k in fe.CORNERS for f in fe.MHZ)
    why = unmet.goal(f"flip-flop captures right at every energy-bench point (needed for timing views): {cell}",
                     bad, not bad, rel=0)
    assert not why, why
    assert CELLS[cell].get("timed", True) == (not bad), f"{cell}: set timed={not bad} in qs/cells/__init__.py"


@pytest.mark.parametrize("mhz", fe.MHZ)
@pytest.mark.parametrize("corner", fe.CORNERS)
def test_ned(bench, cell, corner, mhz):
    """Our energy per cycle is data-independent: NED <= 2 % (a goal: a miss is a row of UNMET.md)."""
    r = bench[cell, corner, mhz]
    key, value, _, met = fe.goals(r, bench[fe.REFERENCE[cell], corner, mhz], bench[fe.ENERGY_REFERENCE, corner, mhz])[0]
    bad = unmet.goal(key, value, met)
    assert not bad, bad


def test_area(kit, cell):
    """At most 1.2 x the kit cell's area (a goal: a miss is a row of UNMET.md)."""
    goal = fe.area_goal(cell)
    assert goal is not None, f"{cell} has no layout description (qs/cells/{cell}.py)"
    bad = unmet.goal(goal[0], goal[1], goal[2], rel=1e-3)
    assert not bad, bad


@pytest.mark.parametrize("mhz", fe.MHZ)
@pytest.mark.parametrize("corner", fe.CORNERS)
def test_goals(bench, cell, corner, mhz):
    """Energy per cycle and clk->Q against the kit's: each a goal of UNMET.md."""
    r = bench[cell, corner, mhz]
    kit, ref = bench[fe.REFERENCE[cell], corner, mhz], bench[fe.ENERGY_REFERENCE, corner, mhz]
    bad = [unmet.goal(key, x, met) for key, x, _, met in fe.goals(r, kit, ref)[1:]]
    assert not any(bad), [b for b in bad if b]


def test_kit_ports(kit):
    """The extracted kit cells have the kit CDL's ports."""
    for c in fe.KIT_NAMES:
        assert sorted(spice.subckt_ports(fe.kit_netlist(c, extract=False), c)) == sorted(fe.kit_cdl_ports(c))


def test_report(bench):
    """reports/flop_energy.md holds every result and the goals."""
    text = fe.REPORT.read_text()
    for c, k, f in SPECS:
        assert f"| {c} | {k} | {f} |" in text
    assert text.count("| NO |") == sum(not m for c in FLOPS for k in fe.CORNERS for f in fe.MHZ
                                       for *_, m in fe.goals(bench[c, k, f], bench[fe.REFERENCE[c], k, f],
                                                              bench[fe.ENERGY_REFERENCE, k, f])) + \
        sum(not fe.area_goal(c)[2] for c in FLOPS)


def numbers(s):
    return [float(x) for x in re.findall(r"-?\d+\.\d+|-?\d+", s)]


def test_readme_table(bench):
    """The README's flip-flop table carries this run's figures (typ, 100 MHz)."""
    committed = fe.readme_section((paths.ROOT / "README.md").read_text())
    assert committed, f"README has no table between {fe.README_BEGIN} and {fe.README_END}"
    fresh = fe.readme_table([bench[s] for s in SPECS])
    assert committed.splitlines()[:2] == fresh.splitlines()[:2], "README flip-flop table header out of date"
    for a, b in zip(committed.splitlines()[2:], fresh.splitlines()[2:], strict=True):
        assert a.split("|")[1] == b.split("|")[1]
        assert numbers(a) == pytest.approx(numbers(b), rel=0.01, abs=1e-4), \
            f"README row out of date: python3 -m qs.signoff.flop_energy --readme\n{a}\n{b}"


def test_bench_can_fail(bench):
    """Q and Q_N traded inside the cell: every capture is reported wrong."""
    r = bench["selftest"]
    assert len(r["errors"]) >= len(r["rows"])
    assert all(x["captured"] == 1 - x["expected"] for x in r["rows"])


# ---- just past each threshold ------------------------------------------------------------------

def test_ned_threshold():
    assert not fe.ned_ok(0.0201)
    assert fe.ned_ok(0.0199)
    assert fe.ned_ok(0.02)


@pytest.mark.parametrize("kit_cell", fe.KIT_NAMES)
def test_area_threshold(kit, kit_cell):
    """At 1.2 x passes; one site (0.48 um x 7.56 um) or one manufacturing grid step of width
    (0.005 um) more fails; the actual limits in whole sites."""
    ka = fe.area(kit_cell)[2]
    limit = fe.AREA_RATIO_MAX * ka
    assert fe.area_ok(limit, ka)
    assert not fe.area_ok(limit + SITE * SLICE_H, ka)
    assert not fe.area_ok(limit + 0.005 * SLICE_H, ka)
    assert fe.area_ok(limit - 0.005 * SLICE_H, ka)
    sites = math.floor(limit / (SITE * SLICE_H) + 1e-9)
    assert fe.area_ok(sites * SITE * SLICE_H, ka)
    assert not fe.area_ok((sites + 1) * SITE * SLICE_H, ka)


def test_area_limits_in_sites():
    """sdfbbp_1's 1.2 x is exactly 21 sites (10.08 x 7.56 = 76.2048 um2 = 1.2 x 16.8 x 3.78):
    equal passes despite float rounding; dfrbp_1's is 17 sites."""
    assert fe.area_ok(21 * SITE * SLICE_H, 16.8 * 3.78)
    assert not fe.area_ok(22 * SITE * SLICE_H, 16.8 * 3.78)
    assert fe.area_ok(17 * SITE * SLICE_H, 13.92 * 3.78)
    assert not fe.area_ok(18 * SITE * SLICE_H, 13.92 * 3.78)


def test_energy_and_delay_thresholds():
    assert fe.energy_ok(52.39, 52.40) and fe.energy_ok(52.40, 52.40)
    assert not fe.energy_ok(52.41, 52.40)
    assert fe.delay_ok(218.9, 219.0) and fe.delay_ok(219.0, 219.0)
    assert not fe.delay_ok(219.1, 219.0)


def test_goal_keys_name_the_goal():
    """The UNMET.md keys of one cell and point are distinct and name cell, corner and MHz."""
    r = dict(cell="qs_saffr_1", corner="slow", mhz=500, ned=0.01, E_total_fJ=30.0,
             delay_rise_ps=200.0, delay_fall_ps=210.0)
    kit = dict(cell="sg13g2_dfrbp_1", delay_rise_ps=300.0, delay_fall_ps=190.0, E_random_total_fJ=29.0)
    g = fe.goals(r, kit, kit)
    assert len({k for k, *_ in g}) == len(g) == 4
    assert all(k.endswith("qs_saffr_1 slow 500 MHz") for k, *_ in g)
    assert [m for *_, m in g] == [True, False, True, False]
