import os

import pytest

from kudice.cellspec import read_cellspec
from kudice.simulate import spice
from kudice.simulate.pool import Pool
from kudice.harden import strike
from kudice.harden.bench import kit_cell
from kudice.harden.strike import BENCH, FIRST, Case, bench_cell
from kudice.harden.upset import strike_all
from kudice.netlist import read_cdl
from test_crosscheck import EXTRACTED, ROOT, TEMP, VDD, integral, results, simulate

CELL = "ku_dicedff_x1"
REFERENCE = "sg13g2_dfrbp_1"
HEADER = [f".lib {spice.kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_tt", f".temp {TEMP:g}"]


def dice():
    circuit = read_cdl(ROOT / "cells" / f"{CELL}.cdl", CELL)
    return bench_cell(read_cellspec(ROOT / "cells" / f"{CELL}.yaml", circuit), circuit, EXTRACTED / f"{CELL}.spice")


def reference():
    netlist = EXTRACTED / f"{REFERENCE}.spice"
    assert netlist.is_file(), f"{netlist} is missing (make kit extracts the kit's cells)"
    return kit_cell(REFERENCE, ROOT / "benches" / "kit", netlist)


def searched(tmp_path, cell, cases, settings=BENCH, scale=1.0, shared=()):
    """The searches of the named cases alone, (node, value, phase) each, on the bench's rounds."""
    pool = Pool(tmp_path / f"runs_{settings.name}_{scale:g}", os.cpu_count() or 1)
    header = HEADER + [f".include {cell.netlist}"]
    wanted = {Case(cell.name, *case) for case in cases}
    plan = strike_all([cell], pool, header, VDD, settings, scale, only=lambda case: case in wanted, shared=shared)
    assert {search.case for search in plan.searches} == wanted
    return {(search.case.node, search.case.value, search.case.phase): search for search in plan.searches}


def test_delivered_charge_matches_the_integral_of_a_separate_run(tmp_path):
    # the bench's own figure: a 45 fC strike on MA of the extracted cell, the integral of its sensing source's current
    pool = Pool(tmp_path / "bench", 2)
    cell = dice()
    header = HEADER + [f".include {cell.netlist}"]
    references = pool.run_all([strike.reference_run(cell, 1, "high", header, VDD)])
    holds, levels = references[0]["levels"]
    strikes = [strike.Strike("MA", 45.0, holds["MA"])]
    found = pool.run_all([strike.strike_run(cell, 1, "high", [strikes], levels, header, VDD)])[0]
    bench = strike.delivered(found["strikes"][0], strikes, "MA")[0]

    # the same source alone into a resistor, at a uniform 0.005 ps step, integrated here by trapezoids
    at = strike.BENCH.timelines["high"].strike
    body = ["vsense a b 0", f"istrike b 0 exp(0 {strike.amplitude(45.0):.6g} {at:g}n {strike.RISE_PS:g}p {at:g}n {strike.FALL_PS:g}p)",
            "ra a 0 1", ".control", "set wr_singlescale", f"tran 0.005p {at + 0.3:g}n {at - 0.01:g}n 0.005p",
            "wrdata current.txt i(vsense)", "quit", ".endc"]
    simulate(tmp_path, "ku_inv_x1", body)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "current.txt").read_text().splitlines() if line.strip()]
    times, current = [row[0] for row in rows], [row[1] for row in rows]
    hand = integral(times, current, times[0], times[-1]) * 1e15
    message = f"45 fC requested: the bench's source delivered {bench:.4f} fC, the separate run's integral {hand:.4f} fC"
    print(message)
    assert hand == pytest.approx(45.0, rel=0.002), message
    assert bench == pytest.approx(hand, rel=0.01), message


# the kit flop's master and slave cases that upset below 10 fC, on its shared ladder
KIT_CASES = (("net6", 1, "high"), ("net6", 0, "high"), ("net2", 1, "low"))


def test_the_kit_critical_charges_hold_against_the_first_bench_at_half_step(tmp_path):
    # the bench's transients (each phase alone, 20 ps step beyond 20 ps after the strike) against the first bench's
    # (7.2 ns with both phases, a 5 ps step) at half its step; both on the shared ladder, so the same rungs
    cell = reference()
    bench = searched(tmp_path, cell, KIT_CASES, shared=(REFERENCE,))
    first = searched(tmp_path, cell, KIT_CASES, FIRST, 0.5, shared=(REFERENCE,))
    lines = [f"{REFERENCE} {case}: {bench[case].qcrit} fC on the bench, {first[case].qcrit} fC on the first bench at half step"
             for case in KIT_CASES]
    print("\n".join(lines))
    for case, line in zip(KIT_CASES, lines):
        assert bench[case].qcrit is not None and first[case].qcrit is not None, line
        assert abs(bench[case].qcrit - first[case].qcrit) <= 0.5, line


