from dataclasses import replace
from pathlib import Path

import pytest

from kudice.cellspec import read_cellspec
from kudice.simulate.pool import SimulationError
from kudice.harden import strike
from kudice.harden.strike import (BENCH, CHARGE_TOLERANCE, JUDGED_BEFORE_NS, RECOVERY_NS, BenchCell, Case, Outcome, Strike,
                                  StrikeError, bench_cell, delivered, extracted_nets, judge, owners_of, time_away)
from kudice.harden.upset import (BISECTION_STEPS, CLOCK_LADDER_FC, GLITCH_FC, KIT_LADDER_FC, LADDER_FC, RESOLUTION_FC, Plan,
                                 Search, SearchError, SharedLadder, bisection_steps, cases_of, pair_strikes, report as plan_report,
                                 strike_all)
from kudice.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
CELL = "ku_dicedff_x1"
VDD = 1.2


def survives(charge):
    return Outcome(True, [], 0.0)


def response(upsets, glitch=12.5):
    """An outcome function that upsets wherever upsets(charge) holds."""
    def outcome(charge):
        return Outcome(False, [], 0.0) if upsets(charge) else Outcome(True, [], glitch)
    return outcome


def searched(upsets, node="MA", glitch=12.5, cell=CELL):
    search = Search(Case(cell, node, 1, "high"))
    outcome = response(upsets, glitch)
    while not search.done:
        charges = search.wanted()
        assert charges, "a search that is not done must want a run"
        search.take(charges, [outcome(charge) for charge in charges])
    return search


def report(searches, cell, reference, skipped=()):
    return plan_report(Plan(list(searches), list(skipped), {}), cell, reference)


def figure(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0].split("=")[1].split()[0])


# the search

@pytest.mark.parametrize("threshold", [7.3, 44.8, 45.3, 150.2])
def test_search_ends_within_half_its_resolution(threshold):
    search = searched(lambda charge: charge >= threshold)
    assert abs(search.qcrit - threshold) <= RESOLUTION_FC / 2


def test_a_node_that_survives_the_ladder_has_no_critical_charge():
    search = searched(lambda charge: False)
    assert search.qcrit is None
    assert sorted(search.outcomes) == list(LADDER_FC)


def test_upper_rungs_are_not_run_once_a_lower_one_upsets():
    search = searched(lambda charge: charge >= 12.0)
    assert max(search.outcomes) <= GLITCH_FC


def test_a_node_just_below_45_fc_prints_a_miss_and_one_just_above_does_not():
    below = report([searched(lambda charge: charge >= 44.8), searched(lambda charge: False, cell="ref")], CELL, "ref")
    above = report([searched(lambda charge: charge >= 45.3), searched(lambda charge: False, cell="ref")], CELL, "ref")
    assert figure(below, "qcrit_min_fc") < 45 <= figure(above, "qcrit_min_fc")
    assert any(line.startswith(f"miss: {CELL} MA") and "45 fC" in line for line in below)
    assert not any(line.startswith("miss:") for line in above)


def test_a_non_monotonic_node_is_bisected_in_its_lowest_failing_interval():
    # the clock-node case: upset from 20 to 35 fC, recovered from 40 to 80 fC, upset again above 100 fC
    search = searched(lambda charge: 20 <= charge <= 35 or charge > 100)
    assert abs(search.qcrit - 20) <= RESOLUTION_FC / 2


def test_a_plain_bisection_would_have_missed_the_low_interval():
    # what the ladder guards against: halving 0 to 200 fC on the same node settles above 100 fC
    low, high = 0.0, 200.0
    upsets = lambda charge: 20 <= charge <= 35 or charge > 100
    while high - low > RESOLUTION_FC:
        middle = (low + high) / 2
        low, high = (low, middle) if upsets(middle) else (middle, high)
    assert high > 100


@pytest.mark.parametrize("order", [(30.2, 80.4), (80.4, 30.2)])
def test_the_least_critical_charge_of_several_nodes_is_taken_in_either_order(order):
    searches = [searched(lambda charge, t=threshold: charge >= t, node=f"N{index}") for index, threshold in enumerate(order)]
    searches.append(searched(lambda charge: charge >= 7.2, cell="ref"))
    searches.append(searched(lambda charge: charge >= 9.6, cell="ref", node="other"))
    lines = report(searches, CELL, "ref")
    assert abs(figure(lines, "qcrit_min_fc") - 30.2) <= RESOLUTION_FC / 2
    assert abs(figure(lines, "ref_qcrit_min_fc") - 7.2) <= RESOLUTION_FC / 2
    # the line after each least figure names its case
    assert f"qcrit_min_fc at: {CELL} N{order.index(30.2)}, stored 1, CLK high" in lines
    assert "ref_qcrit_min_fc at: ref MA, stored 1, CLK high" in lines


