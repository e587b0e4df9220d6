import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kudice.harden.__main__ import main
from kudice.harden.spacing import distance, labelled_regions, read_layout
from kudice.layers import layer
from kudice.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "template.yaml"

# nm: a region's length along its strip, the gate length and the strip's height
WIDTH, LENGTH, HEIGHT = 400, 130, 500

PINS = """cell: {name}
kind: flipflop
pins:
  - {{name: G, direction: input}}
  - {{name: VDD, direction: inout, use: power}}
  - {{name: VSS, direction: inout, use: ground}}
sensitive_pairs:
"""


def draw(top, name, left, bottom, right, top_edge):
    top.shapes(layer(top.layout(), name)).insert(db.Box(left, bottom, right, top_edge))


def strip(top, x, y, nets, p=False, label=True):
    """Regions from (x, y) rightwards with a gate between each two; a region of net None has no contact."""
    right = x + len(nets) * WIDTH + (len(nets) - 1) * LENGTH
    draw(top, "Activ", x, y, right, y + HEIGHT)
    if p:
        draw(top, "pSD", x - 180, y - 180, right + 180, y + HEIGHT + 180)
    for index, net in enumerate(nets):
        left = x + index * (WIDTH + LENGTH)
        if index:
            draw(top, "GatPoly", left - LENGTH, y - 180, left, y + HEIGHT + 180)
        if net:
            centre_x, centre_y = left + WIDTH // 2, y + HEIGHT // 2
            draw(top, "Cont", centre_x - 80, centre_y - 80, centre_x + 80, centre_y + 80)
            draw(top, "Metal1", centre_x - 130, centre_y - 130, centre_x + 130, centre_y + 130)
            if label:
                top.shapes(layer(top.layout(), "Metal1.text")).insert(db.Text(net, db.Trans(centre_x, centre_y)))


def fixture(folder, name, pairs, strips):
    """cells/NAME.cdl, cells/NAME.yaml and build/gds/NAME.gds under folder; a device on each net that a pair names."""
    nets = sorted({net for pair in pairs for net in pair[:2]})
    sources = folder / "cells"
    sources.mkdir(parents=True, exist_ok=True)
    devices = "".join(f"MN{index} {net} G VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n" for index, net in enumerate(nets))
    (sources / f"{name}.cdl").write_text(f".SUBCKT {name} G VDD VSS\n{devices}.ENDS\n")
    (sources / f"{name}.yaml").write_text(PINS.format(name=name)
                                         + "".join(f"  - {{nets: [{first}, {second}], kind: {kind}}}\n" for first, second, kind in pairs))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for arguments in strips:
        strip(top, *arguments[:3], **arguments[3] if len(arguments) > 3 else {})
    (folder / "build" / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "build" / "gds" / f"{name}.gds"))


def run(folder, capsys, *cells, template=TEMPLATE):
    code = main(["spacing", *cells, "--sources", str(folder / "cells"), "--gds", str(folder / "build" / "gds"),
                 "--out", str(folder / "spacing.csv"), "--template", str(template)])
    out, err = capsys.readouterr()
    return code, out, err


def rows(path):
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


POINTS = ("first_closest_x_um", "first_closest_y_um", "second_closest_x_um", "second_closest_y_um")


def summary(row):
    return (row["first"], row["second"], row["distance_um"], *(row[column] for column in POINTS))


