"""The sense-amplifier flip-flop template: placement of its four rows, CLK
entry and the nets the router wires (qs.cells.route).

Columns h are half pitches either side of the mirror axis (h = 0), tracks k
count from the VSS edge.  Rows, bottom to top (17 sites, columns -10..10):

  N1  master NMOS: clear pairs, latch pull-downs (two in series), next to VSS
        C1 MNQ3 VSS MNQ1 C1 MNC1 M MNL1A K1 MNL1B VSS MNL2B K2 MNL2A MN MNC2 C2 MNQ2 VSS MNQ4 C2
  N2  slave NMOS: outputs, split foot, DPDN and sense pair (pads on track 6)
        Q MN6 VSS MN5A F | Z MN0 X MN3 F MN4 XN MN1 ZN | F MN5B VSS MN7 Q_N
  P2  master PMOS: reset and its twin, latch, inputs, tail halves (pads on track 9)
        RD1 MPR1D M MPL1 A1 MPI1 T MPTA VDD MPTB T MPI2 A2 MPL2 MN MPR1 VDD
  P1  slave PMOS: reset and its twin, precharge, cross pair, outputs, next to VDD
        VDD MPR2 Z MP0 VDD MP2 Z | Q MP4 VDD MP5 Q_N | ZN MP3 VDD MP1 ZN MPR2D RD2

Every row is its own mirror image (device layers): the true half (M, A1,
C1, Z, X, Q) on the left, the false half on the right; the reset devices
(MPR1 on MN, MPR2 on Z) and their twins (MPR1D on M, MPR2D on ZN) are
placed as each other's mirror images.  CLK enters on the two Metal2 spines
(tracks 2 to 4, so Metal2 on the outer columns stays free above them).  The
router can wire complementary nets as mirror images (MIRROR: none converge
usefully as placed); the pairs are wired freely and the lighter net of each
gets dummy metal (STUBS), sized from extraction (qs.signoff.balance) and the
energy bench (qs.signoff.flop_energy).
"""
from qs.cells.slice import SUPPLIES  # noqa: F401  (supplies are routed to the rail rows)

SITES = 18
PAIRS = {"M": "MN", "A1": "A2", "C1": "C2", "Z": "ZN", "X": "XN", "Q": "Q_N", "D": "D_N", "K1": "K2",
         "SI": "SI_N"}

ROWS = [
    dict(name="N1", type="n", edge="N_EDGE",
         chains=[(-10, "C1 MNQ3 VSS MNQ1 C1 MNC1 M MNL1A K1 MNL1B VSS MNL2B K2 MNL2A MN MNC2 C2 MNQ2 VSS MNQ4 C2")]),
    dict(name="N2", type="n", edge=("pad_above", 6), rail=False,
         chains=[(-10, "Q MN6 VSS MN5A F"), (-4, "Z MN0 X MN3 F MN4 XN MN1 ZN"), (6, "F MN5B VSS MN7 Q_N")]),
    dict(name="P2", type="p", edge=("pad_above", 9), rail=False,
         chains=[(-8, "RD1 MPR1D M MPL1 A1 MPI1 T MPTA VDD MPTB T MPI2 A2 MPL2 MN MPR1 VDD")]),
    dict(name="P1", type="p", edge="P_EDGE",
         chains=[(-10, "VDD MPR2 Z MP0 VDD MP2 Z"), (-2, "Q MP4 VDD MP5 Q_N"), (4, "ZN MP3 VDD MP1 ZN MPR2D RD2")]),
]

# CLK spines (tracks 2 to 4: Metal2 on the outer columns stays free above them), and the
# supplies of the inner rows that sit right over a supply of the rail row: Metal1 columns.
WIRING = [("spine", "CLK", 2, 4),
          ("col", "VSS", -8, ("N1", "N2")), ("col", "VSS", 8, ("N1", "N2")), ("col", "VDD", 0, ("P2", "P1"))]
JOINED = (("N2", -8), ("N2", 8), ("P2", 0))      # terminals the columns above join (not routed)