@pytest.mark.parametrize("order", [(31.0, 140.0), (140.0, 31.0)])
def test_the_longest_glitch_is_taken_in_either_order(order):
    searches = [searched(lambda charge: False, node=f"N{index}", glitch=glitch) for index, glitch in enumerate(order)]
    searches.append(searched(lambda charge: charge >= 7.2, cell="ref"))
    assert figure(report(searches, CELL, "ref"), "q_glitch_max_ps") == 140.0


def test_an_upsetting_node_prints_a_miss_and_no_glitch():
    searches = [searched(lambda charge: charge >= 30, node="SB"), searched(lambda charge: False, node="SD", glitch=20.0),
                searched(lambda charge: charge >= 7.2, cell="ref")]
    lines = report(searches, CELL, "ref")
    assert not any("SB" in line for line in lines if line.startswith("q_glitch_ps"))
    assert any(line.startswith(f"miss: {CELL} SB") for line in lines)
    assert figure(lines, "q_glitch_max_ps") == 20.0


def test_the_reference_cell_gets_no_glitch_figure():
    lines = report([searched(lambda charge: False), searched(lambda charge: charge >= 50, cell="ref")], CELL, "ref")
    assert not any("ref" in line for line in lines if line.startswith("q_glitch"))


def test_a_flipped_storage_node_counts_as_an_upset_with_q_recovered():
    outcome = Outcome(True, ["MC"], 40.0)
    assert outcome.upset and "MC stays flipped" in outcome.said()


def test_the_critical_charge_line_names_what_upset():
    search = Search(Case(CELL, "MAP", 0, "high"))
    while not search.done:
        charges = search.wanted()
        search.take(charges, [Outcome(True, ["MA"] if charge >= 160 else [], 0.0) for charge in charges])
    lines = report([search, searched(lambda charge: charge >= 7.2, cell="ref")], CELL, "ref")
    found = [line for line in lines if line.startswith("qcrit_fc = ")]
    assert len(found) == 1 and found[0].endswith("Q recovers but MA stays flipped)"), lines
    assert abs(figure(lines, "qcrit_fc") - 160) <= RESOLUTION_FC / 2, lines


def test_a_bench_with_no_case_of_a_cell_fails():
    with pytest.raises(SearchError, match="no case of ref"):
        report([searched(lambda charge: False)], CELL, "ref")


def test_an_unfinished_search_has_no_figure():
    with pytest.raises(SearchError, match="not finished"):
        Search(Case(CELL, "MA", 1, "high")).qcrit


@pytest.mark.parametrize("threshold", [45.1, 120.0, 199.9])
def test_a_bisection_takes_its_fixed_count_of_steps(threshold):
    # 45 to 200 fC is 155 fC wide, and nine halvings bring it to 0.30 fC whatever the outcomes
    search = searched(lambda charge: charge >= threshold)
    assert search.steps == bisection_steps(155) == BISECTION_STEPS == 9
    assert abs(search.qcrit - threshold) <= RESOLUTION_FC / 2


def test_a_clock_interval_is_bisected_in_three_steps():
    search = Search(Case(CELL, "NCKA", 1, "high"), CLOCK_LADDER_FC)
    outcome = response(lambda charge: charge >= 11.1)
    while not search.done:
        charges = search.wanted()
        search.take(charges, [outcome(charge) for charge in charges])
    assert search.steps == 3 and abs(search.qcrit - 11.1) <= RESOLUTION_FC / 2


def test_the_ladders_are_those_of_the_architecture():
    assert LADDER_FC == (15, 30, 45, 200)
    assert CLOCK_LADDER_FC == tuple(2.5 * step for step in range(1, 19)) + (200,)
    assert KIT_LADDER_FC == (2.5, 5, 7.5, 10, 15, 20, 30, 45, 90, 200)


# judging a run

HIGH, LOW = BENCH.timelines["high"], BENCH.timelines["low"]


def flat_wave(level, extra=()):
    """Time points every 10 ps to the end of the high-phase run, the output at level but for (start, end, level) spans."""
    times = [k * 10e-12 for k in range(round(HIGH.end * 100) + 1)]
    values = []
    for time in times:
        value = level
        for start, end, other in extra:
            if start <= time <= end:
                value = other
        values.append(value)
    return times, values


def toy_cell(storage=("A", "B"), kinds=None):
    kinds = kinds if kinds is not None else {net.lower(): {"n", "p"} for net in storage}
    return BenchCell("toy", Path("toy.spice"), ["d", "clk", "q", "vdd", "vss"], "CLK", "D", "Q", {}, "VDD", "VSS",
                     {"master": list(storage)}, {"master": "high"}, {}, list(storage), set(), kinds)


def waves_with(q_spans, node_level=VDD, captured=True, node_spans=()):
    times, q = flat_wave(VDD, q_spans)
    end = [k for k, time in enumerate(times) if time > (HIGH.rise + 0.3) * 1e-9]
    if captured:
        for k in end:
            q[k] = 0.0
    return [times, q, flat_wave(node_level, node_spans)[1], [0.0] * len(times)]


REFERENCE = {"A": VDD, "B": 0.0}


