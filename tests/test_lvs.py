"""Step 3: the kit's LVS matches the layout against the hand-written CDL."""
import pytest

from qs import paths
from qs.signoff import lvs


def test_lvs_match(kit, cell):
    gds = paths.BUILD / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} missing: run `make gds` first"
    ok, text = lvs.run(gds, paths.CDL / f"{cell}.cdl", cell, paths.build("lvs", cell))
    assert ok, f"{cell}: layout does not match cdl/{cell}.cdl"
    assert lvs.device_mismatches(paths.build("lvs", cell)) == []


@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_lvs_catches_device_one_grid_step_narrower(kit, cell, edge):
    """One Activ edge under one gate moved in by one 5 nm grid step (qs.signoff.damage.
    device_narrowed): the copy is DRC clean, and LVS fails on that device's W alone."""
    from qs.rules import RULES
    from qs.signoff import damage, drc
    damaged, where = damage.device_narrowed(cell, edge)
    found = drc.run(damaged, cell, paths.build("damage", cell, f"drc_narrowed_{edge}"))
    assert not found, f"the narrowed copy is not DRC clean: {found}"
    run_dir = paths.build("damage", cell, f"lvs_narrowed_{edge}")
    ok, _ = lvs.run(damaged, paths.CDL / f"{cell}.cdl", cell, run_dir)
    assert not ok, f"{cell}: LVS matched with the device at {where} 5 nm narrower"
    bad = lvs.device_mismatches(run_dir)
    assert len(bad) == 1, bad
    (layout, schematic, diff), = bad
    assert set(diff) >= {"W"} and "L" not in diff, bad
    w_layout, w_cdl = diff["W"]
    assert abs(w_layout - (w_cdl - RULES["grid"])) < 1e-6, bad
