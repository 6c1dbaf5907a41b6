"""Step 3: the kit's LVS matches the layout against the hand-written CDL."""
from qs import paths
from qs.signoff import lvs


def test_lvs_match(kit, cell):
    gds = paths.BUILD / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} missing: run `make gds` first"
    ok, text = lvs.run(gds, paths.CDL / f"{cell}.cdl", cell, paths.build("lvs", cell))
    assert ok, f"{cell}: layout does not match cdl/{cell}.cdl"