def test_the_glitch_is_the_time_q_spends_half_the_supply_away():
    at = HIGH.strike * 1e-9
    waves = waves_with([(at + 95e-12, at + 195e-12, 0.0)])
    outcome = judge(waves, toy_cell(), 1, HIGH, REFERENCE, VDD)
    # 10 ps points: the output is at 0 from the first point after 95 ps to the last before 195 ps, with 10 ps ramps
    # crossing half way, so 100 ps away
    assert outcome.recovered and not outcome.flipped
    assert outcome.glitch_ps == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("back_after_ns, recovered", [(RECOVERY_NS - 0.02, True), (RECOVERY_NS + 0.02, False)])
def test_q_must_be_back_within_its_rail_one_ns_after_the_strike(back_after_ns, recovered):
    at = HIGH.strike * 1e-9
    waves = waves_with([(at, at + back_after_ns * 1e-9, 0.5 * VDD)])
    assert judge(waves, toy_cell(), 1, HIGH, REFERENCE, VDD).recovered is recovered


def test_a_wrong_capture_after_the_strike_is_an_upset():
    assert not judge(waves_with([], captured=False), toy_cell(), 1, HIGH, REFERENCE, VDD).recovered


def test_a_storage_node_left_flipped_is_named():
    outcome = judge(waves_with([], node_level=0.0), toy_cell(), 1, HIGH, REFERENCE, VDD)
    assert outcome.recovered and outcome.flipped == ["A"]


@pytest.mark.parametrize("share, flipped", [(0.09, []), (0.11, ["A"])])
def test_a_storage_node_must_be_within_a_tenth_of_the_supply_before_the_next_edge(share, flipped):
    outcome = judge(waves_with([], node_level=VDD * (1 - share)), toy_cell(), 1, HIGH, REFERENCE, VDD)
    assert outcome.flipped == flipped


def test_a_storage_node_that_recovers_10_ps_after_the_1_ns_point_is_not_flipped():
    # the slow recovery of a transparent latch node: still flipped 1 ns after the strike, back 10 ps later,
    # long before the storage nets are judged
    at = HIGH.strike * 1e-9
    recovered = waves_with([], node_spans=[(at, at + (RECOVERY_NS + 0.01) * 1e-9, 0.0)])
    assert HIGH.next_edge - JUDGED_BEFORE_NS > HIGH.strike + RECOVERY_NS + 0.01
    assert judge(recovered, toy_cell(), 1, HIGH, REFERENCE, VDD).flipped == []


def test_a_storage_node_still_flipped_at_the_edge_is_named():
    at, edge = HIGH.strike * 1e-9, (HIGH.next_edge - JUDGED_BEFORE_NS + 0.02) * 1e-9
    flipped = waves_with([], node_spans=[(at, edge, 0.0)])
    assert judge(flipped, toy_cell(), 1, HIGH, REFERENCE, VDD).flipped == ["A"]


def test_time_away_counts_a_ramp_by_its_crossing():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0]
    # away more than 0.5 from 0 between 0.5 and 2.5
    assert time_away(times, values, 0.0, 0.5, 0.0, 3.0) == pytest.approx(2.0)
    assert time_away(times, values, 0.0, 0.5, 1.0, 3.0) == pytest.approx(1.5)


# the delivered charge

@pytest.mark.parametrize("share, void", [(CHARGE_TOLERANCE - 0.001, False), (CHARGE_TOLERANCE + 0.001, True)])
@pytest.mark.parametrize("holds", [1, 0])
def test_a_run_whose_source_is_off_by_more_than_two_percent_is_void(share, void, holds):
    charge = 45.0 * (1 + share) * 1e-15 * (1 if holds else -1)
    strikes = [Strike("MA", 45.0, holds)]
    if void:
        with pytest.raises(SimulationError, match="void run.*MA delivered"):
            delivered({"charge0": charge}, strikes, "here")
    else:
        assert delivered({"charge0": charge}, strikes, "here")[0] == pytest.approx(45.0 * (1 + share))


def test_a_source_of_the_wrong_sense_is_void():
    with pytest.raises(SimulationError, match="void run"):
        delivered({"charge0": -45e-15}, [Strike("MA", 45.0, 1)], "here")


def test_the_source_amplitude_integrates_to_the_charge():
    # integral of a (exp(-t / fall) - exp(-t / rise)) is a (fall - rise)
    assert strike.amplitude(29.0) * (strike.FALL_PS - strike.RISE_PS) * 1e-12 == pytest.approx(29e-15)


def test_the_breakpoint_train_is_finer_at_half_step():
    full, half = strike.breakpoints(2.2, BENCH), strike.breakpoints(2.2, BENCH, 0.5)
    assert full[0] == half[0] == pytest.approx(2.2e-9)
    assert full[-1] == half[-1]
    assert full[1] - full[0] == pytest.approx(2 * (half[1] - half[0]))


# cells and netlists

