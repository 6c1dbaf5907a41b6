"""A small grid router for the inside of a slice cell (negotiated congestion).

Metal1 runs vertically on the device columns, Metal2 horizontally on the
slice tracks; Via1 joins them at grid nodes.  Fixed shapes (diffusion stubs,
gate pads, rails, the clock spine) are hard obstacles to every other net and
access points for their own.  Spacing between routed nets is modelled with
the worst-case via pad at every node: a node blocks its neighbours along its
layer, and a via blocks vias beside it.  Nets are routed again and again with
rising penalties for shared resources (PathFinder) until no two nets
conflict, so the result is clean by construction; the kit's DRC signs it off.
Data pins are Metal3 segments on a track over a Metal2 node, chosen the same way.
"""
import heapq
import itertools

from qs import draw
from qs.rules import RULES as R

M1, M2 = 1, 2
SPACE = {M1: R["M1_b"], M2: R["Mn_b"]}
PAD = {M1: draw.M1_PAD, M2: draw.M2_PAD}          # half (w, h) of a via landing
WIRE = {M1: draw.M1_WIRE / 2, M2: draw.M2_WIRE / 2}
VIA_COST, STEP_COST = 3, 1


def gap(a, b):
    """Euclidean distance between two rectangles (x1, y1, x2, y2); 0 if they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class RouteError(Exception):
    pass


class Router:
    def __init__(self, xs, ys, width, fixed, pins=(), pin_length=0.0):
        """xs: column x by index; ys: track y by index; fixed: [(layer, rect, net)].

        pins: nets that also need a Metal3 pin segment, pin_length long, on a
        track over one of their Metal2 nodes; the router picks the spot.
        """
        self.xs, self.ys, self.width = xs, ys, width
        self.fixed = list(fixed)
        self.pins, self.pin_length = set(pins), pin_length
        self._cache = {}

    # ---- static geometry (fixed shapes and the cell edge)
    def node_rect(self, layer, h, k):
        x, y = self.xs[h], self.ys[k]
        w, ht = PAD[layer]
        return (x - w, y - ht, x + w, y + ht)

    def edge_rect(self, layer, a, b):
        (h1, k1), (h2, k2) = sorted((a, b))
        w = WIRE[layer]
        if layer == M1:
            return (self.xs[h1] - w, self.ys[k1], self.xs[h1] + w, self.ys[k2])
        return (self.xs[h1], self.ys[k1] - w, self.xs[h2], self.ys[k1] + w)

    def clear(self, layer, rect, net):
        s = SPACE[layer]
        if rect[0] < s / 2 - 1e-9 or rect[2] > self.width - s / 2 + 1e-9:
            return False
        return all(gap(rect, r) >= s - 1e-9 for lay, r, n in self.fixed if lay == layer and n != net)

    def own(self, layer, h, k):
        x, y = self.xs[h], self.ys[k]
        return {n for lay, r, n in self.fixed if lay == layer and r[0] <= x <= r[2] and r[1] <= y <= r[3]}

    def _memo(self, key, fn):
        if key not in self._cache:
            self._cache[key] = fn()
        return self._cache[key]

    def node_ok(self, node, net):
        """Inside its own fixed shape a node is just wire; elsewhere a full pad must fit."""
        return self._memo(("n", node, net), lambda: net in self.own(*node) or self.pad_ok(node, net))

    def pad_ok(self, node, net):
        return self._memo(("p", node, net), lambda: self.clear(node[0], self.node_rect(*node), net))

    def edge_ok(self, layer, a, b, net):
        return self._memo(("e", layer, a, b, net), lambda: self.clear(layer, self.edge_rect(layer, a, b), net))

    def access(self, term, net):
        """{node: extension rect or None} a terminal (alternative shapes) reaches along its column."""
        out = {}
        for layer, rect in term:
            for h, x in self.xs.items():
                if not rect[0] <= x <= rect[2]:
                    continue
                for k, y in self.ys.items():
                    node = (layer, h, k)
                    if rect[1] <= y <= rect[3]:
                        out[node] = None
                    elif layer == M1 and self._near(y, rect) and node not in out:
                        ext = (x - WIRE[M1], min(y, rect[1]), x + WIRE[M1], max(y, rect[3]))
                        if self.clear(M1, ext, net) and self.pad_ok(node, net):
                            out[node] = ext
        return {n: e for n, e in out.items() if self.node_ok(n, net)}

    def _near(self, y, rect):
        """A terminal may be stretched along its column to the next track beyond it."""
        ys = sorted(self.ys.values())
        pitch = min(b - a for a, b in zip(ys, ys[1:]))
        return min(abs(y - rect[1]), abs(y - rect[3])) <= pitch + 1e-9

    def pin_rect(self, h, k):
        x, y, hl, w = self.xs[h], self.ys[k], self.pin_length / 2, R["Mn_a"] / 2
        return (round(x - hl, 3), y - w, round(x + hl, 3), y + w)

    def pin_spots(self, net):
        s = R["Mn_b"]
        return {(M2, h, k): None for h in self.xs for k in self.ys
                if self.pin_rect(h, k)[0] >= s / 2 and self.pin_rect(h, k)[2] <= self.width - s / 2
                and self.node_ok((M2, h, k), net)}

    # ---- shared resources of routed nets
    def halo(self, node):
        layer, h, k = node
        if layer == M1:
            return [node, (M1, h, k - 1), (M1, h, k + 1)]
        return [node, (M2, h - 1, k), (M2, h + 1, k)]

    def conflicts(self, node, net):
        return sum(1 for n in self.halo(node) for o in self.use.get(n, ()) if o != net)

    def via_conflicts(self, h, k, net):
        """Vias of other nets on this node or beside it, and own vias beside it (V1.b)."""
        return sum(1 for d in (-1, 0, 1) for o in self.via_use.get((h + d, k), ()) if o != net or d)

    def pin_conflicts(self, node, net):
        r = self.pin_rect(*node[1:])
        return sum(1 for o, q in self.m3.items() if o != net and gap(r, q) < R["Mn_b"])

    def cost(self, node, net):
        return STEP_COST + self.hist.get(node, 0) + self.pres * self.conflicts(node, net)

    # ---- search
    def neighbours(self, node):
        layer, h, k = node
        steps = [(M1, h, k - 1), (M1, h, k + 1)] if layer == M1 else [(M2, h - 1, k), (M2, h + 1, k)]
        for n in steps:
            if n[1] in self.xs and n[2] in self.ys:
                yield n, "edge"
        yield (M2 if layer == M1 else M1, h, k), "via"

    def _search(self, starts, goals, net):
        dist, prev, heap, tie = {}, {}, [], itertools.count()
        for s, c in starts.items():
            dist[s] = c
            heapq.heappush(heap, (c, next(tie), s))
        while heap:
            d, _, n = heapq.heappop(heap)
            if d > dist.get(n, 1e18):
                continue
            if n in goals:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for m, kind in self.neighbours(n):
                if not self.node_ok(m, net):
                    continue
                if kind == "edge":
                    if not self.edge_ok(n[0], n[1:], m[1:], net):
                        continue
                    step = self.cost(m, net)
                else:
                    if not (self.pad_ok(n, net) and self.pad_ok(m, net)):
                        continue
                    # a one-step Metal2 hop would put two vias a column apart (V1.b)
                    p = prev.get(n)
                    if n[0] == M2 and p and p[0] == M2 and prev.get(p) == (M1,) + p[1:]:
                        continue
                    step = VIA_COST + self.cost(m, net) + self.pres * self.via_conflicts(n[1], n[2], net)
                nd = d + step + goals.get(m, 0)
                if nd < dist.get(m, 1e18):
                    dist[m], prev[m] = nd, n
                    heapq.heappush(heap, (nd, next(tie), m))
        return None

    def route_net(self, net, terms):
        groups = []
        for t in terms:
            g = self.access(t, net)
            if not g:
                raise RouteError(f"{net}: terminal {t} has no grid access")
            groups.append(g)
        if net in self.pins:
            groups.append(self.pin_spots(net))
        tree, edges, exts, pin = set(), [], [], None
        for i, goal in enumerate(groups[1:], 1):
            starts = {n: self.cost(n, net) for n in (groups[0] if i == 1 else tree)}
            is_pin = net in self.pins and i == len(groups) - 1
            goals = {n: (self.pres * self.pin_conflicts(n, net) if is_pin else 0) for n in goal}
            path = self._search(starts, goals, net)
            if path is None:
                raise RouteError(f"{net}: no path to terminal {i}")
            for n, grp in ((path[0], groups[0] if i == 1 else {}), (path[-1], goal)):
                if grp.get(n):
                    exts.append(grp[n])
            edges += list(zip(path, path[1:]))
            tree |= set(path)
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    self.via_use.setdefault(a[1:], set()).add(net)
            if is_pin:
                pin = path[-1]
            else:
                tree |= {n for n, e in goal.items() if e is None}
            if i == 1:
                tree |= {n for n, e in groups[0].items() if e is None}
        return tree, edges, exts, pin

    def route(self, nets, iterations=150):
        """Route {net: [terminal, ...]}, a terminal being a list of alternative (layer, rect)."""
        order = sorted(nets, key=lambda n: (-len(nets[n]), n))
        self.hist, self.pres = {}, 0.5
        for it in range(iterations):
            self.use, self.via_use, self.m3, result = {}, {}, {}, {}
            for net in order:
                tree, edges, exts, pin = self.route_net(net, nets[net])
                result[net] = (tree, edges, exts, pin)
                for n in tree:
                    self.use.setdefault(n, set()).add(net)
                if pin:
                    self.m3[net] = self.pin_rect(*pin[1:])
            bad = self._overused(result)
            if not bad:
                self._commit(result)
                self.iterations = it + 1
                return order
            for n in bad:
                self.hist[n] = self.hist.get(n, 0) + 1
            self.pres *= 1.3
        self._commit(result)      # what was left stays in self.shapes, to draw and look at
        raise RouteError(f"conflicts left after {iterations} iterations at {sorted(bad)[:6]}")

    def _overused(self, result):
        bad = set()
        for net, (tree, edges, exts, pin) in result.items():
            for n in tree:
                if self.conflicts(n, net):
                    bad.add(n)
            for a, b in edges:
                if a[0] != b[0] and self.via_conflicts(a[1], a[2], net):
                    bad.add(a)
            if pin and self.pin_conflicts(pin, net):
                bad.add(pin)
        return bad

    def _commit(self, result):
        self.shapes, self.pin_at = [], {}
        for net, (tree, edges, exts, pin) in result.items():
            for a, b in edges:
                if a[0] != b[0]:
                    self.shapes.append(("via1", (self.xs[a[1]], self.ys[a[2]]), net))
                else:
                    self.shapes.append((a[0], self.edge_rect(a[0], a[1:], b[1:]), net))
            for e in exts:
                self.shapes.append((M1, e, net))
            if pin:
                self.pin_at[net] = pin[1:]
