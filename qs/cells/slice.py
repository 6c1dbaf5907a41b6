"""Build a slice cell from its description: rows of MOS chains, a clock spine and pins.

A cell module gives only placement (which devices sit in which row, in which
order, contacted on which side); sizes come from its hand-written CDL,
geometry from qs.rules via qs.draw, and the wiring from qs.route.
"""
import itertools
import re

import klayout.db as db

from qs import draw, frame, paths
from qs.route import M1, M2, Router
from qs.rules import RULES as R, SLICE_H, site_x, track_y

SUPPLIES = ("VDD", "VSS")


def read_cdl(cell):
    """Devices {name: dict(kind, d, g, s, w)} and port list of a hand-written CDL subckt."""
    text = (paths.CDL / f"{cell}.cdl").read_text()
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


def parse_chain(text):
    """'VSS MN9 F | Y MN10 VSS' -> list of chains, each a list of tokens."""
    return [c.split() for c in text.split("|")]


class SliceCell:
    def __init__(self, spec):
        self.spec = spec
        self.name = spec["name"]
        self.ports, self.devs = read_cdl(self.name)
        self.hp = draw.half_pitch()
        self.clk_x = site_x(spec["clock_site"])
        self.h_clk = -2   # the spine sits two half pitches left of column 0
        self.x0 = self.clk_x - self.h_clk * self.hp

    def x(self, h):
        return round(self.x0 + h * self.hp, 3)

    def rows(self):
        """Yield (row spec, chain tokens, first column) with columns laid left to right."""
        for row in self.spec["rows"]:
            h = row.get("start", 0)
            for chain in parse_chain(row["chain"]):
                if chain:                 # '||' leaves an extra empty column
                    yield row, chain, h
                h += len(chain) + 1

    def check_placement(self):
        seen = []
        for row, chain, _ in self.rows():
            assert len(chain) % 2 == 1, f"{row['name']}: a chain starts and ends on a diffusion"
            for i in range(1, len(chain), 2):
                d = self.devs[chain[i]]
                assert d["kind"] == row["type"], f"{chain[i]} is not in a {row['type']} row"
                assert {chain[i - 1], chain[i + 1]} == {d["d"], d["s"]}, \
                    f"{chain[i]}: diffusions {chain[i-1]}/{chain[i+1]} are not its drain/source"
                seen.append(chain[i])
        assert sorted(seen) == sorted(self.devs), "every CDL device is placed exactly once"

    def row_edge(self, row):
        """Activ edge a row aligns to: the frame's N or P edge, or just above the
        gate contacts on track k for ("pad_below", k)."""
        e = row["edge"]
        if e == "N_EDGE":
            return frame.N_EDGE
        if e == "P_EDGE":
            return frame.P_EDGE
        tag, k = e
        if tag != "pad_below":
            raise ValueError(f"{self.name}: unknown row edge {e}")
        return track_y(k) + draw.gate_pad_offset()

    def build(self, layout):
        self.check_placement()
        cv = draw.Canvas(layout, self.name)
        fixed, terms, supply = [], {}, []
        p_bottom, x_right, p_span = SLICE_H, 0, (1e9, -1e9)
        for row, chain, h0 in self.rows():
            p = row["type"] == "p"
            edge = self.row_edge(row)
            sgn = -1 if p else 1
            xs = [self.x(h0 + i) for i in range(len(chain))]
            widths = {t: self.devs[t]["w"] for t in chain[1::2]}
            pads = {}
            for t in chain[1::2]:
                up = row.get("pads", {}).get(t, row["pad_side"]) == "up"
                far = edge + sgn * widths[t]
                side = max(edge, far) if up else min(edge, far)
                pads[t] = track_y(frame.pad_track(side, up))
            for net, kind, x, y0, y1 in draw.mos_chain(cv, list(zip(["d", "g"] * len(chain), chain)),
                                                        xs, widths, edge, p, pads):
                if kind == "gate":
                    net = self.devs[net]["g"]
                if kind == "diff" and net in SUPPLIES:
                    # supply diffusions run straight to their rail
                    y0, y1 = (y0, SLICE_H) if net == "VDD" else (0, y1)
                    cv.box("Metal1.drawing", x - R["M1_a"] / 2, y0, x + R["M1_a"] / 2, y1)
                rect = (x - R["M1_a"] / 2, y0, x + R["M1_a"] / 2, y1)
                fixed.append((M1, rect, net))
                if kind == "diff" and net in SUPPLIES:
                    supply.append((M1, rect, net))
                else:
                    terms.setdefault(net, []).append([(M1, rect)])
            if p:
                p_bottom = min(p_bottom, edge - max(widths.values()))
                p_span = (min(p_span[0], xs[0]), max(p_span[1], xs[-1]))
            x_right = max(x_right, xs[-1] + draw.diff_half() + R["Act_b"] / 2)
        dh = draw.diff_half()
        draw.psd_cover(cv, p_span[0] - dh, p_span[1] + dh, p_bottom, frame.P_EDGE)
        self.width = frame.width_for(x_right)
        rails = frame.draw_frame(cv, self.width, p_bottom)
        fixed += rails
        supply += rails

        # the clock spine: a vertical Metal2 pin on its site column
        clk = self.spec["clock"]
        k0, k1 = self.spec["clock_tracks"]
        w2 = R["Mn_a"] / 2
        spine = (self.clk_x - w2, track_y(k0) - w2, self.clk_x + w2, track_y(k1) + w2)
        draw.pin(cv, "Metal2", clk, *spine)
        fixed.append((M2, spine, clk))
        terms.setdefault(clk, []).append([(M2, spine)])

        # gates tied to a supply reach any shape of that supply
        for s in SUPPLIES:
            if s in terms:
                terms[s].append([(lay, r) for lay, r, n in supply if n == s])

        hs = range(self.h_clk, int((self.width - self.x0) / self.hp) + 1)
        pins = [p for p in self.ports if p not in SUPPLIES and p != clk]
        router = Router({h: self.x(h) for h in hs}, {k: track_y(k) for k in frame.ROUTE_TRACKS},
                        self.width, fixed, pins=pins, pin_length=draw.snap_up(R["Mn_d"] / R["Mn_a"]))
        nets = {n: t for n, t in terms.items() if len(t) > 1 or n in pins}
        self.order = router.route(nets)
        self.router = router
        self._draw_routes(cv, router)
        self._place_pins(cv, router)
        bridge_same_net(cv, fixed, router, self.hp)
        for n in self.spec.get("labels", []):
            x, y0, y1 = self._label_spot(fixed, n)
            draw.label(cv, "Metal1", n, x, draw.snap_grid((y0 + y1) / 2))
        fix_min_area(cv)
        return cv.cell

    def _label_spot(self, fixed, net):
        lay, r, n = next(f for f in fixed if f[2] == net and f[0] == M1)
        return draw.snap_grid((r[0] + r[2]) / 2), r[1], r[3]

    def _draw_routes(self, cv, router):
        vias = {}
        for lay, shape, net in router.shapes:
            if lay == "via1":
                draw.via1(cv, *shape)
                vias[shape] = net
            else:
                cv.box("Metal1.drawing" if lay == M1 else "Metal2.drawing", *shape)
        # same-net Via1 pads on neighbouring columns are joined (their gap is below M1.b)
        for (x, y), net in vias.items():
            xn = round(x + self.hp, 3)
            if vias.get((xn, y)) == net:
                cv.box("Metal1.drawing", x, y - draw.M1_PAD[1], xn, y + draw.M1_PAD[1])

    def _place_pins(self, cv, router):
        """Each data pin: Via2 on the Metal2 node the router chose and a Metal3 track segment."""
        for pin, (h, k) in router.pin_at.items():
            draw.via2(cv, self.x(h), track_y(k))
            draw.pin(cv, "Metal3", pin, *router.m3[pin])


