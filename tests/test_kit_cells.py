import subprocess
import sys
from pathlib import Path

import pytest

from kudice.cellspec import CellSpecError, read_cellspec
from kudice.characterise import spice
from kudice.characterise.__main__ import KitCorner
from kudice.characterise.characterise import CharacteriseError, kit_view, load_kit_cell, macro_size
from kudice.characterise.corners import kit_grid, load_corners
from kudice.netlist import NetlistError, read_cdl_library

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = ROOT / "benches" / "kit"
CASES = ROOT / "tests" / "cases" / "kit"
LIBRARY = CASES / "library.cdl"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_dfrbp_1"]
FLOP = "sg13g2_dfrbp_1"


@pytest.fixture
def netlists(tmp_path):
    """Empty stand-ins for the extracted netlists, which the loader only looks for."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in KIT_CELLS:
        (folder / f"{name}.spice").write_text("")
    return folder


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_corners(ROOT / "signoff" / "kudice.limits.toml")}


@pytest.fixture(scope="module")
def grid(corners):
    return kit_grid(corners["tt"])


# descriptions of the kit's cells

@pytest.mark.parametrize("name, inputs, outputs, width", [
    ("sg13g2_inv_1", ["A"], ["Y"], 1.44),
    ("sg13g2_buf_4", ["A"], ["X"], 3.84),
    (FLOP, ["CLK", "D"], ["Q", "Q_N"], 13.92),
])
def test_each_description_loads(netlists, name, inputs, outputs, width):
    cell = load_kit_cell(name, DESCRIPTIONS, netlists)

    assert (cell.inputs, [output.name for output in cell.outputs]) == (inputs, outputs)
    assert (cell.width, cell.height) == (width, 3.78)
    assert cell.netlist == netlists / f"{name}.spice"


def test_held_pins_are_not_inputs(netlists):
    cell = load_kit_cell(FLOP, DESCRIPTIONS, netlists)

    assert cell.held == {"RESET_B": 1}
    assert "RESET_B" not in cell.inputs
    assert [output.function for output in cell.outputs] == ["IQ", "IQN"]


def faulty(tmp_path, old, new):
    """The flip-flop's description with one text changed, read against the kit's schematic."""
    text = (DESCRIPTIONS / f"{FLOP}.yaml").read_text()
    assert old in text
    path = tmp_path / f"{FLOP}.yaml"
    path.write_text(text.replace(old, new))
    return path, read_cdl_library(kit_view("cdl", "cdl"), FLOP)


HELD_LINE = 13


@pytest.mark.parametrize("new, message", [
    ("held: {Q: 1}", "held pin Q is an output, not an input"),
    ("held: {VDD: 1}", "held pin VDD is a supply, not an input"),
    ("held: {RESET_N: 1}", "held pin RESET_N is not a pin of the cell"),
    ("held: {RESET_B: 2}", "held pin RESET_B is held at '2', which is neither 0 nor 1"),
    ("held: {RESET_B: -1}", "held pin RESET_B is held at '-1', which is neither 0 nor 1"),
    ("held: {RESET_B: true}", "held pin RESET_B is held at 'true', which is neither 0 nor 1"),
    ("held: {RESET_B: 1, RESET_B: 0}", "pin RESET_B is given twice in held, first at line 13"),
    ("held: {D: 0}", "held pin D is named in ff next_state 'D', so it cannot be held"),
    ("held: {CLK: 0}", "held pin CLK is named in ff clocked_on 'CLK', so it cannot be held"),
    ("held: [RESET_B]", "held maps each held input pin to its level, 0 or 1"),
])
def test_a_bad_held_pin_is_refused_with_its_line(tmp_path, new, message):
    path, circuit = faulty(tmp_path, "held: {RESET_B: 1}", new)

    with pytest.raises(CellSpecError) as error:
        read_cellspec(path, circuit)
    assert str(error.value) == f"{path}:{HELD_LINE}: {message}"


def test_a_held_pin_named_in_an_output_function_is_refused(tmp_path):
    path, circuit = faulty(tmp_path, "function: IQN}", "function: \"!RESET_B\"}")

    with pytest.raises(CellSpecError) as error:
        read_cellspec(path, circuit)
    assert str(error.value) == f"{path}:{HELD_LINE}: held pin RESET_B is named in the function of Q_N '!RESET_B', so it cannot be held"


def test_held_levels_zero_and_one_are_taken(tmp_path):
    for level in (0, 1):
        path, circuit = faulty(tmp_path, "held: {RESET_B: 1}", f"held: {{RESET_B: {level}}}")
        assert read_cellspec(path, circuit).held == {"RESET_B": level}


def test_the_state_complement_is_named_apart_from_every_net(tmp_path):
    path, circuit = faulty(tmp_path, "state: IQ,", "state: Q_,")

    with pytest.raises(CellSpecError, match=rf"{path.name}:11: ff state Q_N is also the name of a pin or net"):
        read_cellspec(path, circuit)


# one cell of a library's schematic

def test_one_cell_is_taken_from_a_library_and_the_others_left_unread():
    circuit = read_cdl_library(LIBRARY, "nokit_inv_1")

    assert (circuit.name, circuit.ports, circuit.line) == ("nokit_inv_1", ["Y", "A", "VDD", "VSS"], 2)
    assert [(device.name, device.kind, device.width_nm) for device in circuit.devices] == [("MN0", "n", 740), ("MP0", "p", 1120)]


def test_a_cell_missing_from_a_library_is_named():
    with pytest.raises(NetlistError) as error:
        read_cdl_library(LIBRARY, "nokit_nand2_1")
    assert str(error.value) == f"{LIBRARY}: no .SUBCKT nokit_nand2_1; the file does not hold that cell"


def test_a_garbled_device_of_a_library_cell_names_its_line():
    with pytest.raises(NetlistError) as error:
        read_cdl_library(LIBRARY, "nokit_buf_1")
    assert str(error.value) == f"{LIBRARY}:11: device MN1: '74O.00n' is not a number"


def test_a_library_cell_of_no_mos_device_is_refused():
    with pytest.raises(NetlistError, match=rf"{LIBRARY.name}:17: 'DD0' in nokit_antenna is not a MOS device"):
        read_cdl_library(LIBRARY, "nokit_antenna")


@pytest.mark.parametrize("text, message", [
    (".SUBCKT nokit_inv_1 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", ":1: .SUBCKT nokit_inv_1 has no .ENDS"),
    (".SUBCKT nokit_inv_1 Y A VDD VSS\n.SUBCKT nokit_buf_1 X A VDD VSS\n.ENDS\n", ":2: a .SUBCKT inside nokit_inv_1, whose .ENDS is missing"),
    (".SUBCKT nokit_inv_1 Y A\n.ENDS\n.SUBCKT nokit_inv_1 Y A\n.ENDS\n", ":3: a second .SUBCKT nokit_inv_1, the first at line 1"),
])
def test_a_broken_library_cell_is_refused_with_its_line(tmp_path, text, message):
    path = tmp_path / "library.cdl"
    path.write_text(text)

    with pytest.raises(NetlistError) as error:
        read_cdl_library(path, "nokit_inv_1")
    assert str(error.value) == f"{path}{message}"


def test_a_missing_library_schematic_is_named(tmp_path):
    with pytest.raises(NetlistError, match=rf"{tmp_path / 'none.cdl'}: cannot read the library schematic"):
        read_cdl_library(tmp_path / "none.cdl", "nokit_inv_1")


# size from the library's abstract

def test_size_is_read_from_its_macro():
    assert macro_size(CASES / "library.lef", "nokit_inv_1") == (1.44, 3.78)
    assert macro_size(CASES / "library.lef", "nokit_buf_2") == (2.40, 3.78)


def test_a_missing_kit_macro_is_named(netlists):
    lef = CASES / "library.lef"

    with pytest.raises(CharacteriseError) as error:
        load_kit_cell("sg13g2_inv_1", DESCRIPTIONS, netlists, lef=lef)
    assert str(error.value) == f"{lef}: no MACRO sg13g2_inv_1"


def test_a_macro_without_size_names_its_line():
    lef = CASES / "library.lef"

    with pytest.raises(CharacteriseError) as error:
        macro_size(lef, "nokit_buf_1")
    assert str(error.value) == f"{lef}:10: MACRO nokit_buf_1 has no SIZE line"


def test_a_garbled_size_line_names_its_line():
    lef = CASES / "library.lef"

    with pytest.raises(CharacteriseError) as error:
        macro_size(lef, "nokit_buf_4")
    assert str(error.value) == f"{lef}:23: MACRO nokit_buf_4: the SIZE line is not 'SIZE width BY height ;'"


# the pieces of a kit cell

def test_a_missing_extracted_netlist_is_named(tmp_path):
    with pytest.raises(CharacteriseError) as error:
        load_kit_cell("sg13g2_inv_1", DESCRIPTIONS, tmp_path)
    assert str(error.value).startswith(f"{tmp_path / 'sg13g2_inv_1.spice'}: no extracted netlist")


def test_a_missing_description_is_named(tmp_path, netlists):
    with pytest.raises(CellSpecError, match=rf"{tmp_path / 'sg13g2_inv_1.yaml'}: cannot read the cell description"):
        load_kit_cell("sg13g2_inv_1", tmp_path, netlists)


def test_a_kit_cell_is_read_from_the_given_library(netlists):
    (netlists / "nokit_inv_1.spice").write_text("")

    cell = load_kit_cell("nokit_inv_1", CASES, netlists, schematic=LIBRARY, lef=CASES / "library.lef")

    assert (cell.name, cell.inputs, cell.area) == ("nokit_inv_1", ["A"], pytest.approx(1.44 * 3.78))


def test_a_kit_cell_without_the_kit_names_the_variable(monkeypatch, netlists):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        load_kit_cell("sg13g2_inv_1", DESCRIPTIONS, netlists)


# decks of a cell with a held pin

@pytest.mark.parametrize("corner_name, level, source", [("tt", 1, "1.2"), ("ss", 1, "1.08"), ("tt", 0, "0")])
def test_arc_and_leakage_decks_hold_the_pin_at_its_level(netlists, corners, grid, corner_name, level, source):
    cell = load_kit_cell(FLOP, DESCRIPTIONS, netlists)
    cell.held = {"RESET_B": level}
    corner = corners[corner_name]

    arc = spice.arc_deck(cell, corner, "D", "Q", {"CLK": 0}, "rise", grid.slews[1], grid.loads, grid.thresholds).splitlines()
    leakage = spice.leakage_deck(cell, corner, [{"CLK": 0, "D": 0}, {"CLK": 1, "D": 1}]).splitlines()

    for deck in (arc, leakage):
        assert f"vheld_reset_b reset_b 0 {source}" in deck
        assert not any(line.startswith("vpin_reset_b") for line in deck)


def test_decks_of_a_cell_without_held_pins_have_no_held_source(netlists, corners, grid):
    cell = load_kit_cell("sg13g2_inv_1", DESCRIPTIONS, netlists)

    deck = spice.arc_deck(cell, corners["tt"], "A", "Y", {}, "fall", grid.slews[1], grid.loads, grid.thresholds)
    assert "vheld" not in deck and "vheld" not in spice.leakage_deck(cell, corners["tt"], [{"A": 0}, {"A": 1}])


# the kit step

def test_kit_libraries_are_named_apart_from_the_library(corners):
    assert [KitCorner(corner.name, corner.process, corner.vdd, corner.temp).library for corner in corners.values()] \
        == ["kit_bench_tt_1p20V_25C", "kit_bench_ss_1p08V_125C"]


def test_kit_step_refuses_a_missing_cell_and_writes_nothing(tmp_path, netlists):
    out = tmp_path / "kit"

    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "kit", "nokit_nand2_1", "--extracted", str(netlists),
                             "--out", str(out), "--runs", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1
    [line] = result.stderr.splitlines()
    assert line.startswith("kudice.characterise: error: nokit_nand2_1: ") and "no .SUBCKT nokit_nand2_1" in line
    assert not out.exists() or not list(out.iterdir())
