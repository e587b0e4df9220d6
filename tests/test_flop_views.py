import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kudice import function
from kudice.cellspec import FlipFlop, Pin
from kudice.characterise import liberty
from kudice.characterise.__main__ import main
from kudice.characterise.characterise import Cell, Output, load_cell
from kudice.characterise.corners import load_corners
from kudice.characterise.datasheet import Source, comparison_library, page
from kudice.characterise.verilog import module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
FLOP = CASES / "ff.lib"
COMPARISON = CASES / "comparison"
BUILT = ROOT / "build"

# share of the way from the first to the second constraint index entry (0.0186, 0.51636 ns) at 0.0966 ns
SHARE = (0.0966 - 0.0186) / (0.51636 - 0.0186)
# the fixture's constraint tables at (D 0.0966 ns, CLK 0.0966 ns): a row step along D and a column step along CLK
SETUP_RISE = 0.05 + 0.1 * SHARE - 0.01 * SHARE
SETUP_FALL = 0.07 + 0.1 * SHARE - 0.01 * SHARE
HOLD_RISE = -0.02 - 0.02 * SHARE + 0.008 * SHARE
HOLD_FALL = -0.035 - 0.02 * SHARE + 0.008 * SHARE


def flop(name="ku_dicedff_x1", clocked_on="CLK", output="IQ"):
    pins = [Pin("D", "input", "signal", None, 3), Pin("CLK", "input", "clock", None, 4), Pin("Q", "output", "signal", None, 5, output),
            Pin("VDD", "inout", "power", None, 6), Pin("VSS", "inout", "ground", None, 7)]
    return Cell(name, "flipflop", pins, ["D", "CLK"], [Output("Q", output, function.parse(output))], "VDD", "VSS",
                Path("none.spice"), 27.84, 5.04, "sg13g2_dfrbp_1", "rising-edge flip-flop", FlipFlop("IQ", clocked_on, "D", 8))


def patched(tmp_path, marker, old, new, source=FLOP):
    """A copy of a fixture with the first old text after marker replaced."""
    text = source.read_text()
    at = text.index(marker)
    assert old in text[at:], old
    path = tmp_path / source.name
    path.write_text(text[:at] + text[at:].replace(old, new, 1))
    return path


def line_in(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


def specify(path):
    text = module(flop(), liberty.read(path), path)
    return text[text.index("  specify"):text.index("  endspecify")].splitlines()[1:]


# Verilog of a flip-flop

def test_model_of_the_fixture_takes_the_edge_delays_and_the_greater_constraints():
    assert SETUP_FALL > SETUP_RISE and HOLD_RISE > HOLD_FALL and HOLD_RISE < 0

    assert specify(FLOP) == ["    (posedge CLK => (Q +: D)) = (0.1110, 0.1310);",
                             f"    $setuphold(posedge CLK, D, {SETUP_FALL:.4f}, {HOLD_RISE:.4f});"]


def test_greater_constraint_is_taken_with_rise_and_fall_swapped(tmp_path):
    text = FLOP.read_text()
    swapped = tmp_path / "ff.lib"
    swapped.write_text(text.replace("rise_constraint", "SWAP").replace("fall_constraint", "rise_constraint").replace("SWAP", "fall_constraint"))

    assert specify(swapped) == specify(FLOP)
    assert specify(swapped)[1] == f"    $setuphold(posedge CLK, D, {SETUP_FALL:.4f}, {HOLD_RISE:.4f});"


def test_inverse_output_is_a_negative_path():
    text = module(flop(output="!IQ"), liberty.read(FLOP), FLOP)

    assert "    (posedge CLK => (Q -: D)) = (0.1110, 0.1310);" in text


@pytest.mark.parametrize("index, what", [("index_1", "data"), ("index_2", "clock")])
def test_constraint_point_just_outside_the_index_is_refused(tmp_path, index, what):
    path = patched(tmp_path, "timing_type : hold_rising", f'{index} ("0.0186,', f'{index} ("0.0967,')

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(), liberty.read(path), path)

    line = line_in(path, "timing_type : hold_rising") + 1
    assert str(caught.value) == (f"{path}:{line}: ku_dicedff_x1: {what} transition 0.0966 ns lies outside the rise_constraint index "
                                 "0.0967 to 2.5074 ns")


def test_constraint_point_on_the_first_index_entry_is_read(tmp_path):
    path = patched(tmp_path, "timing_type : hold_rising", 'index_1 ("0.0186,', 'index_1 ("0.0966,')

    assert specify(path)[1] == f"    $setuphold(posedge CLK, D, {SETUP_FALL:.4f}, {-0.02 + 0.008 * SHARE:.4f});"


