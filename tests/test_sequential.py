from pathlib import Path

import pytest

from kudice.cellspec import FlipFlop
from kudice.characterise import liberty, search, sequential
from kudice.characterise.characterise import Arc, Cell, Figures, Output
from kudice.characterise.corners import LIMITS, CornerError, kit_grid, load_corners
from kudice.characterise.figures import Constraint
from kudice.characterise.liberty import write_library
from kudice.simulate.pool import Pool, SimulationError, read_results
from kudice.characterise.search import (PUSHOUT, RESOLUTION_NS, SETTLED, Bisection, Frame, SearchError, check_shapes, halvings,
                                       hold_captures, pulse_captures, search_deck, setup_captures, verdicts)
from kudice.simulate.waves import read_waves
from kudice import function

ROOT = Path(__file__).resolve().parents[1]
WHERE = "ku_dicedff_x1 tt setup_rising D rise against CLK"


def run_search(search, boundary):
    """Drive a search with a flip-flop that passes at boundary ns and above."""
    while not search.done:
        verdicts = []
        for _ in range(search.steps):
            verdicts.append(next_try(search, verdicts) >= boundary)
        search.take(search.replay(verdicts)[0], verdicts)
    return search.value


def next_try(search, verdicts):
    return search.replay(verdicts + [True])[0][-1]


# the search

@pytest.mark.parametrize("boundary", [0.1734, -0.25, 0.0])
def test_search_ends_on_the_passing_side_within_its_resolution(boundary):
    search = Bisection(WHERE, -1.0, 1.0)
    value = run_search(search, boundary)
    assert boundary <= value <= boundary + RESOLUTION_NS
    assert (search.runs, len(search.tried)) == (1, halvings(2.0))


def test_halvings_take_a_bracket_to_the_resolution():
    assert halvings(0.064) == 5 and halvings(0.0641) == 6 and halvings(0.001) == 1
    assert 0.064 / 2 ** halvings(0.064) <= RESOLUTION_NS < 0.064 / 2 ** (halvings(0.064) - 1)


@pytest.mark.parametrize("low, high", [(0.5, 0.6), (-0.6, -0.5)])
def test_search_moves_a_bracket_that_misses(low, high):
    search = Bisection(WHERE, low, high)
    value = run_search(search, 0.0)
    assert 0.0 <= value <= RESOLUTION_NS
    assert search.extensions >= 1 and search.runs == search.extensions + 1


def test_a_boundary_just_below_a_bracket_ends_on_the_tries_of_two_runs():
    search = Bisection(WHERE, 0.808, 0.868)
    value = run_search(search, 0.8085)
    assert 0.8085 <= value <= 0.8085 + RESOLUTION_NS and search.runs == 2


@pytest.mark.parametrize("boundary, says", [(100.0, "fails"), (-100.0, "passes")])
def test_search_that_cannot_bracket_stops_naming_the_point(boundary, says):
    with pytest.raises(SearchError, match=rf"{WHERE}: the search does not bracket its answer.*{says}"):
        run_search(Bisection(WHERE, 0.0, 0.1), boundary)


def test_search_takes_the_least_passing_try_above_the_last_failure():
    search = Bisection(WHERE, 0.0, 0.064)
    verdicts = [True, False, True, False, False]
    offsets, _, high = search.replay(verdicts)
    assert offsets == pytest.approx([0.032, 0.016, 0.024, 0.02, 0.022])
    search.take(offsets, verdicts)
    assert search.value == pytest.approx(0.024) == pytest.approx(high)


def test_a_try_that_ngspice_placed_elsewhere_is_refused():
    search = Bisection(WHERE, 0.0, 0.064)
    verdicts = [True, False, True, False, False]
    offsets, _, _ = search.replay(verdicts)
    offsets[2] += 0.001
    with pytest.raises(SearchError, match="ngspice tried 0.025 ns where the bisection gives 0.024 ns"):
        search.take(offsets, verdicts)
    with pytest.raises(SearchError, match="4 tries for a run of 5 halvings"):
        search.take(offsets[:4], verdicts[:4])


