# In-cell router on the stick's columns
#
# Negotiated congestion: every net is routed on the column and level grid with Metal1 and
# Metal2, sharing is allowed at a price, and the price of contested places grows until
# no two nets break a spacing rule.

import dataclasses
import heapq
import itertools
import math
import random
from collections import defaultdict

import klayout.db as db

from tech import template as T
from tech.rules import RULES as R

DBU = 0.001
LEVELS = [0.0, 0.52, 0.84, 1.26, 1.44, 1.68, 2.10, 2.52, 2.94, 3.24, 3.36, 3.78, 4.20, T.HEIGHT]
PAD_LEVELS = range(1, len(LEVELS) - 1)
SPACE = {"Metal1": R["M1.b"], "Metal2": R["Mn.b"], "GatPoly": R["Gat.b"], "Via1": R["V1.b"], "Via2": R["Vn.b"], "Cont": R["Cnt.b"]}
STRAP_LEVEL = LEVELS.index(T.VDDL_STRAP_Y)
HALF = {"Metal1": R["M1.a"] / 2, "Metal2": R["Mn.a"] / 2}
COST = {("Metal1", "h"): 1.0, ("Metal1", "v"): 1.2, ("Metal2", "v"): 1.0, ("Metal2", "h"): 1.1}
VIA_COST, PAD_COST, STUB_COST, BEND_COST, SMALL_PAD_COST = 0.5, 0.8, 0.3, 0.4, 1.0
ROUNDS = 60
BIN = 500


def um(value):
    return int(round(value / DBU))


def rect(x1, y1, x2, y2):
    """A box grown outward to the 5 nm grid."""
    grid = 5
    low_x, low_y = math.floor(min(x1, x2) / DBU / grid + 1e-6) * grid, math.floor(min(y1, y2) / DBU / grid + 1e-6) * grid
    high_x, high_y = math.ceil(max(x1, x2) / DBU / grid - 1e-6) * grid, math.ceil(max(y1, y2) / DBU / grid - 1e-6) * grid
    return db.Box(low_x, low_y, high_x, high_y)


def distance(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy) * DBU


def touching(a, b):
    return a.overlaps(b) or a.touches(b)


def closer(a, b, rule):
    """Whether two boxes lie closer than rule (in um), measured corner to corner."""
    limit = rule * 1000 - 1e-6
    dx = max(0, b.left - a.right, a.left - b.right)
    if dx >= limit:
        return False
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dy < limit and dx * dx + dy * dy < limit * limit


@dataclasses.dataclass(eq=False)
class Piece:
    layer: str
    box: db.Box
    net: str


