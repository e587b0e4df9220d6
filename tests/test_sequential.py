from pathlib import Path

import pytest

from kudice.cellspec import FlipFlop
from kudice.characterise import liberty, sequential
from kudice.characterise.characterise import Arc, Cell, Figures, Output
from kudice.characterise.corners import LIMITS, CornerError, kit_grid, load_corners
from kudice.characterise.figures import Constraint
from kudice.characterise.liberty import write_library
from kudice.simulate.pool import Pool, SimulationError, read_results
from kudice.characterise.sequential import (HOLD_NS, PUSHOUT, RESOLUTION_NS, Search, SearchError, Capture, constraint_sequence, judge,
                                            judged, passes)
from kudice.simulate.waves import Waveform, WaveformError, read_waves
from kudice import function

ROOT = Path(__file__).resolve().parents[1]
WHERE = "ku_dicedff_x1 tt setup_rising D rise against CLK"


def run_search(search, boundary):
    """Drive a search with a flip-flop that passes at boundary ns and above."""
    while not search.done:
        offsets = search.offsets()
        search.take(offsets, [offset >= boundary for offset in offsets])
    return search.value


# the search

@pytest.mark.parametrize("boundary", [0.1734, -0.25, 0.0])
def test_search_ends_on_the_passing_side_within_its_resolution(boundary):
    value = run_search(Search(WHERE, -1.0, 1.0), boundary)
    assert boundary <= value <= boundary + RESOLUTION_NS


@pytest.mark.parametrize("low, high", [(0.5, 0.6), (-0.6, -0.5)])
def test_search_moves_a_bracket_that_misses(low, high):
    value = run_search(Search(WHERE, low, high), 0.0)
    assert 0.0 <= value <= RESOLUTION_NS


@pytest.mark.parametrize("boundary, says", [(100.0, "fails"), (-100.0, "passes")])
def test_search_that_cannot_bracket_stops_naming_the_point(boundary, says):
    with pytest.raises(SearchError, match=rf"{WHERE}: the search does not bracket its answer.*{says}"):
        run_search(Search(WHERE, 0.0, 0.1), boundary)


def test_search_takes_the_offset_above_the_last_failure():
    search = Search(WHERE, 0.0, 0.7)
    offsets = search.offsets()
    search.take(offsets, [False, True, False, True, True, True, True, True])
    assert (search.low, search.high) == (offsets[2], offsets[3])


def test_pulse_search_stops_at_its_floor():
    assert run_search(Search(WHERE, 0.05, 0.5, floor=0.05), 0.0) == 0.05


def test_empty_bracket_is_refused():
    with pytest.raises(SearchError, match="empty starting bracket"):
        Search(WHERE, 0.2, 0.2)


# the pass criterion

def test_pushout_just_past_the_limit_fails():
    reference = 0.5
    results = [(True, reference), (True, reference * (1 + PUSHOUT) - 1e-6), (True, reference * (1 + PUSHOUT) + 1e-6), (False, None),
               (True, None)]
    assert judged(results, None, 4) == ([True, False, False, False], [reference])
    assert passes(results[1:], reference) == [True, False, False, False]


def test_a_later_run_is_held_to_the_first_run_s_reference():
    assert judged([(True, 0.54), (True, 0.56)], [0.5], 2) == ([True, False], [0.5])


def test_reference_that_does_not_store_stops_the_search():
    with pytest.raises(SearchError, match="reference capture"):
        judged([(False, None), (True, 0.5)], None, 1)


def test_a_run_with_the_wrong_count_of_captures_is_refused():
    with pytest.raises(SearchError, match="3 captures for 2 offsets"):
        judged([(True, 0.5)] * 3, [0.5], 2)


@pytest.mark.parametrize("ones, zeros", [([True, False], [True, True]), ([True, True], [True, False])])
def test_pulse_width_needs_both_values_in_either_order(ones, zeros):
    results = [(True, 0.5)] + [(ok, 0.5) for ok in ones] + [(True, 0.5)] + [(ok, 0.5) for ok in zeros]
    assert judged(results, None, 2) == ([True, False], [0.5, 0.5])


# the waveforms

