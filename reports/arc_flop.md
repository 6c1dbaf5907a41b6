# Flip-flop Liberty entries re-measured (independent bench)

Netlists: pex; corners: slow, typ.

`python3 -m qs.signoff.arc_flop` (conditions and tolerances: its docstring). Per cell, corner and
entry type: the largest |.lib - bench| as a share of the tolerance (1.00 = at the limit).

| cell | corner | entry | worst where | .lib | bench | |d| / limit | ok |
|---|---|---|---|---|---|---|---|
| qs_saffr_1 | slow | capacitance | CLK  | 0.017224 | 0.017089 | 0.08 | yes |
| qs_saffr_1 | slow | cell_fall | CLK->Q_N falling_edge light | 0.33105 | 0.32251 | 0.53 | yes |
| qs_saffr_1 | slow | cell_leakage_power | mean  | 1445.2 | 1492.6 | 0.32 | yes |
| qs_saffr_1 | slow | cell_rise | CLK->Q_N rising_edge light | 0.44428 | 0.43572 | 0.39 | yes |
| qs_saffr_1 | slow | fall_capacitance | CLK  | 0.017336 | 0.017115 | 0.13 | yes |
| qs_saffr_1 | slow | fall_constraint | D setup_falling light | -0.12324 | -0.1244 | 0.19 | yes |
| qs_saffr_1 | slow | fall_power | CLK->Q_N heavy | 0.030019 | 0.030885 | 0.56 | yes |
| qs_saffr_1 | slow | fall_transition | CLK->Q falling_edge middle | 0.59659 | 0.56963 | 0.95 | yes |
| qs_saffr_1 | slow | leakage | CLK&RESET_B&!Q&Q_N  | 1448.9 | 1535.6 | 0.56 | yes |
| qs_saffr_1 | slow | min_pulse_width_high | CLK  | 1.2892 | 1.2771 | 0.19 | yes |
| qs_saffr_1 | slow | min_pulse_width_low | CLK  | 0.83034 | 0.82255 | 0.19 | yes |
| qs_saffr_1 | slow | rise_capacitance | RESET_B  | 0.0071904 | 0.0071133 | 0.11 | yes |
| qs_saffr_1 | slow | rise_constraint | D hold_falling middle | 0.80275 | 0.79523 | 0.19 | yes |
| qs_saffr_1 | slow | rise_power | CLK->Q_N light | 0.015694 | 0.014993 | 0.94 | yes |
| qs_saffr_1 | slow | rise_transition | RESET_B->Q_N clear light | 0.14209 | 0.14676 | 0.64 | yes |
| qs_saffr_1 | typ | capacitance | CLK  | 0.017574 | 0.017492 | 0.05 | yes |
| qs_saffr_1 | typ | cell_fall | CLK->Q falling_edge heavy | 1.8673 | 1.7929 | 0.83 | yes |
| qs_saffr_1 | typ | cell_leakage_power | mean  | 285.2 | 286.31 | 0.04 | yes |
| qs_saffr_1 | typ | cell_rise | CLK->Q_N rising_edge light | 0.26903 | 0.2673 | 0.13 | yes |
| qs_saffr_1 | typ | fall_capacitance | CLK  | 0.017687 | 0.017553 | 0.08 | yes |
| qs_saffr_1 | typ | fall_constraint | D_N hold_falling light | -0.44412 | -0.43996 | 0.19 | yes |
| qs_saffr_1 | typ | fall_power | CLK->Q_N heavy | 0.039043 | 0.040126 | 0.54 | yes |
| qs_saffr_1 | typ | fall_transition | CLK->Q falling_edge middle | 0.35833 | 0.34229 | 0.94 | yes |
| qs_saffr_1 | typ | leakage | !CLK&!RESET_B  | 371.64 | 432.24 | 1.40 | NO |
| qs_saffr_1 | typ | min_pulse_width_high | CLK  | 0.8358 | 0.82797 | 0.19 | yes |
| qs_saffr_1 | typ | min_pulse_width_low | CLK  | 0.56812 | 0.56381 | 0.15 | yes |
| qs_saffr_1 | typ | rise_capacitance | RESET_B  | 0.0072376 | 0.0072057 | 0.04 | yes |
| qs_saffr_1 | typ | rise_constraint | RESET_B recovery_falling heavy | 0.1902 | 0.18485 | 0.58 | yes |
| qs_saffr_1 | typ | rise_power | CLK->Q_N middle | 0.01773 | 0.017148 | 0.68 | yes |
| qs_saffr_1 | typ | rise_transition | RESET_B->Q_N clear light | 0.090459 | 0.09186 | 0.28 | yes |

## The bench's own figures

ns (times), fJ (internal energy), fF (capacitance), pW (leakage); tables at light / middle /
heavy (delays: slew x load; constraints: the diagonal of pin slew x CLK slew); a figure marked
< or > lies beyond the bracket the bisection searched (every probe passed / failed), = at the
search window's lower end (every probe passed down to it: the figure is that end).

