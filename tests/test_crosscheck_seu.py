import os

import pytest

from kudice.cellspec import read_cellspec
from kudice.characterise import spice
from kudice.characterise.pool import Pool
from kudice.harden import strike
from kudice.harden.bench import kit_cell
from kudice.harden.strike import Case, bench_cell
from kudice.harden.upset import RESOLUTION_FC, strike_all
from kudice.netlist import read_cdl
from test_crosscheck import EXTRACTED, ROOT, TEMP, VDD, integral, simulate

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


def searched(tmp_path, cell, node, value, phase, scale):
    pool = Pool(tmp_path / f"runs_{scale:g}", min(os.cpu_count() or 1, 2))
    header = HEADER + [f".include {cell.netlist}"]
    searches, _ = strike_all([cell], pool, header, VDD, scale, only=lambda case: case == Case(cell.name, node, value, phase))
    assert len(searches) == 1
    return searches[0]


def test_delivered_charge_matches_the_integral_of_a_separate_run(tmp_path):
    # the bench's own figure: a 45 fC strike on MA of the extracted cell, from its measure of the sensing source
    pool = Pool(tmp_path / "bench", 2)
    cell = dice()
    header = HEADER + [f".include {cell.netlist}"]
    references = pool.run_all([strike.reference_run(cell, 1, header, VDD)])
    holds, levels = references[0]["levels"]
    strikes = [strike.Strike("MA", 45.0, holds["high"]["MA"])]
    found = pool.run_all([strike.strike_run(cell, Case(CELL, "MA", 1, "high"), strikes, levels, header, VDD)])[0]
    bench = strike.delivered(found, strikes, "MA")[0]

    # the same source alone into a resistor, at a uniform 0.005 ps step, integrated here by trapezoids
    at = strike.STRIKE_NS["high"]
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


def test_critical_charge_holds_at_half_the_time_step(tmp_path):
    cell = reference()
    full = searched(tmp_path, cell, "net6", 1, "high", 1.0).qcrit
    half = searched(tmp_path, cell, "net6", 1, "high", 0.5).qcrit
    message = f"{REFERENCE} net6, stored 1, CLK high: {full} fC at the bench's step, {half} fC at half of it"
    print(message)
    assert full is not None and half is not None, message
    assert abs(full - half) <= RESOLUTION_FC, message


def test_the_q_glitch_holds_at_half_the_time_step(tmp_path):
    cell = dice()
    pool = Pool(tmp_path / "runs", 2)
    header = HEADER + [f".include {cell.netlist}"]
    holds, levels = pool.run_all([strike.reference_run(cell, 1, header, VDD)])[0]["levels"]
    case = Case(CELL, "SB", 1, "low")
    strikes = [strike.Strike("SB", 45.0, holds["low"]["SB"])]
    glitches = [pool.run_all([strike.strike_run(cell, case, strikes, levels, header, VDD, scale)])[0]["outcome"].glitch_ps
                for scale in (1.0, 0.5)]
    message = f"{CELL} SB, stored 1, CLK low, 45 fC: Q glitch {glitches[0]:.1f} ps at the bench's step, {glitches[1]:.1f} ps at half of it"
    print(message)
    assert glitches[0] > 50, message
    assert glitches[0] == pytest.approx(glitches[1], abs=3.0), message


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
        found[name] = searched(folder, cell, "MA", 1, "high", 1.0).qcrit
    message = f"{CELL} MA, stored 1, CLK high, schematic: {found['clean']} fC clean, {found['rewired']} fC rewired (None: 200 fC or more)"
    print(message)
    assert found["rewired"] is not None and found["rewired"] < 45, message
    assert found["clean"] is None or found["clean"] >= 45, message
