# Independent re-measurement of the memory bench's figures

qs/signoff/refigure.py: one ngspice run per (previous, current) pair, PULSE sources, DC start + 2 cycles of the previous value, Gear integration, figures by ngspice `meas` (INTEG, FIND/WHEN, TRIG/TARG), statistics of its own. Conditions as the memory bench: 10 ns period, rails 150 ps after CLK, 5 fF per output. Tolerance: 2 % of the reference figure, with floors (0.03 fJ, 1 ps, 2 mV) where 2 % is below what two benches agree to; energy shape, NED, NSD and the delay percentages are compared as the module docstring says. ratio = |difference| / tolerance (fails above 1).

Bench: 256 ngspice runs, 489 s of runs, 164 s wall on 3 processes.

## Worst agreement per figure, against the stored results

| figure | worst ratio | reference | this bench | difference | % of reference | tolerance | where |
|---|---|---|---|---|---|---|---|
| E from VDD, mean (fJ) | 0.03 | 18.65 | 18.64 | -0.0117 | -0.063 | 0.373 | wddl_and2 slow |
| E from VDD, min (fJ) | 0.03 | 41.61 | 41.64 | +0.0246 | +0.059 | 0.832 | qs_xor2_sabl_1 typ |
| E from VDD, max (fJ) | 0.03 | 41.73 | 41.75 | +0.0273 | +0.065 | 0.835 | qs_xor2_sabl_1 typ |
| E max - E mean (fJ) | 0.43 | 0.9192 | 0.9372 | +0.018 | +1.961 | 0.0415 | wddl_xor2 typ |
| E mean - E min (fJ) | 0.57 | 1.038 | 1.019 | -0.019 | -1.829 | 0.0334 | wddl_and2 typ |
| E CLK pin, mean (fJ) | 0.05 | 3.495 | 3.491 | -0.00367 | -0.105 | 0.0699 | qs_and2_sabl_1 typ |
| NED | 0.39 | 0.003325 | 0.00372 | +0.000395 | +11.876 | 0.00102 | qs_and2_sw2_1 typ |
| NSD | 0.88 | 0.01616 | 0.01677 | +0.000603 | +3.733 | 0.000688 | wddl_xor2 typ |
| memory effect (mV) | 0.10 | 138 | 137.7 | -0.289 | -0.209 | 2.76 | qs_xor2_sabl_1 typ |
| CLK->Y (ps) | 0.05 | 422.5 | 422.9 | +0.384 | +0.091 | 8.45 | wddl_xor2 slow |
| CLK->Y_N (ps) | 0.01 | 220.7 | 220.8 | +0.0426 | +0.019 | 4.41 | wddl_and2 typ |
| Y vs Y_N (%) | 0.23 | 0.1096 | 0 | -0.11 | -100.000 | 0.473 | wddl_xor2 slow |
| delay spread (%) | 0.10 | 5.488 | 5.517 | +0.0283 | +0.516 | 0.289 | qs_and2_sw1_1 slow |

## Every check

