import ast
import csv
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kudice.dims import NAME, Dims
from kudice.place import tracks
from kudice.layers import LAYERS
from kudice.netlist import read_cdl
from kudice.rules import load_rules
from kudice.template import load_template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
CELLS = ["ku_inv_x1", "ku_buf_x4", "ku_tap"]
GENERATED = ["mux2_tg", "latch_tg", "dffr_ms", "dice_latch_probe", "sdff_ms", "mux2_aoi"]
DRAWING_MODULES = ["pcells.py", "place.py", "route.py", "generate.py", "selfcheck.py"]


def build(folder, cells, sources="cells", seed="0", extra=()):
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    command = [sys.executable, "-m", "kudice", *cells, "--sources", str(ROOT / sources) if sources != "cells" else "cells",
               "--gds", str(folder / "gds"), "--lef", str(folder / "lef"), "--trace", str(folder / "trace"), *extra]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    result = build(folder, CELLS)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    result = build(folder, GENERATED, sources="tests/cases/cells")
    assert result.returncode == 0, result.stderr
    return folder


def make_dims():
    return Dims(load_rules(ROOT / "tech" / "rules.yaml"), load_template(ROOT / "tech" / "template.yaml"))


def region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, top, db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


# determinism

def test_same_bytes_from_two_processes(built, tmp_path):
    again = build(tmp_path, CELLS, seed="4242")
    assert again.returncode == 0, again.stderr
    for cell in CELLS:
        assert (built / "gds" / f"{cell}.gds").read_bytes() == (tmp_path / "gds" / f"{cell}.gds").read_bytes(), cell


def test_same_flip_flop_bytes_from_two_processes(cases, tmp_path):
    again = build(tmp_path, ["dffr_ms"], sources="tests/cases/cells", seed="4242")
    assert again.returncode == 0, again.stderr
    assert (cases / "gds" / "dffr_ms.gds").read_bytes() == (tmp_path / "gds" / "dffr_ms.gds").read_bytes()


# the generator's own cases

def test_the_generator_cases_build(cases):
    site = make_dims()("site.width")
    for cell in GENERATED:
        assert (cases / "gds" / f"{cell}.gds").stat().st_size > 0, cell
        assert (cases / "trace" / f"{cell}.json").exists(), cell
        size = re.search(r"  SIZE (\S+) BY 5\.04 ;", (cases / "lef" / f"{cell}.lef").read_text())
        assert size and round(float(size.group(1)) * 1000) % site == 0, cell


def test_two_pins_on_one_column_stand_one_above_the_other(tmp_path):
    result = build(tmp_path, ["shared_column"], sources="tests/cases/cells")
    assert result.returncode == 0, result.stderr
    dims = make_dims()
    layout, top, pins = region(tmp_path / "gds" / "shared_column.gds", "Metal1.pin")
    texts = top.shapes(layout.layer(*LAYERS["Metal1.text"])).each()
    labels = {text.text.string: db.Point(text.text.trans.disp) for text in texts}
    boxes = {name: next(pin.bbox() for pin in pins.each() if pin.bbox().contains(at)) for name, at in labels.items()}
    site, least = dims("site.width"), dims.template.value("pin_tracks.min_tracks")
    low, high = sorted((boxes["A"], boxes["Y"]), key=lambda box: box.bottom)

    assert boxes["A"].center().x == boxes["Y"].center().x == site + site // 2
    assert low.top < high.bottom
    for box in (low, high):
        assert sum(box.bottom < y < box.top for y in tracks(dims)) >= least


# straight gates

def fingers(cell):
    source = (ROOT / "cells" if (ROOT / "cells" / f"{cell}.cdl").exists() else CASES) / f"{cell}.cdl"
    return sum(device.fingers * device.copies for device in read_cdl(source, cell).devices)


@pytest.mark.parametrize("folder, cell", [("built", "ku_inv_x1"), ("built", "ku_buf_x4"), ("hardened", "ku_dicedff_x1")]
                         + [("cases", name) for name in GENERATED])