| cell | corner | entry | light | middle | heavy |
|---|---|---|---|---|---|
| qs_saffr_1 | typ | CLK Q falling_edge cell_fall | 0.2025 | 0.5697 | 1.7929 |
| qs_saffr_1 | typ | CLK Q falling_edge fall_transition | 0.0668 | 0.3423 | 1.4097 |
| qs_saffr_1 | typ | CLK Q rising_edge cell_rise | 0.2639 | 0.6349 | 1.7507 |
| qs_saffr_1 | typ | CLK Q rising_edge rise_transition | 0.0923 | 0.4253 | 1.7207 |
| qs_saffr_1 | typ | CLK Q_N falling_edge cell_fall | 0.2031 | 0.5677 | 1.7934 |
| qs_saffr_1 | typ | CLK Q_N falling_edge fall_transition | 0.0697 | 0.3434 | 1.4092 |
| qs_saffr_1 | typ | CLK Q_N rising_edge cell_rise | 0.2673 | 0.6402 | 1.7557 |
| qs_saffr_1 | typ | CLK Q_N rising_edge rise_transition | 0.0929 | 0.4240 | 1.7094 |
| qs_saffr_1 | typ | RESET_B Q clear cell_fall | 0.2901 | 0.7085 | 2.1526 |
| qs_saffr_1 | typ | RESET_B Q clear fall_transition | 0.0917 | 0.3829 | 1.4572 |
| qs_saffr_1 | typ | RESET_B Q_N clear cell_rise | 0.5557 | 1.0146 | 3.0610 |
| qs_saffr_1 | typ | RESET_B Q_N clear rise_transition | 0.0919 | 0.4223 | 1.7311 |
| qs_saffr_1 | typ | CLK Q fall_power | 39.06 | 38.72 | 40.92 |
| qs_saffr_1 | typ | CLK Q rise_power | 18.38 | 17.39 | 19.93 |
| qs_saffr_1 | typ | CLK Q_N fall_power | 38.65 | 38.06 | 40.13 |
| qs_saffr_1 | typ | CLK Q_N rise_power | 18.45 | 17.15 | 19.59 |
| qs_saffr_1 | typ | RESET_B Q_N rise_power | 76.87 | 128.51 | 295.85 |
| qs_saffr_1 | typ | D hold_falling fall_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | typ | D hold_falling rise_constraint | 0.2977 | 0.4427 | 0.6840 |
| qs_saffr_1 | typ | D setup_falling fall_constraint | -0.1717 | -0.7022 | -2.2638 |
| qs_saffr_1 | typ | D setup_falling rise_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | typ | D_N hold_falling fall_constraint | -0.4400 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | typ | D_N hold_falling rise_constraint | 0.2502 | 0.4023 | 0.6307 |
| qs_saffr_1 | typ | D_N setup_falling fall_constraint | -0.2289 | -0.7543 | -2.3203 |
| qs_saffr_1 | typ | D_N setup_falling rise_constraint | -0.1368 | -0.6977 | -1.4718 |
| qs_saffr_1 | typ | RESET_B recovery_falling rise_constraint | 0.1135 | 0.1156 | 0.1848 |
| qs_saffr_1 | typ | RESET_B removal_falling rise_constraint | -0.6218 | -0.1155 | -0.1847 |
| qs_saffr_1 | typ | CLK min_pulse_width_high | | 0.8280 | |
| qs_saffr_1 | typ | CLK min_pulse_width_low | | 0.5638 | |
| qs_saffr_1 | typ | RESET_B min_pulse_width_low | | 0.7064 | |
| qs_saffr_1 | typ | CLK capacitance | | 17.492 | |
| qs_saffr_1 | typ | CLK fall_capacitance | | 17.553 | |
| qs_saffr_1 | typ | CLK rise_capacitance | | 17.431 | |
| qs_saffr_1 | typ | D capacitance | | 1.544 | |
| qs_saffr_1 | typ | D fall_capacitance | | 1.688 | |
| qs_saffr_1 | typ | D rise_capacitance | | 1.399 | |
| qs_saffr_1 | typ | D_N capacitance | | 1.553 | |
| qs_saffr_1 | typ | D_N fall_capacitance | | 1.708 | |
| qs_saffr_1 | typ | D_N rise_capacitance | | 1.399 | |
| qs_saffr_1 | typ | RESET_B capacitance | | 7.780 | |
| qs_saffr_1 | typ | RESET_B fall_capacitance | | 8.355 | |
| qs_saffr_1 | typ | RESET_B rise_capacitance | | 7.206 | |
| qs_saffr_1 | typ | leakage !CLK&!RESET_B | | 432.2 | |
| qs_saffr_1 | typ | leakage !CLK&RESET_B | | 423.9 | |
| qs_saffr_1 | typ | leakage CLK&!RESET_B | | 70464672.0 | |
| qs_saffr_1 | typ | leakage CLK&RESET_B&!Q&Q_N | | 217.2 | |
| qs_saffr_1 | typ | leakage CLK&RESET_B&Q&!Q_N | | 217.8 | |
| qs_saffr_1 | slow | CLK Q falling_edge cell_fall | 0.3230 | 0.8504 | 2.8451 |
| qs_saffr_1 | slow | CLK Q falling_edge fall_transition | 0.1077 | 0.5696 | 2.3546 |
| qs_saffr_1 | slow | CLK Q rising_edge cell_rise | 0.4311 | 0.9907 | 2.7773 |
| qs_saffr_1 | slow | CLK Q rising_edge rise_transition | 0.1418 | 0.6567 | 2.6583 |
| qs_saffr_1 | slow | CLK Q_N falling_edge cell_fall | 0.3225 | 0.8462 | 2.8433 |
| qs_saffr_1 | slow | CLK Q_N falling_edge fall_transition | 0.1129 | 0.5733 | 2.3560 |
| qs_saffr_1 | slow | CLK Q_N rising_edge cell_rise | 0.4357 | 0.9971 | 2.7868 |
| qs_saffr_1 | slow | CLK Q_N rising_edge rise_transition | 0.1451 | 0.6563 | 2.6422 |
| qs_saffr_1 | slow | RESET_B Q clear cell_fall | 0.4722 | 1.0826 | 3.2925 |
| qs_saffr_1 | slow | RESET_B Q clear fall_transition | 0.1499 | 0.6311 | 2.3962 |
| qs_saffr_1 | slow | RESET_B Q_N clear cell_rise | 0.8984 | 1.5224 | 4.2386 |
| qs_saffr_1 | slow | RESET_B Q_N clear rise_transition | 0.1468 | 0.6563 | 2.6713 |
| qs_saffr_1 | slow | CLK Q fall_power | 31.02 | 31.01 | 31.55 |
| qs_saffr_1 | slow | CLK Q rise_power | 14.91 | 14.34 | 14.52 |
| qs_saffr_1 | slow | CLK Q_N fall_power | 30.59 | 30.35 | 30.88 |
| qs_saffr_1 | slow | CLK Q_N rise_power | 14.99 | 14.21 | 14.17 |
| qs_saffr_1 | slow | RESET_B Q_N rise_power | 60.90 | 96.46 | 216.63 |
| qs_saffr_1 | slow | D hold_falling fall_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | slow | D hold_falling rise_constraint | 0.6614 | 0.7952 | 1.1202 |
| qs_saffr_1 | slow | D setup_falling fall_constraint | -0.1244 | -0.6977 | -2.2623 |
| qs_saffr_1 | slow | D setup_falling rise_constraint | =-0.6280 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | slow | D_N hold_falling fall_constraint | 0.0450 | =-1.1436 | =-2.6923 |
| qs_saffr_1 | slow | D_N hold_falling rise_constraint | 0.5611 | 0.7163 | 1.0426 |
| qs_saffr_1 | slow | D_N setup_falling fall_constraint | -0.2165 | -0.7770 | -2.3623 |
| qs_saffr_1 | slow | D_N setup_falling rise_constraint | -0.0933 | -0.8721 | -1.8131 |
| qs_saffr_1 | slow | RESET_B recovery_falling rise_constraint | 0.2478 | 0.2001 | 0.2774 |
| qs_saffr_1 | slow | RESET_B removal_falling rise_constraint | -0.5057 | -0.1993 | -0.2773 |
| qs_saffr_1 | slow | CLK min_pulse_width_high | | 1.2771 | |
| qs_saffr_1 | slow | CLK min_pulse_width_low | | 0.8226 | |
| qs_saffr_1 | slow | RESET_B min_pulse_width_low | | 0.9158 | |
| qs_saffr_1 | slow | CLK capacitance | | 17.089 | |
| qs_saffr_1 | slow | CLK fall_capacitance | | 17.115 | |
| qs_saffr_1 | slow | CLK rise_capacitance | | 17.062 | |
| qs_saffr_1 | slow | D capacitance | | 1.513 | |
| qs_saffr_1 | slow | D fall_capacitance | | 1.646 | |
| qs_saffr_1 | slow | D rise_capacitance | | 1.381 | |
| qs_saffr_1 | slow | D_N capacitance | | 1.523 | |
| qs_saffr_1 | slow | D_N fall_capacitance | | 1.666 | |
| qs_saffr_1 | slow | D_N rise_capacitance | | 1.380 | |
| qs_saffr_1 | slow | RESET_B capacitance | | 7.732 | |
| qs_saffr_1 | slow | RESET_B fall_capacitance | | 8.350 | |
| qs_saffr_1 | slow | RESET_B rise_capacitance | | 7.113 | |
| qs_saffr_1 | slow | leakage !CLK&!RESET_B | | 1333.3 | |
| qs_saffr_1 | slow | leakage !CLK&RESET_B | | 1372.9 | |
| qs_saffr_1 | slow | leakage CLK&!RESET_B | | 33365422.8 | |
| qs_saffr_1 | slow | leakage CLK&RESET_B&!Q&Q_N | | 1535.6 | |
| qs_saffr_1 | slow | leakage CLK&RESET_B&Q&!Q_N | | 1569.4 | |

Structural differences and bench errors:

- none

Run times (s): qs_saffr_1 typ 270, qs_saffr_1 slow 260
