"""qs_and2_sw1_1: single-switch SABL AND/NAND (shared/refs/000, Figs. 7 and 9).

The plain gate's placement and wiring (qs_and2_sabl_1) with the single switch
at both outer ends of the PMOS row (8 fingers a side; sizes in the CDL).
"""
from qs.cells import sabl, qs_and2_sabl_1 as plain

PLAIN = plain
FORM = "sw1"
FINGERS = 8     # a side: the size the sweep chose (CDL header)

SPEC = sabl.gate("qs_and2_sw1_1", plain.DPDN, plain.WIRING, switch=FORM, fingers=FINGERS)
