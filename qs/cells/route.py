"""A grid router for the slice cells whose wiring is too dense to write by hand.

It runs inside SliceCell.build, after the rows and the hand-written wiring,
and returns wiring elements of qs.cells.slice (tap, m2, m2v, via2, m3, m3v,
m3pin), so the cell is still drawn by the same primitives.

The grid is the slice grid: columns h (half pitches about the axis) by
tracks k.  Metal2 and Metal3 run both ways on it; a terminal (a diffusion's
contact stub or a gate's contact pad) joins Metal2 by a Via1 on its own
column, at a track its Metal1 can be stretched to.  The spacing rules
reduce to grid facts, derived from the rule table in check_grid():
  - Metal2/Metal3: two nets never occupy horizontally adjacent nodes (a
    pad beside a wire or pad one column over is below Mn.b), adjacent
    tracks are fine; the same for Via2 cuts (V2.b);
  - Via1 Metal1 pads: not on adjacent columns of one track, not on
    adjacent tracks of one column (M1.b);
  - a stretched terminal keeps M1.b to every other Metal1 on its column.
Nets are routed by negotiated congestion (PathFinder): each net is routed
as a tree (Dijkstra from the tree to the nearest terminal not yet on it),
every node two nets crowd gets dearer, and all nets are routed again until
none crowd another.

Mirror images (spec["mirror"], the nets to wire so; see Router.symmetry):
  - a pair whose terminals lie on one side (C1/C2, D/D_N) is routed once,
    every step paying for its image too, and the partner gets the image;
  - a net that is its own image (CLK, T, F, RESET_B) is routed on the left
    half to the axis and mirrored;
  - a cross-coupled pair (M/MN, Z/ZN, Q/Q_N) gets a fixed crossing
    (Router.crossing) and its two left halves are routed as mirrored pairs.
Where that does not converge the router falls back (Router.run) to fewer
mirror images, down to every net wired freely.  On the flip-flops as placed
only small sets converge, and those measured worse than free wiring (NED),
so the cells wire freely and balance their pairs with dummy metal instead
(spec["stubs"], Router.add_stubs), sized from extraction.  The pairs that
end up different are reported (Router.unmirrored).  Deterministic: the
same cell gives the same wiring; pass and step counts bound the search.
"""
import heapq

from qs import draw
from qs.rules import RULES as R, TRACKS, track_y

# Step costs (relative): Metal2 for short hops, Metal3 to cross the rows of devices.
COST = {("m2", "h"): 1.0, ("m2", "v"): 2.0, ("m3", "h"): 1.5, ("m3", "v"): 1.0, "via2": 1.5, "via1": 2.0}
LONE_PAD = 6.0      # extra cost of a Via2 right on a terminal's Via1 (see stretch)
PASSES = 400
PREFER = 1.0        # cost factor of a step onto the mirror image of a freely wired partner's wiring
HISTORY = 0.5       # added to the cost factor of a crowded node after each pass
GROWTH = 1.15       # growth of the present-crowding factor per pass
SUPPLIES = ("VDD", "VSS")
INF = float("inf")


def check_grid(hp):
    """The grid facts the router relies on, from the rule table (fails loudly if a rule changes)."""
    pad2_w, pad2_h = draw.M2_PAD
    pad1_w, pad1_h = draw.M1_PAD
    pitch = track_y(1) - track_y(0)
    # Metal2/3: pad or wire one column over is too close, two columns over is not
    assert hp - 2 * pad2_w < R["Mn_b"] and hp - pad2_w - R["Mn_a"] / 2 < R["Mn_b"]
    assert 2 * hp - 2 * pad2_w >= R["Mn_b"] - 1e-9
    assert pitch - 2 * pad2_h >= R["Mn_b"] - 1e-9            # one track over is fine
    assert hp - R["Vn_a"] < R["Vn_b"] and pitch - R["Vn_a"] >= R["Vn_b"] - 1e-9
    # Via1 pads on Metal1: one column over or one track over is too close, a wire beside a pad is not
    assert hp - 2 * pad1_w < R["M1_b"] and pitch - 2 * pad1_h < R["M1_b"]
    assert hp - pad1_w - R["M1_a"] / 2 >= R["M1_b"] - 1e-9


