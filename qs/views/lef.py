"""LEF abstracts made from the GDS by our own reader (klayout.db), plus a checker.

Pins are the labels (x/25 text) that sit on pin shapes (x/2) of Metal1..3;
a pin's PORT is every pin-purpose polygon touching one of its labels, cut
into rectangles. Drawn metal (x/0) not covered by a pin becomes OBS. Text
labels without a pin shape (inner nodes n1, n2) are not pins.

    python3 -m qs.views.lef [out.lef]    # all cells from build/gds -> lef/quiet_slice.lef
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from qs import paths
from qs.cells import CELLS, NAMES
from qs.rules import LAYERS, SITE as SITE_WIDTH, SLICE_H

SITE = "qs_slice"
SITE_W, SITE_H = SITE_WIDTH, SLICE_H
# LEF name -> GDS layer number; drawing/pin/text datatypes are the kit's.
METALS = {m: LAYERS[f"{m}.drawing"][0] for m in ("Metal1", "Metal2", "Metal3")}
DRAWING, PIN, TEXT = (LAYERS[f"Metal1.{p}"][1] for p in ("drawing", "pin", "text"))
BOUNDARY = LAYERS["prBoundary.drawing"]
LEF_FILE = paths.LEF / "quiet_slice.lef"
SITE_FILE = paths.LEF / "qs_slice_site.lef"
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def num(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def load(gds_path, cell):
    ly = db.Layout()
    ly.read(str(gds_path))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell} in {gds_path}")
    return ly, top


def region(ly, top, layer, datatype):
    return db.Region(top.begin_shapes_rec(ly.layer(layer, datatype))).merged()


def labels(ly, top, layer):
    """(text, point) of every label on layer/25, hierarchy flattened."""
    out = []
    it = top.begin_shapes_rec(ly.layer(layer, TEXT))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.position()))
        it.next()
    return out


def gds_pins(ly, top):
    """{pin: {LEF layer: Region of pin shapes touching its labels}}."""
    pins = {}
    for lef_layer, num_ in METALS.items():
        shapes = region(ly, top, num_, PIN)
        for name, pt in labels(ly, top, num_):
            touch = shapes.interacting(db.Region(db.Box(pt, pt).enlarged(1)))
            if touch.is_empty():
                continue   # text only: names a net, is no pin
            layers = pins.setdefault(name, {})
            layers[lef_layer] = (layers.get(lef_layer, db.Region()) + touch).merged()
    return pins


def rects(reg):
    """Rectangles covering a Manhattan region, in a stable order."""
    boxes = []
    for p in reg.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not p.is_box():
            raise ValueError(f"non-rectangular piece {p}: LEF wants Manhattan shapes")
        boxes.append(p.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def boundary(ly, top):
    b = region(ly, top, *BOUNDARY)
    if b.is_empty():
        raise ValueError(f"{top.name}: no prBoundary {BOUNDARY}")
    return b.bbox()


def pininfo(cell):
    """{pin: I/O/B} from the *.PININFO line of cdl/<cell>.cdl (empty if none)."""
    f = paths.CDL / f"{cell}.cdl"
    if not f.is_file():
        return {}
    m = re.search(r"^\*\.PININFO\s+(.*)$", f.read_text(), re.M)
    return dict(p.split(":") for p in m.group(1).split()) if m else {}


def use(cell, pin):
    if pin == "VDD":
        return "POWER"
    if pin == "VSS":
        return "GROUND"
    return "CLOCK" if pin == CELLS.get(cell, {}).get("clock", "CLK") else "SIGNAL"


def macro(gds_path, cell):
    ly, top = load(gds_path, cell)
    dbu = ly.dbu
    bb = boundary(ly, top)
    if bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{cell}: boundary {bb} does not start at the origin")
    fmt = lambda b: f"RECT {num(b.left * dbu)} {num(b.bottom * dbu)} {num(b.right * dbu)} {num(b.top * dbu)} ;"
    info = pininfo(cell)
    pins = gds_pins(ly, top)
    order = [p for p in info if p in pins] + sorted(p for p in pins if p not in info)
    out = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
           f"  SIZE {num(bb.width() * dbu)} BY {num(bb.height() * dbu)} ;",
           "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for p in order:
        out += [f"  PIN {p}", f"    DIRECTION {DIRECTION[info.get(p, 'B')]} ;",
                f"    USE {use(cell, p)} ;"]
        if p in ("VDD", "VSS"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lay, reg in pins[p].items():
            out.append(f"      LAYER {lay} ;")
            out += [f"        {fmt(b)}" for b in rects(reg)]
        out += ["    END", f"  END {p}"]
    obs = []
    for lay, n in METALS.items():
        pinned = db.Region()
        for layers in pins.values():
            pinned += layers.get(lay, db.Region())
        rest = region(ly, top, n, DRAWING) - pinned
        if not rest.is_empty():
            obs.append(f"    LAYER {lay} ;")
            obs += [f"      {fmt(b)}" for b in rects(rest)]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out.append(f"END {cell}")
    return "\n".join(out) + "\n"


HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def site_lef():
    return (HEADER + f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {num(SITE_W)} BY {num(SITE_H)} ;\nEND {SITE}\n\nEND LIBRARY\n")


def write_lef(out_path, cells=None, gds_dir=None):
    """One LEF holding every cell's MACRO (site in qs_slice_site.lef)."""
    gds_dir = Path(gds_dir or paths.BUILD / "gds")
    body = "\n".join(macro(gds_dir / f"{c}.gds", c) for c in (cells or NAMES))
    out_path = Path(out_path)
    out_path.write_text(HEADER + body + "\nEND LIBRARY\n")
    return out_path