def dice(tmp_path, rename=None):
    """ku_dicedff_x1's schematic written as a netlist, with one net renamed."""
    text = (ROOT / "cells" / f"{CELL}.cdl").read_text()
    if rename:
        text = text.replace(f" {rename[0]} ", f" {rename[1]} ")
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return path


def dice_cell(netlist):
    circuit = read_cdl(ROOT / "cells" / f"{CELL}.cdl", CELL)
    return bench_cell(read_cellspec(ROOT / "cells" / f"{CELL}.yaml", circuit), circuit, netlist)


def test_every_internal_net_is_struck_and_the_clock_nets_in_both_phases(tmp_path):
    cell = dice_cell(dice(tmp_path))
    assert set(cell.struck) == {"NCKA", "CKA", "NCKC", "CKC", "DB", "MA", "MB", "MC", "MD", "MAP", "MAN", "MCP", "MCN",
                                "TSAP", "TSAN", "TSCP", "TSCN", "SA", "SB", "SC", "SD", "SAP", "SAN", "SCP", "SCN", "QN", "Q"}
    for net in ("NCKA", "CKA", "NCKC", "CKC", "QN", "Q"):
        assert cell.phases(net) == ("high", "low")
    for net in ("MA", "MAP", "MCN", "DB"):
        assert cell.phases(net) == ("high",)
    # the inner nets of the clocked inverters that write the slave end on SA or SC alone, so the slave owns them
    for net in ("SB", "SAN", "SCP", "TSAP", "TSCN"):
        assert cell.phases(net) == ("low",)


def test_the_clock_branches_get_the_fine_ladder(tmp_path):
    cell = dice_cell(dice(tmp_path))
    assert cell.clocks == {"NCKA", "CKA", "NCKC", "CKC"}
    assert {2.5, 42.5, 45, 200} <= set(CLOCK_LADDER_FC) and 47.5 not in CLOCK_LADDER_FC


def test_a_failing_window_between_two_coarse_rungs_is_found_on_the_fine_ladder():
    # a window from 21 to 24 fC passes 20 and 25 fC
    window = lambda charge: 21 <= charge <= 24
    search = Search(Case(CELL, "NCKA", 1, "high"), CLOCK_LADDER_FC)
    outcome = response(window)
    while not search.done:
        charges = search.wanted()
        search.take(charges, [outcome(charge) for charge in charges])
    assert abs(search.qcrit - 21) <= RESOLUTION_FC / 2


def test_a_node_missing_from_the_netlist_stops_the_bench(tmp_path):
    with pytest.raises(StrikeError, match="has no net MB"):
        dice_cell(dice(tmp_path, ("MB", "MBX")))


def test_a_missing_netlist_stops_the_bench(tmp_path):
    with pytest.raises(StrikeError, match="cannot read the netlist"):
        dice_cell(tmp_path / "none.spice")


@pytest.mark.parametrize("text, says", [
    (".subckt x a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n.include other\n.ends\n", r"x.spice:3: cannot read"),
    (".subckt y a b\n.ends\n", "no .subckt x"),
    (".subckt x a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n", "has no .ends"),
    # garbled device lines: a model that is no transistor of the kit, too few nodes, four nodes and no model (a line
    # of the kit flop's netlist cut short) and a capacitor without its value
    (".subckt x a b\nX0 a b a b bogus_fet w=1u l=0.13u\n.ends\n", r"x.spice:2: X0 is a bogus_fet, not a transistor of the kit"),
    (".subckt x a b\nX0 a b\n.ends\n", r"x.spice:2: cannot read"),
    (".subckt x a b\nX0 VSS RESET_B net10 VSS\n.ends\n", r"x.spice:2: cannot read"),
    (".subckt x a b\nC0 a b\n.ends\n", r"x.spice:2: cannot read"),
])
def test_a_garbled_or_wrong_netlist_is_named(tmp_path, text, says):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(StrikeError, match=says):
        extracted_nets(path, "x")


def test_a_stack_node_between_two_latches_has_no_owner(tmp_path):
    path = tmp_path / "two.cdl"
    path.write_text(".SUBCKT two A B S VDD VSS\nM1 A S X VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                    "M2 X S B VSS sg13_lv_nmos w=0.5u l=0.13u\nM3 Y S A VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                    "M4 Y S VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ENDS\n")
    owners = owners_of(read_cdl(path, "two"), {"m": ["A"], "s": ["B"]}, ["VDD", "VSS"])
    assert owners == {"A": "m", "B": "s", "Y": "m"}


# the rounds of the bench

