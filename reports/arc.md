# Independent Liberty check

Written by `python3 -m qs.signoff.arc` (method and tolerances: qs/signoff/arc.py). Every entry type
of every cell at three table points, typ and slow; the closest call per entry type, as the
fraction of its tolerance used (1.00 = at the limit).

## quiet_slice_typ_1p20V_25C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_and2_sabl_1 | A->Y | heavy | 2.03228 | 2.03723 | 0.05 |
| cell_fall | qs_and2_sabl_1 | CLK->Y_N | heavy | 1.99725 | 1.99098 | 0.06 |
| rise_transition | qs_and2_sabl_1 | A->Y | light | 0.062209 | 0.06299 | 0.25 |
| fall_transition | qs_xor2_sabl_1 | CLK->Y_N | light | 0.0493878 | 0.05037 | 0.39 |
| rise_power | qs_xor2_sabl_1 | CLK->Y | heavy | 0.0094447 | 0.00941028 | 0.07 |
| fall_power | qs_xor2_sabl_1 | CLK->Y | heavy | 0.0336657 | 0.032619 | 0.64 |
| rise_capacitance | qs_xor2_sabl_1 | CLK |  | 0.0122504 | 0.0122128 | 0.03 |
| fall_capacitance | qs_and2_sabl_1 | B |  | 0.00255245 | 0.00254696 | 0.02 |
| capacitance | qs_xor2_sabl_1 | CLK |  | 0.0121083 | 0.012086 | 0.02 |
| leakage | qs_and2_sabl_1 | CLK&A&!A_N&B&!B_N |  | 179.876 | 179.876 | 0.00 |
| cell_leakage_power | qs_xor2_sabl_1 | mean |  | 170.766 | 170.766 | 0.00 |

231 figures compared, 0 outside tolerance; 0 structural differences.

## quiet_slice_slow_1p08V_125C.lib

| entry | worst | where | point | .lib | bench | of tolerance |
|---|---|---|---|---|---|---|
| cell_rise | qs_and2_sabl_1 | B_N->Y_N | heavy | 3.41514 | 3.42301 | 0.05 |
| cell_fall | qs_and2_sabl_1 | CLK->Y_N | heavy | 3.00395 | 3.01164 | 0.05 |
| rise_transition | qs_and2_sabl_1 | A->Y | light | 0.101883 | 0.10293 | 0.20 |
| fall_transition | qs_xor2_sabl_1 | CLK->Y_N | light | 0.0783195 | 0.08017 | 0.46 |
| rise_power | qs_and2_sabl_1 | B_N->Y_N | heavy | 0.00626591 | 0.00606852 | 0.39 |
| fall_power | qs_and2_sabl_1 | CLK->Y | heavy | 0.0267419 | 0.0263066 | 0.33 |
| rise_capacitance | qs_and2_sabl_1 | CLK |  | 0.0116289 | 0.0115947 | 0.03 |
| fall_capacitance | qs_xor2_sabl_1 | B_N |  | 0.00135326 | 0.0013492 | 0.03 |
| capacitance | qs_xor2_sabl_1 | CLK |  | 0.0118602 | 0.0118384 | 0.02 |
| leakage | qs_and2_sabl_1 | CLK&!A&A_N&!B&B_N |  | 905.894 | 905.894 | 0.00 |
| cell_leakage_power | qs_and2_sabl_1 | mean |  | 866.87 | 866.87 | 0.00 |

231 figures compared, 0 outside tolerance; 0 structural differences.

Bench errors: 0. Wall time 147 s with 2 ngspice processes.
