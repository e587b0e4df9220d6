import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from kudice.cellspec import CellSpecError, Pair, read_cellspec  # noqa: E402
from kudice.dims import Dims  # noqa: E402
from kudice.netlist import NetlistError, read_cdl  # noqa: E402
from kudice.place import Column, Placer, PlacementError, Plan, Strip, columns_of, row_breaks, tracks  # noqa: E402
from kudice.rules import load_rules  # noqa: E402
from kudice.template import load_template  # noqa: E402

CASES = REPO / "tests" / "cases" / "place"
GENERATOR_CASES = REPO / "tests" / "cases" / "cells"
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
    plan = placer("nand2").place()[0]

    assert plan.breaks == 0
    nmos = [strip for strip in plan.strips if strip.kind == "n"]
    assert len(nmos) == 1
    assert nmos[0].nets[1] == "N1"
    assert nmos[0].contacts == [True, False, True]
    pmos = [strip for strip in plan.strips if strip.kind == "p"]
    assert len(pmos) == 1 and all(pmos[0].contacts)


def test_fingers_sharing_no_net_break_once():
    place = placer("pass_pair")
    plan = place.place()[0]

    assert plan.breaks == 1
    assert row_breaks(plan.columns, "n") == 1
    assert row_breaks(plan.columns, "p") == 0
    first, second = sorted((strip for strip in plan.strips if strip.kind == "n"), key=lambda strip: strip.left)
    right = first.left + sum(first.regions) + (len(first.regions) - 1) * first.length
    assert second.left - right == place.dims("Act.b")


def test_gate_positions_are_repeatable():
    first = [plan.gates for plan in placer("pass_pair").place()]
    again = placer("pass_pair")

    assert [plan.gates for plan in again.place()] == first
    assert [plan.gates for plan in again.place()] == first


def test_gate_positions_do_not_follow_hash_seed():
    script = ("import sys; sys.path.insert(0, sys.argv[1]); sys.path.insert(0, sys.argv[2]); "
              "from test_place import placer; print([plan.gates for plan in placer(sys.argv[3]).place()])")
    found = set()
    for seed in ("1", "2", "3"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONDONTWRITEBYTECODE="1")
        result = subprocess.run([sys.executable, "-c", script, str(REPO), str(REPO / "tests"), "pass_pair"],
                                capture_output=True, text=True, timeout=60, env=environment)
        assert result.returncode == 0, result.stderr
        found.add(tuple(map(tuple, json.loads(result.stdout))))
    assert len(found) == 1


def test_place_gives_the_best_few_in_rank_order():
    place = placer("nand2")
    plans = place.place()

    assert 1 <= len(plans) <= place.dims.template.value("search.routed_orders")
    ranks = [place.rank(plan) for plan in plans]
    assert ranks == sorted(ranks)
    assert not any(plan.over for plan in plans)


def test_flip_flop_strips_break_at_the_bars_between_groups():
    place = placer("dffr_ms", GENERATOR_CASES)
    bar = place.dims("guard_rings.width")
    plan = place.place()[0]
    groups = [column.group for column in plan.columns]
    walls = [index for index in range(1, len(groups)) if groups[index] != groups[index - 1]]

    assert len(walls) == len(place.spec.groups) - 1 == 1
    assert len(plan.bars) == len(place.spec.groups) + 1
    assert plan.bars[0] < plan.gates[0] and plan.bars[-1] + bar <= plan.width
    for index, left in zip(walls, plan.bars[1:-1]):
        assert plan.gates[index - 1] + plan.columns[index - 1].length < left < left + bar < plan.gates[index]
    for strip in plan.strips:
        assert len({groups[index] for index in strip.columns}) == 1


# contacted gates (R12)

def centre_pitches(plan):
    centres = [gate + column.length / 2 for gate, column in zip(plan.gates, plan.columns)]
    return [right - left for left, right in zip(centres, centres[1:])]


def test_series_gates_that_both_need_contacts_stand_apart():
    place = placer("series_pair")
    dims = place.dims
    best = place.place()[0]
    length = best.columns[0].length
    apart = dims("Cnt.a") / 2 + dims("Cnt.d") + dims("Gat.b") + length / 2

    assert apart == 395
    assert best.breaks == 0
    assert [strip.contacts for strip in best.strips] == [[True, False, True]] * 2
    assert place.needs_contact(best.columns) == [True, True]
    assert centre_pitches(best) == [apart]
    assert all(pitch >= apart for plan in place.place() for pitch in centre_pitches(plan))


def test_gate_with_its_contact_elsewhere_in_its_run_keeps_the_short_pitch():
    place = placer("series_run")
    dims = place.dims
    best = place.place()[0]
    length = best.columns[0].length
    gates = [column.gate for column in best.columns]
    beside = gates.index("B") + (1 if gates[0] == "B" else -1)

    assert best.breaks == 0
    assert gates[beside] == "A" and set(best.columns[beside].fingers) == {"n", "p"}
    assert place.needs_contact(best.columns)[gates.index("B")]
    assert not place.needs_contact(best.columns)[beside]
    assert centre_pitches(best) == [length + dims("Gat.b")] * 2 == [310] * 2


