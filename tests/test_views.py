import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kudice.cellspec import CellSpecError, FlipFlop, Pin, read_cellspec
from kudice import function
from kudice.characterise import liberty
from kudice.characterise.characterise import Arc, Cell, Figures, Output, characterise, load_cell
from kudice.characterise.corners import DELAY_TEMPLATE, POWER_TEMPLATE, kit_grid, load_corners
from kudice.characterise.sequential import SearchError
from kudice.characterise.verilog import SPECIFY_POINT, module, write_model
from kudice.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "build" / "lib" / "kudice_tt_1p20V_25C.lib"
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


@pytest.fixture(scope="module")
def typical():
    corner = next(corner for corner in load_corners(ROOT / "signoff" / "kudice.limits.toml") if corner.name == "tt")
    return corner, kit_grid(corner)


def made_up_inverter():
    pins = [Pin("A", "input", "signal", None, 3), Pin("Y", "output", "signal", None, 4, "!A"),
            Pin("VDD", "inout", "power", None, 5), Pin("VSS", "inout", "ground", None, 6)]
    return Cell("made_up_inv", "combinational", pins, ["A"], [Output("Y", "!A", function.parse("!A"))], "VDD", "VSS",
                Path("none.spice"), 1.44, 5.04)


def test_written_tables_read_back_unswapped(typical):
    corner, grid = typical
    cell = made_up_inverter()
    tables = {kind: [[offset + row * 0.1 + column * 0.001 for column in range(len(grid.loads))] for row in range(len(grid.slews))]
              for offset, kind in enumerate(KINDS, 1)}
    figures = Figures(cell, [Arc("Y", "A", "negative_unate", tables)],
                      {"A": {"rise": (0.003, 0.0029, 0.0031), "fall": (0.002, 0.0019, 0.0021)}}, [("!A", 30.0), ("A", 70.0)])
    text = liberty.write_library(corner, grid, [figures], (DELAY_TEMPLATE, POWER_TEMPLATE), "a test")
    library = liberty.parse(text)
    group = library.one("cell", "made_up_inv")
    timing = group.one("pin", "Y").one("timing")
    power = group.one("pin", "Y").one("internal_power")
    for kind in KINDS:
        table = liberty.table((timing if "power" not in kind else power).one(kind), library)
        assert sum(table.values, []) == pytest.approx(sum(tables[kind], [])), kind
    pin = group.one("pin", "A")
    assert (pin.number("rise_capacitance"), pin.number("fall_capacitance")) == (0.003, 0.002)
    assert group.number("cell_leakage_power") == 50.0
    assert [(entry.attributes["when"], entry.number("value")) for entry in group.all("leakage_power")] == [("!A", 30.0), ("A", 70.0)]
    assert group.number("area") == pytest.approx(1.44 * 5.04)


def test_specify_delays_are_the_stated_entry_rise_first():
    library = liberty.read(TYPICAL)
    cell = load_cell("ku_inv_x1", ROOT / "cells", ROOT / "build" / "extracted", ROOT / "build" / "lef")
    timing = library.one("cell", "ku_inv_x1").one("pin", "Y").one("timing")
    row, column = SPECIFY_POINT
    rise = liberty.table(timing.one("cell_rise"), library).values[row][column]
    fall = liberty.table(timing.one("cell_fall"), library).values[row][column]
    assert rise != pytest.approx(fall, rel=0.01)
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in module(cell, library)
    assert (liberty.table(timing.one("cell_rise"), library).index_1[row], liberty.table(timing.one("cell_rise"), library).index_2[column]) \
        == (0.0966, 0.0234)


def test_failed_simulation_leaves_no_results(tmp_path):
    extracted, results = tmp_path / "extracted", tmp_path / "char"
    extracted.mkdir()
    (extracted / "ku_inv_x1.spice").write_text(".subckt ku_inv_x1 A Y VDD VSS\nX0 Y A VDD VDD no_such_model w=1u l=0.13u\n.ends\n")
    stale = results / "ku_inv_x1" / "tt.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "results", "ku_inv_x1", "--extracted", str(extracted),
                             "--results", str(results)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"error: ku_inv_x1: ku_inv_x1 (tt|ss) (A->Y at transition [\d.]+ ns|leakage): ", result.stderr), result.stderr
    assert not list(stale.parent.iterdir())