def bridge_same_net(cv, fixed, router, hp):
    """Join shapes of one net that come closer than the spacing rule without touching.

    Two branches of a net may end a track apart on one column, or a landing
    may sit beside its own fixed shape; a gap below M1.b / M2.b is a notch,
    so it is filled where the two shapes face each other.
    """
    from qs.route import gap, PAD, SPACE
    shapes = [(lay, r, n) for lay, r, n in fixed]
    for lay, sh, net in router.shapes:
        if lay == "via1":
            x, y = sh
            for L in (M1, M2):
                w, h = PAD[L]
                shapes.append((L, (x - w, y - h, x + w, y + h), net))
        else:
            shapes.append((lay, sh, net))
    name = {M1: "Metal1.drawing", M2: "Metal2.drawing"}
    for (la, a, na), (lb, b, nb) in itertools.combinations(shapes, 2):
        if la != lb or na != nb or not 0 < gap(a, b) < SPACE[la] - 1e-9:
            continue
        xo = (max(a[0], b[0]), min(a[2], b[2]))
        yo = (max(a[1], b[1]), min(a[3], b[3]))
        if xo[0] < xo[1]:
            r = (xo[0], min(a[3], b[3]), xo[1], max(a[1], b[1]))
        elif yo[0] < yo[1]:
            r = (min(a[2], b[2]), yo[0], max(a[0], b[0]), yo[1])
        else:
            raise RuntimeError(f"{na}: shapes meet corner to corner on layer {la}")
        others = [s for s in shapes if s[0] == la and s[2] != na]
        if any(gap(r, q[1]) < SPACE[la] - 1e-9 for q in others):
            raise RuntimeError(f"{na}: no room to join its shapes at {r}")
        cv.box(name[la], *r)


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
