import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice.dims import DimensionError, Dims  # noqa: E402
from kudice.layers import layer  # noqa: E402
from kudice.rules import RuleError, load_rules  # noqa: E402
from kudice.selfcheck import violations  # noqa: E402
from kudice.template import load_template  # noqa: E402

RULES = REPO / "tech" / "rules.yaml"
TEMPLATE = REPO / "tech" / "template.yaml"


@pytest.fixture(scope="module")
def dims():
    return Dims(load_rules(RULES), load_template(TEMPLATE))


def drawn(*boxes, name="Metal1"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for left, bottom, right, top_edge in boxes:
        top.shapes(layer(layout, name)).insert(db.Box(left, bottom, right, top_edge))
    return SimpleNamespace(layout=layout, top=top)


def rules_of(found):
    return [fault.split()[0] for fault in found]


def test_empty_layout_has_no_violation(dims):
    assert violations(drawn(), dims) == []


@pytest.mark.parametrize("space, expected", [(180, []), (175, ["M1.b"]), (185, [])])
def test_metal1_space(dims, space, expected):
    cell = drawn((0, 0, 400, 400), (400 + space, 0, 800 + space, 400))

    assert rules_of(violations(cell, dims)) == expected


@pytest.mark.parametrize("width, expected", [(160, []), (155, ["M1.a"]), (165, [])])
def test_metal1_width(dims, width, expected):
    cell = drawn((0, 0, width, 1000))

    assert rules_of(violations(cell, dims)) == expected


@pytest.mark.parametrize("height, expected", [(300, []), (295, ["M1.d"]), (305, [])])
def test_metal1_area(dims, height, expected):
    cell = drawn((0, 0, 300, height))

    assert rules_of(violations(cell, dims)) == expected


def test_faults_in_a_child_cell_are_found(dims):
    cell = drawn()
    child = cell.layout.create_cell("child")
    child.shapes(layer(cell.layout, "Metal1")).insert(db.Box(0, 0, 155, 1000))
    cell.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(500, 0))))

    assert rules_of(violations(cell, dims)) == ["M1.a"]


def test_touching_pieces_are_checked_merged(dims):
    cell = drawn((0, 0, 300, 150), (0, 150, 300, 300))

    assert violations(cell, dims) == []


def test_area_rule_given_as_length_raises(tmp_path):
    text = RULES.read_text()
    assert "M1.d: {value: 0.09, unit: um2" in text
    path = tmp_path / "rules.yaml"
    path.write_text(text.replace("M1.d: {value: 0.09, unit: um2", "M1.d: {value: 0.09, unit: um"))

    with pytest.raises((RuleError, DimensionError), match="M1.d"):
        violations(drawn((0, 0, 300, 295)), Dims(load_rules(path), load_template(TEMPLATE)))


def test_missing_space_rule_raises(tmp_path):
    lines = [line for line in RULES.read_text().splitlines(keepends=True) if not line.lstrip().startswith("M1.b:")]
    path = tmp_path / "rules.yaml"
    path.write_text("".join(lines))

    with pytest.raises(DimensionError, match="M1.b"):
        violations(drawn((0, 0, 300, 300)), Dims(load_rules(path), load_template(TEMPLATE)))