| check | result | worst ratio (figure) |
|---|---|---|
| qs_and2_sabl_1 typ vs build/memory | agrees | 0.11 (nsd) |
| qs_and2_sabl_1 typ vs reports/memory_effect.md | agrees | 0.15 (E_min_below_mean_fJ) |
| qs_and2_sabl_1 typ vs README | agrees | 0.37 (E_max_above_mean_fJ) |
| qs_and2_sabl_1 slow vs build/memory | agrees | 0.09 (E_max_above_mean_fJ) |
| qs_and2_sabl_1 slow vs reports/memory_effect.md | agrees | 0.12 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 typ vs build/memory | agrees | 0.11 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 typ vs reports/memory_effect.md | agrees | 0.10 (delay_balance_pct) |
| qs_xor2_sabl_1 typ vs README | agrees | 0.39 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 slow vs build/memory | agrees | 0.17 (E_max_above_mean_fJ) |
| qs_xor2_sabl_1 slow vs reports/memory_effect.md | agrees | 0.20 (E_min_below_mean_fJ) |
| qs_and2_sw1_1 typ vs build/memory | agrees | 0.36 (E_max_above_mean_fJ) |
| qs_and2_sw1_1 typ vs reports/memory_effect.md | agrees | 0.20 (E_max_above_mean_fJ) |
| qs_and2_sw1_1 typ vs README | agrees | 0.29 (E_max_above_mean_fJ) |
| qs_and2_sw1_1 slow vs build/memory | agrees | 0.40 (E_max_above_mean_fJ) |
| qs_and2_sw1_1 slow vs reports/memory_effect.md | agrees | 0.36 (E_max_above_mean_fJ) |
| qs_xor2_sw1_1 typ vs build/memory | agrees | 0.06 (E_max_above_mean_fJ) |
| qs_xor2_sw1_1 typ vs reports/memory_effect.md | agrees | 0.15 (E_max_above_mean_fJ) |
| qs_xor2_sw1_1 typ vs README | agrees | 0.41 (E_max_above_mean_fJ) |
| qs_xor2_sw1_1 slow vs build/memory | agrees | 0.26 (E_max_above_mean_fJ) |
| qs_xor2_sw1_1 slow vs reports/memory_effect.md | agrees | 0.12 (E_min_below_mean_fJ) |
| qs_and2_sw2_1 typ vs build/memory | agrees | 0.42 (E_min_below_mean_fJ) |
| qs_and2_sw2_1 typ vs reports/memory_effect.md | agrees | 0.39 (ned) |
| qs_and2_sw2_1 typ vs README | agrees | 0.39 (ned) |
| qs_and2_sw2_1 slow vs build/memory | agrees | 0.42 (E_max_above_mean_fJ) |
| qs_and2_sw2_1 slow vs reports/memory_effect.md | agrees | 0.53 (E_max_above_mean_fJ) |
| qs_xor2_sw2_1 typ vs build/memory | agrees | 0.11 (nsd) |
| qs_xor2_sw2_1 typ vs reports/memory_effect.md | agrees | 0.22 (E_min_below_mean_fJ) |
| qs_xor2_sw2_1 typ vs README | agrees | 0.51 (E_max_above_mean_fJ) |
| qs_xor2_sw2_1 slow vs build/memory | agrees | 0.12 (nsd) |
| qs_xor2_sw2_1 slow vs reports/memory_effect.md | agrees | 0.12 (E_min_below_mean_fJ) |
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
| qs_and2_sabl_1 typ | agrees | 0.025 | 0.006 | 0.07 | 0.80 |
| qs_and2_sabl_1 slow | agrees | 0.016 | 0.004 | 0.10 | 0.45 |
| qs_xor2_sabl_1 typ | agrees | 0.028 | 0.005 | 0.11 | 0.79 |
| qs_xor2_sabl_1 slow | agrees | 0.020 | 0.003 | 0.10 | 0.72 |
| qs_and2_sw1_1 typ | agrees | 0.030 | 0.010 | 0.09 | 0.26 |
| qs_and2_sw1_1 slow | agrees | 0.026 | 0.007 | 0.32 | 0.08 |
| qs_xor2_sw1_1 typ | agrees | 0.020 | 0.008 | 0.05 | 0.28 |
| qs_xor2_sw1_1 slow | agrees | 0.021 | 0.005 | 0.18 | 0.24 |
| qs_and2_sw2_1 typ | agrees | 0.018 | 0.008 | 0.07 | 0.34 |
| qs_and2_sw2_1 slow | agrees | 0.014 | 0.004 | 0.10 | 0.16 |
| qs_xor2_sw2_1 typ | agrees | 0.017 | 0.007 | 0.11 | 0.29 |
| qs_xor2_sw2_1 slow | agrees | 0.023 | 0.004 | 0.19 | 0.17 |
| wddl_and2 typ | agrees | 0.249 | 0.000 | 0.16 | n/a |
| wddl_and2 slow | agrees | 0.179 | 0.000 | 0.20 | n/a |
| wddl_xor2 typ | agrees | 0.410 | 0.000 | 1.21 | n/a |
| wddl_xor2 slow | agrees | 0.340 | 0.000 | 2.21 | n/a |

The kit WDDL gates' per-pair energies depend on the value before the previous one (a stack node inside the kit cells that neither value drives keeps an older charge); this bench starts every pair from the DC state, the memory bench from its de Bruijn order, hence their larger per-pair differences (module docstring).
