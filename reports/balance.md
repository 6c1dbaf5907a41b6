# Capacitance balance of complementary nodes

From Magic's extraction (cthresh 0). Wiring: every extracted C on the node (coupling counted fully). Terminals: charge each MOS terminal on the node draws swinging 0 -> VDD, the device's other terminals at its source rail, bulk at its rail (kit models, ngspice, typ corner); C = Q / VDD. Verdict: |Ca - Cb| <= max(2 % of the larger, 0.05 fF). Convention in full: qs/signoff/balance.py.

## qs_and2_sabl_1

Netlist: `build/pex/qs_and2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.208 | 4.757 | 8.965 | ZN | 0.14 | ok |
| ZN | 4.195 | 4.757 | 8.952 | Z | 0.14 | ok |
| D | 1.428 | 1.576 | 3.004 | DN | 0.04 | ok |
| DN | 1.429 | 1.576 | 3.005 | D | 0.04 | ok |
| Y | 1.761 | 1.188 | 2.948 | Y_N | 0.04 | ok |
| Y_N | 1.762 | 1.188 | 2.949 | Y | 0.04 | ok |

One ngspice run, 25 terminal measurements, 0.8 s.

## qs_xor2_sabl_1

Netlist: `build/pex/qs_xor2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.212 | 4.757 | 8.969 | ZN | 0.08 | ok |
| ZN | 4.205 | 4.757 | 8.962 | Z | 0.08 | ok |
| D | 1.311 | 1.576 | 2.887 | DN | 0.45 | ok |
| DN | 1.324 | 1.576 | 2.900 | D | 0.45 | ok |
| Y | 1.765 | 1.188 | 2.953 | Y_N | 0.03 | ok |
| Y_N | 1.766 | 1.188 | 2.953 | Y | 0.03 | ok |
| n1 | 1.660 | 1.384 | 3.044 | n2 | 0.83 | ok |
| n2 | 1.634 | 1.384 | 3.019 | n1 | 0.83 | ok |

One ngspice run, 27 terminal measurements, 1.1 s.

## qs_and2_sw1_1

Netlist: `build/pex/qs_and2_sw1_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.197 | 4.757 | 8.954 | ZN | 0.10 | ok |
| ZN | 4.188 | 4.757 | 8.945 | Z | 0.10 | ok |
| D | 1.421 | 1.576 | 2.997 | DN | 0.21 | ok |
| DN | 1.428 | 1.576 | 3.003 | D | 0.21 | ok |
| Y | 2.647 | 1.188 | 3.834 | Y_N | 0.03 | ok |
| Y_N | 2.648 | 1.188 | 3.835 | Y | 0.03 | ok |

One ngspice run, 25 terminal measurements, 0.9 s.

## qs_xor2_sw1_1

Netlist: `build/pex/qs_xor2_sw1_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.203 | 4.757 | 8.960 | ZN | 0.04 | ok |
| ZN | 4.200 | 4.757 | 8.957 | Z | 0.04 | ok |
| D | 1.305 | 1.576 | 2.880 | DN | 1.17 | ok |
| DN | 1.339 | 1.576 | 2.915 | D | 1.17 | ok |
| Y | 2.652 | 1.188 | 3.840 | Y_N | 0.02 | ok |
| Y_N | 2.653 | 1.188 | 3.841 | Y | 0.02 | ok |
| n1 | 5.602 | 3.689 | 9.290 | n2 | 1.21 | ok |
| n2 | 5.716 | 3.689 | 9.404 | n1 | 1.21 | ok |

One ngspice run, 31 terminal measurements, 1.2 s.

## qs_and2_sw2_1

Netlist: `build/pex/qs_and2_sw2_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.195 | 4.757 | 8.952 | ZN | 0.13 | ok |
| ZN | 4.183 | 4.757 | 8.940 | Z | 0.13 | ok |
| D | 1.421 | 1.576 | 2.996 | DN | 0.05 | ok |
| DN | 1.422 | 1.576 | 2.998 | D | 0.05 | ok |
| Y | 2.644 | 1.188 | 3.831 | Y_N | 0.03 | ok |
| Y_N | 2.645 | 1.188 | 3.832 | Y | 0.03 | ok |

One ngspice run, 25 terminal measurements, 1.1 s.

## qs_xor2_sw2_1

Netlist: `build/pex/qs_xor2_sw2_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | 4.199 | 4.757 | 8.956 | ZN | 0.07 | ok |
| ZN | 4.192 | 4.757 | 8.949 | Z | 0.07 | ok |
| D | 1.304 | 1.576 | 2.880 | DN | 0.46 | ok |
| DN | 1.317 | 1.576 | 2.893 | D | 0.46 | ok |
| Y | 2.648 | 1.188 | 3.836 | Y_N | 0.02 | ok |
| Y_N | 2.649 | 1.188 | 3.836 | Y | 0.02 | ok |
| n1 | 3.137 | 1.651 | 4.788 | n2 | 0.50 | ok |
| n2 | 3.113 | 1.651 | 4.764 | n1 | 0.50 | ok |

One ngspice run, 29 terminal measurements, 1.2 s.

## qs_saffr_1

Netlist: `build/pex/qs_saffr_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| M | 5.388 | 3.816 | 9.204 | MN | 5.37 | FAIL |
| MN | 5.910 | 3.816 | 9.726 | M | 5.37 | FAIL |
| A1 | 0.151 | 0.703 | 0.853 | A2 | 6.87 | FAIL |
| A2 | 0.214 | 0.703 | 0.916 | A1 | 6.87 | FAIL |
| C1 | 0.807 | 0.851 | 1.658 | C2 | 5.47 | FAIL |
| C2 | 0.716 | 0.851 | 1.567 | C1 | 5.47 | FAIL |
| Z | 7.672 | 5.058 | 12.730 | ZN | 0.02 | ok |
| ZN | 7.675 | 5.058 | 12.733 | Z | 0.02 | ok |
| X | 0.168 | 0.870 | 1.038 | XN | 7.06 | FAIL |
| XN | 0.247 | 0.870 | 1.117 | X | 7.06 | FAIL |
| Q | 5.891 | 2.214 | 8.105 | Q_N | 5.55 | FAIL |
| Q_N | 6.367 | 2.214 | 8.581 | Q | 5.55 | FAIL |

One ngspice run, 35 terminal measurements, 1.5 s.

## qs_saffsc_1

Netlist: `build/pex/qs_saffsc_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| M | 4.879 | 3.816 | 8.695 | MN | 17.49 | FAIL |
| MN | 6.721 | 3.816 | 10.538 | M | 17.49 | FAIL |
| A1 | 1.127 | 1.132 | 2.259 | A2 | 3.32 | FAIL |
| A2 | 1.052 | 1.132 | 2.184 | A1 | 3.32 | FAIL |
| C1 | 0.840 | 0.851 | 1.692 | C2 | 0.28 | ok |
| C2 | 0.835 | 0.851 | 1.687 | C1 | 0.28 | ok |
| Z | 8.478 | 5.058 | 13.536 | ZN | 0.32 | ok |
| ZN | 8.435 | 5.058 | 13.493 | Z | 0.32 | ok |
| X | 0.150 | 0.870 | 1.020 | XN | 8.74 | FAIL |
| XN | 0.248 | 0.870 | 1.118 | X | 8.74 | FAIL |
| Q | 7.325 | 2.214 | 9.539 | Q_N | 16.21 | FAIL |
| Q_N | 9.171 | 2.214 | 11.385 | Q | 16.21 | FAIL |

One ngspice run, 32 terminal measurements, 1.4 s.
