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

# Sense-amplifier flip-flops (family "saff"): master sense amplifier with PMOS
# inputs capturing at the CLK fall, SABL slave evaluating at the CLK rise
# (timing discipline: cdl/qs_saffr_1.cdl header).
#   inputs : the dual-rail data pair; scan: (enable, (SI, SI_N)) or None
#   reset  : the asynchronous active-low reset; it stores 0 (Q_N high)
#   inner  : the master's inner nodes (sense amplifier) read at the start
#            of evaluation by the energy bench
SAFF_NODES = ("M", "MN", "A1", "A2", "T", "C1", "C2", "K1", "K2", "Z", "ZN", "X", "XN", "F")
SAFF_PAIRS = (("M", "MN"), ("A1", "A2"), ("C1", "C2"), ("Z", "ZN"), ("X", "XN"), ("Q", "Q_N"))
CELLS["qs_saffr_1"] = dict(
    family="saff", form="saff",
    inputs=[("D", "D_N")], scan=None, clock="CLK", reset="RESET_B",
    outputs=("Q", "Q_N"), inner=("A1", "A2", "T"), nodes=SAFF_NODES, pairs=SAFF_PAIRS,
)
# timed: False for a cell whose extracted netlist does not capture right at every point of
# the energy bench: it gets no Liberty group (no timing can be stated for it) and its
# Verilog model has no specify block; tests/test_flop_energy.py keeps the flag true to the
# bench and UNMET.md lists the miss.
CELLS["qs_saffsc_1"] = dict(CELLS["qs_saffr_1"], scan=("SE", ("SI", "SI_N")), timed=False)

NAMES = list(CELLS)
GATES = [n for n in NAMES if CELLS[n]["family"] == "sabl"]     # SABL gates
FLOPS = [n for n in NAMES if CELLS[n]["family"] == "saff"]     # flip-flops
TIMED = [n for n in NAMES if CELLS[n].get("timed", True)]      # cells in the Liberty libraries


def pins(name):
    """Port order of the cell's CDL subckt (and of its LEF, Verilog and extraction)."""
    c = CELLS[name]
    data = [p for pair in c["inputs"] for p in pair]
    if c["family"] == "saff":
        scan = [c["scan"][0], *c["scan"][1]] if c["scan"] else []
        return data + scan + [c["clock"], c["reset"], *c["outputs"], "VDD", "VSS"]
    return data + [c["clock"], *c["outputs"], "VDD", "VSS"]


def input_pins(name):
    """Every input pin of the cell (pins less outputs and supplies)."""
    return [p for p in pins(name) if p not in CELLS[name]["outputs"] and p not in ("VDD", "VSS")]
