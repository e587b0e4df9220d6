import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

POLY, METAL1, METAL2 = 0, 1, 2
LAYER_OF = {POLY: "GatPoly", METAL1: "Metal1", METAL2: "Metal2"}
BLOCKED = object()
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


class RoutingError(ValueError):
    def __init__(self, net, message, spent=False, passes=0):
        super().__init__(message)
        self.net = net
        self.spent = spent
        self.passes = passes


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    box: tuple
    gates: tuple = ()


@dataclass
class Net:
    name: str
    terminals: list
    bar: int = 0
    columns: list = None


@dataclass
class GateColumn:
    net: str
    half: int
    tracks: list


@dataclass
class Element:
    kind: str
    shapes: list
    base: int
    nodes: tuple = ()
    owner: object = None
    conflicts: list = field(default_factory=list)


def distance(a, b):
    return math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3]))


class Counter:
    """Node expansions left for one cell, shared by every order and width tried."""

    def __init__(self, limit):
        self.limit = limit
        self.used = 0

    def spend(self):
        self.used += 1
        return self.used <= self.limit


class Rules:
    """Spacings between shapes of two layers, and each layer's distance from the cell sides."""

    def __init__(self, dims):
        self.space = {("Metal1", "Metal1"): dims("M1.b"), ("Metal2", "Metal2"): dims("M2.b"), ("Via1", "Via1"): dims("V1.b"),
                      ("GatPoly", "GatPoly"): dims("Gat.b"), ("Cont", "Cont"): dims("Cnt.b"),
                      ("GatPoly", "Activ"): dims("Gat.d"), ("Cont", "Activ"): dims("Cnt.e")}
        self.side = {"Metal1": dims("metal1_side", "M1.b / 2"), "Metal2": dims("metal2_side", "M2.b / 2"),
                     "Via1": dims("via1_side", "V1.b / 2"), "GatPoly": dims("poly_side", "Gat.b / 2"),
                     "Cont": dims("contact_side", "Cnt.b / 2")}
        self.reach = max(self.space.values())
        self.width = {"Metal1": dims("M1.a"), "Metal2": dims("M2.a"), "GatPoly": dims("Gat.a")}

    def between(self, first, second):
        return self.space.get((first, second), self.space.get((second, first)))


