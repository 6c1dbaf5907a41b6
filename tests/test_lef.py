"""LEF: regenerated from the GDS equals the committed file, agrees with the GDS,
and OpenROAD reads it with the kit's tech LEF."""
import os
import re
import subprocess

import klayout.db as db
import pytest

from qs import paths
from qs.cells import NAMES
from qs.views import lef

TECH_LEF = paths.STDCELL / "lef" / "sg13g2_tech.lef"


def need_gds(cell):
    gds = paths.BUILD / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: draw the layout of {cell} first")
    return gds


def test_lef_is_regenerated():
    for c in NAMES:
        need_gds(c)
    out = lef.write_lef(paths.build("lef") / lef.LEF_FILE.name)
    assert lef.LEF_FILE.is_file(), f"{lef.LEF_FILE} not committed"
    diff = lef.regenerated_differences(lef.LEF_FILE, out)
    assert not diff, f"{lef.LEF_FILE} differs from the GDS: run python3 -m qs.views.lef\n" + "\n".join(diff[:20])
    assert lef.SITE_FILE.read_text() == lef.site_lef()


def test_lef_matches_gds(cell):
    assert lef.check_lef(lef.LEF_FILE, need_gds(cell), cell) == []


def draw_frame(path, cell="qs_lef_selftest"):
    """A device-free cell in the slice frame: rails, CLK on Metal2, an L-shaped
    Metal3 pin, a text-only inner node."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    um = lambda *v: [int(round(x * 1000)) for x in v]

    def box(layer, dt, *xy):
        c.shapes(ly.layer(layer, dt)).insert(db.Box(*um(*xy)))

    def pin(layer, name, *xy):
        box(layer, 0, *xy)
        box(layer, 2, *xy)
        c.shapes(ly.layer(layer, 25)).insert(
            db.Text(name, db.Trans(*um((xy[0] + xy[2]) / 2, (xy[1] + xy[3]) / 2))))
    box(189, 0, 0, 0, 1.92, 7.56)
    pin(8, "VSS", 0, -0.22, 1.92, 0.22)
    pin(8, "VDD", 0, 7.34, 1.92, 7.78)
    pin(10, "CLK", 0.2, 1.0, 1.7, 1.2)
    pin(30, "Y", 0.3, 2.0, 0.5, 5.5)
    box(30, 2, 0.3, 5.3, 1.5, 5.5)
    box(30, 0, 0.3, 5.3, 1.5, 5.5)
    box(8, 0, 0.5, 6.0, 1.5, 6.2)
    c.shapes(ly.layer(8, 25)).insert(db.Text("n1", db.Trans(*um(1.0, 6.1))))
    ly.write(str(path))
    return cell


def test_check_lef_can_fail(tmp_path):
    gds = tmp_path / "selftest.gds"
    cell = draw_frame(gds)
    good = tmp_path / "good.lef"
    good.write_text(lef.HEADER + lef.macro(gds, cell) + "END LIBRARY\n")
    text = good.read_text()
    assert "PIN n1" not in text and "LAYER Metal1 ;\n      RECT 0.5 6 1.5 6.2" in text
    assert len(re.findall(r"^\s*RECT ", text, re.M)) == 6   # CLK VDD VSS, the L-shaped Y in two, one OBS
    assert lef.check_lef(good, gds, cell) == []

    moved = tmp_path / "moved.lef"   # CLK rectangle shifted off its shape
    moved.write_text(text.replace("RECT 0.2 1 1.7 1.2", "RECT 0.2 1.5 1.7 1.7"))
    assert any("CLK" in p for p in lef.check_lef(moved, gds, cell))

    dropped = tmp_path / "dropped.lef"
    dropped.write_text(re.sub(r"  PIN Y\n.*?  END Y\n", "", text, flags=re.S))
    assert any("Y missing" in p for p in lef.check_lef(dropped, gds, cell))

    wide = tmp_path / "wide.lef"
    wide.write_text(text.replace("SIZE 1.92", "SIZE 2.0"))
    assert len(lef.check_lef(wide, gds, cell)) == 2   # != boundary, not whole sites


def openroad_read(tmp_path, lef_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_lef {lef.SITE_FILE}\nread_lef {lef_path}\n"
                      "puts \"MASTERS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]\"\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


def test_openroad_reads_lef(kit, tmp_path):
    if not paths.tool("openroad"):
        if os.environ.get("CI", "").lower() == "true":
            pytest.fail("openroad missing in CI")
        pytest.skip("no openroad")
    gds = tmp_path / "selftest.gds"
    cell = draw_frame(gds)
    bad = tmp_path / "bad.lef"   # the check itself must be able to fail
    bad.write_text(lef.HEADER + lef.macro(gds, cell).replace("Metal2", "MetalX") + "END LIBRARY\n")
    rc, log = openroad_read(tmp_path, bad)
    assert re.search(r"\[(WARNING|ERROR)", log), log

    assert lef.LEF_FILE.is_file(), f"{lef.LEF_FILE} not committed"
    rc, log = openroad_read(tmp_path, lef.LEF_FILE)
    assert rc == 0 and not re.search(r"\[(WARNING|ERROR)", log), log
    assert f"MASTERS {len(NAMES)}" in log, log


# ---- just past the limits: one 5 nm grid step, each direction, each pin; a pin's layer ----
from qs.rules import RULES  # noqa: E402
from qs.signoff import damage  # noqa: E402

STEP = RULES["grid"]
DIRECTIONS = {"x_plus": (STEP, 0), "x_minus": (-STEP, 0), "y_plus": (0, STEP), "y_minus": (0, -STEP)}


@pytest.fixture(scope="module")
def fresh_lef():
    """The LEF regenerated from build/gds, once per module."""
    for c in NAMES:
        need_gds(c)
    return lef.write_lef(paths.build("lef") / lef.LEF_FILE.name)


def pin_rects(cell):
    """(pin, rect index) of every RECT of every pin of the cell in the committed LEF."""
    _, pins = lef.parse_lef(lef.LEF_FILE, cell)
    return [(p, i) for p in damage.lef_pins(cell) for i in range(len(pins[p]))]


@pytest.mark.parametrize("direction", list(DIRECTIONS))
def test_pin_rect_moved_one_grid_step_fails_both_lef_checks(cell, direction, fresh_lef):
    """Every RECT of every pin, moved by one grid step: check_lef and the regeneration check fail."""
    gds = need_gds(cell)
    dx, dy = DIRECTIONS[direction]
    missed = []
    for pin, i in pin_rects(cell):
        moved = damage.lef_rect_shifted(cell, pin, dx, dy, i)
        if not any(f"pin {pin} " in p for p in lef.check_lef(moved, gds, cell)):
            missed.append(f"check_lef: {pin} RECT {i}")
        if not lef.regenerated_differences(moved, fresh_lef):
            missed.append(f"regenerated: {pin} RECT {i}")
    assert not missed, f"{cell}: a one-grid-step move {direction} was missed: {missed}"


def test_pin_layer_changed_fails_both_lef_checks(cell, fresh_lef):
    """Every pin's LAYER one metal down (Metal3 -> Metal2, Metal2 -> Metal1, Metal1 -> Metal2)."""
    gds = need_gds(cell)
    missed = []
    for pin in damage.lef_pins(cell):
        changed, old, new = damage.lef_pin_layer_changed(cell, pin)
        problems = lef.check_lef(changed, gds, cell)
        if not any(f"pin {pin} {new} RECT" in p for p in problems) or \
                not any(f"pin {pin} {old} shape not in the LEF" in p for p in problems):
            missed.append(f"check_lef: {pin} {old}->{new}: {problems}")
        if not lef.regenerated_differences(changed, fresh_lef):
            missed.append(f"regenerated: {pin} {old}->{new}")
    assert not missed, f"{cell}: a changed pin layer was missed: {missed}"


