"""Damaged copies of a built cell, each of which one sign-off check must catch.

Every layout function reads build/gds/<cell>.gds, damages a copy and writes
it to build/damage/<cell>/<name>.gds (top cell name unchanged); the view
functions (LEF, Liberty) copy a committed view the same way, the DRC cases
draw small rule layouts under build/drc_cases/. Nothing here is committed.
"""
from pathlib import Path

import klayout.db as db

from qs import paths
from qs.rules import LAYERS, RULES as R


def _load(cell):
    ly = db.Layout()
    ly.read(str(paths.BUILD / "gds" / f"{cell}.gds"))
    return ly, ly.cell(cell)


def _save(ly, cell, name):
    out = paths.build("damage", cell) / f"{name}.gds"
    ly.write(str(out))
    return out


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def spacing_cut(cell):
    """Move one Metal1 stub towards its neighbour until their gap is below M1.b."""
    ly, top = _load(cell)
    li = _layer(ly, "Metal1.drawing")
    boxes = sorted((s for s in top.shapes(li).each() if s.is_box()), key=lambda s: (s.box.left, s.box.bottom))
    cut = int(round(R["M1_b"] / ly.dbu)) - int(round(R["grid"] / ly.dbu))
    for s in boxes:
        b = s.box
        if b.height() < 2 * b.width():
            continue
        for o in boxes:
            ob = o.box
            gap = ob.left - b.right
            overlap = min(b.top, ob.top) - max(b.bottom, ob.bottom)
            if o is not s and 0 < gap <= 2 * cut and overlap > 0:
                s.box = b.moved(gap - cut, 0)
                return _save(ly, cell, "spacing_cut")
    raise RuntimeError("no Metal1 stub with a neighbour to move")