def test_horizontal_and_diagonal_as_a_bench(tmp_path):
    # A at 530..930 by 0..500; B 1.5 um to its right; C 1.2 um right of it and 1.6 um above
    fixture(tmp_path, "fixture", [("A", "B", "same"), ("A", "C", "same")],
            [(0, 0, ["VSS", "A"]), (2430, 0, ["B"]), (2130, 2100, ["C"])])
    (tmp_path / "tech").mkdir()
    shutil.copy(TEMPLATE, tmp_path / "tech" / "template.yaml")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run([sys.executable, "-m", "kudice.harden", "spacing", "fixture"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "fixture_min_pair_um = 1.500\n"
    found = rows(tmp_path / "build" / "reports" / "spacing.csv")
    assert [summary(row) for row in found] == [("A", "B", "1.500", "0.930", "0.000", "2.430", "0.000"),
                                              ("A", "C", "2.000", "0.930", "0.500", "2.130", "2.100")]
    assert found[0]["measure"] == "every diffusion"
    note = (tmp_path / "build" / "reports" / "spacing.txt").read_text()
    assert "python3 -m kudice.harden spacing (make spacing)" in note and "limit_um is pair_spacing of tech/template.yaml" in note


def test_report_starts_with_its_header(tmp_path, capsys):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 0, err
    (row,) = rows(tmp_path / "spacing.csv")
    assert (row["cell"], row["first"], row["second"], row["distance_um"]) == ("fixture", "A", "B", "1.000")
    assert "edit the cell sources" in (tmp_path / "spacing.txt").read_text().lower()


def test_closest_points_give_the_distance(tmp_path, capsys):
    # F 1.201 um right of E and 1.599 um above it, 1999.8 nm corner to corner
    # a pair and its reverse are one pair to the cell description, so each order is a cell of its own
    for name, pair in (("forward", ("E", "F", "same")), ("backward", ("F", "E", "same"))):
        fixture(tmp_path, name, [pair], [(0, 0, ["E"]), (WIDTH + 1201, HEIGHT + 1599, ["F"])])
    code, out, err = run(tmp_path, capsys, "forward", "backward")
    assert code == 0, err
    found = rows(tmp_path / "spacing.csv")
    assert [summary(row) for row in found] == [("E", "F", "1.999", "0.400", "0.500", "1.601", "2.099"),
                                              ("F", "E", "1.999", "1.601", "2.099", "0.400", "0.500")]
    for row in found:
        first_x, first_y, second_x, second_y = (float(row[column]) for column in POINTS)
        assert math.floor(round(math.hypot(second_x - first_x, second_y - first_y) * 1000, 6)) == 1999


def test_met_against_the_template_limit(tmp_path, capsys):
    # 5 nm under 2.0 um, at it along x, at it on a slant of 1.2 by 1.6 um, and 0.2 nm under it on a slant
    fixture(tmp_path, "under", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1995, 0, ["B"])])
    fixture(tmp_path, "at", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 2000, 0, ["B"])])
    fixture(tmp_path, "slant", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1200, HEIGHT + 1600, ["B"])])
    fixture(tmp_path, "short", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1201, HEIGHT + 1599, ["B"])])
    code, out, err = run(tmp_path, capsys, "under", "at", "slant", "short")
    assert code == 0, err
    assert [(row["cell"], row["distance_um"], row["limit_um"], row["met"]) for row in rows(tmp_path / "spacing.csv")] == [
        ("under", "1.995", "2.000", "no"), ("at", "2.000", "2.000", "yes"), ("slant", "2.000", "2.000", "yes"),
        ("short", "1.999", "2.000", "no")]

    # a template asking 1.995 um
    template = tmp_path / "template.yaml"
    template.write_text(TEMPLATE.read_text().replace("pair_spacing: 2.0\n", "pair_spacing: 1.995\n"))
    code, out, err = run(tmp_path, capsys, "under", template=template)
    assert code == 0, err
    assert [(row["limit_um"], row["met"]) for row in rows(tmp_path / "spacing.csv")] == [("1.995", "yes")]


@pytest.mark.parametrize("fault, message", [("missing", "cannot read template"), ("garbled", "not valid YAML"),
                                            ("not a length", ":16: pair_spacing is not a length")])
def test_unreadable_template_fails_naming_it(tmp_path, capsys, fault, message):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    template = tmp_path / "template.yaml"
    if fault == "garbled":
        template.write_text("cell_height: [5.04\n")
    elif fault == "not a length":
        template.write_text(TEMPLATE.read_text().replace("pair_spacing: 2.0\n", "pair_spacing: wide\n"))
    (tmp_path / "spacing.csv").write_text("left from an earlier run\n")
    code, out, err = run(tmp_path, capsys, "fixture", template=template)
    assert code == 1 and out == ""
    assert err.startswith(f"kudice.harden: error: {template}") and message in err and err.count("\n") == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "cells"] + (["template.yaml"] if fault != "missing" else [])