class Board:
    """Shapes by layer in coarse bins, with the spacing checks the router needs."""

    def __init__(self):
        self.bins = defaultdict(list)

    def keys(self, layer, box, reach):
        grow = um(reach) + 1
        for bx in range((box.left - grow) // BIN, (box.right + grow) // BIN + 1):
            for by in range((box.bottom - grow) // BIN, (box.top + grow) // BIN + 1):
                yield layer, bx, by

    def add(self, layer, box, net):
        piece = Piece(layer, box, net)
        for key in self.keys(layer, box, 0):
            self.bins[key].append(piece)
        return piece

    def remove(self, piece):
        for key in self.keys(piece.layer, piece.box, 0):
            self.bins[key].remove(piece)

    def near(self, layer, box, reach):
        seen = set()
        for key in self.keys(layer, box, reach):
            for piece in self.bins.get(key, ()):
                if id(piece) not in seen:
                    seen.add(id(piece))
                    yield piece

    def conflicts(self, layer, box, net, own_active=None):
        """Pieces that this shape would come too close to."""
        found = []
        rule = SPACE[layer]
        near = list(self.near(layer, box, rule))
        for piece in near:
            if layer in ("Via1", "Via2") and piece.box == box:
                continue
            if piece.net == net and layer not in ("Via1", "Via2", "Cont"):
                # A net's own pieces must touch or keep the spacing, unless a third piece joins them
                if touching(piece.box, box) or not closer(piece.box, box, rule) or layer == "GatPoly":
                    continue
                if any(other.net == net and touching(other.box, box) and touching(other.box, piece.box) for other in near):
                    continue
                found.append(piece)
                continue
            if closer(piece.box, box, rule):
                found.append(piece)
        if layer == "GatPoly":
            for piece in self.near("Activ", box, R["Gat.d"]):
                # The gate's own diffusion, and diffusion merged with it, is the gate itself
                if own_active is not None and (piece is own_active or piece.box.overlaps(own_active.box) or piece.box.touches(own_active.box)):
                    continue
                if closer(piece.box, box, R["Gat.d"]):
                    found.append(piece)
        if layer == "Cont":
            for piece in self.near("Activ", box, R["Cnt.e"]):
                if closer(piece.box, box, R["Cnt.e"]):
                    found.append(piece)
        return found


@dataclasses.dataclass
class Gate:
    """Gates joined by poly and not yet contacted: [(column, bottom, top, active piece, length)]."""
    net: str
    fingers: list


class Router:
    def __init__(self, xs, fixed, nets):
        self.xs, self.fixed, self.nets = xs, fixed, nets
        self.routed = Board()
        self.history = defaultdict(float)
        self.present = 0.5
        self.hard = {}
        self.trace_rounds = False
        self.banned = set()
        self.avoid = []

    # Geometry
    def segment(self, layer, a, b):
        (x1, y1), (x2, y2) = a, b
        half = HALF[layer]
        return rect(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via_shapes(self, x, y, flat=False):
        """Via1 with its Metal1 and Metal2 pads, drawn long in y, or long in x where flat."""
        half = R["V1.a"] / 2
        long, short = half + 0.05, half + 0.01
        lower = rect(x - long, y - short, x + long, y + short) if flat else rect(x - short, y - long, x + short, y + long)
        upper = rect(x - long, y - 0.10, x + long, y + 0.10) if flat else rect(x - 0.10, y - long, x + 0.10, y + long)
        return [("Via1", rect(x - half, y - half, x + half, y + half)), ("Metal1", lower), ("Metal2", upper)]

    def pad_shapes(self, finger, level, wide=False):
        """A poly contact on the finger's gate; the wide pad alone meets the Metal1 least area."""
        column, bottom, top, active, length = finger
        x, y = self.xs[column], LEVELS[level]
        enclosure = R["Cnt.a"] / 2 + R["Cnt.d"]
        reach = R["M1.d"] / R["M1.a"] / 2 + 0.005 if wide else 0.08 + R["M1.c1"]
        shapes = [("Cont", rect(x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
                  ("GatPoly", rect(x - enclosure, y - enclosure, x + enclosure, y + enclosure)),
                  ("Metal1", rect(x - reach, y - 0.08, x + reach, y + 0.08))]
        if y > top:
            shapes.append(("GatPoly", rect(x - length / 2, top, x + length / 2, y)))
        elif y < bottom:
            shapes.append(("GatPoly", rect(x - length / 2, y, x + length / 2, bottom)))
        else:
            return None
        return shapes

    def allowed(self, shapes, net, own_active=None):
        return not any(self.fixed.conflicts(layer, shape, net, own_active) for layer, shape in shapes)

    def price(self, shapes, net):
        """Clashes with other nets count whole; a notch in the net itself, which a fill can often close, counts a third."""
        clashes = {}
        for layer, shape in shapes:
            if layer in SPACE:
                for piece in self.routed.conflicts(layer, shape, net):
                    same = piece.net == net and layer not in ("Via1", "Via2", "Cont")
                    clashes[id(piece)] = min(clashes.get(id(piece), 1.0), 0.3 if same else 1.0)
        return sum(clashes.values())

    # Terminals
    def gate_nodes(self, gate):
        found = {}
        for finger in gate.fingers:
            column, bottom, top, active, _ = finger
            others = [other for other in gate.fingers if other is not finger and other[0] == column]
            for level in PAD_LEVELS:
                y = LEVELS[level]
                node = ("Metal1", column, level)
                if node in found:
                    continue
                # The poly may not run through another device of the column
                if any((o[1] > top and y > o[1]) or (o[2] < bottom and y < o[2]) for o in others):
                    continue
                for wide, cost in ((True, PAD_COST), (False, PAD_COST + SMALL_PAD_COST)):
                    shapes = self.pad_shapes(finger, level, wide)
                    if shapes is not None and not wide and any(layer == "Metal1" and box.contains(shapes[2][1].center()) for layer, box in self.banned):
                        continue
                    if shapes is not None and self.allowed(shapes, gate.net, own_active=active):
                        found.setdefault(node, []).append((cost, shapes))
        return found

    def metal_nodes(self, net, pieces):
        nodes = {}
        for layer, shape in pieces:
            if layer not in HALF:
                continue
            half = um(HALF[layer])
            for i, x in enumerate(self.xs):
                if not shape.left <= um(x) <= shape.right:
                    continue
                for j, y in enumerate(LEVELS):
                    node = (layer, i, j)
                    if shape.contains(db.Point(um(x), um(y))):
                        nodes[node] = [(0.0, [])]
                        continue
                    # Reach a level just past the end of a strip by extending it
                    gap = max(shape.bottom - um(y), um(y) - shape.top) * DBU
                    if gap > 0.5 or node in nodes:
                        continue
                    stub = db.Box(um(x) - half, min(shape.bottom, um(y) - half), um(x) + half, max(shape.top, um(y) + half))
                    if self.allowed([(layer, stub)], net):
                        nodes[node] = [(STUB_COST, [(layer, stub)])]
        if net == "VDDL":
            # Reach the Metal3 strap through a Via2 anywhere along it
            half = R["Vn.a"] / 2
            y = LEVELS[STRAP_LEVEL]
            for i, x in enumerate(self.xs):
                shapes = [("Via2", rect(x - half, y - half, x + half, y + half)),
                          ("Metal2", rect(x - 0.10, y - half - 0.05, x + 0.10, y + half + 0.05))]
                if ("Metal2", i, STRAP_LEVEL) not in nodes and self.allowed(shapes, net):
                    nodes[("Metal2", i, STRAP_LEVEL)] = [(VIA_COST, shapes)]
        return nodes

    # Search
    def open_node(self, layer, level, net):
        """The rail levels take only their own rail's Metal1, since the next row meets this one there."""
        if level == 0:
            return layer == "Metal1" and net == "VSS"
        if level == len(LEVELS) - 1:
            return layer == "Metal1" and net == "VDD"
        return True

    def moves(self, node, net):
        layer, i, j = node
        x, y = self.xs[i], LEVELS[j]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            k, m = i + di, j + dj
            if not (0 <= k < len(self.xs) and 0 <= m < len(LEVELS)) or not self.open_node(layer, m, net):
                continue
            shapes = [(layer, self.segment(layer, (x, y), (self.xs[k], LEVELS[m])))]
            step = (abs(self.xs[k] - x) + abs(LEVELS[m] - y)) * COST[layer, "h" if dj == 0 else "v"]
            yield (layer, k, m), step, shapes, 0
        other = "Metal2" if layer == "Metal1" else "Metal1"
        if self.open_node(other, j, net):
            yield (other, i, j), VIA_COST, self.via_shapes(x, y), 0
            yield (other, i, j), VIA_COST + 0.05, self.via_shapes(x, y, flat=True), 1

    def penalty(self, node):
        """Extra cost near places where an earlier layout could not be finished."""
        if not self.avoid:
            return 0.0
        x, y = self.xs[node[1]], LEVELS[node[2]]
        return sum(4.0 for ax, ay in self.avoid if abs(ax - x) < 0.4 and abs(ay - y) < 0.4)

    def usable(self, node, nxt, variant, shapes, net):
        key = (node, nxt, variant, net)
        if key not in self.hard:
            self.hard[key] = self.allowed(shapes, net)
        return self.hard[key]

    def search(self, net, sources, targets):
        """Cheapest path between node sets; a state carries the direction it came in, so bends can be priced."""
        frontier, best, came, chosen = [], {}, {}, {}
        counter = itertools.count()
        points = [(self.xs[i], LEVELS[j]) for _, i, j in targets]
        guesses = {}

        def guess(node):
            """Distance to the nearest target, a lower bound of the cost still to come."""
            if node not in guesses:
                x, y = self.xs[node[1]], LEVELS[node[2]]
                guesses[node] = min(abs(x - tx) + abs(y - ty) for tx, ty in points)
            return guesses[node]

        prices = {}

        def priced(key, shapes):
            if key not in prices:
                prices[key] = self.price(shapes, net)
            return prices[key]

        for node, variants in sources.items():
            state = (node, None)
            for cost, shapes in variants:
                total = (cost + self.history[node]) * (1 + self.present * self.price(shapes, net))
                extra = []
                if node in targets:
                    price, extra = min(((variant_cost + self.history[node]) * (1 + self.present * self.price(more, net)), more)
                                       for variant_cost, more in targets[node])
                    total += price
                if total < best.get(state, math.inf):
                    best[state], came[state] = total, (None, shapes)
                    chosen[state] = extra
                    heapq.heappush(frontier, (total + guess(node), next(counter), state))
        while frontier:
            _, _, state = heapq.heappop(frontier)
            cost = best[state]
            node, heading = state
            if node in targets:
                end, extra = node, chosen[state]
                shapes, nodes = [(node, shape) for shape in extra], []
                while state is not None:
                    parent, added = came[state]
                    shapes += [(state[0], shape) for shape in added]
                    nodes.append(state[0])
                    state = parent
                return end, shapes, nodes
            for nxt, step, added, variant in self.moves(node, net):
                if not self.usable(node, nxt, variant, added, net):
                    continue
                direction = "via" if nxt[0] != node[0] else ("h" if nxt[2] == node[2] else "v")
                total = cost + step * (1 + self.history[nxt] + self.penalty(nxt)) * (1 + self.present * priced((node, nxt, variant), added))
                if heading and direction != heading and direction != "via" and heading != "via":
                    total += BEND_COST
                following = (nxt, direction)
                extra = []
                if nxt in targets:
                    price, extra = min(((variant_cost + self.history[nxt]) * (1 + self.present * priced(("target", nxt, index), shapes)), shapes)
                                       for index, (variant_cost, shapes) in enumerate(targets[nxt]))
                    total += price
                if total < best.get(following, math.inf):
                    best[following], came[following] = total, (state, added)
                    chosen[following] = extra
                    heapq.heappush(frontier, (total + guess(nxt), next(counter), following))
        return None

    def route_net(self, net):
        """Join the net's terminals. A gate or pin terminal offers alternatives, of which one is taken;
        a metal terminal is one piece already, so every node of it joins the tree."""
        groups = []
        for kind, item in self.nets[net]:
            if kind == "pin":
                groups.append(({node: [(0.0, [])] for node in item}, False))
            elif kind == "gate":
                groups.append((self.gate_nodes(item), False))
            else:
                groups.append((self.metal_nodes(net, item), True))
        if any(not nodes for nodes, _ in groups):
            raise RuntimeError(f"a terminal of {net} has no way in")
        if len(groups) == 1:
            # A lone gate on a port still needs a pad for its pin
            node, cost, shapes = min(((node, cost, shapes) for node, variants in groups[0][0].items() for cost, shapes in variants),
                                     key=lambda item: ((item[1] + self.history[item[0]]) * (1 + self.present * self.price(item[2], net)), item[0]))
            return [(node, self.routed.add(layer, shape, net)) for layer, shape in shapes]
        # Start from a piece of metal where there is one
        groups.sort(key=lambda group: not group[1])
        first, whole = groups[0]
        placed, rest = [], groups[1:]
        tree = dict(first)
        started = whole
        while rest:
            targets = {node: value for nodes, _ in rest for node, value in nodes.items()}
            found = self.search(net, tree, targets)
            if found is None:
                raise RuntimeError(f"no path for {net}")
            end, shapes, nodes = found
            for node, (layer, shape) in shapes:
                placed.append((node, self.routed.add(layer, shape, net)))
            reached = next(index for index, (group, _) in enumerate(rest) if end in group)
            group, connected = rest[reached]
            kept = [n for n, variants in tree.items() if any(not s for c, s in variants)] if started else []
            joined = [n for n, variants in group.items() if any(not s for c, s in variants)] if connected else []
            tree = {node: [(0.0, [])] for node in kept + nodes + joined + [end]}
            started = True
            rest = rest[:reached] + rest[reached + 1:]
        return placed

    def contested_pairs(self, paths):
        contested = set()
        for net, placed in paths.items():
            for node, piece in placed:
                layer = piece.layer
                if layer not in SPACE:
                    continue
                against = [other for other in self.routed.conflicts(layer, piece.box, net)
                           if other is not piece and (other.net != net or layer in ("Via1", "Via2", "Cont"))]
                if against:
                    contested.add((net, node))
        return contested

    def repair(self, paths, nets):
        """Reroute each contested net alone, with every other net as an obstacle that may not be touched."""
        saved = self.present
        self.present = 1e6
        for net in nets:
            old = paths.pop(net)
            for _, piece in old:
                self.routed.remove(piece)
            try:
                fresh = self.route_net(net)
            except RuntimeError:
                fresh = None
            if fresh is not None and not any(n == net for n, _ in self.contested_pairs({net: fresh})):
                paths[net] = fresh
                continue
            if self.trace_rounds:
                print("  repair of", net, "failed:", "no path" if fresh is None else "")
                for node, piece in fresh or []:
                    if piece.layer in SPACE:
                        against = [(o.net, o.layer, str(o.box)) for o in self.routed.conflicts(piece.layer, piece.box, net)
                                   if o is not piece and (o.net != net or piece.layer in ("Via1", "Via2", "Cont"))]
                        if against:
                            print("     ", node, piece.layer, piece.box, against[:2])
            for _, piece in fresh or []:
                self.routed.remove(piece)
            paths[net] = self.readd(old)
        self.present = saved

    def repair_pairs(self, paths, nets):
        """Rip up two contested nets together and route them one after the other, in both orders, with
        every other net as a hard obstacle; keep the first order that leaves neither in conflict."""
        saved = self.present
        self.present = 1e6
        for first, second in itertools.combinations(nets, 2):
            if first not in {n for n, _ in self.contested_pairs(paths)} and second not in {n for n, _ in self.contested_pairs(paths)}:
                continue
            olds = {net: paths.pop(net) for net in (first, second)}
            for old in olds.values():
                for _, piece in old:
                    self.routed.remove(piece)
            done = False
            for order in ((first, second), (second, first)):
                fresh = {}
                try:
                    for net in order:
                        fresh[net] = self.route_net(net)
                except RuntimeError:
                    pass
                if len(fresh) == 2 and not any(n in fresh for n, _ in self.contested_pairs(fresh)):
                    paths.update(fresh)
                    done = True
                    break
                for placed in fresh.values():
                    for _, piece in placed:
                        self.routed.remove(piece)
            if not done:
                for net, old in olds.items():
                    paths[net] = self.readd(old)
        self.present = saved

    def readd(self, old):
        return [(node, self.routed.add(piece.layer, piece.box, piece.net)) for node, piece in old]

    def run(self):
        """Route every net: [(layer, box, net)] added, or RuntimeError naming the nets still in conflict."""
        paths = {}
        contested = set()
        for round in range(ROUNDS):
            # Reroute every net at first, then the contested ones and every fourth round all again
            chosen = [net for net in self.nets if not paths or round % 4 == 0 or net in {n for n, _ in contested}]
            for net in chosen:
                for _, piece in paths.pop(net, []):
                    self.routed.remove(piece)
                paths[net] = self.route_net(net)
            contested = self.contested_pairs(paths)
            if contested:
                self.repair(paths, sorted({net for net, _ in contested}))
                contested = self.contested_pairs(paths)
            if contested and len({net for net, _ in contested}) <= 4:
                self.repair_pairs(paths, sorted({net for net, _ in contested}))
                contested = self.contested_pairs(paths)
            if self.trace_rounds:
                print(f"round {round}: {len(contested)} contested", sorted({net for net, _ in contested}))
                if round == ROUNDS - 1:
                    for net, placed in paths.items():
                        for node, piece in placed:
                            if (net, node) in contested and piece.layer in SPACE:
                                against = [(o.net, o.layer, str(o.box)) for o in self.routed.conflicts(piece.layer, piece.box, net) if o is not piece]
                                if against:
                                    print("   ", net, node, piece.layer, piece.box, against[:2])
            self.last = paths
            if not contested:
                return [(piece.layer, piece.box, net) for net, placed in paths.items() for _, piece in placed]
            for _, node in contested:
                self.history[node] += 1.0
            self.present = min(self.present * 1.3, 1000.0)
            order = list(self.nets)
            random.Random(round).shuffle(order)
            self.nets = {net: self.nets[net] for net in order}
        raise RuntimeError(f"nets still in conflict after {ROUNDS} rounds: {', '.join(sorted({net for net, _ in contested}))}")
