"""One arc of the committed typical library re-simulated by an independent bench
on the extracted netlist."""
import pytest

from qs.signoff import arc, spice


def test_arc(kit, cell):
    if not spice.pex_netlist(cell).is_file():
        pytest.fail(f"{spice.pex_netlist(cell)} missing (run the pex step first)")
    r = arc.check(cell, "pex")
    assert r["ok"], (f"{cell} CLK rise at {r['slew']} ns / {r['load']} pF: "
                     f"simulated {r['sim']:.4f} ns, library {r['table']:.4f} ns")


def test_tolerance():
    """5 % of the table value, or 2 ps where that is larger (sim, table)."""
    assert arc.within(1.049, 1.0) and arc.within(0.0119, 0.01)
    assert not arc.within(1.051, 1.0) and not arc.within(0.0121, 0.01)
