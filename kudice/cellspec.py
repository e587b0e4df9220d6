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
KEYS = {"cell", "kind", "pins", "ff", "groups", "sensitive_pairs", "storage", "hold", "labels", "compare"}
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
    lines = {key.value: key.start_mark.line + 1 for key, _ in root.value}

    def fail(key, message, line=None):
        raise CellSpecError(f"{path}:{line or lines.get(key, 1)}: {message}")

    for key in sorted(set(data) - KEYS):
        fail(key, f"unknown key {key}")
    if data.get("cell") != circuit.name:
        fail("cell", f"cell is {data.get('cell')!r}, the schematic is {circuit.name}")
    kind = data.get("kind")
    if kind not in KINDS:
        fail("kind", f"kind {kind!r} is not one of {', '.join(KINDS)}")

    pin_nodes = dict(root.value).get(next((key for key in dict(root.value) if key.value == "pins"), None))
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
            unknown = sorted(used - inputs - ({ff.state} if ff else set()))
            if unknown:
                fail("pins", f"pin {pin.name}: function {pin.function!r} names {unknown[0]}, which is no input"
                     + (" nor the state" if ff else ""), pin.line)

    devices = {device.name for device in circuit.devices}
    nets = set(circuit.nets)
    groups = data.get("groups", [])
    if not isinstance(groups, list) or not all(isinstance(group, list) for group in groups):
        fail("groups", "groups must be a list of lists of device names")
    for group in groups:
        for name in group:
            if name not in devices:
                fail("groups", f"unknown device {name} in a group")
    entries = data.get("sensitive_pairs", [])
    if not isinstance(entries, list):
        fail("sensitive_pairs", "sensitive_pairs must be a list of net pairs")
    pair_nodes = dict(root.value).get(next((key for key in dict(root.value) if key.value == "sensitive_pairs"), None))
    pairs = []
    for index, entry in enumerate(entries):
        line = pair_nodes.value[index].start_mark.line + 1 if isinstance(pair_nodes, yaml.SequenceNode) else None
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
        pairs.append(Pair(names[0], names[1], sort))
    storage = data.get("storage", [])
    if not isinstance(storage, list) or any(net not in nets for net in storage):
        fail("storage", "storage must list nets of the schematic")
    hold = data.get("hold", {})
    if not isinstance(hold, dict) or any(phase not in ("low", "high") for phase in hold.values()):
        fail("hold", "hold gives each latch the CLK level, low or high, at which it holds")
    compare = data.get("compare", "")
    if not isinstance(compare, str):
        fail("compare", "compare names the kit cell of the same function")
    return CellSpec(circuit.name, path, kind, pins, [list(group) for group in groups], pairs,
                    bool(data.get("labels", kind == "flipflop")), compare, ff)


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
    if state in names:
        fail(f"ff state {state} is also the name of a pin or net")
    return FlipFlop(state, entry["clocked_on"], entry["next_state"], line)
