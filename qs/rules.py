"""The one rule table: IHP SG13G2 values as the kit names them, the layer map and the slice grid.

Rule names are the kit's (sg13g2_tech_default.json: `M1_b` is DRM rule M1.b).
tests/test_rules.py compares every value here with the kit's JSON and every
layer with the kit's layer properties (sg13g2.lyp).  All lengths in um.
"""

RULES = {
    "grid": 0.005,
    # NWell
    "NW_a": 0.62,   # min width
    "NW_b": 0.62,   # min space (same net)
    "NW_c": 0.31,   # enclosure of P+Activ
    "NW_d": 0.31,   # space to external N+Activ
    "NW_e": 0.24,   # enclosure of NWell tie (N+Activ)
    "NW_f": 0.24,   # space to substrate tie (P+Activ)
    # Activ
    "Act_a": 0.15,  # min width
    "Act_b": 0.21,  # min space or notch
    "Act_c": 0.23,  # drain/source extension beyond the gate
    "Act_d": 0.122,  # min area (um2)
    # GatPoly
    "Gat_a": 0.13,  # min width = 1.2 V channel length
    "Gat_b": 0.18,  # min space
    "Gat_c": 0.18,  # end cap beyond Activ
    "Gat_d": 0.07,  # space to Activ
    "Gat_e": 0.09,  # min area (um2)
    # pSD
    "pSD_a": 0.31,  # min width
    "pSD_b": 0.31,  # min space
    "pSD_c": 0.18,  # enclosure of P+Activ in NWell
    "pSD_c1": 0.03,  # enclosure of P+Activ in PWell (substrate tie)
    "pSD_d": 0.18,  # space to N+Activ in PWell
    "pSD_d1": 0.03,  # space to N+Activ in NWell
    "pSD_i": 0.30,  # enclosure of PFET gate
    "pSD_j": 0.30,  # space to NFET gate
    # Cont
    "Cnt_a": 0.16,  # width (min = max)
    "Cnt_b": 0.18,  # space
    "Cnt_c": 0.07,  # Activ enclosure
    "Cnt_d": 0.07,  # GatPoly enclosure
    "Cnt_e": 0.14,  # Cont on GatPoly space to Activ
    "Cnt_f": 0.11,  # Cont on Activ space to GatPoly
    "Cnt_g1": 0.09,  # pSD space to Cont on nSD-Activ
    "Cnt_g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    # Metal1
    "M1_a": 0.16,   # min width
    "M1_b": 0.18,   # min space
    "M1_c1": 0.05,  # endcap enclosure of Cont
    "M1_d": 0.09,   # min area (um2)
    # Via1 and Metal2..5 / Via2..4
    "V1_a": 0.19,   # width (min = max)
    "V1_b": 0.22,   # space
    "V1_c": 0.01,   # Metal1 enclosure
    "V1_c1": 0.05,  # Metal1 endcap enclosure
    "Vn_a": 0.19,
    "Vn_b": 0.22,
    "Vn_c": 0.005,  # Metal(n) enclosure of Via(n-1) and Via(n)
    "Vn_c1": 0.05,  # endcap enclosure
    "Mn_a": 0.20,   # min width
    "Mn_b": 0.21,   # min space
    "Mn_d": 0.144,  # min area (um2)
}

# Layer map: name as in the kit's sg13g2.lyp -> (GDS layer, datatype)
LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "prBoundary.drawing": (189, 0),
}

# The slice grid (project choice, not a kit rule): 18 horizontal tracks of
# 0.42 um make the 7.56 um slice; widths are whole 0.48 um sites.
TRACK = 0.42
TRACKS = 18
SLICE_H = TRACK * TRACKS
SITE = 0.48


def track_y(k):
    """Centre line of horizontal track k (0 at the VSS edge)."""
    return round(TRACK / 2 + k * TRACK, 3)


def site_x(i):
    """Centre line of vertical site column i."""
    return round(SITE / 2 + i * SITE, 3)