def test_pulse_search_stops_at_its_floor():
    search = Bisection(WHERE, 0.05, 0.5, floor=0.05)
    assert 0.05 <= run_search(search, 0.0) <= 0.05 + RESOLUTION_NS
    assert search.runs == 1


def test_empty_bracket_is_refused():
    with pytest.raises(SearchError, match="empty starting bracket"):
        Bisection(WHERE, 0.2, 0.2)


# the pass criterion, judged again from the levels that ngspice read

FRAME = Frame("vdrive", "vpin_d", "q", 1.2, 0.6, {1: 1, 0: 0})


def found_of(search, captures, steps):
    """ngspice's printout of a run: a reference delay of 0.5 ns, then each try's output levels."""
    found = {}
    for index, capture in enumerate(captures):
        # after the stopped clock the reference's crossing is read in ns on the timer that starts at the capture's shift
        found[f"ref{index}"] = (capture.reference_edge + 0.5) * 1e-9 if capture.shift is None else capture.reference_edge + 0.5 - capture.shift
        found[f"held{index}"] = 1.2 * FRAME.targets[capture.value]
    for step, levels in enumerate(steps):
        found[f"try{step}"] = next_try(search, [all(late > 0.6 and end > 1.08 for late, end in level) for level in steps[:step]]) * 1e-9
        for index, (late, end) in enumerate(levels):
            found[f"before{step}_{index}"] = 0.0
            found[f"late{step}_{index}"], found[f"end{step}_{index}"] = late, end
    return found


def captures_of(kind="setup"):
    """One capture of a kind: setup's after the short clock history."""
    if kind in ("high", "low"):
        return [capture for capture in pulse_captures(kind, 0.161, 0.031, 0.5) if capture.value == 1]
    return setup_captures("rise", 0.161, 0.161, 0.031, 0.1, 0.3)[:1]


@pytest.mark.parametrize("late, end, passed", [(0.6001, 1.2, True), (0.5999, 1.2, False), (1.2, 1.2 * (1 - SETTLED) - 1e-4, False),
                                               (1.2, 1.2 * (1 - SETTLED) + 1e-4, True)])
def test_a_try_passes_past_the_threshold_and_near_its_rail(late, end, passed):
    search = Bisection(WHERE, 0.1, 0.102)
    captures = captures_of()
    found = found_of(search, captures, [[(late, end)]])
    assert verdicts(found, FRAME, captures, search, WHERE)[1] == [passed]


def test_the_late_level_is_read_the_pushout_after_the_reference_delay():
    search = Bisection(WHERE, 0.1, 0.102)
    captures = captures_of()
    deck, names = search_deck(["* test"], FRAME, captures, search, 25)
    edge, reference = captures[0].edge, captures[0].reference_edge
    assert reference > edge
    assert f"let p = {edge:.10g}e-9 + {1 + PUSHOUT:g} * (ref0 - {reference:.10g}e-9)" in deck
    assert "meas tran late0_0 find v(q) at=$late0" in deck
    assert names == ("ref0", "held0", "try0", "before0_0", "late0_0", "end0_0")


@pytest.mark.parametrize("name, level, says", [("held0", 0.3, "reference capture.*does not store 1"),
                                               ("before0_0", 0.5, "output is at 0.5 V before the capture")])
def test_a_reference_that_does_not_store_or_an_output_off_its_rail_stops_the_search(name, level, says):
    search = Bisection(WHERE, 0.1, 0.102)
    captures = captures_of()
    found = found_of(search, captures, [[(1.2, 1.2)]])
    found[name] = level
    with pytest.raises(SearchError, match=says):
        verdicts(found, FRAME, captures, search, WHERE)


