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
| 22 | .ci/run pinned to 2 cores <= 40 min measured 61.9 min (clean clone of main at 24b4f6f, `taskset -c 0,1`: 61.9 min with both flip-flops (37.4 min on 6 cores); the gate arc bench alone runs about 20 min on two cores, then the gates' step and memory benches and the flip-flop benches (energy, refigure, function, arc_flop) with their DRC and LVS; issue 8 asks for 45 min) | .ci/run | 2026-12-17 |
| 23 | capacitance balance: qs_saffr_1 M/MN measured 5.365 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 24 | capacitance balance: qs_saffr_1 A1/A2 measured 6.872 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 25 | capacitance balance: qs_saffr_1 C1/C2 measured 5.469 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 26 | capacitance balance: qs_saffr_1 X/XN measured 7.061 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 27 | capacitance balance: qs_saffr_1 Q/Q_N measured 5.545 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 28 | capacitance balance: qs_saffsc_1 M/MN measured 17.49 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 29 | capacitance balance: qs_saffsc_1 A1/A2 measured 3.325 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 30 | capacitance balance: qs_saffsc_1 X/XN measured 8.742 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 31 | capacitance balance: qs_saffsc_1 Q/Q_N measured 16.21 % (routed wiring of the complementary nets differs; dummy-metal stubs narrow the main pairs) | tests/test_balance.py | 2026-12-17 |
| 32 | flip-flop function, extracted vs Verilog every cycle: qs_saffr_1 typ 500MHz measured 2 cycles (at 500 MHz a reset in the high phase and one across the capture edge: the extracted master clears too slowly after the reset before the next capture (CLK min_pulse_width_high at slow is 1.05 ns)) | tests/test_flop_function.py | 2026-12-17 |
| 33 | flip-flop function, extracted vs Verilog every cycle: qs_saffr_1 slow 500MHz measured 2 cycles (at 500 MHz a reset in the high phase and one across the capture edge: the extracted master clears too slowly after the reset before the next capture (CLK min_pulse_width_high at slow is 1.05 ns)) | tests/test_flop_function.py | 2026-12-17 |
| 34 | flip-flop function, extracted vs Verilog every cycle: qs_saffsc_1 typ 100MHz measured 6 cycles (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_function.py | 2026-12-17 |
| 35 | flip-flop function, extracted vs Verilog every cycle: qs_saffsc_1 typ 500MHz measured 8 cycles (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_function.py | 2026-12-17 |
| 36 | flip-flop function, extracted vs Verilog every cycle: qs_saffsc_1 slow 100MHz measured 15 cycles (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_function.py | 2026-12-17 |
| 37 | flip-flop function, extracted vs Verilog every cycle: qs_saffsc_1 slow 500MHz measured 24 cycles (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_function.py | 2026-12-17 |
| 38 | flip-flop captures right in the energy bench: qs_saffsc_1 typ 100 MHz measured 3 cycles (qs_saffsc_1: the SI pair's common source TS, charged in CLK low, and SI coupling into A1/A2 bias the sense amplifier) | tests/test_flop_energy.py | 2026-12-17 |
| 39 | flip-flop captures right in the energy bench: qs_saffsc_1 typ 500 MHz measured 1 cycles (qs_saffsc_1: the SI pair's common source TS, charged in CLK low, and SI coupling into A1/A2 bias the sense amplifier) | tests/test_flop_energy.py | 2026-12-17 |
| 40 | flip-flop captures right in the energy bench: qs_saffsc_1 slow 100 MHz measured 11 cycles (qs_saffsc_1: the SI pair's common source TS, charged in CLK low, and SI coupling into A1/A2 bias the sense amplifier) | tests/test_flop_energy.py | 2026-12-17 |
| 41 | flip-flop captures right in the energy bench: qs_saffsc_1 slow 500 MHz measured 15 cycles (qs_saffsc_1: the SI pair's common source TS, charged in CLK low, and SI coupling into A1/A2 bias the sense amplifier) | tests/test_flop_energy.py | 2026-12-17 |
| 42 | flip-flop captures right at every energy-bench point (needed for timing views): qs_saffsc_1 measured 4 cycles (qs_saffsc_1: the SI pair's common source TS, charged in CLK low, and SI coupling into A1/A2 bias the sense amplifier) | tests/test_flop_energy.py | 2026-12-17 |
| 43 | flip-flop NED <= 2 %: qs_saffr_1 typ 100 MHz measured 2.356 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 44 | flip-flop NED <= 2 %: qs_saffr_1 typ 500 MHz measured 2.461 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 45 | flip-flop NED <= 2 %: qs_saffr_1 slow 100 MHz measured 3.534 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 46 | flip-flop NED <= 2 %: qs_saffsc_1 typ 100 MHz measured 12.15 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 47 | flip-flop NED <= 2 %: qs_saffsc_1 typ 500 MHz measured 8.5 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 48 | flip-flop NED <= 2 %: qs_saffsc_1 slow 100 MHz measured 4.872 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 49 | flip-flop NED <= 2 %: qs_saffsc_1 slow 500 MHz measured 12.39 % (wiring: the extracted complementary nodes differ (reports/balance.md) and couple into data-dependent neighbours; stubs on the lighter net of each pair narrow it) | tests/test_flop_energy.py | 2026-12-17 |
| 50 | flip-flop area <= 1.2 x sg13g2_dfrbp_1: qs_saffr_1 measured 65.32 um2 (18 sites: the router did not wire it in 17) | tests/test_flop_energy.py | 2026-12-17 |
| 51 | flip-flop area <= 1.2 x sg13g2_sdfbbp_1: qs_saffsc_1 measured 83.46 um2 (23 sites: the router needs them; 21 would meet the goal) | tests/test_flop_energy.py | 2026-12-17 |
| 52 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 typ 100 MHz measured 69.9 fJ (wiring capacitance of the routed layout: the schematic draws 33 fJ (VDD + CLK, typ 100 MHz)) | tests/test_flop_energy.py | 2026-12-17 |
| 53 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 typ 500 MHz measured 68.68 fJ (wiring capacitance of the routed layout: the schematic draws 33 fJ (VDD + CLK, typ 100 MHz)) | tests/test_flop_energy.py | 2026-12-17 |
| 54 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 slow 100 MHz measured 57.27 fJ (wiring capacitance of the routed layout: the schematic draws 33 fJ (VDD + CLK, typ 100 MHz)) | tests/test_flop_energy.py | 2026-12-17 |
| 55 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 slow 500 MHz measured 54.52 fJ (wiring capacitance of the routed layout: the schematic draws 33 fJ (VDD + CLK, typ 100 MHz)) | tests/test_flop_energy.py | 2026-12-17 |
| 56 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 100 MHz measured 91.58 fJ (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 57 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 500 MHz measured 84.39 fJ (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 58 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 100 MHz measured 72.01 fJ (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 59 | flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 500 MHz measured 60.66 fJ (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 60 | flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 typ 100 MHz measured 289 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 61 | flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 typ 100 MHz measured 291.1 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 62 | flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 typ 500 MHz measured 283.3 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 63 | flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 typ 500 MHz measured 284.3 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 64 | flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 slow 100 MHz measured 466.4 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 65 | flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 slow 100 MHz measured 468.1 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 66 | flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz measured 454.3 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 67 | flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz measured 457.7 ps (the slave drives about 12 fF of routed wiring on Z/ZN and 8 fF on Q/Q_N) | tests/test_flop_energy.py | 2026-12-17 |
| 68 | flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 69 | flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 70 | flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 71 | flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 72 | flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 73 | flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 74 | flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 75 | flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz measured nan ps (qs_saffsc_1 captures wrong after extraction: see its capture rows; its wiring also differs, M/MN 17 %) | tests/test_flop_energy.py | 2026-12-17 |
| 76 | Liberty leakage within 10 % of the independent bench: qs_saffr_1 typ measured 1 entries (!CLK&!RESET_B: .lib 371.6 pW, bench 432.2 pW; the foot node F floats in that state and still drifts (25 % between 0.6 and 1 us) when both read it, so the figure follows each bench's history) | tests/test_arc_flop.py | 2026-12-17 |
