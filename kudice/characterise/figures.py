from dataclasses import dataclass, field


@dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict
    timing_type: str = "combinational"


@dataclass
class Constraint:
    """Setup or hold of a data pin against a clock edge: rise_constraint and fall_constraint tables indexed by the
    data pin's transition (rows) and the clock's (columns), in ns."""
    pin: str
    related: str
    timing_type: str
    tables: dict


@dataclass
class Figures:
    """Everything measured of one cell at one corner, in Liberty units (ns, pF, pJ, pW)."""
    cell: object
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulse_widths: dict = field(default_factory=dict)
    pin_power: dict = field(default_factory=dict)
    # per constraint table: [data transition, clock transition, searched value, searched less interpolated] between
    # the table's points, and [row, column, ns] of each entry raised so that no interpolated value is short
    between: dict = field(default_factory=dict)
    raised: dict = field(default_factory=dict)
