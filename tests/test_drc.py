"""Step 2: the kit's DRC (full deck, no density) finds nothing on the cell or its abutment array."""
import pytest

from qs import paths
from qs.signoff import drc


@pytest.mark.parametrize("variant", ["cell", "array"])
def test_drc_clean(kit, cell, variant):
    top = cell if variant == "cell" else f"{cell}_array"
    gds = paths.BUILD / "gds" / f"{top}.gds"
    assert gds.is_file(), f"{gds} missing: run `make gds` first"
    found = drc.run(gds, top, paths.build("drc", top))
    assert not found, f"{top}: DRC violations {found}"


def test_drc_mixed_array(kit):
    """Every cell beside every other, in each row orientation a placer uses."""
    from qs.views import gds as gdsview
    path = gdsview.mixed_array()
    found = drc.run(path, gdsview.MIXED, paths.build("drc", gdsview.MIXED))
    assert not found, f"{gdsview.MIXED}: DRC violations {found}"


# ---- the deck at a rule's limit: minimal layouts from the rule table (qs.signoff.damage.drc_case) ----
from qs.signoff import damage  # noqa: E402


def run_case(rule, steps):
    gds, top = damage.drc_case(rule, steps)
    return drc.run(gds, top, paths.build("drc_cases", top))


@pytest.mark.parametrize("rule", list(damage.DRC_CASES))
def test_rule_at_its_limit_reports_nothing(kit, rule):
    """Space exactly at M1_b / Gat_b, Activ exactly Act_a wide, along x and y: clean,
    no rule at all (so the failing case below fails on the limit, not on something else)."""
    found = run_case(rule, 0)
    assert found == {}, f"{rule} case at its limit: {found}"


@pytest.mark.parametrize("rule", list(damage.DRC_CASES))
def test_rule_one_grid_step_below_reported(kit, rule):
    """The same layout one 5 nm grid step below: the rule, once per orientation, and nothing else."""
    found = run_case(rule, -1)
    assert found == {rule: 2}, f"{rule} case one grid step below its limit: {found}"
