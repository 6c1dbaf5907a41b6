# Capacitance balance of complementary nodes

From Magic's extraction (cthresh 0). Wiring: every extracted C on the node (coupling counted fully). Terminals: charge each MOS terminal on the node draws swinging 0 -> VDD, the device's other terminals at its source rail, bulk at its rail (kit models, ngspice, typ corner); C = Q / VDD. Verdict: |Ca - Cb| <= max(2 % of the larger, 0.05 fF). Convention in full: qs/signoff/balance.py.

## qs_and2_sabl_1

Netlist: `build/pex/qs_and2_sabl_1.spice`

| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |
|---|---|---|---|---|---|---|
| Z | - | - | - | ZN | - | MISSING: no net of this name |
| ZN | - | - | - | Z | - | MISSING: no net of this name |
| D | - | - | - | DN | - | MISSING: no net of this name |
| DN | - | - | - | D | - | MISSING: no net of this name |
| Y | 2.314 | 1.187 | 3.502 | Y_N | 34.13 | FAIL |
| Y_N | 4.129 | 1.187 | 5.317 | Y | 34.13 | FAIL |

One ngspice run, 4 terminal measurements, 0.3 s.
