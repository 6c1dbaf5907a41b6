"""Step 12: damaged copies; each must be caught by the check named for it.

A damage that passes its check means the check cannot fail, and fails CI.
"""
import pytest

from qs import paths
from qs.signoff import damage, drc, lvs, pex
from qs.signoff.function import check_function
from qs.views import lef, liberty


def gds(cell):
    p = paths.BUILD / "gds" / f"{cell}.gds"
    assert p.is_file(), f"{p} missing: run `make gds` first"
    return p


def lvs_matches(cell, damaged, name):
    ok, _ = lvs.run(damaged, paths.CDL / f"{cell}.cdl", cell, paths.build("damage", cell, f"lvs_{name}"))
    return ok


def test_spacing_cut_caught_by_drc(kit, cell):
    gds(cell)
    found = drc.run(damage.spacing_cut(cell), cell, paths.build("damage", cell, "drc"))
    assert "M1.b" in found, f"DRC missed a Metal1 spacing below M1.b: {found}"


def test_contact_removed_caught_by_lvs(kit, cell):
    gds(cell)
    assert not lvs_matches(cell, damage.contact_removed(cell), "contact_removed")


@pytest.mark.parametrize("name", ["rails_swapped", "node_cut"])
def test_damage_caught_by_lvs_and_function(kit, cell, name):
    gds(cell)
    damaged = getattr(damage, name)(cell)
    assert not lvs_matches(cell, damaged, name), f"LVS missed {name}"
    net = pex.extract(damaged, cell, paths.build("damage", cell, f"pex_{name}"))
    bad = check_function(cell, net, "typ", paths.build("damage", cell, f"fn_{name}"))
    assert bad, f"the function test missed {name}"


def test_lef_pin_moved_caught(cell):
    moved = damage.lef_pin_moved(cell)
    assert lef.check_lef(moved, gds(cell), cell), "LEF check missed a pin moved off its shape"


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_liberty_delay_halved_caught(corner, cell):
    lib = paths.LIB / f"quiet_slice_{corner}.lib"
    diffs = liberty.compare(lib, damage.liberty_delay_halved(lib, cell))
    assert len(diffs) == 1 and "cell_rise" in diffs[0] and f"cell({cell})" in diffs[0], \
        f"Liberty check missed a halved delay of {cell}: {diffs}"