def test_the_q_glitch_holds_against_the_first_bench_at_half_step(tmp_path):
    cell = dice()
    case = Case(CELL, "SB", 1, "low")
    glitches = []
    for settings, scale in ((BENCH, 1.0), (FIRST, 0.5)):
        pool = Pool(tmp_path / f"runs_{settings.name}", 2)
        header = HEADER + [f".include {cell.netlist}"]
        holds, levels = pool.run_all([strike.reference_run(cell, 1, "low", header, VDD, settings)])[0]["levels"]
        transients = [[strike.Strike("SB", 45.0, holds["SB"])]]
        run = strike.strike_run(cell, case.value, case.phase, transients, levels, header, VDD, settings, scale)
        glitches.append(pool.run_all([run])[0]["strikes"][0]["outcome"].glitch_ps)
    message = f"{CELL} SB, stored 1, CLK low, 45 fC: Q glitch {glitches[0]:.2f} ps on the bench, {glitches[1]:.2f} ps on the first bench at half step"
    print(message)
    assert glitches[0] > 50, message
    assert glitches[0] == pytest.approx(glitches[1], abs=2.0), message


def schematic_netlist(text, path):
    """A CDL subcircuit as an ngspice netlist: the kit's devices are subcircuits, so each M line becomes an X line."""
    lines = [("X" + line[1:]) if line.startswith("M") else line for line in text.splitlines() if not line.startswith("*.PININFO")]
    path.write_text("\n".join(lines) + "\n")
    return path


def patched(text, patch):
    """text with each removed line of a one-file patch replaced by its added line, in order."""
    body = [line for line in patch.splitlines() if line.startswith(("-", "+")) and not line.startswith(("---", "+++"))]
    removed, added = [line[1:] for line in body if line[0] == "-"], [line[1:] for line in body if line[0] == "+"]
    assert len(removed) == len(added) > 0
    for old, new in zip(removed, added):
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n")
    return text


def test_the_rewired_dice_is_caught_on_its_schematic(tmp_path):
    # the generator does not route the rewired cell yet, so the fault entry stops before the bench (signoff/pending);
    # here the bench strikes MA of both schematics, at tt, without the layout's parasitics
    clean = (ROOT / "cells" / f"{CELL}.cdl").read_text()
    rewired = patched(clean, (ROOT / "tests" / "faults" / "rewired_dice.patch").read_text())
    found = {}
    for name, text in (("clean", clean), ("rewired", rewired)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / f"{CELL}.cdl").write_text(text)
        circuit = read_cdl(folder / f"{CELL}.cdl", CELL)
        spec = read_cellspec(ROOT / "cells" / f"{CELL}.yaml", circuit)
        cell = bench_cell(spec, circuit, schematic_netlist(text, folder / f"{CELL}.spice"))
        found[name] = searched(folder, cell, [("MA", 1, "high")])[("MA", 1, "high")].qcrit
    message = f"{CELL} MA, stored 1, CLK high, schematic: {found['clean']} fC clean, {found['rewired']} fC rewired (None: 200 fC or more)"
    print(message)
    assert found["rewired"] is not None and found["rewired"] < 45, message
    assert found["clean"] is None or found["clean"] >= 45, message


def test_the_switch_of_the_clock_branches_holds_against_a_separate_deck(tmp_path):
    # the bench's moment after a capture at which the last clock branch has crossed half the supply, read from its own
    # run at a 20 ps step, against ngspice's measure of each branch in a separate deck at a 1 ps step
    cell = dice()
    pool = Pool(tmp_path / "bench", 1)
    header = HEADER + [f".include {cell.netlist}"]
    bench = pool.run_all([strike.reference_run(cell, 1, strike.CAPTURE_PHASE, header, VDD)])[0]["switch"]

    capture = BENCH.capture
    clock, data = strike.stimulus(1, VDD, capture)
    branches = sorted(cell.clocks)
    body = [f"vclk clk 0 {clock.pwl()}", f"vdata d 0 {data.pwl()}", f"xdut d clk q vdd vss {CELL}", "cload q 0 5f",
            ".control", f"tran 1p {capture.fall:g}n 0 1p uic"]
    body += [f"meas tran t_{net.lower()} when v(xdut.{net.lower()})={VDD / 2:g} td={capture.store:g}n cross=1" for net in branches]
    body += [f'echo "KU {" ".join(f"$&t_{net.lower()}" for net in branches)}"', "quit", ".endc"]
    separate = max(results(simulate(tmp_path, CELL, body))[0]) * 1e9
    message = (f"{CELL}, stored 1, tt: the clock branches switch {(bench - capture.store) * 1000:.1f} ps after CLK on the "
               f"bench, {(separate - capture.store) * 1000:.1f} ps in the separate deck")
    print(message)
    assert 50 < (separate - capture.store) * 1000 < 400, message
    assert bench == pytest.approx(separate, abs=0.003), message


# the master's cases right after a capture, where the unrepaired cell upset at 9.6 fC at tt
EARLY_CASES = (("MD", 1, "early0"), ("MA", 1, "early50"))


def test_the_early_cases_hold_at_half_step(tmp_path):
    cell = dice()
    full = searched(tmp_path, cell, EARLY_CASES)
    half = searched(tmp_path, cell, EARLY_CASES, BENCH, 0.5)
    lines = [f"{CELL} {case}: {sorted((charge, outcome.upset) for charge, outcome in full[case].outcomes.items())} on the bench, "
             f"{sorted((charge, outcome.upset) for charge, outcome in half[case].outcomes.items())} at half step" for case in EARLY_CASES]
    print("\n".join(lines))
    for case, line in zip(EARLY_CASES, lines):
        assert {charge: outcome.upset for charge, outcome in full[case].outcomes.items()} == \
            {charge: outcome.upset for charge, outcome in half[case].outcomes.items()}, line