class FakePool:
    """Answers each run from its strikes, as a cell that upsets where the strikes reach the thresholds; the runs
    without a strike give every net the level in holds."""

    def __init__(self, thresholds, holds=None):
        self.thresholds = thresholds
        self.holds = holds or {}
        self.rounds = 0
        self.transients = 0

    def run_all(self, runs):
        self.rounds += 1
        found = []
        for run in runs:
            if "no strike" in run.where:
                holds = {net: self.holds.get(net, 1) for net in ("A", "B")}
                found.append({"done": 1, "levels": (holds, REFERENCE)})
                self.transients += 1
                continue
            # the run's where ends with its transients, such as "A 15 fC; B 30 fC" or "MA 45 fC and MC 45 fC"
            transients = [[part.split() for part in each.split(" and ")] for each in run.where.split(": ")[-1].split("; ")]
            results = []
            for strikes in transients:
                charges = [float(words[1]) for words in strikes]
                upset = self.upsets([words[0] for words in strikes], charges)
                results.append({**{f"charge{index}": charge * 1e-15 * (1 if self.holds.get(words[0], 1) else -1)
                                   for index, (charge, words) in enumerate(zip(charges, strikes))},
                                "outcome": Outcome(not upset, [], 0.0 if upset else 5.0)})
                self.transients += 1
            found.append({"done": 1, "strikes": results})
        return found

    def upsets(self, nodes, charges):
        return charges[0] >= self.thresholds[nodes[0]]


def test_every_case_is_searched_in_shared_rounds():
    pool = FakePool({"A": 12.2, "B": 1000})
    plan = strike_all([toy_cell()], pool, [], VDD)
    assert {(search.case.node, search.case.value) for search in plan.searches} == {("A", 1), ("A", 0), ("B", 1), ("B", 0)}
    by_node = {search.case.node: search.qcrit for search in plan.searches}
    assert abs(by_node["A"] - 12.2) <= RESOLUTION_FC / 2 and by_node["B"] is None
    # the reference runs, two ladder rounds and the bisection of A
    assert pool.rounds <= 3 + BISECTION_STEPS


class PairPool(FakePool):
    """Upsets wherever both nodes of a pair are struck with at least the threshold each."""

    def upsets(self, nodes, charges):
        return len(charges) == 2 and min(charges) >= self.thresholds["pair"]


@pytest.mark.parametrize("threshold, upset", [(44.0, True), (46.0, False)])
def test_both_nodes_of_a_pair_are_struck_at_both_values(threshold, upset):
    cell = toy_cell()
    cell.owners = {"A": "master", "B": "master"}
    outcomes, skipped = pair_strikes(cell, [("A", "B")], [45.0], PairPool({"pair": threshold}), [], VDD)
    assert [(case.node, case.value, case.phase, charge) for (case, charge), _ in outcomes] == [
        ("A+B", 1, "high", 45.0), ("A+B", 0, "high", 45.0)]
    assert all(outcome.upset is upset for _, outcome in outcomes) and not skipped


def test_pairs_are_struck_at_each_charge_of_the_study():
    cell = toy_cell()
    cell.owners = {"A": "master", "B": "master"}
    outcomes, _ = pair_strikes(cell, [("A", "B")], [45.0, 90.0, 200.0], PairPool({"pair": 60.0}), [], VDD)
    assert [(charge, outcome.upset) for (case, charge), outcome in outcomes if case.value == 1] == [
        (45.0, False), (90.0, True), (200.0, True)]


def test_a_pair_held_in_different_phases_is_refused():
    cell = toy_cell()
    cell.storage, cell.hold, cell.owners = {"m": ["A"], "s": ["B"]}, {"m": "high", "s": "low"}, {"A": "m", "B": "s"}
    with pytest.raises(SearchError, match="not held in one phase"):
        pair_strikes(cell, [("A", "B")], [45.0], PairPool({"pair": 1.0}), [], VDD)


# strike sense from the diffusions

def levels_of(cell, holds):
    return {(cell.name, value, phase): ({net: holds[net] for net in cell.struck}, REFERENCE)
            for value in (1, 0) for phase in ("high", "low")}


@pytest.mark.parametrize("kind, level", [("p", 1), ("n", 0)])
def test_a_net_without_the_diffusion_of_its_sense_gets_no_case(kind, level):
    # p+ alone can only raise a node, so a node at 1 has no case; n+ alone can only lower one, so a node at 0 has none
    cell = toy_cell(kinds={"a": {kind}, "b": {"n", "p"}})
    cases, skipped = cases_of(cell, levels_of(cell, {"A": level, "B": 1}))
    assert not [case for case in cases if case.node == "A"]
    # A has no latch, so it is struck in both phases: four cases left out
    assert sorted((case.node, case.value, case.phase, holds) for case, holds in skipped) == [
        ("A", value, phase, level) for value in (0, 1) for phase in ("high", "low")]
    lines = report([searched(lambda charge: False, node="B"), searched(lambda charge: charge >= 7.2, cell="ref")],
                   CELL, "ref", skipped)
    kind_needed = "n+" if level else "p+"
    assert sum(line.startswith("no case: toy A") and f"no {kind_needed} diffusion" in line for line in lines) == 4


