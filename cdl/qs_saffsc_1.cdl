************************************************************************
* qs_saffsc_1 : sense-amplifier flip-flop, asynchronous active-low reset,
*               scan mux (SE high selects SI/SI_N)
* Hand-written schematic netlist (never derived from the layout).
*
* Timing discipline (one CLK for gates and flip-flops):
*   CLK high: SABL gates evaluate; D/D_N (the last gate's outputs) rise.
*   CLK fall: the master captures D/D_N while the gate still holds them
*             (the gate's precharge takes its time to pull them low).
*   CLK low : master holds (static); slave precharged, Q = Q_N = 0.
*   CLK rise: the slave evaluates the master: exactly one of Q/Q_N rises
*             and drives the next gates in the same high phase.
* So the flip-flop launches on the CLK rise and captures on the CLK fall:
* the logic between two flip-flops has the high phase to settle.
*
* Topology (chosen for constant energy per cycle):
* - Master: a sense amplifier with PMOS inputs (D_N and D on the gates,
*   so D=1 raises M), enabled through the PMOS tail MPT while CLK is low.
*   It resolves at the CLK fall and stays static through CLK low: both
*   rails go low in the gate's precharge, both inputs then conduct and
*   the cross-coupled pair holds (until then the side whose input is off
*   is held by its NMOS). The tail is two halves MPTA/MPTB, one at each
*   end of the row, so the halves of the cell stay mirror images.
* - Master clear: M and MN are cleared only while CLK is high AND the
*   slave has resolved (Q or Q_N high): MNC1/MNC2 in series with MNQ1..4.
*   A clear on CLK alone raced the slave (it cleared M in 50 ps, before
*   the slave had read it); a clear on Q alone (or Q_N alone) left the
*   node that was already low floating, kicked below VSS by the D rails
*   by a data-dependent amount (1.2 % NED at schematic level).
* - Slave: an SABL buffer (one-level DPDN on M/MN, split clocked foot),
*   output inverters Q = !Z, Q_N = !ZN as in the gates. Its DPDN maps
*   onto itself (exactly one of M/MN is high), so it needs no always-on
*   device between X and XN to stay balanced (0.4 % NED at schematic
*   level without it; the cell's width had no room for it).
* - Reset: MPR1 (0.50 um) pulls MN high against the latch pull-down,
*   two NMOS in series on each side (MNL2A/B, MNL1A/B) so that it wins:
*   with one 0.30 um NMOS a 0.30 um MPR1 only lifted MN to 0.2 V and the
*   master fell back to 1 when reset came and went while CLK was low. So
*   the master stores 0, whatever CLK does, and
*   MPR2 pulls Z high (an evaluating slave flips to Q_N = 1 at once;
*   ZN then falls through MN1, MN4 and the foot). Their twins MPR1D on M
*   and MPR2D on ZN have RESET_B on the gate too, with a floating source
*   (RD1, RD2): off in normal mode, they give M and ZN the same load and
*   the same coupling into RESET_B as MN and Z (twins tied to VDD
*   instead left 1.2 % NED: the charge coupled into RESET_B differs).
* Scan mux: the master's tail feeds either the D pair (MPSD on while
*   SE is low) or the SI pair (MPSS on while SE is high, SE_N from the
*   inverter MPEA/B, MNEA/B). SI/SI_N are dual-rail in the gates' convention:
*   Q/Q_N of the previous cell of the chain drive them. A single-rail SI
*   (SI_N from an inverter) toggles one node of this cell with the
*   neighbour's data in functional mode; with both rails exactly one of
*   SI/SI_N rises every cycle whatever the data, so the off branch loads
*   the cell alike for every value.
* Widths in um; L = 0.13 um everywhere (Gat.a).
************************************************************************
.SUBCKT qs_saffsc_1 D D_N SE SI SI_N CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I D_N:I SE:I SI:I SI_N:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* master sense amplifier (PMOS inputs, PMOS tail on while CLK is low)
MPTA T CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPTB T CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* scan mux: tail to the D pair (SE low) or the SI pair (SE high)
MPSD TD SE T VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPSS TS SE_N T VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPI1 A1 D_N TD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPI2 A2 D TD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPI3 A1 SI_N TS VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPI4 A2 SI TS VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* SE inverter, each device in two halves (one at each end of its row)
MPEA SE_N SE VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPEB SE_N SE VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNEA SE_N SE VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNEB SE_N SE VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPL1 M MN A1 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPL2 MN M A2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* latch pull-downs two in series: weak enough for the reset PMOS to win
MNL1A M MN K1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNL1B K1 MN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNL2A MN M K2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNL2B K2 M VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* master clear: CLK high and the slave resolved (Q or Q_N high)
MNC1 M CLK C1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNQ1 C1 Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNQ3 C1 Q_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNC2 MN CLK C2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNQ2 C2 Q_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNQ4 C2 Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* reset of the master and its twin
MPR1 MN RESET_B VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPR1D M RESET_B RD1 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* slave: SABL buffer, precharged while CLK is low
MP0 Z CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 ZN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP2 Z ZN VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP3 ZN Z VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Z ZN X VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1 ZN Z XN VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 X M F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 XN MN F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN5A F CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN5B F CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* reset of the slave and its twin
MPR2 Z RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPR2D ZN RESET_B RD2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* output inverters (Q from Z, Q_N from ZN)
MP4 Q Z VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN6 Q Z VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 Q_N ZN VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN7 Q_N ZN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