def contact_removed(cell):
    """Remove the only contact of one diffusion node (Activ between gates)."""
    ly, top = _load(cell)
    act = db.Region(top.shapes(_layer(ly, "Activ.drawing")))
    poly = db.Region(top.shapes(_layer(ly, "GatPoly.drawing")))
    cli = _layer(ly, "Cont.drawing")
    conts = list(top.shapes(cli).each())
    for island in sorted((act - poly).each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        inside = [c for c in conts if island.bbox().contains(c.box.center()) and
                  db.Region(island).interacting(db.Region(c.box)).count()]
        if len(inside) == 1:
            top.shapes(cli).erase(inside[0])
            return _save(ly, cell, "contact_removed")
    raise RuntimeError("no diffusion node with a single contact")


def rails_swapped(cell, a="A", b="A_N"):
    """Swap the pin labels of the two rails of one dual-rail input."""
    ly, top = _load(cell)
    li = _layer(ly, "Metal3.text")
    names = {a: b, b: a}
    for s in top.shapes(li).each():
        if s.is_text() and s.text.string in names:
            t = s.text
            t.string = names[t.string]
            s.text = t
    return _save(ly, cell, f"{a}_{b}_swapped")


def node_cut(cell, net="n1"):
    """Cut a labelled inner node: remove every Via1 the cell's wiring places on it."""
    from qs.rules import track_y
    from qs.views.gds import generate
    _, sc = generate(cell)
    vias = [(sc.x(h), track_y(k)) for n, h, k in sc.vias if n == net]
    if not vias:
        raise RuntimeError(f"{net} has no via to cut")
    ly, top = _load(cell)
    li = _layer(ly, "Via1.drawing")
    for s in list(top.shapes(li).each()):
        c = s.box.center()
        if any(abs(c.x * ly.dbu - x) < 1e-6 and abs(c.y * ly.dbu - y) < 1e-6 for x, y in vias):
            top.shapes(li).erase(s)
    return _save(ly, cell, f"{net}_cut")


def pin_cut(cell, pin="SI"):
    """Disconnect a Metal3 pin from the cell: remove every Via2 under the Metal3 shape that
    carries its label (the pin's only way down to the devices, e.g. SI to the scan mux's
    MPI4 gate). Found from the layout by label and shape."""
    ly, top = _load(cell)
    spots = [s.text.position() for s in top.shapes(_layer(ly, "Metal3.text")).each()
             if s.is_text() and s.text.string == pin]
    if not spots:
        raise RuntimeError(f"{cell}: no Metal3 label {pin}")
    metal = db.Region(top.shapes(_layer(ly, "Metal3.drawing"))).merged()
    wire = db.Region([p for p in metal.each() if any(p.inside(x) for x in spots)])
    vi = _layer(ly, "Via2.drawing")
    cut = [s for s in top.shapes(vi).each() if wire.interacting(db.Region(s.bbox())).count()]
    if not cut:
        raise RuntimeError(f"{cell}: no Via2 under the {pin} pin")
    for s in cut:
        top.shapes(vi).erase(s)
    return _save(ly, cell, f"{pin}_cut")


def devices_deleted(cell, runs, tag):
    """Delete devices from a copy: for each run (adjacent devices of one chain of the PMOS
    row R4) its Activ, GatPoly and contacts, gates and the diffusions either side; the
    wiring stays."""
    from qs import draw, frame
    from qs.views.gds import generate
    _, sc = generate(cell)
    ly, top = _load(cell)
    dh = draw.diff_half()
    for devices in runs:
        where = [sc.gates[d] for d in devices]
        if {r for r, _ in where} != {"R4"}:
            raise ValueError(f"{devices}: only devices of the PMOS row R4 are deleted here")
        hs = sorted(h for _, h in where)
        if hs != list(range(hs[0], hs[-1] + 1, 2)):
            raise ValueError(f"{devices} are not adjacent gates of one chain")
        # the box spans the run's diffusions; other chains lie an empty column away
        x0, x1 = sc.x(hs[0] - 1) - dh, sc.x(hs[-1] + 1) + dh
        y0 = min(sc.terms[w][2] for w in where) - sc.hp     # below the gate contacts' pads
        y1 = frame.P_EDGE + R["Gat_c"]
        area = db.Box(*(int(round(v / ly.dbu)) for v in (x0, y0, x1, y1)))
        for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing"):
            li = _layer(ly, name)
            for sh in list(top.shapes(li).each()):
                if area.contains(sh.bbox().p1) and area.contains(sh.bbox().p2):
                    top.shapes(li).erase(sh)
    return _save(ly, cell, tag)


def switch_deleted(cell, sides="AB"):
    """The equalising switch deleted from a copy: its fingers MSA* (left end of the PMOS
    row) and/or MSB* (right end)."""
    from qs.cells.slice import read_cdl
    _, devs = read_cdl(cell)
    runs = [sorted(d for d in devs if d.startswith(f"MS{side}")) for side in sides]
    if not all(runs):
        raise ValueError(f"{cell}: no switch fingers MS{sides}*")
    return devices_deleted(cell, runs, f"switch_{sides}_deleted")


def lef_pin_moved(cell, pin="A"):
    """A copy of the committed LEF with the first RECT of one pin moved one site to the right."""
    import re
    from qs.rules import SITE
    text = (paths.LEF / "quiet_slice.lef").read_text()
    macro = text.index(f"MACRO {cell}\n")
    start = text.index(f"  PIN {pin}\n", macro)
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, start)
    x1, y1, x2, y2 = map(float, m.groups())
    moved = f"RECT {x1 + SITE:.3f} {y1:.3f} {x2 + SITE:.3f} {y2:.3f} ;"
    out = paths.build("damage", cell) / "pin_moved.lef"
    out.write_text(text[:m.start()] + moved + text[m.end():])
    return out


def liberty_delay_halved(lib_path, cell=None):
    """A copy of a Liberty file with the first value of the first cell_rise table
    (of `cell`, or of the first cell) halved."""
    import re
    text = lib_path.read_text()
    start = text.index(f"cell ({cell})") if cell else 0
    t = text.index("cell_rise", start)
    v = text.index("values", t)
    m = re.compile(r"[-+]?\d*\.\d+(?:[eE][-+]?\d+)?|\d+").search(text, text.index('"', v))
    half = f"{float(m.group()) / 2:.6g}"
    out = paths.build("damage") / f"halved_{cell or 'first'}_{lib_path.name}"
    out.write_text(text[:m.start()] + half + text[m.end():])
    return out