@pytest.mark.parametrize("ones, zeros", [((1.2, 1.2), (1.2, 0.0)), ((0.0, 1.2), (0.0, 0.0))])
def test_pulse_width_needs_both_values_in_either_order(ones, zeros):
    search = Bisection(WHERE, 0.1, 0.102)
    captures = pulse_captures("high", 0.161, 0.031, 0.102)
    found = found_of(search, captures, [[ones, zeros]])
    found["before0_1"] = 1.2
    assert verdicts(found, FRAME, captures, search, WHERE)[1] == [False]
    found.update({"late0_0": 1.2, "end0_0": 1.2, "late0_1": 0.0, "end0_1": 0.0})
    assert verdicts(found, FRAME, captures, search, WHERE)[1] == [True]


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
def test_each_try_moves_the_data_at_its_offset(kind):
    make = setup_captures if kind == "setup" else hold_captures
    for capture in make("rise", 0.05, 0.05, 0.031, -0.2, 0.3):
        for offset in (0.3, 0.1, -0.2):
            points = capture.moving.at(offset)
            middle = (points[-2][0] + points[-1][0]) / 2
            assert middle == pytest.approx(capture.edge - offset if kind == "setup" else capture.edge + offset)
            assert points[-2][1] != points[-1][1] and points[-1][1] == 1
            assert capture.sample > max(capture.edge, points[-1][0])
        assert capture.value == (1 if kind == "setup" else 0)
        if kind == "setup":
            settled = [time for time, _ in capture.reference][-2:]
            assert capture.reference_edge - sum(settled) / 2 >= 0.3 + sequential.HOLD_NS - 1e-9
        else:
            assert capture.reference[-1][0] < capture.edge - sequential.HOLD_NS


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_each_try_captures_after_a_short_and_a_long_clock_high_phase(kind):
    make = setup_captures if kind == "setup" else hold_captures
    short, long = make("fall", 0.05, 0.861, 0.031, -0.2, 0.3)
    for capture, high in ((short, search.RESET_NS), (long, search.STOPPED_NS)):
        rise, fall = capture.fixed[1][1][0], capture.fixed[1][3][0]
        assert fall - rise == pytest.approx(high)
    assert short.edge - short.fixed[1][3][0] < 2.0 and short.fine is None and short.reference_fine is None

    # after the stopped clock the reference has the tries' clock, and its data settles from the start of the low phase
    assert long.reference_fixed == long.fixed[1] and long.reference_edge == long.edge
    settled = long.reference[-1][0] if kind == "setup" else long.moving.at(0.3)[-3][0]
    assert long.edge - settled >= search.STOPPED_SETTLED_NS - 0.05

    # fine steps over the reset edge, the fall and the data's edge after it, and the capture
    for spans, points, end in ((long.fine, long.moving.at(0.3), long.sample), (long.reference_fine, long.reference, long.reference_sample)):
        assert spans[0][0] == 0.0 and spans[-1][1] == end
        corners = [time for time, _ in long.fixed[1][1:]] + [time for time, _ in points[1:]]
        assert all(any(start < time < stop for start, stop in spans) for time in corners)


