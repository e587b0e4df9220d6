import math
from dataclasses import dataclass, field


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    left: str
    right: str
    width: int
    length: int

    def flipped(self):
        return Finger(self.device, self.index, self.kind, self.gate, self.right, self.left, self.width, self.length)


@dataclass
class Column:
    gate: str
    group: int
    fingers: dict

    @property
    def length(self):
        return max(finger.length for finger in self.fingers.values())


@dataclass
class Strip:
    kind: str
    columns: list
    regions: list
    nets: list
    contacts: list
    left: int
    width: int
    bottom: int
    length: int
    right_net: str = ""


@dataclass
class Plan:
    columns: list
    gates: list
    strips: list
    width: int
    breaks: int
    bars: list = field(default_factory=list)
    short: list = field(default_factory=list)
    demand: list = field(default_factory=list)
    capacity: list = field(default_factory=list)

    @property
    def over(self):
        return any(need > room for need, room in zip(self.demand, self.capacity))


def fingers_of(circuit, dims):
    found = []
    rows = {kind: (dims(f"device_rows.{name}.0"), dims(f"device_rows.{name}.1")) for kind, name in (("n", "nmos"), ("p", "pmos"))}
    for device in sorted(circuit.devices, key=lambda device: device.name):
        count = device.fingers * device.copies
        if device.width_nm % device.fingers or (device.width_nm // device.fingers) % dims.grid:
            raise PlacementError(f"{circuit.path}:{device.line}: device {device.name}: w/ng is off the {dims.grid} nm grid")
        width = device.width_nm // device.fingers
        if width < dims("Act.a") or device.length_nm < dims("Gat.a") or device.length_nm % dims.grid:
            raise PlacementError(f"{circuit.path}:{device.line}: device {device.name} is smaller than Act.a or Gat.a, or off grid")
        row = rows[device.kind]
        if width > row[1] - row[0]:
            raise PlacementError(f"{circuit.path}:{device.line}: device {device.name}: a finger {width} nm wide does not fit "
                                 f"the {device.kind}MOS row ({row[1] - row[0]} nm); give it more fingers (ng)")
        for index in range(count):
            finger = Finger(device.name, index, device.kind, device.gate, device.source, device.drain, width, device.length_nm)
            found.append(finger.flipped() if index % 2 else finger)
    return found


def columns_of(circuit, spec, dims):
    """Columns of one NMOS and one PMOS finger on the same gate net, within each device group."""
    fingers = fingers_of(circuit, dims)
    grouped = {name: index for index, group in enumerate(spec.groups) for name in group}
    rest = len(spec.groups)
    columns = []
    for group in range(rest + 1):
        mine = [finger for finger in fingers if grouped.get(finger.device, rest) == group]
        for gate in sorted({finger.gate for finger in mine}):
            nmos = [finger for finger in mine if finger.gate == gate and finger.kind == "n"]
            pmos = [finger for finger in mine if finger.gate == gate and finger.kind == "p"]
            for index in range(max(len(nmos), len(pmos))):
                pair = {}
                if index < len(nmos):
                    pair["n"] = nmos[index]
                if index < len(pmos):
                    pair["p"] = pmos[index]
                columns.append(Column(gate, group, pair))
    return columns


def joined(previous, finger):
    return previous is not None and finger is not None and previous.right == finger.left and previous.width == finger.width


def row_breaks(order, kind):
    row = [column.fingers.get(kind) for column in order]
    strips = sum(1 for index, finger in enumerate(row) if finger and not joined(row[index - 1] if index else None, finger))
    return max(0, strips - 1)


def orientations(column):
    options = [{}]
    for kind, finger in sorted(column.fingers.items()):
        options = [dict(option, **{kind: choice}) for option in options for choice in (finger, finger.flipped())]
        if finger.left == finger.right:
            options = options[::2]
    return [Column(column.gate, column.group, option) for option in options]


def search_orders(columns, limit, start=()):
    """Orders of the columns, in the order a depth-first search meets them, that keep each group together.

    Each column may be turned in each row, so a finished order is a pair of Euler trails through the two
    diffusion graphs. Groups come in the order listed, and within a group a column that continues the diffusion
    of both rows is tried first."""
    groups = sorted({column.group for column in columns})
    tried = 0

    def continuing(order, column):
        last = order[-1] if order else None
        return -sum(joined(last.fingers.get(kind) if last else None, column.fingers.get(kind)) for kind in "np")

    def extend(order, left):
        nonlocal tried
        if tried >= limit:
            return
        if not left:
            tried += 1
            yield list(order)
            return
        open_group = order[-1].group if order and any(column.group == order[-1].group for column in left) else None
        candidates = [index for index, column in enumerate(left) if open_group is None or column.group == open_group]
        choices = [(index, turned) for index in candidates for turned in orientations(left[index])]
        # groups in the order the cell description lists them, then the column that continues both rows
        choices.sort(key=lambda choice: (groups.index(choice[1].group), continuing(order, choice[1])))
        for index, turned in choices:
            yield from extend(order + [turned], left[:index] + left[index + 1:])
            if tried >= limit:
                return

    yield from extend(list(start), list(columns))


def tracks(dims, metal2=False):
    """The y of every Metal1 track that the rails leave free; with metal2, also of the tracks beside the rails, which
    the rails close to Metal1 alone."""
    pitch, offset, height = dims("metal1_tracks.pitch"), dims("metal1_tracks.offset"), dims("cell_height")
    blocked = set() if metal2 else set(dims.template.value("metal1_tracks.blocked"))
    return [index * pitch + offset for index in range(1, height // pitch) if index not in blocked]


class Placer:
    def __init__(self, circuit, spec, dims):
        self.circuit, self.spec, self.dims = circuit, spec, dims
        self.ports = set(circuit.ports)
        self.gate_nets = {device.gate for device in circuit.devices}
        self.supplies = set(spec.supplies.values())
        self.order = None
        terminals = {}
        for device in circuit.devices:
            for net in (device.source, device.drain):
                terminals[net] = terminals.get(net, 0) + device.fingers * device.copies
        self.terminals = terminals

    def contacted(self, net):
        return net in self.ports or net in self.gate_nets or self.terminals.get(net, 0) > 2

    def needs_contact(self, order):
        """Columns that must hold their gate net's contact: those alone in their run, and one end of a run of two.
        A tap bar ends a run, so the gates on either side of it each take their own contact."""
        runs, start = [], 0
        for index in range(1, len(order) + 1):
            if index == len(order) or order[index].gate != order[start].gate or self.walled(order, index):
                runs.append((start, index - 1))
                start = index
        need = [False] * len(order)
        for first, last in runs:
            if first == last:
                need[first] = True
        for first, last in runs:
            if last == first + 1:
                need[last if first and need[first - 1] else first] = True
        return need

    def walled(self, order, index):
        return self.spec.kind == "flipflop" and index > 0 and order[index].group != order[index - 1].group

    def gate_positions(self, order, spread=None):
        """Left edge of every gate, the cell width and the left edge of every tap bar; spread adds room before the
        gates it names."""
        dims = self.dims
        end = dims("sd_end", "max(Cnt.c + Cnt.a + Cnt.f, Act.c)")
        contacted = dims("sd_contacted", "2*Cnt.f + Cnt.a")
        bare = dims("sd_bare", "max(Gat.b, Act.a)")
        broken = dims("sd_break", "2*max(Cnt.c + Cnt.a + Cnt.f, Act.c) + Act.b")
        keepout = {"n": dims("side_keepouts.n_activ"), "p": dims("side_keepouts.p_activ")}
        gate_keepout = {"n": dims("side_keepouts.n_gate"), "p": dims("side_keepouts.p_gate")}
        # two gates whose contact pads would each face the other's line (R12)
        apart = dims("contact_pitch_half", "(Cnt.a + 2*Cnt.d) / 2 + Gat.b")
        ringed = self.spec.kind == "flipflop"
        bar, inset = dims("guard_rings.width"), dims("ring_inset", "pSD.b / 2 + pSD.c1")
        wall = dims("ring_wall", "guard_rings.width + 2*pSD.d")
        need = self.needs_contact(order)

        def reach(last):
            edge = 0
            for kind, (index, at) in last.items():
                edge = max(edge, at + order[index].fingers[kind].length + end + keepout[kind], at + order[index].length + gate_keepout[kind])
            return edge

        floor = inset + bar + dims("pSD.d") if ringed else 0
        bars = [inset] if ringed else []
        positions, last = [], {}
        for index, column in enumerate(order):
            if self.walled(order, index):
                edge = reach(last)
                bars.append(edge + dims("pSD.d"))
                floor, last = edge + wall, {}
            least = floor + max(gate_keepout[kind] for kind in column.fingers)
            for kind, finger in column.fingers.items():
                if kind not in last:
                    least = max(least, floor + keepout[kind] + end)
                    continue
                before, at = last[kind]
                previous = order[before].fingers[kind]
                if before == index - 1 and joined(previous, finger):
                    region = contacted if self.contacted(finger.left) else bare
                else:
                    region = broken
                least = max(least, positions[before] + previous.length + region)
            if index and not self.walled(order, index):
                previous = order[index - 1]
                least = max(least, positions[-1] + previous.length + dims("Gat.b"))
                if need[index] and need[index - 1] and set(previous.fingers) & set(column.fingers):
                    centre = positions[-1] + previous.length // 2 + apart + max(previous.length, column.length) // 2
                    least = max(least, centre - column.length // 2)
            positions.append(least + (spread or {}).get(index, 0))
            for kind in column.fingers:
                last[kind] = (index, positions[-1])
        right = reach(last) + (bar + inset + dims("pSD.d") if ringed else 0)
        site = dims("site.width")
        width = max(site, math.ceil(right / site) * site)
        if ringed:
            bars.append(width - inset - bar)
        return positions, width, bars

    def strips(self, order, positions):
        dims = self.dims
        end = dims("sd_end")
        rows = {"n": dims("device_rows.nmos.0"), "p": dims("device_rows.pmos.1")}
        strips = []
        for kind in "np":
            current = None
            for index, column in enumerate(order):
                finger = column.fingers.get(kind)
                if finger is None:
                    current = None
                    continue
                previous = order[index - 1].fingers.get(kind) if index and current else None
                if current and joined(previous, finger) and not self.walled(order, index):
                    gap = positions[index] - positions[index - 1] - previous.length
                    current.regions.append(gap)
                    current.nets.append(finger.left)
                    current.contacts.append(self.contacted(finger.left))
                    current.columns.append(index)
                else:
                    bottom = rows["n"] if kind == "n" else rows["p"] - finger.width
                    current = Strip(kind, [index], [end], [finger.left], [True], positions[index] - end, finger.width, bottom, finger.length)
                    strips.append(current)
                current.right_net = finger.right
            for strip in strips:
                if strip.kind == kind and len(strip.nets) == len(strip.columns):
                    strip.regions.append(end)
                    strip.nets.append(strip.right_net)
                    strip.contacts.append(True)
        return strips

    def lay_out(self, order, extra_sites=0):
        """The plan of one order. In a flip-flop, the group after a tap bar moves over as far as a sensitive pair
        across the bar needs. Extra sites go into the busiest cuts, one each, where they give the router columns and
        contact room among the nets that need it."""
        spread = {}
        plan = self.plan_of(order, spread)
        for _ in self.spec.pairs if self.spec.kind == "flipflop" else ():
            room = self.pair_room(plan)
            if not room:
                break
            for index, length in room.items():
                spread[index] = spread.get(index, 0) + length
            plan = self.plan_of(order, spread)
        if extra_sites and len(order) > 1:
            busiest = sorted(range(len(plan.demand)), key=lambda cut: (-plan.demand[cut], cut))
            for step in range(extra_sites):
                cut = busiest[step % len(busiest)]
                spread[cut + 1] = spread.get(cut + 1, 0) + self.dims("site.width")
            plan = self.plan_of(order, spread)
        elif extra_sites:
            plan.width += extra_sites * self.dims("site.width")
            if plan.bars:
                plan.bars[-1] += extra_sites * self.dims("site.width")
        return plan

    def plan_of(self, order, spread):
        positions, width, bars = self.gate_positions(order, spread)
        strips = self.strips(order, positions)
        plan = Plan(order, positions, strips, width, row_breaks(order, "n") + row_breaks(order, "p"), bars)
        plan.demand, plan.capacity = self.demand(plan)
        return plan

    def pair_room(self, plan):
        """{first gate after a tap bar: added room} that keeps each sensitive pair across a bar at the pair spacing."""
        spacing, grid = self.dims("pair_spacing"), self.dims.grid
        walls = [index for index in range(1, len(plan.columns)) if self.walled(plan.columns, index)]
        room = {}
        for pair in self.spec.pairs:
            distance, near, far = self.closest(plan, pair)
            if distance >= spacing:
                continue
            near, far = sorted((near, far))
            across = [index for index, bar in zip(walls, plan.bars[1:-1]) if near[2] <= bar and bar <= far[0]]
            if not across:
                continue
            rise = max(0, far[1] - near[3], near[1] - far[3])
            need = math.ceil(math.sqrt(spacing ** 2 - rise ** 2) / grid) * grid
            room[across[0]] = max(room.get(across[0], 0), need - (far[0] - near[2]))
        return room

    def gate_tracks(self, strips):
        """Metal1 tracks in the gate band, where a contact pad keeps its spacings to the tallest strips."""
        dims = self.dims
        pad, cut = dims("poly_pad_half", "(Cnt.a + 2*Cnt.d) / 2"), dims("contact_half", "Cnt.a / 2")
        low = max([strip.bottom + strip.width for strip in strips if strip.kind == "n"], default=dims("device_rows.nmos.0"))
        high = min([strip.bottom for strip in strips if strip.kind == "p"], default=dims("device_rows.pmos.1"))
        return [y for y in tracks(dims) if y - max(pad + dims("Gat.d"), cut + dims("Cnt.e")) >= low
                and y + max(pad + dims("Gat.d"), cut + dims("Cnt.e")) <= high]

    def demand(self, plan):
        """Nets with terminals on both sides of each cut between neighbouring gates, and the tracks that cross it."""
        spans = {}

        def mark(net, x):
            if net not in self.supplies:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))

        for index, column in enumerate(plan.columns):
            mark(column.gate, plan.gates[index] + column.length // 2)
        for strip in plan.strips:
            x = strip.left
            for region, net in zip(strip.regions, strip.nets):
                mark(net, x + region // 2)
                x += region + strip.length
        site = self.dims("site.width")
        pins = {pin.name: pin.column * site + site // 2 for pin in self.spec.pins if pin.column is not None}
        for net, x in pins.items():
            mark(net, x)
        ringed = self.spec.kind == "flipflop"
        base = len(self.gate_tracks(plan.strips)) + (len(tracks(self.dims)) if ringed else 0)
        bar = self.dims.template.value("pin_tracks.min_tracks")
        cuts = [(plan.gates[index] + plan.columns[index].length + plan.gates[index + 1]) // 2 for index in range(len(plan.columns) - 1)]
        demand = [sum(1 for low, high in spans.values() if low < cut < high) for cut in cuts]
        # a pin bar takes its Metal1 tracks, and in a flip-flop the Metal2 kept clear above it, where it stands near a cut
        capacity = [base - sum(bar * (1 + ringed) for x in pins.values() if abs(x - cut) < site) for cut in cuts]
        return demand, capacity

    def pair_distance(self, plan, pair):
        """Least distance, edge to edge, between the diffusions on the two nets of a pair: every diffusion of either,
        or for a neighbouring ring pair the p+ of the first to the n+ of the second."""
        return self.closest(plan, pair)[0]

    def closest(self, plan, pair):
        """(distance, box, box) of the closest diffusions of a pair, or (inf, None, None) where a net has none."""
        first, second = pair[0], pair[1]
        rows = ("p", "n") if getattr(pair, "kind", "same") == "neighbour" else ("np", "np")
        boxes = {first: [], second: []}
        for strip in plan.strips:
            x = strip.left
            for region, net in zip(strip.regions, strip.nets):
                for name, row in ((first, rows[0]), (second, rows[1])):
                    if net == name and strip.kind in row:
                        boxes[name].append((x, strip.bottom, x + region, strip.bottom + strip.width))
                x += region + strip.length
        found = [(math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])), a, b)
                 for a in boxes[first] for b in boxes[second]]
        return min(found) if found else (math.inf, None, None)

    def walled_orders(self, columns, limit, keep):
        """Orders of a flip-flop, whose groups share no diffusion across the tap bars between them: each group's
        own order is searched apart, and the best of each (fewest breaks, then fewest series middles split) are joined in the
        order the groups are listed. The first order joins every group's best; each next one takes one group's
        next best in turn."""
        best = []
        for group in sorted({column.group for column in columns}):
            mine = [column for column in columns if column.group == group]
            found = {}
            # each first column and turn gets its share of the search, so that no one start takes all of it
            starts = [(index, turned) for index, column in enumerate(mine) for turned in orientations(column)]
            share = max(1, limit // len(starts))
            for order in (order for index, turned in starts
                          for order in search_orders(mine[:index] + mine[index + 1:], share, [turned])):
                key = tuple((column.gate, tuple(sorted((kind, finger.device, finger.index, finger.left) for kind, finger in column.fingers.items())))
                            for column in order)
                if key not in found:
                    found[key] = ((row_breaks(order, "n") + row_breaks(order, "p"), self.split_series(order), len(found)), order)
            best.append([order for _, order in sorted(found.values(), key=lambda item: item[0])[:keep]])
        yield [column for orders in best for column in orders[0]]
        for step in range(1, keep):
            for index, orders in enumerate(best):
                if step < len(orders):
                    yield [column for other, choices in enumerate(best) for column in (orders[step] if other == index else choices[0])]

    def split_series(self, order):
        """Nets that live in diffusion alone, such as the middle of a series stack, but fall into two regions, so that
        metal has to join them."""
        regions = {}
        for kind in "np":
            previous = None
            for column in order:
                finger = column.fingers.get(kind)
                if finger is None:
                    previous = None
                    continue
                for net in ((finger.right,) if joined(previous, finger) else (finger.left, finger.right)):
                    regions[net] = regions.get(net, 0) + 1
                previous = finger
        return sum(1 for net, count in regions.items()
                   if count > 1 and net not in self.gate_nets and net not in self.ports and net not in self.supplies)

    def rank(self, plan):
        return (len(plan.short), max(plan.demand, default=0), sum(plan.demand), plan.breaks, plan.width)

    def place(self, extra_sites=0):
        """The best few plans, widened by extra_sites; the search over orders runs once per placer.

        Orders are ranked by pairs kept too close, then by routing demand, then by diffusion breaks and width. An
        order whose demand at some cut exceeds the tracks there is dropped: widening adds no horizontal track."""
        if self.order is not None:
            return [self.lay_out(order, extra_sites) for order in self.order]
        columns = columns_of(self.circuit, self.spec, self.dims)
        if not columns:
            self.order = []
            return [Plan([], [], [], self.dims("site.width") * (1 + extra_sites), 0)]
        search = self.dims.template.value("search")
        limit, keep = search["orders"], search["routed_orders"]
        spacing = self.dims("pair_spacing")
        ranked, failures, crowded, short = [], [], None, None
        for seen, order in enumerate(self.walled_orders(columns, limit, keep) if self.spec.kind == "flipflop"
                                     else search_orders(columns, limit)):
            try:
                plan = self.lay_out(order)
            except PlacementError as error:
                failures.append(str(error))
                continue
            plan.short = [pair for pair in self.spec.pairs if self.pair_distance(plan, pair) < spacing]
            if plan.short:
                short = short or plan.short[0]
                continue
            if plan.over:
                crowded = crowded or plan
                continue
            ranked.append((self.rank(plan), seen, plan))
            ranked = sorted(ranked)[:keep]
        if not ranked:
            if short:
                raise PlacementError(f"{self.spec.path}: sensitive pair {short[0]} {short[1]} is closer than "
                                     f"{spacing / 1000:g} um in every order tried ({limit} at most)")
            if crowded:
                cut = next(index for index, (need, room) in enumerate(zip(crowded.demand, crowded.capacity)) if need > room)
                raise PlacementError(f"{self.spec.path}: {crowded.demand[cut]} nets cross the cut after gate {cut}, where "
                                     f"{crowded.capacity[cut]} tracks do, in every order tried ({limit} at most)")
            raise PlacementError(failures[0] if failures else f"{self.spec.path}: no placement found")
        self.order = [plan.columns for _, _, plan in ranked]
        return [self.lay_out(order, extra_sites) for order in self.order]
