import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kudice import function
from kudice.characterise import liberty
from kudice.characterise.corners import LIMITS, Corner, CornerError, kit_grid, load_corners
from kudice.characterise.measure import MeasureError, edge_figures, spread, worst
from kudice.simulate.pool import Pool, Run, SimulationError, read_results
from kudice.characterise.verilog import specify_delays

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
OUTSIDE = [(2.5075, 0.1), (0.0185, 0.1), (0.1, 0.3001), (0.1, 0.00099)]
ON_LIMITS = [(0.0186, 0.001, 0), (0.0186, 0.3, 6), (2.5074, 0.001, 60), (2.5074, 0.3, 66)]
WHERE = "ku_inv_x1 tt A->Y at transition 0.0186 ns"


@pytest.fixture(scope="module")
def corners():
    return load_corners(ROOT / LIMITS)


@pytest.fixture(scope="module")
def grid(corners):
    return kit_grid(corners[0])


# lookup limits

@pytest.fixture
def table():
    return liberty.Table(SLEWS, LOADS, [[10 * row + column for column in range(7)] for row in range(7)])


@pytest.mark.parametrize("slew, load", OUTSIDE)
def test_table_refuses_a_point_past_its_index(table, slew, load):
    with pytest.raises(liberty.LibertyError, match="outside the table's index"):
        table.at(slew, load)


@pytest.mark.parametrize("slew, load, value", ON_LIMITS)
def test_table_gives_the_entry_on_its_limits(table, slew, load, value):
    assert table.at(slew, load) == pytest.approx(value)


def test_table_reads_transition_down_and_load_across(table):
    assert table.at(0.0966, 0.001) == pytest.approx(10)
    assert table.at((0.0966 + 0.174) / 2, 0.0234) == pytest.approx(16)


def test_table_of_one_variable_reads_its_one_row():
    library = liberty.parse('library (x) { cell (c) { pin (a) { timing () { cell_rise (t) { index_1 ("0.1, 0.2, 0.3"); '
                            'values ("1, 2, 4"); } } } } }')
    found = liberty.table(library.one("cell", "c").one("pin", "a").one("timing").one("cell_rise"), library)
    assert (found.at(0.1, 0.0), found.at(0.25, 0.0), found.at(0.3, 0.0)) == (1, 3, 4)


def test_table_of_one_transition_reads_across_loads():
    assert liberty.Table([0.1], [0.01, 0.02], [[1.0, 2.0]]).at(0.1, 0.015) == 1.5


@pytest.mark.parametrize("slew, load", OUTSIDE)
def test_grid_refuses_a_point_past_the_kit_limits(grid, slew, load):
    with pytest.raises(CornerError, match="lies outside"):
        grid.check(slew, load)


@pytest.mark.parametrize("slew, load", [point[:2] for point in ON_LIMITS])
def test_grid_takes_a_point_on_the_kit_limits(grid, slew, load):
    grid.check(slew, load)


def test_both_corners_keep_the_kit_index_and_thresholds(corners):
    for corner in corners:
        grid = kit_grid(corner)
        assert (grid.slews, grid.loads, grid.max_transition, grid.max_capacitance) == (SLEWS, LOADS, 2.5074, 0.3)
        assert grid.thresholds["slew_lower_threshold_pct_fall"] == 20 and grid.thresholds["slew_upper_threshold_pct_rise"] == 80


def test_kit_liberty_without_the_delay_template_names_the_file(corners):
    with pytest.raises(liberty.LibertyError, match="specify.lib.*TIMING_DELAY_7x7ds1"):
        kit_grid(corners[0], CASES / "specify.lib")


# worst, spread and edge figures

def test_worst_takes_the_greatest_in_either_order():
    first, second = [[1.0, 5.0], [3.0, 2.0]], [[4.0, 2.0], [3.0, 6.0]]
    assert worst([first, second]) == worst([second, first]) == [[4.0, 5.0], [3.0, 6.0]]