def test_the_long_capture_takes_long_steps_with_breakpoints_over_its_span():
    search_ = Bisection(WHERE, 0.1, 0.102)
    short, long = setup_captures("rise", 0.161, 0.161, 0.031, 0.1, 0.3)
    deck, _ = search_deck(["* test"], FRAME, [short, long], search_, 6)
    lines = deck.splitlines()
    spacing = search.BREAKPOINT_STEPS * 0.006
    # the reference of each capture, then the one try of each
    assert [line.split()[-1] for line in lines if line.startswith("tran")] == ["6p", f"{search.LONG_STEP_PS:g}p"] * 2
    assert not any(line.startswith("alter @vfine") for line in lines)
    source = next(line for line in lines if line.startswith("vfine fine 0 pwl("))
    times = [float(word.rstrip("n")) for word in source[len("vfine fine 0 pwl("):-1].split()[2::2]]
    spans = search.merged([*long.fine, *long.reference_fine])
    assert len(spans) == 3 and times[0] == pytest.approx(spacing) and times[-1] >= spans[-1][1]
    for start, end in spans:
        inside = [time for time in times if start - 1e-9 <= time <= end + spacing]
        assert inside[0] == pytest.approx(max(start, spacing)) and inside[-1] >= end
        assert all(later - earlier == pytest.approx(spacing) for earlier, later in zip(inside, inside[1:]))
    # the long capture's late time is read on its timer, set before its transient
    at = lines.index("meas tran late0_1 find v(q) when v(timer)=$late1")
    assert lines[at - 3].startswith("alter @vtimer[pwl]") and lines[at - 2].startswith("tran")


def test_the_stopped_capture_counts_its_data_and_read_out_from_its_shift():
    search_ = Bisection(WHERE, 0.1, 0.102)
    short, long = setup_captures("fall", 0.031, 0.861, 0.031, 0.1, 0.3)
    assert long.shift == pytest.approx(search.STOPPED_NS - 0.9) and short.shift is None
    lines = search_deck(["* test"], FRAME, [short, long], search_, 6)[0].splitlines()
    delays = [line for line in lines if line.startswith("alter @vpin_d[td]")]
    assert delays == ["alter @vpin_d[td] = 0", f"alter @vpin_d[td] = {long.shift:.10g}e-9"] * 2
    # the data corners after the first count from the shift, a few ns each, so six digits keep them to 10 fs
    reference = next(line for line in lines[lines.index(delays[1]) - 3:] if line.startswith("alter @vpin_d[pwl]"))
    times = [float(word.rstrip("n")) for word in reference.split("[ ")[1].split(" ]")[0].split()[::2]]
    assert times[0] == 0.0 and all(0.0 < time < 10.0 for time in times[1:])
    assert times[1] == pytest.approx(long.reference[1][0] - long.shift)
    moved = [line for line in lines if line.startswith("let t") and "* m" in line]
    assert moved[2] == f"let t1 = {long.edge - 0.031 / 2 - long.shift:.10g}e-9 + -1 * m"
    assert f"meas tran ref1 find v(timer) when v(q)=0.6 fall=1 td={long.before:.10g}n" in lines
    assert f"let p = {long.edge - long.shift:.10g} + 1.1 * (ref1 - {long.reference_edge - long.shift:.10g})" in lines


def test_the_stopped_reference_delay_is_read_on_its_timer():
    search_ = Bisection(WHERE, 0.1, 0.102)
    captures = setup_captures("rise", 0.161, 0.161, 0.031, 0.1, 0.3)
    found = found_of(search_, captures, [[(1.2, 1.2), (1.2, 1.2)]])
    # 0.5 ns after the edge on the timer, which starts at the shift
    long = captures[1]
    assert verdicts(found, FRAME, captures, search_, WHERE)[2][1] == pytest.approx(0.5)
    found["ref1"] = long.reference_edge - long.shift - 0.1
    with pytest.raises(SearchError, match="reference capture.*does not store 1"):
        verdicts(found, FRAME, captures, search_, WHERE)


@pytest.mark.parametrize("spans", [[(3.0, 4.0), (0.0, 1.0), (0.5, 2.0)], [(0.5, 2.0), (3.0, 4.0), (0.0, 1.0)]])
def test_overlapping_spans_are_joined_in_any_order(spans):
    assert search.merged(spans) == [(0.0, 2.0), (3.0, 4.0)]


def test_a_deck_without_a_long_capture_has_no_breakpoint_source():
    deck, _ = search_deck(["* test"], FRAME, captures_of(), Bisection(WHERE, 0.1, 0.102), 25)
    assert "vfine" not in deck