class Router:
    def __init__(self, sc, spec):
        self.sc = sc
        self.spec = spec
        self.hp = draw.half_pitch()
        check_grid(self.hp)
        # columns whose Metal2 pad keeps half of Mn.b to the cell edge (abutment)
        hmax = 0
        while sc.x(-hmax - 1) - draw.M2_PAD[0] >= R["Mn_b"] / 2:
            hmax += 1
        self.hs = range(-hmax, hmax + 1)
        self.ks = range(1, TRACKS - 1)
        self.owner = {}                  # fixed: (layer, h, k) -> net (pins, drawn metal)
        self.blocked = set()             # (layer, h, k) no net may use
        self.hand_vias = {(h, k) for _, h, k in sc.vias}
        self._block_drawn()
        for net, (k, h0, h1) in spec.get("pins", {}).items():
            for h in range(h0, h1 + 1):
                self.owner[("m3", h, k)] = net
        self.tap_of = {}                 # (net, Metal2 node) -> Via1 element there
        self.pairs = spec.get("pairs", {})
        self.partner = {**self.pairs, **{b: a for a, b in self.pairs.items()}}
        self.ways = {net: self.terminals(net) for net in self.nets()}
        self.mode = {net: self.symmetry(net) for net in self.nets()}
        self.cross = {}                  # lead net of a pair that crosses the axis -> (its, partner's) crossing
        for net, mode in self.mode.items():
            if mode and mode[0] == "pair" and mode[2] == 0:
                self.cross[net] = self.crossing(net, mode[1])
        if self.cross:                   # the crossings' metal is fixed: the terminals' ways again
            self.tap_of = {}
            self.ways = {net: self.terminals(net) for net in self.nets()}
        self.unmirrored = []
        self.fallbacks = []              # why a pass with more mirror images gave up

    def nets(self):
        out = []
        for n in self.spec["order"]:
            out += [n] + ([self.pairs[n]] if n in self.pairs else [])
        return out

    # ---- the hand-drawn metal the router must respect ---------------------------------
    def _block_drawn(self):
        """Metal2/Metal3 already drawn (CLK spines, hand wiring): a node whose pad would
        touch it belongs to `drawn_net` (spec), one within Mn.b of it is blocked."""
        import klayout.db as db
        cv = self.sc.cv
        net = self.spec.get("drawn_net", "CLK")
        for layer, name in (("m2", "Metal2.drawing"), ("m3", "Metal3.drawing")):
            reg = db.Region(cv.cell.shapes(cv.layers[name])).merged()
            if reg.is_empty():
                continue
            for h in self.hs:
                for k in self.ks:
                    pad = self._pad_box(h, k)
                    if not (reg & db.Region(pad)).is_empty():
                        self.owner[(layer, h, k)] = net
                    elif not (reg & db.Region(pad.enlarged(draw.dbu(R["Mn_b"]) - 1))).is_empty():
                        self.blocked.add((layer, h, k))

    def _pad_box(self, h, k):
        import klayout.db as db
        w, t = draw.M2_PAD
        x, y = self.sc.x(h), track_y(k)
        return db.Box(draw.dbu(x - w), draw.dbu(round(y - t, 3)), draw.dbu(x + w), draw.dbu(round(y + t, 3)))

    # ---- terminals -----------------------------------------------------------------------
    def tap_ok(self, net, row, h, k):
        """Via1 at (h, k) on terminal (row, h): its Metal1 stretched to the pad keeps M1.b to
        every other Metal1 drawn on the column, and no hand-drawn Via1 is beside it."""
        _, _, y0, y1 = self.sc.terms[(row, h)]
        ph = draw.M1_PAD[1]
        ya, yb = min(y0, track_y(k) - ph), max(y1, track_y(k) + ph)
        x = self.sc.x(h)
        for n, (rx0, ry0, rx1, ry1) in self.sc.m1:
            if rx1 <= x - R["M1_a"] / 2 + 1e-9 or rx0 >= x + R["M1_a"] / 2 - 1e-9:
                continue                    # another column
            if n == net and ry0 <= yb + 1e-9 and ry1 >= ya - 1e-9:
                continue                    # its own Metal1: merges
            if max(ry0 - yb, ya - ry1) < R["M1_b"] - 1e-9:
                return False
        near = {(h - 1, k), (h + 1, k), (h, k - 1), (h, k + 1)}
        return not (near & self.hand_vias) and self.hard_free(net, ("m2", h, k))

    def terminals(self, net):
        """[(name, {node: (cost, tap)})]: each terminal of `net` with its ways onto Metal2
        (Via1 at a track its Metal1 reaches, dearer the farther it stretches), and its pin."""
        out = []
        for (row, h), (n, kind, y0, y1) in sorted(self.sc.terms.items(), key=lambda t: (t[0][1], t[0][0])):
            if n != net or (row, h) in self.spec.get("joined", ()):
                continue             # joined by hand-drawn wiring
            kc = min(self.ks, key=lambda k: abs(track_y(k) - (y0 + y1) / 2))
            ways = {}
            for k in range(kc - 3, kc + 4):
                if k in self.ks and self.tap_ok(net, row, h, k):
                    tap = ("tap", net, (row, h), k)
                    ways[("m2", h, k)] = (COST["via1"] + 0.7 * abs(k - kc), tap)
                    self.tap_of[(net, ("m2", h, k))] = tap
            out.append(((row, h), ways))
        pin = self.spec.get("pins", {}).get(net)
        if pin:
            k, h0, h1 = pin
            out.append((("pin",), {("m3", h, k): (0.0, None) for h in range(h0, h1 + 1)}))
        drawn = {n: (0.0, None) for n, o in self.owner.items() if o == net and net == self.spec.get("drawn_net", "CLK")}
        if drawn:                       # the hand-drawn metal of the net (CLK spines) is a terminal too
            out.append((("drawn",), drawn))
        if sum(1 for name, _ in out) < 2 and net not in SUPPLIES:
            return []
        for name, ways in out:
            if not ways:
                raise RuntimeError(f"{self.sc.name}: no way onto Metal2 for {net} at {name}")
        return out


    # ---- mirror images -------------------------------------------------------------------
    def symmetry(self, net):
        """How `net` is wired about the axis: ("pair", b, side) when its terminals are the
        mirror images of partner b's (it leads, b follows as its mirror image; side -1/+1
        keeps a pair whose terminals all lie on one side off the axis, 0 when it must cross),
        ("follow", a) for that partner, ("self",) when its terminals are their own mirror
        images (it is routed on one half, the other half mirrored), None otherwise."""
        def image(n):
            names = {name for name, _ in self.ways.get(n) or [] if len(name) == 2}
            return names, self.spec.get("pins", {}).get(n)
        if net in SUPPLIES or not self.ways.get(net):
            return None
        only = self.spec.get("mirror")      # the nets (leads of pairs) the cell wires as mirror images
        if only is not None and net not in only and self.partner.get(net) not in only:
            return None
        names, pin = image(net)
        mir = {(r, -h) for r, h in names}
        mpin = (pin[0], -pin[2], -pin[1]) if pin else None
        b = self.partner.get(net)
        if b:
            bn, bpin = image(b)
            if not self.ways.get(b) or mir != bn or mpin != bpin:
                return None
            if net not in self.pairs:
                return ("follow", b)
            hs = [h for _, h in names] + ([pin[1], pin[2]] if pin else [])
            side = -1 if max(hs) < 0 else 1 if min(hs) > 0 else 0
            return ("pair", b, side)
        if mir == names and mpin == pin:
            return ("self",)
        return None

    @staticmethod
    def mir(node):
        l, h, k = node
        return (l, -h, k)

    def mirror_route(self, r, net):
        """The mirror image of route r, as the wiring of `net`."""
        m = self.mir
        return dict(net=net, nodes=sorted({m(n) for n in r["nodes"]}), edges=[(m(a), m(b)) for a, b in r["edges"]],
                    taps=[("tap", net, (t[2][0], -t[2][1]), t[3]) for t in r["taps"]])

    @staticmethod
    def merge(r1, r2):
        """Union of two routes of one net (a half and its mirror image)."""
        edges, seen = [], set()
        for e in r1["edges"] + r2["edges"]:
            if frozenset(e) not in seen:
                seen.add(frozenset(e))
                edges.append(e)
        taps = list(dict.fromkeys(r1["taps"] + r2["taps"]))
        return dict(net=r1["net"], nodes=sorted(set(r1["nodes"]) | set(r2["nodes"])), edges=edges, taps=taps)

    # ---- crossings of the cross-coupled pairs ------------------------------------------------
    CROSS_REACH = 2     # a crossing joins its halves' ports at columns -2 and 2 (one column
                        # between a port and the other net's wire on the same track, Mn.b)

    def crossing(self, a, b):
        """The crossing of a pair whose nets both join the two halves (M/MN, Z/ZN, Q/Q_N):
        a on Metal2 from its port (-2, ka) along track ka to the axis, one track over to kb,
        on to (2, kb); b on Metal3 along kb from (-2, kb) to (2, kb), one track over to ka
        (Via2 at each end).  Each half of the pair is then routed as a mirrored pair ending
        at the ports: a's left half at (-2, ka) is the image of b's right half at (2, ka), b's
        left half at (-2, kb) that of a's right half at (2, kb).  So the two nets differ only
        in the crossing's layer.  The track pair is the free one nearest the pair's terminals."""
        c = self.CROSS_REACH
        tracks = sorted(self.sc.terms[t][2] + self.sc.terms[t][3] for t in self.sc.terms
                        if self.sc.terms[t][0] in (a, b))
        mid = tracks[len(tracks) // 2] / 2
        cands = []
        for ka in self.ks:
            for kb in (ka + 1, ka - 1):
                if kb not in self.ks:
                    continue
                pa = [("m2", h, ka) for h in range(-c, 1)] + [("m2", h, kb) for h in range(0, c + 1)]
                pb = [("m2", -c, kb)] + [("m3", h, kb) for h in range(-c, c + 1)] + [("m3", c, ka), ("m2", c, ka)]
                if all(self.hard_free(a, n) for n in pa) and all(self.hard_free(b, n) for n in pb):
                    cands.append((abs(track_y(ka) - mid) + abs(track_y(kb) - mid), ka, kb, pa, pb))
        for _, ka, kb, pa, pb in sorted(cands, key=lambda t: t[:3]):
            # the crossing may not take the last way onto Metal2 of any terminal
            self.owner.update({**{n: a for n in pa}, **{n: b for n in pb}})
            try:
                for net in self.nets():
                    self.terminals(net)
                break
            except RuntimeError:
                for n in pa + pb:
                    del self.owner[n]
        else:
            raise RuntimeError(f"{self.sc.name}: no free crossing for {a}/{b}")
        ea = [(("m2", h, ka), ("m2", h + 1, ka)) for h in range(-c, 0)] + [(("m2", 0, ka), ("m2", 0, kb))] + \
             [(("m2", h, kb), ("m2", h + 1, kb)) for h in range(0, c)]
        eb = [(("m2", -c, kb), ("m3", -c, kb))] + [(("m3", h, kb), ("m3", h + 1, kb)) for h in range(-c, c)] + \
             [(("m3", c, kb), ("m3", c, ka)), (("m3", c, ka), ("m2", c, ka))]
        out = []
        for net, edges in ((a, ea), (b, eb)):
            nodes = sorted({n for e in edges for n in e})
            for n in nodes:
                self.owner[n] = net
            out.append(dict(net=net, nodes=nodes, edges=edges, taps=[]))
        return out[0], out[1], ka, kb

    def route_crossed(self, a, b):
        """Routes of a pair with a crossing: a's left half and b's left half, each with its
        mirror image as the partner's right half (see crossing)."""
        xa, xb, ka, kb = self.cross[a]
        c = self.CROSS_REACH

        def half(net, mate, k):
            terms = [t for t in self.joint_ways(net, mate) if len(t[0]) == 2 and t[0][1] < 0]
            return terms + [(("port",), {("m2", -c, k): (0.0, None)})]
        # a's half sees b's half of the last pass (and its image), as any net sees the others
        old = self.halves.get(a)
        if old:
            self.lay(("half", b), old)
            self.lay(("half", a), self.mirror_route(old, a))
        ra = self.route_net(a, b, -1, half(a, b, ka))
        self.rip(("half", a))
        self.rip(("half", b))
        self.lay(("half", a), ra)
        self.lay(("half", b), self.mirror_route(ra, b))
        rb = self.route_net(b, a, -1, half(b, a, kb))
        self.rip(("half", a))
        self.rip(("half", b))
        self.halves[a] = rb
        full_a = self.merge(self.merge(ra, self.mirror_route(rb, a)), xa)
        full_b = self.merge(self.merge(rb, self.mirror_route(ra, b)), xb)
        return full_a, full_b

    # ---- occupancy and cost --------------------------------------------------------------
    @staticmethod
    def around(node):
        """Nodes whose use by another net would break a spacing rule with this one."""
        layer, h, k = node
        near = [(layer, h - 1, k), node, (layer, h + 1, k)]
        if layer == "v1":
            near += [(layer, h, k - 1), (layer, h, k + 1)]
        return near

    def hard_free(self, net, node):
        """Usable by `net` at all: not blocked, no fixed node (pin, drawn metal) of another net on or beside it."""
        if node in self.blocked or node[1] not in self.hs or node[2] not in self.ks:
            return False
        return all(self.owner.get(n, net) == net for n in self.around(node))

    def crowd(self, net, node, wide=True):
        """Other nets a use of `node` would break a rule with: any on the node itself; on the
        next columns, those with a wide shape there (a pad or a vertical wire) if this use is
        wide too (a via or a vertical step), half of them if not (the path may still turn)."""
        if node[0] == "v1":
            return len({m for n in self.around(node) for m in self.occ.get(n, ()) if m != net})
        same = {m for m in self.occ.get(node, ()) if m != net}
        side = {m for n in self.around(node) if n != node for m in self.occw.get(n, ()) if m != net}
        return len(same) + (len(side) if wide else 0.5 * len(side))

    def cost(self, net, node, base, wide=True):
        c = base * (1.0 + self.history.get(node, 0.0)) * (1.0 + self.pres * self.crowd(net, node, wide))
        return c * PREFER if node in self.prefer else c

    def neighbours(self, node):
        layer, h, k = node
        for dh, dk, d in ((1, 0, "h"), (-1, 0, "h"), (0, 1, "v"), (0, -1, "v")):
            yield (layer, h + dh, k + dk), COST[(layer, d)], None
        other = "m3" if layer == "m2" else "m2"
        yield (other, h, k), COST["via2"], ("v2", h, k)

    def tap_cost(self, net, node, base):
        """A Via1's cost: its Metal1 pad crowds the pads of every other terminal, of this net too."""
        _, h, k = node
        return self.cost(self.via_owner(net, node), ("v1", h, k), base)

    def via_owner(self, net, node):
        tap = self.tap_of.get((net, node))
        return f"{net}@{tap[2][0]}" if tap else net

    def search(self, net, sources, goals, mate=None, side=0):
        """Cheapest path from `sources` {node: start cost} to a node of `goals` {node: extra cost}.
        With a `mate`, every step also pays for its mirror image as the mate's wiring and
        needs it free (the mate's route will be the mirror image); `side` keeps the path
        on one side of the axis."""
        dist, prev, heap = {}, {}, []
        for node, c in sorted(sources.items()):
            dist[node] = c
            heapq.heappush(heap, (c, node))
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, INF):
                continue
            if node in goals:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nb, c, cut in self.neighbours(node):
                if not self.hard_free(net, nb) or nb[1] * side < 0 or (side and nb[1] == 0):
                    continue
                if mate and not self.hard_free(mate, self.mir(nb)):
                    continue
                if cut and ((net, node) in self.tap_of or (net, nb) in self.tap_of):
                    c += LONE_PAD        # a Via2 on a Via1's pad leaves the pad without a wire (Mn.d)
                wide = bool(cut) or nb[1] == node[1]          # a via or a vertical step: both ends wide
                nd = d + self.step(net, node, nb, c, cut, wide)
                if mate and nb[1] != 0:     # the mirror image is wired too (on the axis it is the same node)
                    nd += self.step(mate, self.mir(node), self.mir(nb), c, cut and ("v2", -cut[1], cut[2]), wide)
                nd += goals.get(nb, 0.0)
                if nd < dist.get(nb, INF) - 1e-12:
                    dist[nb], prev[nb] = nd, node
                    heapq.heappush(heap, (nd, nb))
        return None

    def step(self, net, node, nb, c, cut, wide):
        """Cost of a step of `net` from node to nb (cut: the Via2 it makes, if any)."""
        d = self.cost(net, nb, c, wide) + (self.cost(net, cut, 1.0) - 1.0 if cut else 0.0)
        if wide and node[0] != "v1":
            d += self.pres * len({m for n in self.around(node) if n != node
                                  for m in self.occw.get(n, ()) if m != net})
        return d

    def joint_ways(self, net, mate):
        """The net's terminals whose ways onto Metal2 keep only nodes whose mirror image
        is a way of the mirror terminal of `mate` (so the mirror image is wired too)."""
        theirs = {name: ways for name, ways in self.ways[mate]}
        out = []
        for name, ways in self.ways[net]:
            img = theirs.get((name[0], -name[1]) if len(name) == 2 else name, {})
            out.append((name, {n: w for n, w in ways.items() if self.mir(n) in img}))
        return out

    def route_net(self, net, mate=None, side=0, terms=None):
        """The net's tree: from its first terminal (or, for a supply, from its terminals in
        the rail rows, which the rails join already) to the nearest terminal not yet on it.
        With a `mate` each step pays for its mirror image too (see search); a net that
        is its own mate is routed on the left half (and the axis) only, and reaches the
        axis unless a terminal or pin there joins the halves."""
        if terms is None:
            terms = self.joint_ways(net, mate) if mate else list(self.ways[net])
        if not terms:
            return dict(net=net, nodes=[], edges=[], taps=[])
        if mate == net:
            terms = [t for t in terms if len(t[0]) == 1 or t[0][1] <= 0]
            pin = self.spec.get("pins", {}).get(net)
            # the halves join on the axis: at a terminal or a pin there, else the route reaches it
            # (drawn metal does not join them: the CLK spines are one on each side)
            if not (any(len(t[0]) == 2 and t[0][1] == 0 for t in terms) or (pin and pin[1] <= 0 <= pin[2])):
                terms.append((("axis",), {(l, 0, k): (0.0, None) for l in ("m2", "m3") for k in self.ks}))
        if net in SUPPLIES:
            # the supply's diffusions in the row on its rail are joined by the rail already
            rail = self.spec.get("rail_rows", {}).get(net, ())
            on_rail = [t for t in terms if t[0][0] in rail and self.sc.terms[t[0]][1] == "diff"]
            anchors = {n: w for t in on_rail for n, w in t[1].items()}
            terms = [t for t in terms if t not in on_rail]
            start, keep = anchors, True
        else:
            start, keep = terms.pop(0)[1], False

        def tcost(node, c):
            if c == 0.0 and (net, node) not in self.tap_of:
                return 0.0
            t = self.tap_cost(net, node, c)
            if mate and node[1] != 0:
                t += self.tap_cost(mate, self.mir(node), c)
            return t
        tree = {node: tcost(node, c) for node, (c, _) in start.items()}
        nodes, edges, taps = set(), [], []
        while terms:
            goals = {}
            for _, ways in terms:
                for node, (c, _) in ways.items():
                    if self.hard_free(net, node):
                        goals[node] = min(goals.get(node, INF), tcost(node, c))
            path = self.search(net, tree, goals, mate, side)
            if path is None:
                raise RuntimeError(f"{self.sc.name}: cannot route {net} to {[t[0] for t in terms]}")
            if path[0] in start and path[0] not in nodes:     # a start's Via1 joins the tree
                taps.append(start[path[0]][1])
                if not keep:
                    tree, start = {}, {}
            end = path[-1]
            # every terminal with a way at `end` joins there: terminals on one column (a gate
            # above a gate) stretch their Metal1 to the same Via1, which joins them all
            taps += [t[1][end][1] for t in terms if end in t[1]]
            terms = [t for t in terms if end not in t[1]]
            nodes |= set(path)
            edges += list(zip(path, path[1:]))
            tree.update({n: 0.0 for n in path})
            if mate and mate != net:
                # the tree so far and its mirror image (the mate's) crowd the next paths
                self.rip(("tree", net))
                self.rip(("tree", mate))
                part = dict(net=net, nodes=sorted(nodes), edges=list(edges), taps=[t for t in taps if t])
                self.lay(("tree", net), part)
                self.lay(("tree", mate), self.mirror_route(part, mate))
        if mate and mate != net:
            self.rip(("tree", net))
            self.rip(("tree", mate))
        return dict(net=net, nodes=sorted(nodes), edges=edges, taps=[t for t in taps if t])

    # ---- negotiation ---------------------------------------------------------------------
    def stretch(self, r):
        """Wires a route needs beyond its path: a Metal2/Metal3 node with no wire of its own
        (a Via1 under a Via2, a Via2 under a Via2) is too small for Mn.d, so it gets a wire to each side (or two
        columns to one side where the other is not free); nodes of the net side by side on a
        track are joined (two of its pads one column apart would break Mn.b)."""
        nodes = set(r["nodes"])
        have = {frozenset(e) for e in r["edges"]}
        extra = []
        for l, h, k in sorted(nodes):
            if (l, h + 1, k) in nodes and frozenset(((l, h, k), (l, h + 1, k))) not in have:
                extra.append(((l, h, k), (l, h + 1, k)))
        wired = {n for e in list(r["edges"]) + extra for n in e if e[0][0] == e[1][0]}
        ok = lambda n: n[1] in self.hs and n not in self.blocked and self.owner.get(n) in (None, r.get("net"))
        pin = self.spec.get("pins", {}).get(r.get("net"))
        pinned = {("m3", h, pin[0]) for h in range(pin[1], pin[2] + 1)} if pin else set()
        for l, h, k in sorted(nodes):
            if (l, h, k) in wired or (l, h, k) in pinned:
                continue
            sides = [d for d in (-1, 1) if ok((l, h + d, k))]
            if len(sides) == 2:
                extra += [((l, h, k), (l, h - 1, k)), ((l, h, k), (l, h + 1, k))]
            elif sides and ok((l, h + 2 * sides[0], k)):
                d = sides[0]
                extra += [((l, h, k), (l, h + d, k)), ((l, h + d, k), (l, h + 2 * d, k))]
        return extra

    def used(self, r):
        """{node: wide} of a route: metal nodes (with its stretches; wide where a pad or a
        vertical wire sits, narrow where only a horizontal wire ends or passes), Via1 pads
        (on Metal1), Via2 cuts."""
        edges = list(r["edges"]) + self.stretch(r)
        out = {n: False for e in edges for n in e}
        out.update({n: False for n in r["nodes"]})
        for a, b in edges:
            if a[0] != b[0] or a[1] == b[1]:           # a via or a vertical wire
                out[a] = out[b] = True
        for t in r["taps"]:
            out[("m2", t[2][1], t[3])] = True
            out[("v1", t[2][1], t[3])] = True
        for a, b in r["edges"]:
            if a[0] != b[0]:
                out[("v2", a[1], a[2])] = True
        pin = self.spec.get("pins", {}).get(r.get("net"))
        if pin:                                        # a pin's ends reach past their columns
            for h in (pin[1], pin[2]):
                if ("m3", h, pin[0]) in out:
                    out[("m3", h, pin[0])] = True
        return out

    def occupants(self, net, r):
        taps = {("v1", t[2][1], t[3]): f"{net}@{t[2][0]}" for t in r["taps"]}
        return [(node, taps.get(node, net), wide) for node, wide in self.used(r).items()]

    def lay(self, key, r):
        """Put route r (of net r["net"]) on the grid under `key` (the net, or a tag for a
        partial route while its pair is being routed)."""
        self.routes[key] = r
        for node, who, wide in self.occupants(r["net"], r):
            self.occ.setdefault(node, set()).add(who)
            if wide:
                self.occw.setdefault(node, set()).add(who)

    def rip(self, key):
        r = self.routes.pop(key, None)
        if r:
            for node, who, wide in self.occupants(r["net"], r):
                self.occ[node].discard(who)
                self.occw.get(node, set()).discard(who)

    def conflicts(self):
        """Nodes where two nets break a rule: both on one node, wide shapes of two nets on
        adjacent columns of a track (Metal2/3, Via2), Via1 pads of two terminals side by side."""
        bad = set()
        for node, nets in self.occ.items():
            if not nets:
                continue
            if len(nets) > 1:
                bad.add(node)
            near = self.occ if node[0] == "v1" else self.occw
            mine = nets if node[0] == "v1" else self.occw.get(node, set())
            for n in self.around(node):
                if n != node and mine and len(mine | near.get(n, set())) > 1 and near.get(n):
                    bad.add(node)
        return bad

    def run(self):
        """Route every net with the mirror images the spec asks for; where that does not
        converge, again with the nets that are their own image wired freely, then with
        every net wired freely (mirror images only preferred by nothing: the old router)."""
        for keep in (("pair", "follow", "self"), ("pair", "follow"), ()):
            self.mode = {n: m for n, m in self.mode.items() if m and m[0] in keep}
            if not keep and self.cross:       # the crossings' fixed metal goes too
                for xa, xb, _, _ in self.cross.values():
                    for n in xa["nodes"] + xb["nodes"]:
                        self.owner.pop(n, None)
                self.cross, self.tap_of = {}, {}
                self.ways = {net: self.terminals(net) for net in self.nets()}
            try:
                self.negotiate()
                break
            except RuntimeError as e:
                if not keep:
                    raise
                self.fallbacks.append(str(e))
        self.add_stubs()
        out = []
        for net in self.nets():
            out += self.emit(net, self.routes[net])
        return out

    def negotiate(self):
        """Route every net, then again with crowded nodes dearer, until no two nets crowd
        each other (a pass count bounds it)."""
        self.occ, self.occw, self.routes, self.history, self.pres = {}, {}, {}, {}, 0.5
        self.prefer = set()
        self.halves = {}                 # lead of a crossed pair -> its partner's left half (last pass)
        for _ in range(PASSES):
            for net in self.nets():
                mode = self.mode.get(net)
                if mode and mode[0] == "follow":
                    continue                       # wired with the net it mirrors
                self.rip(net)
                if mode and mode[0] == "pair":     # a pair: one route and its mirror image
                    b, side = mode[1], mode[2]
                    self.rip(b)
                    if net in self.cross:
                        ra, rb = self.route_crossed(net, b)
                    else:
                        ra = self.route_net(net, b, side)
                        rb = self.mirror_route(ra, b)
                    self.lay(net, ra)
                    self.lay(b, rb)
                elif mode:                         # its own mirror image: a half, mirrored
                    r = self.route_net(net, net)
                    self.lay(net, self.merge(r, self.mirror_route(r, net)))
                else:
                    # a pair wired freely: steps onto the image of the partner's wiring are cheaper
                    mate = self.routes.get(self.partner.get(net))
                    self.prefer = {self.mir(n) for n in mate["nodes"]} if mate else set()
                    self.lay(net, self.route_net(net))
                    self.prefer = set()
            bad = self.conflicts()
            if not bad:
                break
            for node in bad:
                self.history[node] = self.history.get(node, 0.0) + HISTORY
            self.pres *= GROWTH
        else:
            raise RuntimeError(f"{self.sc.name}: {len(bad)} crowded nodes after {PASSES} passes: {sorted(bad)[:8]}")
        for a, b in self.pairs.items():
            if a in self.routes and {(l, -h, k) for l, h, k in self.routes[a]["nodes"]} != set(self.routes[b]["nodes"]):
                self.unmirrored.append((a, b))

    def add_stubs(self):
        """Dummy metal on the lighter net of a pair that is not wired as mirror images:
        spec["stubs"] {net: steps} lengthens the net's Metal2/Metal3 by that many half
        pitches, one step at a time off a wire end along its track, into nodes with no other
        net within two columns (so no rule can break), where the fewest other nets run on
        the tracks beside (a stub should add wiring to ground, not coupling); or off a node
        one track up or down, no other net within a column of either end (a vertical wire is
        wide).  Steps that find no room are left out (self.stubs_short)."""
        self.stubs_short = {}

        def others(nodes):
            return any(m.split("@")[0] != net for x in nodes for m in self.occ.get(x, ()))
        for net, steps in sorted(self.spec.get("stubs", {}).items()):
            r = self.routes[net]
            for i in range(steps):
                nodes, best = set(r["nodes"]), None
                for n in sorted(nodes):
                    if n[0] not in ("m2", "m3"):
                        continue
                    # no Via2 stubs: a lone node's stretch (Mn.d) could end beside the net's own pads
                    for dh, dk in ((-1, 0), (1, 0), (0, -1), (0, 1)):
                        nb = (n[0], n[1] + dh, n[2] + dk)
                        if nb in nodes or not self.hard_free(net, nb):
                            continue
                        if dk == 0:
                            near = [(nb[0], nb[1] + e, nb[2]) for e in (-2, -1, 0, 1, 2)]
                        else:      # a vertical step: both ends wide, and no metal at all (its own
                            # net's too) a column over: two wires side by side between tracks break Mn.b
                            near = [(x[0], x[1] + e, x[2]) for x in (n, nb) for e in (-1, 0, 1) if (e or x == nb)]
                            if any(self.occ.get((n[0], n[1] + e, k)) for e in (-1, 1) for k in (n[2], nb[2])):
                                continue
                        if others(near):
                            continue
                        beside = [(nb[0], nb[1] + e, nb[2] + dk) for e in (-1, 0, 1) for dk in (-1, 1)]
                        beside.append(("m3" if nb[0] == "m2" else "m2", nb[1], nb[2]))
                        score = sum(1 for x in beside for m in self.occ.get(x, ()) if m.split("@")[0] != net)
                        best = min(best or (score, nb, n), (score, nb, n))
                if best is None:
                    self.stubs_short[net] = steps - i
                    break
                self.rip(net)
                r = dict(r, nodes=sorted(nodes | {best[1]}), edges=r["edges"] + [(best[2], best[1])])
                self.lay(net, r)
        if self.conflicts():
            raise RuntimeError(f"{self.sc.name}: stubs crowd other nets")

    # ---- elements ------------------------------------------------------------------------
    def emit(self, net, r):
        """Elements of a route: its Via1s, its path and stretches as wires and Via2s, its pin."""
        edges = list(r["edges"]) + self.stretch(r)
        els = list(r["taps"])
        for a, b in edges:
            if a[0] != b[0]:
                els.append(("via2", net, a[1], a[2]))
            elif a[2] == b[2]:
                els.append((a[0], net, a[2], a[1], b[1]))
            else:
                els.append((a[0] + "v", net, a[1], a[2], b[2]))
        pin = self.spec.get("pins", {}).get(net)
        if pin:
            els.append(("m3pin", net, *pin))
        return els