@pytest.mark.parametrize("order", [1, -1])
def test_one_bad_cell_keeps_the_good_cell_s_rows(tmp_path, capsys, order):
    fixture(tmp_path, "good", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    fixture(tmp_path, "bad", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    missing = tmp_path / "build" / "gds" / "bad.gds"
    missing.unlink()
    code, out, err = run(tmp_path, capsys, *["good", "bad"][::order])
    assert code == 1
    assert out == "good_min_pair_um = 1.000\n"
    assert err == f"kudice.harden: error: bad: {missing}: no layout of bad (make gds)\n"
    assert [(row["cell"], row["first"], row["second"]) for row in rows(tmp_path / "spacing.csv")] == [("good", "A", "B")]
    assert (tmp_path / "spacing.txt").is_file()


def test_just_under_and_just_over_two_um(tmp_path, capsys):
    fixture(tmp_path, "under", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1995, 0, ["B"])])
    fixture(tmp_path, "over", [("C", "D", "same")], [(0, 0, ["C"]), (WIDTH + 2005, 0, ["D"])])
    # 1999.8 nm across, which must not print as 2.000
    fixture(tmp_path, "slant", [("E", "F", "same")], [(0, 0, ["E"]), (WIDTH + 1201, HEIGHT + 1599, ["F"])])
    code, out, err = run(tmp_path, capsys, "under", "over", "slant")
    assert code == 0, err
    assert out == "under_min_pair_um = 1.995\nover_min_pair_um = 2.005\nslant_min_pair_um = 1.999\n"
    assert [row["distance_um"] for row in rows(tmp_path / "spacing.csv")] == ["1.995", "2.005", "1.999"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_several_regions(tmp_path, capsys, order):
    # A lies 3.0 um right of B, 1.2 um above and below it and 2.5 um left of it; the tie goes to the lower
    strips = [(0, 0, ["B"]), (WIDTH + 3000, 0, ["A", "VSS"]), (0, HEIGHT + 1200, ["A"]), (-2500 - WIDTH, 0, ["A"]),
              (0, -1200 - HEIGHT, ["A"])]
    for name, pair in (("forward", ("A", "B", "same")), ("backward", ("B", "A", "same"))):
        fixture(tmp_path, name, [pair], strips[::order])
    code, out, err = run(tmp_path, capsys, "forward", "backward")
    assert code == 0, err
    assert out == "forward_min_pair_um = 1.200\nbackward_min_pair_um = 1.200\n"
    assert [summary(row) for row in rows(tmp_path / "spacing.csv")] == [("A", "B", "1.200", "0.000", "-1.200", "0.000", "0.000"),
                                                                        ("B", "A", "1.200", "0.000", "0.000", "0.000", "-1.200")]


def test_neighbour_pair_is_p_of_the_first_to_n_of_the_second(tmp_path, capsys):
    # along x, 0.8 um apart: P p+, P n+, Q p+, Q n+
    strips = [(0, 0, ["P"], {"p": True}), (1200, 0, ["P"]), (2400, 0, ["Q"], {"p": True}), (3600, 0, ["Q"])]
    fixture(tmp_path, "fixture", [("P", "Q", "neighbour"), ("Q", "P", "neighbour"), ("P", "Q", "same")], strips)
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 0, err
    found = rows(tmp_path / "spacing.csv")
    assert [(row["measure"], row["distance_um"]) for row in found] == [("p+ to n+", "3.200"), ("p+ to n+", "0.800"),
                                                                      ("every diffusion", "0.800")]
    assert (found[0]["first_closest_x_um"], found[0]["second_closest_x_um"]) == ("0.400", "3.600")


def test_supply_region_is_never_used(tmp_path, capsys):
    # the VSS region is 0.5 um from A and shares a strip with B, which is 1.03 um from A
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 500, 0, ["VSS", "B"])])
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 0, err
    assert out == "fixture_min_pair_um = 1.030\n"
    description = tmp_path / "cells" / "fixture.yaml"
    description.write_text(description.read_text().replace("[A, B]", "[A, VSS]"))
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 1 and out == "" and "names the supply VSS" in err


def test_net_followed_through_metal2_and_a_gate_line(tmp_path, capsys):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"], {"label": False})])
    path = tmp_path / "build" / "gds" / "fixture.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    # B's Metal1 stub, Via1, Metal2 up to a Metal1 pad, a contact down to a gate line, and a labelled pad at its far end
    for name, box in [("Via1", (1520, 170, 1680, 330)), ("Metal2", (1480, 130, 1720, 3130)), ("Via1", (1520, 2920, 1680, 3080)),
                      ("Metal1", (1470, 2870, 1730, 3130)), ("Cont", (1520, 2920, 1680, 3080)), ("GatPoly", (1450, 2850, 3750, 3150)),
                      ("Cont", (3520, 2920, 3680, 3080)), ("Metal1", (3470, 2870, 3730, 3130))]:
        draw(top, name, *box)
    top.shapes(layer(layout, "Metal1.text")).insert(db.Text("B", db.Trans(3600, 3000)))
    layout.write(str(path))
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 0, err
    assert out == "fixture_min_pair_um = 1.000\n"


def test_unlabelled_net_fails_naming_it(tmp_path, capsys):
    fixture(tmp_path, "fixture", [("A", "C", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["C"], {"label": False})])
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 1 and out == ""
    assert err.count("\n") == 1
    assert err == f"kudice.harden: error: fixture: {tmp_path / 'build' / 'gds' / 'fixture.gds'}: net C has no labelled source or drain region\n"
    assert not (tmp_path / "spacing.csv").exists()