def test_contacts_in_different_rows_keep_the_short_pitch():
    place = placer("series_pair")
    first, second = columns_of(place.circuit, place.spec, place.dims)
    order = [Column(first.gate, first.group, {"n": first.fingers["n"]}),
             Column(second.gate, second.group, {"p": second.fingers["p"]})]
    positions, width, bars = place.gate_positions(order)

    assert place.needs_contact(order) == [True, True]
    assert positions[1] - positions[0] == first.length + place.dims("Gat.b")
    assert width % place.dims("site.width") == 0 and bars == []


def test_same_gate_columns_across_a_tap_bar_each_need_a_contact():
    place = placer("wall_run")
    dims = place.dims
    best = place.place()[0]
    groups = [column.group for column in best.columns]
    apart = dims("Cnt.a") / 2 + dims("Cnt.d") + dims("Gat.b") + best.columns[0].length / 2

    assert [column.gate for column in best.columns] in (["B", "A", "A", "C"], ["C", "A", "A", "B"])
    assert place.needs_contact(best.columns) == [True] * 4
    assert all(pitch >= apart for index, pitch in enumerate(centre_pitches(best)) if groups[index] == groups[index + 1])


# routing capacity (R14)

def test_pin_column_takes_tracks_from_the_cuts_beside_it():
    place = placer("latch_pin")
    site = place.dims("site.width")
    x = place.spec.pin("D").column * site + site // 2
    bar = place.dims.template.value("pin_tracks.min_tracks")
    plans = place.place()

    assert plans and 2 * bar == 4
    for plan in plans:
        ends = [gate + column.length for gate, column in zip(plan.gates, plan.columns)]
        cuts = [(end + gate) / 2 for end, gate in zip(ends, plan.gates[1:])]
        near = [abs(cut - x) < site for cut in cuts]
        far = len(place.gate_tracks(plan.strips)) + len(tracks(place.dims))
        assert any(near) and not all(near)
        assert plan.capacity == [far - 2 * bar if close else far for close in near]
        assert not plan.over


def test_order_over_capacity_is_dropped():
    place = placer("ring_wide")
    plan = place.lay_out(columns_of(place.circuit, place.spec, place.dims))

    assert len(place.gate_tracks(plan.strips)) == 1
    with pytest.raises(PlacementError, match=r"ring_wide\.yaml: 2 nets cross the cut after gate \d+, where 1 tracks do"):
        place.place()


def test_narrower_ring_has_the_tracks_it_needs(tmp_path):
    directory = variant(tmp_path, "ring_wide", "sg13_lv_nmos w=1.24u", "sg13_lv_nmos w=0.50u")
    plans = placer("ring_wide", directory).place()

    assert plans
    for plan in plans:
        assert max(plan.demand) == 2 and min(plan.capacity) >= 2 and not plan.over


def ranked_plan(**changes):
    fields = dict(columns=[], gates=[], strips=[], width=1920, breaks=1, short=[], demand=[1, 2])
    fields.update(changes)
    return Plan(**fields)


@pytest.mark.parametrize("worse", [
    {"short": [("X", "Y")]},
    {"demand": [0, 3]},
    {"demand": [2, 2]},
    {"breaks": 2},
    {"width": 2400},
], ids=["short", "peak", "total", "breaks", "width"])
def test_rank_orders_plans_by_one_key(worse):
    place = placer("nand2")
    good, bad = ranked_plan(), ranked_plan(**worse)

    assert place.rank(good) < place.rank(bad)
    assert not place.rank(bad) < place.rank(good)
    assert sorted([good, bad], key=place.rank)[0] is good
    assert sorted([bad, good], key=place.rank)[0] is good


@pytest.mark.parametrize("first, second", [
    ({"demand": [3, 0]}, {"short": [("X", "Y")], "demand": [1, 1]}),
    ({"demand": [2, 2, 2]}, {"demand": [3, 0, 0]}),
    ({"demand": [2, 0], "breaks": 3}, {"demand": [2, 1], "breaks": 0}),
    ({"breaks": 0, "width": 4800}, {"breaks": 1, "width": 960}),
], ids=["short-peak", "peak-total", "total-breaks", "breaks-width"])
def test_rank_takes_an_earlier_key_before_a_later_one(first, second):
    place = placer("nand2")
    better, worse = ranked_plan(**first), ranked_plan(**second)

    assert sorted([worse, better], key=place.rank) == [better, worse]
    assert sorted([better, worse], key=place.rank) == [better, worse]


# device limits

@pytest.mark.parametrize("width, places", [("0.15u", True), ("0.145u", False), ("0.155u", True),
                                           ("1.24u", True), ("1.245u", False), ("1.235u", True)])
