"""The slice frame: rails, taps, wells, boundary, and the vertical budget of its rows.

Every height here is derived from the rule table and the slice grid.
"""
from qs import draw
from qs.rules import RULES as R, SLICE_H, TRACK, TRACKS, SITE, track_y, site_x

RAIL_HALF = TRACK / 2           # each supply rail is one track wide, centred on the edge
TAP_HALF = draw.diff_half()     # tap Activ half height around its contact row
# N devices grow up from here: ptap, its pSD enclosure, then pSD.j to the NFET gate.
N_EDGE = TAP_HALF + R["pSD_c1"] + R["pSD_j"]
# P devices grow down from here: ntap, pSD.d1 to it, then pSD.i around the PFET gate.
P_EDGE = SLICE_H - TAP_HALF - R["pSD_d1"] - R["pSD_i"]
ROUTE_TRACKS = range(1, TRACKS - 1)
# Metal1 stubs of diffusions that are not supplies keep M1.b to the rails.
STUB_BOUNDS = (RAIL_HALF + R["M1_b"], SLICE_H - RAIL_HALF - R["M1_b"])   # tracks 0 and 17 lie under the rails


def pad_track(edge, up):
    """Track of a gate contact placed beyond an Activ edge (Cnt.e), nearest the row."""
    off = draw.gate_pad_offset()
    ks = [k for k in range(TRACKS) if (track_y(k) >= edge + off - 1e-9 if up else track_y(k) <= edge - off + 1e-9)]
    return min(ks) if up else max(ks)


def width_for(x_right):
    """Smallest whole number of sites whose right edge keeps x_right clear for abutment."""
    n = 1
    while n * SITE < x_right - 1e-9:
        n += 1
    return round(n * SITE, 3)


def draw_frame(cv, width, p_bottom):
    """Rails (Metal1 pins), ptap and ntap with contacts on every site, NWell, boundary."""
    H = SLICE_H
    sites = [site_x(i) for i in range(int(round(width / SITE)))]
    draw.tap_strip(cv, 0, width, 0, True, sites)
    draw.tap_strip(cv, 0, width, H, False, sites)
    draw.pin(cv, "Metal1", "VSS", 0, -RAIL_HALF, width, RAIL_HALF)
    draw.pin(cv, "Metal1", "VDD", 0, H - RAIL_HALF, width, H + RAIL_HALF)
    cv.box("NWell.drawing", -R["NW_e"], p_bottom - R["NW_c"], width + R["NW_e"], H + TAP_HALF + R["NW_e"])
    cv.box("prBoundary.drawing", 0, 0, width, H)
    return [(1, (0, -RAIL_HALF, width, RAIL_HALF), "VSS"), (1, (0, H - RAIL_HALF, width, H + RAIL_HALF), "VDD")]
