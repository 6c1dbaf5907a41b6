# Flip-flop energy: ours beside the kit's

qs/signoff/flop_energy.py. Same data for every cell: D constant 0, constant 1, toggling, seeded random (6 cycles, D changes in 3) and every ordered (previous, current) pair of the input state (D; D and SI / SCD for the scan cells). Ours: D/D_N dual rail, rising 150 ps after the CLK rise and falling 150 ps after the CLK fall (capture at the CLK fall); SE low, SI/SI_N an independent random stream. Kit: single-rail D set 150 ps after its capture edge (CLK rise); SCE low, SCD that stream, RESET_B (and SET_B) high. 5 fF on Q and Q_N. Netlists: ours Magic's extraction (build/pex), the kit cells extracted with Magic from the kit GDS.
E: energy per cycle from VDD (100 ps before a CLK rise to as long before the next) over every measured cycle of every pattern; NED = (Emax - Emin) / Emax, NSD = sigma / mean of it; E CLK pin: net energy the CLK source delivers; E random data: the random pattern's mean, VDD + CLK pin. clk->Q: CLK 50 % rising to the output's 50 %, worst over the cycles; ours: rise = Q rising (a 1), fall = Q_N rising (a 0); kit: Q rising / falling. Inner spread: ours' M, MN, A1, A2, T at the CLK rise, max - min over the cycles holding the same value. Area: ours SPEC sites x 0.48 um x 7.56 um, the kit's LEF SIZE. Captures: every captured value checked against D.

## Summary

| cell | corner | MHz | E from VDD, mean [min..max] (fJ) | E CLK pin (fJ) | E VDD + CLK (fJ) | E random data, VDD + CLK (fJ) | NED | NSD | clk->Q rise / fall (ps) | inner spread (mV) | area (um2) | captures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| qs_saffr_1 | typ | 100 | 65.78 [65.04..66.61] | 4.12 | 69.90 | 69.86 | 0.0236 | 0.0082 | 289.0 / 291.1 | 5.0 | 65.3 | ok |
| qs_saffr_1 | typ | 500 | 64.80 [64.02..65.63] | 3.88 | 68.68 | 68.65 | 0.0246 | 0.0087 | 283.3 / 284.3 | 5.5 | 65.3 | ok |
| qs_saffr_1 | slow | 100 | 53.80 [53.03..54.97] | 3.47 | 57.27 | 57.13 | 0.0353 | 0.0111 | 466.4 / 468.1 | 2.8 | 65.3 | ok |
| qs_saffr_1 | slow | 500 | 51.44 [51.25..51.65] | 3.08 | 54.52 | 54.58 | 0.0078 | 0.0031 | 454.3 / 457.7 | 6.1 | 65.3 | ok |
| qs_saffsc_1 | typ | 100 | 85.61 [81.99..93.33] | 5.97 | 91.58 | 89.51 | 0.1215 | 0.0429 | n/a / n/a | 1210.8 | 83.5 | WRONG |
| qs_saffsc_1 | typ | 500 | 79.33 [76.60..83.72] | 5.06 | 84.39 | 84.20 | 0.0850 | 0.0367 | n/a / n/a | 795.2 | 83.5 | WRONG |
| qs_saffsc_1 | slow | 100 | 67.35 [66.08..69.46] | 4.66 | 72.01 | 71.50 | 0.0487 | 0.0191 | n/a / n/a | 0.3 | 83.5 | WRONG |
| qs_saffsc_1 | slow | 500 | 57.45 [52.24..59.63] | 3.21 | 60.66 | 59.72 | 0.1239 | 0.0320 | n/a / n/a | 409.0 | 83.5 | WRONG |
| sg13g2_dfrbp_1 | typ | 100 | 50.44 [26.93..74.73] | 1.89 | 52.33 | 52.25 | 0.6397 | 0.3611 | 219.0 / 211.6 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | typ | 500 | 50.37 [26.93..74.56] | 1.89 | 52.25 | 52.17 | 0.6388 | 0.3604 | 219.1 / 211.8 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | slow | 100 | 40.57 [21.64..60.41] | 1.55 | 42.12 | 42.08 | 0.6418 | 0.3609 | 340.1 / 335.0 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | slow | 500 | 40.47 [21.63..60.20] | 1.54 | 42.01 | 41.97 | 0.6407 | 0.3601 | 340.3 / 335.3 | n/a | 52.6 | ok |
| sg13g2_sdfbbp_1 | typ | 100 | 53.31 [27.33..82.30] | 2.10 | 55.41 | 55.06 | 0.6679 | 0.3924 | 365.5 / 312.3 | n/a | 63.5 | ok |
| sg13g2_sdfbbp_1 | typ | 500 | 53.24 [27.31..82.14] | 2.10 | 55.34 | 54.99 | 0.6675 | 0.3919 | 365.6 / 312.5 | n/a | 63.5 | ok |
| sg13g2_sdfbbp_1 | slow | 100 | 42.82 [22.06..65.49] | 1.71 | 44.53 | 44.32 | 0.6631 | 0.3908 | 578.4 / 492.4 | n/a | 63.5 | ok |
| sg13g2_sdfbbp_1 | slow | 500 | 42.72 [22.01..65.23] | 1.71 | 44.43 | 44.22 | 0.6625 | 0.3903 | 578.6 / 492.9 | n/a | 63.5 | ok |

