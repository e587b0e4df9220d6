import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice.cellspec import CellSpecError, read_cellspec  # noqa: E402
from kudice.dims import Dims  # noqa: E402
from kudice.netlist import NetlistError, read_cdl  # noqa: E402
from kudice.place import Placer, PlacementError, Plan, Strip, row_breaks  # noqa: E402
from kudice.rules import load_rules  # noqa: E402
from kudice.template import load_template  # noqa: E402

CASES = REPO / "tests" / "cases" / "place"
RULES = REPO / "tech" / "rules.yaml"
TEMPLATE = REPO / "tech" / "template.yaml"


def make_dims(template=TEMPLATE):
    return Dims(load_rules(RULES), load_template(template))


def placer(name, directory=CASES, template=TEMPLATE):
    circuit = read_cdl(directory / f"{name}.cdl", name)
    spec = read_cellspec(directory / f"{name}.yaml", circuit)
    return Placer(circuit, spec, make_dims(template))


def variant(tmp_path, name, old, new):
    """A copy of a case with one piece of its netlist replaced."""
    text = (CASES / f"{name}.cdl").read_text()
    assert old in text
    (tmp_path / f"{name}.cdl").write_text(text.replace(old, new))
    (tmp_path / f"{name}.yaml").write_text((CASES / f"{name}.yaml").read_text())
    return tmp_path


def spacing_template(tmp_path, spacing):
    text = TEMPLATE.read_text()
    assert "pair_spacing: 2.0\n" in text
    path = tmp_path / "template.yaml"
    path.write_text(text.replace("pair_spacing: 2.0\n", f"pair_spacing: {spacing}\n"))
    return path


# diffusion sharing

def test_nand_stack_shares_diffusion():
    plan = placer("nand2").place()

    assert plan.breaks == 0
    nmos = [strip for strip in plan.strips if strip.kind == "n"]
    assert len(nmos) == 1
    assert nmos[0].nets[1] == "N1"
    assert nmos[0].contacts == [True, False, True]
    pmos = [strip for strip in plan.strips if strip.kind == "p"]
    assert len(pmos) == 1 and all(pmos[0].contacts)


def test_fingers_sharing_no_net_break_once():
    place = placer("pass_pair")
    plan = place.place()

    assert plan.breaks == 1
    assert row_breaks(plan.columns, "n") == 1
    assert row_breaks(plan.columns, "p") == 0
    first, second = sorted((strip for strip in plan.strips if strip.kind == "n"), key=lambda strip: strip.left)
    right = first.left + sum(first.regions) + (len(first.regions) - 1) * first.length
    assert second.left - right == place.dims("Act.b")


def test_gate_positions_are_repeatable():
    first = placer("pass_pair").place()
    again = placer("pass_pair")

    assert again.place().gates == first.gates
    assert again.place().gates == first.gates


def test_gate_positions_do_not_follow_hash_seed():
    script = ("import sys; sys.path.insert(0, sys.argv[1]); sys.path.insert(0, sys.argv[2]); "
              "from test_place import placer; print(placer(sys.argv[3]).place().gates)")
    found = set()
    for seed in ("1", "2", "3"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONDONTWRITEBYTECODE="1")
        result = subprocess.run([sys.executable, "-c", script, str(REPO), str(REPO / "tests"), "pass_pair"],
                                capture_output=True, text=True, timeout=60, env=environment)
        assert result.returncode == 0, result.stderr
        found.add(tuple(json.loads(result.stdout)))
    assert len(found) == 1


# device limits

@pytest.mark.parametrize("width, places", [("0.15u", True), ("0.145u", False), ("0.155u", True),
                                           ("1.24u", True), ("1.245u", False), ("1.235u", True)])
def test_nmos_width_limits(tmp_path, width, places):
    directory = variant(tmp_path, "nand2", "sg13_lv_nmos w=0.70u", f"sg13_lv_nmos w={width}")
    place = placer("nand2", directory)
    if places:
        assert {strip.width for strip in place.place().strips if strip.kind == "n"} == {round(float(width[:-1]) * 1000)}
    else:
        with pytest.raises(PlacementError, match="MN0|MN1|nMOS"):
            place.place()


@pytest.mark.parametrize("length, places", [("0.13u", True), ("0.125u", False), ("0.135u", True)])
def test_gate_length_limit(tmp_path, length, places):
    directory = variant(tmp_path, "nand2", "VSS sg13_lv_nmos w=0.70u l=0.13u", f"VSS sg13_lv_nmos w=0.70u l={length}")
    place = placer("nand2", directory)
    if places:
        assert place.place().strips
    else:
        with pytest.raises(PlacementError, match="MN0"):
            place.place()


def test_width_off_grid_raises(tmp_path):
    directory = variant(tmp_path, "nand2", "MN0 Y A N1 VSS sg13_lv_nmos w=0.70u", "MN0 Y A N1 VSS sg13_lv_nmos w=0.703u")
    with pytest.raises(PlacementError, match="MN0.*grid"):
        placer("nand2", directory).place()


def test_garbled_netlist_raises(tmp_path):
    directory = variant(tmp_path, "nand2", "w=0.70u l=0.13u ng=1 m=1\nMN1", "w=seventy l=0.13u ng=1 m=1\nMN1")
    with pytest.raises(NetlistError, match="MN0"):
        placer("nand2", directory)


def test_pair_of_unknown_net_raises(tmp_path):
    (tmp_path / "split_finger.cdl").write_text((CASES / "split_finger.cdl").read_text())
    (tmp_path / "split_finger.yaml").write_text((CASES / "split_finger.yaml").read_text().replace("[X, Y]", "[X, N9]"))
    with pytest.raises(CellSpecError, match="N9"):
        placer("split_finger", tmp_path)


# sensitive pairs

def strip(kind, left, bottom, width, regions, nets, length):
    return Strip(kind, list(range(len(regions) - 1)), regions, nets, [True] * len(regions), left, width, bottom, length)


def test_pair_distance_takes_least_in_either_order():
    near = strip("n", 0, 0, 500, [300, 300], ["X", "Y"], 130)
    farther = strip("p", 0, 2000, 500, [300, 300], ["Y", "X"], 200)
    place = placer("split_finger")
    for strips in ([near, farther], [farther, near]):
        plan = Plan([], [], strips, [], 1000, 0)
        assert place.pair_distance(plan, ("X", "Y")) == 130
        assert place.pair_distance(plan, ("Y", "X")) == 130


def test_pair_distance_of_net_without_diffusion_is_infinite():
    plan = Plan([], [], [strip("n", 0, 0, 500, [300, 300], ["X", "Y"], 130)], [], 1000, 0)

    assert placer("split_finger").pair_distance(plan, ("X", "A")) == float("inf")


def test_pair_across_one_finger_raises():
    with pytest.raises(PlacementError) as caught:
        placer("split_finger").place()
    assert "X Y" in str(caught.value)
    assert "split_finger.yaml" in str(caught.value)


@pytest.mark.parametrize("spacing, places", [(0.13, True), (0.135, False), (0.125, True)])
def test_pair_spacing_limit(tmp_path, spacing, places):
    place = placer("split_finger", template=spacing_template(tmp_path, spacing))
    if places:
        assert place.pair_distance(place.place(), ("X", "Y")) == 130
    else:
        with pytest.raises(PlacementError, match="X Y"):
            place.place()
