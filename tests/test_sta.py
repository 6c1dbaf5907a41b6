"""OpenSTA: our libraries read without a warning, a flip-flop -> cell -> flip-flop path
is timed through each gate at each corner, and a block of our cells alone (our
flip-flop -> two gates -> our flip-flop) has its setup and hold checks at the capturing
flip-flop against the CLK fall, met, with only the CLK pins in the clock network."""
import shutil

import pytest

from qs import paths
from qs.cells import CELLS, GATES
from qs.signoff import damage, spice, sta
from qs.views import liberty

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files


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


# ---- the block: our flip-flop -> two SABL gates -> our flip-flop, one CLK ----
def worst(report):
    """The smallest slack of a report_checks report."""
    return min(v for _, v, _ in sta.slacks(report))


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_block_setup_and_hold_at_the_capture(opensta, corner):
    """Setup and hold at the capturing flip-flop's D and D_N against the CLK fall, met.
    Setup: the worst path starts at the launching flip-flop (CLK rise) and runs through
    every gate. Hold: the worst path is the last gate's precharge (its outputs fall after
    the CLK fall the capture happens at)."""
    parts = sta.time_block(corner)
    text = "".join(parts.values())
    assert not sta.warnings(text), "\n".join(sta.warnings(text))
    data = {f"{sta.CAPTURE}/{p}" for p in CELLS[sta.FLOP]["inputs"][0]}
    last = f"u_g{len(sta.BLOCK_GATES)}"
    for part, check, start, edges, data_edge in (
            ("max", "setup", sta.LAUNCH, [("CLK", "rise"), ("CLK", "fall")], "rise"),
            ("min", "hold", last, [("CLK", "fall"), ("CLK", "fall")], "fall")):
        found = sta.checked_paths(parts[part])
        assert {p["pin"] for p in found} == data, parts[part]
        for p in found:
            assert p["type"] == part and p["check"] == check, p["text"]
            assert p["end"] == sta.CAPTURE and p["end_kind"] == "falling edge-triggered flip-flop clocked by CLK"
            assert p["edges"] == edges and p["data_edge"] == data_edge, p["text"]
            assert p["start"] == start, p["text"]
            assert sta.slack_met(p["text"]), p["text"]
        if part == "max":
            for p in found:
                assert all(f"u_g{k}/" in p["text"] for k in range(1, len(sta.BLOCK_GATES) + 1)), p["text"]


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_block_clock_network_is_clk_pins_only(opensta, corner):
    """OpenSTA's clock network holds every instance's CLK pin and nothing else: no gate
    output, no flip-flop data pin or Q."""
    assert sta.clock_network(sta.time_block(corner)) == sta.clock_pins()


def test_combinational_clock_arcs_caught(opensta):
    """With the gates' CLK -> Y arcs combinational again the clock reaches every gate output
    and the capturing flip-flop's data pins: the clock-network test fails."""
    bad = paths.build("sta", "damaged_clock_arcs")
    src = liberty.lib_path("typ")
    damaged = damage.liberty_clock_arcs_combinational(src, GATES, "sta").read_text()
    assert damaged.count("timing_type : combinational;") > src.read_text().count("timing_type : combinational;")
    (bad / src.name).write_text(damaged)
    pins = sta.clock_network(sta.time_block("typ", lib_dir=bad))
    assert pins != sta.clock_pins()
    assert {"u_g1/Y", "u_g1/Y_N", f"{sta.CAPTURE}/D", f"{sta.CAPTURE}/D_N"} <= set(pins), pins


@pytest.mark.parametrize("delta, met", [(-0.001, False), (0.001, True)],
                         ids=["setup_minus_1ps_fails", "setup_plus_1ps_passes"])
def test_block_setup_one_ps_either_side(opensta, delta, met):
    """The period set so that the worst setup slack is -1 / +1 ps. The capture is at the CLK
    fall, half a period after the launch: the period changes by twice the slack."""
    s = worst(sta.time_block("typ")["max"])
    rep = sta.time_block("typ", period=sta.PERIOD - 2 * (s - delta))["max"]
    assert abs(worst(rep) - delta) <= 0.0001, rep
    assert sta.slack_met(rep) is met, rep


@pytest.mark.parametrize("delta, met", [(-0.001, False), (0.001, True)],
                         ids=["hold_minus_1ps_fails", "hold_plus_1ps_passes"])
def test_block_hold_one_ps_either_side(opensta, delta, met):
    """A hold uncertainty set so that the worst hold slack is -1 / +1 ps."""
    h = worst(sta.time_block("typ")["min"])
    rep = sta.time_block("typ", hold_uncertainty=h - delta)["min"]
    assert abs(worst(rep) - delta) <= 0.0001, rep
    assert sta.slack_met(rep) is met, rep