def test_judge_measures_the_delay_from_the_clock_to_the_output():
    thresholds = {"input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}
    times = [t * 1e-9 for t in (0, 1.0, 1.1, 1.5, 1.7, 3.0)]
    clock = [0, 0, 1.2, 1.2, 1.2, 1.2]
    output = [0, 0, 0, 0, 1.2, 1.2]
    (stored, delay), = judge([times, clock, output], [Capture(1.05, 2.9, 1)], 1.2, thresholds)
    assert stored and delay == pytest.approx(0.55)
    (stored, delay), = judge([times, clock, output], [Capture(1.05, 2.9, 0)], 1.2, thresholds)
    assert not stored and delay is None
    with pytest.raises(SimulationError, match="does not rise near 2.5 ns"):
        judge([times, clock, output], [Capture(2.5, 2.9, 1)], 1.2, thresholds)


def test_missing_and_garbled_waveforms_fail_naming_the_file(tmp_path):
    with pytest.raises(SimulationError, match="waves.txt: cannot read"):
        read_waves(tmp_path / "waves.txt", 2)
    path = tmp_path / "garbled.txt"
    path.write_text(" 0 0 0\n 1e-9 1.2 nan0x\n")
    with pytest.raises(SimulationError, match="garbled.txt:2: cannot read"):
        read_waves(path, 2)
    path.write_text(" 0 0 0\n 1e-9 1.2\n")
    with pytest.raises(SimulationError, match="garbled.txt:2: 2 columns, not 3"):
        read_waves(path, 2)
    path.write_text("")
    with pytest.raises(SimulationError, match="no waveform"):
        read_waves(path, 2)


def test_missing_result_of_a_clock_run_fails():
    names = ("start_move1_0", "end_move1_0")
    with pytest.raises(SimulationError, match="printed no end_move1_0"):
        read_results("KU start_move1_0 0.0\n", names, "ku_dicedff_x1 tt CLK->Q at transition 0.0186 ns")
    with pytest.raises(SimulationError, match="measure end_move1_0 has no value"):
        read_results("KU start_move1_0 0.0\nKU end_move1_0 \n", names, "ku_dicedff_x1 tt CLK->Q at transition 0.0186 ns")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_each_capture_moves_the_data_at_its_offset(kind):
    offsets = [0.3, 0.1, -0.2]
    clock, data, tests, end = constraint_sequence(kind, "rise", offsets, 0.05, 0.05, 0.0234)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(data.points[1::2], data.points[2::2])]
    for test, offset in zip(tests[1:], offsets):
        moved = test.edge - offset if kind == "setup" else test.edge + offset
        assert any(abs(middle - moved) < 1e-6 for middle in middles)
    reference = tests[0].edge - min(middles, key=lambda middle: abs(middle - tests[0].edge))
    assert abs(reference) >= max(abs(offset) for offset in offsets) + HOLD_NS
    assert end >= tests[-1].sample


# the grid

@pytest.mark.parametrize("data, clock", [(0.0185, 0.5), (2.5075, 0.5), (0.5, 0.0185), (0.5, 2.5075)])
def test_constraint_point_just_past_the_index_is_refused(data, clock):
    grid = kit_grid(load_corners(ROOT / LIMITS)[0])
    grid.check_constraint(0.0186, 2.5074)
    with pytest.raises(CornerError, match="outside the constraint index"):
        grid.check_constraint(data, clock)


# the Liberty of a flip-flop

