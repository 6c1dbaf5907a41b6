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
