"""Drawing primitives in klayout.db: the only place that turns rules into shapes.

MOS chains, contacts, vias, taps, pins and labels.  Every size here is taken
from qs.rules; cells call these primitives at positions on the slice grid.
All arguments are in um; shapes are snapped-checked on the kit's 5 nm grid.
"""
import klayout.db as db

from qs.rules import LAYERS, RULES as R

DBU = 0.001


def dbu(v):
    """um -> database units, refusing anything off the kit's 5 nm grid."""
    n = int(round(v / DBU))
    g = int(round(R["grid"] / DBU))
    if abs(v / DBU - n) > 1e-6 or n % g:
        raise ValueError(f"{v} um is off the {R['grid']} um grid")
    return n


def snap_up(v):
    """Round a derived length up onto the kit grid."""
    g = R["grid"]
    return round(-(-round(v / g, 6) // 1) * g, 3)


class Canvas:
    """One cell being drawn: boxes and texts by layer name, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {n: layout.layer(*ld) for n, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def text(self, layer, s, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(s, dbu(x), dbu(y)))


def new_layout():
    ly = db.Layout()
    ly.dbu = DBU
    return ly


# ---------------------------------------------------------------- cuts
def cont(cv, x, y):
    h = R["Cnt_a"] / 2
    cv.box("Cont.drawing", x - h, y - h, x + h, y + h)


def via1(cv, x, y):
    """Via1 with its Metal1 pad (end caps up/down) and Metal2 pad (end caps left/right)."""
    h = R["V1_a"] / 2
    cv.box("Via1.drawing", x - h, y - h, x + h, y + h)
    cv.box("Metal1.drawing", x - h - R["V1_c"], y - h - R["V1_c1"], x + h + R["V1_c"], y + h + R["V1_c1"])
    cv.box("Metal2.drawing", x - h - R["Vn_c1"], y - h - R["Vn_c"], x + h + R["Vn_c1"], y + h + R["Vn_c"])


def via2(cv, x, y):
    """Via2 with Metal2 and Metal3 pads, both with end caps left/right (horizontal wires)."""
    h = R["Vn_a"] / 2
    cv.box("Via2.drawing", x - h, y - h, x + h, y + h)
    for m in ("Metal2.drawing", "Metal3.drawing"):
        cv.box(m, x - h - R["Vn_c1"], y - h - R["Vn_c"], x + h + R["Vn_c1"], y + h + R["Vn_c"])


# Half sizes of the landing pads drawn above (spacing of wiring next to them).
M1_PAD = (R["V1_a"] / 2 + R["V1_c"], R["V1_a"] / 2 + R["V1_c1"])        # (half w, half h)
M2_PAD = (R["V1_a"] / 2 + R["Vn_c1"], R["V1_a"] / 2 + R["Vn_c"])
M1_WIRE = R["M1_a"]
M2_WIRE = R["Mn_a"]


def contact_column(y_lo, y_hi):
    """Centres of as many contacts as fit in Activ [y_lo, y_hi] (enclosure Cnt.c)."""
    a, s, c = R["Cnt_a"], R["Cnt_b"], R["Cnt_c"]
    room = y_hi - y_lo - 2 * c
    n = int((room + s) / (a + s) + 1e-9)
    if n < 1:
        raise ValueError("diffusion too narrow for a contact")
    span = n * a + (n - 1) * s
    y0 = y_lo + c + (room - span) / 2 + a / 2
    return [snap_grid(y0 + i * (a + s)) for i in range(n)]


def snap_grid(v):
    g = R["grid"]
    return round(round(v / g) * g, 3)


def diff_contacts(cv, x, y_lo, y_hi, bounds=None):
    """Contacts on a diffusion column and the Metal1 stub over them; returns the stub (y0, y1)."""
    ys = contact_column(y_lo, y_hi)
    for y in ys:
        cont(cv, x, y)
    h = R["Cnt_a"] / 2
    return m1_column(cv, x, ys[0] - h - R["M1_c1"], ys[-1] + h + R["M1_c1"], bounds)


def poly_contact(cv, x, y):
    """Contact on a GatPoly pad with its Metal1 pad; returns the Metal1 pad (y0, y1)."""
    h = R["Cnt_a"] / 2
    e = h + R["Cnt_d"]
    cv.box("GatPoly.drawing", x - e, y - e, x + e, y + e)
    cont(cv, x, y)
    return m1_column(cv, x, y - h - R["M1_c1"], y + h + R["M1_c1"])


# ---------------------------------------------------------------- MOS chains
def half_pitch():
    """Column half pitch: a Via1 pad beside a Metal1 wire at M1.b, on the kit grid.

    Gates and diffusions alternate on this pitch, so a contacted gate pitch is
    two of it (>= Gat.a + 2 Cnt.f + Cnt.a) and Metal1 can run on every column.
    """
    hp = snap_up(M1_PAD[0] + R["M1_b"] + R["M1_a"] / 2)
    assert 2 * hp >= R["Gat_a"] + 2 * R["Cnt_f"] + R["Cnt_a"]
    return hp


def diff_half():
    """Half width of Activ around a diffusion contact column."""
    return R["Cnt_a"] / 2 + R["Cnt_c"]


def gate_pad_offset():
    """Distance from the Activ edge to the centre of a gate contact (Cnt.e)."""
    return R["Cnt_e"] + R["Cnt_a"] / 2


def mos_chain(cv, items, xs, widths, edge, p_type, pads, bounds=None):
    """Draw one diffusion-shared chain of MOS devices.

    items : alternating ('d', net) and ('g', device) entries, starting and
            ending with a diffusion; xs their column centres.
    widths: device -> W (um).  edge: the Activ edge all devices align to;
            devices grow up from it (p_type False) or down from it (True).
    pads  : device -> y centre of its gate contact (above or below the row).
    bounds: (y_min, y_max) a diffusion's Metal1 stub stays within (m1_column).
    Returns terminals: list of (net or device, kind, x, y0, y1) Metal1 shapes.
    """
    sgn = -1 if p_type else 1
    dh = diff_half()
    terms = []
    dev_w = {i: widths[items[i][1]] for i in range(len(items)) if items[i][0] == "g"}
    for i, (kind, what) in enumerate(items):
        x = xs[i]
        if kind == "g":
            w = dev_w[i]
            far = edge + sgn * w
            # Activ under the gate reaches the contact columns on both sides;
            # over a shared diffusion it stops at the column centre when the
            # neighbour is narrower, so the neighbour's poly pad keeps Gat.d.
            left = xs[i - 1] - (dh if i == 1 or dev_w.get(i - 2, 0) >= w else 0)
            right = xs[i + 1] + (dh if i == len(items) - 2 or dev_w.get(i + 2, 0) >= w else 0)
            cv.box("Activ.drawing", left, edge, right, far)
            pad = pads[what]
            ga = R["Gat_a"] / 2
            lo, hi = sorted((edge - sgn * R["Gat_c"], far + sgn * R["Gat_c"]))
            lo, hi = min(lo, pad), max(hi, pad)
            cv.box("GatPoly.drawing", x - ga, lo, x + ga, hi)
            y0, y1 = poly_contact(cv, x, pad)
            terms.append((what, "gate", x, y0, y1))
        else:
            ws = [dev_w[j] for j in (i - 1, i + 1) if j in dev_w]
            w = min(ws)
            lo, hi = sorted((edge, edge + sgn * w))
            y0, y1 = diff_contacts(cv, x, lo, hi, bounds)
            terms.append((what, "diff", x, y0, y1))
    return terms


def psd_cover(cv, x0, x1, y0, y1, cell_x=None):
    """pSD over a row of PMOS whose Activ spans [x0, x1] x [y0, y1] (pSD.c, pSD.i).
    cell_x: the cell's (left, right) edges; pSD ending nearer an edge than pSD.b is
    drawn to it (or past it, where pSD.c asks for more), so it merges with an abutting cell's instead of leaving a gap below
    pSD.b (a cell whose pSD stops farther in keeps pSD.b to it)."""
    a, b = x0 - R["pSD_c"], x1 + R["pSD_c"]
    if cell_x is not None:
        a = min(a, cell_x[0]) if a - cell_x[0] < R["pSD_b"] else a
        b = max(b, cell_x[1]) if cell_x[1] - b < R["pSD_b"] else b
    cv.box("pSD.drawing", a, y0 - R["pSD_i"], b, y1 + R["pSD_i"])


def m1_column(cv, x, y0, y1, bounds=None):
    """A Metal1 stub on a column, lengthened evenly to the minimum Metal1 area (M1.d);
    where that would pass one of `bounds` (y_min, y_max), the rest goes the other way."""
    w = R["M1_a"]
    grow = max(0.0, snap_up((R["M1_d"] / w - (y1 - y0)) / 2))
    y0, y1 = round(y0 - grow, 3), round(y1 + grow, 3)
    if bounds and y1 > bounds[1]:
        y0, y1 = round(y0 - (y1 - bounds[1]), 3), bounds[1]
    if bounds and y0 < bounds[0]:
        y0, y1 = bounds[0], round(y1 + (bounds[0] - y0), 3)
    cv.box("Metal1.drawing", x - w / 2, y0, x + w / 2, y1)
    return y0, y1


# ---------------------------------------------------------------- taps, pins
def tap_strip(cv, x0, x1, y, p_type, contact_xs):
    """Substrate (ptap, P+ in pSD) or NWell (ntap, N+) tie along a rail, with its contacts."""
    dh = diff_half()
    cv.box("Activ.drawing", x0, y - dh, x1, y + dh)
    for x in contact_xs:
        cont(cv, x, y)
    if p_type:
        e = R["pSD_c1"]
        cv.box("pSD.drawing", x0 - e, y - dh - e, x1 + e, y + dh + e)


def pin(cv, metal, name, x1, y1, x2, y2):
    """A pin: drawn metal, the pin purpose shape over it and its text label."""
    cv.box(f"{metal}.drawing", x1, y1, x2, y2)
    cv.box(f"{metal}.pin", x1, y1, x2, y2)
    cv.text(f"{metal}.text", name, snap_grid((x1 + x2) / 2), snap_grid((y1 + y2) / 2))


def label(cv, metal, name, x, y):
    """A net name without a pin (keeps inner nodes such as n1 named through LVS and extraction)."""
    cv.text(f"{metal}.text", name, x, y)
