"""Capacitance balance of complementary nodes on Magic's extraction; rewrites reports/balance.md.

Goal per pair (qs.unmet.goal): |Ca - Cb| <= max(2 % of the larger, 0.05 fF),
total = wiring + device terminals (convention in qs/signoff/balance.py).
"""
import re
from pathlib import Path

import pytest

from qs import paths, unmet
from qs.cells import CELLS
from qs.signoff import balance, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_balance(kit, cell):
    net = spice.pex_netlist(cell)
    if not net.is_file():
        pytest.fail(f"{net} missing: run the extraction first (make pex)")
    res = balance.measure(cell, net, paths.build("balance", "runs", cell))
    balance.store(res)
    balance.write_report()
    problems = []
    for p in res["pairs"]:
        why = unmet.goal(f"capacitance balance: {cell} {p['a']}/{p['b']}", p["mismatch"] * 100, p["ok"])
        if why:
            problems.append(f"{why} ({p['ca']:.3f} / {p['cb']:.3f} fF)")
    # a node the cell list names but the extraction does not: the layout lacks its label
    if res["missing"]:
        problems.append(f"{cell}: no net named {res['missing']} in {net}; "
                        f"label them in the layout (cell list: {CELLS[cell]['pairs']})")
    assert not problems, "\n".join(problems)


def test_compare_limits():
    """2 % of the larger total, or 0.05 fF for small nodes; just past fails, just inside passes."""
    a = 10.0                                        # 2 % = 0.2 fF, well above the 0.05 fF floor
    assert not balance.compare(a, a * 1.021)[1]     # partner 2.1 % above
    assert not balance.compare(a, a * 0.979)[1]     # partner 2.1 % below
    assert not balance.compare(a * 1.021, a)[1]     # either order
    assert balance.compare(a, a * 1.019)[1]         # 1.9 % above
    assert balance.compare(a, a * 0.981)[1]         # 1.9 % below
    assert balance.compare(a, a * 0.981)[0] == pytest.approx(0.019)
    assert balance.compare(a, a * 1.021)[0] == pytest.approx(0.021 / 1.021)
    s = 1.0                                         # 2 % = 0.02 fF: the 0.05 fF floor rules
    assert not balance.compare(s, s + 0.051)[1]
    assert not balance.compare(s, s - 0.051)[1]
    assert balance.compare(s, s + 0.049)[1]
    assert balance.compare(s, s - 0.049)[1]
    assert balance.compare(0.0, 0.0) == (0.0, True)


def test_pair_goal_reports_a_miss():
    """A missed pair with no UNMET row is a failure; with a true row it passes."""
    key = "capacitance balance: qs_x Z/ZN"
    table = "| # | figure | where | since |\n|---|---|---|---|\n"
    assert unmet.goal(key, 18.6, False, text=table)
    row = table + f"| 1 | {key} measured 18.6 % (layout) | tests/test_balance.py | 2026-12-16 |\n"
    assert unmet.goal(key, 18.6, False, text=row) is None
    assert unmet.goal(key, 1.5, True, text=row)      # met but listed: stale row


def test_numbers():
    n = balance.number
    assert n("0.05585f") == pytest.approx(0.05585e-15)
    assert n("500a") == pytest.approx(0.5e-15)
    assert n("0.25fF") == pytest.approx(0.25e-15)
    assert n("2.5e-16") == pytest.approx(0.25e-15)
    assert n("1.1u") == pytest.approx(1.1e-6)
    assert n("1meg") == pytest.approx(1e6) and n("1m") == pytest.approx(1e-3)
    assert n("0") == 0.0
    with pytest.raises(ValueError):
        n("f1")


def test_wiring_synthetic():
    """Every C on the node, coupling counted fully, a C from a node to itself left out."""
    net = balance.read_netlist(CASES / "balance_wiring.spice", "balance_wiring")
    assert balance.wiring(net, "P") == pytest.approx(1.05)
    assert balance.wiring(net, "PN") == pytest.approx(2.05)
    assert balance.wiring(net, "PN") - balance.wiring(net, "P") == pytest.approx(1.0)
    assert balance.wiring(net, "Q") == pytest.approx(1.4)
    assert "X" not in balance.nodes_of(net)


