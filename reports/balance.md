# Capacitance balance of complementary nodes

From Magic's extraction (cthresh 0). Wiring: every extracted C on the node (coupling counted fully). Terminals: charge each MOS terminal on the node draws swinging 0 -> VDD, the device's other terminals at its source rail, bulk at its rail (kit models, ngspice, typ corner); C = Q / VDD. Verdict: |Ca - Cb| <= max(2 % of the larger, 0.05 fF). Convention in full: qs/signoff/balance.py.

## qs_and2_sabl_1

Netlist: `build/pex/qs_and2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.200 | 4.757 | 8.957 | ZN | 0.05 | ok |
| ZN | 4.196 | 4.757 | 8.953 | Z | 0.05 | ok |
| D | 1.257 | 1.576 | 2.833 | DN | 0.35 | ok |
| DN | 1.247 | 1.576 | 2.823 | D | 0.35 | ok |
| Y | 1.760 | 1.188 | 2.948 | Y_N | 0.05 | ok |
| Y_N | 1.762 | 1.188 | 2.949 | Y | 0.05 | ok |

One ngspice run, 25 terminal measurements, 0.7 s.

## qs_xor2_sabl_1

Netlist: `build/pex/qs_xor2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.190 | 4.757 | 8.947 | ZN | 0.03 | ok |
| ZN | 4.188 | 4.757 | 8.945 | Z | 0.03 | ok |
| D | 1.236 | 1.576 | 2.812 | DN | 0.10 | ok |
| DN | 1.233 | 1.576 | 2.809 | D | 0.10 | ok |
| Y | 1.760 | 1.188 | 2.947 | Y_N | 0.03 | ok |
| Y_N | 1.761 | 1.188 | 2.948 | Y | 0.03 | ok |
| n1 | 1.950 | 1.384 | 3.334 | n2 | 0.19 | ok |
| n2 | 1.956 | 1.384 | 3.340 | n1 | 0.19 | ok |

One ngspice run, 27 terminal measurements, 0.7 s.
