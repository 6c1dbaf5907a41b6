"""Extracted netlist against the Verilog model, cycle by cycle, at both corners."""
import pytest

from qs import paths
from qs.signoff import function, spice


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_function(kit, cell, corner):
    net = spice.pex_netlist(cell)
    if not net.is_file():
        pytest.fail(f"{net} missing: run the extraction first (make pex)")
    bad = function.check_function(cell, net, corner, paths.build("function", cell, corner))
    assert not bad, f"{len(bad)} mismatches:\n" + "\n".join(bad)
