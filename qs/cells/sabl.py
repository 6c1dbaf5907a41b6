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
import math

from qs import draw
from qs.cells.slice import mirror
from qs.rules import RULES as R, SITE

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
# column -4 / 4 and spans six half pitches on track 7 (P) or 5 (Q).  Q lies
# nearer the input crossings and CLK (tracks 2 to 4), so P's inner column
# reaches on to track 9 where Q's stops at 7: in the extracted XOR this brings
# n1 and n2 within 0.8 % of each other (Q reaching 7 and P stopping at its via
# left n2 2.5 % above n1), and the dual-switch XOR's NED to 0.14 %.
P, Q = "@R2:-6", "@R2:-2"
DPDN_NODES = [
    ("via", P, -6, 6), ("col", P, -6), ("m2", P, 6, -6, -4), ("m2v", P, -4, 6, 7), ("m2", P, 7, -4, 2),
    ("via", P, 2, 7), ("reach", P, 2, 9), ("col", P, 2),
    ("via", Q, 6, 6), ("col", Q, 6), ("m2", Q, 6, 4, 6), ("m2v", Q, 4, 6, 5), ("m2", Q, 5, -2, 4),
    ("via", Q, -2, 5), ("reach", Q, -2, 7), ("col", Q, -2),
]


# ---- the equalising switches (shared/refs/000 Figs. 7-11) --------------------------------
# R4 is full from column -7 to 7 and R3 blocks the centre, so the switches
# sit at both outer ends of R4, beyond the Y column (-8) and a VDD shield on
# column -9 (without it Y coupled 0.8 fF into P, and NED rose from 0.9 to
# 2.7 % in the extracted dual-switch XOR): a chain of `fingers` PMOS from
# column -10 outwards on the left, its mirror image on the right.
# Diffusion i of the left chain (column -10 - 2i) is P for even i; odd i is Q
# (single switch: every finger ties P to Q) or VDD (dual switch: every finger
# ties P to VDD).  The right chain is the same with P and Q exchanged, so the
# device layers stay mirror images; for the dual switch P is pulled up on the
# left and Q on the right.  Devices MSA1.. (left, inner to outer) and MSB1..
# (right); their widths come from the CDL.
#   P leaves its via at (-6, t6) along track 6 to column -10 and Q its via at
#   (6, t6) to column 10 (mirror images).  For the single switch Q also runs on
#   track 5 from -2 to column -12 and P on track 7 from 2 to column 12: the
#   point image of each other about (0, t6), as the DPDN's own P/Q wiring is;
#   P reaches down to track 5 on column 12 so both carry the same Metal1.
#   Further diffusions of a wide switch join on Metal2 over R4: the inner net
#   on track 16, the other on track 15.  Every gate takes CLK from track 14.
SWITCH_INNER = 10                     # first switch column; -9 holds the shield
SWITCH_FORMS = ("sw1", "sw2")


def switch_nets(form, fingers, own, other):
    """Nets of the diffusions of one switch chain, from column +-10 outwards:
    `own` on even ones, `other` (sw1) or VDD (sw2) on odd ones."""
    return [own if i % 2 == 0 else (other if form == "sw1" else "VDD") for i in range(fingers + 1)]


def switch_devices(form, fingers, p_net, q_net):
    """[(device, diffusion, diffusion)] of both switch chains: MSAi on the left
    (P's side), MSBi on the right (Q's side), i = 1 next to column +-10."""
    out = []
    for dev, own, other in (("MSA", p_net, q_net), ("MSB", q_net, p_net)):
        nets = switch_nets(form, fingers, own, other)
        out += [(f"{dev}{i}", nets[i - 1], nets[i]) for i in range(1, fingers + 1)]
    return out


def _chain(form, fingers, own, other, dev):
    """Tokens of a switch chain from its outer end to column +-10."""
    nets = switch_nets(form, fingers, own, other)
    tokens = []
    for i in range(fingers, -1, -1):
        tokens.append(nets[i])
        if i:
            tokens.append(f"{dev}{i}")
    return " ".join(tokens)