def test_missing_hold_group_is_refused(tmp_path):
    text = FLOP.read_text()
    path = tmp_path / "ff.lib"
    path.write_text(re.sub(r'      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : hold_rising;.*?\n      \}\n', "", text,
                           count=1, flags=re.S))
    assert "hold_rising" not in path.read_text()

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(), liberty.read(path), path)

    assert str(caught.value) == f"{path}:{line_in(path, 'pin (D)')}: ku_dicedff_x1: pin D has no hold_rising timing group from CLK"


def test_missing_constraint_table_is_refused(tmp_path):
    path = patched(tmp_path, "timing_type : setup_rising", "fall_constraint (CONSTRAINT_4x4)", "fall_power (CONSTRAINT_4x4)")

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(), liberty.read(path), path)

    line = line_in(path, "timing_type : setup_rising") - 2
    assert str(caught.value) == f"{path}:{line}: ku_dicedff_x1: the setup_rising group has no fall_constraint"


@pytest.mark.parametrize("old, new, message", [
    ('"-0.04, -0.032, -0.024, -0.016"', '"-0.04, -0.032, x, -0.016"', r"rise_constraint values \(line {line}\): .* is not a list of numbers"),
    ('"-0.04, -0.032, -0.024, -0.016", \\\n', "", r"rise_constraint \(line {line}\) has 3 rows for an index of 4 by 4"),
])
def test_garbled_constraint_table_is_refused(tmp_path, old, new, message):
    path = patched(tmp_path, "timing_type : hold_rising", old, new)

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(), liberty.read(path), path)

    line = line_in(path, "timing_type : hold_rising") + 1
    assert re.fullmatch(re.escape(f"{path}: ku_dicedff_x1: ") + message.format(line=line), str(caught.value)), str(caught.value)


@pytest.mark.parametrize("clocked_on, new, message", [
    ("CLK", "timing_type : combinational", "pin Q has no rising_edge timing group from CLK"),
    ("!CLK", None, "pin Q has no falling_edge timing group from CLK"),
])
def test_output_without_its_clock_edge_arc_is_refused(tmp_path, clocked_on, new, message):
    path = patched(tmp_path, "pin (Q)", "timing_type : rising_edge", new) if new else FLOP

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(clocked_on=clocked_on), liberty.read(path), path)

    assert str(caught.value) == f"{path}:{line_in(path, 'pin (Q)')}: ku_dicedff_x1: {message}"


@pytest.mark.parametrize("timing_type, message", [
    ("rising_edge", "pin Q has a second rising_edge timing group from CLK"),
    ("clear", "output Q has a timing group other than rising_edge from CLK, which the model does not write"),
])
def test_second_arc_of_the_output_is_refused(tmp_path, timing_type, message):
    text = FLOP.read_text()
    start = text.index("      timing () {", text.index("pin (Q)"))
    end = text.index("      internal_power () {", start)
    path = tmp_path / "ff.lib"
    path.write_text(text[:end] + text[start:end].replace("timing_type : rising_edge", f"timing_type : {timing_type}") + text[end:])

    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(), liberty.read(path), path)

    second = [number for number, line in enumerate(path.read_text().splitlines(), 1) if "timing_type : " in line][-1] - 3
    assert str(caught.value) == f"{path}:{second}: ku_dicedff_x1: {message}"


def test_output_of_another_function_than_the_state_is_refused():
    with pytest.raises(liberty.LibertyError) as caught:
        module(flop(output="IQ & D"), liberty.read(FLOP), FLOP)

    assert str(caught.value) == f"{FLOP}: ku_dicedff_x1: output Q is IQ & D, neither the state IQ nor its inverse"


TESTBENCH = """`timescale 1ns/1ps
module bench;
  reg D = 0, CLK = 0;
  wire Q;
  ku_dicedff_x1 flop (.D(D), .CLK(CLK), .Q(Q));
  initial begin
    #5 D = 1; #5 CLK = 1; #5 $display("Q=%b", Q);
    CLK = 0; #5 D = 0; #5 $display("Q=%b", Q);
    #5 CLK = 1; #5 $display("Q=%b", Q);
    $finish;
  end
endmodule
"""


