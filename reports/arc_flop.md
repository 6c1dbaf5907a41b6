# Flip-flop Liberty entries re-measured (independent bench)

Netlists: cdl; corners: typ.

`python3 -m qs.signoff.arc_flop` (conditions and tolerances: its docstring). Per cell, corner and
entry type: the largest |.lib - bench| as a share of the tolerance (1.00 = at the limit).

| cell | corner | entry | worst where | .lib | bench | |d| / limit | ok |
|---|---|---|---|---|---|---|---|

## The bench's own figures

ns (times), fJ (internal energy), fF (capacitance), pW (leakage); tables at light / middle /
heavy (delays: slew x load; constraints: the diagonal of pin slew x CLK slew); a figure marked
< or > lies beyond the bracket the bisection searched (every probe passed / failed).

| cell | corner | entry | light | middle | heavy |
|---|---|---|---|---|---|
| qs_saffr_1 | typ | CLK Q falling_edge cell_fall | 0.0853 | 0.4280 | 1.3757 |
| qs_saffr_1 | typ | CLK Q falling_edge fall_transition | 0.0259 | 0.3082 | 1.3780 |
| qs_saffr_1 | typ | CLK Q rising_edge cell_rise | 0.1101 | 0.4357 | 1.4424 |
| qs_saffr_1 | typ | CLK Q rising_edge rise_transition | 0.0364 | 0.3756 | 1.6679 |
| qs_saffr_1 | typ | CLK Q_N falling_edge cell_fall | 0.0853 | 0.4285 | 1.3784 |
| qs_saffr_1 | typ | CLK Q_N falling_edge fall_transition | 0.0260 | 0.3086 | 1.3780 |
| qs_saffr_1 | typ | CLK Q_N rising_edge cell_rise | 0.1101 | 0.4357 | 1.4424 |
| qs_saffr_1 | typ | CLK Q_N rising_edge rise_transition | 0.0364 | 0.3756 | 1.6679 |
| qs_saffr_1 | typ | RESET_B Q clear cell_fall | 0.1171 | 0.4972 | 1.6207 |
| qs_saffr_1 | typ | RESET_B Q clear fall_transition | 0.0331 | 0.3286 | 1.4005 |
| qs_saffr_1 | typ | RESET_B Q_N clear cell_rise | 0.2697 | 0.7810 | 2.6661 |
| qs_saffr_1 | typ | RESET_B Q_N clear rise_transition | 0.0348 | 0.3781 | 1.6899 |
| qs_saffr_1 | typ | CLK Q fall_power | 15.19 | 15.37 | 18.75 |
| qs_saffr_1 | typ | CLK Q rise_power | 7.21 | 7.23 | 11.59 |
| qs_saffr_1 | typ | CLK Q_N fall_power | 15.19 | 15.37 | 18.75 |
| qs_saffr_1 | typ | CLK Q_N rise_power | 7.21 | 7.23 | 11.59 |
| qs_saffr_1 | typ | RESET_B Q_N rise_power | 73.93 | 182.77 | 615.11 |
| qs_saffr_1 | typ | D hold_falling fall_constraint | <-0.2309 | <-0.7488 | <-4.3779 |
| qs_saffr_1 | typ | D hold_falling rise_constraint | 0.0814 | 0.2182 | 0.2042 |
| qs_saffr_1 | typ | D setup_falling fall_constraint | -0.1760 | -0.6903 | -4.3245 |
| qs_saffr_1 | typ | D setup_falling rise_constraint | -0.0779 | -0.3403 | -2.0559 |
| qs_saffr_1 | typ | D_N hold_falling fall_constraint | <-0.2309 | <-0.7488 | <-4.3779 |
| qs_saffr_1 | typ | D_N hold_falling rise_constraint | 0.0775 | 0.2130 | 0.1935 |
| qs_saffr_1 | typ | D_N setup_falling fall_constraint | -0.1762 | -0.6907 | -4.3266 |
| qs_saffr_1 | typ | D_N setup_falling rise_constraint | -0.0777 | -0.3399 | -2.0559 |
| qs_saffr_1 | typ | RESET_B recovery_falling rise_constraint | 0.0157 | 0.0071 | -0.0502 |
| qs_saffr_1 | typ | RESET_B removal_falling rise_constraint | -0.0156 | -0.0086 | 0.0545 |
| qs_saffr_1 | typ | CLK min_pulse_width_high | | <0.5493 | |
| qs_saffr_1 | typ | CLK min_pulse_width_low | | <0.5493 | |
| qs_saffr_1 | typ | RESET_B min_pulse_width_low | | <0.5491 | |
| qs_saffr_1 | typ | CLK capacitance | | 5.781 | |
| qs_saffr_1 | typ | CLK fall_capacitance | | 5.767 | |
| qs_saffr_1 | typ | CLK rise_capacitance | | 5.794 | |
| qs_saffr_1 | typ | D capacitance | | 0.664 | |
| qs_saffr_1 | typ | D fall_capacitance | | 0.783 | |
| qs_saffr_1 | typ | D rise_capacitance | | 0.544 | |
| qs_saffr_1 | typ | D_N capacitance | | 0.664 | |
| qs_saffr_1 | typ | D_N fall_capacitance | | 0.784 | |
| qs_saffr_1 | typ | D_N rise_capacitance | | 0.544 | |
| qs_saffr_1 | typ | RESET_B capacitance | | 2.071 | |
| qs_saffr_1 | typ | RESET_B fall_capacitance | | 2.057 | |
| qs_saffr_1 | typ | RESET_B rise_capacitance | | 2.085 | |
| qs_saffr_1 | typ | leakage !CLK | | 342.7 | |
| qs_saffr_1 | typ | leakage CLK&!Q&Q_N | | 221.5 | |
| qs_saffr_1 | typ | leakage CLK&Q&!Q_N | | 219.2 | |
| qs_saffsc_1 | typ | CLK Q falling_edge cell_fall | 0.0867 | 0.4283 | 1.3762 |
| qs_saffsc_1 | typ | CLK Q falling_edge fall_transition | 0.0258 | 0.3093 | 1.3780 |
| qs_saffsc_1 | typ | CLK Q rising_edge cell_rise | 0.1098 | 0.4340 | 1.4370 |
| qs_saffsc_1 | typ | CLK Q rising_edge rise_transition | 0.0356 | 0.3764 | 1.6686 |
| qs_saffsc_1 | typ | CLK Q_N falling_edge cell_fall | 0.0867 | 0.4287 | 1.3773 |
| qs_saffsc_1 | typ | CLK Q_N falling_edge fall_transition | 0.0258 | 0.3099 | 1.3780 |
| qs_saffsc_1 | typ | CLK Q_N rising_edge cell_rise | 0.1098 | 0.4340 | 1.4370 |
| qs_saffsc_1 | typ | CLK Q_N rising_edge rise_transition | 0.0356 | 0.3764 | 1.6686 |
| qs_saffsc_1 | typ | RESET_B Q clear cell_fall | 0.1190 | 0.4972 | 1.6334 |
| qs_saffsc_1 | typ | RESET_B Q clear fall_transition | 0.0331 | 0.3288 | 1.4007 |
| qs_saffsc_1 | typ | RESET_B Q_N clear cell_rise | 0.2763 | 0.7897 | 2.6890 |
| qs_saffsc_1 | typ | RESET_B Q_N clear rise_transition | 0.0374 | 0.3790 | 1.6837 |
| qs_saffsc_1 | typ | CLK Q fall_power | 17.15 | 17.36 | 19.45 |
| qs_saffsc_1 | typ | CLK Q rise_power | 8.89 | 8.97 | 13.14 |
| qs_saffsc_1 | typ | CLK Q_N fall_power | 17.15 | 17.36 | 19.45 |
| qs_saffsc_1 | typ | CLK Q_N rise_power | 8.89 | 8.97 | 13.14 |
| qs_saffsc_1 | typ | RESET_B Q_N rise_power | 74.44 | 183.26 | 614.73 |
| qs_saffsc_1 | typ | D hold_falling fall_constraint | <-0.2309 | <-0.7488 | -4.0016 |
| qs_saffsc_1 | typ | D hold_falling rise_constraint | 0.0650 | 0.1995 | -0.1401 |
| qs_saffsc_1 | typ | D setup_falling fall_constraint | -0.1732 | -0.6837 | -4.3352 |
| qs_saffsc_1 | typ | D setup_falling rise_constraint | -0.1052 | -0.3765 | -2.1157 |
| qs_saffsc_1 | typ | D_N hold_falling fall_constraint | <-0.2309 | <-0.7488 | -4.0123 |
| qs_saffsc_1 | typ | D_N hold_falling rise_constraint | 0.0651 | 0.1995 | -0.1721 |
| qs_saffsc_1 | typ | D_N setup_falling fall_constraint | -0.1732 | -0.6837 | -4.3352 |
| qs_saffsc_1 | typ | D_N setup_falling rise_constraint | -0.1053 | -0.3765 | -2.1179 |
| qs_saffsc_1 | typ | RESET_B recovery_falling rise_constraint | 0.0399 | 0.0422 | 0.2427 |
| qs_saffsc_1 | typ | RESET_B removal_falling rise_constraint | -0.0443 | -0.0422 | -0.2427 |
| qs_saffsc_1 | typ | SE hold_falling fall_constraint | 0.0431 | 0.0960 | 0.1058 |
| qs_saffsc_1 | typ | SE hold_falling rise_constraint | 0.0504 | 0.2112 | 0.3859 |
| qs_saffsc_1 | typ | SE setup_falling fall_constraint | -0.0359 | -0.0858 | -0.0674 |
| qs_saffsc_1 | typ | SE setup_falling rise_constraint | -0.0447 | -0.1991 | -0.3688 |
| qs_saffsc_1 | typ | SI hold_falling fall_constraint | <-0.2309 | <-0.7488 | -3.7878 |
| qs_saffsc_1 | typ | SI hold_falling rise_constraint | 0.0660 | 0.1995 | -0.1208 |
| qs_saffsc_1 | typ | SI setup_falling fall_constraint | -0.1731 | -0.6837 | -4.3352 |
| qs_saffsc_1 | typ | SI setup_falling rise_constraint | -0.1053 | -0.3758 | -2.1179 |
| qs_saffsc_1 | typ | SI_N hold_falling fall_constraint | <-0.2309 | <-0.7488 | -4.0401 |
| qs_saffsc_1 | typ | SI_N hold_falling rise_constraint | 0.0665 | 0.2002 | -0.1165 |
| qs_saffsc_1 | typ | SI_N setup_falling fall_constraint | -0.1727 | -0.6834 | -4.3287 |
| qs_saffsc_1 | typ | SI_N setup_falling rise_constraint | -0.1062 | -0.3765 | -2.1157 |
| qs_saffsc_1 | typ | CLK min_pulse_width_high | | 0.5965 | |
| qs_saffsc_1 | typ | CLK min_pulse_width_low | | <0.5493 | |
| qs_saffsc_1 | typ | RESET_B min_pulse_width_low | | <0.5491 | |
| qs_saffsc_1 | typ | CLK capacitance | | 5.765 | |
| qs_saffsc_1 | typ | CLK fall_capacitance | | 5.755 | |
| qs_saffsc_1 | typ | CLK rise_capacitance | | 5.775 | |
| qs_saffsc_1 | typ | D capacitance | | 0.641 | |
| qs_saffsc_1 | typ | D fall_capacitance | | 0.720 | |
| qs_saffsc_1 | typ | D rise_capacitance | | 0.562 | |
| qs_saffsc_1 | typ | D_N capacitance | | 0.643 | |
| qs_saffsc_1 | typ | D_N fall_capacitance | | 0.723 | |
| qs_saffsc_1 | typ | D_N rise_capacitance | | 0.562 | |
| qs_saffsc_1 | typ | RESET_B capacitance | | 2.072 | |
| qs_saffsc_1 | typ | RESET_B fall_capacitance | | 2.060 | |
| qs_saffsc_1 | typ | RESET_B rise_capacitance | | 2.084 | |
| qs_saffsc_1 | typ | SE capacitance | | 1.849 | |
| qs_saffsc_1 | typ | SE fall_capacitance | | 1.932 | |
| qs_saffsc_1 | typ | SE rise_capacitance | | 1.765 | |
| qs_saffsc_1 | typ | SI capacitance | | 0.641 | |
| qs_saffsc_1 | typ | SI fall_capacitance | | 0.720 | |
| qs_saffsc_1 | typ | SI rise_capacitance | | 0.562 | |
| qs_saffsc_1 | typ | SI_N capacitance | | 0.641 | |
| qs_saffsc_1 | typ | SI_N fall_capacitance | | 0.719 | |
| qs_saffsc_1 | typ | SI_N rise_capacitance | | 0.562 | |
| qs_saffsc_1 | typ | leakage !CLK | | 378.2 | |
| qs_saffsc_1 | typ | leakage CLK&!Q&Q_N | | 279.6 | |
| qs_saffsc_1 | typ | leakage CLK&Q&!Q_N | | 279.6 | |

Structural differences and bench errors:

- quiet_slice_typ_1p20V_25C.lib: no flip-flop groups yet

Run times (s): qs_saffr_1 typ 282, qs_saffsc_1 typ 724