@pytest.mark.parametrize("level", [1, 0])
def test_a_net_with_both_diffusions_is_struck_in_the_sense_of_its_level(level):
    cell = toy_cell()
    cases, skipped = cases_of(cell, levels_of(cell, {"A": level, "B": 1 - level}))
    assert {(case.node, case.value) for case in cases} == {("A", 1), ("A", 0), ("B", 1), ("B", 0)} and not skipped
    text = strike.deck(cell, 1, "high", [[Strike("A", 45.0, level)]], [], VDD)
    source = next(line for line in text.splitlines() if line.startswith("istrike0"))
    # the source takes charge out of a node at 1 and puts it into a node at 0
    assert source.split()[1:3] == (["strike0", "0"] if level else ["0", "strike0"])


def test_one_deck_strikes_several_nets_a_transient_each():
    cell = toy_cell()
    text = strike.deck(cell, 1, "high", [[Strike("A", 15.0, 1)], [Strike("B", 30.0, 0)]], [], VDD).splitlines()
    assert [line.split()[:3] for line in text if line.startswith("istrike")] == [["istrike0", "strike0", "0"], ["istrike1", "0", "strike1"]]
    # the second transient sets A's source to nothing and B's to 30 fC, and writes B's current alone
    alters = [line for line in text if line.startswith("alter")]
    assert alters[0].startswith("alter @istrike0[exp] = [ 0 0 ") and f"{strike.amplitude(30.0):.6g}" in alters[1]
    assert [line for line in text if line.startswith("wrdata current")] == ["wrdata current0.txt i(vsense0)", "wrdata current1.txt i(vsense1)"]


def test_a_net_struck_in_both_senses_in_one_deck_is_refused():
    with pytest.raises(StrikeError, match="both senses"):
        strike.deck(toy_cell(), 1, "high", [[Strike("A", 15.0, 1)], [Strike("A", 15.0, 0)]], [], VDD)


def test_the_bench_leaves_out_the_cases_that_no_particle_makes():
    pool = FakePool({"A": 1000, "B": 1000}, holds={"A": 1, "B": 0})
    cell = toy_cell(kinds={"a": {"p"}, "b": {"p"}})
    plan = strike_all([cell], pool, [], VDD)
    assert {search.case.node for search in plan.searches} == {"B"}
    assert {case.node for case, _ in plan.skipped} == {"A"}


# the kit's shared ladder

def shared(thresholds, order):
    cases = [Case("ref", node, 1, "high") for node in order]
    ladder = SharedLadder(cases)
    while not ladder.done:
        for search, charges in ladder.requests():
            ladder.take_for(search, charges, [response(lambda charge, t=thresholds[search.case.node]: charge >= t)(charge)
                                          for charge in charges])
        ladder.after_round()
    return ladder, {search.case.node: search for search in ladder.searches}


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_the_kit_ladder_stops_at_the_first_rung_that_upsets_in_either_order(order):
    ladder, by_node = shared({"X": 6.1, "Y": 8.2}, order)
    assert ladder.stopped == 7.5
    # X upsets at 7.5 fC and is bisected between 5 and 7.5 fC; Y survives the rung and is not run again
    assert abs(by_node["X"].qcrit - 6.1) <= RESOLUTION_FC / 2
    assert by_node["Y"].qcrit is None and by_node["Y"].survived == 7.5
    assert sorted(by_node["Y"].outcomes) == [2.5, 5, 7.5]
    lines = report([searched(lambda charge: False)] + ladder.searches, CELL, "ref")
    assert abs(figure(lines, "ref_qcrit_min_fc") - 6.1) <= RESOLUTION_FC / 2
    assert any(line.startswith("ref_survived_fc = 7.50 (ref Y") for line in lines)


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_two_cases_that_upset_at_the_same_rung_are_both_bisected(order):
    ladder, by_node = shared({"X": 6.1, "Y": 7.2}, order)
    assert ladder.stopped == 7.5
    assert abs(by_node["X"].qcrit - 6.1) <= RESOLUTION_FC / 2 and abs(by_node["Y"].qcrit - 7.2) <= RESOLUTION_FC / 2


def test_a_kit_flop_that_survives_45_fc_goes_on_to_200_fc_and_fails_the_row():
    ladder, by_node = shared({"X": 1000.0}, ("X",))
    assert ladder.stopped == 200 and by_node["X"].survived == 200
    lines = report([searched(lambda charge: False)] + ladder.searches, CELL, "ref")
    assert figure(lines, "ref_qcrit_min_fc") == 200.0


# the netlist that the bench simulates

def test_the_diffusions_come_from_the_sources_and_drains(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt x a b vdd vss\nX0 a b p vdd sg13_lv_pmos w=1u l=0.13u\nX1 p a vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
                    "X2 a b vss vss sg13_lv_nmos w=1u l=0.13u\nC0 b vss 1f\n.ends\n")
    kinds = extracted_nets(path, "x")["kinds"]
    assert kinds["a"] == {"n", "p"} and kinds["p"] == {"p"} and "b" not in kinds




# the pool's size