def test_missing_netlist_names_the_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "results", "ku_inv_x1", "--extracted", str(tmp_path),
                             "--results", str(tmp_path / "char")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{tmp_path / 'ku_inv_x1.spice'}: no extracted netlist" in result.stderr


def test_output_without_function_stops_characterisation(tmp_path):
    sources = tmp_path / "cells"
    sources.mkdir()
    (sources / "ku_inv_x1.cdl").write_text((ROOT / "cells" / "ku_inv_x1.cdl").read_text())
    (sources / "ku_inv_x1.yaml").write_text((ROOT / "cells" / "ku_inv_x1.yaml").read_text().replace(', function: "!A"', ""))
    with pytest.raises(Exception, match=r"ku_inv_x1.yaml:5: output Y has no function"):
        load_cell("ku_inv_x1", sources, ROOT / "build" / "extracted", ROOT / "build" / "lef")


def test_function_against_the_transistors_stops_at_its_point(tmp_path):
    sources = tmp_path / "cells"
    sources.mkdir()
    (sources / "ku_inv_x1.cdl").write_text((ROOT / "cells" / "ku_inv_x1.cdl").read_text())
    (sources / "ku_inv_x1.yaml").write_text((ROOT / "cells" / "ku_inv_x1.yaml").read_text().replace('function: "!A"', 'function: "A"'))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "results", "ku_inv_x1", "--sources", str(sources),
                             "--limits", str(limits), "--results", str(tmp_path / "char")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    # whichever run fails first names its point: a measure that finds no edge, or an output that starts at the wrong rail
    assert re.search(r"error: ku_inv_x1: ku_inv_x1 tt A->Y (at transition [\d.]+ ns, input (rise|fall), load [\d.]+ pF: ngspice says: "
                     r".* failed!|(rise|fall) at transition [\d.]+ ns, load [\d.]+ pF: the output starts at)", result.stderr), result.stderr
    assert not (tmp_path / "char" / "ku_inv_x1").exists()


# cells that store a state: the model of their function alone, before they are characterised

def made_up_flop(clocked_on="CLK", next_state="D"):
    pins = [Pin("D", "input", "signal", None, 3), Pin("CLK", "input", "clock", None, 4), Pin("Q", "output", "signal", None, 5, "IQ"),
            Pin("VDD", "inout", "power", None, 6), Pin("VSS", "inout", "ground", None, 7)]
    return Cell("made_up_dff", "flipflop", pins, ["D", "CLK"], [Output("Q", "IQ", function.parse("IQ"))], "VDD", "VSS",
                Path("none.spice"), 9.6, 5.04, ff=FlipFlop("IQ", clocked_on, next_state, 8))


def test_flop_model_stores_on_the_rising_edge():
    text = module(made_up_flop(), None)

    assert "  reg IQ;" in text and "  always @(posedge CLK) IQ <= D;" in text and "  assign Q = IQ;" in text
    assert "specify" not in text


def test_flop_model_of_a_falling_edge_and_an_expression():
    text = module(made_up_flop("!CLK", "D & !R"), None)

    assert "  always @(negedge CLK) IQ <= (D & ~R);" in text


def test_clock_of_two_pins_is_refused():
    with pytest.raises(function.FunctionError, match="neither a pin nor a pin's inverse"):
        module(made_up_flop("CLK & EN"), None)


def test_flop_missing_from_the_library_is_refused():
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(str(TYPICAL))}: no cell made_up_dff$"):
        module(made_up_flop(), liberty.read(TYPICAL), TYPICAL)


def test_functional_model_says_it_has_no_delays():
    head = write_model(made_up_flop(), None, "made_up_dff.yaml", "a test").splitlines()[:2]

    assert head == ["// generated by a test from made_up_dff.yaml; edit the cell sources, not this file",
                    "// its function alone, with no delays: the cell is not characterised yet"]


