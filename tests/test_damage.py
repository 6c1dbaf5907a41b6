"""Step 12: damaged copies; each must be caught by the check named for it.

A damage that passes its check means the check cannot fail, and fails CI.
"""
import pytest

from qs import paths
from qs.cells import CELLS, NAMES, TIMED
from qs.signoff import damage, drc, flop_function, lvs, memory, pex
from qs.signoff.function import check_function
from qs.views import lef, liberty


def gds(cell):
    p = paths.BUILD / "gds" / f"{cell}.gds"
    assert p.is_file(), f"{p} missing: run `make gds` first"
    return p


def lvs_matches(cell, damaged, name):
    ok, _ = lvs.run(damaged, paths.CDL / f"{cell}.cdl", cell, paths.build("damage", cell, f"lvs_{name}"))
    return ok


def _memory_of(cell, damaged, name):
    from qs.signoff import memory
    net = pex.extract(damaged, cell, paths.build("damage", cell, f"pex_{name}"))
    return memory.measure(cell, net, "typ", paths.build("damage", cell, f"memory_{name}"))


# ---- the runs: each damaged copy is made and checked in one job (conftest.Prefetch) ------------

def spacing_job(cell):
    return drc.run(damage.spacing_cut(cell), cell, paths.build("damage", cell, "drc"))


def contact_job(cell):
    return lvs_matches(cell, damage.contact_removed(cell), "contact_removed")


def is_flop(cell):
    return CELLS[cell]["family"] == "saff"


def damage_args(cell, name):
    """A damage's arguments for the cell: its first rail pair (A/A_N, D/D_N), an inner node
    (the gates' DPDN node n1, the flip-flops' master node M)."""
    return {"rails_swapped": CELLS[cell]["inputs"][0],
            "node_cut": ("M" if is_flop(cell) else "n1",)}.get(name, ())


def function_bench(cell, net, run_dir):
    """Mismatches of the cell's function bench at typ (flip-flops: their bench at 500 MHz)."""
    if is_flop(cell):
        return flop_function.check_function(cell, net, "typ", "500MHz", run_dir)
    return check_function(cell, net, "typ", run_dir)


def lvs_function_job(cell, name, with_memory=False, args=None):
    """(LVS verdict, function mismatches, memory-bench result or None) of one damaged copy
    made by damage.<name>(cell, *args) (args: damage_args by default)."""
    damaged = getattr(damage, name)(cell, *(damage_args(cell, name) if args is None else args))
    ok = lvs_matches(cell, damaged, name)
    net = pex.extract(damaged, cell, paths.build("damage", cell, f"pex_{name}"))
    bad = function_bench(cell, net, paths.build("damage", cell, f"fn_{name}"))
    mem = memory.measure(cell, net, "typ", paths.build("damage", cell, f"memory_{name}")) if with_memory else None
    return ok, bad, mem


def switch_job(cell, sides):
    damaged = damage.switch_deleted(cell, sides)
    return lvs_matches(cell, damaged, f"switch_{sides}_deleted"), _memory_of(cell, damaged, f"switch_{sides}")


SWITCH_DELETED = [("qs_and2_sw1_1", "AB"), ("qs_xor2_sw2_1", "A")]
RAILS_SWAPPED_MEMORY = ["qs_and2_sw1_1", "qs_and2_sw2_1"]
SCAN_CELL = "qs_saffsc_1"


def runs(prefetch):
    for cell in NAMES:
        gds(cell)
    jobs = {}
    for cell in NAMES:
        jobs[("spacing", cell)] = (spacing_job, (cell,))
        jobs[("contact", cell)] = (contact_job, (cell,))
        jobs[("rails_swapped", cell)] = (lvs_function_job, (cell, "rails_swapped", cell in RAILS_SWAPPED_MEMORY))
        jobs[("node_cut", cell)] = (lvs_function_job, (cell, "node_cut"))
    jobs.update({("switch", c, s): (switch_job, (c, s)) for c, s in SWITCH_DELETED})
    jobs[("SI_cut", SCAN_CELL)] = (lvs_function_job, (SCAN_CELL, "pin_cut", False, ("SI",)))
    return prefetch.start(jobs)


