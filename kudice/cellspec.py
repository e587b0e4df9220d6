from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import yaml

from .function import FunctionError, parse as parse_function, pins as pins_of
from .yamlfile import read_yaml

KINDS = {"combinational": "CORE", "clock": "CORE", "flipflop": "CORE", "tap": "CORE WELLTAP",
         "fill": "CORE SPACER", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "clock", "power", "ground")
KEYS = {"cell", "kind", "pins", "ff", "groups", "sensitive_pairs", "storage", "hold", "labels", "compare", "held"}
FF_KEYS = ("state", "clocked_on", "next_state")


# a neighbouring ring pair upsets its ring when the first net is raised and the second lowered
PAIR_MEASURES = {"same": "every diffusion", "neighbour": "p+ to n+", "branch": "every diffusion", "clock": "every diffusion"}


class CellSpecError(ValueError):
    pass


class Pair(NamedTuple):
    first: str
    second: str
    kind: str = "same"

    @property
    def measure(self):
        return PAIR_MEASURES[self.kind]


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    column: int | None
    line: int
    function: str = ""


@dataclass
class FlipFlop:
    """The stored state of an edge-triggered cell, as Liberty's ff group gives it: the state's name, the clock
    expression whose rising edge stores, and the function of the inputs that is stored."""
    state: str
    clocked_on: str
    next_state: str
    line: int

    @property
    def inverted(self):
        """The name of the state's complement, as the kit's ff (IQ, IQN) groups name it."""
        return f"{self.state}N"


@dataclass
class CellSpec:
    name: str
    path: Path
    kind: str
    pins: list
    groups: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    labels: bool = False
    compare: str = ""
    ff: FlipFlop | None = None
    storage: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)

    @property
    def lef_class(self):
        return KINDS[self.kind]

    @property
    def supplies(self):
        return {pin.use: pin.name for pin in self.pins if pin.use in ("power", "ground")}

    def pin(self, name):
        return next(pin for pin in self.pins if pin.name == name)


