from collections import Counter
from pathlib import Path

import pytest

from kudice.characterise import liberty, sequential
from kudice.characterise.corners import LIMITS, kit_grid, load_corners
from test_sequential import clock_found, flip_flop_figures

ROOT = Path(__file__).resolve().parents[1]
CELL = "ku_dicedff_x1"
# runs of each step of ku_dicedff_x1 at each corner: CLK to Q at each of the 7 transitions and an edge run at each for
# the least loads, the data pin, leakage, 16 points and 3 diagonal midpoints a setup or hold table, and 4 points a
# pulse width table; MOVED holds the brackets that miss and are moved, none with the committed tables
RUNS = {"CLK->Q": 14, "D with CLK held": 1, "leakage": 1, "setup_rising D rise against CLK": 19, "setup_rising D fall against CLK": 19,
        "hold_rising D rise against CLK": 19, "hold_rising D fall against CLK": 19, "min_pulse_width CLK high": 4,
        "min_pulse_width CLK low": 4}
MOVED = {"tt": {}, "ss": {}}


def boundaries(corner, grid):
    """The committed Liberty's setup, hold and pulse width tables of the flip-flop, as a stand-in flip-flop whose
    every point passes from its table's value up."""
    path = ROOT / "lib" / f"{corner.library}.lib"
    library = liberty.read(path)
    cell = library.one("cell", CELL)
    tables = {}
    for timing in cell.one("pin", "D").all("timing"):
        kind = timing.attributes["timing_type"].split("_")[0]
        for edge in ("rise", "fall"):
            tables[(kind, edge)] = liberty.table(timing.one(f"{edge}_constraint"), library, f"{path}: ")
    pulse = next(timing for timing in cell.one("pin", "CLK").all("timing") if timing.attributes["timing_type"] == "min_pulse_width")
    for which, edge in (("high", "rise"), ("low", "fall")):
        tables[(which,)] = liberty.table(pulse.one(f"{edge}_constraint"), library, f"{path}: ")
    return tables


def clock_results(plan, corner, grid):
    """Results of each clock deck whose output edges take the committed Liberty's shorter transition."""
    path = ROOT / "lib" / f"{corner.library}.lib"
    library = liberty.read(path)
    timing = library.one("cell", CELL).one("pin", "Q").one("timing")
    tables = [liberty.table(timing.one(f"{edge}_transition"), library, f"{path}: ") for edge in ("rise", "fall")]
    return clock_found(plan, grid, lambda row, column: min(table.at(grid.slews[row], grid.loads[column]) for table in tables))


def answer(tables, point):
    if point.kind in ("high", "low"):
        return tables[(point.kind,)].at(point.clock_slew, 0.0)
    return tables[(point.kind, point.edge)].at(point.data_slew, point.clock_slew)


@pytest.mark.parametrize("corner", load_corners(ROOT / LIMITS), ids=lambda corner: corner.name)
def test_each_step_of_the_flip_flop_takes_its_count_of_runs(corner):
    grid = kit_grid(corner)
    tables = boundaries(corner, grid)
    plan = sequential.SequentialPlan(flip_flop_figures(grid).cell, corner, grid)
    counted = Counter()
    runs = plan.start()
    fixed = len(plan.fixed)
    clocks = iter(clock_results(plan, corner, grid))
    while runs:
        for run in runs:
            counted[plan.arc_of(run).split(" at ")[0]] += 1
        results = [next(clocks) if key[0] == "clock" else {} for key, _ in plan.fixed[:fixed]]
        for table in plan.tables:
            for key, _ in table.pending:
                search, point = table.searches[key], table.point(key)
                boundary = answer(tables, point)
                verdicts = []
                for _ in range(search.steps):
                    verdicts.append(search.replay(verdicts + [True])[0][-1] >= boundary)
                results.append({"offsets": search.replay(verdicts)[0], "verdicts": verdicts})
        results += [{} for _ in plan.edge_runs]
        for table in plan.tables:
            table.pending = [(key, lambda found: (found["offsets"], found["verdicts"])) for key, _ in table.pending]
        runs = plan.take(results)
        fixed = 0
    assert dict(counted) == {arc: runs + MOVED[corner.name].get(arc, 0) for arc, runs in RUNS.items()}
