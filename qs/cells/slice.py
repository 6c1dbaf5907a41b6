"""Build a slice cell from its description: rows of MOS chains, explicit wiring on the grid, pins.

A cell description gives placement and wiring only, all on the slice grid:
columns h (half pitches either side of the cell's mirror axis) and
horizontal tracks k.  Sizes come from the hand-written CDL, geometry from
qs.rules via qs.draw.  Wiring is drawn as the description says, not found
by a router, so that the true half of a secure gate is the mirror image of
its false half (qs.cells.sabl writes the left half once and mirrors it).

Wiring elements (net may be '@ROW:h', the net of that terminal):
  ("via", net, h, k)            Via1 at column h, track k (with its pads)
  ("m2", net, k, h0, h1)        horizontal Metal2 on track k
  ("m2v", net, h, k0, k1)       vertical Metal2 on column h (a track change)
  ("jog", net, (row, h), h1, side)  Metal1 bar from terminal (row, h) to
                                column h1, flush with the terminal's top or
                                bottom (side "top" / "bottom")
  ("reach", net, h, k)          Metal1 on column h reaches track k as a via
                                pad would (matched wiring, no via)
  ("col", net, h[, rows])       Metal1 on column h joining everything of the
                                net on that column (vias, jogs, reaches, and its
                                terminals in `rows`, default every row)
  ("rail", net, (row, h))       Metal1 from a terminal straight to its supply rail
  ("shield", net, h, k)         Metal1 on column h from track k (as a via pad would
                                reach) to the rail of supply `net`: a grounded
                                column between two signals that must not couple
  ("xclk", net, k)              Metal2 on track k from spine to spine
  ("pin", net, k, hs, h0, h1)   Via2 at (h, k) for each h in hs and a Metal3 pin
                                on track k from column h0 to column h1
  ("spine", net, k0, k1)        vertical Metal2 pins on the first and last site
                                columns, from track k0 to track k1
"""
import re
from pathlib import Path

import klayout.db as db

from qs import draw, frame, paths
from qs.rules import RULES as R, SLICE_H, SITE, site_x, track_y

SUPPLIES = ("VDD", "VSS")


def read_cdl(cell, path=None):
    """Devices {name: dict(kind, d, g, s, w)} and port list of a hand-written CDL subckt
    (cdl/<cell>.cdl unless `path` names another, e.g. a sweep variant's)."""
    text = Path(path or paths.CDL / f"{cell}.cdl").read_text()
    ports, devs = None, {}
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            ports = f[2:]
        elif f[0][0] in "Mm":
            params = dict(p.split("=") for p in f[6:] if "=" in p)
            w = float(re.sub(r"u$", "", params["w"]))
            devs[f[0]] = dict(kind="p" if "pmos" in f[5] else "n", d=f[1], g=f[2], s=f[3], w=w)
    return ports, devs


