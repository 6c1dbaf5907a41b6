"""The one list of cells: every build step and every test is parametrised over it.

A cell enters the library by a generator module here (same name as the cell),
a hand-written CDL file in cdl/ and one entry below.
"""

# Internal nodes of every SABL gate (sense nodes, DPDN outputs, foot, inner DPDN
# nodes): each carries a label in the layout and keeps its name through LVS and
# extraction.
SABL_NODES = ("Z", "ZN", "D", "DN", "F", "n1", "n2")
# Complementary node pairs whose extracted capacitances must match (balance test).
SABL_PAIRS = (("Z", "ZN"), ("D", "DN"), ("Y", "Y_N"))

# name -> logic description used by benches, Liberty and Verilog writers.
#   inputs : dual-rail input pairs (true rail, false rail)
#   outputs: (true output, complement output)
#   fn     : Python expression of the true output over the true input rails
#   inner  : the DPDN's second-level nodes (memory effect)
#   nodes  : internal nodes labelled in the layout
#   pairs  : complementary nodes that must carry equal capacitance
#   form   : plain, sw1 (single equalising switch) or sw2 (dual switch)
#   plain  : (switched forms) the plain gate they add their switches to
def _switched(plain, form):
    """A switched form: the plain gate's description with its `form` (sw1, sw2)."""
    return dict(CELLS[plain], form=form, plain=plain)


CELLS = {
    "qs_and2_sabl_1": dict(
        family="sabl", form="plain",
        inputs=[("A", "A_N"), ("B", "B_N")], clock="CLK",
        outputs=("Y", "Y_N"), fn="A and B",
        inner=("n1", "n2"), nodes=SABL_NODES, pairs=SABL_PAIRS,
    ),
    "qs_xor2_sabl_1": dict(
        family="sabl", form="plain",
        inputs=[("A", "A_N"), ("B", "B_N")], clock="CLK",
        outputs=("Y", "Y_N"), fn="A != B",
        inner=("n1", "n2"), nodes=SABL_NODES, pairs=SABL_PAIRS + (("n1", "n2"),),
    ),
}
CELLS["qs_and2_sw1_1"] = _switched("qs_and2_sabl_1", "sw1")
CELLS["qs_xor2_sw1_1"] = _switched("qs_xor2_sabl_1", "sw1")
CELLS["qs_and2_sw2_1"] = _switched("qs_and2_sabl_1", "sw2")
CELLS["qs_xor2_sw2_1"] = _switched("qs_xor2_sabl_1", "sw2")

NAMES = list(CELLS)


def pins(name):
    c = CELLS[name]
    return [p for pair in c["inputs"] for p in pair] + [c["clock"], *c["outputs"], "VDD", "VSS"]
