# Independent re-measurement of the flip-flop energy figures

qs/signoff/flop_refigure.py: one ngspice run per cell, corner and frequency, PULSE sources, figures by ngspice (integ() vectors, `meas` FIND, TRIG/TARG, MAX), statistics of its own, area from the drawn boundaries. Conditions as qs/signoff/flop_energy.py. Tolerance: 2 % of the reference figure, at least 0.03 fJ (energies, energy shape), 2 mV (inner spread); NED and NSD as the module docstring says. ratio = |difference| / tolerance (fails above 1).

Bench: 12 ngspice runs, 121 s of runs.

## Worst agreement per figure, against the stored results

| figure | worst ratio | reference | this bench | difference | tolerance | where |
|---|---|---|---|---|---|---|
| E from VDD, mean (fJ) | 0.00 | 55.44 | 55.44 | +0.00409 | 1.11 | qs_saffr_1 slow 100 MHz |
| E from VDD, min (fJ) | 0.02 | 22.06 | 22.07 | +0.00902 | 0.441 | sg13g2_sdfbbp_1 slow 100 MHz |
| E from VDD, max (fJ) | 0.01 | 60.2 | 60.21 | +0.00955 | 1.2 | sg13g2_dfrbp_1 slow 500 MHz |
| E max - E mean (fJ) | 0.19 | 1.112 | 1.12 | +0.00777 | 0.0399 | qs_saffr_1 slow 500 MHz |
| E mean - E min (fJ) | 0.25 | 1.078 | 1.064 | -0.0136 | 0.0544 | qs_saffr_1 typ 100 MHz |
| E CLK pin, mean (fJ) | 0.07 | 4.088 | 4.083 | -0.00561 | 0.0818 | qs_saffr_1 typ 500 MHz |
| E VDD + CLK (fJ) | 0.00 | 70.87 | 70.87 | -0.00499 | 1.42 | qs_saffr_1 typ 500 MHz |
| E random data, VDD + CLK (fJ) | 0.00 | 70.53 | 70.53 | -0.00381 | 1.41 | qs_saffr_1 typ 500 MHz |
| NED | 0.23 | 0.03923 | 0.03903 | -0.000198 | 0.000865 | qs_saffr_1 typ 100 MHz |
| NSD | 0.13 | 0.01646 | 0.01652 | +5.76e-05 | 0.000449 | qs_saffr_1 typ 500 MHz |
| clk->Q rise (ps) | 0.01 | 578.4 | 578.5 | +0.0932 | 11.6 | sg13g2_sdfbbp_1 slow 100 MHz |
| clk->Q fall (ps) | 0.00 | 312.3 | 312.3 | +0.0243 | 6.25 | sg13g2_sdfbbp_1 typ 100 MHz |
| inner spread (mV) | 0.04 | 3.142 | 3.068 | -0.0736 | 2 | qs_saffr_1 typ 500 MHz |
| area (um2) | 0.00 | 65.32 | 65.32 | +1.42e-14 | 1.31 | qs_saffr_1 slow 500 MHz |
| E const0 (fJ) | 0.01 | 23.17 | 23.16 | -0.00628 | 0.463 | sg13g2_sdfbbp_1 slow 500 MHz |
| E const1 (fJ) | 0.01 | 53.05 | 53.03 | -0.0151 | 1.06 | qs_saffr_1 slow 500 MHz |
| E toggle (fJ) | 0.01 | 55.73 | 55.74 | +0.0143 | 1.11 | qs_saffr_1 slow 100 MHz |
| E random (fJ) | 0.00 | 40.42 | 40.43 | +0.00242 | 0.808 | sg13g2_dfrbp_1 slow 500 MHz |
| E pairs (fJ) | 0.01 | 55.71 | 55.72 | +0.00649 | 1.11 | qs_saffr_1 slow 100 MHz |

## Every check

| check | result | worst ratio (figure) |
|---|---|---|
| qs_saffr_1 typ 100 MHz vs build/flop_energy | agrees | 0.25 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 100 MHz vs reports/flop_energy.md | agrees | 0.25 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 100 MHz vs README | agrees | 0.25 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 500 MHz vs build/flop_energy | agrees | 0.20 (ned) |
| qs_saffr_1 typ 500 MHz vs reports/flop_energy.md | agrees | 0.22 (ned) |
| qs_saffr_1 slow 100 MHz vs build/flop_energy | agrees | 0.12 (nsd) |
| qs_saffr_1 slow 100 MHz vs reports/flop_energy.md | agrees | 0.11 (nsd) |
| qs_saffr_1 slow 500 MHz vs build/flop_energy | agrees | 0.19 (E_max_above_mean_fJ) |
| qs_saffr_1 slow 500 MHz vs reports/flop_energy.md | agrees | 0.20 (E_max_above_mean_fJ) |
| sg13g2_dfrbp_1 typ 100 MHz vs build/flop_energy | agrees | 0.05 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 typ 100 MHz vs reports/flop_energy.md | agrees | 0.11 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 typ 100 MHz vs README | agrees | 0.11 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 typ 500 MHz vs build/flop_energy | agrees | 0.02 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 typ 500 MHz vs reports/flop_energy.md | agrees | 0.12 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 slow 100 MHz vs build/flop_energy | agrees | 0.03 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 slow 100 MHz vs reports/flop_energy.md | agrees | 0.09 (Eclk_mean_fJ) |
| sg13g2_dfrbp_1 slow 500 MHz vs build/flop_energy | agrees | 0.01 (E_max_above_mean_fJ) |
| sg13g2_dfrbp_1 slow 500 MHz vs reports/flop_energy.md | agrees | 0.11 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 typ 100 MHz vs build/flop_energy | agrees | 0.04 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 typ 100 MHz vs reports/flop_energy.md | agrees | 0.09 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 typ 100 MHz vs README | agrees | 0.09 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 typ 500 MHz vs build/flop_energy | agrees | 0.01 (E_const0_fJ) |
| sg13g2_sdfbbp_1 typ 500 MHz vs reports/flop_energy.md | agrees | 0.05 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 slow 100 MHz vs build/flop_energy | agrees | 0.02 (E_min_fJ) |
| sg13g2_sdfbbp_1 slow 100 MHz vs reports/flop_energy.md | agrees | 0.13 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 slow 500 MHz vs build/flop_energy | agrees | 0.02 (Eclk_mean_fJ) |
| sg13g2_sdfbbp_1 slow 500 MHz vs reports/flop_energy.md | agrees | 0.11 (Eclk_mean_fJ) |
