# Flip-flop energy: ours beside the kit's

qs/signoff/flop_energy.py. Same data for every cell: D constant 0, constant 1, toggling, seeded random (6 cycles, D changes in 3) and every ordered (previous, current) pair of the input state (D; D and SI / SCD for the scan cells). Ours: D/D_N dual rail, rising 150 ps after the CLK rise and falling 150 ps after the CLK fall (capture at the CLK fall); SE low, SI/SI_N an independent random stream. Kit: single-rail D set 150 ps after its capture edge (CLK rise); SCE low, SCD that stream, RESET_B (and SET_B) high. 5 fF on Q and Q_N. Netlists: ours Magic's extraction (build/pex), the kit cells extracted with Magic from the kit GDS.
E: energy per cycle from VDD (100 ps before a CLK rise to as long before the next) over every measured cycle of every pattern; NED = (Emax - Emin) / Emax, NSD = sigma / mean of it; E CLK pin: net energy the CLK source delivers; E random data: the random pattern's mean, VDD + CLK pin. clk->Q: CLK 50 % rising to the output's 50 %, worst over the cycles; ours: rise = Q rising (a 1), fall = Q_N rising (a 0); kit: Q rising / falling. Inner spread: ours' M, MN, A1, A2, T at the CLK rise, max - min over the cycles holding the same value. Area: ours SPEC sites x 0.48 um x 7.56 um, the kit's LEF SIZE. Captures: every captured value checked against D.

## Summary

| cell | corner | MHz | E from VDD, mean [min..max] (fJ) | E CLK pin (fJ) | E VDD + CLK (fJ) | E random data, VDD + CLK (fJ) | NED | NSD | clk->Q rise / fall (ps) | inner spread (mV) | area (um2) | captures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| qs_saffr_1 | typ | 100 | 62.20 [61.44..64.55] | 4.19 | 66.39 | 66.05 | 0.0481 | 0.0160 | 278.6 / 277.9 | 2.7 | 65.3 | ok |
| qs_saffr_1 | typ | 500 | 61.27 [60.54..63.59] | 3.97 | 65.23 | 64.91 | 0.0480 | 0.0160 | 273.7 / 271.4 | 2.5 | 65.3 | ok |
| qs_saffr_1 | slow | 100 | 50.87 [49.98..53.56] | 3.52 | 54.39 | 53.96 | 0.0669 | 0.0227 | 448.4 / 445.9 | 1.4 | 65.3 | ok |
| qs_saffr_1 | slow | 500 | 48.78 [48.39..49.52] | 3.15 | 51.94 | 51.92 | 0.0230 | 0.0081 | 436.0 / 447.4 | 60.3 | 65.3 | ok |
| sg13g2_dfrbp_1 | typ | 100 | 50.44 [26.93..74.73] | 1.89 | 52.33 | 52.25 | 0.6397 | 0.3611 | 219.0 / 211.6 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | typ | 500 | 50.37 [26.93..74.56] | 1.89 | 52.25 | 52.17 | 0.6388 | 0.3604 | 219.1 / 211.8 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | slow | 100 | 40.57 [21.64..60.41] | 1.55 | 42.12 | 42.08 | 0.6418 | 0.3609 | 340.1 / 335.0 | n/a | 52.6 | ok |
| sg13g2_dfrbp_1 | slow | 500 | 40.47 [21.63..60.20] | 1.54 | 42.01 | 41.97 | 0.6407 | 0.3601 | 340.3 / 335.3 | n/a | 52.6 | ok |
| qs_saffsc_1 | typ | 100 | 83.95 [79.28..90.90] | 5.13 | 89.08 | 87.10 | 0.1278 | 0.0507 | 278.5 / 332.6 | 0.8 | 83.5 | ok |
| qs_saffsc_1 | typ | 500 | 78.73 [75.18..84.07] | 4.45 | 83.19 | 81.82 | 0.1057 | 0.0452 | 275.3 / 330.8 | 63.3 | 83.5 | ok |
| qs_saffsc_1 | slow | 100 | 67.66 [64.20..74.67] | 4.09 | 71.75 | 69.77 | 0.1401 | 0.0464 | 448.3 / 536.6 | 1083.2 | 83.5 | WRONG |
| qs_saffsc_1 | slow | 500 | 53.57 [42.25..58.87] | 2.85 | 56.41 | 53.94 | 0.2823 | 0.0971 | n/a / 528.1 | 506.7 | 83.5 | WRONG |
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
| flip-flop NED <= 2 %: qs_saffr_1 slow 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffr_1 slow 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_dfrbp_1: qs_saffr_1 slow 500 MHz | NO |
| flip-flop area <= 1.2 x sg13g2_sdfbbp_1: qs_saffsc_1 | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz | yes |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz | yes |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 typ 500 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz | yes |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 100 MHz | NO |
| flip-flop NED <= 2 %: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop energy per cycle <= sg13g2_dfrbp_1 random data: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop clk->Q rise <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz | NO |
| flip-flop clk->Q fall <= sg13g2_sdfbbp_1: qs_saffsc_1 slow 500 MHz | NO |

## Energy per pattern from VDD, mean (fJ)

| cell | corner | MHz | const0 | const1 | toggle | random | pairs |
|---|---|---|---|---|---|---|---|
| qs_saffr_1 | typ | 100 | 64.52 | 61.44 | 62.07 | 61.75 | 62.53 |
| qs_saffr_1 | typ | 500 | 63.57 | 60.55 | 61.11 | 60.83 | 61.60 |
| qs_saffr_1 | slow | 100 | 53.52 | 49.99 | 50.75 | 50.34 | 51.27 |
| qs_saffr_1 | slow | 500 | 49.52 | 48.39 | 48.77 | 48.66 | 48.88 |
| sg13g2_dfrbp_1 | typ | 100 | 26.93 | 27.10 | 74.04 | 50.36 | 50.48 |
| sg13g2_dfrbp_1 | typ | 500 | 26.93 | 27.11 | 73.88 | 50.29 | 50.41 |
| sg13g2_dfrbp_1 | slow | 100 | 21.64 | 21.77 | 59.56 | 40.53 | 40.56 |
| sg13g2_dfrbp_1 | slow | 500 | 21.63 | 21.77 | 59.35 | 40.42 | 40.47 |
| qs_saffsc_1 | typ | 100 | 90.88 | 79.28 | 83.98 | 82.09 | 84.51 |
| qs_saffsc_1 | typ | 500 | 83.76 | 75.21 | 78.66 | 77.45 | 79.13 |
| qs_saffsc_1 | slow | 100 | 70.14 | 64.23 | 68.61 | 65.76 | 68.31 |
| qs_saffsc_1 | slow | 500 | 58.74 | 55.40 | 54.91 | 51.29 | 53.81 |
| sg13g2_sdfbbp_1 | typ | 100 | 28.82 | 28.74 | 78.64 | 52.94 | 53.34 |
| sg13g2_sdfbbp_1 | typ | 500 | 28.83 | 28.75 | 78.49 | 52.87 | 53.28 |
| sg13g2_sdfbbp_1 | slow | 100 | 23.19 | 23.13 | 63.06 | 42.58 | 42.83 |
| sg13g2_sdfbbp_1 | slow | 500 | 23.17 | 23.12 | 62.88 | 42.49 | 42.73 |