def test_spacing_cut_caught_by_drc(kit, prefetch, cell):
    found = runs(prefetch).get(("spacing", cell))
    assert "M1.b" in found, f"DRC missed a Metal1 spacing below M1.b: {found}"


def test_contact_removed_caught_by_lvs(kit, prefetch, cell):
    assert not runs(prefetch).get(("contact", cell))


@pytest.mark.parametrize("name", ["rails_swapped", "node_cut"])
def test_damage_caught_by_lvs_and_function(kit, prefetch, cell, name):
    ok, bad, _ = runs(prefetch).get((name, cell))
    assert not ok, f"LVS missed {name}"
    assert bad, f"the function test missed {name}"


def test_lef_pin_moved_caught(cell):
    moved = damage.lef_pin_moved(cell, CELLS[cell]["inputs"][0][0])
    assert lef.check_lef(moved, gds(cell), cell), "LEF check missed a pin moved off its shape"


@pytest.mark.parametrize("timed_cell", TIMED)      # the cells with a Liberty group
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_liberty_delay_halved_caught(corner, timed_cell):
    cell = timed_cell
    lib = paths.LIB / f"quiet_slice_{corner}.lib"
    diffs = liberty.compare(lib, damage.liberty_delay_halved(lib, cell))
    assert len(diffs) == 1 and "cell_rise" in diffs[0] and f"cell({cell})" in diffs[0], \
        f"Liberty check missed a halved delay of {cell}: {diffs}"


# ---- the mission's planted faults: each caught by LVS and by the memory-effect bench ------------

@pytest.mark.parametrize("switched, sides", SWITCH_DELETED)
def test_switch_deleted_caught(kit, prefetch, switched, sides):
    """The equalising PMOS deleted (both halves of the single switch; one of the dual
    switch's two) in a layout copy: LVS fails, and the memory effect of the copy's
    extraction is above 5 mV and above the intact cell's."""
    ok, res = runs(prefetch).get(("switch", switched, sides))
    assert not ok, "LVS missed the deleted switch"
    assert not res["function_errors"], res["function_errors"][:5]
    intact = memory.load(switched, "typ")
    assert intact is not None, "run tests/test_memory.py first (the intact cell's figure)"
    mv = res["memory_effect_mV"]
    assert not memory.switched_memory_ok(mv), f"memory effect {mv:.2f} mV: the bench missed the deleted switch"
    assert mv > intact["memory_effect_mV"] + memory.SWITCHED_MEMORY_MAX_MV, (mv, intact["memory_effect_mV"])


@pytest.mark.parametrize("switched", RAILS_SWAPPED_MEMORY)
def test_rails_swapped_caught_by_memory_bench(kit, prefetch, switched):
    """A and A_N swapped on a switched AND/NAND: LVS fails, and the memory-effect bench
    fails because the wrong output rises."""
    ok, _, res = runs(prefetch).get(("rails_swapped", switched))
    assert not ok, "LVS missed A and A_N swapped"
    assert res["function_errors"], "the memory bench missed A and A_N swapped"
    assert any(r["out"] != r["expected"] for r in res["rows"])


def test_si_cut_caught(kit, prefetch):
    """The mission's planted fault: SI cut from the scan mux of the scan flip-flop (the Via2s
    under its Metal3 pin removed) in a layout copy. LVS against the CDL must not match, and
    the scan-capture bench on the copy's extraction must see a wrong value captured with SE
    high (an evaluation showing a scan capture digitised differently from the model)."""
    ok, bad, _ = runs(prefetch).get(("SI_cut", SCAN_CELL))
    assert not ok, "LVS missed SI cut from the scan mux"
    shown = flop_function.scan_shown(SCAN_CELL)
    wrong = [m for m in bad if " vs verilog " in m and " evaluation " in m
             and int(m.split(" cycle ")[1].split()[0]) in shown]
    assert wrong, f"the scan-capture bench missed SI cut from the scan mux: {bad[:5]}"