class SliceCell:
    def __init__(self, spec):
        self.spec = spec
        self.name = spec["name"]
        self.ports, self.devs = read_cdl(self.name, spec.get("cdl"))
        self.hp = draw.half_pitch()
        self.width = round(spec["sites"] * SITE, 3)
        self.axis = round(self.width / 2, 3)

    def x(self, h):
        return round(self.axis + h * self.hp, 3)

    # ---- placement -----------------------------------------------------------
    def chains(self):
        """Yield (row spec, tokens, first column) for every chain."""
        for row in self.spec["rows"]:
            for h0, text in row["chains"]:
                yield row, text.split(), h0

    def check_placement(self):
        seen = []
        for row, chain, _ in self.chains():
            assert len(chain) % 2 == 1, f"{row['name']}: a chain starts and ends on a diffusion"
            for i in range(1, len(chain), 2):
                d = self.devs[chain[i]]
                assert d["kind"] == row["type"], f"{chain[i]} is not in a {row['type']} row"
                assert {chain[i - 1], chain[i + 1]} == {d["d"], d["s"]}, \
                    f"{chain[i]}: diffusions {chain[i-1]}/{chain[i+1]} are not its drain/source"
                seen.append(chain[i])
        assert sorted(seen) == sorted(self.devs), "every CDL device is placed exactly once"

    def row_edge(self, row):
        """Activ edge of a row: the frame's N or P edge, or ("pad_above", k): the
        bottom of an N row whose widest device has its gate contact on track k."""
        e = row["edge"]
        if e == "N_EDGE":
            return frame.N_EDGE
        if e == "P_EDGE":
            return frame.P_EDGE
        tag, k = e
        if tag != "pad_above":
            raise ValueError(f"{self.name}: unknown row edge {e}")
        if row["type"] == "p":          # a P row under another one: its top edge, devices grow down
            return round(track_y(k) - draw.gate_pad_offset(), 3)
        widest = max(self.devs[t]["w"] for _, chain, _ in self._row_chains(row) for t in chain[1::2])
        return round(track_y(k) - draw.gate_pad_offset() - widest, 3)

    @staticmethod
    def pads_up(row):
        """Gate contacts above the row: N rows, and P rows whose edge is ("pad_above", k)."""
        return row["type"] == "n" or (isinstance(row["edge"], tuple) and row["edge"][0] == "pad_above")

    def _row_chains(self, row):
        return [(r, c, h) for r, c, h in self.chains() if r is row]

    # ---- drawing -------------------------------------------------------------
    def build(self, layout):
        self.check_placement()
        cv = draw.Canvas(layout, self.name)
        self.cv = cv
        self.terms = {}          # (row, h) -> (net, kind, y0, y1): Metal1 of every terminal
        self.gates = {}          # device -> (row, h) of its gate
        self.m1 = []             # (net, rect) of every Metal1 shape, for the checks
        p_bottom, p_span = SLICE_H, (1e9, -1e9)
        for row, chain, h0 in self.chains():
            p = row["type"] == "p"
            edge = self.row_edge(row)
            sgn = -1 if p else 1
            hs = [h0 + i for i in range(len(chain))]
            xs = [self.x(h) for h in hs]
            widths = {t: self.devs[t]["w"] for t in chain[1::2]}
            pads = {}
            up = self.pads_up(row)
            for t in chain[1::2]:
                far = edge + sgn * widths[t]
                side = max(edge, far) if up else min(edge, far)
                pads[t] = track_y(frame.pad_track(side, up))
            terms = draw.mos_chain(cv, list(zip(["d", "g"] * len(chain), chain)), xs, widths, edge, p, pads,
                                   frame.STUB_BOUNDS)
            for h, (what, kind, x, y0, y1) in zip(hs, terms):
                if kind == "gate":
                    self.gates[what] = (row["name"], h)
                net = self.devs[what]["g"] if kind == "gate" else what
                self.terms[(row["name"], h)] = (net, kind, y0, y1)
                self._m1_note(net, x, y0, y1)
                # rows next to their rail reach it directly; inner rows are wired
                if kind == "diff" and net in SUPPLIES and row.get("rail", True):
                    self._to_rail(net, h, y0, y1)
            if p:
                p_bottom = min(p_bottom, edge - max(widths.values()))
                p_span = (min(p_span[0], xs[0]), max(p_span[1], xs[-1]))
        dh = draw.diff_half()
        draw.psd_cover(cv, p_span[0] - dh, p_span[1] + dh, p_bottom, frame.P_EDGE, (0, self.width))
        frame.draw_frame(cv, self.width, p_bottom)
        self._wire(self.spec["wiring"])
        if self.spec.get("route"):
            from qs.cells import route
            self._wire(route.route(self, self.spec["route"]))
        for n in self.spec.get("labels", []):
            x, y = self._label_spot(n)
            draw.label(cv, "Metal1", n, x, y)
        fix_min_area(cv)
        return cv.cell

    def _m1_note(self, net, x, y0, y1):
        w = R["M1_a"] / 2
        self.m1.append((net, (x - w, y0, x + w, y1)))

    def _to_rail(self, net, h, y0, y1):
        x, w = self.x(h), R["M1_a"] / 2
        y0, y1 = (y0, SLICE_H) if net == "VDD" else (0, y1)
        self.cv.box("Metal1.drawing", x - w, y0, x + w, y1)
        self._m1_note(net, x, y0, y1)

    def net(self, ref):
        """A net name, or '@ROW:h' -> the net of that terminal."""
        if ref.startswith("@"):
            row, h = ref[1:].split(":")
            return self.terms[(row, int(h))][0]
        return ref

    def spine_xs(self):
        return site_x(0), site_x(int(round(self.width / SITE)) - 1)

    def _wire(self, elements):
        cv = self.cv
        hw1, hw2 = R["M1_a"] / 2, R["Mn_a"] / 2
        ph = draw.M1_PAD[1]                  # half height of a via's Metal1 pad
        spans = {}                           # (net, h) -> [y0, y1] of routed Metal1 on that column
        self.vias = getattr(self, "vias", [])    # (net, h, k), over every call

        def grow(net, h, y0, y1):
            s = spans.setdefault((net, h), [y0, y1])
            s[0], s[1] = min(s[0], y0), max(s[1], y1)
        for el in elements:
            kind, net = el[0], self.net(el[1])
            if kind == "via":
                _, _, h, k = el
                draw.via1(cv, self.x(h), track_y(k))
                self.vias.append((net, h, k))
                grow(net, h, track_y(k) - ph, track_y(k) + ph)
            elif kind == "reach":
                _, _, h, k = el
                grow(net, h, track_y(k) - ph, track_y(k) + ph)
            elif kind == "m2":
                _, _, k, h0, h1 = el
                y = track_y(k)
                cv.box("Metal2.drawing", self.x(min(h0, h1)), y - hw2, self.x(max(h0, h1)), y + hw2)
            elif kind == "m2v":
                _, _, h, k0, k1 = el
                x = self.x(h)
                cv.box("Metal2.drawing", x - hw2, track_y(min(k0, k1)) - hw2, x + hw2, track_y(max(k0, k1)) + hw2)
            elif kind == "jog":
                _, _, (row, h), h1, side = el
                tnet, _, y0, y1 = self.terms[(row, h)]
                assert tnet == net, f"jog of {net} starts on a {tnet} terminal"
                yb = (y1 - R["M1_a"]) if side == "top" else y0
                xa, xb = sorted((self.x(h), self.x(h1)))
                cv.box("Metal1.drawing", xa - hw1, yb, xb + hw1, yb + R["M1_a"])
                self.m1.append((net, (xa - hw1, yb, xb + hw1, yb + R["M1_a"])))
                grow(net, h1, yb, yb + R["M1_a"])
            elif kind == "col":
                pass                             # drawn below, once every span is known
            elif kind == "rail":
                _, _, (row, h) = el
                tnet, _, y0, y1 = self.terms[(row, h)]
                assert tnet == net in SUPPLIES
                self._to_rail(net, h, y0, y1)
            elif kind == "shield":
                _, _, h, k = el
                assert net in SUPPLIES, f"a shield is tied to a supply, not {net}"
                y = track_y(k)
                self._to_rail(net, h, y - ph, y + ph)
            elif kind == "xclk":
                _, _, k = el
                xa, xb = self.spine_xs()
                y = track_y(k)
                cv.box("Metal2.drawing", xa - hw2, y - hw2, xb + hw2, y + hw2)
            elif kind == "spine":
                _, _, k0, k1 = el
                for x in self.spine_xs():
                    draw.pin(cv, "Metal2", net, x - hw2, track_y(k0) - hw2, x + hw2, track_y(k1) + hw2)
            elif kind == "tap":
                # Via1 at (h, k) on the terminal (row, h), its Metal1 stretched to the pad
                _, _, (row, h), k = el
                tnet, _, y0, y1 = self.terms[(row, h)]
                assert tnet == net, f"tap of {net} on a {tnet} terminal"
                draw.via1(cv, self.x(h), track_y(k))
                self.vias.append((net, h, k))
                ya, yb = min(y0, track_y(k) - ph), max(y1, track_y(k) + ph)
                cv.box("Metal1.drawing", self.x(h) - hw1, ya, self.x(h) + hw1, yb)
                self._m1_note(net, self.x(h), ya, yb)
            elif kind == "via2":
                _, _, h, k = el
                draw.via2(cv, self.x(h), track_y(k))
            elif kind == "m3":
                _, _, k, h0, h1 = el
                y = track_y(k)
                cv.box("Metal3.drawing", self.x(min(h0, h1)), y - hw2, self.x(max(h0, h1)), y + hw2)
            elif kind == "m3v":
                _, _, h, k0, k1 = el
                x = self.x(h)
                cv.box("Metal3.drawing", x - hw2, track_y(min(k0, k1)) - hw2, x + hw2, track_y(max(k0, k1)) + hw2)
            elif kind == "m3pin":
                # a Metal3 pin on track k from column h0 to h1 (its vias come from the router)
                _, _, k, h0, h1 = el
                y = track_y(k)
                draw.pin(cv, "Metal3", net, self.x(h0) - draw.M2_PAD[0], y - hw2, self.x(h1) + draw.M2_PAD[0], y + hw2)
            elif kind == "clkstub":
                # Metal2 on track k from the nearer CLK spine to column h
                _, _, k, h = el
                xa, xb = self.spine_xs()
                xs = sorted((xa if self.x(h) < self.axis else xb, self.x(h)))
                y = track_y(k)
                cv.box("Metal2.drawing", xs[0] - hw2, y - hw2, xs[1] + hw2, y + hw2)
            elif kind == "pin":
                _, _, k, hs, h0, h1 = el
                y = track_y(k)
                for h in hs:
                    draw.via2(cv, self.x(h), y)
                draw.pin(cv, "Metal3", net, self.x(h0), y - hw2, self.x(h1), y + hw2)
            else:
                raise ValueError(f"{self.name}: unknown wiring element {el}")
        for el in elements:
            if el[0] == "col":
                net, h = self.net(el[1]), el[2]
                rows = el[3] if len(el) > 3 else None
                ys = [v for (row, hh), (n, _, y0, y1) in self.terms.items()
                      if n == net and hh == h and (rows is None or row in rows) for v in (y0, y1)]
                ys += spans.get((net, h), [])
                y0, y1 = min(ys), max(ys)
                x = self.x(h)
                cv.box("Metal1.drawing", x - hw1, y0, x + hw1, y1)
                self._m1_note(net, x, y0, y1)

    def _label_spot(self, net):
        """Centre of the first terminal of `net` (its Metal1 keeps the label on the net)."""
        for (row, h), (n, kind, y0, y1) in self.terms.items():
            if n == net:
                return self.x(h), draw.snap_grid((y0 + y1) / 2)
        raise ValueError(f"{self.name}: no terminal of {net} to label")


