# Capacitance balance of complementary nodes

From Magic's extraction (cthresh 0). Wiring: every extracted C on the node (coupling counted fully). Terminals: charge each MOS terminal on the node draws swinging 0 -> VDD, the device's other terminals at its source rail, bulk at its rail (kit models, ngspice, typ corner); C = Q / VDD. Verdict: |Ca - Cb| <= max(2 % of the larger, 0.05 fF). Convention in full: qs/signoff/balance.py.

## qs_and2_sabl_1

Netlist: `build/pex/qs_and2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.203 | 4.757 | 8.960 | ZN | 0.09 | ok |
| ZN | 4.195 | 4.757 | 8.952 | Z | 0.09 | ok |
| D | 1.428 | 1.576 | 3.004 | DN | 0.40 | ok |
| DN | 1.416 | 1.576 | 2.991 | D | 0.40 | ok |
| Y | 1.761 | 1.188 | 2.948 | Y_N | 0.04 | ok |
| Y_N | 1.762 | 1.188 | 2.949 | Y | 0.04 | ok |

One ngspice run, 25 terminal measurements, 0.6 s.

## qs_xor2_sabl_1

Netlist: `build/pex/qs_xor2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.305 | 4.757 | 9.063 | ZN | 0.05 | ok |
| ZN | 4.301 | 4.757 | 9.058 | Z | 0.05 | ok |
| D | 1.777 | 1.576 | 3.352 | DN | 0.11 | ok |
| DN | 1.773 | 1.576 | 3.349 | D | 0.11 | ok |
| Y | 1.761 | 1.188 | 2.948 | Y_N | 0.03 | ok |
| Y_N | 1.762 | 1.188 | 2.949 | Y | 0.03 | ok |
| n1 | 1.630 | 1.384 | 3.014 | n2 | 0.07 | ok |
| n2 | 1.628 | 1.384 | 3.012 | n1 | 0.07 | ok |

One ngspice run, 27 terminal measurements, 0.5 s.
