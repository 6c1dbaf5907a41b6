"""Extracted netlist against the Verilog model, cycle by cycle, at both corners.

Every simulation of this file starts on first use, side by side (conftest.Prefetch)."""
import pytest

from qs import paths
from qs.cells import GATES as NAMES
from qs.signoff import function, spice

CELL_FAMILY = "sabl"     # the SABL gates; the flip-flops have their own test files

CORNERS = ["typ", "slow"]


def real_run(cell):
    """(values, ngspice samples, Icarus samples) of the cell's sequence at typ."""
    net = spice.pex_netlist(cell)
    values = function.sequence(cell)
    run_dir = paths.build("function_cases", cell)
    return values, function.spice_samples(cell, net, "typ", values, run_dir), \
        function.icarus_samples(cell, values, run_dir)


def runs(prefetch):
    for cell in NAMES:
        if not spice.pex_netlist(cell).is_file():
            pytest.fail(f"{spice.pex_netlist(cell)} missing: run the extraction first (make pex)")
    jobs = {(cell, k): (function.check_function, (cell, spice.pex_netlist(cell), k,
                                                   paths.build("function", cell, k)))
            for cell in NAMES for k in CORNERS}
    jobs.update({cell: (real_run, (cell,)) for cell in NAMES})
    return prefetch.start(jobs)


@pytest.mark.parametrize("corner", CORNERS)
def test_function(kit, prefetch, cell, corner):
    bad = runs(prefetch).get((cell, corner))
    assert not bad, f"{len(bad)} mismatches:\n" + "\n".join(bad)


# ---- the bench's verdict (function.compare_samples) on real samples changed in one place ----
# One real ngspice run (and one Icarus run) per cell at typ, from the pool above;
# every case below changes one sampled voltage of a copy and judges it again.
_PREFETCH = []


@pytest.fixture(autouse=True)
def _keep(prefetch):
    _PREFETCH[:] = [prefetch]


def real_samples(cell):
    return runs(_PREFETCH[0]).get(cell)


VDD = spice.CORNERS["typ"]["vdd"]


def changed(sim, k, ph, j, volts):
    """A copy of the samples with output j of sample (k, ph) set to `volts`."""
    out = dict(sim)
    v = list(out[k, ph])
    v[j] = volts
    out[k, ph] = tuple(v)
    return out


def samples(sim):
    return [(k, ph, j) for (k, ph), v in sorted(sim.items()) for j in range(len(v))]


def where(k, ph):
    return f"typ cycle {k} {'precharge' if ph == 'P' else 'evaluation'} "


def test_real_samples_pass(kit, cell):
    """The unchanged real run passes (the baseline of every case below)."""
    values, sim, ref = real_samples(cell)
    assert function.compare_samples(cell, "typ", values, sim, ref) == []


def test_single_wrong_cycle_reported(kit, cell):
    """Each output of each sample in turn moved to the opposite rail (one cycle digitised
    wrong, in evaluation or in precharge): exactly that one sample is reported."""
    values, sim, ref = real_samples(cell)
    missed = []
    for k, ph, j in samples(sim):
        bad = function.compare_samples(cell, "typ", values, changed(sim, k, ph, j, VDD - sim[k, ph][j]), ref)
        if not (len(bad) == 1 and bad[0].startswith(where(k, ph)) and " vs verilog " in bad[0]):
            missed.append((k, ph, j, bad))
    assert not missed, missed[:4]


LEVELS = [  # (fraction of VDD, expected bit, reported?): the band limits are 20 % and 80 %
    (0.45, "0", True), (0.21, "0", True), (0.19, "0", False),
    (0.55, "1", True), (0.79, "1", True), (0.81, "1", False),
]


@pytest.mark.parametrize("level, bit, reported", LEVELS,
                         ids=[f"{round(f * 100)}pct_where_{b}_{'reported' if r else 'passes'}" for f, b, r in LEVELS])
def test_single_output_level(kit, cell, level, bit, reported):
    """Each output of each sample where the bench expects `bit`, in turn, settled at
    `level` x VDD: it digitises right, so only the 20 %..80 % band can report it."""
    values, sim, ref = real_samples(cell)
    cases = [(k, ph, j) for k, ph, j in samples(sim) if ref[k, ph][j] == bit]
    assert cases
    wrong = []
    for k, ph, j in cases:
        bad = function.compare_samples(cell, "typ", values, changed(sim, k, ph, j, level * VDD), ref)
        want = [1] if reported else []
        if [1 for b in bad] != want or (reported and not (bad[0].startswith(where(k, ph))
                                                           and "output not at a rail" in bad[0])):
            wrong.append((k, ph, j, bad))
    assert not wrong, wrong[:4]
