import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "template.yaml"


def plans(tmp_path, *arguments):
    command = [sys.executable, "-m", "kudice.plans", *map(str, arguments), "--out", str(tmp_path / "plans.csv"), "--workers", "2"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def rows(tmp_path):
    with open(tmp_path / "plans.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_each_plan_gets_a_row_with_its_rank_width_and_result(tmp_path):
    result = plans(tmp_path, "ku_inv_x1", "latch_tg", "--sources", "cells", "--sources", "tests/cases/cells", "--plans", "2",
                   "--untuned", "latch_tg")

    assert result.returncode == 0, result.stderr
    found = rows(tmp_path)
    assert list(found[0]) == ["cell", "plan", "order", "added_sites", "width_um", "result", "passes", "expansions"]
    assert [(row["cell"], row["plan"]) for row in found] == [("ku_inv_x1", "1"), ("ku_inv_x1", "2"), ("latch_tg", "1"), ("latch_tg", "2")]
    assert [(row["order"], row["added_sites"], row["width_um"], row["result"]) for row in found[:2]] == [
        ("1", "0", "1.44", "routed"), ("2", "0", "1.44", "routed")]
    assert all(int(row["passes"]) >= 1 and int(row["expansions"]) > 0 for row in found)
    summary = result.stdout.splitlines()
    assert summary[0] == "kudice.plans: ku_inv_x1 (tuned on): routed in 2 of 2 plans"
    assert summary[1].startswith("kudice.plans: latch_tg (not tuned on): routed in ")


def test_missing_cell_fails_naming_it(tmp_path):
    result = plans(tmp_path, "ku_inv_x1", "no_such_cell", "--plans", "1")

    assert result.returncode == 1
    assert "no_such_cell: no no_such_cell.cdl in cells" in result.stderr
    assert [row["cell"] for row in rows(tmp_path)] == ["ku_inv_x1"]


def test_garbled_search_entry_fails_naming_template_line(tmp_path):
    template = tmp_path / "template.yaml"
    text = TEMPLATE.read_text()
    assert re.search(r"passes: \d+,", text)
    template.write_text(re.sub(r"passes: \d+,", "passes: many,", text))

    result = plans(tmp_path, "ku_inv_x1", "--template", template)

    assert result.returncode == 1
    assert f"{template}:17: search entry passes is 'many', not a whole number" in result.stderr
    assert not (tmp_path / "plans.csv").exists()


def test_cell_that_routes_in_no_plan_fails(tmp_path):
    result = plans(tmp_path, "no_room", "--sources", "tests/cases/cells", "--plans", "2")

    assert result.returncode == 1
    assert "no_room: routes in none of its 2 plans" in result.stderr
    assert [row["result"].split(":")[0] for row in rows(tmp_path)] == ["failed", "failed"]