def flip_flop_figures(grid):
    tree = function.parse("IQ")
    cell = Cell("ku_test_dff", "flipflop", [], ["D", "CLK"], [Output("Q", "IQ", tree)], "VDD", "VSS", Path("none.spice"), 4.8, 5.04,
                ff=FlipFlop("IQ", "CLK", "D", 1))
    table = [[0.1 * (row + 1) + 0.01 * column for column in range(7)] for row in range(7)]
    tables = {kind: table for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    figures = Figures(cell, [Arc("Q", "CLK", "non_unate", tables, "rising_edge")])
    figures.capacitance = {"D": {"rise": (0.001, 0.001, 0.001), "fall": (0.001, 0.001, 0.001)},
                           "CLK": {"rise": (0.002, 0.002, 0.002), "fall": (0.002, 0.002, 0.002)}}
    figures.leakage = [("!CLK&!D&!Q", 100.0), ("CLK&D&Q", 120.0)]
    four = [[0.1, 0.2, 0.3, 0.4] for _ in range(4)]
    figures.constraints = [Constraint("D", "CLK", "setup_rising", {"rise_constraint": four, "fall_constraint": four}),
                           Constraint("D", "CLK", "hold_rising", {"rise_constraint": four, "fall_constraint": four})]
    figures.pulse_widths = {"CLK": {"rise_constraint": [0.3] * 4, "fall_constraint": [0.2] * 4}}
    figures.pin_power = {"CLK": [("", [0.01] * 7, [0.02] * 7)], "D": [("CLK", [0.001] * 7, [0.001] * 7), ("!CLK", [0.003] * 7, [0.003] * 7)]}
    return figures


def test_flip_flop_liberty_has_its_groups():
    corner = load_corners(ROOT / LIMITS)[0]
    grid = kit_grid(corner)
    text = write_library(corner, grid, [flip_flop_figures(grid)], ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1"), "a test")
    library = liberty.parse(text)
    cell = library.one("cell", "ku_test_dff")
    ff = cell.one("ff", "IQ")
    assert ff.names == ["IQ", "IQN"] and ff.attributes["clocked_on"] == "CLK" and ff.attributes["next_state"] == "D"
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    pulse = clock.one("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    assert liberty.table(pulse.one("rise_constraint"), library).values == [[0.3]] * 4
    data = cell.one("pin", "D")
    kinds = [timing.attributes["timing_type"] for timing in data.all("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    setup = liberty.table(data.all("timing")[0].one("fall_constraint"), library)
    assert setup.index_1 == grid.data_slews and setup.index_2 == grid.clock_slews and setup.values[0] == [0.1, 0.2, 0.3, 0.4]
    assert [power.attributes.get("when") for power in data.all("internal_power")] == ["CLK", "!CLK"]
    arc = cell.one("pin", "Q").one("timing")
    assert arc.attributes["timing_type"] == "rising_edge" and arc.attributes["related_pin"] == "CLK"


@pytest.mark.parametrize("corner", load_corners(ROOT / LIMITS), ids=lambda corner: corner.name)
def test_every_sequence_of_the_grid_is_drawn_with_ramps_apart(corner):
    grid = kit_grid(corner)
    ramp = lambda slew: sequential.ramp_of(slew, grid.thresholds)
    for data_slew in grid.data_slews:
        for clock_slew in grid.clock_slews:
            for kind in ("setup", "hold"):
                low, high = sequential.bracket_start(kind, ramp(data_slew), ramp(clock_slew))
                for shift in (0.0, -4 * (high - low), 4 * (high - low)):
                    offsets = Search(WHERE, low + shift, high + shift).offsets()
                    for edge in ("rise", "fall"):
                        constraint_sequence(kind, edge, offsets, ramp(data_slew), ramp(clock_slew), sequential.CONSTRAINT_LOAD)
    for slew in grid.pulse_slews:
        floor = sequential.PULSE_FLOOR_NS
        for which in ("high", "low"):
            for top in (ramp(slew) + 1.0, ramp(slew) + 16.0):
                sequential.pulse_sequence(which, Search(WHERE, floor, top).offsets(), ramp(slew), ramp(sequential.DATA_SLEW),
                                          sequential.CONSTRAINT_LOAD)


@pytest.mark.parametrize("corner", load_corners(ROOT / LIMITS), ids=lambda corner: corner.name)
def test_first_round_of_a_flip_flop_holds_every_fixed_run_and_one_run_per_search(corner):
    grid = kit_grid(corner)
    plan = sequential.SequentialPlan(flip_flop_figures(grid).cell, corner, grid)
    runs = plan.start()
    assert len(runs) == len(grid.slews) + 2 + 2 * 2 + 2
    assert all(run.retry for run in runs if "leakage" not in run.where)


@pytest.mark.parametrize("width", [0.1, 0.5, 1.0, 2.0])
def test_a_pulse_crosses_half_the_swing_width_apart(width):
    wave = Waveform(0)
    wave.pulse(3.0, width, 1, 1.0)
    times, levels = [time for time, _ in wave.points], [level for _, level in wave.points]
    found = sequential.crossings(times, levels, 0.5, 0, 10)
    assert [direction for _, direction in found] == ["rise", "fall"]
    assert [round(at, 9) for at, _ in found] == [3.0, round(3.0 + width, 9)]
    assert max(levels) == pytest.approx(min(1.0, 0.5 + width / 2))


def test_a_table_is_found_along_its_diagonals_from_predicted_brackets():
    boundary = {(row, column): 0.2 + 0.1 * row - 0.04 * column for row in range(3) for column in range(3)}
    points = [[(row, column) for column in range(3)] for row in range(3)]
    asked = []

    def start(point, key, values):
        if key == (0, 0):
            return Search(WHERE, -1.0, 1.0)
        if key[0] and key[1]:
            predicted = values[(key[0], key[1] - 1)] + values[(key[0] - 1, key[1])] - values[(key[0] - 1, key[1] - 1)]
            return Search(WHERE, predicted - 0.03, predicted + 0.03)
        neighbour = values[(key[0] - 1, key[1])] if key[0] else values[(key[0], key[1] - 1)]
        return Search(WHERE, neighbour - 0.2, neighbour + 0.2)

    def deck(point, offsets, where, reference):
        asked.append((point, reference))
        return reference

    table = sequential.Table("setup", points, start, deck)
    while not table.done:
        runs = table.runs()
        results = []
        for (key, offsets), reference in zip(table.pending, runs):
            results.append({"tests": [(True, 0.5)] * reference + [(offset >= boundary[key], 0.5) for offset in offsets]})
        table.take(results)
    for key, value in table.values.items():
        assert boundary[key] <= value <= boundary[key] + RESOLUTION_NS
    first = {point: index for index, (point, _) in reversed(list(enumerate(asked)))}
    assert first[(1, 1)] > max(first[(0, 1)], first[(1, 0)])
    assert sum(1 for point, reference in asked if reference) == 9


def test_pool_summary_counts_runs_and_their_seconds(tmp_path):
    pool = Pool(tmp_path / "runs", 2)
    pool.timings = [("ku_inv_x1 tt leakage", 1.25), ("ku_inv_x1 ss leakage", 2.0)]
    assert pool.summary() == "2 ngspice runs, 3 s of simulation on 2 workers"
