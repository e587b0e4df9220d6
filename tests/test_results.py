import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import pytest

from kudice import function
from kudice.cellspec import FlipFlop, Pin
from kudice.characterise import __main__ as command_module
from kudice.characterise import characterise as characterise_module
from kudice.characterise.__main__ import main
from kudice.characterise.characterise import Arc, Cell, CharacteriseError, Figures, Output, Plan, Progress, characterise
from kudice.characterise.corners import DELAY_TEMPLATE, POWER_TEMPLATE, kit_grid, load_corners
from kudice.characterise.figures import Constraint
from kudice.characterise.liberty import write_library
from kudice.characterise.results import netlist_digest, read_result, result_path, write_result
from kudice.simulate.pool import Run

ROOT = Path(__file__).resolve().parents[1]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
GOOD, BAD = "ku_inv_x1", "ku_buf_x4"


@pytest.fixture(scope="module")
def corners():
    return load_corners(ROOT / "signoff" / "kudice.limits.toml")


@pytest.fixture(scope="module")
def grids(corners):
    return {corner.name: kit_grid(corner) for corner in corners}


def square(rows, columns, offset):
    return [[offset + row * 0.1 + column * 0.001 for column in range(columns)] for row in range(rows)]


def measured(cell, grid, offset=1.0):
    """Figures of a combinational cell that the Liberty writer takes, made up from offset."""
    tables = {kind: square(len(grid.slews), len(grid.loads), offset + index) for index, kind in enumerate(KINDS)}
    return Figures(cell, [Arc(output.name, pin, "negative_unate", tables) for output in cell.outputs for pin in cell.inputs],
                   {pin: {"rise": (0.003, 0.0029, 0.0031), "fall": (0.002, 0.0019, 0.0021)} for pin in cell.inputs},
                   [("!A", 30.0 * offset), ("A", 70.0)])


def made_up_inverter(netlist):
    pins = [Pin("A", "input", "signal", None, 3), Pin("Y", "output", "signal", None, 4, "!A"),
            Pin("VDD", "inout", "power", None, 5), Pin("VSS", "inout", "ground", None, 6)]
    return Cell("made_up_inv", "combinational", pins, ["A"], [Output("Y", "!A", function.parse("!A"))], "VDD", "VSS",
                netlist, 1.44, 5.04)


def made_up_flop(netlist, grid):
    pins = [Pin("D", "input", "signal", None, 3), Pin("CLK", "input", "clock", None, 4), Pin("Q", "output", "signal", None, 5, "IQ"),
            Pin("VDD", "inout", "power", None, 6), Pin("VSS", "inout", "ground", None, 7)]
    cell = Cell("made_up_dff", "flipflop", pins, ["D", "CLK"], [Output("Q", "IQ", function.parse("IQ"))], "VDD", "VSS",
                netlist, 9.6, 5.04, ff=FlipFlop("IQ", "CLK", "D", 8))
    tables = {kind: square(len(grid.slews), len(grid.loads), index) for index, kind in enumerate(KINDS)}
    constraint = {kind: square(len(grid.data_slews), len(grid.clock_slews), 0.05) for kind in ("rise_constraint", "fall_constraint")}
    figures = Figures(cell, [Arc("Q", "CLK", "non_unate", tables, "rising_edge")],
                      {pin: {"rise": (0.002, 0.001, 0.003), "fall": (0.002, 0.001, 0.003)} for pin in cell.inputs},
                      [("!CLK&!D&!Q", 40.0), ("CLK&D&Q", 50.0)],
                      [Constraint("D", "CLK", "setup_rising", constraint), Constraint("D", "CLK", "hold_rising", constraint)],
                      {"CLK": {"rise_constraint": [0.1] * len(grid.pulse_slews), "fall_constraint": [0.2] * len(grid.pulse_slews)}},
                      {"CLK": [("", [0.01] * len(grid.slews), [0.02] * len(grid.slews))],
                       "D": [("CLK", [0.001] * len(grid.slews), [0.002] * len(grid.slews)),
                             ("!CLK", [0.003] * len(grid.slews), [0.004] * len(grid.slews))]})
    return cell, figures


