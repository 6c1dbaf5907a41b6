"""The switch-size sweep (reports/switch_sweep.md, made by `python3 -m qs.signoff.sweep` in
`make reports`): complete, stopped where the issue says, and the committed cells carry the
size its rule picks. The sweep itself (20 layouts through DRC, LVS, extraction and the
memory bench) is too long for CI; its row for the committed size is checked against the
memory bench's result for the committed cell, which CI re-measures (tests/test_memory.py)."""
import pytest

from qs import paths
from qs.cells import CELLS
from qs.signoff import memory, sweep
from qs.cells.slice import read_cdl

SWITCHED = sweep.switched_cells()


def rows(cell):
    table = sweep.read_report()
    assert cell in table, f"no sweep of {cell} in {sweep.REPORT}"
    return table[cell]


@pytest.mark.parametrize("switched", SWITCHED)
def test_sweep_complete(switched):
    rs = rows(switched)
    form = CELLS[switched]["form"]
    assert [(r["fingers"], r["finger_w"]) for r in rs] == sweep.SIZES[form]
    assert len(rs) >= (6 if form == "sw1" else 3)
    ws = [r["w_total"] for r in rs]
    assert ws == sorted(ws) and len(set(ws)) == len(ws), "widths rise from the smallest"
    assert rs[0]["finger_w"] == pytest.approx(sweep.MIN_FINGER_W)
    assert all(r["drc"] == {} and r["lvs"] for r in rs), "every variant is DRC clean and matches its CDL"


@pytest.mark.parametrize("switched", [c for c in SWITCHED if CELLS[c]["form"] == "sw1"])
def test_single_switch_sweep_reaches_a_stop(switched):
    """Swept up to a memory effect of 5 mV or an energy overhead above +50 %."""
    assert any(sweep.stopped(r) for r in rows(switched))


@pytest.mark.parametrize("switched", SWITCHED)
def test_committed_size_is_the_sweeps_pick(switched):
    rs = rows(switched)
    pick = sweep.picks(sweep.read_report())[switched]
    assert [r["marked"] for r in rs].count(True) == 1 and pick["marked"], "the report marks the pick"
    assert sweep.committed_size(switched) == (pick["fingers"], pytest.approx(pick["finger_w"]))
    head = (paths.CDL / f"{switched}.cdl").read_text().split(".SUBCKT")[0]
    assert "switch_sweep.md" in head and "SIZE_NOTE" not in head, "the CDL header says why"


@pytest.mark.parametrize("corner", memory.CORNERS)
@pytest.mark.parametrize("switched", SWITCHED)
def test_committed_row_agrees_with_memory_bench(kit, switched, corner):
    """The sweep's row for the committed size and the memory bench on the committed switched
    (the same drawing under another name) agree: memory effect within 0.05 mV + 2 %, NED
    within 0.005 % + 2 %, area to its printed 0.1 um2."""
    res = memory.load(switched, corner)
    assert res is not None, "run tests/test_memory.py first"
    row = next(r for r in rows(switched) if r["marked"])
    assert row[corner]["mem_mV"] == pytest.approx(res["memory_effect_mV"], rel=0.02, abs=0.05)
    assert row[corner]["ned"] == pytest.approx(res["ned"], rel=0.02, abs=5e-5)
    assert row["area_um2"] == pytest.approx(res["area_um2"], abs=0.05)     # printed to 0.1


def row(mt, ms, ot, os_, lvs=True):
    return dict(drc={}, lvs=lvs, typ=dict(mem_mV=mt, overhead=ot), slow=dict(mem_mV=ms, overhead=os_))


def test_stop_rule():
    """Just past each limit of the stop rule, on each corner."""
    assert sweep.stopped(row(4.9, 4.9, 0.1, 0.1))
    assert not sweep.stopped(row(5.1, 4.9, 0.1, 0.1))
    assert not sweep.stopped(row(4.9, 5.1, 0.1, 0.1))
    assert sweep.stopped(row(60, 60, 0.501, 0.1))
    assert sweep.stopped(row(60, 60, 0.1, 0.501))
    assert not sweep.stopped(row(60, 60, 0.499, 0.499))


def test_pick_rules():
    # dual switch: the cheapest size at or below 5 mV on both corners
    a, b, c = row(0.0, 4.9, 0.40, 0.43), row(0.0, 0.0, 0.41, 0.44), row(0.0, 5.1, 0.30, 0.30)
    assert sweep.best([a, b, c]) is a
    assert sweep.best([row(0.0, 0.0, 0.40, 0.43, lvs=False), b]) is b     # never a size failing LVS
    # single switch: the least memory effect below the dual switch's overhead on both corners
    budget = {"typ": 0.40, "slow": 0.43}
    s1, s2, s3 = row(100, 90, 0.10, 0.10), row(50, 40, 0.399, 0.429), row(20, 10, 0.401, 0.30)
    assert sweep.best([s1, s2, s3], budget) is s2                          # s3 is 0.1 % over at typ
    assert sweep.best([s1, s2, row(20, 10, 0.30, 0.431)], budget) is s2     # 0.1 % over at slow
    assert sweep.best([s1, row(50, 40, 0.40, 0.40)], budget) is s1          # equal is not below


# ---- rows of the sweep other than the committed size, re-measured by the independent bench ----
# One row per form, rebuilt from its generator description and extracted here; the
# independent bench (qs.signoff.refigure: one run per pair, its own code path) measures it,
# and the plain gate's energies come from that bench's stored results (tests/test_refigure.py).
REMEASURED = [("qs_and2_sw1_1", 1, sweep.MIN_FINGER_W), ("qs_xor2_sw2_1", 1, 0.75)]


def _refigure_plain(plain, corner):
    import json
    p = paths.BUILD / "refigure" / f"{plain}_{corner}.json"
    if not p.is_file():
        pytest.fail(f"{p} missing: run tests/test_refigure.py first")
    return json.loads(p.read_text())


@pytest.mark.parametrize("switched, fingers, w", REMEASURED)
def test_sweep_row_agrees_with_independent_bench(kit, switched, fingers, w):
    """Memory effect and NED within the independent bench's tolerances (2 % with its floors,
    plus half a printed unit); the energy ratio to the plain gate (1 + overhead) within 2 %."""
    from qs.signoff import pex
    from qs.signoff import refigure as rf
    row = next(r for r in rows(switched) if (r["fingers"], r["finger_w"]) == (fingers, w))
    name, gds, _, _ = sweep.build_variant(switched, fingers, w)
    net = pex.extract(gds, name, paths.build("sweep_check", name))
    results = {r["corner"]: r for r in rf.measure_many([(name, k, net) for k in memory.CORNERS])}
    bad = []
    for k in memory.CORNERS:
        ours = results[k]
        assert not ours["errors"], ours["errors"][:5]
        for key, printed, half in (("memory_effect_mV", row[k]["mem_mV"], 0.005),
                                   ("ned", row[k]["ned"], 0.0005 / 100)):
            ok, diff, tol = rf.agree(key, ours[key], dict(rf.figures(ours), **{key: printed}), half)
            if not ok:
                bad.append(f"{k} {key}: bench {ours[key]:.6g}, sweep {printed:.6g} (tolerance {tol:.3g})")
        plain = _refigure_plain(memory.desc(switched)["plain"], k)
        ovh = rf.overhead_pct(ours, plain)
        if not rf.overhead_agrees(ovh, row[k]["overhead"] * 100, 0.05):
            bad.append(f"{k} overhead: bench {ovh:+.2f} %, sweep {row[k]['overhead'] * 100:+.1f} %")
    assert not bad, "\n".join(bad)
