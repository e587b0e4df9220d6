from pathlib import Path

import pytest

from kudice.dims import Dims
from kudice.generate import GenerationError, check_rows
from kudice.rules import load_rules
from kudice.template import ENTRIES, TemplateError, load_template

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "template.yaml"
CASES = ROOT / "tests" / "cases" / "template"


def variant(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert old in text
    path = tmp_path / "template.yaml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_template_loads():
    template = load_template(TEMPLATE)
    assert template.height == 5040 and template.site_width == 480 and template.site_name == "KuSite"


@pytest.mark.parametrize("height", ["5.46", "4.2"])
def test_whole_tracks_above_the_kit_height_load(tmp_path, height):
    assert load_template(variant(tmp_path, "cell_height: 5.04", f"cell_height: {height}")).height == round(float(height) * 1000)


@pytest.mark.parametrize("height, message", [
    ("5.045", "not a whole number of 0.42 um tracks"),
    ("5.035", "not a whole number of 0.42 um tracks"),
    ("3.78", "not above the kit's 3.78 um"),
    ("3.36", "not above the kit's 3.78 um"),
])
def test_height_just_past_each_limit_is_refused(tmp_path, height, message):
    with pytest.raises(TemplateError, match=message) as error:
        load_template(variant(tmp_path, "cell_height: 5.04", f"cell_height: {height}"))
    assert "template.yaml:2:" in str(error.value)


@pytest.mark.parametrize("width", ["0.475", "0.485", "0.42"])
def test_site_width_other_than_0p48_is_refused(tmp_path, width):
    with pytest.raises(TemplateError, match="site width .* is not 0.48 um"):
        load_template(variant(tmp_path, "width: 0.48, symmetry", f"width: {width}, symmetry"))


@pytest.mark.parametrize("entry", ENTRIES)
def test_a_missing_entry_is_refused(tmp_path, entry):
    lines = [line for line in TEMPLATE.read_text().splitlines() if not line.startswith(f"{entry}:")]
    path = tmp_path / "template.yaml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TemplateError, match=f"lacks {entry}"):
        load_template(path)


def test_missing_entry_case_file():
    with pytest.raises(TemplateError, match="lacks pair_spacing"):
        load_template(CASES / "no_pair_spacing.yaml")


def test_garbled_template_names_file_and_line():
    with pytest.raises(TemplateError, match=r"garbled.yaml:\d+: not valid YAML"):
        load_template(CASES / "garbled.yaml")


def test_missing_template_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="none.yaml: cannot read template"):
        load_template(tmp_path / "none.yaml")


def test_unknown_entry_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="unknown template entry"):
        load_template(variant(tmp_path, "pair_spacing: 2.0", "pair_spacing: 2.0\nrail_spacing: 1.0"))


# the fixed row edges against the rules

def rows(path):
    return check_rows(Dims(load_rules(ROOT / "tech" / "rules.yaml"), load_template(path)))


def test_committed_rows_keep_the_rules():
    rows(TEMPLATE)


@pytest.mark.parametrize("old, new, rule", [
    ("nwell_edge: 2.09", "nwell_edge: 2.085", "NW.d"),
    ("nwell_edge: 2.09", "nwell_edge: 2.095", "NW.c"),
    ("pmos: [2.09, 4.71]", "pmos: [2.075, 4.71]", "pSD.j"),
    ("pmos: [2.09, 4.71]", "pmos: [2.105, 4.71]", "pSD.i"),
    ("pmos: [2.09, 4.71]", "pmos: [2.09, 4.705]", "pSD.i"),
    ("pmos: [2.09, 4.71]", "pmos: [2.09, 4.715]", "pSD.d"),
    ("nmos: [0.54, 1.78]", "nmos: [0.5, 1.78]", "pSD.j"),
    ("implant: 0.47", "implant: 0.46", "pSD.k"),
])
def test_row_edges_just_past_a_rule_are_refused(tmp_path, old, new, rule):
    with pytest.raises(GenerationError, match=rule.replace(".", r"\.")):
        rows(variant(tmp_path, old, new))
