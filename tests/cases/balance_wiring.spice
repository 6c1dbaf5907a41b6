* Synthetic netlist for tests/test_balance.py: wiring capacitance only (no devices).
* P and PN: 0.5 fF + 0.25 fF to ground each, 0.1 fF coupling P-PN (counted on
* both), a coupling to Q written in another number format, a continued line, a
* C from P to itself (holds no charge, left out). PN has 1 fF more, to ground.
* Expected (fF): P = 0.5 + 0.25 + 0.1 + 0.2 = 1.05;  PN = 0.5 + 0.25 + 0.1 + 0.2 + 1.0 = 2.05
.subckt balance_wiring P PN VSS
C0 P VSS 0.5f
C1 PN VSS 500a
C2 P PN 0.1f
C3 P 0 0.25fF
C4 PN
+ 0 2.5e-16
C5 P Q 2e-16
C6 PN Q 0.0002p
C7 P P 3f
C8 Q VSS 1f
CEXTRA PN VSS 1f
.ends