@pytest.mark.parametrize("levels", [[(1.2, 1.2), (0.5, 1.2)], [(0.5, 1.2), (1.2, 1.2)]])
def test_a_try_passes_only_where_both_histories_capture(levels):
    search_ = Bisection(WHERE, 0.1, 0.102)
    captures = setup_captures("rise", 0.161, 0.161, 0.031, 0.1, 0.3)
    found = found_of(search_, captures, [levels])
    assert verdicts(found, FRAME, captures, search_, WHERE)[1] == [False]
    found = found_of(search_, captures, [[(1.2, 1.2), (1.2, 1.2)]])
    assert verdicts(found, FRAME, captures, search_, WHERE)[1] == [True]


def test_breakpoints_cover_their_spans_a_step_apart():
    assert search.breakpoints([(1.0, 1.02)], 6) == "1n 0 1.006n 0 1.012n 0 1.018n 0 1.024n 0"
    assert search.breakpoints([(0.0, 0.012), (1.0, 1.018)], 6) == "0.006n 0 0.012n 0 1n 0 1.006n 0 1.012n 0 1.018n 0"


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
def test_every_capture_of_the_grid_is_drawn_with_corners_in_order(corner):
    grid = kit_grid(corner)
    ramp = lambda slew: sequential.ramp_of(slew, grid.thresholds)
    fast = ramp(grid.slews[0])
    for data_slew in grid.data_slews:
        for clock_slew in grid.clock_slews:
            for kind, make in (("setup", setup_captures), ("hold", hold_captures)):
                low, high = sequential.bracket_start(kind, ramp(data_slew), ramp(clock_slew))
                for shift in (0.0, -2 * (high - low), 2 * (high - low)):
                    for edge in ("rise", "fall"):
                        check_shapes(make(edge, ramp(data_slew), ramp(clock_slew), fast, low + shift, high + shift), low + shift,
                                     high + shift, WHERE)
    for slew in grid.pulse_slews:
        for which in ("high", "low"):
            for top in (ramp(slew) + 1.0, ramp(slew) + 16.0):
                check_shapes(pulse_captures(which, ramp(slew), fast, top), sequential.PULSE_FLOOR_NS, top, WHERE)


def test_a_drawing_whose_corners_turn_back_is_refused():
    capture = setup_captures("rise", 0.05, 0.05, 0.031, -0.2, 0.3)[0]
    with pytest.raises(SearchError, match=f"{WHERE}: the PWL corners .* do not rise from 0"):
        check_shapes([capture], -0.2, 5.0, WHERE)


@pytest.mark.parametrize("corner", load_corners(ROOT / LIMITS), ids=lambda corner: corner.name)
def test_first_round_of_a_flip_flop_holds_every_fixed_run_and_one_run_per_search(corner):
    grid = kit_grid(corner)
    plan = sequential.SequentialPlan(flip_flop_figures(grid).cell, corner, grid)
    runs = plan.start()
    assert len(runs) == len(grid.slews) + 2 + 2 * 2 + 2
    assert all(run.retry for run in runs if "leakage" not in run.where)


@pytest.mark.parametrize("width", [0.1, 0.5, 1.0, 2.0])
@pytest.mark.parametrize("which", ["high", "low"])
def test_a_pulse_crosses_half_the_swing_width_apart(width, which):
    capture = pulse_captures(which, 1.0, 0.031, 2.0)[0]
    points = capture.moving.at(width)
    crossings = [first[0] + (0.5 - first[1]) / (second[1] - first[1]) * (second[0] - first[0]) for first, second in zip(points, points[1:])
                 if (first[1] - 0.5) * (second[1] - 0.5) < 0]
    assert [round(at - capture.edge, 9) for at in crossings[-2:]] == ([0.0, width] if which == "high" else [-width, 0.0])
    extreme = max(level for _, level in points[-3:]) if which == "high" else min(level for _, level in points[-3:])
    assert abs(extreme - (0 if which == "low" else 1)) == pytest.approx(max(0.0, 0.5 - width / 2))


