"""Step 2: the kit's DRC (full deck, no density) finds nothing on the cell or its abutment array.

Every DRC run of this file starts on first use, side by side (conftest.Prefetch)."""
import pytest

from qs import paths
from qs.cells import NAMES
from qs.signoff import damage, drc


def runs(prefetch):
    """Every layout of this file (built here, checked in the pool)."""
    jobs = {}
    for cell in NAMES:
        for top in (cell, f"{cell}_array"):
            gds = paths.BUILD / "gds" / f"{top}.gds"
            assert gds.is_file(), f"{gds} missing: run `make gds` first"
            jobs[top] = (drc.run, (gds, top, paths.build("drc", top)))
    from qs.views import gds as gdsview
    jobs[gdsview.MIXED] = (drc.run, (gdsview.mixed_array(), gdsview.MIXED, paths.build("drc", gdsview.MIXED)))
    for rule in damage.DRC_CASES:
        for steps in (0, -1):
            gds, top = damage.drc_case(rule, steps)
            jobs[(rule, steps)] = (drc.run, (gds, top, paths.build("drc_cases", top)))
    return prefetch.start(jobs)


@pytest.mark.parametrize("variant", ["cell", "array"])
def test_drc_clean(kit, prefetch, cell, variant):
    top = cell if variant == "cell" else f"{cell}_array"
    found = runs(prefetch).get(top)
    assert not found, f"{top}: DRC violations {found}"


def test_drc_mixed_array(kit, prefetch):
    """Every cell beside every other, in each row orientation a placer uses."""
    from qs.views import gds as gdsview
    found = runs(prefetch).get(gdsview.MIXED)
    assert not found, f"{gdsview.MIXED}: DRC violations {found}"


# ---- the deck at a rule's limit: minimal layouts from the rule table (qs.signoff.damage.drc_case) ----


@pytest.mark.parametrize("rule", list(damage.DRC_CASES))
def test_rule_at_its_limit_reports_nothing(kit, prefetch, rule):
    """Space exactly at M1_b / Gat_b, Activ exactly Act_a wide, along x and y: clean,
    no rule at all (so the failing case below fails on the limit, not on something else)."""
    found = runs(prefetch).get((rule, 0))
    assert found == {}, f"{rule} case at its limit: {found}"


@pytest.mark.parametrize("rule", list(damage.DRC_CASES))
def test_rule_one_grid_step_below_reported(kit, prefetch, rule):
    """The same layout one 5 nm grid step below: the rule, once per orientation, and nothing else."""
    found = runs(prefetch).get((rule, -1))
    assert found == {rule: 2}, f"{rule} case one grid step below its limit: {found}"