@pytest.mark.parametrize("signoff, cores, expected", [(True, 8, 4), (True, 1, 1), (True, 3, 1), (False, 8, 8)])
def test_under_signoff_the_corners_of_a_bench_share_the_cores(monkeypatch, signoff, cores, expected):
    from argparse import Namespace
    from kudice.harden import bench
    if signoff:
        monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(bench.os, "cpu_count", lambda: cores)
    args = Namespace(workers=None, limits=str(ROOT / "signoff" / "kudice.limits.toml"))
    # the specification has two corners, tt and ss, which signoff starts at once
    assert bench.workers(args) == expected


def test_the_pool_size_needs_a_readable_specification(monkeypatch, tmp_path):
    from argparse import Namespace
    from kudice.harden import bench
    from kudice.simulate.corners import CornerError
    monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    (tmp_path / "limits.toml").write_text("corner = 3\n")
    with pytest.raises(CornerError):
        bench.workers(Namespace(workers=None, limits=str(tmp_path / "limits.toml")))


# strikes early in the master's hold phase, after a capture that moves Q

CAPTURE = BENCH.capture


def crossing_at(at_ns, rising=True):
    """Time points every 10 ps to the end of the capture run, crossing half the supply at at_ns."""
    times = [k * 10e-12 for k in range(round(CAPTURE.end * 100) + 1)]
    return times, [(VDD if time >= at_ns * 1e-9 else 0.0) if rising else (0.0 if time >= at_ns * 1e-9 else VDD)
                   for time in times]


@pytest.mark.parametrize("first, second", [(1.853, 1.953), (1.953, 1.853)])
def test_the_switch_is_the_last_clock_branch_to_cross_half_the_supply(first, second):
    times, rising = crossing_at(first)
    _, falling = crossing_at(second, rising=False)
    switched = strike.switch_time(times, {"CKA": rising, "NCKA": falling}, CAPTURE.store, VDD, "here")
    # the level steps between the 10 ps points about 1.953 ns, and the crossing is read half way
    assert switched == pytest.approx(1.955, abs=1e-6)


@pytest.mark.parametrize("late_ns, fails", [(strike.SWITCH_WITHIN_NS - 0.02, False), (strike.SWITCH_WITHIN_NS + 0.02, True)])
def test_a_clock_branch_that_switches_late_stops_the_bench(late_ns, fails):
    times, late = crossing_at(CAPTURE.store + late_ns)
    _, early = crossing_at(CAPTURE.store + 0.1)
    columns = {"CKA": early, "CKC": late}
    if fails:
        with pytest.raises(SimulationError, match="CKC does not switch within"):
            strike.switch_time(times, columns, CAPTURE.store, VDD, "here")
    else:
        assert strike.switch_time(times, columns, CAPTURE.store, VDD, "here") < CAPTURE.store + strike.SWITCH_WITHIN_NS


@pytest.mark.parametrize("columns", [{}, {"CKA": [0.0] * (round(CAPTURE.end * 100) + 1)}])
def test_no_clock_branch_or_one_that_never_switches_stops_the_bench(columns):
    times, _ = crossing_at(1.0)
    with pytest.raises(SimulationError, match="does not switch"):
        strike.switch_time(times, columns, CAPTURE.store, VDD, "here")


def test_an_early_phase_strikes_its_offset_after_the_switch():
    settings = replace(BENCH, switch=((("toy", 1), 1.95),))
    assert settings.timeline("toy", 1, "early20").strike == pytest.approx(1.97)
    assert settings.timeline("toy", 1, "early0").before == CAPTURE.before
    assert settings.timeline("toy", 1, "high") == HIGH
    with pytest.raises(StrikeError, match="stored 0: no switch"):
        settings.timeline("toy", 0, "early20")
    with pytest.raises(StrikeError, match="not an early phase"):
        settings.timeline("toy", 1, "early")
    with pytest.raises(StrikeError, match="no phase middle"):
        settings.timeline("toy", 1, "middle")


def test_the_capture_stores_the_opposite_first_and_d_moves_back_after_the_edge():
    clock, data = strike.stimulus(1, VDD, CAPTURE)
    middles = lambda wave: [round((a[0] + b[0]) / 2, 6) for a, b in zip(wave.points[1::2], wave.points[2::2])]
    assert middles(clock) == [0.5, 1.0, 1.8, 3.7, 4.5]
    assert data.points[0][1] == 0.0 and middles(data) == [1.1, 2.0]
    # D moves back 200 ps after the capturing edge, and the latest early strike still falls 1.5 ns before CLK falls
    assert CAPTURE.data - CAPTURE.store == pytest.approx(0.2)
    assert CAPTURE.fall - (CAPTURE.store + strike.SWITCH_WITHIN_NS / 4 + max(strike.EARLY_PS) / 1000) >= 1.5 - 1e-9


