"""The count of runs of seu_dice at tt, held: the bench's own rounds replay the outcomes of a recorded run
(tests/cases/seu_dice_runs_tt.csv, written by make seu-runs), so a change that adds or drops transients or starts
of ngspice is seen here."""
import csv
from pathlib import Path

import pytest

from kudice.harden.bench import kit_cell, transients_of
from kudice.harden.strike import CAPTURE_PHASE, Outcome, bench_cell, early_offset
from kudice.harden.upset import strike_all
from kudice.cellspec import read_cellspec
from kudice.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "seu_dice_runs_tt.csv"
EXTRACTED = ROOT / "build" / "extracted"
CELL, REFERENCE = "ku_dicedff_x1", "sg13g2_dfrbp_1"
# transients of each cell at tt: its runs without a strike and one for each charge struck
HELD = {CELL: 658, REFERENCE: 121}
# starts of ngspice of each cell with 8 workers, which share the transients of one cell, value and phase
HELD_STARTS = {CELL: 70, REFERENCE: 29}


class ReplayError(AssertionError):
    pass


def read_record(path):
    """(holds, outcomes): {(cell, value, phase): {net: level}} and {(cell, value, phase, net, charge): upset}; the
    switch of the clock branches after a capture is kept as holds[(cell, value, 'capture')]['switch']."""
    holds, outcomes = {}, {}
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            key = (row["cell"], int(row["value"]), row["phase"])
            if row["kind"] == "holds":
                holds.setdefault(key, {})[row["net"]] = int(row["result"])
            elif row["kind"] == "switch":
                holds.setdefault(key, {})["switch"] = float(row["result"])
            elif row["kind"] == "strike" and row["result"] in ("upset", "survived"):
                outcomes[key + (row["net"], float(row["charge_fc"]))] = row["result"] == "upset"
            else:
                raise ValueError(row["kind"])
        except (KeyError, TypeError, ValueError) as error:
            raise ReplayError(f"{path}:{number}: cannot read {row} ({error})") from None
    if not holds or not outcomes:
        raise ReplayError(f"{path}: no runs recorded")
    return holds, outcomes


class ReplayPool:
    """Answers every run from the record; a run that the record does not hold fails the test."""
    workers = 8

    def __init__(self, holds, outcomes):
        self.holds, self.outcomes, self.asked, self.starts = holds, outcomes, [], {}

    def run_all(self, runs):
        found = []
        for run in runs:
            head, tail = run.where.split(": ", 1) if ": " in run.where else (run.where, "")
            words = head.split(", ")
            cell, value, phase = words[0], int(words[1].split()[1]), words[2].split()[1]
            self.starts[cell] = self.starts.get(cell, 0) + 1
            if "no strike" in run.where and phase == CAPTURE_PHASE:
                early = {key[2]: (levels, {}) for key, levels in self.holds.items()
                         if key[:2] == (cell, value) and early_offset(key[2]) is not None}
                found.append({"done": 1, "switch": self.holds[(cell, value, phase)]["switch"], "levels": early})
                self.asked.append((cell, "reference"))
                continue
            if "no strike" in run.where:
                found.append({"done": 1, "levels": (self.holds[(cell, value, phase)], {})})
                self.asked.append((cell, "reference"))
                continue
            results = []
            for transient in tail.split("; "):
                (net, charge, _), = [part.split() for part in transient.split(" and ")]
                key = (cell, value, phase, net, float(charge))
                if key not in self.outcomes:
                    raise ReplayError(f"the bench asked for {key}, a strike that the recorded run did not make")
                self.asked.append((cell, key))
                level = self.holds[(cell, value, phase)][net]
                results.append({"charge0": float(charge) * 1e-15 * (1 if level else -1),
                                "outcome": Outcome(not self.outcomes[key], [], 0.0)})
            found.append({"done": 1, "strikes": results})
        return found


def cells():
    circuit = read_cdl(ROOT / "cells" / f"{CELL}.cdl", CELL)
    netlist = EXTRACTED / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing (make extract)"
    own = bench_cell(read_cellspec(ROOT / "cells" / f"{CELL}.yaml", circuit), circuit, netlist)
    return own, kit_cell(REFERENCE, ROOT / "benches" / "kit", EXTRACTED / f"{REFERENCE}.spice")


def test_seu_dice_keeps_its_count_of_runs():
    own, reference = cells()
    holds, outcomes = read_record(RECORD)
    pool = ReplayPool(holds, outcomes)
    plan = strike_all([own, reference], pool, [], 1.2, shared=(REFERENCE,))
    counts = {name: transients_of(plan, name) for name in HELD}
    asked = {key for _, key in pool.asked if key != "reference"}
    print(f"seu_dice at tt: {counts[CELL]} transients of {CELL}, {counts[REFERENCE]} of {REFERENCE}; starts {pool.starts}")
    assert asked == set(outcomes), "the recorded run made strikes that the bench no longer makes"
    assert counts == HELD
    assert pool.starts == HELD_STARTS


def test_a_record_without_a_strike_the_bench_asks_for_fails(tmp_path):
    text = RECORD.read_text().splitlines()
    dropped = next(index for index, line in enumerate(text) if line.startswith("strike,ku_dicedff_x1,"))
    path = tmp_path / "record.csv"
    path.write_text("\n".join(text[:dropped] + text[dropped + 1:]) + "\n")
    own, reference = cells()
    with pytest.raises(ReplayError, match="did not make"):
        strike_all([own, reference], ReplayPool(*read_record(path)), [], 1.2, shared=(REFERENCE,))


@pytest.mark.parametrize("text, says", [("", "no runs recorded"), ("kind,cell,value,phase,net,charge_fc,result\nstrike,x,one,high,A,15,upset\n", ":2: cannot read")])
def test_a_missing_or_garbled_record_fails(tmp_path, text, says):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(ReplayError, match=says):
        read_record(path)