def test_unmoved_copy_passes_both_lef_checks(cell, fresh_lef):
    """The damage helper with a zero move writes the committed file unchanged, and it passes."""
    for pin, i in pin_rects(cell):
        same = damage.lef_rect_shifted(cell, pin, 0, 0, i)
        assert same.read_text() == lef.LEF_FILE.read_text()
    assert lef.check_lef(same, need_gds(cell), cell) == []
    assert lef.regenerated_differences(same, fresh_lef) == []


def test_rect_moved_inside_its_own_pin_shape_fails(tmp_path):
    """The L-shaped Y of the self-test frame is two RECTs; the lower one moved up by a
    grid step stays inside the L (covered), but leaves a sliver of the pin shape out."""
    gds = tmp_path / "selftest.gds"
    cell = draw_frame(gds)
    good = tmp_path / "good.lef"
    good.write_text(lef.HEADER + lef.macro(gds, cell) + "END LIBRARY\n")
    text = good.read_text()
    assert "RECT 0.3 2 0.5 5.3 ;" in text
    up = tmp_path / "up.lef"
    up.write_text(text.replace("RECT 0.3 2 0.5 5.3 ;", f"RECT 0.3 {2 + STEP:g} 0.5 {5.3 + STEP:g} ;"))
    problems = lef.check_lef(up, gds, cell)
    assert len(problems) == 1 and "GDS pin Y Metal3 shape not in the LEF PORT" in problems[0], problems
