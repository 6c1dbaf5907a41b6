"""Mirror symmetry of a secure gate's layout: its device layers about the cell's axis.

The true and false halves of an SABL gate are drawn as mirror images; the
device layers (diffusion, gates, contacts, implant, well) must map onto
themselves when mirrored about the vertical centre line of the cell.
Metal is not tested here: the cross-coupling makes the wiring point-symmetric
in places, and the capacitance balance test judges it from extraction.
"""
import klayout.db as db

from qs.rules import LAYERS

DEVICE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing")


def asymmetric(gds_path, cell, layers=DEVICE_LAYERS):
    """{layer: area (um2) of the shapes that do not map onto themselves}; empty when symmetric."""
    ly = db.Layout()
    ly.read(str(gds_path))
    top = ly.cell(cell)
    box = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["prBoundary.drawing"]))).bbox()
    flip = db.Trans(db.Trans.M90, box.left + box.right, 0)     # x -> left + right - x
    out = {}
    for name in layers:
        reg = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()
        diff = reg ^ reg.transformed(flip)
        if not diff.is_empty():
            out[name] = diff.area() * ly.dbu ** 2
    return out