def capture_waves(q_before, q_after=VDD):
    """A capture of 1: Q at q_before until 0.5 ns after the capturing edge, then q_after to the next rising edge,
    then 0; one storage column at its reference level."""
    times = [k * 10e-12 for k in range(round(CAPTURE.end * 100) + 1)]
    q = [q_before if time < (CAPTURE.store + 0.5) * 1e-9 else q_after if time < (CAPTURE.rise + 0.3) * 1e-9 else 0.0
         for time in times]
    return [times, q, [VDD] * len(times), [0.0] * len(times)]


def test_a_capture_that_does_not_move_q_stops_the_bench():
    early = replace(CAPTURE, strike=2.0)
    holds, _ = strike.reference_levels(capture_waves(0.0), toy_cell(), 1, early, VDD, ["A", "B"])
    assert holds == {"A": 1, "B": 0}
    with pytest.raises(SimulationError, match="does not hold 0 before the capture"):
        strike.reference_levels(capture_waves(VDD), toy_cell(), 1, early, VDD, ["A", "B"])


def test_an_early_strike_is_judged_from_one_ns_after_it_and_has_no_glitch():
    early = replace(CAPTURE, strike=2.0)
    outcome = judge(capture_waves(0.0), toy_cell(), 1, early, REFERENCE, VDD)
    assert outcome.recovered and not outcome.flipped and outcome.glitch_ps is None
    # Q still at 0 when it is first judged: the capture was lost
    late = capture_waves(0.0)
    late[1] = [0.0 if time < (early.strike + RECOVERY_NS + 0.05) * 1e-9 else q for time, q in zip(late[0], late[1])]
    assert not judge(late, toy_cell(), 1, early, REFERENCE, VDD).recovered


def two_latch_cell():
    cell = toy_cell(storage=("A", "B"))
    cell.storage, cell.hold = {"master": ["A"], "slave": ["B"]}, {"master": "high", "slave": "low"}
    cell.owners = {"A": "master", "B": "slave"}
    return cell


class EarlyPool(FakePool):
    """A cell whose master node A upsets at 12.2 fC in the early phases named, and at nothing else."""

    def __init__(self, phases):
        super().__init__({"A": 1000, "B": 1000})
        self.phases = phases

    def run_all(self, runs):
        found = []
        for run in runs:
            phase = run.where.split(", ")[2].split(":")[0].split()[1]
            if "no strike" in run.where and phase == strike.CAPTURE_PHASE:
                found.append({"done": 1, "switch": 1.95, "levels": {early: ({"A": 1, "B": 1}, REFERENCE) for early in BENCH.early}})
                self.transients += 1
                continue
            self.current = phase
            found += super().run_all([run])
        return found

    def upsets(self, nodes, charges):
        return self.current in self.phases and nodes[0] == "A" and charges[0] >= 12.2


def test_only_the_latch_that_holds_with_clk_high_is_struck_early():
    pool = EarlyPool(phases=())
    plan = strike_all([two_latch_cell()], pool, [], VDD)
    early = {(search.case.node, search.case.phase) for search in plan.searches if strike.early_offset(search.case.phase) is not None}
    assert early == {("A", phase) for phase in BENCH.early}
    assert plan.switch == {("toy", 1): 1.95, ("toy", 0): 1.95}
    from kudice.harden.bench import transients_of
    # four plain runs without a strike and one capture a value, then every case at its four rungs
    assert transients_of(plan, "toy") == 4 + 2 + 4 * len(plan.searches)


def test_the_kit_cell_is_not_struck_early():
    plan = strike_all([two_latch_cell()], EarlyPool(phases=()), [], VDD, shared=("toy",))
    assert not plan.switch and all(strike.early_offset(search.case.phase) is None for search in plan.searches)


def test_an_early_upset_enters_the_least_figure_and_prints_a_miss():
    plan = strike_all([two_latch_cell()], EarlyPool(phases=("early50",)), [], VDD)
    lines = plan_report(Plan(plan.searches + [searched(lambda charge: charge >= 7.2, cell="ref")], [], {}), "toy", "ref")
    assert abs(figure(lines, "qcrit_min_fc") - 12.2) <= RESOLUTION_FC / 2
    assert any(line.startswith("miss: toy A, stored 1, CLK high, 50 ps after the clock branches switch") for line in lines)
    assert not any("ps after the clock branches" in line for line in lines if line.startswith("q_glitch_ps"))


def test_an_early_strike_time_is_written_exactly_where_the_breakpoints_start():
    # the source's delay is printed with six digits; one that started before the first breakpoint added a ramp from
    # the time point before the strike to the charge integral (15.34 fC for 15 fC)
    settings = replace(BENCH, switch=((("toy", 0), 1.9896812665890051),))
    at = settings.timeline("toy", 0, "early20").strike
    assert at == pytest.approx(2.0097)
    text = strike.deck(toy_cell(), 0, "early20", [[Strike("A", 15.0, 1)]], [], VDD, settings)
    source = next(line for line in text.splitlines() if line.startswith("istrike0"))
    assert f" {at:g}n " in source and float(f"{at:g}") * 1e-9 == strike.breakpoints(at, settings)[0]