def liberty_text(corner, grid, figures):
    return write_library(corner, grid, [figures], (DELAY_TEMPLATE, POWER_TEMPLATE), "a test")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "made_up.spice"
    path.write_text(".subckt made_up A Y VDD VSS\n.ends\n")
    return path


# a result file written and read back

@pytest.mark.parametrize("kind", ["inverter", "flip-flop"])
def test_a_result_read_back_gives_the_same_figures_and_liberty(tmp_path, corners, grids, netlist, kind):
    corner = corners[0]
    grid = grids[corner.name]
    if kind == "inverter":
        cell = made_up_inverter(netlist)
        figures = measured(cell, grid)
    else:
        cell, figures = made_up_flop(netlist, grid)
    path = result_path(tmp_path / "char", cell.name, corner.name)

    write_result(path, figures, corner, 8, 12.3456, netlist_digest(netlist))
    found = read_result(path, cell, corner, grid)

    assert found.figures == figures
    assert liberty_text(corner, grid, found.figures) == liberty_text(corner, grid, figures)
    assert (found.runs, found.seconds, found.netlist_sha256) == (8, 12.346, netlist_digest(netlist))
    assert not list(path.parent.glob("*.part"))


# missing and garbled result files

def drop(name):
    def change(document):
        del document["figures"][name]
    return change


def without_top(name):
    def change(document):
        del document[name]
    return change


def setting(change_figures):
    def change(document):
        change_figures(document["figures"])
    return change


@pytest.mark.parametrize("change, message", [
    (drop("leakage"), "figures have no leakage"),
    (drop("arcs"), "figures have no arcs"),
    (without_top("netlist_sha256"), "no netlist_sha256"),
    (without_top("figures"), "no figures"),
    (setting(lambda found: found.update(arcs="A->Y")), "figures.arcs is a text, not a list"),
    (setting(lambda found: found["arcs"][0].pop("tables")), r"figures.arcs\[0\] \(Arc\): no tables"),
    (setting(lambda found: found["arcs"][0].update(tables=[1, 2])), r"figures.arcs\[0\] \(Arc\).tables is a list, not a dict"),
    (setting(lambda found: found["arcs"][0].update({"@dataclass": "Cell"})), "'Cell' is not a record of figures.py"),
    (setting(lambda found: found["capacitance"].update(A=5)), r"do not make a Liberty cell \(TypeError"),
    (setting(lambda found: found["capacitance"].pop("A")), r"do not make a Liberty cell \(KeyError"),
    (setting(lambda found: found["arcs"][0]["tables"]["cell_rise"].pop()), "cell_rise TIMING_DELAY_7x7ds1: the table does not fit"),
    (setting(lambda found: found.update(extra=[])), "figures have an unknown field extra"),
    (lambda document: document.update(cell="ku_other"), "results of 'ku_other', not of made_up_inv"),
    (lambda document: document.update(netlist_sha256="0" * 64), "is now"),
    (lambda document: document["corner"].update(vdd=1.0), "measured at the corner"),
    (lambda document: document.update(runs="8"), "runs is '8', not a count"),
])
def test_a_garbled_result_is_refused_naming_the_file(tmp_path, corners, grids, netlist, change, message):
    corner = corners[0]
    cell = made_up_inverter(netlist)
    path = result_path(tmp_path, cell.name, corner.name)
    write_result(path, measured(cell, grids[corner.name]), corner, 8, 1.0, netlist_digest(netlist))
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))

    with pytest.raises(CharacteriseError, match=f"^{re.escape(str(path))}: .*{message}"):
        read_result(path, cell, corner, grids[corner.name])


@pytest.mark.parametrize("text, message", [("", r":1: not JSON"), ('{"cell": "made_up_inv",\n', r":2: not JSON"),
                                           ("[1, 2]", ": not a JSON object"), ('{"runs": NaN}', ": NaN is not a figure")])
def test_a_result_that_is_not_json_is_refused_naming_the_file(tmp_path, corners, grids, netlist, text, message):
    path = tmp_path / "tt.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=f"^{re.escape(str(path))}{message}"):
        read_result(path, made_up_inverter(netlist), corners[0], grids[corners[0].name])


