from pathlib import Path

import pytest

from kudice.cellspec import read_cellspec
from kudice.characterise.pool import SimulationError
from kudice.harden import strike
from kudice.harden.strike import (CHARGE_TOLERANCE, RECOVERY_NS, RISE_NS, STRIKE_NS, BenchCell, Case, Outcome, Strike,
                                  StrikeError, bench_cell, delivered, extracted_nets, judge, owners_of, time_away)
from kudice.harden.upset import (BISECTION_STEPS, CLOCK_LADDER_FC, GLITCH_FC, pair_strikes, LADDER_FC, RESOLUTION_FC, Search, SearchError, report,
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
    assert any(line.startswith("qcrit_fc = 160.") and line.endswith("Q recovers but MA stays flipped)") for line in lines), lines


def test_a_bench_with_no_case_of_a_cell_fails():
    with pytest.raises(SearchError, match="no case of ref"):
        report([searched(lambda charge: False)], CELL, "ref")


def test_an_unfinished_search_has_no_figure():
    with pytest.raises(SearchError, match="not finished"):
        Search(Case(CELL, "MA", 1, "high")).qcrit


def test_a_bisection_past_its_step_count_stops():
    search = Search(Case(CELL, "MA", 1, "high"), ladder=(5, 10 ** 6))
    search.take([5, 10 ** 6], [Outcome(True, [], 0.0), Outcome(False, [], 0.0)])
    with pytest.raises(SearchError, match=f"after {BISECTION_STEPS} steps"):
        while not search.done:
            search.take(search.wanted(), [Outcome(True, [], 0.0)])


# judging a run

def flat_wave(level, extra=()):
    """Time points every 10 ps to 7.2 ns, the output at level but for (start, end, level) spans."""
    times = [k * 10e-12 for k in range(721)]
    values = []
    for time in times:
        value = level
        for start, end, other in extra:
            if start <= time <= end:
                value = other
        values.append(value)
    return times, values


def toy_cell(storage=("A", "B")):
    return BenchCell("toy", Path("toy.spice"), ["d", "clk", "q", "vdd", "vss"], "CLK", "D", "Q", {}, "VDD", "VSS",
                     {"master": list(storage)}, {"master": "high"}, {}, list(storage), set())


def waves_with(q_spans, node_level=VDD, captured=True):
    times, q = flat_wave(VDD, q_spans)
    end = [k for k, time in enumerate(times) if time > (RISE_NS + 0.3) * 1e-9]
    if captured:
        for k in end:
            q[k] = 0.0
    return [times, q, [node_level] * len(times), [0.0] * len(times)]


REFERENCE = {"high": {"A": VDD, "B": 0.0}, "low": {"A": VDD, "B": 0.0}}


def test_the_glitch_is_the_time_q_spends_half_the_supply_away():
    at = STRIKE_NS["high"] * 1e-9
    waves = waves_with([(at + 100e-12, at + 200e-12, 0.0)])
    outcome = judge(waves, toy_cell(), 1, "high", REFERENCE, VDD)
    # 10 ps points: the output leaves at 100 ps and is back at 200 ps, with 10 ps ramps crossing half way
    assert outcome.recovered and not outcome.flipped
    assert outcome.glitch_ps == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("back_after_ns, recovered", [(RECOVERY_NS - 0.02, True), (RECOVERY_NS + 0.02, False)])
def test_q_must_be_back_within_its_rail_one_ns_after_the_strike(back_after_ns, recovered):
    at = STRIKE_NS["high"] * 1e-9
    waves = waves_with([(at, at + back_after_ns * 1e-9, 0.5 * VDD)])
    assert judge(waves, toy_cell(), 1, "high", REFERENCE, VDD).recovered is recovered


def test_a_wrong_capture_after_the_strike_is_an_upset():
    assert not judge(waves_with([], captured=False), toy_cell(), 1, "high", REFERENCE, VDD).recovered


def test_a_storage_node_left_flipped_is_named():
    outcome = judge(waves_with([], node_level=0.0), toy_cell(), 1, "high", REFERENCE, VDD)
    assert outcome.recovered and outcome.flipped == ["A"]


@pytest.mark.parametrize("share, flipped", [(0.09, []), (0.11, ["A"])])
def test_a_storage_node_must_be_within_a_tenth_of_the_supply_one_ns_after_the_strike(share, flipped):
    outcome = judge(waves_with([], node_level=VDD * (1 - share)), toy_cell(), 1, "high", REFERENCE, VDD)
    assert outcome.flipped == flipped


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
    full, half = strike.breakpoints(2.2), strike.breakpoints(2.2, 0.5)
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
                                "SA", "SB", "SC", "SD", "SAP", "SAN", "SCP", "SCN", "QN", "Q"}
    for net in ("NCKA", "CKA", "NCKC", "CKC", "QN", "Q"):
        assert cell.phases(net) == ("high", "low")
    for net in ("MA", "MAP", "MCN", "DB"):
        assert cell.phases(net) == ("high",)
    for net in ("SB", "SAN", "SCP"):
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
    """Answers each run from its strikes, as a cell that upsets where the strikes reach the thresholds."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.rounds = 0

    def run_all(self, runs):
        self.rounds += 1
        found = []
        for run in runs:
            if "no strike" in run.where:
                levels = {phase: {net: 1 for net in ("A", "B")} for phase in STRIKE_NS}
                found.append({"done": 1, "levels": (levels, REFERENCE)})
                continue
            # the run's where ends with its strikes, such as "MA 45 fC and MC 45 fC"
            strikes = [part.split() for part in run.where.split(", ")[-1].split(" and ")]
            charges = [float(words[1]) for words in strikes]
            upset = self.upsets([words[0] for words in strikes], charges)
            found.append({"done": 1, **{f"charge{index}": charge * 1e-15 for index, charge in enumerate(charges)},
                          "outcome": Outcome(not upset, [], 0.0 if upset else 5.0)})
        return found

    def upsets(self, nodes, charges):
        return charges[0] >= self.thresholds[nodes[0]]


def test_every_case_is_searched_in_shared_rounds():
    pool = FakePool({"A": 12.2, "B": 1000})
    searches, _ = strike_all([toy_cell()], pool, [], VDD)
    assert {(search.case.node, search.case.value) for search in searches} == {("A", 1), ("A", 0), ("B", 1), ("B", 0)}
    by_node = {search.case.node: search.qcrit for search in searches}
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
    outcomes = pair_strikes(cell, [("A", "B")], 45.0, PairPool({"pair": threshold}), [], VDD)
    assert [(case.node, case.value, case.phase) for case, _ in outcomes] == [("A+B", 1, "high"), ("A+B", 0, "high")]
    assert all(outcome.upset is upset for _, outcome in outcomes)


def test_a_pair_held_in_different_phases_is_refused():
    cell = toy_cell()
    cell.storage, cell.hold, cell.owners = {"m": ["A"], "s": ["B"]}, {"m": "high", "s": "low"}, {"A": "m", "B": "s"}
    with pytest.raises(SearchError, match="not held in one phase"):
        pair_strikes(cell, [("A", "B")], 45.0, PairPool({"pair": 1.0}), [], VDD)
