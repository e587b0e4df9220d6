import ast
import re

from .rules import RuleError
from .template import TemplateError

NAME = re.compile(r"[A-Za-z_]\w*(?:\.\w+)*")


class DimensionError(ValueError):
    pass


class Dims:
    """Every length the generator draws, in nm, named and traced to rule-table and template entries."""

    def __init__(self, rules, template):
        self.rules = rules
        self.template = template
        self.grid = rules.grid_nm
        self.trace = {}

    def source(self, name):
        if name in self.rules.names:
            return f"rule {name} ({self.rules.deck(name)})"
        self.template.value(name)
        return f"template {name}"

    def lookup(self, name):
        if name in self.rules.names:
            rule = self.rules.rule(name)
            return rule.value * 1e6 if rule.unit == "um2" else rule.value * 1000
        try:
            value = self.template.value(name)
        except TemplateError:
            raise DimensionError(f"{name} is neither a rule of {self.rules.path} nor an entry of {self.template.path}") from None
        # whole numbers in the template are counts of tracks; lengths are written in um with a point
        if isinstance(value, int) and not isinstance(value, bool):
            return value
        if isinstance(value, float):
            return round(value * 1000)
        if isinstance(value, str) and value != name:
            return self.evaluate(value)
        raise DimensionError(f"{name} in {self.template.path} is not a number")

    def evaluate(self, expression):
        names = {}

        def swap(match):
            key = f"_v{len(names)}"
            names[key] = self.lookup(match.group(0))
            return key

        code = NAME.sub(lambda m: m.group(0) if m.group(0) in ("max", "min") else swap(m), expression)
        tree = ast.parse(code, mode="eval")
        for node in ast.walk(tree):
            allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Name, ast.Load, ast.Call, ast.Constant,
                       ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub)
            if not isinstance(node, allowed):
                raise DimensionError(f"'{expression}' is not a sum or multiple of entries")
            if isinstance(node, ast.Constant) and (not isinstance(node.value, int) or node.value > 2):
                raise DimensionError(f"'{expression}' holds the number {node.value}; only the factors 1 and 2 are allowed")
        return eval(compile(tree, "<dimension>", "eval"), {"__builtins__": {}, "max": max, "min": min}, names)

    def snap_up(self, value):
        return -(-round(value) // self.grid) * self.grid

    def __call__(self, label, expression=None):
        """The length called label, worked out once from expression and snapped up to the grid."""
        if label in self.trace:
            return self.trace[label][1]
        expression = expression or label
        try:
            value = self.snap_up(self.evaluate(expression))
        except (RuleError, TemplateError, SyntaxError) as error:
            raise DimensionError(f"{label} = {expression}: {error}") from None
        self.trace[label] = (expression, value)
        return value

    def report(self):
        return {label: {"expression": expression, "nm": value} for label, (expression, value) in sorted(self.trace.items())}
