"""Memory effect, energy and delay over all (previous, current) pairs; rewrites the report."""
import math

import pytest

from qs import paths
from qs.cells import CELLS
from qs.signoff import memory, spice


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_memory(kit, cell, corner):
    net = spice.pex_netlist(cell)
    if not net.is_file():
        pytest.fail(f"{net} missing: run the extraction first (make pex)")
    res = memory.measure(cell, net, corner, paths.build("memory", "runs", cell, corner))
    n = len(res["rows"])
    assert n == 4 ** len(CELLS[cell]["inputs"])
    figs = [res["ned"], res["nsd"], res["memory_effect_mV"]] + [
        r[k] for r in res["rows"] for k in r if k not in ("prev", "cur", "out")]
    assert all(math.isfinite(x) for x in figs), res["rows"]
    assert all(r["out"] for r in res["rows"]), "an evaluation without a rising output"
    if CELLS[cell]["form"] == "plain":
        # the unprotected form must show the effect the switched forms remove
        assert res["memory_effect_mV"] >= 50, res["memory_spread_V"]
    before = memory.REPORT.stat().st_mtime_ns if memory.REPORT.exists() else -1
    path = memory.write_report(res)
    assert path.stat().st_mtime_ns > before
    assert f"## {cell} {corner}" in path.read_text()