def test_a_missing_result_is_refused_naming_the_file(tmp_path, corners, grids, netlist):
    path = tmp_path / "made_up_inv" / "tt.json"
    with pytest.raises(CharacteriseError, match=f"^{re.escape(str(path))}: no results of made_up_inv at tt"):
        read_result(path, made_up_inverter(netlist), corners[0], grids[corners[0].name])


# the commands, with a stand-in for ngspice and a plan of three runs an arc

FAKE_NGSPICE = """#!{python}
import sys
deck = open("deck.sp").read()
if "garbled" in deck:
    print("Error: unknown subckt: xdut")
    sys.exit(1)
print("KU value 1")
"""


class FakePlan:
    """Three runs of each pin to output arc and one of leakage, each a deck that holds the netlist."""

    def __init__(self, cell, corner, grid):
        self.cell, self.corner, self.grid = cell, corner, grid
        deck = Path(cell.netlist).read_text()
        self.runs = [Run(f"{cell.name} {corner.name} {pin}->{output.name} at transition {slew:g} ns", deck, ("value",))
                     for output in cell.outputs for pin in cell.inputs for slew in (0.1, 0.2, 0.3)]
        self.runs.append(Run(f"{cell.name} {corner.name} leakage", deck, ("value",)))
        self.results = []

    def start(self):
        return list(self.runs)

    def take(self, results):
        self.results = results
        return []

    def figures(self, results):
        return measured(self.cell, self.grid, sum(found["value"] for found in results))


@pytest.fixture
def bench(tmp_path, monkeypatch, grids):
    monkeypatch.setattr(command_module, "kit_grid", lambda corner: grids[corner.name])
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(characterise_module, "Plan", FakePlan)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / f"{GOOD}.spice").write_text(f".subckt {GOOD} A Y VDD VSS\n.ends\n")
    (extracted / f"{BAD}.spice").write_text("garbled\n")
    return tmp_path


def command(bench, step, cells, *extra):
    return main([step, *cells, "--extracted", str(bench / "extracted"), "--lef", str(ROOT / "lef"), "--results", str(bench / "char"),
                 "--workers", "2", *extra])


@pytest.mark.parametrize("cells", [[GOOD, BAD], [BAD, GOOD]])
def test_a_failing_cell_leaves_the_results_of_the_other(bench, capsys, corners, cells):
    stale = result_path(bench / "char", BAD, "tt")
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")

    status = command(bench, "results", cells)

    out, error = capsys.readouterr()
    assert status == 1
    [line] = error.splitlines()
    assert line.startswith(f"kudice.characterise: error: {BAD}: {BAD} ") and "ngspice exited with 1: Error: unknown subckt" in line
    deck = Path(re.search(r"\(deck in (\S+)\)$", line).group(1))
    assert "garbled" in (deck / "deck.sp").read_text()
    assert not list((bench / "char" / BAD).glob("*.json"))
    for corner in corners:
        path = result_path(bench / "char", GOOD, corner.name)
        assert json.loads(path.read_text())["runs"] == 4
        assert f"kudice.characterise: {GOOD} {corner.name}: 4 ngspice runs, " in out
        assert f"kudice.characterise: {GOOD} {corner.name} A->Y done, " in out

    status = command(bench, "lib", cells, "--out", str(bench / "lib"))

    _, error = capsys.readouterr()
    assert status == 1
    assert error.splitlines() == [f"kudice.characterise: error: {BAD}: {result_path(bench / 'char', BAD, 'tt')}: no results of {BAD} "
                                  f"at tt (python3 -m kudice.characterise results {BAD})"]
    for corner in corners:
        text = (bench / "lib" / f"{corner.library}.lib").read_text()
        assert f"cell ({GOOD})" in text and f"cell ({BAD})" not in text


def test_lib_refuses_a_garbled_result_naming_the_file(bench, capsys):
    assert command(bench, "results", [GOOD]) == 0
    path = result_path(bench / "char", GOOD, "ss")
    path.write_text(path.read_text()[:100])
    capsys.readouterr()

    status = command(bench, "lib", [GOOD], "--out", str(bench / "lib"))

    assert status == 1
    assert capsys.readouterr().err.startswith(f"kudice.characterise: error: {GOOD}: {path}:")
    assert not (bench / "lib").exists() or not list((bench / "lib").iterdir())