@pytest.mark.parametrize("clocked_on, next_state, says", [("!CLK", "D", "clocked_on '!CLK' is not a pin"),
                                                          ("CLK", "D & CLK", "next_state 'D & CLK' is not a function of one data pin")])
def test_characteriser_refuses_a_flop_that_it_cannot_measure(clocked_on, next_state, says):
    corner = load_corners(ROOT / "signoff" / "kudice.limits.toml")[0]
    with pytest.raises(SearchError, match=f"made_up_dff: {says}"):
        characterise([made_up_flop(clocked_on, next_state)], [corner], {corner.name: kit_grid(corner)}, None)


def flop_spec(tmp_path, old, new):
    (tmp_path / "ku_dicedff_x1.cdl").write_text((ROOT / "cells" / "ku_dicedff_x1.cdl").read_text())
    text = (ROOT / "cells" / "ku_dicedff_x1.yaml").read_text()
    assert old in text
    (tmp_path / "ku_dicedff_x1.yaml").write_text(text.replace(old, new))
    return read_cellspec(tmp_path / "ku_dicedff_x1.yaml", read_cdl(tmp_path / "ku_dicedff_x1.cdl", "ku_dicedff_x1"))


def test_committed_flop_state():
    spec = read_cellspec(ROOT / "cells" / "ku_dicedff_x1.yaml", read_cdl(ROOT / "cells" / "ku_dicedff_x1.cdl", "ku_dicedff_x1"))

    assert (spec.ff.state, spec.ff.clocked_on, spec.ff.next_state) == ("IQ", "CLK", "D")


@pytest.mark.parametrize("old, new, message", [
    ("next_state: D}", "}", r"ku_dicedff_x1.yaml:\d+: ff gives state, clocked_on, next_state, each as text"),
    ("state: IQ,", "state: MA,", r"ku_dicedff_x1.yaml:\d+: ff state MA is also the name of a pin or net"),
    ("state: IQ,", "state: 'IQ & D',", r"ku_dicedff_x1.yaml:\d+: ff state 'IQ & D' is not a name"),
    ("next_state: D}", "next_state: MA}", r"ku_dicedff_x1.yaml:\d+: ff next_state 'MA' names MA, which is no input"),
    ("clocked_on: CLK,", "clocked_on: 'CLK &',", r"ku_dicedff_x1.yaml:\d+: ff: function 'CLK &'"),
    ("ff: {state: IQ, clocked_on: CLK, next_state: D}\n", "", r"ku_dicedff_x1.yaml:\d+: pin Q: function 'IQ' names IQ, which is no input"),
])
def test_garbled_flop_state_is_refused_with_its_line(tmp_path, old, new, message):
    with pytest.raises(CellSpecError, match=message):
        flop_spec(tmp_path, old, new)