def test_worst_refuses_tables_of_different_shapes():
    with pytest.raises(MeasureError):
        worst([[[1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]]])


def test_spread_in_either_order():
    assert spread([0.002, 0.003, 0.001]) == pytest.approx((0.002, 0.001, 0.003))
    assert spread([0.001, 0.003, 0.002]) == pytest.approx((0.002, 0.001, 0.003))


def measures(out, input_charge):
    start, end = (0.0, 1.2) if out == "rise" else (1.2, 0.0)
    low, high = (1.1e-9, 1.6e-9) if out == "rise" else (1.6e-9, 1.1e-9)
    return {"start_t": start, "end_t": end, "trig_t": 1.0e-9, "mid_t": 1.3e-9, "low_t": low, "high_t": high,
            "supply_t": -5e-14, "rest_t": -1e-9, "input_t": input_charge}


def test_edge_figures_of_a_rising_output():
    edge = edge_figures(measures("rise", -2.4e-15), "t", "rise", "rise", 1.2, 0.01, 2.0, 1.0, WHERE)
    assert (edge.delay, edge.transition) == (pytest.approx(0.3), pytest.approx(0.5))
    assert edge.energy == pytest.approx(0.06 - 2.4e-6 - 0.0144)
    assert edge.input_capacitance == pytest.approx(0.002)


def test_edge_figures_of_a_falling_output():
    edge = edge_figures(measures("fall", 1.2e-15), "t", "fall", "fall", 1.2, 0.01, 2.0, 0.5, WHERE)
    assert (edge.delay, edge.transition) == (pytest.approx(0.3), pytest.approx(1.0))
    assert edge.energy == pytest.approx(0.06 - 2.4e-6)
    assert edge.input_capacitance == pytest.approx(0.001)


@pytest.mark.parametrize("out, change, message", [
    ("rise", {"start_t": 0.1}, "starts at"),
    ("fall", {"start_t": 1.0}, "starts at"),
    ("rise", {"end_t": 1.1}, "end of the window"),
    ("fall", {"end_t": 0.1}, "end of the window"),
    ("rise", {"low_t": 1.6e-9, "high_t": 1.1e-9}, "wrong order"),
    ("fall", {"low_t": 1.1e-9, "high_t": 1.6e-9}, "wrong order"),
    ("rise", {"input_t": 0.0}, "not a positive charge"),
    ("rise", {"input_t": 2.4e-15}, "not a positive charge"),
])
def test_edge_figures_refuse_a_bad_edge(out, change, message):
    with pytest.raises(MeasureError, match=message) as error:
        edge_figures({**measures(out, -2.4e-15), **change}, "t", "rise", out, 1.2, 0.01, 2.0, 1.0, WHERE)
    assert WHERE in str(error.value)


# ngspice results

def test_results_are_read_as_numbers():
    found = read_results("No. of Data Rows : 511\nKU trig 1.00000E-09\nKU mid -2\n", ("trig", "mid"), WHERE)
    assert found == {"trig": 1e-9, "mid": -2.0}


@pytest.mark.parametrize("log, message", [
    ("KU trig 1e-09\n", "printed no mid"),
    ("KU trig 1e-09\nKU mid \n", "no value"),
    ("KU trig 1e-09\nKU mid\n", "no value"),
    ("KU trig 1e-09\nKU mid 1.2.3\n", "no value"),
    ("KU trig 1e-09\nKU mid nan\n", "no value"),
    ("KU trig 1e-09\nKU mid 1e-09\nKU trig 2e-09\n", "printed twice"),
    ("Error: no such vector as v(nowhere).\nKU trig 1e-09\nKU mid 1e-09\n", "no such vector"),
    (" meas tran mid when v(out)=2 rise=1 failed!\nKU trig 1e-09\nKU mid 1e-09\n", "failed!"),
])
def test_results_refuse_a_missing_or_garbled_value(log, message):
    with pytest.raises(SimulationError, match=message) as error:
        read_results(log, ("trig", "mid"), WHERE)
    assert WHERE in str(error.value)


