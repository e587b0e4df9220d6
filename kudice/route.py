import heapq
import math
from collections import deque
from dataclasses import dataclass


OTHER = {1: 2, 2: 1}


class RoutingError(ValueError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    box: tuple
    blockage: bool = False


@dataclass
class Net:
    name: str
    terminals: list
    bar: int = 0
    columns: list = None


def touching(a, b):
    across = min(a[2], b[2]) - max(a[0], b[0])
    along = min(a[3], b[3]) - max(a[1], b[1])
    return (across > 0 and along >= 0) or (along > 0 and across >= 0)


def gap_between(a, b):
    """The rectangle between two boxes that face each other across one axis, or None."""
    if min(a[3], b[3]) > max(a[1], b[1]) and (a[2] < b[0] or b[2] < a[0]):
        return (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3]))
    if min(a[2], b[2]) > max(a[0], b[0]) and (a[3] < b[1] or b[3] < a[1]):
        return (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1]))
    return None


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def distance(a, b):
    return math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3]))


class Board:
    """Fixed and routed shapes of Metal1, Via1 and Metal2, with the spacings the router keeps."""

    def __init__(self, dims, width, height, tracks, columns, metal2_columns, metal2_across=False):
        self.dims = dims
        self.width = width
        self.height = height
        self.bars = {}
        self.ys = tracks
        self.xs = columns
        self.metal2 = set(metal2_columns)
        self.across = metal2_across
        self.space = {"Metal1": dims("M1.b"), "Metal2": dims("M2.b"), "Via1": dims("V1.b")}
        self.margin = {"Metal1": dims("metal1_side", "M1.b / 2"), "Metal2": dims("metal2_side", "M2.b / 2"),
                       "Via1": dims("via1_side", "V1.b / 2")}
        self.half = {"Metal1": dims("metal1_half", "M1.a / 2"), "Metal2": dims("metal2_half", "M2.a / 2")}
        via = dims("via_half", "V1.a / 2")
        self.via = {"Via1": (via, via), "Metal1": (via + dims("V1.c1"), via + dims("V1.c")),
                    "Metal2": (via + dims("M2.c"), via + dims("M2.c1"))}
        self.via_cost = dims("via_cost", "metal2_tracks.pitch")
        self.rip_cost = dims("search.rip_cost")
        self.ripped = {}
        self.soft = False
        self.shapes = {"Metal1": [], "Metal2": [], "Via1": []}
        self.fixed = {layer: 0 for layer in self.shapes}
        self.pinned = set()
        self.bucket = dims("search_bucket", "2*metal2_tracks.pitch")
        self.index = {layer: {} for layer in self.shapes}

    def conflicts(self, shape):
        """The routed nets that the shape comes too close to, or None where it meets fixed metal or a cell side.

        Metal of the same net may come close; the gaps it leaves are filled once the net is routed."""
        left, bottom, right, top = shape.box
        margin = self.margin[shape.layer]
        if left < margin or right > self.width - margin:
            return None
        space, found, seen = self.space[shape.layer], set(), set()
        buckets = self.index[shape.layer]
        for key in self.keys(shape.box, space):
            for other in buckets.get(key, ()):
                if id(other) in seen or other is shape:
                    continue
                seen.add(id(other))
                if other.net == shape.net and shape.layer != "Via1" and not other.blockage:
                    continue
                if other.box[0] >= right + space or other.box[2] <= left - space or other.box[1] >= top + space or other.box[3] <= bottom - space:
                    continue
                if distance(shape.box, other.box) < space:
                    if id(other) in self.pinned or other.net == shape.net:
                        return None
                    found.add(other.net)
        return found

    def keys(self, box, reach):
        return range((box[0] - reach) // self.bucket, (box[2] + reach) // self.bucket + 1)

    def reindex(self):
        self.index = {layer: {} for layer in self.shapes}
        for shapes in self.shapes.values():
            for shape in shapes:
                self.enter(shape)

    def enter(self, shape):
        buckets = self.index[shape.layer]
        for key in self.keys(shape.box, 0):
            buckets.setdefault(key, []).append(shape)

    def clear(self, shape):
        """Whether the shape keeps its layer's spacing to all other metal and to the cell's sides."""
        return self.conflicts(shape) == set()

    def remove(self, net):
        """Take every routed shape of the net off the board."""
        for layer, shapes in self.shapes.items():
            shapes[self.fixed[layer]:] = [shape for shape in shapes[self.fixed[layer]:] if shape.net != net]
        self.bars.pop(net, None)
        self.reindex()

    def fill(self, net):
        """Fill each gap narrower than the spacing between two pieces of the net; False if a filler would touch another net."""
        for layer in ("Metal1", "Metal2"):
            space = self.space[layer]
            changed = True
            while changed:
                changed = False
                mine = [shape for shape in self.shapes[layer] if shape.net == net]
                for index, first in enumerate(mine):
                    for second in mine[index + 1:]:
                        if touching(first.box, second.box) or distance(first.box, second.box) >= space:
                            continue
                        gap = gap_between(first.box, second.box)
                        if gap is None:
                            a, b = sorted((first.box, second.box))
                            gap = (a[2], min(a[1], b[1]), b[0], max(a[3], b[3]))
                        if any(covers(third.box, gap) for third in mine):
                            continue
                        filler = Shape(layer, net, gap)
                        near = self.conflicts(filler)
                        if near is None or (near and not self.soft):
                            return False
                        self.add(filler)
                        changed = True
                        break
                    if changed:
                        break
        return True

    def add(self, shape):
        self.shapes[shape.layer].append(shape)
        self.enter(shape)

    def freeze(self):
        self.fixed = {layer: len(shapes) for layer, shapes in self.shapes.items()}
        self.pinned = {id(shape) for shapes in self.shapes.values() for shape in shapes}

    def reset(self):
        for layer, shapes in self.shapes.items():
            del shapes[self.fixed[layer]:]
        self.reindex()
        self.bars = {}

    def wire(self, layer, net, start, end):
        half = self.half[layer]
        (x0, y0), (x1, y1) = start, end
        return Shape(layer, net, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def via_shapes(self, net, x, y):
        return [Shape(layer, net, (x - across, y - along, x + across, y + along)) for layer, (across, along) in self.via.items()]

    def point(self, node):
        layer, column, track = node
        return self.xs[column], self.ys[track]

    def moves(self, node, net):
        """(next node, cost, shapes) for each legal step out of node."""
        layer, column, track = node
        x, y = self.point(node)
        steps = []
        name = "Metal1" if layer == 1 else "Metal2"
        if layer == 1:
            for other in (column - 1, column + 1):
                if 0 <= other < len(self.xs):
                    steps.append(((1, other, track), [self.wire(name, net, (x, y), (self.xs[other], y))]))
        elif self.across:
            row = sorted(index for index, value in enumerate(self.xs) if value in self.metal2)
            position = row.index(column)
            for other in (position - 1, position + 1):
                if 0 <= other < len(row):
                    steps.append(((2, row[other], track), [self.wire(name, net, (x, y), (self.xs[row[other]], y))]))
        for other in (track - 1, track + 1):
            if 0 <= other < len(self.ys) and (layer == 1 or x in self.metal2):
                steps.append(((layer, column, other), [self.wire(name, net, (x, y), (x, self.ys[other]))]))
        if x in self.metal2:
            steps.append(((OTHER[layer], column, track), self.via_shapes(net, x, y)))
        found = []
        for target, shapes in steps:
            hits = set()
            for shape in shapes:
                near = self.conflicts(shape)
                if near is None:
                    break
                hits |= near
            else:
                if hits and not self.soft:
                    continue
                tx, ty = self.point(target)
                cost = abs(tx - x) + abs(ty - y) + (self.via_cost if target[0] != layer else 0)
                cost += sum(self.rip_cost * (1 + self.ripped.get(other, 0)) for other in hits)
                found.append((target, cost, shapes))
        return found

    def search(self, net, sources, targets):
        """Cheapest path from any source node to any target node, as (nodes, shapes), or None."""
        goal = [self.point(node) for node in targets]

        def estimate(node):
            x, y = self.point(node)
            return min(abs(x - gx) + abs(y - gy) for gx, gy in goal)

        queue, best, came, count = [], {}, {}, 0
        for node in sorted(sources):
            best[node] = 0
            heapq.heappush(queue, (estimate(node), count, node))
            count += 1
        while queue:
            _, _, node = heapq.heappop(queue)
            if node in targets:
                path, shapes = [node], []
                while node in came:
                    node, step = came[node]
                    path.append(node)
                    shapes.extend(step)
                return path[::-1], shapes
            for target, cost, shapes in self.moves(node, net):
                total = best[node] + cost
                if total < best.get(target, math.inf):
                    best[target] = total
                    came[target] = (node, shapes)
                    count += 1
                    heapq.heappush(queue, (total + estimate(target), count, target))
        return None

    def bar_sites(self, net):
        """{node: the pin bar through it} for every free place of a pin bar of the net."""
        half, sites = self.half["Metal1"], {}
        reach = self.half["Metal2"] + self.space["Metal2"]
        columns = net.columns if net.columns is not None else sorted(self.metal2)
        for x in columns:
            users = {other.net for index, other in enumerate(self.shapes["Metal2"]) if other.box[0] < x + reach and x - reach < other.box[2]
                     and (index < self.fixed["Metal2"] or other.net == net.name or not self.soft)}
            if users:
                continue
            column = self.xs.index(x)
            for first in range(len(self.ys) - net.bar + 1):
                last = first + net.bar - 1
                shape = Shape("Metal1", net.name, (x - half, self.ys[first] - half, x + half, self.ys[last] + half))
                near = self.conflicts(shape)
                if near == set() or (self.soft and near is not None):
                    for track in range(first, last + 1):
                        sites.setdefault((1, column, track), shape)
        return sites

    def connect(self, net):
        """Route one net, terminal after terminal, then its pin bar, onto the board; the name of the failed net, or None."""
        groups = [set(group) for group in net.terminals if group]
        tree = set(groups[0])
        for group in groups[1:]:
            if tree & group:
                tree |= group
                continue
            found = self.search(net.name, tree, group)
            if found is None:
                return net.name
            nodes, shapes = found
            for shape in shapes:
                self.add(shape)
            tree |= set(nodes) | group
        if net.bar:
            sites = self.bar_sites(net)
            if not sites:
                return net.name
            found = self.search(net.name, tree, set(sites))
            if found is None:
                return net.name
            nodes, shapes = found
            for shape in shapes:
                self.add(shape)
            bar = sites[nodes[-1]]
            self.add(bar)
            self.bars[net.name] = bar
            x = (bar.box[0] + bar.box[2]) // 2
            self.add(Shape("Metal2", net.name, (x - self.half["Metal2"], 0, x + self.half["Metal2"], self.height), True))
        if not self.fill(net.name):
            return net.name
        return None


def route(board, nets, limit):
    """Route every net in a fixed order. A net that finds no free path takes the cheapest path through routed
    nets instead, those nets are ripped up and routed again later, and each rip-up makes the ripped net dearer."""
    by_name = {net.name: net for net in nets}
    queue = deque(net.name for net in nets)
    board.reset()
    board.ripped = {}
    rips = 0
    while queue:
        name = queue.popleft()
        if board.connect(by_name[name]) is None:
            continue
        board.remove(name)
        if rips >= limit:
            raise RoutingError(name, f"net {name} cannot be routed ({limit} rip-ups tried)")
        board.soft = True
        failed = board.connect(by_name[name])
        board.soft = False
        # only what this attempt laid down; the net's fixed stubs and pads were legal before routing began
        mine = [shape for shapes in board.shapes.values() for shape in shapes if shape.net == name and id(shape) not in board.pinned]
        hit = sorted({net for shape in mine if (near := board.conflicts(shape)) for net in near} - {name})
        if failed or any(board.conflicts(shape) is None for shape in mine):
            board.remove(name)
            raise RoutingError(name, f"net {name} cannot be routed")
        for other in hit:
            board.remove(other)
            board.ripped[other] = board.ripped.get(other, 0) + 1
            queue.append(other)
        rips += 1
    return [net.name for net in nets]
