# Independent Liberty check

Written by `python3 -m qs.signoff.arc` (method and tolerances: qs/signoff/arc.py). Every entry type
of every cell at three table points, typ and slow; the closest call per entry type, as the
fraction of its tolerance used (1.00 = at the limit).

## quiet_slice_typ_1p20V_25C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_xor2_sabl_1 | A_N->Y_N | heavy | 1.99257 | 1.99714 | 0.05 |
| cell_fall | qs_xor2_sabl_1 | CLK->Y | heavy | 1.99061 | 1.98714 | 0.03 |
| rise_transition | qs_xor2_sw1_1 | A->Y_N | light | 0.0778351 | 0.07868 | 0.21 |
| fall_transition | qs_and2_sw2_1 | CLK->Y_N | light | 0.0436958 | 0.04472 | 0.46 |
| rise_power | qs_and2_sw2_1 | CLK->Y_N | heavy | 0.0123432 | 0.0124673 | 0.20 |
| fall_power | qs_and2_sw2_1 | CLK->Y_N | heavy | 0.0439683 | 0.0425863 | 0.65 |
| rise_capacitance | qs_xor2_sabl_1 | CLK |  | 0.0124417 | 0.0123977 | 0.04 |
| fall_capacitance | qs_and2_sw2_1 | A_N |  | 0.00138341 | 0.00137935 | 0.03 |
| capacitance | qs_and2_sw2_1 | A_N |  | 0.00177606 | 0.00177172 | 0.02 |
| leakage | qs_and2_sw2_1 | !CLK&!A&!A_N&!B&!B_N |  | 148.813 | 148.851 | 0.00 |
| cell_leakage_power | qs_and2_sw2_1 | mean |  | 198.856 | 198.864 | 0.00 |

693 figures compared, 0 outside tolerance; 0 structural differences.

## quiet_slice_slow_1p08V_125C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_and2_sabl_1 | B_N->Y_N | heavy | 3.41839 | 3.42419 | 0.03 |
| cell_fall | qs_and2_sabl_1 | CLK->Y_N | heavy | 3.00852 | 3.01659 | 0.05 |
| rise_transition | qs_and2_sw1_1 | A_N->Y_N | light | 0.127233 | 0.1286 | 0.21 |
| fall_transition | qs_and2_sw2_1 | CLK->Y | light | 0.0702456 | 0.07213 | 0.52 |
| rise_power | qs_and2_sw1_1 | CLK->Y_N | heavy | 0.0104547 | 0.0104047 | 0.10 |
| fall_power | qs_and2_sabl_1 | CLK->Y_N | heavy | 0.0240515 | 0.0235105 | 0.46 |
| rise_capacitance | qs_xor2_sw1_1 | CLK |  | 0.020064 | 0.0199993 | 0.03 |
| fall_capacitance | qs_xor2_sw1_1 | B |  | 0.00139149 | 0.0013868 | 0.03 |
| capacitance | qs_and2_sabl_1 | A |  | 0.00169545 | 0.00169071 | 0.03 |
| leakage | qs_xor2_sw1_1 | CLK&!A&A_N&!B&B_N |  | 1549.22 | 1549.22 | 0.00 |
| cell_leakage_power | qs_and2_sw2_1 | mean |  | 1040.74 | 1040.74 | 0.00 |

693 figures compared, 0 outside tolerance; 0 structural differences.

Bench errors: 0. Wall time 183 s with 4 ngspice processes.
