# Figures not yet met

The one list of what the project has not met yet. `.ci/run` prints it; no
release is cut while it holds a row.

| # | figure | where | since |
|---|---|---|---|
| 1 | memory effect <= 5 mV: qs_and2_sw1_1 typ measured 55.02 mV (the single switch's PMOS has its gate at 0 V while n1 and n2 sit near 0 V in precharge: |Vgs| < |Vth|, it passes little charge; the sweep's pick within the dual switch's energy, reports/switch_sweep.md) | tests/test_memory.py | 2026-12-16 |
| 2 | NED below the plain form: qs_and2_sw1_1 typ measured 1.323 % (plain 0.6385 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 3 | NSD below the plain form: qs_and2_sw1_1 typ measured 0.2985 % (plain 0.2236 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 4 | NED <= 1 %: qs_and2_sw1_1 typ measured 1.323 % (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 5 | memory effect <= 5 mV: qs_and2_sw1_1 slow measured 23.22 mV (the single switch's PMOS has its gate at 0 V while n1 and n2 sit near 0 V in precharge: |Vgs| < |Vth|, it passes little charge; the sweep's pick within the dual switch's energy, reports/switch_sweep.md) | tests/test_memory.py | 2026-12-16 |
| 6 | NED below the plain form: qs_and2_sw1_1 slow measured 1.983 % (plain 0.655 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 7 | NSD below the plain form: qs_and2_sw1_1 slow measured 0.5985 % (plain 0.2314 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 8 | NED <= 1 %: qs_and2_sw1_1 slow measured 1.983 % (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 9 | delay spread over the 16 pairs <= 5 %: qs_and2_sw1_1 slow measured 5.488 % (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 10 | memory effect <= 5 mV: qs_xor2_sw1_1 typ measured 26.76 mV (the single switch's PMOS has its gate at 0 V while n1 and n2 sit near 0 V in precharge: |Vgs| < |Vth|, it passes little charge; the sweep's pick within the dual switch's energy, reports/switch_sweep.md) | tests/test_memory.py | 2026-12-16 |
| 11 | NED below the plain form: qs_xor2_sw1_1 typ measured 0.3106 % (plain 0.2755 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 12 | NSD below the plain form: qs_xor2_sw1_1 typ measured 0.09821 % (plain 0.081 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 13 | memory effect <= 5 mV: qs_xor2_sw1_1 slow measured 21.71 mV (the single switch's PMOS has its gate at 0 V while n1 and n2 sit near 0 V in precharge: |Vgs| < |Vth|, it passes little charge; the sweep's pick within the dual switch's energy, reports/switch_sweep.md) | tests/test_memory.py | 2026-12-16 |
| 14 | NED below the plain form: qs_xor2_sw1_1 slow measured 0.7731 % (plain 0.2799 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 15 | NSD below the plain form: qs_xor2_sw1_1 slow measured 0.2084 % (plain 0.06216 %) (the energy follows the previous input through the single switch's residual memory effect (a copy of the extracted XOR sw1 with A and A_N coupling made equal still leaves it); the AND/NAND's 16 fingers add data-dependent charge on CLK and n1/n2) | tests/test_memory.py | 2026-12-16 |
| 16 | NED <= 0.2 %: qs_and2_sw2_1 typ measured 0.3325 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 17 | CLK->Y vs CLK->Y_N within 5 %: qs_and2_sw2_1 typ measured 6.635 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 18 | delay spread over the 16 pairs <= 5 %: qs_and2_sw2_1 typ measured 11.75 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 19 | NED <= 0.2 %: qs_and2_sw2_1 slow measured 0.2764 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 20 | CLK->Y vs CLK->Y_N within 5 %: qs_and2_sw2_1 slow measured 7.947 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 21 | delay spread over the 16 pairs <= 5 %: qs_and2_sw2_1 slow measured 14 % (the AND/NAND DPDN is not mirror-symmetric: with n1 and n2 precharged to VDD the Y and Y_N discharges move different charge (CLK->Y 571 ps vs CLK->Y_N 533 ps at typ)) | tests/test_memory.py | 2026-12-16 |
| 22 | .ci/run pinned to 2 cores <= 40 min measured 41.1 min (clean clones of main on this 8-core host, `taskset -c 0,1`: 32.7 min at b4ffa45, 41.1 min at 941dbdd with 1 min of added tests; Liberty regeneration of six cells is about a third of it) | .ci/run | 2026-12-17 |
