"""The SABL gate template: placement and wiring shared by every SABL cell.

Columns h are half pitches either side of the mirror axis (h = 0), tracks k
count from the VSS edge.  Rows, bottom to top:

  R1  output NMOS and the split foot, next to VSS
        Y MN10 VSS  ...  VSS MN9A F MN9B VSS  ...  VSS MN11 Y_N
  R2  the DPDN as one diffusion chain, F in the middle (given per gate):
        P g D g Q g F g P g DN g Q        (P, Q its second-level nodes)
  R3  the sense amplifier's NMOS and the always-on MN2 on the axis
        Z MN0 D MN2 DN MN1 ZN
  R4  precharge, cross-coupled and output PMOS, next to VDD
        Y MP4 VDD MP0 Z MP2 VDD  |  VDD MP3 ZN MP1 VDD MP5 Y_N

Everything of the true half (Y, Z, D) is drawn on the left and mirrored
onto the false half (Y_N, ZN, DN).  Two nets per pair must cross the axis:
the sense amplifier's cross-coupling (Z reaches MN1/MP3, ZN reaches
MN0/MP2) and the DPDN's second-level nodes (P at -6 and 2, Q at -2 and 6).
Each crossing pair is drawn point-symmetric: equal lengths of Metal1 and
Metal2, one track apart, with the same neighbours (CLK on track 11 under Z
as on track 14 over ZN).  CLK enters on two vertical Metal2 spines on the
first and last site columns, so the clock wiring is symmetric too.
"""
from qs.cells.slice import mirror

SITES = 14
PAIRS = {"Y": "Y_N", "Z": "ZN", "D": "DN"}

ROWS_BELOW = [
    dict(name="R1", type="n", edge="N_EDGE",
         chains=[(-7, "Y MN10 VSS"), (-2, "VSS MN9A F MN9B VSS"), (5, "VSS MN11 Y_N")]),
]
ROWS_ABOVE = [
    dict(name="R3", type="n", edge=("pad_above", 12), chains=[(-3, "Z MN0 D MN2 DN MN1 ZN")]),
    dict(name="R4", type="p", edge="P_EDGE",
         chains=[(-7, "Y MP4 VDD MP0 Z MP2 VDD"), (1, "VDD MP3 ZN MP1 VDD MP5 Y_N")]),
]
DPDN_EDGE = ("pad_above", 6)

# ---- the true half, mirrored onto the false half
LEFT = [
    # Y: R1 drain -> outer column -8 -> R4 drain; pin on Metal3 over R1's drain
    ("jog", "Y", ("R1", -7), -8, "bottom"), ("jog", "Y", ("R4", -7), -8, "bottom"), ("col", "Y", -8),
    ("via", "Y", -7, 1), ("pin", "Y", 1, (-7,), -8, -6),
    # Z, outside the DPDN: R1 gate -> column -7 -> R4 gate MP4
    ("jog", "Z", ("R1", -6), -7, "top"), ("jog", "Z", ("R4", -6), -7, "bottom"), ("col", "Z", -7),
    ("col", "Z", -3),
    # D: R2 diffusion -> track 10 -> R3 diffusion
    ("via", "D", -4, 10), ("col", "D", -4), ("m2", "D", 10, -6, -1), ("via", "D", -1, 10), ("col", "D", -1),
    # CLK: foot gates down to track 2, precharge gates on track 14
    ("via", "CLK", -1, 2), ("col", "CLK", -1), ("via", "CLK", -4, 14),
]
# The cross-coupling: Z on track 12 from -6 to 2, ZN on track 13 from 6 to -2.
CROSS = [
    ("via", "Z", -6, 12), ("col", "Z", -6, ("R4",)), ("m2", "Z", 12, -6, 2), ("via", "Z", -3, 12),
    ("via", "Z", 2, 12), ("col", "Z", 2),
    ("via", "ZN", 6, 13), ("col", "ZN", 6, ("R4",)), ("m2", "ZN", 13, 6, -2), ("via", "ZN", 3, 13), ("col", "ZN", 3),
    ("via", "ZN", -2, 13), ("col", "ZN", -2),
]
CENTRE = [
    ("col", "F", 0),                                   # foot to DPDN
    ("rail", "VDD", ("R3", 0)),                        # MN2 always on
    ("spine", "CLK", 2, 14), ("xclk", "CLK", 2), ("xclk", "CLK", 14),
    ("xclk", "CLK", 11),                               # under Z as track 14 is over ZN
]
# DPDN second-level nodes P (columns -6, 2) and Q (-2, 6), point-symmetric about
# (0, track 6): each leaves its outer column on track 6, changes track on
# column -4 / 4 and spans six half pitches on track 7 (P) or 5 (Q); each
# reaches track 7 on its inner column, so both carry the same Metal1.  The
# gates' input wiring puts the same length of Metal2 beside tracks 5 and 7.
P, Q = "@R2:-6", "@R2:-2"
DPDN_NODES = [
    ("via", P, -6, 6), ("col", P, -6), ("m2", P, 6, -6, -4), ("m2v", P, -4, 6, 7), ("m2", P, 7, -4, 2),
    ("via", P, 2, 7), ("col", P, 2),
    ("via", Q, 6, 6), ("col", Q, 6), ("m2", Q, 6, 4, 6), ("m2v", Q, 4, 6, 5), ("m2", Q, 5, -2, 4),
    ("via", Q, -2, 5), ("reach", Q, -2, 7), ("col", Q, -2),
]


def gate(name, dpdn, inputs):
    """SPEC of an SABL gate: `dpdn` is the R2 chain (13 tokens from column -6),
    `inputs` the wiring of the input rails (gate pads on track 6 of R2)."""
    rows = ROWS_BELOW + [dict(name="R2", type="n", edge=DPDN_EDGE, chains=[(-6, dpdn)])] + ROWS_ABOVE
    wiring = LEFT + mirror(LEFT, PAIRS) + CROSS + CENTRE + DPDN_NODES + inputs
    return dict(name=name, sites=SITES, rows=rows, wiring=wiring,
                labels=["Z", "ZN", "D", "DN", "F", "n1", "n2"])