def test_pool_runs_decks_side_by_side(tmp_path):
    deck = (CASES / "rc_settles.sp").read_text()
    found = Pool(tmp_path, workers=2).run_all([Run("first", deck, ("mid",)), Run("second", deck, ("mid",))])
    assert [1.2e-9 < result["mid"] < 1.3e-9 for result in found] == [True, True]


def test_pool_counts_the_cpu_time_of_each_run_not_its_wall_time(tmp_path, monkeypatch):
    # a stand-in for ngspice that computes for about 0.3 s of CPU and then waits 0.6 s
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!{sys.executable}\nimport time\nend = time.process_time() + 0.3\nwhile time.process_time() < end:\n"
                    "    pass\ntime.sleep(0.6)\nprint('KU mid 1e-9')\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    pool = Pool(tmp_path / "runs", workers=1)
    pool.run_all([Run("burn", "* stand-in\n", ("mid",))])
    (where, seconds), = pool.timings
    assert where == "burn" and 0.25 <= seconds <= 0.5, seconds


def test_pool_raises_on_a_failing_deck_naming_where(tmp_path):
    runs = [Run("rc settles", (CASES / "rc_settles.sp").read_text(), ("mid",)),
            Run(WHERE, (CASES / "rc_never_crosses.sp").read_text(), ("mid",))]
    with pytest.raises(SimulationError, match=f"^{WHERE}: ngspice says") as error:
        Pool(tmp_path, workers=2).run_all(runs)
    assert "worker" in str(error.value)


def test_pool_in_groups_stops_the_failing_group_alone(tmp_path):
    bad, good = ((CASES / name).read_text() for name in ("rc_never_crosses.sp", "rc_settles.sp"))
    runs = [Run("bad first", bad, ("mid",)), Run("bad second", good, ("mid",)), Run("good first", good, ("mid",)),
            Run("good second", good, ("mid",))]
    seen = []

    found = Pool(tmp_path, workers=1).run_all(runs, lambda run, result: seen.append(run.where), lambda run: run.where.split()[0])

    assert isinstance(found[0], SimulationError) and str(found[0]).startswith("bad first: ngspice says")
    assert str(found[0]).endswith(f"(deck in {tmp_path / 'failed0'})")
    assert (tmp_path / "failed0" / "where.txt").read_text() == "bad first\n"
    assert found[1] is None and [1.2e-9 < result["mid"] < 1.3e-9 for result in found[2:]] == [True, True]
    assert seen == ["bad first", "good first", "good second"]