def test_every_gate_is_one_rectangle_across_its_activ(request, folder, cell):
    """Transistor Activ is the Activ a gate splits in two; the tap bands and bars of a flip-flop merge into larger
    polygons that no gate may touch."""
    layout, top, activ = region(request.getfixturevalue(folder) / "gds" / f"{cell}.gds", "Activ")
    activ = activ.merged()
    shapes = list(top.shapes(layout.layer(*LAYERS["GatPoly"])).each())
    strips = db.Region()
    for shape in shapes:
        for polygon in activ.overlapping(db.Region(shape.polygon)).each():
            if (db.Region(polygon) - db.Region(shape.polygon)).merged().count() == 2:
                strips.insert(polygon)
    strips.merge()
    gates = 0
    for shape in shapes:
        over = activ.overlapping(db.Region(shape.polygon))
        if over.is_empty():
            continue
        assert (over - strips).is_empty(), f"a GatPoly shape lies on Activ it does not cross, or on a tap: {shape}"
        gates += 1
        assert shape.is_box(), f"a GatPoly shape over Activ is not a rectangle: {shape}"
        for polygon in over.each():
            edge, box = polygon.bbox(), shape.box
            assert box.bottom < edge.bottom and box.top > edge.top, f"{box} does not cross {edge}"
            assert box.left > edge.left and box.right < edge.right, f"{box} lies on the end of {edge}"
    assert gates == fingers(cell)


def test_gate_count_matches_fingers(built):
    layout, top, activ = region(built / "gds" / "ku_buf_x4.gds", "Activ")
    gates = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))) & activ
    assert gates.merged().count() == 2 * (2 + 4)


# traceability

def test_every_dimension_names_its_source(built):
    rules, template = load_rules(ROOT / "tech" / "rules.yaml"), load_template(ROOT / "tech" / "template.yaml")
    check = Dims(rules, template)
    for cell in CELLS:
        trace = json.loads((built / "trace" / f"{cell}.json").read_text())["dimensions"]
        assert trace, cell
        for label, entry in trace.items():
            for name in NAME.findall(entry["expression"]):
                if name not in ("max", "min"):
                    assert check.source(name), f"{cell}: {label} uses {name}"
            assert check(f"again {label}", entry["expression"]) == entry["nm"], f"{cell}: {label}"


def test_drawing_code_holds_no_lengths():
    """Lengths come from the rule table and the template; the drawing code holds only the factors 0, 1 and 2."""
    found = []
    for module in DRAWING_MODULES:
        tree = ast.parse((ROOT / "kudice" / module).read_text())
        # numbers in messages and box indices are no lengths
        messages = {id(node) for joined in ast.walk(tree) if isinstance(joined, ast.JoinedStr) for node in ast.walk(joined)}
        messages |= {id(node.slice) for node in ast.walk(tree) if isinstance(node, ast.Subscript)}
        for node in ast.walk(tree):
            if isinstance(node, ast.Constant) and id(node) not in messages and not isinstance(node.value, (str, bool, type(None))):
                if isinstance(node.value, float) or node.value > 2:
                    found.append(f"{module}:{node.lineno}: {node.value}")
    assert not found, found


def test_a_rule_moves_the_drawing(built, tmp_path):
    """Gat.c set to 0.25 um in a copy of the rule table moves every gate end by 0.07 um."""
    text = (ROOT / "tech" / "rules.yaml").read_text()
    assert "  Gat.c: {value: 0.18," in text
    (tmp_path / "rules.yaml").write_text(text.replace("  Gat.c: {value: 0.18,", "  Gat.c: {value: 0.25,"))
    moved = build(tmp_path, ["ku_inv_x1"], extra=["--rules", str(tmp_path / "rules.yaml")])
    assert moved.returncode == 0, moved.stderr
    bottoms = []
    for folder in (built, tmp_path):
        layout, top, poly = region(folder / "gds" / "ku_inv_x1.gds", "GatPoly")
        bottoms.append(poly.bbox().bottom)
    assert bottoms[0] - bottoms[1] == 70


# bad input stops the build and leaves nothing behind

