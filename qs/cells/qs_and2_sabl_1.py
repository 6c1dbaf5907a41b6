"""qs_and2_sabl_1: plain SABL AND/NAND on the SABL template, fully connected DPDN.

The AND DPDN has no mirror map of its inputs, so the inputs are wired per
rail; B and B_N share track 8 and each crosses its side's D/DN column
(B_N runs on to column 5 as B starts at column -5).
"""
from qs.cells import sabl

INPUTS = [
    ("via", "A", -3, 4), ("col", "A", -3), ("pin", "A", 4, (-3,), -4, -2),
    ("via", "A_N", 5, 4), ("col", "A_N", 5), ("pin", "A_N", 4, (5,), 4, 6),
    ("via", "B", -5, 8), ("col", "B", -5), ("via", "B", -1, 8), ("col", "B", -1),
    ("m2", "B", 8, -5, -1), ("pin", "B", 8, (-3,), -4, -2),
    ("via", "B_N", 1, 8), ("col", "B_N", 1), ("via", "B_N", 3, 8), ("col", "B_N", 3),
    ("m2", "B_N", 8, 1, 5), ("pin", "B_N", 8, (2,), 1, 3),
]

DPDN = "n2 MN8 D MN3 n1 MN4 F MN7 n2 MN6 DN MN5 n1"

WIRING = INPUTS

SPEC = sabl.gate("qs_and2_sabl_1", DPDN, WIRING)
