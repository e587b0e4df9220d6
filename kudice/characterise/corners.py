from dataclasses import dataclass, field
from pathlib import Path

from ..simulate.corners import KIT_LIBERTY, LIMITS, Corner, CornerError, load_corners
from . import liberty

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
# the library's own index of setup, hold and pulse width tables: the kit's ends and the typical transition, 0.0966 ns,
# so that the transition most paths see is searched and not read across the kit's first interval of half a nanosecond
CONSTRAINT_INDEX = (0.0186, 0.0966, 0.51636, 2.5074)
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library")


@dataclass
class Grid:
    """The kit's delay index, thresholds and limits at one corner, which the KuDice tables keep, and the library's own
    constraint index."""
    slews: list
    loads: list
    thresholds: dict
    max_transition: float
    max_capacitance: float
    kit: liberty.Group
    data_slews: list = field(default_factory=list)
    clock_slews: list = field(default_factory=list)
    pulse_slews: list = field(default_factory=list)

    def check(self, slew, load):
        if not self.slews[0] <= slew <= self.max_transition:
            raise CornerError(f"input transition {slew:g} ns lies outside {self.slews[0]:g} to {self.max_transition:g} ns")
        if not self.loads[0] <= load <= self.max_capacitance:
            raise CornerError(f"load {load:g} pF lies outside {self.loads[0]:g} to {self.max_capacitance:g} pF")

    def check_constraint(self, data_slew, clock_slew):
        for slew, index, what in ((data_slew, self.data_slews, "constrained pin"), (clock_slew, self.clock_slews, "clock")):
            if not index or not index[0] <= slew <= index[-1]:
                raise CornerError(f"{what} transition {slew:g} ns lies outside the constraint index "
                                  f"{index[0] if index else 0:g} to {index[-1] if index else 0:g} ns")


def kit_grid(corner, path=None):
    path = Path(path or corner.kit_liberty)
    kit = liberty.read(path)
    where = f"{path}: "
    delay = kit.one("lu_table_template", DELAY_TEMPLATE, where)
    power = kit.one("power_lut_template", POWER_TEMPLATE, where)
    slews = liberty.numbers(" ".join(delay.complex["index_1"][0]), f"{path}: {DELAY_TEMPLATE} index_1")
    loads = liberty.numbers(" ".join(delay.complex["index_2"][0]), f"{path}: {DELAY_TEMPLATE} index_2")
    for key in ("index_1", "index_2"):
        if power.complex.get(key) != delay.complex.get(key):
            raise CornerError(f"{path}: {POWER_TEMPLATE} and {DELAY_TEMPLATE} differ in {key}")
    for index in (slews, loads):
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise CornerError(f"{path}: {DELAY_TEMPLATE} index {index} is not positive and rising")
    thresholds = {key: kit.number(key, where) for key in THRESHOLDS}
    passive = kit.one("power_lut_template", PASSIVE_TEMPLATE, where)
    if "index_1" not in passive.complex:
        raise CornerError(f"{path}: {PASSIVE_TEMPLATE} has no index_1")
    if liberty.numbers(" ".join(passive.complex["index_1"][0]), f"{path}: {PASSIVE_TEMPLATE} index_1") != slews:
        raise CornerError(f"{path}: {PASSIVE_TEMPLATE} index_1 differs from the transitions of {DELAY_TEMPLATE}")
    grid = Grid(slews, loads, thresholds, kit.number("default_max_transition", where), kit.number("default_max_capacitance", where), kit,
                list(CONSTRAINT_INDEX), list(CONSTRAINT_INDEX), list(CONSTRAINT_INDEX))
    for slew in slews:
        for load in loads:
            grid.check(slew, load)
    for index in (grid.data_slews, grid.clock_slews, grid.pulse_slews):
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise CornerError(f"{path}: constraint index {index} is not positive and rising")
        if index[-1] > grid.max_transition:
            raise CornerError(f"{path}: constraint index {index} reaches past the greatest transition {grid.max_transition:g} ns")
    return grid
