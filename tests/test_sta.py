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
    assert sta.slack_met(rep), rep


# ---- the slack verdict (sta.slack_met) just past and at its limit ----
REPORT = """Startpoint: u_ff_A (rising edge-triggered flip-flop clocked by clk)
Endpoint: u_cap_Y (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
-------------------------------------------------------------------------------
                                 9.8655   data required time
                                -0.4647   data arrival time
-------------------------------------------------------------------------------
{slack:>41}   slack ({word})
"""


def report(slack, word):
    return REPORT.format(slack=slack, word=word)


@pytest.mark.parametrize("slack, word, met", [
    ("-0.0010", "VIOLATED", False),   # 1 ps short: fails
    ("0.0000", "MET", True),          # exactly on time: passes (OpenSTA: slack >= 0 is MET)
    ("0.0010", "MET", True),          # 1 ps to spare: passes
    ("0.0000", "VIOLATED", False),    # short by less than the printed digits: fails
    ("-0.0010", "MET", False),        # the number decides: a MET beside a negative slack fails
    ("0.0010", "VIOLATED", False),    # and the word must agree
], ids=["minus_1ps_fails", "zero_passes", "plus_1ps_passes", "zero_violated_fails",
        "negative_number_fails_despite_MET", "VIOLATED_fails_despite_positive_number"])
def test_slack_verdict_on_report_text(slack, word, met):
    assert sta.slack_met(report(slack, word)) is met


def test_slack_verdict_takes_the_worst_path():
    assert not sta.slack_met(report("0.0010", "MET") + report("-0.0010", "VIOLATED"))


def test_slack_verdict_without_a_slack_raises():
    with pytest.raises(ValueError):
        sta.slack_met(REPORT.split("----")[0])


@pytest.mark.parametrize("delta, met", [(-0.001, False), (0.001, True)],
                         ids=["slack_minus_1ps_fails", "slack_plus_1ps_passes"])
def test_real_path_one_ps_either_side(kit, opensta, cell, delta, met):
    """The real path of each cell at typ, the clock period set so that the slack is
    -0.001 / +0.001 ns: OpenSTA prints that slack and the verdict follows it."""
    (_, s, _), = sta.slacks(sta.time_path(cell, "typ"))
    rep = sta.time_path(cell, "typ", period=sta.PERIOD - s + delta)
    (_, got, _), = sta.slacks(rep)
    assert abs(got - delta) <= 0.0001, rep     # the printed slack is rounded to 0.1 ps
    assert sta.slack_met(rep) is met, rep
