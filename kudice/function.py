import itertools
import re

WORD = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class FunctionError(ValueError):
    pass


def parse(text):
    """A Liberty function as a tree: ('pin', name), ('const', 0|1), ('not', a), ('and'|'or'|'xor', a, b).

    Precedence follows Liberty: ! and ' bind tightest, then ^, then & * and juxtaposition, then | +."""
    tokens = []
    for match in WORD.finditer(text):
        name, constant, other = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other:
            if other not in "!'&*|+^()":
                raise FunctionError(f"function {text!r}: unknown character {other!r}")
            tokens.append(("op", other))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            return ("not", primary())
        if kind in ("pin", "const"):
            take()
            node = (kind, value)
        elif kind == "op" and value == "(":
            take()
            node = either()
            if peek() != ("op", ")"):
                raise FunctionError(f"function {text!r}: ')' expected")
            take()
        else:
            raise FunctionError(f"function {text!r}: a pin, a constant or '(' expected")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, primary())
        return node

    def both():
        node = exclusive()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("pin", "const") or (kind == "op" and value in "!(")):
                return node
            node = ("and", node, exclusive())

    def either():
        node = both()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("or", node, both())
        return node

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"function {text!r}: unexpected {tokens[position][1]!r}")
    return tree


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}" if tree[1][0] in ("pin", "const") else f"~({verilog(tree[1])})"
    return f"({verilog(tree[1])} {dict(zip(('and', 'or', 'xor'), '&|^'))[kind]} {verilog(tree[2])})"


def side_states(tree, pin, inputs):
    """Each state of the other inputs in which an edge on pin moves the output, with the output's direction when pin rises."""
    others = [name for name in inputs if name != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low, high = evaluate(tree, {**state, pin: 0}), evaluate(tree, {**state, pin: 1})
        if low != high:
            found.append((state, "rise" if high else "fall"))
    return found


def sense(states):
    directions = {direction for _, direction in states}
    if directions == {"rise"}:
        return "positive_unate"
    if directions == {"fall"}:
        return "negative_unate"
    return "non_unate"
