************************************************************************
* qs_and2_sw2_1 : dual-switch SABL AND/NAND (sense-amplifier based logic)
* Hand-written schematic netlist (never derived from the layout).
*
* Dual-rail inputs A/A_N, B/B_N are low while CLK is low (precharge).
* CLK low : Z and ZN precharged high, Y = Y_N = 0.
* CLK high: the DPDN discharges D (A&B) or DN (!(A&B)); the sense
*           amplifier pulls Z or ZN low and Y (AND) or Y_N (NAND) rises.
*
* DPDN, fully connected (chosen for balance, issue "Balanced plain SABL"):
*   D  -A-   n1 -B-   F      (A & B)
*   DN -A_N- n1                (!A & B, shares B)
*   DN -B_N- n2 -B_N- F      (!B)
*   D  -B-   n2                dummy: D-n2-F would need B and B_N
* D and DN carry two DPDN devices each, n1 and n2 three each, and every
* input discharges its output through two devices in series. The
* switched forms (sw1, sw2) keep this DPDN and only add the switches.
* The DPUN (precharge, sense amplifier, always-on MN2, outputs) and the
* split foot (MN9A, MN9B either side of F) are mirror-symmetric.
* Dual switch (shared/refs/000 Figs. 8, 11): one PMOS, gate CLK, from
* each inner node to VDD, so n1 and n2 start every evaluation at VDD.
* MSA on the left end of the PMOS row, MSB on the right (mirror images).
* Size: one finger of 0.30 um (the smallest with a contact) at each end:
* the sweep's pick (reports/switch_sweep.md): every size removes the
* memory effect (the inner nodes start every evaluation at VDD), so the
* smallest, which costs the least energy.
* Widths in um; L = 0.13 um everywhere (Gat.a).
************************************************************************
.SUBCKT qs_and2_sw2_1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge PMOS on the sense nodes
MP0 Z CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 ZN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* cross-coupled inverter pair
MP2 Z ZN VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP3 ZN Z VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Z ZN D VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 ZN Z DN VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* always-on NMOS between the two DPDN outputs
MN2 D VDD DN VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* DPDN
MN3 D A n1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 n1 B F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN5 DN A_N n1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 DN B_N n2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN7 n2 B_N F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN8 D B n2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* clocked foot, two halves either side of F
MN9A F CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN9B F CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* output inverters (Y = AND from Z, Y_N = NAND from ZN)
MP4 Y Z VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN10 Y Z VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 Y_N ZN VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN11 Y_N ZN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* equalising switches
MSA1 n2 CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MSB1 n1 CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
