************************************************************************
* qs_and2_sw1_1 : single-switch SABL AND/NAND (sense-amplifier based logic)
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
* Single switch (shared/refs/000 Figs. 7, 9): one PMOS, gate CLK, ties n1
* to n2 while CLK is low, so both inner nodes start every evaluation at
* one shared voltage whatever the previous input left on them.
* Drawn as two halves at the outer ends of the PMOS row (MSA*, MSB*),
* so the layout stays a mirror image; together they are the one switch.
* Size: 8 fingers of 0.75 um at each end, 12 um in all: the sweep's pick
* (reports/switch_sweep.md): the least worst-corner memory effect among
* the sizes whose energy stays below the dual switch's; from 12 fingers a
* side a single switch costs more than the dual switch, which removes the
* effect entirely. The
* effect stays: n1 and n2 sit near 0 V in precharge, so the PMOS (gate
* at 0 V) has |Vgs| below |Vth| and passes little charge between them.
* Widths in um; L = 0.13 um everywhere (Gat.a).
************************************************************************
.SUBCKT qs_and2_sw1_1 A A_N B B_N CLK Y Y_N VDD VSS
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
* equalising switch
MSA1 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA2 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA3 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA4 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA5 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA6 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA7 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSA8 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB1 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB2 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB3 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB4 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB5 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB6 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB7 n1 CLK n2 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MSB8 n2 CLK n1 VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
.ENDS