def read_cellspec(path, circuit):
    path = Path(path)
    root, data = read_yaml(path, CellSpecError, "the cell description")
    if not isinstance(data, dict):
        raise CellSpecError(f"{path}: the cell description is not a mapping")
    lines = {}

    def fail(key, message, line=None):
        raise CellSpecError(f"{path}:{line or lines.get(key, 1)}: {message}")

    def node_of(key):
        return next((value for name, value in root.value if name.value == key), None)

    # a repeated key would leave the loaded data and the node tree at odds, and the lines wrong
    for key, _ in root.value:
        name = name_of(key) or shown(key)
        if name in lines:
            fail(name, f"key {name} is given twice, first at line {lines[name]}", line_of(key))
        lines[name] = line_of(key)
    for key in sorted(set(lines) - KEYS):
        fail(key, f"unknown key {key}")
    if data.get("cell") != circuit.name:
        fail("cell", f"cell is {data.get('cell')!r}, the schematic is {circuit.name}")
    kind = data.get("kind")
    if kind not in KINDS:
        fail("kind", f"kind {kind!r} is not one of {', '.join(KINDS)}")

    pin_nodes = node_of("pins")
    if not isinstance(data.get("pins"), list) or not isinstance(pin_nodes, yaml.SequenceNode):
        fail("pins", "pins must be a list")
    pins = []
    for entry, node in zip(data["pins"], pin_nodes.value):
        line = node.start_mark.line + 1
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            fail("pins", "a pin needs a name", line)
        unknown = sorted(set(entry) - {"name", "direction", "use", "column", "function"})
        if unknown:
            fail("pins", f"pin {entry['name']}: unknown key {unknown[0]}", line)
        if entry["name"] not in circuit.ports:
            fail("pins", f"unknown pin {entry['name']}: {circuit.path.name} has ports {' '.join(circuit.ports)}", line)
        direction, use = entry.get("direction", "input"), entry.get("use", "signal")
        if direction not in DIRECTIONS or use not in USES:
            fail("pins", f"pin {entry['name']}: direction {direction!r} or use {use!r} is unknown", line)
        column = entry.get("column")
        if column is not None and (isinstance(column, bool) or not isinstance(column, int) or column < 0):
            fail("pins", f"pin {entry['name']}: column must be a Metal2 track number", line)
        function = entry.get("function", "")
        if not isinstance(function, str) or (function and direction != "output"):
            fail("pins", f"pin {entry['name']}: a function is a Liberty expression, given for outputs only", line)
        pins.append(Pin(entry["name"], direction, use, column, line, function))
    if [pin.name for pin in pins] != circuit.ports:
        fail("pins", f"the pins are {' '.join(pin.name for pin in pins)}; they must list the ports {' '.join(circuit.ports)} in order")
    for use in ("power", "ground"):
        if sum(pin.use == use for pin in pins) != 1:
            fail("pins", f"a cell has exactly one {use} pin")
    inputs = {pin.name for pin in pins if pin.direction == "input" and pin.use not in ("power", "ground")}
    ff = read_ff(data.get("ff"), lines.get("ff"), {pin.name for pin in pins} | set(circuit.nets), inputs,
                 lambda message: fail("ff", message))
    for pin in pins:
        if pin.function:
            try:
                used = pins_of(parse_function(pin.function))
            except FunctionError as error:
                fail("pins", f"pin {pin.name}: {error}", pin.line)
            unknown = sorted(used - inputs - ({ff.state, ff.inverted} if ff else set()))
            if unknown:
                fail("pins", f"pin {pin.name}: function {pin.function!r} names {unknown[0]}, which is no input"
                     + (" nor the state" if ff else ""), pin.line)

    devices = [device.name for device in circuit.devices]
    nets = set(circuit.nets)
    groups = data.get("groups", [])
    if not isinstance(groups, list):
        fail("groups", "groups must be a list of lists of device names")
    placed = {}
    for group, group_node in zip(groups, node_of("groups").value if groups else []):
        if not isinstance(group, list) or not group:
            fail("groups", "a group is a list of device names", line_of(group_node))
        for name, name_node in zip(group, group_node.value):
            line = line_of(name_node)
            if name not in devices:
                fail("groups", f"unknown device {name} in a group", line)
            if name in placed:
                fail("groups", f"device {name} is named twice in the groups, first at line {placed[name]}", line)
            placed[name] = line
    left_out = [name for name in devices if name not in placed]
    if groups and left_out:
        fail("groups", f"{'device' if len(left_out) == 1 else 'devices'} {' '.join(left_out)} of {circuit.path.name} "
             f"{'is' if len(left_out) == 1 else 'are'} in no group")

    entries = data.get("sensitive_pairs", [])
    if not isinstance(entries, list):
        fail("sensitive_pairs", "sensitive_pairs must be a list of net pairs")
    pairs, given = [], {}
    for entry, node in zip(entries, node_of("sensitive_pairs").value if entries else []):
        line = line_of(node)
        if isinstance(entry, dict):
            unknown = sorted(set(entry) - {"nets", "kind"})
            if unknown:
                fail("sensitive_pairs", f"unknown key {unknown[0]} in a sensitive pair", line)
            names, sort = entry.get("nets"), entry.get("kind", "same")
        else:
            names, sort = entry, "same"
        if not isinstance(names, list) or len(names) != 2 or not all(isinstance(net, str) for net in names):
            fail("sensitive_pairs", "a sensitive pair names two nets", line)
        if sort not in PAIR_MEASURES:
            fail("sensitive_pairs", f"pair kind {sort!r} is not one of {', '.join(PAIR_MEASURES)}", line)
        for net in names:
            if net not in nets:
                fail("sensitive_pairs", f"unknown net {net} in a sensitive pair", line)
        if names[0] == names[1]:
            fail("sensitive_pairs", f"sensitive pair {names[0]} {names[1]} names one net twice", line)
        # a neighbouring pair is measured one way only, so its reverse is a pair of its own
        measure = PAIR_MEASURES[sort]
        both = measure, tuple(names) if measure == "p+ to n+" else frozenset(names)
        if both in given:
            fail("sensitive_pairs", f"sensitive pair {names[0]} {names[1]} repeats the pair at line {given[both]}", line)
        given[both] = line
        pairs.append(Pair(names[0], names[1], sort))

    storage, storage_lines = read_storage(node_of("storage"), lines.get("storage"), nets, circuit.path.name,
                                          lambda message, line: fail("storage", message, line))
    hold = read_hold(node_of("hold"), lines.get("hold"), storage, storage_lines,
                     lambda message, line: fail("hold", message, line))
    compare = data.get("compare", "")
    if not isinstance(compare, str):
        fail("compare", "compare names the kit cell of the same function")
    held = read_held(node_of("held"), lines.get("held"), pins, ff, lambda message, line: fail("held", message, line))
    return CellSpec(circuit.name, path, kind, pins, [list(group) for group in groups], pairs,
                    bool(data.get("labels", kind == "flipflop")), compare, ff, storage, hold, held)


def line_of(node):
    return node.start_mark.line + 1


def name_of(node):
    """The text of a plain name in the node tree, or None for a number, list or anything else."""
    if isinstance(node, yaml.ScalarNode) and node.tag == "tag:yaml.org,2002:str":
        return node.value
    return None


def shown(node):
    return repr(node.value) if isinstance(node, yaml.ScalarNode) else "a list" if isinstance(node, yaml.SequenceNode) else "a mapping"