# ---- checking a LEF against the GDS -------------------------------------

def parse_lef(lef_path, cell):
    """(size (w, h), {pin: [(layer, (x1, y1, x2, y2))]}) of one MACRO."""
    text = Path(lef_path).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        return None, {}
    body = m.group(1)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", body)
    size = (float(size.group(1)), float(size.group(2))) if size else None
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        layer, shapes = None, []
        for ln in pm.group(2).splitlines():
            f = ln.split()
            if f[:1] == ["LAYER"]:
                layer = f[1]
            elif f[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(v) for v in f[1:5])))
        pins[pm.group(1)] = shapes
    return size, pins


def check_lef(lef_path, gds_path, cell):
    """Problems (strings) between a LEF MACRO and its GDS; empty when they agree."""
    if not Path(lef_path).is_file():
        return [f"{cell}: no LEF {lef_path}"]
    problems = []
    size, lef_pins = parse_lef(lef_path, cell)
    if size is None:
        return [f"{cell}: no MACRO (or no SIZE) in {lef_path}"]
    ly, top = load(gds_path, cell)
    dbu = ly.dbu
    bb = boundary(ly, top)
    w, h = bb.width() * dbu, bb.height() * dbu
    if abs(size[0] - w) > 1e-6 or abs(size[1] - h) > 1e-6:
        problems.append(f"{cell}: SIZE {size[0]} BY {size[1]} != boundary {w:.3f} x {h:.3f}")
    ratio = size[0] / SITE_W
    if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1 or abs(size[1] - SITE_H) > 1e-6:
        problems.append(f"{cell}: SIZE {size[0]} BY {size[1]} is not a whole number of "
                        f"{SITE_W} x {SITE_H} sites")
    gpins = gds_pins(ly, top)
    for p in sorted(set(gpins) - set(lef_pins)):
        problems.append(f"{cell}: GDS pin {p} missing in the LEF")
    for p, shapes in lef_pins.items():
        if not shapes:
            problems.append(f"{cell}: LEF pin {p} has no RECT")
        ported = {}
        for lay, r in shapes:
            box = db.Box(*(int(round(v / dbu)) for v in r))
            ported[lay] = ported.get(lay, db.Region()) + db.Region(box)
            drawn = gpins.get(p, {}).get(lay, db.Region())
            if not (db.Region(box) - drawn).is_empty():
                problems.append(f"{cell}: LEF pin {p} {lay} RECT {' '.join(map(num, r))} "
                                f"is not covered by a {p} pin shape in the GDS")
        # the other way round: every pin shape of the GDS is in the LEF PORT
        # (a RECT moved inside a larger pin shape is caught here)
        for lay, drawn in gpins.get(p, {}).items():
            left = drawn - ported.get(lay, db.Region())
            if not left.is_empty():
                b = left.bbox()
                problems.append(f"{cell}: GDS pin {p} {lay} shape not in the LEF PORT (around "
                                f"{num(b.left * dbu)} {num(b.bottom * dbu)} {num(b.right * dbu)} "
                                f"{num(b.top * dbu)})")
    return problems


def regenerated_differences(committed_path, fresh_path):
    """Lines (unified diff) by which a committed LEF differs from a fresh one; [] = equal."""
    import difflib
    ta, tb = Path(committed_path).read_text(), Path(fresh_path).read_text()
    out = list(difflib.unified_diff(ta.splitlines(), tb.splitlines(), str(committed_path), str(fresh_path),
                                    lineterm="", n=0))
    if not out and ta != tb:
        out = [f"{committed_path} and {fresh_path} differ in line ends only"]
    return out


def main(argv):
    out = Path(argv[0]) if argv else LEF_FILE
    out.parent.mkdir(parents=True, exist_ok=True)
    write_lef(out)
    (out.parent / SITE_FILE.name).write_text(site_lef())
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