def line_in(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


STORAGE = "storage: {master: [MA, MB, MC, MD], slave: [SA, SB, SC, SD]}"
HOLD = "hold: {master: high, slave: low}"


def test_committed_flop_latches():
    spec = read_cellspec(ROOT / "cells" / "ku_dicedff_x1.yaml", read_cdl(ROOT / "cells" / "ku_dicedff_x1.cdl", "ku_dicedff_x1"))

    assert spec.storage == {"master": ("MA", "MB", "MC", "MD"), "slave": ("SA", "SB", "SC", "SD")}
    assert spec.hold == {"master": "high", "slave": "low"}


# old text, new text, the text on the line named, the text on the line given as first, message
@pytest.mark.parametrize("old, new, at, first, message", [
    ("[MA, MC], kind: same", "[MA, MA], kind: same", "[MA, MA]", None, "sensitive pair MA MA names one net twice"),
    ("[MB, MD], kind: same", "[MC, MA], kind: same", "[MC, MA]", "[MA, MC]", "sensitive pair MC MA repeats the pair at line {first}"),
    ("[MB, MD], kind: same", "[MA, MC], kind: clock", "[MA, MC], kind: clock", "[MA, MC], kind: same",
     "sensitive pair MA MC repeats the pair at line {first}"),
    ("[MC, MD], kind: neighbour", "[MA,  MB], kind: neighbour", "[MA,  MB]", "[MA, MB], kind: neighbour",
     "sensitive pair MA MB repeats the pair at line {first}"),
    ("[MN_I, MP_I]", "[MN_I]", "groups:", None, "device MP_I of ku_dicedff_x1.cdl is in no group"),
    ("  - [MN_I, MP_I]\n", "", "groups:", None, "devices MN_I MP_I of ku_dicedff_x1.cdl are in no group"),
    ("[MN_I, MP_I]", "[MN_I, MP_I, MN_C1]", "[MN_C1, MP_C1", "[MN_I, MP_I, MN_C1]",
     "device MN_C1 is named twice in the groups, first at line {first}"),
    ("[MN_I, MP_I]", "[MN_I, MP_I, MN_I]", "[MN_I, MP_I, MN_I]", "[MN_I, MP_I, MN_I]",
     "device MN_I is named twice in the groups, first at line {first}"),
    ("[MN_I, MP_I]", "[MN_I, MP_I, MN_X]", "MN_X", None, "unknown device MN_X in a group"),
    ("[MN_I, MP_I]", "MN_I", "- MN_I", None, "a group is a list of device names"),
    ("[MA, MB, MC, MD]", "[MA, MB, MX, MD]", "storage:", None, "storage net MX of latch master is not a net of ku_dicedff_x1.cdl"),
    (STORAGE, "storage:\n  master: [MA, MB, MC, MD]\n  slave: [SA, SB, SX, SD]", "SX", None,
     "storage net SX of latch slave is not a net of ku_dicedff_x1.cdl"),
    ("[SA, SB, SC, SD]", "[SA, SB, SC, SD, MB]", "storage:", None, "storage net MB of latch slave is named already in latch master"),
    (STORAGE, "storage: [MA, MB, MC, MD, SA, SB, SC, SD]", "storage:", None,
     "storage maps each latch to the list of its storage nets"),
    ("master: [MA, MB, MC, MD]", "master: MA", "storage:", None, "latch master: its storage nets must be a list of nets"),
    (HOLD, "hold: {master: high}", "storage:", None, "latch slave of storage has no hold level"),
    (HOLD + "\n", "", "storage:", None, "latch master of storage has no hold level"),
    (HOLD, "hold: {master: high, slave: low, spare: high}", "hold:", None, "hold names latch spare, which storage does not list"),
    (HOLD, "hold: {master: high, slave: falling}", "hold:", None, "latch slave holds at CLK 'falling', which is neither low nor high"),
    ("compare: sg13g2_dfrbp_1", "compare: sg13g2_dfrbp_1\ncompare:  sg13g2_dfrbp_1", "compare:  ", "compare: sg13g2",
     "key compare is given twice, first at line {first}"),
])
def test_faulty_pairs_groups_and_latches_are_refused_with_their_line(tmp_path, old, new, at, first, message):
    with pytest.raises(CellSpecError) as caught:
        flop_spec(tmp_path, old, new)

    path = tmp_path / "ku_dicedff_x1.yaml"
    expected = message.format(first=first and line_in(path, first))
    assert str(caught.value) == f"{path}:{line_in(path, at)}: {expected}"


def test_spacing_refuses_a_pair_of_one_net_before_measuring(tmp_path):
    sources = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", sources)
    path = sources / "ku_dicedff_x1.yaml"
    text = path.read_text()
    assert "{nets: [MA, MC], kind: same}" in text
    path.write_text(text.replace("{nets: [MA, MC], kind: same}", "{nets: [MA, MA], kind: same}"))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_NETLIST", None)

    result = subprocess.run([sys.executable, "-m", "kudice.harden", "spacing", "ku_dicedff_x1", "--sources", str(sources),
                             "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "spacing.csv"),
                             "--template", str(ROOT / "tech" / "template.yaml")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)

    assert result.returncode != 0
    assert result.stderr == f"kudice.harden: error: ku_dicedff_x1: {path}:{line_in(path, '[MA, MA]')}: sensitive pair MA MA names one net twice\n"
    assert not (tmp_path / "spacing.csv").exists()