def test_a_table_is_found_along_its_diagonals_from_predicted_brackets():
    boundary = {(row, column): 0.2 + 0.1 * row - 0.04 * column for row in range(3) for column in range(3)}
    points = [[sequential.Point("setup", "rise", row, column, 0.1 * (row + 1), 0.1 * (column + 1)) for column in range(3)]
              for row in range(3)]
    midpoints = [sequential.Point("setup", "rise", None, None, 0.15, 0.15)]
    asked = []

    def start(point, key, table):
        if key[0] == "between":
            return Bisection(WHERE, 0.2, 0.4)
        if key == (0, 0):
            return Bisection(WHERE, -1.0, 1.0)
        values = table.values
        if key[0] and key[1]:
            predicted = values[(key[0], key[1] - 1)] + values[(key[0] - 1, key[1])] - values[(key[0] - 1, key[1] - 1)]
            return Bisection(WHERE, predicted - 0.03, predicted + 0.03)
        neighbour = values[(key[0] - 1, key[1])] if key[0] else values[(key[0], key[1] - 1)]
        return Bisection(WHERE, neighbour - 0.2, neighbour + 0.2)

    def deck(point, search):
        asked.append((point.row, point.column))
        where = (point.row, point.column)
        answer = boundary.get(where, 0.27)

        def judge(found):
            verdicts = []
            for _ in range(search.steps):
                verdicts.append(next_try(search, verdicts) >= answer)
            return search.replay(verdicts)[0], verdicts
        return None, judge

    table = sequential.Table("setup", points, start, deck, midpoints)
    while not table.done:
        assert table.runs_left() >= 1
        runs = table.runs()
        table.take([{}] * len(runs))
    assert table.runs_left() == 0
    for key, value in table.values.items():
        assert boundary[key] <= value <= boundary[key] + RESOLUTION_NS
    assert 0.27 <= table.between_values()[(0.15, 0.15)] <= 0.27 + RESOLUTION_NS
    first = {point: index for index, point in reversed(list(enumerate(asked)))}
    assert first[(1, 1)] > max(first[(0, 1)], first[(1, 0)])
    assert first[(None, None)] > max(first[point] for point in boundary)
    assert len(asked) == 10


# interpolation between points

INDEX = [0.0186, 0.0966, 0.51636, 2.5074]
FLAT = [[0.1] * 4 for _ in range(4)]


@pytest.mark.parametrize("short, raised", [(RESOLUTION_NS + 0.0001, True), (RESOLUTION_NS - 0.0001, False)])
def test_a_hold_short_of_its_search_by_more_than_the_resolution_raises_its_entries(short, raised):
    midpoint = ((INDEX[0] + INDEX[1]) / 2, (INDEX[0] + INDEX[1]) / 2)
    values, raise_by = sequential.raised(FLAT, INDEX, INDEX, {midpoint: 0.1 + short})
    if raised:
        assert raise_by == {entry: pytest.approx(short) for entry in ((0, 0), (1, 0), (0, 1), (1, 1))}
        assert liberty.Table(INDEX, INDEX, values).at(*midpoint) == pytest.approx(0.1 + short, abs=1e-6)
        assert values[2] == FLAT[2] and values[0][2:] == FLAT[0][2:]
    else:
        assert raise_by == {} and values == FLAT


def test_an_entry_of_two_short_cells_takes_the_larger_raise():
    points = {((INDEX[k] + INDEX[k + 1]) / 2, (INDEX[k] + INDEX[k + 1]) / 2): 0.1 + short for k, short in ((0, 0.004), (1, 0.009))}
    values, raise_by = sequential.raised(FLAT, INDEX, INDEX, points)
    assert raise_by[(1, 1)] == pytest.approx(0.009) and raise_by[(0, 0)] == pytest.approx(0.004)
    table = liberty.Table(INDEX, INDEX, values)
    for point, searched in points.items():
        assert table.at(*point) >= searched - 1e-6


