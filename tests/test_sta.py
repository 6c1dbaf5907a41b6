"""OpenSTA: our libraries read without a warning, and a flip-flop -> cell ->
flip-flop path is timed through each cell at each corner."""
import shutil

import pytest

from qs import paths
from qs.cells import CELLS
from qs.signoff import spice, sta
from qs.views import liberty


@pytest.fixture
def opensta():
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) missing")


def test_libs_read_cleanly(opensta):
    out = sta.read_libs()
    assert not sta.warnings(out), "\n".join(sta.warnings(out))


def test_warning_is_caught(opensta):
    """A library with an undefined table template must be reported."""
    bad = paths.build("sta", "damaged")
    for corner in spice.CORNERS:
        text = liberty.lib_path(corner).read_text()
        (bad / liberty.lib_path(corner).name).write_text(
            text.replace("cell_rise (delay_template)", "cell_rise (no_such_template)", 1))
    assert sta.warnings(sta.read_libs(bad))


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_path_through_cell(kit, opensta, cell, corner):
    c = CELLS[cell]
    rep = sta.time_path(cell, corner)
    assert not sta.warnings(rep), "\n".join(sta.warnings(rep))
    first, out = c["inputs"][0][0], c["outputs"][0]
    assert f"Startpoint: u_ff_{first} (rising edge-triggered flip-flop" in rep, rep
    assert f"Endpoint: u_cap_{out} (rising edge-triggered flip-flop" in rep, rep
    for pin in (first, out):
        assert f"{sta.DUT}/{pin} ({cell})" in rep, rep
    assert "slack (MET)" in rep, rep
