"""qs_xor2_sw2_1: dual-switch SABL XOR/XNOR (shared/refs/000, Fig. 8, the generic scheme).

The plain gate's placement and wiring (qs_xor2_sabl_1) with the dual switch
at both outer ends of the PMOS row (1 finger a side; sizes in the CDL).
"""
from qs.cells import sabl, qs_xor2_sabl_1 as plain

PLAIN = plain
FORM = "sw2"
FINGERS = 1     # a side: the size the sweep chose (CDL header)

SPEC = sabl.gate("qs_xor2_sw2_1", plain.DPDN, plain.WIRING, switch=FORM, fingers=FINGERS)