def test_nmos_width_limits(tmp_path, width, places):
    directory = variant(tmp_path, "nand2", "sg13_lv_nmos w=0.70u", f"sg13_lv_nmos w={width}")
    place = placer("nand2", directory)
    if places:
        widths = {strip.width for plan in place.place() for strip in plan.strips if strip.kind == "n"}
        assert widths == {round(float(width[:-1]) * 1000)}
    else:
        with pytest.raises(PlacementError, match="MN0|MN1|nMOS"):
            place.place()


@pytest.mark.parametrize("length, places", [("0.13u", True), ("0.125u", False), ("0.135u", True)])
def test_gate_length_limit(tmp_path, length, places):
    directory = variant(tmp_path, "nand2", "VSS sg13_lv_nmos w=0.70u l=0.13u", f"VSS sg13_lv_nmos w=0.70u l={length}")
    place = placer("nand2", directory)
    if places:
        assert all(plan.strips for plan in place.place())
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
        plan = Plan([], [], strips, 1000, 0)
        assert place.pair_distance(plan, ("X", "Y")) == 130
        assert place.pair_distance(plan, ("Y", "X")) == 130


def test_pair_distance_of_net_without_diffusion_is_infinite():
    plan = Plan([], [], [strip("n", 0, 0, 500, [300, 300], ["X", "Y"], 130)], 1000, 0)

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
        plans = place.place()
        assert plans and [place.pair_distance(plan, ("X", "Y")) for plan in plans] == [130] * len(plans)
    else:
        with pytest.raises(PlacementError, match="X Y"):
            place.place()


# pair kinds and room between groups

def test_neighbour_pair_is_measured_from_p_of_first_to_n_of_second():
    nmos = strip("n", 0, 0, 500, [300, 300], ["P", "Q"], 130)
    pmos = strip("p", 3000, 2500, 750, [300, 300], ["P", "Q"], 130)
    plan = Plan([], [], [nmos, pmos], 4000, 0)
    place = placer("split_finger")

    # p+ of P starts 2270 right of the end of Q's n+ and 2000 above it; p+ of Q starts 3130 right of P's n+
    assert place.pair_distance(plan, Pair("P", "Q", "neighbour")) == pytest.approx(math.hypot(2270, 2000))
    assert place.pair_distance(plan, Pair("Q", "P", "neighbour")) == pytest.approx(math.hypot(3130, 2000))
    assert place.pair_distance(plan, Pair("P", "Q", "same")) == 130


def test_group_after_a_bar_moves_until_the_pair_keeps_its_spacing():
    place = placer("split_pair")
    order = place.place()[0].columns
    bare = place.plan_of(order, {})
    plan = place.lay_out(order)
    spacing = place.dims("pair_spacing")

    assert place.pair_distance(bare, place.spec.pairs[0]) < spacing
    assert place.pair_distance(plan, place.spec.pairs[0]) == spacing
    assert plan.gates[1] > bare.gates[1] and plan.bars[:2] == bare.bars[:2] and len(plan.bars) == 3


def test_group_search_keeps_series_middles_in_diffusion():
    place = placer("stack_group")
    plan = place.place()[0]
    nets = {net for item in plan.strips for net in item.nets}

    assert place.split_series(plan.columns) == 0
    assert {"XP", "XN"} <= nets
    assert sum(net == "XP" for item in plan.strips for net in item.nets) == 1
    assert sum(net == "XN" for item in plan.strips for net in item.nets) == 1


def pair_spec(tmp_path, entry):
    (tmp_path / "split_pair.cdl").write_text((CASES / "split_pair.cdl").read_text())
    text = (CASES / "split_pair.yaml").read_text().replace("  - {nets: [X, Y], kind: same}", entry)
    (tmp_path / "split_pair.yaml").write_text(text)
    return tmp_path


@pytest.mark.parametrize("entry, message", [
    ("  - {nets: [X, Y], kind: nearby}", r"split_pair.yaml:\d+: pair kind 'nearby'"),
    ("  - {nets: [X, Y], sort: same}", r"split_pair.yaml:\d+: unknown key sort"),
    ("  - {nets: [X, Y, A], kind: same}", r"split_pair.yaml:\d+: a sensitive pair names two nets"),
    ("  - [X]", r"split_pair.yaml:\d+: a sensitive pair names two nets"),
])
def test_garbled_pair_is_refused_with_its_line(tmp_path, entry, message):
    with pytest.raises(CellSpecError, match=message):
        placer("split_pair", pair_spec(tmp_path, entry))


def test_pair_given_as_a_list_is_a_same_value_pair(tmp_path):
    spec = placer("split_pair", pair_spec(tmp_path, "  - [X, Y]")).spec

    assert spec.pairs == [Pair("X", "Y", "same")] and spec.pairs[0].measure == "every diffusion"
    assert spec.kind == "flipflop"
