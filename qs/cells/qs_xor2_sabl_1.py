"""qs_xor2_sabl_1: plain SABL XOR/XNOR (shared/refs/000, Fig. 4b) on the SABL template.

The DPDN maps onto itself under D<->DN, n1<->n2, B<->B_N, so its inputs are
wired as mirror images too: A and A_N span the axis, B_N and B mirror.
The mirror maps A and A_N onto themselves, so nothing but the wiring makes
them load the cell alike; they are placed so that they do (A's rise and
A_N's rise must push the same charge into the precharged nodes and CLK):
  - both cross low, A on track 3 and A_N on track 4, far from D/DN on
    track 10 (a crossing next to it coupled 0.17 fF more into each of D, DN
    and was most of the 0.8 % NED), and A and A_N end their Metal1 on their
    via (no reach beyond it: a column reaching on past the gate pads, or
    down to track 3 beside Z's R1 gate on column -6, coupled into D or Z);
  - A's via pads and pin on track 3 lie beside CLK on track 2; A_N matches
    that with Metal2 from its vias down to track 3 and out to column 7 on
    each side (CLK coupling 0.41 fF each, was 0.08 / 0.38).
"""
from qs.cells import sabl
from qs.cells.slice import mirror

INPUTS = [
    ("via", "A", -3, 3), ("via", "A", 3, 3), ("col", "A", -3), ("col", "A", 3),
    ("pin", "A", 3, (-3, 3), -3, 3),
    ("via", "A_N", -5, 4), ("via", "A_N", 5, 4), ("col", "A_N", -5), ("col", "A_N", 5),
    ("pin", "A_N", 4, (-5, 5), -5, 5),
    # A_N's match for A's track 3 beside CLK
    ("m2v", "A_N", -5, 3, 4), ("m2", "A_N", 3, -7, -5), ("m2v", "A_N", 5, 3, 4), ("m2", "A_N", 3, 5, 7),
]
B_N = [("via", "B_N", -1, 6), ("m2", "B_N", 6, -2, -1), ("pin", "B_N", 6, (-1,), -3, -1)]

DPDN = "n1 MN3 D MN4 n2 MN8 F MN7 n1 MN5 DN MN6 n2"
WIRING = INPUTS + B_N + mirror(B_N, {"B_N": "B"})

SPEC = sabl.gate("qs_xor2_sabl_1", DPDN, WIRING)
