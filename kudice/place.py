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
class GateContact:
    net: str
    x: int
    left: int
    right: int
    columns: list


@dataclass
class Plan:
    columns: list
    gates: list
    strips: list
    contacts: list
    width: int
    breaks: int
    short: list = field(default_factory=list)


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


def search_orders(columns, limit):
    """Orders of the columns, in the order a depth-first search meets them, that keep each group together.

    Each column may be turned in each row, so a finished order is a pair of Euler trails through the two
    diffusion graphs; a column that continues the diffusion of both rows is tried first."""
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
        choices.sort(key=lambda choice: (continuing(order, choice[1]), groups.index(choice[1].group)))
        for index, turned in choices:
            yield from extend(order + [turned], left[:index] + left[index + 1:])
            if tried >= limit:
                return

    yield from extend([], list(columns))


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

    def gate_positions(self, order):
        dims = self.dims
        end = dims("sd_end", "max(Cnt.c + Cnt.a + Cnt.f, Act.c)")
        contacted = dims("sd_contacted", "2*Cnt.f + Cnt.a")
        bare = dims("sd_bare", "max(Gat.b, Act.a)")
        broken = dims("sd_break", "2*max(Cnt.c + Cnt.a + Cnt.f, Act.c) + Act.b")
        keepout = {"n": dims("side_keepouts.n_activ"), "p": dims("side_keepouts.p_activ")}
        gate_keepout = {"n": dims("side_keepouts.n_gate"), "p": dims("side_keepouts.p_gate")}
        positions, last = [], {}
        for index, column in enumerate(order):
            least = max(gate_keepout[kind] for kind in column.fingers)
            for kind, finger in column.fingers.items():
                if kind not in last:
                    least = max(least, keepout[kind] + end)
                    continue
                before, at = last[kind]
                previous = order[before].fingers[kind]
                if before == index - 1 and joined(previous, finger):
                    region = contacted if self.contacted(finger.left) else bare
                else:
                    region = broken
                least = max(least, positions[before] + previous.length + region)
            if index:
                least = max(least, positions[-1] + order[index - 1].length + dims("Gat.b"))
            positions.append(least)
            for kind in column.fingers:
                last[kind] = (index, positions[-1])
        right = 0
        for kind, (index, at) in last.items():
            right = max(right, at + order[index].fingers[kind].length + end + keepout[kind])
            right = max(right, at + order[index].length + gate_keepout[kind])
        site = dims("site.width")
        width = max(site, math.ceil(right / site) * site)
        return positions, width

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
                if current and joined(previous, finger):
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

    def quiet(self, strips, left, right):
        """Whether no diffusion between x = left and right carries a net other than a supply."""
        for strip in strips:
            x = strip.left
            for region, net in zip(strip.regions, strip.nets):
                if x < right and x + region > left and net not in self.supplies:
                    return False
                x += region + strip.length
        return True

    def gate_contacts(self, order, positions, strips, width):
        dims = self.dims
        pad = dims("poly_pad_half", "(Cnt.a + 2*Cnt.d) / 2")
        shift = dims("contact_from_gate", "Cnt.f + Cnt.a / 2")
        space, side = dims("Gat.b"), dims("poly_side", "Gat.b / 2")
        runs, start = [], 0
        for index in range(1, len(order) + 1):
            if index == len(order) or order[index].gate != order[start].gate:
                runs.append((start, index - 1))
                start = index
        lines = [(positions[index], positions[index] + column.length, column.gate) for index, column in enumerate(order)]
        chosen = []
        for first, last in runs:
            net, left_edge = order[first].gate, positions[first]
            right_edge = positions[last] + order[last].length
            candidates = []
            for index in range(first, last):
                middle = (positions[index] + order[index].length + positions[index + 1]) // 2 // dims.grid * dims.grid
                if self.quiet(strips, middle - pad, middle + pad):
                    candidates.append(middle)
            for x in (left_edge - shift, right_edge + shift):
                if self.quiet(strips, x - pad, x + pad):
                    candidates.append(x)
            candidates += sorted((positions[index] + order[index].length // 2 for index in range(first, last + 1)),
                                 key=lambda x: not self.quiet(strips, x - pad - shift, x + pad + shift))
            for x in candidates:
                strap = (min(left_edge, x - pad), max(right_edge, x + pad))
                clash = any(other != net and strap[0] - space < right and left < strap[1] + space for left, right, other in lines)
                clash = clash or any(contact.net != net and strap[0] - space < contact.right and contact.left < strap[1] + space
                                     for contact in chosen)
                if not clash and strap[0] >= side and strap[1] <= width - side:
                    chosen.append(GateContact(net, x, strap[0], strap[1], list(range(first, last + 1))))
                    break
            else:
                raise PlacementError(f"{self.spec.path}: no room for a contact to gate net {net} at columns {first} to {last}")
        return chosen

    def lay_out(self, order, extra_sites=0):
        positions, width = self.gate_positions(order)
        width += extra_sites * self.dims("site.width")
        strips = self.strips(order, positions)
        contacts = self.gate_contacts(order, positions, strips, width)
        breaks = row_breaks(order, "n") + row_breaks(order, "p")
        return Plan(order, positions, strips, contacts, width, breaks)

    def pair_distance(self, plan, pair):
        """Least distance, edge to edge, between the drain diffusions of the two nets of a pair."""
        boxes = {net: [] for net in pair}
        for strip in plan.strips:
            x = strip.left
            for region, net in zip(strip.regions, strip.nets):
                if net in boxes:
                    boxes[net].append((x, strip.bottom, x + region, strip.bottom + strip.width))
                x += region + strip.length
        distances = [math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3]))
                     for a in boxes[pair[0]] for b in boxes[pair[1]]]
        return min(distances) if distances else math.inf

    def place(self, extra_sites=0):
        """The best plan found, widened by extra_sites; the search over orders runs once per placer."""
        if self.order is not None:
            return self.lay_out(self.order, extra_sites)
        columns = columns_of(self.circuit, self.spec, self.dims)
        if not columns:
            return Plan([], [], [], [], self.dims("site.width") * (1 + extra_sites), 0)
        limit = self.dims.template.value("search.orders")
        spacing = self.dims("pair_spacing")
        best, best_key, failures = None, None, []
        for order in search_orders(columns, limit):
            # an order with more breaks than the best one so far cannot win unless pairs are to be kept apart
            breaks = row_breaks(order, "n") + row_breaks(order, "p")
            if best_key is not None and not self.spec.pairs and breaks > best_key[1]:
                continue
            try:
                plan = self.lay_out(order)
            except PlacementError as error:
                failures.append(str(error))
                continue
            plan.short = [pair for pair in self.spec.pairs if self.pair_distance(plan, pair) < spacing]
            key = (len(plan.short), plan.breaks, plan.width)
            if best_key is None or key < best_key:
                best, best_key = plan, key
            if key[0] == 0 and key[1] == 0:
                break
        if best is None:
            raise PlacementError(failures[0] if failures else f"{self.spec.path}: no placement found")
        if best.short:
            pair = best.short[0]
            raise PlacementError(f"{self.spec.path}: sensitive pair {pair[0]} {pair[1]} is closer than "
                                 f"{spacing / 1000:g} um in every order tried ({limit} at most)")
        self.order = best.columns
        return self.lay_out(self.order, extra_sites)