class Buckets:
    """Boxes of each layer filed under the squares of a coarse grid, for finding neighbours."""

    def __init__(self, size):
        self.size = size
        self.files = {}

    def keys(self, box, reach):
        size = self.size
        return [(column, row) for column in range((box[0] - reach) // size, (box[2] + reach) // size + 1)
                for row in range((box[1] - reach) // size, (box[3] + reach) // size + 1)]

    def add(self, layer, box, item):
        for key in self.keys(box, 0):
            self.files.setdefault((layer, key), []).append(item)

    def near(self, layer, box, reach):
        seen = set()
        for key in self.keys(box, reach):
            for item in self.files.get((layer, key), ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


class Grid:
    """The routing graph of one cell: GatPoly, Metal1 and Metal2 nodes on the track grid, the wires, contacts, vias
    and pin bars between them, and for each the set of others whose shapes would break a spacing rule against its own."""

    def __init__(self, dims, width, height, xs, ys, metal2, across, gates, fixed, pins=None):
        self.dims, self.width, self.height = dims, width, height
        self.xs, self.ys = list(xs), list(ys)
        self.metal2 = sorted(metal2)
        self.across = across
        self.gates = gates
        self.rules = Rules(dims)
        self.size = dims("search_bucket", "metal2_tracks.pitch")
        self.half = {"Metal1": dims("metal1_half", "M1.a / 2"), "Metal2": dims("metal2_half", "M2.a / 2")}
        self.least = {"Metal1": dims("M1.d"), "Metal2": dims("M2.d")}
        self.via_cost = dims("via_cost", "metal2_tracks.pitch")
        self.elements = []
        self.node_of = {}
        self.links = {}
        self.bars = {}
        self.fixed = list(fixed)
        for shape in self.fixed:
            if shape.layer not in LAYERS:
                raise ValueError(f"a fixed shape of net {shape.net} is on {shape.layer}, which the router does not know")
        self.build()
        for net, (columns, count) in sorted((pins or {}).items()):
            self.pin_bars(net, columns, count)
        self.own_fixed()
        for net, sites in self.bars.items():
            for site, inside in list(sites.items()):
                if any(not self.usable(index, net) for index in inside):
                    self.elements[site].owner = BLOCKED
        self.find_conflicts()
        self.owners = [element.owner for element in self.elements]
        self.bases = [element.base for element in self.elements]
        self.points = [self.point(index) if element.kind in ("node", "bar") else None for index, element in enumerate(self.elements)]

    # graph

    def add(self, kind, shapes, base, nodes=(), owner=None):
        self.elements.append(Element(kind, shapes, base, nodes, owner))
        return len(self.elements) - 1

    def node(self, layer, column, track, shapes, owner=None):
        index = self.add("node", shapes, 0, ((layer, column, track),), owner)
        self.node_of[(layer, column, track)] = index
        self.links[index] = []

    def link(self, kind, first, second, shapes, base, owner=None):
        if first not in self.node_of or second not in self.node_of:
            return
        index = self.add(kind, shapes, base, (first, second), owner)
        a, b = self.node_of[first], self.node_of[second]
        self.links[a].append((index, b))
        self.links[b].append((index, a))

    @staticmethod
    def wire(layer, start, end, half):
        (x0, y0), (x1, y1) = start, end
        return (layer, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def via_shapes(self, x, y, across):
        """A via whose Metal1 runs along the column and whose Metal2 runs along the column or, with across, the track."""
        dims = self.dims
        cut = dims("via_half", "V1.a / 2")
        side, end = dims("M2.c"), dims("M2.c1")
        if across:
            side, end = end, side
        return [("Via1", (x - cut, y - cut, x + cut, y + cut)),
                ("Metal1", (x - cut - dims("V1.c"), y - cut - dims("V1.c1"), x + cut + dims("V1.c"), y + cut + dims("V1.c1"))),
                ("Metal2", (x - cut - side, y - cut - end, x + cut + side, y + cut + end))]

    def contact_shapes(self, x, y):
        dims = self.dims
        pad, cut = dims("poly_pad_half", "(Cnt.a + 2*Cnt.d) / 2"), dims("contact_half", "Cnt.a / 2")
        return [("GatPoly", (x - pad, y - pad, x + pad, y + pad)), ("Cont", (x - cut, y - cut, x + cut, y + cut)),
                ("Metal1", (x - cut - dims("M1.c"), y - cut - dims("M1.c1"), x + cut + dims("M1.c"), y + cut + dims("M1.c1")))]

    def landing(self, layer, pad, side=0, limit=None):
        """The pad grown to the layer's least area: about its centre to a square, or to at most limit wide and taller;
        with side (-1 or 1), as a wire of the layer's width from the pad along x to that side. None where the pad
        alone meets the area."""
        left, bottom, right, top = pad
        least, grid = self.least[layer], self.dims.grid
        area = (right - left) * (top - bottom)
        if area >= least:
            return None
        snap = lambda value, step=grid: -(-value // step) * step
        if not side:
            # whole grid steps on each side of the centre
            square = snap(math.isqrt(least), 2 * grid)
            width = max(right - left, min(square, (limit or square) // (2 * grid) * 2 * grid))
            height = max(top - bottom, snap(-(-least // width), 2 * grid))
            x, y = (left + right) // 2, (bottom + top) // 2
            return (layer, (x - width // 2, y - height // 2, x + width // 2, y + height // 2))
        half, y = self.half[layer], (bottom + top) // 2
        length = snap(-(-(least - area) // (2 * half)))
        start = left - length if side < 0 else right
        return (layer, (start, y - half, start + length, y + half))

    def contact_landings(self, x, y):
        """A gate contact whose Metal1 is grown to least area about its centre."""
        pad = self.contact_shapes(x, y)
        grown = self.landing("Metal1", pad[2][1])
        return [pad + ([grown] if grown else [])]

    def offset_contact(self, x, y, ahead, behind):
        """A gate contact moved off its column toward the column ahead, just far enough that its Metal1 keeps M1.b
        from Metal1 on the column behind, and joined to the node ahead by Metal1 that also meets least area. A
        contact beside a riser of another net has no place on its own column, so this is its only way out."""
        dims = self.dims
        side = 1 if ahead > x else -1
        shift = dims("M1.b") + dims("M1.a") - abs(x - behind)
        shift = -(-shift // dims.grid) * dims.grid
        # the pad must still cover the gate line's centre
        if shift <= 0 or shift > dims("poly_pad_half"):
            return None
        centre = x + side * shift
        pad = self.contact_shapes(centre, y)
        left, bottom, right, top = pad[2][1]
        reach = -(-self.least["Metal1"] // (top - bottom) // dims.grid) * dims.grid
        start = left if side > 0 else right
        end = start + side * max(reach, abs(ahead - start) + self.half["Metal1"])
        return pad + [("Metal1", (min(start, end), bottom, max(start, end), top))]

    def via_landings(self, x, y, across):
        """A via whose Metal1 and Metal2 are grown to least area. The Metal2 of a via along the column grows about its
        centre, no wider than keeps M2.b to the same landing on the next column, and so taller than a square. The
        Metal2 of a via along the track grows to one side or the other, since growing about its centre would close
        both neighbouring columns."""
        pad = self.via_shapes(x, y, across)
        metal1 = self.landing("Metal1", pad[1][1])
        if not across:
            # no wider than lets the same landing stand on the next column
            metal2 = self.landing("Metal2", pad[2][1], limit=self.dims("metal2_landing", "metal2_tracks.pitch - M2.b"))
            return [pad + [shape for shape in (metal1, metal2) if shape]]
        return [pad + [shape for shape in (metal1, self.landing("Metal2", pad[2][1], side)) if shape] for side in (-1, 1)]

    def build(self):
        xs, ys = self.xs, self.ys
        m1, m2 = self.half["Metal1"], self.half["Metal2"]
        for column, x in enumerate(xs):
            for track, y in enumerate(ys):
                self.node(METAL1, column, track, [self.wire("Metal1", (x, y), (x, y), m1)])
                if x in self.metal2:
                    self.node(METAL2, column, track, [self.wire("Metal2", (x, y), (x, y), m2)])
            gate = self.gates.get(x)
            for track in gate.tracks if gate else ():
                self.node(POLY, column, track, [self.wire("GatPoly", (x, ys[track]), (x, ys[track]), gate.half)], gate.net)

        for column, x in enumerate(xs):
            for track, y in enumerate(ys):
                if column + 1 < len(xs):
                    self.link("wire", (METAL1, column, track), (METAL1, column + 1, track),
                              [self.wire("Metal1", (x, y), (xs[column + 1], y), m1)], xs[column + 1] - x)
                if track + 1 < len(ys):
                    step = ys[track + 1] - y
                    self.link("wire", (METAL1, column, track), (METAL1, column, track + 1), [self.wire("Metal1", (x, y), (x, y + step), m1)], step)
                    self.link("wire", (METAL2, column, track), (METAL2, column, track + 1), [self.wire("Metal2", (x, y), (x, y + step), m2)], step)
                if x in self.metal2:
                    for across in (False, True) if self.across else (False,):
                        for shapes in self.via_landings(x, y, across):
                            self.link("via", (METAL1, column, track), (METAL2, column, track), shapes, self.via_cost)
        if self.across:
            columns = [xs.index(x) for x in self.metal2]
            for left, right in zip(columns, columns[1:]):
                for track, y in enumerate(ys):
                    self.link("wire", (METAL2, left, track), (METAL2, right, track),
                              [self.wire("Metal2", (xs[left], y), (xs[right], y), m2)], xs[right] - xs[left])

        # gate lines run up or down their own column, straps join neighbouring columns of one net
        gate_columns = sorted(xs.index(x) for x in self.gates)
        for column in gate_columns:
            x, gate = xs[column], self.gates[xs[column]]
            for track in gate.tracks:
                y = ys[track]
                for shapes in self.contact_landings(x, y):
                    self.link("contact", (POLY, column, track), (METAL1, column, track), shapes, self.via_cost, gate.net)
                for ahead, behind in ((column + 1, column - 1), (column - 1, column + 1)):
                    if 0 <= ahead < len(xs) and 0 <= behind < len(xs):
                        shapes = self.offset_contact(x, y, xs[ahead], xs[behind])
                        if shapes:
                            self.link("contact", (POLY, column, track), (METAL1, ahead, track), shapes, self.via_cost, gate.net)
                if track + 1 < len(ys):
                    step = ys[track + 1] - y
                    self.link("wire", (POLY, column, track), (POLY, column, track + 1),
                              [self.wire("GatPoly", (x, y), (x, y + step), gate.half)], 2 * step, gate.net)
        strap = self.dims("strap_half", "Gat.a / 2")
        for left, right in zip(gate_columns, gate_columns[1:]):
            first, second = self.gates[xs[left]], self.gates[xs[right]]
            if first.net != second.net:
                continue
            for track in sorted(set(first.tracks) & set(second.tracks)):
                self.link("strap", (POLY, left, track), (POLY, right, track),
                          [self.wire("GatPoly", (xs[left], ys[track]), (xs[right], ys[track]), strap)], 2 * (xs[right] - xs[left]), first.net)

    def pin_bars(self, net, columns, count):
        """Places of a pin bar: Metal1 over count tracks on a Metal2 column, with the Metal2 above it kept clear for
        the block router's landing."""
        m1, m2 = self.half["Metal1"], self.half["Metal2"]
        sites = {}
        for x in columns if columns is not None else self.metal2:
            column = self.xs.index(x)
            for first in range(len(self.ys) - count + 1):
                last = first + count - 1
                box = (x - m1, self.ys[first] - m1, x + m1, self.ys[last] + m1)
                index = self.add("bar", [("Metal1", box), ("Metal2", (x - m2, box[1], x + m2, box[3]))], 0, (), net)
                sites[index] = [self.node_of[(METAL1, column, track)] for track in range(first, last + 1)]
        self.bars[net] = sites

    # rules against the fixed shapes

    def own_fixed(self):
        """Give each element the net of the fixed metal it comes near, or block it where that is two nets, Activ or a side."""
        files = Buckets(self.size)
        for shape in self.fixed:
            files.add(shape.layer, shape.box, shape)
        rules = self.rules
        for element in self.elements:
            for layer, box in element.shapes:
                margin = rules.side.get(layer)
                if margin is not None and (box[0] < margin or box[2] > self.width - margin):
                    element.owner = BLOCKED
                for other in ("Activ", layer):
                    space = rules.between(layer, other)
                    if space is None or element.owner is BLOCKED:
                        continue
                    for shape in files.near(other, box, space):
                        if distance(box, shape.box) >= space:
                            continue
                        # a gate line where it leaves its own Activ
                        if other == "Activ" and element.kind in ("node", "wire") and (box[0] + box[2]) // 2 in shape.gates:
                            continue
                        if shape.net is None or element.owner not in (None, shape.net):
                            element.owner = BLOCKED
                            break
                        element.owner = shape.net

    def find_conflicts(self):
        files = Buckets(self.size)
        for index, element in enumerate(self.elements):
            if element.owner is not BLOCKED:
                for layer, box in element.shapes:
                    files.add(layer, box, (index, box))
        for index, element in enumerate(self.elements):
            if element.owner is BLOCKED:
                continue
            found = {index}
            for layer, box in element.shapes:
                space = self.rules.between(layer, layer)
                for other, other_box in files.near(layer, box, space):
                    if other not in found and distance(box, other_box) < space:
                        found.add(other)
            element.conflicts = sorted(found)

    def point(self, index):
        element = self.elements[index]
        if element.kind == "bar":
            box = element.shapes[0][1]
            return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        layer, column, track = element.nodes[0]
        return self.xs[column], self.ys[track]

    def usable(self, index, net):
        owner = self.elements[index].owner
        return owner is None or owner == net


class Router:
    """Negotiated congestion over conflict sets: nets that share a set are ripped up and routed again, at a cost that
    rises with the other nets present there and with how often the set was contested before."""

    def __init__(self, grid, nets, counter, search):
        self.grid, self.nets, self.counter = grid, sorted(nets, key=lambda net: net.name), counter
        for first, second in zip(self.nets, self.nets[1:]):
            if first.name == second.name:
                raise RoutingError(first.name, f"net {first.name} is given twice")
        self.passes, self.present_step, self.history_step = search["passes"], search["present_cost"], search["history_cost"]
        self.growth, self.ceiling = search["present_growth"], search["present_ceiling"]
        self.stall = search.get("stall", 0)
        self.unit = grid.via_cost
        self.margin = grid.dims("search.margin")
        self.near = {}
        self.history = {}
        self.used = {}
        self.bars = {}
        self.passes_used = 0
        self.counts = []

    def occupy(self, net, elements):
        for index in elements:
            for other in self.grid.elements[index].conflicts:
                counts = self.near.setdefault(other, {})
                counts[net] = counts.get(net, 0) + 1
        self.used[net] = elements

    def release(self, net):
        for index in self.used.pop(net, ()):
            for other in self.grid.elements[index].conflicts:
                counts = self.near[other]
                counts[net] -= 1
                if not counts[net]:
                    del counts[net]
        self.bars.pop(net, None)

    def search(self, net, sources, targets, present, bounds, bars, ignore):
        """Cheapest path from the tree to any target, as [target, step, node, ..., source], None, or "spent"."""
        grid, counter = self.grid, self.counter
        points, owners, bases, links = grid.points, grid.owners, grid.bases, grid.links
        history, near, unit, weight = self.history, self.near, self.unit, self.history_step
        goal = [points[index] for index in targets]
        low, high = bounds
        guesses = {}

        def estimate(index):
            guess = guesses.get(index)
            if guess is None:
                x, y = points[index]
                guess = guesses[index] = min(abs(x - gx) + abs(y - gy) for gx, gy in goal)
            return guess

        def cost(index):
            others = 0
            for name in near.get(index, ()):
                if name != net and name not in ignore:
                    others += 1
            return (bases[index] + unit * (1 + history.get(index, 0) * weight)) * (1 + present * others) - unit

        def open_to(index):
            owner = owners[index]
            return owner is None or owner == net

        queue, best, came, count = [], {}, {}, 0
        for index in sorted(sources):
            best[index] = 0
            heapq.heappush(queue, (estimate(index), count, index))
            count += 1
        done = set()
        while queue:
            _, _, index = heapq.heappop(queue)
            if index in done:
                continue
            done.add(index)
            if not counter.spend():
                return "spent"
            if index in targets:
                path = [index]
                while index in came:
                    index, step = came[index]
                    path += [step, index]
                return path
            here = best[index]
            for step, target in links.get(index, ()) + bars.get(index, []):
                if not open_to(step) or not open_to(target) or not low <= points[target][0] <= high:
                    continue
                total = here + cost(step)
                if target != step:
                    total += cost(target)
                if total < best.get(target, math.inf):
                    best[target] = total
                    came[target] = (index, step)
                    count += 1
                    heapq.heappush(queue, (total + estimate(target), count, target))
        return None

    def find(self, net, tree, targets, present, boxes, bars, ignore):
        for bounds in boxes:
            path = self.search(net, tree, targets, present, bounds, bars, ignore)
            if path is not None:
                return path
        return None

    def connect(self, net, present, ignore=(), trial=False):
        """Join the net's terminal groups nearest first, then reach its pin bar. Returns the elements taken, "no path"
        or "spent"; a trial leaves the net's routing as it was."""
        grid = self.grid
        groups = [set(group) for group in net.terminals if group]
        xs = [grid.point(index)[0] for group in groups for index in group]
        sites = {site: inside for site, inside in grid.bars.get(net.name, {}).items() if grid.usable(site, net.name)}
        xs += [grid.point(site)[0] for site in sites]
        boxes = [(min(xs) - self.margin, max(xs) + self.margin), (0, grid.width)]
        tree, left, elements = set(groups[0]), groups[1:], set()
        while left:
            path = self.find(net.name, tree, set().union(*left), present, boxes, {}, ignore)
            if path is None or path == "spent":
                return path or "no path"
            group = next(group for group in left if path[0] in group)
            left.remove(group)
            tree |= group | {index for index in path[::2]}
            elements.update(path)
        if net.bar:
            if not sites:
                return "no path"
            bars = {}
            for site, inside in sites.items():
                for index in inside:
                    bars.setdefault(index, []).append((site, site))
            path = self.find(net.name, tree, set(sites), present, boxes, bars, ignore)
            if path is None or path == "spent":
                return path or "no path"
            if not trial:
                self.bars[net.name] = path[0]
            elements.update(path)
        if not trial:
            self.occupy(net.name, sorted(elements))
        return sorted(elements)

    def route(self, name, present, count):
        self.release(name)
        taken = self.connect(self.by_name[name], present)
        if taken == "spent":
            raise RoutingError(name, f"net {name} is still contested when the count of node expansions "
                                     f"({self.counter.limit}) is spent", spent=True, passes=count + 1)
        if taken == "no path":
            raise RoutingError(name, f"net {name} has no path", passes=count + 1)

    def contested(self):
        """Nets that share a conflict set with another net. Every element in the set of a contested element that the
        other net also reaches gets more history, used or not, so that a net cannot leave a contest by moving to the
        next element of it."""
        found, marked = set(), set()
        near, elements_of = self.near, self.grid.elements
        for net, elements in self.used.items():
            for index in elements:
                others = [name for name in near.get(index, ()) if name != net]
                if not others:
                    continue
                found.add(net)
                for other in elements_of[index].conflicts:
                    if any(name in near.get(other, ()) for name in others):
                        marked.add(other)
        for index in marked:
            self.history[index] = self.history.get(index, 0) + 1
        return sorted(found)

    def blocked(self, failures):
        """Nets to rip up for fillers that other nets' metal blocks: each needing net with the nets in its way. The
        history of every routed element near a blocked filler rises."""
        nets = set()
        for net, box, blockers in failures:
            nets.add(net)
            nets.update(blocker for blocker in blockers if blocker in self.used)
            for name in {net} | set(blockers):
                for index in self.used.get(name, ()):
                    if any(distance(box, shape) < self.grid.rules.reach for _, shape in self.grid.elements[index].shapes):
                        self.history[index] = self.history.get(index, 0) + 1
        return sorted(nets)

    def give_way(self, contested, present):
        """For each contested net, one uncontested net whose elements its search would take once that net's cost is
        removed: first one whose removal leaves the search a path that no other net shares, then the one it would
        cross most. At most one each, none taken twice."""
        calm = set(self.used) - set(contested)
        chosen = []
        for name in contested:
            taken = self.trial(name, present, calm - set(chosen))
            crossed = {}
            for index in taken or ():
                for other in self.near.get(index, ()):
                    if other in calm and other not in chosen:
                        crossed[other] = crossed.get(other, 0) + 1
            ranked = sorted(crossed, key=lambda other: (-crossed[other], other))
            for other in ranked:
                alone = self.trial(name, present, {other})
                if alone and not any(owner not in (name, other) for index in alone for owner in self.near.get(index, ())):
                    chosen.append(other)
                    break
            else:
                chosen += ranked[:1]
        return chosen

    def trial(self, name, present, ignore):
        """The elements that the net's search would take with the given nets' cost removed, or None."""
        taken = self.connect(self.by_name[name], present, ignore=ignore, trial=True)
        if taken == "spent":
            raise RoutingError(name, f"net {name} is still contested when the count of node expansions "
                                     f"({self.counter.limit}) is spent", spent=True, passes=len(self.counts))
        return None if taken == "no path" else taken

    def run(self):
        """({net: elements used}, sheet of the finished shapes); every net in name order first, then only the
        contested ones again. A net whose fillers are blocked counts as contested, with the nets in the way; when the
        count of contested nets has not fallen for `stall` passes, each contested net takes one uncontested net with
        it."""
        present = self.present_step
        pending, giving = [net.name for net in self.nets], []
        self.by_name = {net.name: net for net in self.nets}
        fewest, since = math.inf, 0
        for count in range(self.passes):
            for name in giving:
                self.release(name)
            # every other pass takes the contested nets the other way round, which breaks a tie that two nets
            # would otherwise repeat, each taking the place the other needs
            for name in pending[::-1] if count % 2 else pending:
                self.route(name, present, count)
            for name in giving:
                self.route(name, present, count)
            pending = self.contested()
            if not pending:
                sheet, failures = finish(self.grid, self.used)
                if not failures:
                    self.passes_used = count + 1
                    self.counts.append(0)
                    return self.used, sheet
                pending = self.blocked(failures)
            self.counts.append(len(pending))
            giving = []
            if len(pending) < fewest:
                fewest, since = len(pending), 0
            else:
                since += 1
            if self.stall and since >= self.stall:
                giving = self.give_way(pending, present)
                since = 0
            present = min(present * self.growth, self.ceiling)
        raise RoutingError(pending[0], f"net {pending[0]} is still contested after {self.passes} passes", passes=self.passes)


def drawn(grid, used):
    """The shapes each net's elements draw, as (Shape, element) pairs."""
    shapes = []
    for net, elements in sorted(used.items()):
        for index in elements:
            element = grid.elements[index]
            for layer, box in element.shapes:
                if element.kind == "bar" and layer == "Metal2":
                    continue
                shapes.append((Shape(layer, net, box), index))
    return shapes


class Sheet:
    """Every fixed and routed shape of a cell, for the gap filling and area growth done after routing."""

    def __init__(self, grid, shapes):
        self.grid, self.rules = grid, grid.rules
        self.files = Buckets(grid.size)
        self.shapes = []
        for shape in grid.fixed:
            self.put(shape)
        for item in shapes:
            self.put(*item) if isinstance(item, tuple) else self.put(item)

    def put(self, shape, element=None):
        self.shapes.append(shape)
        self.files.add(shape.layer, shape.box, (shape, element))

    def blockers(self, shape):
        """Nets whose metal comes nearer the shape than the spacing allows, with None for Activ, fixed metal of another
        net or a cell side; empty where the shape is clear."""
        box, layer = shape.box, shape.layer
        found = set()
        margin = self.rules.side.get(layer, 0)
        if box[0] < margin or box[2] > self.grid.width - margin:
            found.add(None)
        for other in ("Activ", layer):
            space = self.rules.between(layer, other)
            if space is None:
                continue
            for near, element in self.files.near(other, box, space):
                if (near.net != shape.net or other == "Activ") and distance(box, near.box) < space:
                    found.add(near.net if element is not None else None)
        return found

    def clear(self, shape):
        """Whether the shape keeps its spacings to other nets, to Activ and to the cell's sides."""
        return not self.blockers(shape)

    def fill(self, net, layer):
        """Close every gap and notch of the net narrower than the layer's spacing. Returns (box, blockers) of each
        filler that would come near another net."""
        space = self.rules.between(layer, layer)
        # a gap of exactly the spacing is legal and stays open
        half = (space - 1) // 2
        region = db.Region([db.Box(*shape.box) for shape in self.shapes if shape.net == net and shape.layer == layer]).merged()
        added = region.sized(half).sized(-half) - region
        failures = []
        for polygon in added.each():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = part.bbox()
                filler = Shape(layer, net, (box.left, box.bottom, box.right, box.top))
                found = self.blockers(filler)
                if found:
                    failures.append((filler.box, found))
                else:
                    self.put(filler, "filler")
        if failures:
            return failures
        # corners nearer than the spacing, which sizing leaves open, and corners that overlap in a neck narrower than
        # the layer's width are a contest of the net with itself
        region = db.Region([db.Box(*shape.box) for shape in self.shapes if shape.net == net and shape.layer == layer]).merged()
        for pair in list(region.space_check(space).each()) + list(region.width_check(self.rules.width[layer]).each()):
            box = pair.bbox()
            failures.append(((box.left, box.bottom, box.right, box.top), set()))
        return failures

    def grow(self, net, layer, least):
        """Lengthen each piece of the net smaller than the layer's least area along its long side. Returns (box,
        blockers) of each piece that can grow neither way."""
        region = db.Region([db.Box(*shape.box) for shape in self.shapes if shape.net == net and shape.layer == layer]).merged()
        failures = []
        for polygon in region.each():
            area = polygon.area()
            if area >= least:
                continue
            box = polygon.bbox()
            grid = self.grid.dims.grid
            wide = box.width() >= box.height()
            extra = -(-(least - area) // (box.height() if wide else box.width()))
            extra = -(-extra // grid) * grid
            # the filler takes in the whole bounding box, so a stepped piece leaves no notch
            if wide:
                options = [(box.left, box.bottom, box.right + extra, box.top), (box.left - extra, box.bottom, box.right, box.top)]
            else:
                options = [(box.left, box.bottom, box.right, box.top + extra), (box.left, box.bottom - extra, box.right, box.top)]
            found = set()
            for option in options:
                filler = Shape(layer, net, option)
                blockers = self.blockers(filler)
                if not blockers:
                    self.put(filler, "filler")
                    break
                found |= blockers
            else:
                failures.append(((box.left, box.bottom, box.right, box.top), found))
        return failures


def finish(grid, used):
    """Routed shapes with the gaps of each net filled and small pieces grown, and (net, box, blocking nets) of each
    filler that could not be placed."""
    sheet = Sheet(grid, drawn(grid, used))
    areas = {"Metal1": grid.dims("M1.d"), "Metal2": grid.dims("M2.d"), "GatPoly": grid.dims("Gat.e")}
    failures = []
    for net in sorted(used):
        for layer in ("GatPoly", "Metal1", "Metal2"):
            for box, blockers in sheet.fill(net, layer) + sheet.grow(net, layer, areas[layer]):
                failures.append((net, box, sorted(blocker for blocker in blockers if blocker is not None)))
    return sheet, failures + cut_failures(grid, used)


def cut_failures(grid, used):
    """(net, box, []) of two contacts or two vias of one net closer than their spacing, which no contest shows."""
    failures = []
    for layer in ("Cont", "Via1"):
        space = grid.rules.between(layer, layer)
        for net, elements in sorted(used.items()):
            cuts = sorted({box for index in elements for name, box in grid.elements[index].shapes if name == layer})
            for number, first in enumerate(cuts):
                for second in cuts[number + 1:]:
                    if first != second and distance(first, second) < space:
                        failures.append((net, (min(first[0], second[0]), min(first[1], second[1]),
                                               max(first[2], second[2]), max(first[3], second[3])), []))
    return failures