def switch_sites(form, fingers):
    """Sites for a switch chain of `fingers` per side: its outer diffusion keeps
    half the Activ space (Act.b) to the cell edge, and (single switch) the Metal2
    pad of Q's via on the second switch column keeps Mn.b to the CLK spine on the first site column."""
    hp = draw.half_pitch()
    need = [(SWITCH_INNER + 2 * fingers) * hp + draw.diff_half() + R["Act_b"] / 2]
    if form == "sw1":
        need.append((SWITCH_INNER + 2) * hp + draw.M2_PAD[0] + R["Mn_b"] + R["Mn_a"] / 2 + SITE / 2)
    return max(SITES, math.ceil(2 * max(need) / SITE - 1e-9))


def switches(form, fingers, p_net, q_net):
    """(left chain, right chain, wiring) of the switches of `form`; p_net and
    q_net are the names of P and Q in this gate's DPDN."""
    if form not in SWITCH_FORMS:
        raise ValueError(f"unknown switch form {form!r}")
    cols = [-(SWITCH_INNER + 2 * i) for i in range(fingers + 1)]
    other = Q if form == "sw1" else "VDD"
    # a VDD column between Y (-8) and P keeps the output from coupling into P
    side = [("shield", "VDD", -SWITCH_INNER + 1, 1)]
    side += [("via", "CLK", c - 1, 14) for c in cols[:-1]]
    side += [("m2", P, 6, cols[0], -6), ("via", P, cols[0], 6), ("col", P, cols[0])]
    for i, c in enumerate(cols[2:], 2):
        net, k = (P, 16) if i % 2 == 0 else (other, 15)
        if net != "VDD":
            side += [("via", net, c, k), ("col", net, c, ("R4",)), ("via", net, cols[i % 2], k),
                     ("m2", net, k, c, cols[i % 2])]
    crossing = []
    if form == "sw1":
        crossing = [("m2", Q, 5, cols[1], -2), ("via", Q, cols[1], 5), ("col", Q, cols[1]),
                    ("m2", P, 7, 2, -cols[1]), ("via", P, -cols[1], 7),
                    ("reach", P, -cols[1], 5), ("col", P, -cols[1])]
    left = (cols[-1], _chain(form, fingers, p_net, q_net, "MSA"))
    right_tokens = _chain(form, fingers, q_net, p_net, "MSB").split()[::-1]
    right = (-cols[0], " ".join(right_tokens))
    # mirror(): '@R2:-6' (P) maps onto '@R2:6' (Q) and '@R2:-2' (Q) onto '@R2:2' (P)
    return left, right, side + mirror(side, {}) + crossing


def gate(name, dpdn, inputs, switch=None, fingers=1):
    """SPEC of an SABL gate: `dpdn` is the R2 chain (13 tokens from column -6),
    `inputs` the wiring of the input rails (gate pads on track 6 of R2);
    `switch` "sw1" / "sw2" adds `fingers` switch fingers on each side."""
    r4 = dict(ROWS_ABOVE[1])
    sites, extra = SITES, []
    if switch:
        tok = dpdn.split()
        left, right, extra = switches(switch, fingers, tok[0], tok[4])
        r4["chains"] = r4["chains"] + [left, right]
        sites = switch_sites(switch, fingers)
    rows = (ROWS_BELOW + [dict(name="R2", type="n", edge=DPDN_EDGE, chains=[(-6, dpdn)])]
            + [ROWS_ABOVE[0], r4])
    wiring = LEFT + mirror(LEFT, PAIRS) + CROSS + CENTRE + DPDN_NODES + inputs + extra
    return dict(name=name, sites=sites, rows=rows, wiring=wiring,
                labels=["Z", "ZN", "D", "DN", "F", "n1", "n2"])
