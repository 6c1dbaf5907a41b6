# Independent Liberty check

Written by `python3 -m qs.signoff.arc` (method and tolerances: qs/signoff/arc.py). Every entry type
of every cell at three table points, typ and slow; the closest call per entry type, as the
fraction of its tolerance used (1.00 = at the limit).

## quiet_slice_typ_1p20V_25C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_and2_sabl_1 | A->Y | heavy | 2.03228 | 2.03779 | 0.05 |
| cell_fall | qs_and2_sabl_1 | CLK->Y_N | heavy | 1.99726 | 1.9931 | 0.04 |
| rise_transition | qs_and2_sabl_1 | B_N->Y_N | light | 0.067115 | 0.06779 | 0.20 |
| fall_transition | qs_xor2_sabl_1 | CLK->Y_N | light | 0.0493911 | 0.05037 | 0.39 |
| rise_power | qs_xor2_sabl_1 | CLK->Y | heavy | 0.00949259 | 0.00945492 | 0.08 |
| fall_power | qs_xor2_sabl_1 | CLK->Y_N | heavy | 0.0336221 | 0.0325973 | 0.63 |
| rise_capacitance | qs_xor2_sabl_1 | CLK |  | 0.0122505 | 0.0122129 | 0.03 |
| fall_capacitance | qs_and2_sabl_1 | B |  | 0.00255185 | 0.0025469 | 0.02 |
| capacitance | qs_xor2_sabl_1 | CLK |  | 0.0121083 | 0.0120862 | 0.02 |
| leakage | qs_and2_sabl_1 | CLK&A&!A_N&B&!B_N |  | 179.876 | 179.876 | 0.00 |
| cell_leakage_power | qs_xor2_sabl_1 | mean |  | 170.766 | 170.766 | 0.00 |

231 figures compared, 0 outside tolerance; 0 structural differences.

## quiet_slice_slow_1p08V_125C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_xor2_sabl_1 | A_N->Y_N | heavy | 3.12215 | 3.12798 | 0.04 |
| cell_fall | qs_and2_sabl_1 | CLK->Y_N | heavy | 3.00514 | 3.01174 | 0.04 |
| rise_transition | qs_xor2_sabl_1 | B->Y_N | light | 0.11359 | 0.11481 | 0.21 |
| fall_transition | qs_xor2_sabl_1 | CLK->Y | light | 0.078303 | 0.08027 | 0.49 |
| rise_power | qs_xor2_sabl_1 | CLK->Y | heavy | 0.00679159 | 0.00674568 | 0.09 |
| fall_power | qs_and2_sabl_1 | CLK->Y_N | heavy | 0.0239245 | 0.0234014 | 0.45 |
| rise_capacitance | qs_xor2_sabl_1 | CLK |  | 0.0119977 | 0.0119629 | 0.03 |
| fall_capacitance | qs_xor2_sabl_1 | B |  | 0.00135306 | 0.00134933 | 0.03 |
| capacitance | qs_and2_sabl_1 | A |  | 0.00169416 | 0.0016908 | 0.02 |
| leakage | qs_and2_sabl_1 | CLK&!A&A_N&!B&B_N |  | 905.894 | 905.894 | 0.00 |
| cell_leakage_power | qs_and2_sabl_1 | mean |  | 866.87 | 866.87 | 0.00 |

231 figures compared, 0 outside tolerance; 0 structural differences.

Bench errors: 0. Wall time 50 s with 4 ngspice processes.
