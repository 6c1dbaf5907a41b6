# Independent re-measurement of the memory bench's figures

qs/signoff/refigure.py: one ngspice run per (previous, current) pair, PULSE sources, DC start + 2 cycles of the previous value, Gear integration, figures by ngspice `meas` (INTEG, FIND/WHEN, TRIG/TARG), statistics of its own. Conditions as the memory bench: 10 ns period, rails 150 ps after CLK, 5 fF per output. Tolerance: 2 % of the reference figure, with floors (0.03 fJ, 1 ps, 2 mV) where 2 % is below what two benches agree to; energy shape, NED, NSD and the delay percentages are compared as the module docstring says. ratio = |difference| / tolerance (fails above 1).

Bench: 128 ngspice runs, 111 s of runs, 38 s wall on 3 processes.

## Worst agreement per figure, against the stored results

| figure | worst ratio | reference | this bench | difference | % of reference | tolerance | where |
|---|---|---|---|---|---|---|---|
| E from VDD, mean (fJ) | 0.03 | 18.65 | 18.64 | -0.0117 | -0.063 | 0.373 | wddl_and2 slow |
| E from VDD, min (fJ) | 0.03 | 42.02 | 42.05 | +0.024 | +0.057 | 0.84 | qs_and2_sabl_1 typ |
| E from VDD, max (fJ) | 0.03 | 43.87 | 43.9 | +0.024 | +0.055 | 0.877 | qs_xor2_sabl_1 typ |
| E max - E mean (fJ) | 0.43 | 0.9192 | 0.9372 | +0.018 | +1.961 | 0.0415 | wddl_xor2 typ |
| E mean - E min (fJ) | 0.57 | 1.038 | 1.019 | -0.019 | -1.830 | 0.0334 | wddl_and2 typ |
| E CLK pin, mean (fJ) | 0.04 | 3.503 | 3.5 | -0.00284 | -0.081 | 0.0701 | qs_and2_sabl_1 typ |
| NED | 0.20 | 0.007207 | 0.006927 | -0.00028 | -3.880 | 0.00142 | qs_and2_sabl_1 typ |
| NSD | 0.88 | 0.01616 | 0.01677 | +0.000603 | +3.733 | 0.000688 | wddl_xor2 typ |
| memory effect (mV) | 0.14 | 119.3 | 119 | -0.326 | -0.273 | 2.39 | qs_xor2_sabl_1 typ |
| CLK->Y (ps) | 0.05 | 422.5 | 422.9 | +0.384 | +0.091 | 8.45 | wddl_xor2 slow |
| CLK->Y_N (ps) | 0.01 | 220.7 | 220.8 | +0.0426 | +0.019 | 4.41 | wddl_and2 typ |
| Y vs Y_N (%) | 0.23 | 0.1096 | 0 | -0.11 | -100.000 | 0.473 | wddl_xor2 slow |
| delay spread (%) | 0.08 | 23.22 | 23.28 | +0.0553 | +0.238 | 0.652 | wddl_and2 slow |

## Every check

| check | result | worst ratio (figure) |
|---|---|---|
| qs_and2_sabl_1 typ vs build/memory | agrees | 0.21 (E_min_below_mean_fJ) |
| qs_and2_sabl_1 typ vs reports/memory_effect.md | agrees | 0.25 (E_min_below_mean_fJ) |
| qs_and2_sabl_1 typ vs README | agrees | 0.21 (E_max_above_mean_fJ) |
| qs_and2_sabl_1 slow vs build/memory | agrees | 0.02 (delay_balance_pct) |
| qs_and2_sabl_1 slow vs reports/memory_effect.md | agrees | 0.21 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 typ vs build/memory | agrees | 0.14 (memory_effect_mV) |
| qs_xor2_sabl_1 typ vs reports/memory_effect.md | agrees | 0.15 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 typ vs README | agrees | 0.18 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 slow vs build/memory | agrees | 0.11 (E_min_below_mean_fJ) |
| qs_xor2_sabl_1 slow vs reports/memory_effect.md | agrees | 0.19 (E_min_below_mean_fJ) |
| wddl_and2 typ vs build/memory | agrees | 0.57 (E_min_below_mean_fJ) |
| wddl_and2 typ vs reports/memory_effect.md | agrees | 0.49 (E_min_below_mean_fJ) |
| wddl_and2 slow vs build/memory | agrees | 0.46 (E_min_below_mean_fJ) |
| wddl_and2 slow vs reports/memory_effect.md | agrees | 0.43 (nsd) |
| wddl_xor2 typ vs build/memory | agrees | 0.88 (nsd) |
| wddl_xor2 typ vs reports/memory_effect.md | agrees | 0.77 (nsd) |
| wddl_xor2 slow vs build/memory | agrees | 0.65 (nsd) |
| wddl_xor2 slow vs reports/memory_effect.md | agrees | 0.60 (nsd) |

## Per pair, against the stored rows

| check | result | worst E (fJ) | worst E CLK (fJ) | worst delay (ps) | worst inner node (mV) |
|---|---|---|---|---|---|
| qs_and2_sabl_1 typ | agrees | 0.025 | 0.006 | 0.09 | 0.79 |
| qs_and2_sabl_1 slow | agrees | 0.017 | 0.003 | 0.09 | 0.50 |
| qs_xor2_sabl_1 typ | agrees | 0.029 | 0.004 | 0.11 | 0.93 |
| qs_xor2_sabl_1 slow | agrees | 0.017 | 0.002 | 0.08 | 0.26 |
| wddl_and2 typ | agrees | 0.249 | 0.000 | 0.16 | n/a |
| wddl_and2 slow | agrees | 0.179 | 0.000 | 0.20 | n/a |
| wddl_xor2 typ | agrees | 0.410 | 0.000 | 1.21 | n/a |
| wddl_xor2 slow | agrees | 0.340 | 0.000 | 2.21 | n/a |

The kit WDDL gates' per-pair energies depend on the value before the previous one (a stack node inside the kit cells that neither value drives keeps an older charge); this bench starts every pair from the DC state, the memory bench from its de Bruijn order, hence their larger per-pair differences (module docstring).
