"""The README's cell table carries the figures the memory-effect bench measured (area, energies,
NED, NSD, memory effect, delays at typ), for every cell."""
import re

import pytest

from qs import paths, report


def numbers(s):
    return [float(x) for x in re.findall(r"-?\d+\.\d+|-?\d+", s)]


def test_readme_cell_table(kit):
    committed = report.readme_table((paths.ROOT / "README.md").read_text())
    assert committed, "README has no cell table between the markers"
    fresh = report.table()
    assert committed.splitlines()[:2] == fresh.splitlines()[:2], "README table header out of date"
    missing = [ln for ln in fresh.splitlines() if report.NOT_MEASURED in ln]
    assert not missing, "cells without a memory-bench result (run tests/test_memory.py):\n" + "\n".join(missing)
    for a, b in zip(committed.splitlines()[2:], fresh.splitlines()[2:], strict=True):
        assert a.split("|")[1] == b.split("|")[1]
        assert numbers(a) == pytest.approx(numbers(b), rel=0.01), f"README row out of date: run `python3 -m qs.report`\n{a}\n{b}"
