"""The goal helper agrees with UNMET.md in every state, and can fail in each."""
from qs import unmet

TABLE = """| # | figure | where | since |
|---|---|---|---|
| 1 | NED <= 1 %: qs_x slow measured 1.23 % (reason) | tests/test_memory.py | 2026-12-16 |
"""


def test_rows_parse():
    assert unmet.rows(TABLE) == [("NED <= 1 %: qs_x slow measured 1.23 % (reason)", "tests/test_memory.py")]
    assert unmet.measured("NED <= 1 %: qs_x slow", TABLE) == 1.23
    assert unmet.measured("NED <= 1 %: qs_x typ", TABLE) is None


def test_goal_states():
    k = "NED <= 1 %: qs_x slow"
    assert unmet.goal("NED <= 1 %: qs_x typ", 0.5, True, text=TABLE) is None      # met, no row
    assert unmet.goal(k, 0.5, True, text=TABLE)                                     # met, stale row
    assert unmet.goal("NED <= 1 %: qs_x typ", 1.5, False, text=TABLE)               # missed, no row
    assert unmet.goal(k, 1.23, False, text=TABLE) is None                          # missed, row true
    assert unmet.goal(k, 1.23 * 1.051, False, text=TABLE)                          # 5.1 % above the row
    assert unmet.goal(k, 1.23 * 0.949, False, text=TABLE)                          # 5.1 % below
    assert unmet.goal(k, 1.23 * 1.049, False, text=TABLE) is None                  # 4.9 %: true enough
    assert unmet.goal(k, 1.23 * 0.951, False, text=TABLE) is None


def test_committed_list_parses():
    for fig, where in unmet.rows():
        assert " measured " in fig and where, fig