def _liberty_number(text, start):
    import re
    return re.compile(r"[-+]?\d*\.\d+(?:[eE][-+]?\d+)?|[-+]?\d+(?:[eE][-+]?\d+)?").search(text, start)


def liberty_figure_changed(lib_path, cell, group="cell_rise", attr="values", pick="max",
                           factor=1.0, delta=0.0, name=None):
    """A copy of a Liberty file with one figure of `cell` set to x * factor + delta.

    The figure is in the first `group` of the cell: for a table group
    (cell_rise, rise_power, ...) the largest (pick="max"), smallest ("min") or
    first ("first") figure of its `attr` (values, index_1, index_2); for
    group="pin" the simple attribute `attr` (e.g. capacitance) of the cell's
    first input pin. Returns (path, x, new figure); the new figure is written
    with 9 significant digits, so the change is the one asked for.
    """
    import re
    text = Path(lib_path).read_text()
    c0 = text.index(f"cell ({cell})")
    c1 = text.find("\n  cell (", c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    if group == "pin":
        m = re.compile(rf"\n\s*{attr} : ").search(text, text.index("direction : input;", c0))
        found = [_liberty_number(text, m.end())]
    else:
        g = text.index(f" {group} (", c0)
        a = text.index(f"{attr} (", g)
        end = text.index(")", text.index('"', a))
        found, pos = [], text.index('"', a)
        while True:
            m = _liberty_number(text, pos)
            if m is None or m.start() >= end:
                break
            found.append(m)
            pos = m.end()
    if not found or found[0].start() >= c1:
        raise ValueError(f"no {group}/{attr} figure of {cell} in {lib_path}")
    m = {"max": lambda: max(found, key=lambda m: float(m.group())),
         "min": lambda: min(found, key=lambda m: float(m.group())),
         "first": lambda: found[0]}[pick]()
    x = float(m.group())
    new = float(f"{x * factor + delta:.9g}")
    tag = name or f"{group}_{attr}_{pick}_x{factor:g}_d{delta:g}"
    out = paths.build("damage", cell) / f"{tag}_{Path(lib_path).name}"
    out.write_text(text[:m.start()] + f"{new:.9g}" + text[m.end():])
    return out, x, new


# ---- LEF copies --------------------------------------------------------------------------------
def _lef_pin_span(text, cell, pin):
    """(start, end) of `PIN pin ... END pin` inside MACRO cell."""
    macro = text.index(f"MACRO {cell}\n")
    start = text.index(f"  PIN {pin}\n", macro)
    end = text.index(f"  END {pin}\n", start)
    if end > text.index(f"END {cell}\n", macro):
        raise ValueError(f"no PIN {pin} in MACRO {cell}")
    return start, end


def lef_pins(cell, lef_path=None):
    """Pin names of one MACRO of the committed LEF, in file order."""
    import re
    text = Path(lef_path or paths.LEF / "quiet_slice.lef").read_text()
    macro = text.index(f"MACRO {cell}\n")
    body = text[macro:text.index(f"END {cell}\n", macro)]
    return re.findall(r"^  PIN (\S+)$", body, re.M)


def lef_rect_shifted(cell, pin, dx, dy, rect=0, lef_path=None):
    """A copy of the committed LEF with RECT number `rect` of one pin moved by (dx, dy) um."""
    import re
    text = Path(lef_path or paths.LEF / "quiet_slice.lef").read_text()
    start, end = _lef_pin_span(text, cell, pin)
    ms = list(re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").finditer(text, start, end))
    m = ms[rect]
    x1, y1, x2, y2 = map(float, m.groups())
    f = lambda v: f"{v:.4f}".rstrip("0").rstrip(".")
    moved = f"RECT {f(x1 + dx)} {f(y1 + dy)} {f(x2 + dx)} {f(y2 + dy)} ;"
    out = paths.build("damage", cell) / f"lef_{pin}_rect{rect}_{dx:+g}_{dy:+g}.lef"
    out.write_text(text[:m.start()] + moved + text[m.end():])
    return out


def lef_pin_layer_changed(cell, pin, lef_path=None):
    """A copy of the committed LEF with every LAYER line of one pin moved one metal down
    (Metal3 -> Metal2, Metal2 -> Metal1; Metal1 -> Metal2). Returns (path, old, new layer)."""
    import re
    text = Path(lef_path or paths.LEF / "quiet_slice.lef").read_text()
    start, end = _lef_pin_span(text, cell, pin)
    body = text[start:end]
    old = re.search(r"LAYER (Metal\d) ;", body).group(1)
    n = int(old[-1])
    new = f"Metal{n - 1 if n > 1 else 2}"
    body = body.replace(f"LAYER {old} ;", f"LAYER {new} ;")
    out = paths.build("damage", cell) / f"lef_{pin}_{old}_to_{new}.lef"
    out.write_text(text[:start] + body + text[end:])
    return out, old, new


# ---- DRC rule cases: minimal layouts at a kit rule's limit ---------------------------------
# kit rule name -> (rule-table key of the limit, layer, kind, width key, min-area key)
DRC_CASES = {
    "M1.b": ("M1_b", "Metal1.drawing", "space", "M1_a", "M1_d"),
    "Gat.b": ("Gat_b", "GatPoly.drawing", "space", "Gat_a", "Gat_e"),
    "Act.a": ("Act_a", "Activ.drawing", "width", "Act_a", "Act_d"),
}


def _case_name(rule, steps):
    where = "at" if steps == 0 else f"{steps:+d}".replace("+", "p").replace("-", "m")
    return f"qs_drc_{rule.replace('.', '_')}_{where}"


def drc_case(rule, steps=0):
    """A minimal layout probing one kit rule at its limit plus `steps` grid steps
    (steps=-1: one grid step below). Returns (gds path, top cell).

    space: two bars of the layer's minimum width, the gap at the limit, once
    side by side (gap along x) and once one above the other (gap along y).
    width: one bar of the limit's width standing and one lying.
    Bars are long enough (twice the minimum area at their width) that no
    area rule fires; the two probes stand a bar length apart. Activ bars are
    covered by pSD (each bar its own substrate tie, P+ in PWell): bare N+
    Activ would be an NFET diffusion without a tie within LU.b, and the deck
    says so. The pSD box reaches half its minimum width (pSD.a) beyond the
    bar, which is more than its enclosure pSD.c1. All sizes come from the
    rule table, on the kit grid (draw.Canvas refuses anything else)."""
    from qs import draw
    key, layer, kind, wkey, akey = DRC_CASES[rule]
    value = round(R[key] + steps * R["grid"], 3)
    w = value if kind == "width" else R[wkey]
    length = draw.snap_up(2 * R[akey] / w)
    gap = value if kind == "space" else 0.0
    top = _case_name(rule, steps)
    ly = draw.new_layout()
    cv = draw.Canvas(ly, top)
    bars = [(0, 0, w, length)]                     # probe 1: standing
    if kind == "space":
        bars.append((round(w + gap, 3), 0, round(2 * w + gap, 3), length))
    x0 = round(2 * w + gap + length, 3)             # probe 2: lying, a bar length to the right
    bars.append((x0, 0, round(x0 + length, 3), w))
    if kind == "space":
        bars.append((x0, round(w + gap, 3), round(x0 + length, 3), round(2 * w + gap, 3)))
    for b in bars:
        cv.box(layer, *b)
        if layer == "Activ.drawing":
            e = draw.snap_up(R["pSD_a"] / 2)
            assert e >= R["pSD_c1"]
            cv.box("pSD.drawing", round(b[0] - e, 3), round(b[1] - e, 3), round(b[2] + e, 3), round(b[3] + e, 3))
    out = paths.build("drc_cases") / f"{top}.gds"
    ly.write(str(out))
    return out, top


# ---- LVS: one device one grid step narrower ------------------------------------------------
def device_narrowed(cell, edge="top"):
    """Move one Activ edge under one gate inwards by one grid step: that device is 5 nm
    narrower (W - grid), all else unchanged. Returns (path, gate centre (x, y) in um).

    The device is the first Activ box (by bottom, left) holding one gate whose
    box is overlapped by other Activ boxes on both sides, i.e. the middle of a
    diffusion-shared chain: its contact columns keep their neighbours' full
    diffusion, so the 5 nm step runs between two columns, well wider than
    Act.b, and the gate's end cap grows (Gat.c still met). The layout stays
    DRC clean (tests/test_lvs.py checks that too); only W differs."""
    ly, top = _load(cell)
    ai = _layer(ly, "Activ.drawing")
    poly = db.Region(top.shapes(_layer(ly, "GatPoly.drawing")))
    shapes = [s for s in top.shapes(ai).each() if s.is_box()]
    step = int(round(R["grid"] / ly.dbu))
    for s in sorted(shapes, key=lambda s: (s.box.bottom, s.box.left)):
        b = s.box
        gates = poly & db.Region(b)
        others = [o.box for o in shapes if o is not s and o.box.overlaps(b)]
        left = any(o.left < b.left < o.right for o in others)
        right = any(o.left < b.right < o.right for o in others)
        if gates.count() != 1 or not (left and right):
            continue
        g = gates.bbox()
        if edge == "top":
            s.box = db.Box(b.left, b.bottom, b.right, b.top - step)
        elif edge == "bottom":
            s.box = db.Box(b.left, b.bottom + step, b.right, b.top)
        else:
            raise ValueError(f"edge {edge!r}: top or bottom")
        out = _save(ly, cell, f"device_narrowed_{edge}")
        return out, (g.center().x * ly.dbu, g.center().y * ly.dbu)
    raise RuntimeError(f"{cell}: no gate in the middle of a diffusion chain")


# ---- Liberty copies for the independent check (qs.signoff.arc) -------------------------------
def _block(text, start):
    """(start, end) of the {...} group whose header begins at `start` (end after its '}')."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return start, k + 1
    raise ValueError("unbalanced braces")


def _children(text, span, head):
    """Spans of the groups directly in `span` whose header starts with `head` (e.g. "pin (Y)")."""
    import re
    a, b = span
    i, out = text.index("{", a) + 1, []
    pat = re.compile(r"\s*([A-Za-z_]+ \([^)]*\))\s*\{")
    while i < b:
        m = pat.match(text, i)
        if m:
            s = _block(text, m.start(1))
            if m.group(1).startswith(head):
                out.append(s)
            i = s[1]
        else:
            nl = text.find("\n", i)
            i = b if nl < 0 else nl + 1
    return out


def _lib_group(text, cell, pin=None, kind=None, related=None, table=None):
    """Span of cell, of one of its pins, or of the timing / internal_power group of a pin with
    `related` as related_pin (and holding `table`, e.g. cell_fall: CLK has two timing groups)."""
    (span,) = [s for s in _children(text, _block(text, text.index("library (")), f"cell ({cell})")]
    if pin is None:
        return span
    (span,) = _children(text, span, f"pin ({pin})")
    if kind is None:
        return span
    for s in _children(text, span, f"{kind} ()"):
        if f'related_pin : "{related}";' in text[s[0]:s[1]] and (table is None or _children(text, s, f"{table} (")):
            return s
    raise ValueError(f"{cell}: no {kind} group {related} -> {pin}")


def _table_values(text, group, table):
    """(start, end) of the values ( ... ) body of `table` (e.g. cell_rise) inside `group`."""
    (span,) = [s for s in _children(text, group, f"{table} (")]
    v = text.index("values (", span[0])
    return v + len("values ("), text.index(");", v)


def _write_copy(text, lib_path, cell, tag):
    out = paths.build("damage", cell) / f"{tag}_{Path(lib_path).name}"
    out.write_text(text)
    return out


def liberty_tables_swapped(lib_path, cell, out, related, a="cell_rise", b="cell_fall", kind="timing"):
    """A copy of a Liberty file with the values of tables `a` and `b` of one arc exchanged."""
    text = Path(lib_path).read_text()
    (a0, a1), (b0, b1) = (_table_values(text, _lib_group(text, cell, out, kind, related, t), t) for t in (a, b))
    va, vb = text[a0:a1], text[b0:b1]
    if va == vb:
        raise ValueError("the two tables are equal: swapping them changes nothing")
    if a0 < b0:
        text = text[:a0] + vb + text[a1:b0] + va + text[b1:]
    else:
        text = text[:b0] + va + text[b1:a0] + vb + text[a1:]
    return _write_copy(text, lib_path, cell, f"{a}_{b}_swapped_{related}_{out}")


def liberty_sense_flipped(lib_path, cell, out, related):
    """A copy with the timing_sense of one arc flipped (positive_unate <-> negative_unate)."""
    text = Path(lib_path).read_text()
    g0, g1 = _lib_group(text, cell, out, "timing", related)
    body = text[g0:g1]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    old = next(s for s in flip if f"timing_sense : {s};" in body)
    body = body.replace(f"timing_sense : {old};", f"timing_sense : {flip[old]};")
    return _write_copy(text[:g0] + body + text[g1:], lib_path, cell, f"sense_flipped_{related}_{out}")


def liberty_clock_arcs_combinational(lib_path, cells, where):
    """A copy (in build/damage/<where>/) with the CLK edge arcs (rising_edge, falling_edge)
    of `cells` written as combinational positive_unate arcs, the form through which STA
    carries the clock."""
    import re
    text = Path(lib_path).read_text()
    for cell in cells:
        c0, c1 = _lib_group(text, cell)
        body = re.sub(r"timing_type : (rising|falling)_edge;",
                      "timing_sense : positive_unate;\n        timing_type : combinational;", text[c0:c1])
        text = text[:c0] + body + text[c1:]
    return _write_copy(text, lib_path, where, "clock_arcs_combinational")


def liberty_table_set(lib_path, cell, out, related, table, rows, kind="timing", tag=None):
    """A copy with the values of one table replaced by `rows` (lists of floats)."""
    text = Path(lib_path).read_text()
    v0, v1 = _table_values(text, _lib_group(text, cell, out, kind, related, table), table)
    ind = " " * 10
    body = " \\\n" + ", \\\n".join(f'{ind}"' + ", ".join(f"{x:.9g}" for x in r) + '"' for r in rows) + " \\\n" + ind
    return _write_copy(text[:v0] + body + text[v1:], lib_path, cell, tag or f"{table}_set_{related}_{out}")


def liberty_entry_set(lib_path, cell, out, related, table, i, j, value, kind="timing"):
    """A copy with entry [i][j] (slew index, load index) of one table set to `value`."""
    from qs.views import liberty
    lib = liberty.read(lib_path)
    g = lib.find("cell", cell)[0].find("pin", out)[0]
    grp = next(t for t in g.find(kind) if t.attr("related_pin") == related and t.find(table))
    rows = liberty.values(grp.find(table)[0])
    rows[i][j] = value
    return liberty_table_set(lib_path, cell, out, related, table, rows, kind,
                             tag=f"{table}_{related}_{out}_{i}{j}_{value:.6g}")


def liberty_pin_attr_scaled(lib_path, cell, pin, factor, attrs=("capacitance", "rise_capacitance",
                                                                "fall_capacitance")):
    """A copy with the attributes `attrs` of one pin multiplied by `factor`."""
    import re
    text = Path(lib_path).read_text()
    p0, p1 = _lib_group(text, cell, pin)
    body = text[p0:p1]
    for a in attrs:
        m = re.search(rf"(\n\s*{a} : )([-+\d.eE]+);", body)
        body = body[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + body[m.end(2):]
    return _write_copy(text[:p0] + body + text[p1:], lib_path, cell, f"{pin}_{'_'.join(attrs)}_x{factor:g}")


def liberty_leakage_scaled(lib_path, cell, when, factor):
    """A copy with the leakage_power value of one `when` state multiplied by `factor`."""
    import re
    text = Path(lib_path).read_text()
    c = _lib_group(text, cell)
    for s0, s1 in _children(text, c, "leakage_power ()"):
        body = text[s0:s1]
        if f'when : "{when}";' in body:
            m = re.search(r"(value : )([-+\d.eE]+);", body)
            body = body[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + body[m.end(2):]
            return _write_copy(text[:s0] + body + text[s1:], lib_path, cell,
                               f"leak_{when.replace('&', '.').replace('!', 'n')}_x{factor:g}")
    raise ValueError(f"{cell}: no leakage_power when {when}")