def test_the_run_folder_may_not_hold_the_results(bench, capsys):
    status = command(bench, "results", [GOOD], "--runs", str(bench / "char"))
    assert status == 1 and "would hold the results of ku_inv_x1" in capsys.readouterr().err


# progress

class ListPool:
    """Runs that end in the given order, each with the value 1."""

    def __init__(self):
        self.timings = []

    def run_all(self, runs, finished=None, group=None):
        results = []
        for run in runs:
            results.append({"value": 1.0})
            finished(run, results[-1])
        return results


def test_progress_names_the_cell_and_arc_and_counts_runs(netlist, corners, grids):
    corner = corners[0]
    lines = []
    plan = Plan(made_up_inverter(netlist), corner, grids[corner.name])
    runs = plan.start()
    progress = Progress(lines.append)
    progress.hand(plan, runs)
    for run in runs:
        progress.finished(run, {})

    count = len(runs)
    assert lines == [f"made_up_inv tt A->Y done, {count - 1} of {count} runs, 1 left",
                     f"made_up_inv tt leakage done, {count} of {count} runs, 0 left"]


class RoundsPlan:
    """A clock arc of one run, and a table searched in three rounds of one run each."""

    def __init__(self, cell, corner, grid):
        self.cell, self.corner = cell, corner
        self.round = 0
        self.results = []

    def batch(self):
        table = [Run(f"{self.cell.name} {self.corner.name} setup_rising D rise at D transition 0.1 ns", "", ("value",))]
        clock = [Run(f"{self.cell.name} {self.corner.name} CLK->Q at transition 0.1 ns", "", ("value",))]
        return (clock if self.round == 0 else []) + (table if self.round < 3 else [])

    def start(self):
        return self.batch()

    def take(self, results):
        self.round += 1
        return self.batch()

    def figures(self, results):
        return Figures(self.cell)


class EstimatingPlan(RoundsPlan):
    def runs_left(self):
        return {"setup_rising D rise": 2 - self.round} if self.round < 2 else {}


@pytest.mark.parametrize("kind, lines", [
    (RoundsPlan, ["made_up_inv tt CLK->Q done, 2 of 3 runs, at least 1 left", "made_up_inv tt setup_rising D rise done, 4 of 4 runs, 0 left"]),
    (EstimatingPlan, ["made_up_inv tt CLK->Q done, 1 of 4 runs, about 3 left", "made_up_inv tt setup_rising D rise done, 4 of 4 runs, 0 left"]),
])
def test_progress_of_a_plan_in_rounds(monkeypatch, netlist, corners, grids, kind, lines):
    monkeypatch.setattr(characterise_module, "Plan", kind)
    said = []
    found = characterise([made_up_inverter(netlist)], corners[:1], grids, ListPool(), {}, said.append)
    assert said == lines
    assert [figures.cell.name for figures in found["tt"]] == ["made_up_inv"]


class MeasuredPlan(FakePlan):
    """A plan whose figures of one cell cannot be measured."""

    def figures(self, results):
        if self.cell.name == "made_up_bad":
            raise CharacteriseError(f"made_up_bad {self.corner.name} A->Y: no cell_rise table")
        return Figures(self.cell)


@pytest.mark.parametrize("first", [True, False])
def test_a_cell_that_cannot_be_measured_is_dropped_at_every_corner(monkeypatch, netlist, corners, grids, first):
    monkeypatch.setattr(characterise_module, "Plan", MeasuredPlan)
    good, bad = made_up_inverter(netlist), dataclasses.replace(made_up_inverter(netlist), name="made_up_bad")
    failed = {}

    found = characterise([bad, good] if first else [good, bad], corners, grids, ListPool(), failed)

    assert list(failed) == ["made_up_bad"] and str(failed["made_up_bad"]) == "made_up_bad tt A->Y: no cell_rise table"
    assert {corner: [figures.cell.name for figures in listed] for corner, listed in found.items()} == {"tt": ["made_up_inv"],
                                                                                                      "ss": ["made_up_inv"]}