def route(sc, spec):
    """Wiring elements for the nets of spec["order"] and their partners (see Router).

    Routing a flip-flop takes a minute and the checks draw each cell many times, so the
    result is kept in build/route/, keyed by everything the router reads: the spec, the
    terminals, the Metal1 and vias drawn so far, the drawn Metal2/Metal3 and this module."""
    import ast
    import hashlib
    from pathlib import Path
    import klayout.db as db
    from qs import paths
    key = hashlib.sha256()
    key.update(Path(__file__).read_bytes())
    key.update(repr((sc.name, sorted(spec.items(), key=str), sorted(sc.terms.items()), sc.m1,
                     sorted(sc.vias))).encode())
    for name in ("Metal2.drawing", "Metal3.drawing"):
        reg = db.Region(sc.cv.cell.shapes(sc.cv.layers[name])).merged()
        key.update(repr(sorted(str(p) for p in reg.each())).encode())
    cache = paths.BUILD / "route" / f"{sc.name}-{key.hexdigest()[:24]}.txt"
    if cache.is_file():
        return ast.literal_eval(cache.read_text())
    elements = Router(sc, spec).run()
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{__import__('os').getpid()}.tmp")
    tmp.write_text(repr(elements))
    tmp.replace(cache)
    return elements


def picture(router, layer):
    """Text map of one routing layer (debugging aid): a letter per net, * where nets crowd."""
    nets = sorted({n for v in router.occ.values() for n in v} | set(router.owner.values()))
    sym = {n: chr(ord("a") + i) if i < 26 else "#" for i, n in enumerate(nets)}
    lines = [" ".join(f"{sym[n]}={n}" for n in nets)]
    for k in reversed(router.ks):
        row = ""
        for h in router.hs:
            o = set(router.occ.get((layer, h, k), ())) | ({router.owner[(layer, h, k)]} if (layer, h, k) in router.owner else set())
            row += "." if not o else (sym[next(iter(o))] if len(o) == 1 else "*")
        lines.append(f"{k:2d} {row}")
    return "\n".join(lines)