def spoil(folder, fault):
    gds = folder / "build" / "gds" / "fixture.gds"
    if fault == "missing":
        gds.unlink()
    elif fault == "garbled":
        gds.write_bytes(b"not a layout\n" * 20)
    elif fault == "no top cell":
        db.Layout().write(str(gds))
    else:
        description = folder / "cells" / "fixture.yaml"
        description.write_text(description.read_text().replace("kind: flipflop", "kind: nokit"))
        return description
    return gds


@pytest.mark.parametrize("fault", ["missing", "garbled", "no top cell", "description"])
def test_unreadable_input_fails_naming_the_file(tmp_path, capsys, fault):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    named = spoil(tmp_path, fault)
    (tmp_path / "spacing.csv").write_text("left from an earlier run\n")
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 1 and out == ""
    assert err.startswith(f"kudice.harden: error: fixture: {named}") and err.count("\n") == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "cells"]


def test_inverter_drain_and_source_stay_apart(tmp_path):
    # design review R9: the Y drain beside the VSS source is its own region, a gate length away
    result = subprocess.run([sys.executable, "-m", "kudice", "ku_inv_x1", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"),
                             "--trace", str(tmp_path / "trace")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    path = tmp_path / "gds" / "ku_inv_x1.gds"
    layout, top = read_layout(path, "ku_inv_x1")
    regions = labelled_regions(layout, top, path)
    assert sorted(regions) == ["VDD", "VSS", "Y"]
    assert sorted(region.doping for region in regions["Y"]) == ["n+", "p+"]
    drain = next(region for region in regions["Y"] if region.doping == "n+")
    (source,) = [region for region in regions["VSS"] if region.doping == "n+"]
    device = next(device for device in read_cdl(ROOT / "cells" / "ku_inv_x1.cdl").devices if device.kind == "n")
    assert distance(drain.polygon, source.polygon) * 1000 * layout.dbu == device.length_nm


def test_net_with_two_labels_fails(tmp_path, capsys):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1000, 0, ["B"])])
    path = tmp_path / "build" / "gds" / "fixture.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layer(layout, "Metal1.text")).insert(db.Text("B", db.Trans(250, 250)))
    layout.write(str(path))
    code, out, err = run(tmp_path, capsys, "fixture")
    assert code == 1 and out == ""
    assert err == f"kudice.harden: error: fixture: {path}: one net carries the labels A and B\n"


# the netlist that sign-off simulates

def netlist_run(folder, capsys, text):
    fixture(folder, "fixture", [("A", "B", "same")], [(0, 0, ["VSS", "A"]), (2430, 0, ["B"])])
    path = folder / "fixture.spice"
    if text is not None:
        path.write_text(text)
    code = main(["spacing", "fixture", "--sources", str(folder / "cells"), "--gds", str(folder / "build" / "gds"),
                 "--out", str(folder / "spacing.csv"), "--template", str(TEMPLATE), "--netlist", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def test_pair_nets_found_in_the_extracted_netlist(tmp_path, capsys):
    text = ".subckt fixture G VDD VSS\nX0 a g VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX1 b g VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n"
    assert netlist_run(tmp_path, capsys, text) == (0, "fixture_min_pair_um = 1.500\n", "")


@pytest.mark.parametrize("text, message", [
    (".subckt fixture G VDD VSS\nX0 a g VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n", "net B of a sensitive pair of fixture is not in the netlist"),
    (".subckt other G VDD VSS\nX0 a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n", "no subcircuit fixture in the netlist"),
    (None, "cannot read the netlist"),
])
def test_pair_net_missing_from_the_netlist_fails(tmp_path, capsys, text, message):
    code, out, err = netlist_run(tmp_path, capsys, text)
    assert code == 1 and out == ""
    assert "fixture.spice" in err and message in err
    assert not (tmp_path / "spacing.csv").exists() and not (tmp_path / "spacing.txt").exists()


def test_under_sign_off_the_report_goes_to_the_bench_folder(tmp_path, monkeypatch, capsys):
    fixture(tmp_path, "fixture", [("A", "B", "same")], [(0, 0, ["A"]), (WIDTH + 1500, 0, ["B"])])
    bench = tmp_path / "bench"
    bench.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    code = main(["spacing", "fixture", "--sources", str(tmp_path / "cells"), "--gds", str(tmp_path / "build" / "gds"), "--template", str(TEMPLATE)])

    assert (code, capsys.readouterr().out) == (0, "fixture_min_pair_um = 1.500\n")
    assert [row["cell"] for row in rows(bench / "spacing.csv")] == ["fixture"] and (bench / "spacing.txt").is_file()
