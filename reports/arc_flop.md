# Flip-flop Liberty entries re-measured (independent bench)

Netlists: pex; corners: slow, typ.

`python3 -m qs.signoff.arc_flop` (conditions and tolerances: its docstring). Per cell, corner and
entry type: the largest |.lib - bench| as a share of the tolerance (1.00 = at the limit).

| cell | corner | entry | worst where | .lib | bench | |d| / limit | ok |
|---|---|---|---|---|---|---|---|
| qs_saffr_1 | slow | capacitance | CLK  | 0.01722 | 0.017089 | 0.08 | yes |
| qs_saffr_1 | slow | cell_fall | CLK->Q falling_edge heavy | 2.9183 | 2.8353 | 0.58 | yes |
| qs_saffr_1 | slow | cell_leakage_power | mean  | 1480.9 | 1516.3 | 0.23 | yes |
| qs_saffr_1 | slow | cell_rise | CLK->Q_N rising_edge light | 0.42106 | 0.41321 | 0.38 | yes |
| qs_saffr_1 | slow | fall_capacitance | CLK  | 0.017348 | 0.017132 | 0.13 | yes |
| qs_saffr_1 | slow | fall_constraint | D_N setup_falling middle | -0.81014 | -0.81773 | 0.19 | yes |
| qs_saffr_1 | slow | fall_power | CLK->Q heavy | 0.029514 | 0.03096 | 0.93 | yes |
| qs_saffr_1 | slow | fall_transition | CLK->Q falling_edge middle | 0.58582 | 0.55972 | 0.93 | yes |
| qs_saffr_1 | slow | leakage | CLK&RESET_B&!Q&Q_N  | 1462.6 | 1535.2 | 0.47 | yes |
| qs_saffr_1 | slow | min_pulse_width_high | CLK  | 1.2428 | 1.2311 | 0.19 | yes |
| qs_saffr_1 | slow | min_pulse_width_low | CLK  | 0.81395 | 0.80632 | 0.19 | yes |
| qs_saffr_1 | slow | rise_capacitance | RESET_B  | 0.0071643 | 0.0070867 | 0.11 | yes |
| qs_saffr_1 | slow | rise_constraint | D_N setup_falling light | -0.087502 | -0.089963 | 0.49 | yes |
| qs_saffr_1 | slow | rise_power | CLK->Q_N light | 0.014667 | 0.013981 | 0.98 | yes |
| qs_saffr_1 | slow | rise_transition | RESET_B->Q_N clear light | 0.13482 | 0.13975 | 0.71 | yes |
| qs_saffr_1 | typ | capacitance | CLK  | 0.017571 | 0.01749 | 0.05 | yes |
| qs_saffr_1 | typ | cell_fall | CLK->Q falling_edge heavy | 1.8692 | 1.7854 | 0.94 | yes |
| qs_saffr_1 | typ | cell_leakage_power | mean  | 282.5 | 290.18 | 0.26 | yes |
| qs_saffr_1 | typ | cell_rise | CLK->Q_N rising_edge light | 0.25527 | 0.25383 | 0.11 | yes |
| qs_saffr_1 | typ | fall_capacitance | CLK  | 0.017698 | 0.017567 | 0.07 | yes |
| qs_saffr_1 | typ | fall_constraint | D_N setup_falling light | -0.24772 | -0.25004 | 0.19 | yes |
| qs_saffr_1 | typ | fall_power | CLK->Q heavy | 0.038536 | 0.040214 | 0.83 | yes |
| qs_saffr_1 | typ | fall_transition | CLK->Q falling_edge middle | 0.3514 | 0.33607 | 0.91 | yes |
| qs_saffr_1 | typ | leakage | !CLK&!RESET_B  | 352.1 | 387.52 | 0.91 | yes |
| qs_saffr_1 | typ | min_pulse_width_high | CLK  | 0.81122 | 0.80361 | 0.19 | yes |
| qs_saffr_1 | typ | min_pulse_width_low | RESET_B  | 0.68818 | 0.68401 | 0.12 | yes |
| qs_saffr_1 | typ | rise_capacitance | RESET_B  | 0.0072117 | 0.0071794 | 0.05 | yes |
| qs_saffr_1 | typ | rise_constraint | RESET_B recovery_falling middle | 0.10996 | 0.10893 | 0.19 | yes |
| qs_saffr_1 | typ | rise_power | CLK->Q_N middle | 0.016427 | 0.015823 | 0.76 | yes |
| qs_saffr_1 | typ | rise_transition | RESET_B->Q_N clear light | 0.08576 | 0.08846 | 0.54 | yes |

## The bench's own figures

ns (times), fJ (internal energy), fF (capacitance), pW (leakage); tables at light / middle /
heavy (delays: slew x load; constraints: the diagonal of pin slew x CLK slew); a figure marked
< or > lies beyond the bracket the bisection searched (every probe passed / failed), = at the
search window's lower end (every probe passed down to it: the figure is that end).