@pytest.mark.parametrize("cell, message", [
    ("garbled", "garbled.cdl:2: .SUBCKT garbled has no .ENDS"),
    ("bad_width", "bad_width.cdl:3: device MN0: '0.7x' is not a number"),
    ("thick_oxide", "thick_oxide.cdl:3: device MN0 is a sg13_hv_nmos, not sg13_lv_nmos or sg13_lv_pmos"),
    ("unknown_pin", "unknown_pin.yaml:5: unknown pin Z"),
    ("bad_function", "bad_function.yaml:5: pin Y: function '!B' names B, which is no input"),
    ("wide_finger", "wide_finger.cdl:4: device MN0: a finger 50000 nm wide does not fit the nMOS row (1240 nm)"),
])
def test_bad_sources_stop_the_build(tmp_path, cell, message):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{cell}.gds").write_text("stale")
    result = build(tmp_path, [cell], sources="tests/cases/cells")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()
    assert not (tmp_path / "lef" / f"{cell}.lef").exists()


def test_unroutable_net_is_named(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "no_room.gds").write_text("stale")
    result = build(tmp_path, ["no_room"], sources="tests/cases/cells")
    assert result.returncode == 1
    named = re.search(r"net (\w+) cannot be routed", result.stderr)
    assert named, result.stderr
    assert "no_room.cdl" in result.stderr and named.group(1) in read_cdl(CASES / "no_room.cdl", "no_room").ports
    assert not (tmp_path / "gds" / "no_room.gds").exists()
    assert not (tmp_path / "lef" / "no_room.lef").exists()


def test_missing_rule_table_stops_the_build(tmp_path):
    result = build(tmp_path, ["ku_inv_x1"], extra=["--rules", str(tmp_path / "none.yaml")])
    assert result.returncode == 1
    assert "none.yaml" in result.stderr
    assert not (tmp_path / "gds").exists()


# views

def test_lef_pins_are_the_drawn_pins(built):
    text = (built / "lef" / "ku_inv_x1.lef").read_text()
    assert text.startswith("# generated by")
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]
    assert "  SIZE 1.44 BY 5.04 ;" in text
    assert "  CLASS CORE WELLTAP ;" in (built / "lef" / "ku_tap.lef").read_text()
    site = (built / "lef" / "kudice_site.lef").read_text()
    assert "SITE KuSite" in site and "SIZE 0.48 BY 5.04 ;" in site and "SYMMETRY Y ;" in site


def test_committed_lef_equals_the_built(built, hardened):
    paths = sorted((ROOT / "lef").glob("*.lef"))
    assert {path.name for path in paths} == {f"{cell}.lef" for cell in CELLS + ["ku_dicedff_x1"]} | {"kudice_site.lef"}
    for path in paths:
        folder = hardened if path.name == "ku_dicedff_x1.lef" else built
        assert path.read_text() == (folder / "lef" / path.name).read_text(), path.name


# the hardened flip-flop

@pytest.fixture(scope="module")
def hardened(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hardened")
    result = build(folder, ["ku_dicedff_x1"])
    assert result.returncode == 0, result.stderr
    return folder


def test_closest_pair_on_the_layout_is_the_placer_s(hardened, tmp_path):
    """The spacing report measures Activ outside GatPoly on the GDS; the placer measured its own strip regions."""
    from kudice.cellspec import read_cellspec
    from kudice.harden.spacing import report
    from kudice.place import Placer

    lines, faults = report(["ku_dicedff_x1"], "cells", hardened / "gds", tmp_path / "spacing.csv")
    with open(tmp_path / "spacing.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    closest = min(rows, key=lambda row: float(row["distance_um"]))
    circuit = read_cdl(ROOT / "cells" / "ku_dicedff_x1.cdl", "ku_dicedff_x1")
    spec = read_cellspec(ROOT / "cells" / "ku_dicedff_x1.yaml", circuit)
    place = Placer(circuit, spec, make_dims())
    plan = place.place()[0]
    pair = next(pair for pair in spec.pairs if (pair.first, pair.second) == (closest["first"], closest["second"]))

    assert faults == {}
    assert lines == [f"ku_dicedff_x1_min_pair_um = {closest['distance_um']}"]
    assert float(closest["distance_um"]) >= 2.0
    assert round(place.pair_distance(plan, pair)) == round(float(closest["distance_um"]) * 1000)
    assert len(rows) == len(spec.pairs) == 48
