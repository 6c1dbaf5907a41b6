# Figures not yet met

The one list of what the project has not met yet. `.ci/run` prints it; no
release is cut while it holds a row.

| # | figure | where | since |
|---|---|---|---|
| 1 | NED <= 1 %: qs_and2_sabl_1 typ measured 5.25 % (old and2 layout, DPDN before the fully connected CDL; rerun on the redrawn layout) | tests/test_memory.py | 2026-12-16 |
| 2 | NED <= 1 %: qs_and2_sabl_1 slow measured 5.47 % (old and2 layout) | tests/test_memory.py | 2026-12-16 |
| 3 | CLK->Y vs CLK->Y_N within 5 %: qs_and2_sabl_1 typ measured 13.8 % (old and2 layout: CLK->Y 520 ps, CLK->Y_N 449 ps) | tests/test_memory.py | 2026-12-16 |
| 4 | CLK->Y vs CLK->Y_N within 5 %: qs_and2_sabl_1 slow measured 17.3 % (old and2 layout: CLK->Y 760 ps, CLK->Y_N 628 ps) | tests/test_memory.py | 2026-12-16 |
| 5 | delay spread over the 16 pairs <= 5 %: qs_and2_sabl_1 typ measured 15.1 % (old and2 layout: 444..523 ps) | tests/test_memory.py | 2026-12-16 |
| 6 | delay spread over the 16 pairs <= 5 %: qs_and2_sabl_1 slow measured 19.2 % (old and2 layout: 617..764 ps) | tests/test_memory.py | 2026-12-16 |