## Goals (ours; the figures are the summary's)

| goal | met |
|---|---|
| flip-flop area <= 1.2 x sg13g2_dfrbp_1: qs_saffr_1 | NO |
| flip-flop NED <= 2 %: qs_saffr_1 typ 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 typ 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 typ 100 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 typ 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffr_1 typ 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 typ 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 typ 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 typ 500 MHz | NO |
| flip-flop NED <= 2 %: qs_saffr_1 slow 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 slow 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 slow 100 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 slow 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffr_1 slow 500 MHz | yes |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 slow 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz | NO |
| flip-flop area <= 1.2 x sg13g2_sdfbbp_1: qs_saffsc_1 | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz | NO |

## Energy per pattern from VDD, mean (fJ)

| cell | corner | MHz | const0 | const1 | toggle | random | pairs |
|---|---|---|---|---|---|---|---|
| qs_saffr_1 | typ | 100 | 66.57 | 66.11 | 65.35 | 65.68 | 65.86 |
| qs_saffr_1 | typ | 500 | 65.62 | 65.14 | 64.35 | 64.71 | 64.88 |
| qs_saffr_1 | slow | 100 | 54.92 | 53.91 | 53.45 | 53.61 | 53.95 |
| qs_saffr_1 | slow | 500 | 51.64 | 51.56 | 51.29 | 51.44 | 51.45 |
| qs_saffsc_1 | typ | 100 | 92.73 | 82.00 | 86.94 | 83.68 | 85.94 |
| qs_saffsc_1 | typ | 500 | 76.60 | 77.00 | 80.27 | 79.17 | 79.59 |
| qs_saffsc_1 | slow | 100 | 67.85 | 66.10 | 68.04 | 66.84 | 67.50 |
| qs_saffsc_1 | slow | 500 | 58.84 | 52.24 | 58.46 | 56.61 | 57.88 |
| sg13g2_dfrbp_1 | typ | 100 | 26.93 | 27.10 | 74.04 | 50.36 | 50.48 |
| sg13g2_dfrbp_1 | typ | 500 | 26.93 | 27.11 | 73.88 | 50.29 | 50.41 |
| sg13g2_dfrbp_1 | slow | 100 | 21.64 | 21.77 | 59.56 | 40.53 | 40.56 |
| sg13g2_dfrbp_1 | slow | 500 | 21.63 | 21.77 | 59.35 | 40.42 | 40.47 |
| sg13g2_sdfbbp_1 | typ | 100 | 28.82 | 28.74 | 78.64 | 52.94 | 53.34 |
| sg13g2_sdfbbp_1 | typ | 500 | 28.83 | 28.75 | 78.49 | 52.87 | 53.28 |
| sg13g2_sdfbbp_1 | slow | 100 | 23.19 | 23.13 | 63.06 | 42.58 | 42.83 |
| sg13g2_sdfbbp_1 | slow | 500 | 23.17 | 23.12 | 62.88 | 42.49 | 42.73 |
