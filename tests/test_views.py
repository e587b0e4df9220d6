import re
import subprocess
import sys
from pathlib import Path

import pytest

from kudice.cellspec import Pin
from kudice.characterise import function, liberty
from kudice.characterise.characterise import Arc, Cell, Figures, Output, load_cell
from kudice.characterise.corners import DELAY_TEMPLATE, POWER_TEMPLATE, kit_grid, load_corners
from kudice.characterise.verilog import SPECIFY_POINT, module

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


def test_failed_simulation_leaves_no_liberty(tmp_path):
    extracted, out = tmp_path / "extracted", tmp_path / "lib"
    extracted.mkdir()
    out.mkdir()
    (extracted / "ku_inv_x1.spice").write_text(".subckt ku_inv_x1 A Y VDD VSS\nX0 Y A VDD VDD no_such_model w=1u l=0.13u\n.ends\n")
    stale = out / "kudice_tt_1p20V_25C.lib"
    stale.write_text("stale")
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "lib", "ku_inv_x1", "--extracted", str(extracted),
                             "--out", str(out), "--runs", str(tmp_path / "char")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"error: ku_inv_x1 (tt|ss) (A->Y at transition [\d.]+ ns|leakage): ", result.stderr), result.stderr
    assert not list(out.glob("*.lib")) and not list(out.glob("*.part"))


def test_missing_netlist_names_the_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "lib", "ku_inv_x1", "--extracted", str(tmp_path),
                             "--out", str(tmp_path / "lib")], cwd=ROOT, capture_output=True, text=True)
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
    result = subprocess.run([sys.executable, "-m", "kudice.characterise", "lib", "ku_inv_x1", "--sources", str(sources),
                             "--limits", str(limits), "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "char")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    # whichever run fails first names its point: a measure that finds no edge, or an output that starts at the wrong rail
    assert re.search(r"error: ku_inv_x1 tt A->Y (at transition [\d.]+ ns, input (rise|fall), load [\d.]+ pF: ngspice says: .* failed!"
                     r"|(rise|fall) at transition [\d.]+ ns, load [\d.]+ pF: the output starts at)", result.stderr), result.stderr
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())