def test_written_model_compiles_and_stores_on_the_rising_edge(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    model = tmp_path / "ku_dicedff_x1.v"
    model.write_text(module(flop(), liberty.read(FLOP), FLOP))
    (tmp_path / "bench.v").write_text(TESTBENCH)

    compiled = subprocess.run(["iverilog", "-g2005", "-o", "/dev/null", str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    built = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "bench.vvp"), str(model), str(tmp_path / "bench.v")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert [line for line in run.stdout.splitlines() if line.startswith("Q=")] == ["Q=1", "Q=1", "Q=0"]


# datasheets beside the kit's cells on the same bench

@pytest.fixture(scope="module")
def corners():
    return load_corners(ROOT / "signoff" / "kudice.limits.toml")


def sources(corners, folder, command):
    found = {}
    for corner in corners:
        path = Path(folder) / f"{comparison_library(corner)}.lib"
        found[corner.name] = Source(path, liberty.read(path), command)
    return found


def kits(corners):
    return {corner.name: Source(corner.kit_liberty, liberty.read(corner.kit_liberty)) for corner in corners}


def kit_value(kit, cell, pin, related, timing_type, kind, *point):
    group = kit.library.one("cell", cell).one("pin", pin)
    timing = next(timing for timing in group.all("timing")
                  if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type)
    return liberty.table(timing.one(kind), kit.library).at(*point)


def shown(value):
    return f"{value:.4g}"


def test_flop_page_gives_every_figure_beside_the_bench_and_the_kit(tmp_path, corners):
    slow = patched(tmp_path, "pin (CLK)", '"0.011, 0.012, 0.013,', '"0.021, 0.022, 0.023,')
    libraries = {"tt": Source(FLOP, liberty.read(FLOP), "make lib"), "ss": Source(slow, liberty.read(slow), "make lib")}
    kit = kits(corners)
    text = page(flop(), libraries, sources(corners, COMPARISON, "make comparison"), kit, "ku_dicedff_x1.png")
    lines = text.splitlines()
    typical = kit["tt"]

    assert "Function: Q = IQ, where IQ stores D on the rising edge of CLK." in lines
    assert ("Figures of ku_dicedff_x1 come from the Liberty files `ff.lib`, `ff.lib` written by `make lib`" in text
            and "sg13g2_dfrbp_1 run through the same characteriser and benches, from `kit_bench_tt_1p20V_25C.lib`, "
                "`kit_bench_ss_1p08V_125C.lib` written by `make comparison`" in text
            and "the kit's Liberty files `sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`" in text)
    kit_delay = [kit_value(typical, "sg13g2_dfrbp_1", "Q", "CLK", "rising_edge", kind, 0.0966, 0.0234)
                 for kind in ("cell_rise", "rise_transition")]
    assert f"| tt | CLK to Q rise | 0.0966 | 0.0234 | 0.111 | 0.032 | 0.161 | 0.082 | {shown(kit_delay[0])} | {shown(kit_delay[1])} |" in lines
    assert "| ss | CLK to Q fall | 0.0186 | 0.001 | 0.12 | 0.015 | 0.255 | 0.0975 | " in text
    kit_setup = [kit_value(typical, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising", kind, 0.0186, 0.51636)
                 for kind in ("rise_constraint", "fall_constraint")]
    assert f"| tt | setup | D | 0.0186 | 0.51636 | 0.04 | 0.06 | 0.07 | 0.09 | {shown(kit_setup[0])} | {shown(kit_setup[1])} |" in lines
    assert "| tt | hold | D | 0.51636 | 0.0186 | -0.04 | -0.055 | -0.05 | -0.065 | " in text
    assert "| ss | hold | D | 0.0186 | 0.0186 | -0.02 | -0.035 | -0.045 | -0.0675 | " in text
    kit_pulse = [kit_value(typical, "sg13g2_dfrbp_1", "CLK", "CLK", "min_pulse_width", kind, 0.51636, 0.0)
                 for kind in ("rise_constraint", "fall_constraint")]
    assert f"| tt | 0.51636 | 0.3 | 0.31 | 0.32 | 0.33 | {shown(kit_pulse[0])} | {shown(kit_pulse[1])} |" in lines
    assert "| tt | D | 1.1 | 1.3 | 1.5 | 1.7 | 1.417 | 1.682 |" in lines
    assert "| ss | CLK | 2.2 | 2 | 3.1 | 2.9 | " in text
    assert "| tt | 19 | 38 | " in text and "| ss | 29 | 57 | " in text
    kit_leakage = [entry.number("value") for entry in typical.library.one("cell", "sg13g2_dfrbp_1").all("leakage_power")]
    assert (f"| tt | 135 | 100 to 170 | 470 | 400 to 540 | {shown(sum(kit_leakage) / len(kit_leakage))} | "
            f"{shown(min(kit_leakage))} to {shown(max(kit_leakage))} |") in lines
    assert "| ss | 135 | 100 to 170 | 705 | 600 to 810 | " in text


def test_combinational_page_has_the_bench_and_the_kit_columns(corners):
    cell = load_cell("ku_inv_x1", ROOT / "cells", BUILT / "extracted", ROOT / "lef")
    libraries = {corner.name: Source(ROOT / "lib" / f"{corner.library}.lib", liberty.read(ROOT / "lib" / f"{corner.library}.lib"), "make lib")
                 for corner in corners}
    kit = kits(corners)
    text = page(cell, libraries, sources(corners, COMPARISON, "make comparison"), kit, "ku_inv_x1.png")
    lines = text.splitlines()

    own = libraries["ss"].library.one("cell", "ku_inv_x1").one("pin", "Y").one("timing")
    mine = [liberty.table(own.one(kind), libraries["ss"].library).values[1][1] for kind in ("cell_fall", "fall_transition")]
    theirs = [kit_value(kit["ss"], "sg13g2_inv_1", "Y", "A", "combinational", kind, 0.0966, 0.0234)
              for kind in ("cell_fall", "fall_transition")]
    assert ("| Corner | Arc | Input transition (ns) | Load (pF) | Delay | Transition | Bench delay | Bench transition | Kit delay | "
            "Kit transition |") in lines
    assert (f"| ss | A to Y fall | 0.0966 | 0.0234 | {shown(mine[0])} | {shown(mine[1])} | 0.1755 | 0.135 | "
            f"{shown(theirs[0])} | {shown(theirs[1])} |") in lines
    assert re.search(r"^\| tt \| A \| [\d.]+ \| [\d.]+ \| 2\.9 \| 2\.7 \| 2\.919 \| 2\.816 \|$", text, re.M)
    assert re.search(r"^\| ss \| A \| [\d.]+ \| 90 \| 477\.8 \|$", text, re.M)
    assert "`kit_bench_tt_1p20V_25C.lib`, `kit_bench_ss_1p08V_125C.lib` written by `make comparison`" in text


def datasheets(tmp_path, comparison, capsys):
    status = main(["datasheets", "ku_inv_x1", "--extracted", str(BUILT / "extracted"), "--lef", str(ROOT / "lef"),
                   "--libraries", str(ROOT / "lib"), "--gds", str(BUILT / "gds"), "--comparison", str(comparison),
                   "--out", str(tmp_path / "datasheets")])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("missing", ["kit_bench_tt_1p20V_25C.lib", "kit_bench_ss_1p08V_125C.lib"])
def test_missing_comparison_file_is_named(tmp_path, capsys, missing):
    comparison = tmp_path / "comparison"
    shutil.copytree(COMPARISON, comparison)
    (comparison / missing).unlink()

    status, error = datasheets(tmp_path, comparison, capsys)

    assert status == 1
    assert error == (f"kudice.characterise: error: {comparison / missing}: no Liberty file of the kit's cells on the same bench "
                     "(make comparison)\n")
    assert not (tmp_path / "datasheets").exists() or not list((tmp_path / "datasheets").iterdir())


def test_compare_cell_missing_from_the_comparison_is_named(tmp_path, capsys):
    comparison = tmp_path / "comparison"
    shutil.copytree(COMPARISON, comparison)
    path = comparison / "kit_bench_ss_1p08V_125C.lib"
    path.write_text(path.read_text().replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)"))

    status, error = datasheets(tmp_path, comparison, capsys)

    assert status == 1
    assert error == f"kudice.characterise: error: ku_inv_x1: {path}: no cell sg13g2_inv_1 (make comparison)\n"
    assert not list((tmp_path / "datasheets").glob("ku_inv_x1*"))


def test_garbled_comparison_file_is_named_with_its_line(tmp_path, capsys):
    comparison = tmp_path / "comparison"
    shutil.copytree(COMPARISON, comparison)
    path = comparison / "kit_bench_tt_1p20V_25C.lib"
    path.write_text(path.read_text().replace("cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1) {{", 1))

    status, error = datasheets(tmp_path, comparison, capsys)

    assert status == 1
    assert error.startswith(f"kudice.characterise: error: {path}:{line_in(path, 'cell (sg13g2_inv_1)')}: ")
