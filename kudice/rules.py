import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .yamlfile import read_yaml

UNITS = ("um", "um2")
FIELDS = {"value", "unit", "deck"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float
    unit: str
    deck: str


class Rules:
    def __init__(self, path, grid, rules):
        self.path = Path(path)
        self.grid = grid
        self._rules = dict(rules)

    @property
    def names(self):
        return tuple(sorted(self._rules))

    @property
    def grid_nm(self):
        return round(self.grid.value * 1000)

    def rule(self, name):
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(f"{self.path}: no rule named {name!r}") from None

    def um(self, name):
        rule = self.rule(name)
        if rule.unit != "um":
            raise RuleError(f"{self.path}: rule {name} is an area in {rule.unit}; use area_um2()")
        return rule.value

    def nm(self, name):
        return round(self.um(name) * 1000)

    def area_um2(self, name):
        rule = self.rule(name)
        if rule.unit != "um2":
            raise RuleError(f"{self.path}: rule {name} is a length in {rule.unit}; use um() or nm()")
        return rule.value

    def deck(self, name):
        return self.rule(name).deck


def _line(node):
    return node.start_mark.line + 1


def _construct(path, node):
    try:
        return yaml.constructor.SafeConstructor().construct_document(node)
    except yaml.YAMLError as error:
        raise RuleError(f"{path}:{_line(node)}: cannot read value: {error}") from None


def _entry(path, name, key_node, value_node):
    where = f"{path}:{_line(key_node)}: rule {name}"
    data = _construct(path, value_node)
    if not isinstance(data, dict):
        raise RuleError(f"{where}: expected {{value: ..., unit: ..., deck: ...}}")
    missing = sorted(FIELDS - set(data))
    unknown = sorted(str(field) for field in set(data) - FIELDS)
    if missing or unknown:
        raise RuleError(f"{where}: missing fields {missing}, unknown fields {unknown}")

    # zero is a real value in the kit (M1.c)
    value = data["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RuleError(f"{where}: value {value!r} is not a non-negative number")
    if data["unit"] not in UNITS:
        raise RuleError(f"{where}: unknown unit {data['unit']!r}, expected one of {', '.join(UNITS)}")
    if not isinstance(data["deck"], str) or not data["deck"]:
        raise RuleError(f"{where}: deck is not a file name")
    return Rule(float(value), data["unit"], data["deck"])


def _mapping(path, node, what):
    if not isinstance(node, yaml.MappingNode):
        line = f":{_line(node)}" if node is not None else ""
        raise RuleError(f"{path}{line}: {what} is not a mapping")

    entries = {}
    for key_node, value_node in node.value:
        if not isinstance(key_node, yaml.ScalarNode):
            raise RuleError(f"{path}:{_line(key_node)}: key in {what} is not a name")
        if key_node.value in entries:
            raise RuleError(f"{path}:{_line(key_node)}: {key_node.value} appears twice")
        entries[key_node.value] = (key_node, value_node)
    return entries


def load_rules(path):
    path = Path(path)
    root, _ = read_yaml(path, RuleError, "rule file")

    sections = _mapping(path, root, "the file")
    for section in ("grid", "rules"):
        if section not in sections:
            raise RuleError(f"{path}: no '{section}:' section")

    grid = _entry(path, "grid", *sections["grid"])
    if grid.unit != "um" or grid.value <= 0:
        raise RuleError(f"{path}:{_line(sections['grid'][0])}: grid must be a positive length in um")

    rules = {}
    for name, (key_node, value_node) in _mapping(path, sections["rules"][1], "rules:").items():
        rules[name] = _entry(path, name, key_node, value_node)
    return Rules(path, grid, rules)
