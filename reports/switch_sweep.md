# Switch-size sweep

Each switched gate redrawn with every switch size by its own generator description (qs/signoff/sweep.py), clean in the kit's DRC and LVS, extracted with Magic, and run through the memory-effect bench (100 MHz, 16 pairs, rails lagging CLK by 150 ps, 5 fF). Size: fingers a side x finger width; W: total switch width (both ends). E: energy per cycle from VDD plus the CLK pin's, mean over the 16 pairs; overhead: against the plain gate at the same corner. The sweep stops at a memory effect of 5 mV (both corners) or an overhead above +50 %. Committed: dual switch: the least energy overhead (worst corner) among the sizes with a memory effect of at most 5 mV at both corners; single switch: the smallest worst-corner memory effect among the sizes whose overhead stays below the committed dual switch's of the same gate at both corners (where the dual switch removes the effect for less energy, a wider single switch has no use) (marked *).

## qs_and2_sw1_1

Plain gate (qs_and2_sabl_1): memory effect typ 203.4 mV, slow 122.2 mV; NED typ 0.64 %, slow 0.66 %; E typ 45.72 fJ, slow 35.88 fJ

| size | W (um) | area (um2) | memory typ (mV) | memory slow (mV) | NED typ (%) | NED slow (%) | E typ (fJ) | overhead typ (%) | overhead slow (%) | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 x 0.30 | 0.60 | 79.8 | 133.48 | 105.11 | 0.936 | 1.823 | 49.57 | +8.4 | +6.7 | clean, match |
| 1 x 0.75 | 1.50 | 79.8 | 127.51 | 100.06 | 0.890 | 1.811 | 50.37 | +10.2 | +8.0 | clean, match |
| 2 x 0.75 | 3.00 | 83.5 | 112.66 | 84.90 | 0.931 | 1.707 | 52.65 | +15.1 | +11.9 | clean, match |
| 4 x 0.75 | 6.00 | 105.2 | 86.79 | 56.71 | 1.048 | 1.732 | 56.44 | +23.4 | +18.8 | clean, match |
| 6 x 0.75 | 9.00 | 127.0 | 70.21 | 36.74 | 1.193 | 1.835 | 59.62 | +30.4 | +25.5 | clean, match |
| 8 x 0.75 * | 12.00 | 148.8 | 55.02 | 23.22 | 1.323 | 1.983 | 62.46 | +36.6 | +32.5 | clean, match |
| 12 x 0.75 | 18.00 | 192.3 | 26.39 | 10.05 | 1.592 | 2.155 | 68.35 | +49.5 | +47.2 | clean, match |
| 16 x 0.75 | 24.00 | 235.9 | 12.08 | 5.78 | 1.817 | 2.244 | 75.19 | +64.4 | +62.2 | clean, match |

## qs_xor2_sw1_1

Plain gate (qs_xor2_sabl_1): memory effect typ 138.0 mV, slow 97.6 mV; NED typ 0.28 %, slow 0.28 %; E typ 44.64 fJ, slow 35.01 fJ

| size | W (um) | area (um2) | memory typ (mV) | memory slow (mV) | NED typ (%) | NED slow (%) | E typ (fJ) | overhead typ (%) | overhead slow (%) | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 x 0.30 | 0.60 | 79.8 | 31.14 | 31.83 | 0.381 | 0.830 | 48.46 | +8.6 | +7.2 | clean, match |
| 1 x 0.75 | 1.50 | 79.8 | 29.80 | 27.43 | 0.355 | 0.767 | 49.25 | +10.3 | +8.6 | clean, match |
| 2 x 0.75 * | 3.00 | 83.5 | 26.76 | 21.71 | 0.311 | 0.773 | 51.52 | +15.4 | +12.5 | clean, match |
| 4 x 0.75 | 6.00 | 105.2 | 36.06 | 25.09 | 0.448 | 0.889 | 55.34 | +24.0 | +19.6 | clean, match |
| 6 x 0.75 | 9.00 | 127.0 | 40.59 | 22.55 | 0.721 | 0.853 | 58.56 | +31.2 | +26.6 | clean, match |
| 8 x 0.75 | 12.00 | 148.8 | 41.10 | 17.92 | 0.977 | 0.773 | 61.46 | +37.7 | +33.9 | clean, match |
| 12 x 0.75 | 18.00 | 192.3 | 28.25 | 10.71 | 0.972 | 0.631 | 67.49 | +51.2 | +49.3 | clean, match |
| 16 x 0.75 | 24.00 | 235.9 | 14.63 | 7.19 | 0.631 | 0.528 | 74.43 | +66.8 | +64.8 | clean, match |

## qs_and2_sw2_1

Plain gate (qs_and2_sabl_1): memory effect typ 203.4 mV, slow 122.2 mV; NED typ 0.64 %, slow 0.66 %; E typ 45.72 fJ, slow 35.88 fJ

| size | W (um) | area (um2) | memory typ (mV) | memory slow (mV) | NED typ (%) | NED slow (%) | E typ (fJ) | overhead typ (%) | overhead slow (%) | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 x 0.30 * | 0.60 | 72.6 | 0.00 | 0.00 | 0.332 | 0.276 | 64.34 | +40.7 | +44.1 | clean, match |
| 1 x 0.50 | 1.00 | 72.6 | 0.00 | 0.00 | 0.356 | 0.319 | 65.10 | +42.4 | +46.6 | clean, match |
| 1 x 0.75 | 1.50 | 72.6 | 0.00 | 0.00 | 0.367 | 0.335 | 66.32 | +45.1 | +49.8 | clean, match |

## qs_xor2_sw2_1

Plain gate (qs_xor2_sabl_1): memory effect typ 138.0 mV, slow 97.6 mV; NED typ 0.28 %, slow 0.28 %; E typ 44.64 fJ, slow 35.01 fJ

| size | W (um) | area (um2) | memory typ (mV) | memory slow (mV) | NED typ (%) | NED slow (%) | E typ (fJ) | overhead typ (%) | overhead slow (%) | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 x 0.30 * | 0.60 | 72.6 | 0.00 | 0.00 | 0.137 | 0.148 | 63.19 | +41.6 | +45.1 | clean, match |
| 1 x 0.50 | 1.00 | 72.6 | 0.00 | 0.00 | 0.125 | 0.135 | 63.95 | +43.3 | +47.6 | clean, match |
| 1 x 0.75 | 1.50 | 72.6 | 0.00 | 0.00 | 0.114 | 0.120 | 65.16 | +46.0 | +50.9 | clean, match |