# Pins on Metal3 (track, first column, last column): data and outputs as mirror images.
PINS = {"D": (10, 1, 2), "D_N": (10, -2, -1), "Q": (7, -4, -3), "Q_N": (7, 3, 4), "RESET_B": (12, -1, 1)}
# Routing order: the complementary pairs first (each with its mirror image), then the shared nets.
ORDER = ["M", "Z", "Q", "C1", "D", "T", "F", "CLK", "RESET_B", "VSS", "VDD"]
# Nets the router wires as mirror images (a pair's lead, or a net that is its own image).
# None: the crossed pairs do not converge; C1, D, T, F, RESET_B do, but measured a worse
# NED (7.7 % against 4.8 % typ 100 MHz): freely wired pairs balanced by stubs did better.
MIRROR = []
# Dummy metal (half pitches) on the lighter net of the pairs wired freely (route.Router.add_stubs).
# qs_saffr_1: M, Q and ZN were the lighter (extraction: 8.26/9.57, 6.69/7.96, 12.66/12.20 fF).
STUBS = {"M": 30, "Q": 35, "ZN": 12}
# qs_saffsc_1: M and Q the lighter (8.45/10.54, 8.38/11.31 fF); the cell has room for part of
# these steps only (the rest are left out: route.Router.stubs_short), M stays 17 % light.
SCAN_STUBS = {"M": 50, "Q": 40}
LABELS = ["M", "MN", "A1", "A2", "T", "C1", "C2", "K1", "K2", "Z", "ZN", "X", "XN", "F"]


def flop(name, rows=ROWS, wiring=WIRING, joined=JOINED, pins=PINS, order=ORDER, sites=SITES, labels=LABELS,
         mirror=MIRROR, stubs=STUBS):
    """SPEC of a flip-flop on the template."""
    return dict(name=name, sites=sites, rows=rows, wiring=wiring, labels=labels,
                route=dict(order=order, pairs=PAIRS, pins=pins, rail_rows={"VSS": ("N1",), "VDD": ("P1",)},
                           joined=joined, mirror=mirror, stubs=stubs))


# ---- the scan flip-flop: the master's tail feeds the D pair (MPSD) or the SI pair (MPSS) ----
# 23 sites, columns -14..14.  The D pair is in P2's master chain (TD on the axis), the SI
# pair right above it in P1 (TS on the axis), so A1 and A2 join on Metal1 columns; the
# output PMOS move to the outer ends of P1; the tail, the mux and the SE inverter's PMOS
# halves sit at the outer ends of P2, its NMOS halves at those of N2.
SCAN_SITES = 23
SCAN_ROWS = [
    ROWS[0],
    dict(ROWS[1], chains=[(-14, "VSS MNEA SE_N")] + ROWS[1]["chains"] + [(12, "SE_N MNEB VSS")]),
    dict(ROWS[2], chains=[(-14, "SE_N MPEA VDD MPTA T MPSD TD"),
                          (-6, "RD1 MPR1D M MPL1 A1 MPI1 TD MPI2 A2 MPL2 MN MPR1 VDD"),
                          (8, "TS MPSS T MPTB VDD MPEB SE_N")]),
    dict(ROWS[3], chains=[(-14, "Q MP4 VDD"), (-10, "VDD MPR2 Z MP0 VDD MP2 Z"), (-2, "A1 MPI3 TS MPI4 A2"),
                          (4, "ZN MP3 VDD MP1 ZN MPR2D RD2"), (12, "VDD MP5 Q_N")]),
]
SCAN_PINS = dict(PINS, SE=(5, -1, 1), SI=(11, 2, 3), SI_N=(11, -3, -2))
SCAN_ORDER = ["RESET_B", "CLK", "TD", "SE", "T", "M", "TS", "C1", "SE_N", "D", "F", "Q", "SI", "VSS", "VDD", "Z"]
# The scan cell's wiring is denser: no mirror set tried converged (C1/D/SI pairs; CLK, T, F, RESET_B).
SCAN_MIRROR = []
SCAN_LABELS = LABELS + ["TD", "TS", "SE_N"]
SCAN_WIRING = WIRING[:3] + [("rail", "VSS", ("N2", -14)), ("rail", "VSS", ("N2", 14)),
                            ("col", "VDD", -12, ("P2", "P1")), ("col", "VDD", 12, ("P2", "P1")),
                            ("col", "VDD", 6, ("P2", "P1")),
                            ("col", "A1", -2, ("P2", "P1")), ("col", "A2", 2, ("P2", "P1"))]
SCAN_JOINED = (("N2", -8), ("N2", 8), ("P2", -12), ("P2", 12), ("P2", 6))
