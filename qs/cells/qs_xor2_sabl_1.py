"""qs_xor2_sabl_1: plain SABL XOR/XNOR (shared/refs/000, Fig. 4b) on the SABL template.

The DPDN maps onto itself under D<->DN, n1<->n2, B<->B_N, so its inputs are
wired as mirror images too: A and A_N span the axis, B_N and B mirror.
A and A_N cross on Metal3 (their pins), A on track 9 and A_N on track 3,
two tracks clear of the n1/n2 wiring on tracks 5 to 7 either way, so the
rails couple to n1 and n2 alike and little; tracks 4 and 8 stay empty.
"""
from qs.cells import sabl
from qs.cells.slice import mirror

INPUTS = [
    ("via", "A", -3, 9), ("via", "A", 3, 9), ("reach", "A", -3, 3), ("reach", "A", 3, 3),
    ("col", "A", -3), ("col", "A", 3), ("pin", "A", 9, (-3, 3), -3, 3),
    ("via", "A_N", -5, 3), ("via", "A_N", 5, 3), ("reach", "A_N", -5, 9), ("reach", "A_N", 5, 9),
    ("col", "A_N", -5), ("col", "A_N", 5),
    ("pin", "A_N", 3, (-5, 5), -5, 5),
]
B_N = [("via", "B_N", -1, 6), ("m2", "B_N", 6, -2, -1), ("pin", "B_N", 6, (-1,), -3, -1)]

SPEC = sabl.gate("qs_xor2_sabl_1", "n1 MN3 D MN4 n2 MN8 F MN7 n1 MN5 DN MN6 n2",
                 INPUTS + B_N + mirror(B_N, {"B_N": "B"}))
