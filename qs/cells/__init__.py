"""The one list of cells: every build step and every test is parametrised over it.

A cell enters the library by a generator module here (same name as the cell),
a hand-written CDL file in cdl/ and one entry below.
"""

# name -> logic description used by benches, Liberty and Verilog writers.
#   inputs : dual-rail input pairs (true rail, false rail)
#   outputs: (true output, complement output)
#   fn     : Python expression of the true output over the true input rails
CELLS = {
    "qs_and2_sabl_1": dict(
        family="sabl", form="plain",
        inputs=[("A", "A_N"), ("B", "B_N")], clock="CLK",
        outputs=("Y", "Y_N"), fn="A and B",
        inner=("n1", "n2"),
    ),
}

NAMES = list(CELLS)


def pins(name):
    c = CELLS[name]
    return [p for pair in c["inputs"] for p in pair] + [c["clock"], *c["outputs"], "VDD", "VSS"]
