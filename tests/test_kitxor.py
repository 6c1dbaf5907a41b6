"""None of our cells may equal a kit standard cell on Activ, GatPoly and Metal1."""
import klayout.db as db
import pytest

from qs import paths
from qs.signoff import kitxor


def test_no_kit_cell_equal(kit, cell):
    gds = paths.BUILD / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: draw the layout of {cell} first")
    assert kitxor.equal_kit_cells(gds, cell) == []


def copy_kit_cell(kit_name, new_name, path, shift=(0, 0), drop_one_m1=False):
    """A GDS (under build/ only) holding a renamed, optionally moved kit cell."""
    src = db.Layout()
    src.read(str(paths.STDCELL_GDS))
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(new_name)
    c.copy_tree(src.cell(kit_name))
    c.flatten(True)
    c.transform(db.Trans(*shift))
    if drop_one_m1:
        m1 = c.shapes(ly.layer(8, 0))
        m1.erase(next(iter(m1.each())))
    ly.write(str(path))
    return path


def test_kitxor_can_fail(kit):
    if not paths.STDCELL_GDS.is_file():
        pytest.skip("nokit")
    d = paths.build("kitxor_selftest")
    as_drawn = copy_kit_cell("sg13g2_nand2_1", "qs_fake", d / "fake.gds")
    assert "sg13g2_nand2_1" in kitxor.equal_kit_cells(as_drawn, "qs_fake")
    moved = copy_kit_cell("sg13g2_inv_1", "qs_fake", d / "moved.gds", shift=(4800, -1230))
    assert "sg13g2_inv_1" in kitxor.equal_kit_cells(moved, "qs_fake")
    changed = copy_kit_cell("sg13g2_inv_1", "qs_fake", d / "changed.gds", drop_one_m1=True)
    assert "sg13g2_inv_1" not in kitxor.equal_kit_cells(changed, "qs_fake")
