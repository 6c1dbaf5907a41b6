"""Shared test set-up: the project on sys.path, the `kit` guard and the cell list."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qs import paths  # noqa: E402
from qs.cells import NAMES  # noqa: E402

IN_CI = os.environ.get("CI", "").lower() == "true"


@pytest.fixture
def kit():
    """Tests that need the process kit say `nokit` without it; in CI that fails."""
    if not paths.has_kit():
        if IN_CI:
            pytest.fail("nokit: the IHP SG13G2 kit or its tools are missing in CI")
        pytest.skip("nokit")
    return paths.KIT


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", NAMES)
