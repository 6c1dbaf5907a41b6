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


# ---- the mission's planted faults: each caught by LVS and by the memory-effect bench ------------

def _memory_of(cell, damaged, name):
    from qs.signoff import memory
    net = pex.extract(damaged, cell, paths.build("damage", cell, f"pex_{name}"))
    return memory.measure(cell, net, "typ", paths.build("damage", cell, f"memory_{name}"))


@pytest.mark.parametrize("switched, sides", [("qs_and2_sw1_1", "AB"), ("qs_xor2_sw2_1", "A")])
def test_switch_deleted_caught(kit, switched, sides):
    """The equalising PMOS deleted (both halves of the single switch; one of the dual
    switch's two) in a layout copy: LVS fails, and the memory effect of the copy's
    extraction is above 5 mV and above the intact cell's."""
    from qs.signoff import memory
    gds(switched)
    damaged = damage.switch_deleted(switched, sides)
    assert not lvs_matches(switched, damaged, f"switch_{sides}_deleted"), "LVS missed the deleted switch"
    res = _memory_of(switched, damaged, f"switch_{sides}")
    assert not res["function_errors"], res["function_errors"][:5]
    intact = memory.load(switched, "typ")
    assert intact is not None, "run tests/test_memory.py first (the intact cell's figure)"
    mv = res["memory_effect_mV"]
    assert not memory.switched_memory_ok(mv), f"memory effect {mv:.2f} mV: the bench missed the deleted switch"
    assert mv > intact["memory_effect_mV"] + memory.SWITCHED_MEMORY_MAX_MV, (mv, intact["memory_effect_mV"])


@pytest.mark.parametrize("switched", ["qs_and2_sw1_1", "qs_and2_sw2_1"])
def test_rails_swapped_caught_by_memory_bench(kit, switched):
    """A and A_N swapped on a switched AND/NAND: LVS fails, and the memory-effect bench
    fails because the wrong output rises."""
    gds(switched)
    damaged = damage.rails_swapped(switched)
    assert not lvs_matches(switched, damaged, "A_A_N_swapped"), "LVS missed A and A_N swapped"
    res = _memory_of(switched, damaged, "A_A_N_swapped")
    assert res["function_errors"], "the memory bench missed A and A_N swapped"
    assert any(r["out"] != r["expected"] for r in res["rows"])
