"""Step 1: the GDS is built from source, byte for byte the same twice, and is a slice cell."""
import hashlib

import klayout.db as db
import pytest

from qs import paths
from qs.cells import CELLS, pins
from qs.rules import LAYERS, SITE, SLICE_H, TRACK
from qs.views import gds as gdsview


def md5(p):
    return hashlib.md5(p.read_bytes()).hexdigest()




def test_two_builds_identical(cell, tmp_path):
    a, _ = gdsview.build(cell)
    first = md5(a)
    b, _ = gdsview.build(cell)
    assert md5(b) == first, "two builds of the same source differ"


def shapes(layout, cell, name):
    c = layout.cell(cell)
    return list(c.shapes(layout.layer(*LAYERS[name])).each())


def texts(layout, cell, name):
    return {s.text.string: s for s in shapes(layout, cell, name) if s.is_text()}


def test_slice_frame(cell):
    ly = db.Layout()
    ly.read(str(paths.BUILD / "gds" / f"{cell}.gds"))
    dbu = ly.dbu
    box = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["prBoundary.drawing"]))).bbox()
    w, h = box.width() * dbu, box.height() * dbu
    assert h == pytest.approx(SLICE_H), "the slice is 7.56 um high"
    assert (w / SITE) == pytest.approx(round(w / SITE)), "width is a whole number of sites"
    # supplies on Metal1 at the two edges
    m1 = texts(ly, cell, "Metal1.text")
    assert m1["VSS"].text.y * dbu == pytest.approx(0, abs=TRACK / 2)
    assert m1["VDD"].text.y * dbu == pytest.approx(SLICE_H, abs=TRACK / 2)
    # clock spines: vertical Metal2 pins labelled CLK on the first and last site columns
    clk = sorted((s.box for s in shapes(ly, cell, "Metal2.pin")), key=lambda b: b.left)
    assert len(clk) == 2 and all(b.height() > 4 * b.width() for b in clk)
    assert [b.center().x * dbu for b in clk] == pytest.approx([SITE / 2, w - SITE / 2])
    assert set(texts(ly, cell, "Metal2.text")) == {"CLK"}
    # dual-rail data (and RESET_B, SE) on Metal3, centred on the track grid
    m3 = texts(ly, cell, "Metal3.text")
    assert set(m3) == set(pins(cell)) - {"CLK", "VDD", "VSS"}
    for name, t in m3.items():
        k = (t.text.y * dbu - TRACK / 2) / TRACK
        assert k == pytest.approx(round(k), abs=1e-6), f"{name} is off the track grid"
    # every internal node is labelled, so it keeps its name
    assert set(CELLS[cell]["nodes"]) <= set(m1)
    # own taps: P+ Activ strip at VSS and N+ in NWell at VDD
    act = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["Activ.drawing"])))
    psd = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["pSD.drawing"])))
    nw = db.Region(ly.cell(cell).shapes(ly.layer(*LAYERS["NWell.drawing"])))
    edge = lambda y: db.Region(db.Box(0, int((y - 0.01) / dbu), box.right, int((y + 0.01) / dbu)))
    assert not (act & psd & edge(0)).is_empty(), "no ptap at VSS"
    assert not ((act - psd) & nw & edge(SLICE_H)).is_empty(), "no ntap at VDD"


def test_halves_mirror(cell):
    """True and false halves are mirror images on every device layer."""
    from qs.signoff import symmetry
    assert symmetry.asymmetric(paths.BUILD / "gds" / f"{cell}.gds", cell) == {}


def test_mirror_check_can_fail(tmp_path):
    """One contact moved by a grid step in a copy breaks the symmetry."""
    from qs.cells import NAMES
    from qs.signoff import symmetry
    cell = NAMES[0]
    ly = db.Layout()
    ly.read(str(paths.BUILD / "gds" / f"{cell}.gds"))
    cont = ly.cell(cell).shapes(ly.layer(*LAYERS["Cont.drawing"]))
    s = next(iter(cont.each()))
    s.box = s.box.moved(5, 0)
    ly.write(str(tmp_path / "moved.gds"))
    assert set(symmetry.asymmetric(tmp_path / "moved.gds", cell)) == {"Cont.drawing"}
