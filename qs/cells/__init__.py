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

NAMES = list(CELLS)


def pins(name):
    c = CELLS[name]
    return [p for pair in c["inputs"] for p in pair] + [c["clock"], *c["outputs"], "VDD", "VSS"]
