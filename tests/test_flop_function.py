"""Flip-flops: extracted netlist against the Verilog model, cycle by cycle, at both corners
and both frequencies (qs.signoff.flop_function).

Every simulation of this file starts on first use, side by side (conftest.Prefetch)."""
import pytest

from qs import paths, unmet
from qs.cells import CELLS, FLOPS
from qs.signoff import flop_function as ff
from qs.signoff import spice

CELL_FAMILY = "saff"

CORNERS = ["typ", "slow"]
FREQS = list(ff.FREQS)


def runs(prefetch):
    for cell in FLOPS:
        if not spice.pex_netlist(cell).is_file():
            pytest.fail(f"{spice.pex_netlist(cell)} missing: run the extraction first (make pex)")
    # longest first (the scan chain, 100 MHz, slow), so the pool ends together
    keys = sorted(((c, k, f) for c in FLOPS for k in CORNERS for f in FREQS),
                  key=lambda x: (-ff.instances(x[0]), x[2] != "100MHz", x[1] != "slow"))
    return prefetch.start({key: (ff.simulate, (key[0], spice.pex_netlist(key[0]), key[1], key[2],
                                               paths.build("flop_function", *key))) for key in keys})


@pytest.mark.parametrize("freq", FREQS)
@pytest.mark.parametrize("corner", CORNERS)
def test_flop_function(kit, prefetch, cell, corner, freq):
    """Every sample as the Verilog model says: a goal (a cell too slow for the point, e.g. its
    CLK min_pulse_width_high above the phase, misses it: a row of UNMET.md with the count)."""
    cycles, sim, ref = runs(prefetch).get((cell, corner, freq))
    bad = ff.compare(cell, corner, freq, cycles, sim, ref)
    why = unmet.goal(f"flip-flop function, extracted vs Verilog every cycle: {cell} {corner} {freq}",
                     len(bad), not bad, rel=0)
    assert not why, f"{why}\n{len(bad)} mismatches:\n" + "\n".join(bad)


# ---- the sequence covers what the bench must show (no simulation) -------------------------------

def captured(cell, i):
    """Values instance i captures, cycle by cycle, by the discipline (SE high: the shifted value)."""
    out, prev = [], [0] * ff.instances(cell)
    for c in ff.sequence(cell):
        now = [0 if c.reset in ("start", "capture") else
               (c.si if j == 0 else prev[j - 1]) if c.se else c.d[j] for j in range(len(prev))]
        if c.reset == "low":
            now = [0] * len(prev)
        out.append(now[i])
        prev = now
    return out


def test_sequence_covers(cell):
    seq = ff.sequence(cell)
    assert seq[0].reset == "start", "cycle 0 must reset (a defined start for both simulators)"
    for i in range(ff.instances(cell)):     # every (previous, current) captured D, SE low
        cap = captured(cell, i)
        pairs = {(cap[k - 1], cap[k]) for k in range(1, len(seq))
                 if not (seq[k].se or seq[k - 1].se or seq[k].reset)}
        assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}, i
    shown = captured(cell, 0)
    for mode in ("high", "low", "capture"):
        ks = [k for k, c in enumerate(seq) if c.reset == mode]
        assert ks, f"no reset in the {mode} phase"
        # the reset must change what the outputs show: Q high before it (high, capture),
        # or a 1 captured before it (low)
        assert all(shown[k - 1] == 1 for k in ks if mode != "low"), mode
        assert all(seq[k].d[0] == 1 for k in ks if mode == "low"), mode
    if CELLS[cell]["scan"]:
        assert ff.instances(cell) == 3
        shift = [k for k, c in enumerate(seq) if c.se]
        assert len(shift) >= 8 and shift == list(range(shift[0], shift[-1] + 1))
        assert any(not c.se for c in seq[shift[-1] + 1:]), "normal capture after the shift"
        for i in range(3):     # during the shift each D is the complement of what its cell takes
            assert all(seq[k].d[i] != captured(cell, i)[k] for k in shift), i
        assert ff.scan_shown(cell) == {k + 1 for k in shift}


# ---- the verdict (flop_function.compare) on real samples changed in one place --------------------
# The typ 500 MHz run of the pool above; each case changes one sampled voltage of a copy.
VDD = spice.CORNERS["typ"]["vdd"]


def changed(sim, k, ph, j, volts):
    """A copy of the samples with output j of sample (k, ph) at `volts`."""
    return {**sim, (k, ph): tuple(volts if n == j else v for n, v in enumerate(sim[k, ph]))}


def where(k, ph, j):
    return f"X{j // 2} 500MHz typ cycle {k} {'precharge' if ph == 'P' else 'evaluation'} "


class Real:
    """The real run and the reports on it: judge() gives only the reports a change adds, so
    the cases hold whether or not the design passes (test_real_samples_pass says that)."""

    def __init__(self, prefetch, cell):
        self.cell = cell
        self.cycles, self.sim, self.ref = runs(prefetch).get((cell, "typ", "500MHz"))
        self.before = self.judge_all(self.sim)

    def judge_all(self, sim):
        return ff.compare(self.cell, "typ", "500MHz", self.cycles, sim, self.ref)

    def judge(self, sim):
        return [m for m in self.judge_all(sim) if m not in self.before]

    def clean(self, k, ph, j):
        """True when the unchanged run reports nothing on that instance's sample."""
        return not any(m.startswith(where(k, ph, j)) for m in self.before)


def test_single_wrong_sample_reported(kit, prefetch, cell):
    """Each output of each instance at each sample moved to the opposite rail: exactly that
    one sample of that instance is reported."""
    r = Real(prefetch, cell)
    missed = []
    for (k, ph), v in sorted(r.sim.items()):
        for j in [j for j in range(len(v)) if r.clean(k, ph, j)]:
            bad = r.judge(changed(r.sim, k, ph, j, VDD - v[j]))
            if not (len(bad) == 1 and bad[0].startswith(where(k, ph, j)) and " vs verilog " in bad[0]):
                missed.append((k, ph, j, bad))
    assert not missed, missed[:4]


LEVELS = [(0.21, "0", True), (0.19, "0", False), (0.79, "1", True), (0.81, "1", False)]


@pytest.mark.parametrize("level, bit, reported", LEVELS,
                         ids=[f"{round(f * 100)}pct_where_{b}_{'reported' if r else 'passes'}" for f, b, r in LEVELS])
def test_single_output_level(kit, prefetch, cell, level, bit, reported):
    """Each output sample where the model expects `bit` settled at `level` x VDD in turn: only
    the 20 %..80 % band (limits pass) reports it, as that instance's sample."""
    r = Real(prefetch, cell)
    cases = [(k, ph, j) for (k, ph), bits in r.ref.items() for j, b in enumerate(bits)
             if b == bit and r.clean(k, ph, j)]
    assert cases
    wrong = []
    for k, ph, j in cases:
        bad = r.judge(changed(r.sim, k, ph, j, level * VDD))
        if len(bad) != int(reported) or (reported and not (bad[0].startswith(where(k, ph, j))
                                                           and "output not at a rail" in bad[0])):
            wrong.append((k, ph, j, bad))
    assert not wrong, wrong[:4]
