# Independent re-measurement of the flip-flop energy figures

qs/signoff/flop_refigure.py: one ngspice run per cell, corner and frequency, PULSE sources, figures by ngspice (integ() vectors, `meas` FIND, TRIG/TARG, MAX), statistics of its own, area from the drawn boundaries. Conditions as qs/signoff/flop_energy.py. Tolerance: 2 % of the reference figure, at least 0.03 fJ (energies, energy shape), 2 mV (inner spread); NED and NSD as the module docstring says. ratio = |difference| / tolerance (fails above 1).

Bench: 16 ngspice runs, 181 s of runs.

## Worst agreement per figure, against the stored results

| figure | worst ratio | reference | this bench | difference | tolerance | where |
|---|---|---|---|---|---|---|
| E from VDD, mean (fJ) | 0.00 | 67.35 | 67.34 | -0.00498 | 1.35 | qs_saffsc_1 slow 100 MHz |
| E from VDD, min (fJ) | 0.02 | 22.06 | 22.07 | +0.00902 | 0.441 | sg13g2_sdfbbp_1 slow 100 MHz |
| E from VDD, max (fJ) | 0.01 | 93.33 | 93.36 | +0.027 | 1.87 | qs_saffsc_1 typ 100 MHz |
| E max - E mean (fJ) | 0.35 | 1.168 | 1.181 | +0.0138 | 0.0388 | qs_saffr_1 slow 100 MHz |
| E mean - E min (fJ) | 0.17 | 0.7376 | 0.7322 | -0.00539 | 0.0314 | qs_saffr_1 typ 100 MHz |
| E CLK pin, mean (fJ) | 0.07 | 3.468 | 3.463 | -0.00517 | 0.0694 | qs_saffr_1 slow 100 MHz |
| E VDD + CLK (fJ) | 0.00 | 57.27 | 57.27 | -0.00388 | 1.15 | qs_saffr_1 slow 100 MHz |
| E random data, VDD + CLK (fJ) | 0.00 | 69.86 | 69.87 | +0.00505 | 1.4 | qs_saffr_1 typ 100 MHz |
| NED | 0.18 | 0.03534 | 0.03554 | +0.0002 | 0.00109 | qs_saffr_1 slow 100 MHz |
| NSD | 0.10 | 0.01115 | 0.0112 | +5.57e-05 | 0.000558 | qs_saffr_1 slow 100 MHz |
| clk->Q rise (ps) | 0.01 | 578.4 | 578.5 | +0.0932 | 11.6 | sg13g2_sdfbbp_1 slow 100 MHz |
| clk->Q fall (ps) | 0.01 | 457.7 | 457.6 | -0.0525 | 9.15 | qs_saffr_1 slow 500 MHz |
| inner spread (mV) | 0.13 | 2.849 | 2.583 | -0.266 | 2 | qs_saffr_1 slow 100 MHz |
| area (um2) | 0.00 | 83.46 | 83.46 | +2.84e-14 | 1.67 | qs_saffsc_1 slow 500 MHz |
| E const0 (fJ) | 0.01 | 23.17 | 23.16 | -0.00628 | 0.463 | sg13g2_sdfbbp_1 slow 500 MHz |
| E const1 (fJ) | 0.01 | 66.1 | 66.08 | -0.014 | 1.32 | qs_saffsc_1 slow 100 MHz |
| E toggle (fJ) | 0.01 | 51.29 | 51.29 | +0.00732 | 1.03 | qs_saffr_1 slow 500 MHz |
| E random (fJ) | 0.01 | 66.84 | 66.83 | -0.0101 | 1.34 | qs_saffsc_1 slow 100 MHz |
| E pairs (fJ) | 0.00 | 85.94 | 85.95 | +0.00641 | 1.72 | qs_saffsc_1 typ 100 MHz |

## Every check

| check | result | worst ratio (figure) |
|---|---|---|
| qs_saffr_1 typ 100 MHz vs build/flop_energy | agrees | 0.17 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 100 MHz vs reports/flop_energy.md | agrees | 0.19 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 100 MHz vs README | agrees | 0.19 (E_min_below_mean_fJ) |
| qs_saffr_1 typ 500 MHz vs build/flop_energy | agrees | 0.35 (E_max_above_mean_fJ) |
| qs_saffr_1 typ 500 MHz vs reports/flop_energy.md | agrees | 0.31 (E_max_above_mean_fJ) |
| qs_saffr_1 slow 100 MHz vs build/flop_energy | agrees | 0.35 (E_max_above_mean_fJ) |
| qs_saffr_1 slow 100 MHz vs reports/flop_energy.md | agrees | 0.24 (E_max_above_mean_fJ) |
| qs_saffr_1 slow 500 MHz vs build/flop_energy | agrees | 0.04 (nsd) |
| qs_saffr_1 slow 500 MHz vs reports/flop_energy.md | agrees | 0.07 (E_min_below_mean_fJ) |
| qs_saffsc_1 typ 100 MHz vs build/flop_energy | agrees | 0.15 (ned) |
| qs_saffsc_1 typ 100 MHz vs reports/flop_energy.md | agrees | 0.15 (ned) |
| qs_saffsc_1 typ 100 MHz vs README | agrees | 0.15 (ned) |
| qs_saffsc_1 typ 500 MHz vs build/flop_energy | agrees | 0.04 (ned) |
| qs_saffsc_1 typ 500 MHz vs reports/flop_energy.md | agrees | 0.04 (ned) |
| qs_saffsc_1 slow 100 MHz vs build/flop_energy | agrees | 0.19 (E_max_above_mean_fJ) |
| qs_saffsc_1 slow 100 MHz vs reports/flop_energy.md | agrees | 0.09 (E_max_above_mean_fJ) |
| qs_saffsc_1 slow 500 MHz vs build/flop_energy | agrees | 0.03 (E_min_below_mean_fJ) |
| qs_saffsc_1 slow 500 MHz vs reports/flop_energy.md | agrees | 0.08 (nsd) |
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

bench errors qs_saffsc_1 typ 100 MHz:

- qs_saffsc_1 typ 100 MHz const0 cycle 2: shows 1 after capturing 0
- qs_saffsc_1 typ 100 MHz pairs cycle 32: shows 1 after capturing 0
- qs_saffsc_1 typ 100 MHz pairs cycle 34: shows 1 after capturing 0

bench errors qs_saffsc_1 typ 500 MHz:

- qs_saffsc_1 typ 500 MHz pairs cycle 32: shows 1 after capturing 0

bench errors qs_saffsc_1 slow 100 MHz:

- qs_saffsc_1 slow 100 MHz const0 cycle 2: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz toggle cycle 8: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz random cycle 13: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 24: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 26: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 29: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 31: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 32: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 33: shows 1 after capturing 0
- qs_saffsc_1 slow 100 MHz pairs cycle 34: shows 1 after capturing 0

bench errors qs_saffsc_1 slow 500 MHz:

- qs_saffsc_1 slow 500 MHz const1 cycle 5: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz toggle cycle 9: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz random cycle 12: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz random cycle 14: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz random cycle 15: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz random cycle 16: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz random cycle 17: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz pairs cycle 20: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz pairs cycle 21: shows 0 after capturing 1
- qs_saffsc_1 slow 500 MHz pairs cycle 22: shows 0 after capturing 1
