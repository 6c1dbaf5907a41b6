* Synthetic netlist for tests/test_balance.py: a mirror-symmetric pair P/PN in the
* form Magic writes (kit device subcircuits, geometry as extracted), the same
* devices and the same wiring on both sides, written in different order and
* number formats, plus one added 1 fF capacitor on PN (CEXTRA).
* The bench must find total(PN) - total(P) = 1 fF exactly.
.subckt balance_pair A A_N P PN VDD VSS
X0 P A VSS VSS sg13_lv_nmos ad=0.225p pd=1.9u as=0.15p ps=1.1u w=0.5u l=0.13u
X1 PN A_N VSS VSS sg13_lv_nmos ad=225f pd=1900n as=0.15p ps=1.1u w=500n l=130n
X2 P PN VDD VDD sg13_lv_pmos ad=0.15p pd=1.1u as=0.15p ps=1.1u w=0.5u l=0.13u
X3 VDD P PN VDD sg13_lv_pmos ad=0.15p pd=1.1u as=0.15p ps=1.1u w=0.5u l=0.13u
X4 VSS P VDD VSS sg13_lv_nmos ad=0.24p pd=1.4u as=0.36p ps=2.5u w=0.8u l=0.13u
X5 VSS PN VDD VSS sg13_lv_nmos ad=0.24p pd=1.4u as=0.36p ps=2.5u w=0.8u l=0.13u
C0 P VSS 0.31f
C1 VSS PN 0.31f
C2 P PN 0.2f
C3 A P 0.05f
C4 PN A_N 0.05f
CEXTRA PN VSS 1f
.ends