def mirror(elements, partner):
    """The mirror image of wiring elements about the cell axis: column h -> -h,
    each net -> its partner (a net missing from `partner` maps onto itself)."""
    def p(net):
        if net.startswith("@"):
            row, h = net[1:].split(":")
            return f"@{row}:{-int(h)}"
        return partner.get(net, net)
    out = []
    for el in elements:
        kind, net, *a = el
        if kind in ("via", "reach"):
            out.append((kind, p(net), -a[0], a[1]))
        elif kind == "m2":
            out.append((kind, p(net), a[0], -a[1], -a[2]))
        elif kind == "m2v":
            out.append((kind, p(net), -a[0], a[1], a[2]))
        elif kind == "jog":
            (row, h), h1, side = a
            out.append((kind, p(net), (row, -h), -h1, side))
        elif kind == "col":
            out.append((kind, p(net), -a[0], *a[1:]))
        elif kind == "rail":
            (row, h), = a
            out.append((kind, p(net), (row, -h)))
        elif kind == "shield":
            out.append((kind, p(net), -a[0], a[1]))
        elif kind == "pin":
            k, hs, h0, h1 = a
            out.append((kind, p(net), k, tuple(-h for h in hs), -h1, -h0))
        else:
            raise ValueError(f"cannot mirror {el}")
    return out


def fix_min_area(cv):
    """Stretch any metal island below its minimum area along its long side."""
    for layer, amin in (("Metal1.drawing", R["M1_d"]), ("Metal2.drawing", R["Mn_d"]), ("Metal3.drawing", R["Mn_d"])):
        li = cv.layers[layer]
        reg = db.Region(cv.cell.shapes(li)).merged()
        for poly in reg.each():
            a = poly.area() * draw.DBU ** 2
            if a >= amin - 1e-9:
                continue
            b = poly.bbox()
            w, h = b.width() * draw.DBU, b.height() * draw.DBU
            if w >= h:
                grow = draw.snap_up((amin / h - w) / 2)
                cv.box(layer, b.left * draw.DBU - grow, b.bottom * draw.DBU, b.right * draw.DBU + grow, b.top * draw.DBU)
            else:
                grow = draw.snap_up((amin / w - h) / 2)
                cv.box(layer, b.left * draw.DBU, b.bottom * draw.DBU - grow, b.right * draw.DBU, b.top * draw.DBU + grow)