def read_storage(node, line, nets, schematic, fail):
    """({latch: its storage nets}, {latch: line}); each net belongs to one latch."""
    if node is None:
        return {}, {}
    if not isinstance(node, yaml.MappingNode):
        fail("storage maps each latch to the list of its storage nets", line)
    storage, lines, owners = {}, {}, {}
    for key, value in node.value:
        latch, where = name_of(key), line_of(key)
        if latch is None:
            fail(f"storage: latch {shown(key)} is not a name", where)
        if latch in storage:
            fail(f"latch {latch} is given twice in storage, first at line {lines[latch]}", where)
        if not isinstance(value, yaml.SequenceNode) or not value.value:
            fail(f"latch {latch}: its storage nets must be a list of nets", where)
        for item in value.value:
            net = name_of(item)
            if net not in nets:
                fail(f"storage net {shown(item) if net is None else net} of latch {latch} is not a net of {schematic}", line_of(item))
            if net in owners:
                fail(f"storage net {net} of latch {latch} is named already in latch {owners[net]}", line_of(item))
            owners[net] = latch
        storage[latch], lines[latch] = tuple(name_of(item) for item in value.value), where
    return storage, lines


def read_hold(node, line, storage, storage_lines, fail):
    """{latch: the CLK level, low or high, at which it holds}, for exactly the latches of storage."""
    if node is None:
        node = yaml.MappingNode("tag:yaml.org,2002:map", [])
    if not isinstance(node, yaml.MappingNode):
        fail("hold gives each latch the CLK level, low or high, at which it holds", line)
    hold = {}
    for key, value in node.value:
        latch, where = name_of(key), line_of(key)
        if latch not in storage:
            fail(f"hold names latch {shown(key) if latch is None else latch}, which storage does not list", where)
        if latch in hold:
            fail(f"latch {latch} is given twice in hold, first at line {hold[latch][1]}", where)
        level = name_of(value)
        if level not in ("low", "high"):
            fail(f"latch {latch} holds at CLK {shown(value)}, which is neither low nor high", line_of(value))
        hold[latch] = level, where
    for latch in storage:
        if latch not in hold:
            fail(f"latch {latch} of storage has no hold level", storage_lines[latch])
    return {latch: level for latch, (level, _) in hold.items()}


def read_held(node, line, pins, ff, fail):
    """{input pin: the level, 0 or 1, at which every run holds it}; a held pin is named in no function."""
    if node is None:
        return {}
    if not isinstance(node, yaml.MappingNode):
        fail("held maps each held input pin to its level, 0 or 1", line)
    by_name = {pin.name: pin for pin in pins}
    functions = [(f"the function of {pin.name}", pin.function) for pin in pins if pin.function]
    if ff:
        functions += [("ff clocked_on", ff.clocked_on), ("ff next_state", ff.next_state)]
    held, lines = {}, {}
    for key, value in node.value:
        name, where = name_of(key), line_of(key)
        if name not in by_name:
            fail(f"held pin {shown(key) if name is None else name} is not a pin of the cell", where)
        if name in held:
            fail(f"pin {name} is given twice in held, first at line {lines[name]}", where)
        pin = by_name[name]
        if pin.direction != "input" or pin.use in ("power", "ground"):
            fail(f"held pin {name} is {'a supply' if pin.use in ('power', 'ground') else 'an ' + pin.direction}, not an input", where)
        level = value.value if isinstance(value, yaml.ScalarNode) and value.tag == "tag:yaml.org,2002:int" else None
        if level not in ("0", "1"):
            fail(f"held pin {name} is held at {shown(value)}, which is neither 0 nor 1", line_of(value))
        for what, text in functions:
            if name in pins_of(parse_function(text)):
                fail(f"held pin {name} is named in {what} {text!r}, so it cannot be held", where)
        held[name], lines[name] = int(level), where
    return held


def read_ff(entry, line, names, inputs, fail):
    """The ff entry: a state named apart from every pin and net, stored on a clock edge from the inputs."""
    if entry is None:
        return None
    if not isinstance(entry, dict) or sorted(entry) != sorted(FF_KEYS) or not all(isinstance(entry[key], str) for key in FF_KEYS):
        fail(f"ff gives {', '.join(FF_KEYS)}, each as text")
    state = entry["state"]
    try:
        tree = parse_function(state)
        if tree[0] != "pin":
            fail(f"ff state {state!r} is not a name")
        for key in ("clocked_on", "next_state"):
            unknown = sorted(pins_of(parse_function(entry[key])) - inputs)
            if unknown:
                fail(f"ff {key} {entry[key]!r} names {unknown[0]}, which is no input")
    except FunctionError as error:
        fail(f"ff: {error}")
    flop = FlipFlop(state, entry["clocked_on"], entry["next_state"], line)
    for name in (flop.state, flop.inverted):
        if name in names:
            fail(f"ff state {name} is also the name of a pin or net")
    return flop