def test_pool_of_one_worker_raises_rather_than_waits_for_ever(tmp_path):
    # in a child process, so that a worker waiting for a run folder cannot hang the test session
    code = ("import sys; from pathlib import Path; from kudice.simulate.pool import Pool, Run\n"
            "bad, good = (Path(sys.argv[2], name).read_text() for name in ('rc_never_crosses.sp', 'rc_settles.sp'))\n"
            "Pool(sys.argv[1], workers=1).run_all([Run('bad deck', bad, ('mid',)), Run('good deck', good, ('mid',))] * 2)\n")
    result = subprocess.run([sys.executable, "-c", code, str(tmp_path / "runs"), str(CASES)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1 and "SimulationError: bad deck: ngspice says" in result.stderr
    assert (tmp_path / "runs" / "worker0" / "where.txt").read_text() == "bad deck\n"


# Liberty reader

def test_garbled_liberty_file_names_file_and_line():
    with pytest.raises(liberty.LibertyError, match=r"garbled\.lib:4: attribute area has no ';'"):
        liberty.read(CASES / "garbled.lib")


@pytest.mark.parametrize("text, line", [
    ("library (x) {\n  cell (y) {\n", 2),
    ("library (x) {\n  area : 1 /* never closed;\n}\n", 2),
    ('library (x) {\n  area : "1;\n}\n', 2),
    ("library (x) {\n  area 1;\n}\n", 2),
    ("library (x) {\n}\n}\n", 3),
    ("cell (x) {\n}\n", 1),
    ("", 1),
])
def test_garbled_liberty_text_names_the_line(text, line):
    with pytest.raises(liberty.LibertyError, match=f"^case.lib:{line}: "):
        liberty.parse(text, "case.lib")


def test_missing_liberty_file_names_the_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match=f"{tmp_path / 'absent.lib'}: cannot read"):
        liberty.read(tmp_path / "absent.lib")


def test_specify_delays_take_rise_and_fall_at_the_specify_point():
    library = liberty.read(CASES / "specify.lib")
    cell = library.one("cell", "ku_nand2_x1")
    assert specify_delays(library, cell, "Y") == [("A", 0.022, 0.122), ("B", 0.052, 0.152)]
    with pytest.raises(liberty.LibertyError, match="no entry at index"):
        specify_delays(library, cell, "Y", (3, 0))


# limits and corners

def test_locked_corners_name_their_libraries(corners):
    assert [corner.library for corner in corners] == ["kudice_tt_1p20V_25C", "kudice_ss_1p08V_125C"]
    assert Corner("ff", "ff", 1.32, -40).library == "kudice_ff_1p32V_m40C"


@pytest.mark.parametrize("name", ["garbled.toml", "no_corner.toml", "corner_not_a_list.toml", "corner_without_vdd.toml",
                                  "absent.toml"])
def test_bad_limits_file_names_the_file(name):
    with pytest.raises(CornerError, match=f"^{CASES / name}: "):
        load_corners(CASES / name)


def test_corner_without_a_kit_liberty_is_refused():
    with pytest.raises(CornerError, match="no kit Liberty"):
        Corner("nokit", "tt", 1.2, 25).kit_liberty


# boolean functions

@pytest.mark.parametrize("text, expected", [
    ("A&B|C", lambda a, b, c: a & b | c),
    ("A|B&C", lambda a, b, c: a | b & c),
    ("A+B*C", lambda a, b, c: a | b & c),
    ("!A^B", lambda a, b, c: (1 - a) ^ b),
    ("A B^C", lambda a, b, c: a & (b ^ c)),
    ("A|B'", lambda a, b, c: a | (1 - b)),
    ("(A|B)'C", lambda a, b, c: (1 - (a | b)) & c),
    ("!A'", lambda a, b, c: a),
    (" A & !B ", lambda a, b, c: a & (1 - b)),
])
def test_function_precedence(text, expected):
    tree = function.parse(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function.evaluate(tree, {"A": a, "B": b, "C": c}) == expected(a, b, c), (a, b, c)


def test_function_as_verilog():
    assert function.verilog(function.parse("A B'|C")) == "((A & ~B) | C)"


@pytest.mark.parametrize("text, pin, inputs, states, sense", [
    ("!A", "A", ["A"], [({}, "fall")], "negative_unate"),
    ("A", "A", ["A"], [({}, "rise")], "positive_unate"),
    ("A^B", "A", ["A", "B"], [({"B": 0}, "rise"), ({"B": 1}, "fall")], "non_unate"),
    ("!(A&B)", "A", ["A", "B"], [({"B": 1}, "fall")], "negative_unate"),
    ("!(A&B)", "B", ["A", "B"], [({"A": 1}, "fall")], "negative_unate"),
])
def test_side_states_and_sense(text, pin, inputs, states, sense):
    found = function.side_states(function.parse(text), pin, inputs)
    assert found == states and function.sense(found) == sense


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A$B", "", "&A", "A!", "2A"])
def test_garbled_function_is_refused(text):
    with pytest.raises(function.FunctionError):
        function.parse(text)
