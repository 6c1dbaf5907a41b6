"""Magic extraction of every cell: netlist made, caps kept, devices and ports right."""
import re

import klayout.db as db
import pytest

from qs import paths
from qs.cells import pins
from qs.signoff import pex, spice


def cdl_devices(cell):
    return [ln for ln in (paths.CDL / f"{cell}.cdl").read_text().splitlines()
            if re.match(r"[Mm]\S+\s", ln)]


def test_pex(kit, cell):
    gds = pex.gds_path(cell)
    if not gds.is_file():
        pytest.fail(f"{gds} missing: draw the layout of {cell} first")
    out = pex.extract(gds, cell)
    assert out == spice.pex_netlist(cell) and out.is_file()
    lines = out.read_text().splitlines()

    caps = [ln.split() for ln in lines if re.match(r"[Cc]\S*\s", ln)]
    assert any(float(re.sub(r"[a-zA-Z]+$", "", c[3])) > 0 for c in caps if len(c) >= 4), \
        f"{cell}: no parasitic capacitance in {out}"

    devs = [ln.split() for ln in lines if re.match(r"[Xx]\S*\s", ln)]
    models = {d[5] for d in devs}
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos"}, f"{cell}: unexpected devices {models}"
    # a substrate or well not tied to its rail extracts as a separate net (sub)
    wrong_bulk = [d[0] for d in devs if d[4] != ("VSS" if d[5] == "sg13_lv_nmos" else "VDD")]
    assert not wrong_bulk, f"{cell}: bulk not on its rail for {wrong_bulk}"
    assert len(devs) == len(cdl_devices(cell)), \
        f"{cell}: {len(devs)} extracted devices, CDL has {len(cdl_devices(cell))}"

    assert spice.subckt_ports(out, cell) == pins(cell), \
        f"{cell}: extracted ports {spice.subckt_ports(out, cell)} != pins {pins(cell)}"


def test_pex_repeats_exactly(kit, cell):
    """Two extractions of the same GDS are the same bytes (benches repeat exactly)."""
    a = pex.extract(pex.gds_path(cell), cell, paths.build("pex_repeat", "a")).read_bytes()
    b = pex.extract(pex.gds_path(cell), cell, paths.build("pex_repeat", "b")).read_bytes()
    assert a == b


def test_canonical_caps_orders_and_renumbers():
    text = ".subckt x A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 B A 1f\nC1 A VSS 2f\n.ends\n"
    swapped = ".subckt x A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 VSS A 2f\nC1 A B 1f\n.ends\n"
    assert pex.canonical_caps(text) == pex.canonical_caps(swapped)
    assert "C0 A B 1f\nC1 A VSS 2f" in pex.canonical_caps(swapped)


def test_pex_kit_inverter_simulates(kit):
    """The flow itself: the kit's inverter (copied under build/ at test time)
    extracts to kit-model devices that ngspice runs, and it inverts."""
    src = db.Layout()
    src.read(str(paths.STDCELL_GDS))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell("sg13g2_inv_1").copy_tree(src.cell("sg13g2_inv_1"))
    d = paths.build("pex_selftest")
    ly.write(str(d / "inv.gds"))
    net = pex.extract(d / "inv.gds", "sg13g2_inv_1", d)
    assert sorted(spice.subckt_ports(net, "sg13g2_inv_1")) == ["A", "VDD", "VSS", "Y"]
    x = spice.instance("X1", "sg13g2_inv_1", net, dict(A="a", Y="y", VDD="vdd", VSS="0"))
    deck = spice.header("typ") + f""".include {net}
VDD vdd 0 {{vdd}}
VA a 0 PULSE(0 {{vdd}} 0.1n 20p 20p 0.5n 1n)
{x}
CL y 0 2f
.tran 1p 1n
.meas tran yhi find v(y) at=0.05n
.meas tran ylo find v(y) at=0.4n
.end
"""
    _, m = spice.run(deck, d / "sim")
    assert m["yhi"] > 1.1 and m["ylo"] < 0.1, m