def test_missing_node_reported():
    """A named node absent from the netlist is listed (test_balance then fails plainly);
    the complete pair is still judged. No devices here, so no ngspice run."""
    res = balance.measure("balance_wiring", CASES / "balance_wiring.spice",
                          paths.build("balance", "cases", "wiring"), pairs=[("P", "PN"), ("Z", "ZN")])
    assert res["missing"] == ["Z", "ZN"]
    assert [(p["a"], p["b"]) for p in res["pairs"]] == [("P", "PN")]
    p = res["pairs"][0]
    assert (p["ca"], p["cb"]) == (pytest.approx(1.05), pytest.approx(2.05)) and not p["ok"]


def test_synthetic_pair_finds_added_cap(kit):
    """Mirror-image devices and wiring plus one 1 fF C on PN: the bench finds exactly 1 fF."""
    res = balance.measure("balance_pair", CASES / "balance_pair.spice",
                          paths.build("balance", "cases", "pair"), pairs=[("P", "PN")])
    assert not res["missing"]
    P, PN = res["nodes"]["P"], res["nodes"]["PN"]
    assert sorted(P["devices"]) == ["X0.d", "X2.d", "X3.g", "X4.g"]
    assert sorted(PN["devices"]) == ["X1.d", "X2.g", "X3.s", "X5.g"]
    assert PN["wiring"] - P["wiring"] == pytest.approx(1.0, abs=1e-9)
    # X2.d and X3.s are the same diffusion measured as drain and as source (PSP is symmetric)
    assert PN["terminals"] == pytest.approx(P["terminals"], abs=1e-3)
    assert PN["total"] - P["total"] == pytest.approx(1.0, abs=1e-3)
    # 0.225p / 225f and 0.5u / 500n are one geometry: X0.d and X1.d share one measurement
    # X0.d/X1.d, X2.g/X3.g, X4.g/X5.g share one measurement each; + X2.d, X3.s
    assert len(res["bench"]) == 5
    assert P["terminals"] > 2.0        # four terminals of 0.3 .. 1.2 fF each


def _toxo(model):
    """Oxide thickness the kit's PSP card gives the model (sg13g2_moslv_parm.lib, typical)."""
    text = (paths.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    m = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_{model}_toxo'", text)
    assert m, f"no toxo for {model} in the kit's parameter file"
    return float(m.group(1))


def test_terminal_bench_known_devices(kit):
    """Gate charge of a switching gate, W = 1 um, L = 0.13 um: of the order of Cox*W*L
    (Cox = eps_ox / toxo from the kit card). The swing includes the channel (somewhat
    less than Cox*W*L: poly depletion and inversion-layer depth) plus two overlaps, so
    it must lie within a factor 2 of Cox*W*L. A larger drain area gives a larger drain
    capacitance (Magic's geometry is used)."""
    w, l = 1e-6, 0.13e-6
    dev = {m: dict(model=f"sg13_{m}", params=dict(w="1u", l="0.13u")) for m in ("lv_nmos", "lv_pmos")}
    small = dict(model="sg13_lv_nmos", params={"w": "1u", "l": "0.13u", "ad": "0.15p", "pd": "1.1u",
                                               "as": "0.15p", "ps": "1.1u"})
    big = dict(small, params=dict(small["params"], ad="0.6p", pd="3.2u"))
    keys = [balance.key(dev[m], "g") for m in dev] + [balance.key(small, "d"), balance.key(big, "d")]
    c = balance.terminal_caps(keys, paths.build("balance", "cases", "known"))
    for m in dev:
        cox_wl = 3.9 * 8.854e-12 / _toxo(m) * w * l * 1e15      # fF
        ratio = c[balance.key(dev[m], "g")] / cox_wl
        assert 0.5 < ratio < 2.0, f"{m}: gate {c[balance.key(dev[m], 'g')]:.3f} fF vs Cox*W*L {cox_wl:.3f} fF"
    assert 0.1 < c[keys[2]] < c[keys[3]] < 3.0, (c[keys[2]], c[keys[3]])
