"""Shared test set-up: the project on sys.path, the `kit` guard and the cell list."""
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qs import paths  # noqa: E402
from qs.cells import CELLS, NAMES  # noqa: E402

IN_CI = os.environ.get("CI", "").lower() == "true"


@pytest.fixture
def kit():
    """Tests that need the process kit say `nokit` without it; in CI that fails."""
    if not paths.has_kit():
        if IN_CI:
            pytest.fail("nokit: the IHP SG13G2 kit or its tools are missing in CI")
        pytest.skip("nokit")
    return paths.KIT


class Prefetch:
    """A test file's independent tool runs (DRC, LVS, extraction, simulation), started
    together on first use, one process per core this process may use; each test waits
    for its own result and judges it as before (a failed run raises in its test)."""

    def __init__(self):
        self.ex, self.futures = None, {}

    def start(self, jobs):
        """jobs: {key: (function, args)}; only the first call starts them."""
        if self.ex is None:
            self.ex = ProcessPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0))))
            self.futures = {k: self.ex.submit(fn, *args) for k, (fn, args) in jobs.items()}
        return self

    def get(self, key):
        return self.futures[key].result()

    def close(self):
        if self.ex is not None:
            self.ex.shutdown(cancel_futures=True)


@pytest.fixture(scope="module")
def prefetch():
    p = Prefetch()
    yield p
    p.close()


def pytest_generate_tests(metafunc):
    """`cell` runs over the whole cell list, or over one family where the test file
    says CELL_FAMILY = "sabl" (gates) or "saff" (flip-flops), and over the cells with
    timing views only where it says CELL_TIMED = True."""
    if "cell" in metafunc.fixturenames:
        family = getattr(metafunc.module, "CELL_FAMILY", None)
        timed = getattr(metafunc.module, "CELL_TIMED", False)      # only cells with timing views
        metafunc.parametrize("cell", [c for c in NAMES if family in (None, CELLS[c]["family"])
                                      and (not timed or CELLS[c].get("timed", True))])


# Sign-off order (CI order): build, checks on the central cells (gates), their views and
# arcs and the timed block, then the flip-flops with their Liberty arcs, then the rest.
STEPS = ["rules", "gds", "drc", "lvs", "pex", "balance", "function", "memory", "refigure", "lef", "liberty",
         "verilog", "sta", "arc", "flop_function", "flop_energy", "flop_liberty", "flop_verilog", "arc_flop",
         "flop_refigure", "kitxor", "damage", "report"]


def _step(item):
    name = Path(str(item.fspath)).stem.replace("test_", "")
    return name if name in STEPS else "other"


def pytest_collection_modifyitems(items):
    order = {s: i for i, s in enumerate(STEPS)}
    items.sort(key=lambda it: order.get(_step(it), len(STEPS)))


_RESULTS = {}


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome != "passed":
        item_cell = next((c for c in NAMES if f"[{c}" in report.nodeid or f"-{c}" in report.nodeid), "all")
        key = (item_cell, Path(report.fspath).stem.replace("test_", ""))
        prev = _RESULTS.get(key, "pass")
        now = {"passed": "pass", "failed": "FAIL", "skipped": "nokit"}[report.outcome]
        _RESULTS[key] = "FAIL" if "FAIL" in (prev, now) else (now if now != "pass" else prev)


def pytest_sessionfinish(session, exitstatus):
    """A short cell x step table of the run, for .ci/run to print."""
    if not _RESULTS:
        return
    cells = sorted({c for c, _ in _RESULTS})
    steps = [s for s in STEPS + ["other"] if any(k[1] == s for k in _RESULTS)]
    lines = ["| cell | " + " | ".join(steps) + " |", "|---" * (len(steps) + 1) + "|"]
    for c in cells:
        lines.append(f"| {c} | " + " | ".join(_RESULTS.get((c, s), "") for s in steps) + " |")
    out = paths.BUILD / "signoff_summary.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
