"""Step 3: the kit's LVS matches the layout against the hand-written CDL.

Every run of this file starts on first use, side by side (conftest.Prefetch)."""
import pytest

from qs import paths
from qs.cells import NAMES
from qs.signoff import damage, drc, lvs

EDGES = ["top", "bottom"]


def match(cell):
    gds = paths.BUILD / "gds" / f"{cell}.gds"
    ok, _ = lvs.run(gds, paths.CDL / f"{cell}.cdl", cell, paths.build("lvs", cell))
    return ok, lvs.device_mismatches(paths.build("lvs", cell))


def narrowed(cell, edge):
    """(where, DRC of the copy, LVS verdict, device mismatches) of a device_narrowed copy."""
    damaged, where = damage.device_narrowed(cell, edge)
    found = drc.run(damaged, cell, paths.build("damage", cell, f"drc_narrowed_{edge}"))
    run_dir = paths.build("damage", cell, f"lvs_narrowed_{edge}")
    ok, _ = lvs.run(damaged, paths.CDL / f"{cell}.cdl", cell, run_dir)
    return where, found, ok, lvs.device_mismatches(run_dir)


def runs(prefetch):
    for cell in NAMES:
        gds = paths.BUILD / "gds" / f"{cell}.gds"
        assert gds.is_file(), f"{gds} missing: run `make gds` first"
    jobs = {cell: (match, (cell,)) for cell in NAMES}
    jobs.update({(cell, e): (narrowed, (cell, e)) for cell in NAMES for e in EDGES})
    return prefetch.start(jobs)


def test_lvs_match(kit, prefetch, cell):
    ok, mismatches = runs(prefetch).get(cell)
    assert ok, f"{cell}: layout does not match cdl/{cell}.cdl"
    assert mismatches == []


@pytest.mark.parametrize("edge", EDGES)
def test_lvs_catches_device_one_grid_step_narrower(kit, prefetch, cell, edge):
    """One Activ edge under one gate moved in by one 5 nm grid step (qs.signoff.damage.
    device_narrowed): the copy is DRC clean, and LVS fails on that device's W alone."""
    from qs.rules import RULES
    where, found, ok, bad = runs(prefetch).get((cell, edge))
    assert not found, f"the narrowed copy is not DRC clean: {found}"
    assert not ok, f"{cell}: LVS matched with the device at {where} 5 nm narrower"
    assert len(bad) == 1, bad
    (layout, schematic, diff), = bad
    assert set(diff) >= {"W"} and "L" not in diff, bad
    w_layout, w_cdl = diff["W"]
    assert abs(w_layout - (w_cdl - RULES["grid"])) < 1e-6, bad
