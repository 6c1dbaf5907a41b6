"""qs_xor2_sw1_1: single-switch SABL XOR/XNOR (shared/refs/000, Fig. 7, the generic scheme).

The plain gate's placement and wiring (qs_xor2_sabl_1) with the single switch
at both outer ends of the PMOS row (2 fingers a side; sizes in the CDL).
"""
from qs.cells import sabl, qs_xor2_sabl_1 as plain

PLAIN = plain
FORM = "sw1"
FINGERS = 2     # a side: the size the sweep chose (CDL header)

SPEC = sabl.gate("qs_xor2_sw1_1", plain.DPDN, plain.WIRING, switch=FORM, fingers=FINGERS)