def test_a_table_above_its_searches_is_left_alone():
    midpoint = ((INDEX[1] + INDEX[2]) / 2, (INDEX[1] + INDEX[2]) / 2)
    assert sequential.raised(FLAT, INDEX, INDEX, {midpoint: 0.05}) == (FLAT, {})
    assert sequential.differences(FLAT, INDEX, INDEX, {midpoint: 0.05})[midpoint] == pytest.approx(-0.05)


def test_pool_summary_counts_runs_and_their_seconds(tmp_path):
    pool = Pool(tmp_path / "runs", 2)
    pool.timings = [("ku_inv_x1 tt leakage", 1.25), ("ku_inv_x1 ss leakage", 2.0)]
    assert pool.summary() == "2 ngspice runs, 3 s of simulation on 2 workers"


# the output's edge at the least loads

def spans_found(move1, move3, column=0, start=3.0):
    """Clock deck crossings (s) of one column whose 20 % to 80 % edges take move1 and move3 ns."""
    return {f"low_move1_{column}": start * 1e-9, f"high_move1_{column}": (start + move1) * 1e-9,
            f"high_move3_{column}": (start + 5.0) * 1e-9, f"low_move3_{column}": (start + 5.0 + move3) * 1e-9}


@pytest.mark.parametrize("order", [1, -1])
def test_a_column_gets_an_edge_run_when_its_shorter_edge_is_under_the_steps(order):
    step = 20.0
    limit = sequential.EDGE_STEPS * step / 1000
    short, long = limit - 0.0001, 0.5
    found = spans_found(*(short, long)[::order])
    spans = sequential.edge_spans(found, 0, step)
    assert spans is not None and min(high - low for low, high in spans.values()) == pytest.approx(short)
    assert sequential.edge_spans(spans_found(*(limit + 0.0001, long)[::order]), 0, step) is None


def test_the_breakpoints_cover_each_edge_and_a_margin_at_a_twentieth_of_the_edge():
    spans = {"move1": (3.5, 3.52, 3.0), "move3": (8.4, 8.43, 8.0)}
    train = sequential.edge_train(spans, {"move1": 2.0, "move3": 5.0}, 20.0)
    first = [time for time in train if time < 4.0]
    assert first[0] == pytest.approx(2.5 - 0.02 - 0.02) and first[-1] >= 2.52 + 0.02 + 0.02 - 1e-9
    assert first[1] - first[0] == pytest.approx(0.001)
    later = [time for time in train if time > 4.0]
    assert later[0] == pytest.approx(5.4 - 0.03 - 0.02) and later[1] - later[0] == pytest.approx(0.0015)


def test_an_edge_of_no_length_is_refused():
    spans = {"move1": (3.5, 3.5, 3.0), "move3": (8.4, 8.43, 8.0)}
    with pytest.raises(sequential.WaveformError, match="move1 edge crosses 20 % and 80 % at once"):
        sequential.edge_train(spans, {"move1": 2.0, "move3": 5.0}, 20.0)


def test_breakpoints_of_two_edges_that_overlap_are_refused():
    spans = {"move1": (3.5, 3.52, 3.0), "move3": (3.51, 3.53, 3.0)}
    with pytest.raises(sequential.WaveformError, match="overlap"):
        sequential.edge_train(spans, {"move1": 3.0, "move3": 3.0}, 20.0)


def edge_plan(corner_name="tt"):
    corner = next(corner for corner in load_corners(ROOT / LIMITS) if corner.name == corner_name)
    grid = kit_grid(corner)
    return sequential.SequentialPlan(flip_flop_figures(grid).cell, corner, grid), grid