| cell | corner | entry | light | middle | heavy |
|---|---|---|---|---|---|
| qs_saffr_1 | typ | CLK Q falling_edge cell_fall | 0.1927 | 0.5643 | 1.7854 |
| qs_saffr_1 | typ | CLK Q falling_edge fall_transition | 0.0606 | 0.3361 | 1.4035 |
| qs_saffr_1 | typ | CLK Q rising_edge cell_rise | 0.2517 | 0.6269 | 1.7420 |
| qs_saffr_1 | typ | CLK Q rising_edge rise_transition | 0.0830 | 0.4143 | 1.7094 |
| qs_saffr_1 | typ | CLK Q_N falling_edge cell_fall | 0.1935 | 0.5566 | 1.7682 |
| qs_saffr_1 | typ | CLK Q_N falling_edge fall_transition | 0.0661 | 0.3389 | 1.4053 |
| qs_saffr_1 | typ | CLK Q_N rising_edge cell_rise | 0.2538 | 0.6244 | 1.7354 |
| qs_saffr_1 | typ | CLK Q_N rising_edge rise_transition | 0.0866 | 0.4180 | 1.7053 |
| qs_saffr_1 | typ | RESET_B Q clear cell_fall | 0.2767 | 0.7015 | 2.1429 |
| qs_saffr_1 | typ | RESET_B Q clear fall_transition | 0.0837 | 0.3734 | 1.4482 |
| qs_saffr_1 | typ | RESET_B Q_N clear cell_rise | 0.5374 | 0.9949 | 3.0400 |
| qs_saffr_1 | typ | RESET_B Q_N clear rise_transition | 0.0885 | 0.4183 | 1.7238 |
| qs_saffr_1 | typ | CLK Q fall_power | 38.06 | 37.93 | 40.21 |
| qs_saffr_1 | typ | CLK Q rise_power | 15.72 | 15.02 | 17.54 |
| qs_saffr_1 | typ | CLK Q_N fall_power | 36.99 | 36.30 | 38.43 |
| qs_saffr_1 | typ | CLK Q_N rise_power | 17.19 | 15.82 | 18.34 |
| qs_saffr_1 | typ | RESET_B Q_N rise_power | 73.84 | 125.40 | 293.49 |
| qs_saffr_1 | typ | D hold_falling fall_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | typ | D hold_falling rise_constraint | 0.2936 | 0.4380 | 0.6751 |
| qs_saffr_1 | typ | D setup_falling fall_constraint | -0.1530 | -0.6750 | -2.2129 |
| qs_saffr_1 | typ | D setup_falling rise_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | typ | D_N hold_falling fall_constraint | 0.0387 | -0.0974 | -0.8746 |
| qs_saffr_1 | typ | D_N hold_falling rise_constraint | 0.2075 | 0.3668 | 0.5757 |
| qs_saffr_1 | typ | D_N setup_falling fall_constraint | -0.2500 | -0.7838 | -2.3971 |
| qs_saffr_1 | typ | D_N setup_falling rise_constraint | -0.0995 | -0.4213 | -1.1092 |
| qs_saffr_1 | typ | RESET_B recovery_falling rise_constraint | 0.1038 | 0.1089 | 0.1779 |
| qs_saffr_1 | typ | RESET_B removal_falling rise_constraint | =-0.6280 | -0.1110 | -0.1760 |
| qs_saffr_1 | typ | CLK min_pulse_width_high | | 0.8036 | |
| qs_saffr_1 | typ | CLK min_pulse_width_low | | =0.5517 | |
| qs_saffr_1 | typ | RESET_B min_pulse_width_low | | 0.6840 | |
| qs_saffr_1 | typ | CLK capacitance | | 17.490 | |
| qs_saffr_1 | typ | CLK fall_capacitance | | 17.567 | |
| qs_saffr_1 | typ | CLK rise_capacitance | | 17.413 | |
| qs_saffr_1 | typ | D capacitance | | 1.505 | |
| qs_saffr_1 | typ | D fall_capacitance | | 1.649 | |
| qs_saffr_1 | typ | D rise_capacitance | | 1.360 | |
| qs_saffr_1 | typ | D_N capacitance | | 1.553 | |
| qs_saffr_1 | typ | D_N fall_capacitance | | 1.707 | |
| qs_saffr_1 | typ | D_N rise_capacitance | | 1.398 | |
| qs_saffr_1 | typ | RESET_B capacitance | | 7.766 | |
| qs_saffr_1 | typ | RESET_B fall_capacitance | | 8.352 | |
| qs_saffr_1 | typ | RESET_B rise_capacitance | | 7.179 | |
| qs_saffr_1 | typ | leakage !CLK&!RESET_B | | 387.5 | |
| qs_saffr_1 | typ | leakage !CLK&RESET_B | | 423.3 | |
| qs_saffr_1 | typ | leakage CLK&!RESET_B | | 70464648.0 | |
| qs_saffr_1 | typ | leakage CLK&RESET_B&!Q&Q_N | | 216.3 | |
| qs_saffr_1 | typ | leakage CLK&RESET_B&Q&!Q_N | | 231.0 | |
| qs_saffr_1 | slow | CLK Q falling_edge cell_fall | 0.3073 | 0.8412 | 2.8353 |
| qs_saffr_1 | slow | CLK Q falling_edge fall_transition | 0.0969 | 0.5597 | 2.3466 |
| qs_saffr_1 | slow | CLK Q rising_edge cell_rise | 0.4113 | 0.9768 | 2.7615 |
| qs_saffr_1 | slow | CLK Q rising_edge rise_transition | 0.1285 | 0.6408 | 2.6387 |
| qs_saffr_1 | slow | CLK Q_N falling_edge cell_fall | 0.3068 | 0.8283 | 2.8121 |
| qs_saffr_1 | slow | CLK Q_N falling_edge fall_transition | 0.1060 | 0.5662 | 2.3521 |
| qs_saffr_1 | slow | CLK Q_N rising_edge cell_rise | 0.4132 | 0.9716 | 2.7519 |
| qs_saffr_1 | slow | CLK Q_N rising_edge rise_transition | 0.1366 | 0.6479 | 2.6356 |
| qs_saffr_1 | slow | RESET_B Q clear cell_fall | 0.4507 | 1.0704 | 3.2779 |
| qs_saffr_1 | slow | RESET_B Q clear fall_transition | 0.1366 | 0.6152 | 2.3765 |
| qs_saffr_1 | slow | RESET_B Q_N clear cell_rise | 0.8689 | 1.4909 | 4.2055 |
| qs_saffr_1 | slow | RESET_B Q_N clear rise_transition | 0.1397 | 0.6473 | 2.6726 |
| qs_saffr_1 | slow | CLK Q fall_power | 30.23 | 30.38 | 30.96 |
| qs_saffr_1 | slow | CLK Q rise_power | 12.81 | 12.41 | 12.68 |
| qs_saffr_1 | slow | CLK Q_N fall_power | 29.33 | 28.91 | 29.46 |
| qs_saffr_1 | slow | CLK Q_N rise_power | 13.98 | 13.13 | 13.16 |
| qs_saffr_1 | slow | RESET_B Q_N rise_power | 58.49 | 93.81 | 214.42 |
| qs_saffr_1 | slow | D hold_falling fall_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | slow | D hold_falling rise_constraint | 0.6280 | 0.7825 | 1.1043 |
| qs_saffr_1 | slow | D setup_falling fall_constraint | -0.1144 | -0.6637 | -2.1697 |
| qs_saffr_1 | slow | D setup_falling rise_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | slow | D_N hold_falling fall_constraint | 0.0584 | -0.0239 | -0.6506 |
| qs_saffr_1 | slow | D_N hold_falling rise_constraint | 0.4505 | 0.6247 | 0.9682 |
| qs_saffr_1 | slow | D_N setup_falling fall_constraint | -0.2550 | -0.8177 | -2.4393 |
| qs_saffr_1 | slow | D_N setup_falling rise_constraint | -0.0900 | -0.5210 | -1.2799 |
| qs_saffr_1 | slow | RESET_B recovery_falling rise_constraint | 0.2210 | 0.1867 | 0.2617 |
| qs_saffr_1 | slow | RESET_B removal_falling rise_constraint | -0.5406 | -0.1857 | -0.2666 |
| qs_saffr_1 | slow | CLK min_pulse_width_high | | 1.2311 | |
| qs_saffr_1 | slow | CLK min_pulse_width_low | | 0.8063 | |
| qs_saffr_1 | slow | RESET_B min_pulse_width_low | | 0.8724 | |
| qs_saffr_1 | slow | CLK capacitance | | 17.089 | |
| qs_saffr_1 | slow | CLK fall_capacitance | | 17.132 | |
| qs_saffr_1 | slow | CLK rise_capacitance | | 17.046 | |
| qs_saffr_1 | slow | D capacitance | | 1.475 | |
| qs_saffr_1 | slow | D fall_capacitance | | 1.608 | |
| qs_saffr_1 | slow | D rise_capacitance | | 1.342 | |
| qs_saffr_1 | slow | D_N capacitance | | 1.522 | |
| qs_saffr_1 | slow | D_N fall_capacitance | | 1.665 | |
| qs_saffr_1 | slow | D_N rise_capacitance | | 1.380 | |
| qs_saffr_1 | slow | RESET_B capacitance | | 7.714 | |
| qs_saffr_1 | slow | RESET_B fall_capacitance | | 8.341 | |
| qs_saffr_1 | slow | RESET_B rise_capacitance | | 7.087 | |
| qs_saffr_1 | slow | leakage !CLK&!RESET_B | | 1302.2 | |
| qs_saffr_1 | slow | leakage !CLK&RESET_B | | 1369.5 | |
| qs_saffr_1 | slow | leakage CLK&!RESET_B | | 33365395.8 | |
| qs_saffr_1 | slow | leakage CLK&RESET_B&!Q&Q_N | | 1535.2 | |
| qs_saffr_1 | slow | leakage CLK&RESET_B&Q&!Q_N | | 1644.2 | |

Structural differences and bench errors:

- none

Run times (s): qs_saffr_1 typ 239, qs_saffr_1 slow 242
