# Memory effect and energy per input pair

Drive: input rails rise/fall 150 ps after CLK rises/falls; 1 ns precharge + 1 ns evaluation; 5 fF on each output; 2 settling cycles of the previous value.
Vn: inner node at CLK 50 % rising of the current evaluation. E: supply energy from that edge over one period (current evaluation + following precharge). Delay: CLK 50 % to the rising output 50 % (includes the input lag).
Memory effect: for each current input, max-min of Vn over the previous inputs; largest shown.

## qs_and2_sabl_1 typ (typ_1p20V_25C)

Netlist: `build/pex/qs_and2_sabl_1.spice`

| prev | cur | Vn1 (V) | Vn2 (V) | E (fJ) | delay (ps) | out |
|---|---|---|---|---|---|---|
| 00 | 00 | 0.122 | -0.151 | 46.95 | 447.8 | Y_N |
| 00 | 01 | 0.122 | -0.151 | 45.75 | 446.3 | Y_N |
| 00 | 10 | 0.122 | -0.151 | 47.05 | 445.9 | Y_N |
| 00 | 11 | 0.122 | -0.151 | 45.02 | 531.2 | Y |
| 01 | 00 | -0.067 | -0.081 | 46.85 | 439.6 | Y_N |
| 01 | 01 | -0.067 | -0.081 | 45.63 | 440.4 | Y_N |
| 01 | 10 | -0.067 | -0.081 | 47.02 | 442.0 | Y_N |
| 01 | 11 | -0.067 | -0.081 | 44.98 | 526.8 | Y |
| 10 | 00 | 0.012 | -0.044 | 46.90 | 444.4 | Y_N |
| 10 | 01 | 0.012 | -0.044 | 45.68 | 443.1 | Y_N |
| 10 | 10 | 0.012 | -0.044 | 47.00 | 444.4 | Y_N |
| 10 | 11 | 0.012 | -0.044 | 45.00 | 528.9 | Y |
| 11 | 00 | 0.049 | 0.007 | 46.92 | 447.8 | Y_N |
| 11 | 01 | 0.049 | 0.007 | 45.71 | 444.9 | Y_N |
| 11 | 10 | 0.049 | 0.007 | 47.01 | 447.0 | Y_N |
| 11 | 11 | 0.049 | 0.007 | 45.00 | 530.0 | Y |

NED 0.0440, NSD 0.0184, memory effect 189 mV (n1 189 mV, n2 158 mV)

## qs_and2_sabl_1 slow (slow_1p08V_125C)

Netlist: `build/pex/qs_and2_sabl_1.spice`

| prev | cur | Vn1 (V) | Vn2 (V) | E (fJ) | delay (ps) | out |
|---|---|---|---|---|---|---|
| 00 | 00 | 0.024 | -0.189 | 36.15 | 622.1 | Y_N |
| 00 | 01 | 0.024 | -0.189 | 35.38 | 625.0 | Y_N |
| 00 | 10 | 0.024 | -0.189 | 36.16 | 621.3 | Y_N |
| 00 | 11 | 0.024 | -0.189 | 33.91 | 785.1 | Y |
| 01 | 00 | -0.134 | -0.156 | 36.11 | 607.9 | Y_N |
| 01 | 01 | -0.134 | -0.156 | 35.32 | 615.2 | Y_N |
| 01 | 10 | -0.134 | -0.156 | 36.26 | 618.7 | Y_N |
| 01 | 11 | -0.134 | -0.156 | 33.95 | 776.2 | Y |
| 10 | 00 | -0.065 | -0.115 | 36.12 | 616.6 | Y_N |
| 10 | 01 | -0.065 | -0.115 | 35.35 | 620.1 | Y_N |
| 10 | 10 | -0.065 | -0.115 | 36.19 | 621.2 | Y_N |
| 10 | 11 | -0.065 | -0.115 | 33.93 | 779.7 | Y |
| 11 | 00 | -0.002 | -0.064 | 36.12 | 625.8 | Y_N |
| 11 | 01 | -0.002 | -0.064 | 35.37 | 625.2 | Y_N |
| 11 | 10 | -0.002 | -0.064 | 36.14 | 626.1 | Y_N |
| 11 | 11 | -0.002 | -0.064 | 33.91 | 783.2 | Y |

NED 0.0650, NSD 0.0258, memory effect 158 mV (n1 158 mV, n2 125 mV)