def clock_found(plan, grid, edge):
    """Results of each clock deck, in s, whose 20 % crossing of each move lies 0.3 ns after the move's clock edge
    starts and whose 80 % crossing edge(row, column) ns later."""
    results = []
    for row, slew in enumerate(grid.slews):
        found = {}
        for column, load in enumerate(grid.loads):
            windows = sequential.clock_sequence(plan.cell, plan.output, sequential.ramp_of(slew, grid.thresholds),
                                                sequential.ramp_of(sequential.DATA_SLEW, grid.thresholds), load, quiet=column == 0)[2]
            for name in sequential.EDGE_MOVES:
                low = windows[name][0] + 0.3
                found[f"low_{name}_{column}"], found[f"high_{name}_{column}"] = low * 1e-9, (low + edge(row, column)) * 1e-9
        results.append(found)
    return results


def first_round(plan, grid, edges, runs):
    """The runs that a plan hands after its first round, runs, whose clock decks have edges (ns) at the columns of
    edges and 1 ns at the others, and whose searches are dropped."""
    clocks = iter(clock_found(plan, grid, lambda row, column: edges.get(column, 1.0)))
    results = [next(clocks) if key[0] == "clock" else {} for key, _ in plan.fixed]
    for table in plan.tables:
        table.pending = []
    return plan.take(results + [{}] * (len(runs) - len(plan.fixed)))


def test_the_second_round_holds_an_edge_run_for_each_clock_deck_with_a_short_edge():
    plan, grid = edge_plan()
    runs = plan.start()
    assert plan.runs_left()["CLK->Q"] == len(grid.slews)
    edge = [run for run in first_round(plan, grid, {0: 0.018, 1: 0.08}, runs) if "output edge" in run.where]
    assert len(edge) == len(grid.slews) and plan.runs_left()["CLK->Q"] == 0
    # a 20 ps step takes the 80 ps edge four times, a 35 ps step does not
    assert plan.edges[("Q", 0)].keys() == {0} and plan.edges[("Q", len(grid.slews) - 1)].keys() == {0, 1}
    assert "alter @vedge[pwl]" in edge[0].deck and edge[0].deck.count("tran 1p") == 1
    assert "mid_move3_0" in edge[0].expected


def test_no_edge_run_where_every_edge_is_long():
    plan, grid = edge_plan()
    assert not [run for run in first_round(plan, grid, {}, plan.start()) if "output edge" in run.where]


def edge_round(plan, grid):
    first_round(plan, grid, {0: 0.018}, plan.start())
    starts = {name: window[0] for name, window in sequential.clock_sequence(
        plan.cell, plan.output, sequential.ramp_of(grid.slews[0], grid.thresholds),
        sequential.ramp_of(sequential.DATA_SLEW, grid.thresholds), grid.loads[0], quiet=False)[2].items()}
    return starts


@pytest.mark.parametrize("shift, edge, says", [(0.0, 0.017, None), (0.06, 0.017, "leaves the breakpoints"),
                                               (-0.06, 0.017, "leaves the breakpoints"), (0.0, 0.0035, "spans fewer than 4"),
                                               (0.0, 0.0037, None)])
def test_an_edge_run_is_read_only_where_its_edge_lies_inside_its_breakpoints(shift, edge, says):
    plan, grid = edge_plan()
    starts = edge_round(plan, grid)
    found = {}
    for name in sequential.EDGE_MOVES:
        low = starts[name] + 0.3 + shift
        found[f"low_{name}_0"], found[f"high_{name}_0"] = low * 1e-9, (low + edge) * 1e-9
    plan.found[("edge", "Q", 0)] = found
    if says is None:
        assert plan.column_results(plan.output, 0, 0)[0] is found
        assert plan.column_results(plan.output, 0, 1)[0] is plan.found[("clock", "Q", 0)]
        return
    with pytest.raises(sequential.MeasureError, match=says):
        plan.column_results(plan.output, 0, 0)
