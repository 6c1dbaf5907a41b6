"""qs_xor2_sabl_1: plain SABL XOR/XNOR (shared/refs/000, Fig. 4b) on the SABL template.

The DPDN maps onto itself under D<->DN, n1<->n2, B<->B_N, so its inputs are
wired as mirror images too: A and A_N span the axis (pins on it), B_N and B
mirror.  A_N on track 4 lies under n2's track 5 over six half pitches, A on
track 8 (run on to columns -4/4) over n1's track 7 just as long.
"""
from qs.cells import sabl
from qs.cells.slice import mirror

INPUTS = [
    ("via", "A_N", -5, 4), ("col", "A_N", -5), ("via", "A_N", 5, 4), ("col", "A_N", 5),
    ("m2", "A_N", 4, -5, 5), ("pin", "A_N", 4, 0, -1, 1),
    ("via", "A", -3, 8), ("col", "A", -3), ("via", "A", 3, 8), ("col", "A", 3),
    ("m2", "A", 8, -4, 4), ("pin", "A", 8, 0, -1, 1),
]
B_N = [("via", "B_N", -1, 6), ("pin", "B_N", 6, -1, -3, -1)]

SPEC = sabl.gate("qs_xor2_sabl_1", "n1 MN3 D MN4 n2 MN8 F MN7 n1 MN5 DN MN6 n2",
                 INPUTS + B_N + mirror(B_N, {"B_N": "B"}))
