import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_layering import imported

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["Makefile", "requirements.txt", "cells", "tests/cases/cells", "tech", "kudice", "signoff", "doc/comparison"]
TYPED = ["gds", "lef", "extract", "lib", "verilog", "datasheets", "spacing", "cases"]
CORNERS = ("tt", "ss")
TAP = "ku_tap"
BUILT = 1_700_000_000
CHANGED = BUILT + 1000


def make(tree, *arguments):
    """Run make in question or print mode with no real tool behind it."""
    return subprocess.run(["make", "--no-print-directory", "-C", str(tree), "PYTHON=false", "SIGNOFF=false", *arguments],
                          capture_output=True, text=True, timeout=60)


def variable(tree, name):
    return make(tree, "-s", "--eval", f"print-{name}: ; @echo $({name})", f"print-{name}").stdout.split()


def outputs(tree):
    """Every built file, with the step that writes it, earlier steps first."""
    cells, characterised, cases = variable(tree, "CELLS"), variable(tree, "LIB_CELLS"), variable(tree, "CASES")
    files = {"build/deps.stamp": 1, "build/lef/kudice_site.lef": 2, "build/cases/lef/kudice_site.lef": 2,
             "build/lib/kudice_tt_1p20V_25C.lib": 5, "build/lib/kudice_ss_1p08V_125C.lib": 5, "build/reports/spacing.csv": 6}
    for cell in cells:
        files.update({f"build/gds/{cell}.gds": 2, f"build/lef/{cell}.lef": 2, f"build/trace/{cell}.json": 2,
                      f"build/extracted/{cell}.spice": 3, f"build/verilog/{cell}.v": 6})
    for cell in cases + [TAP]:
        files.update({f"build/cases/gds/{cell}.gds": 2, f"build/cases/lef/{cell}.lef": 2, f"build/cases/trace/{cell}.json": 2})
    for cell in characterised:
        files.update({f"build/char/{cell}/{corner}.json": 4 for corner in CORNERS})
        files.update({f"build/datasheets/{cell}.md": 6, f"build/datasheets/{cell}.png": 6})
    return files


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources with every output built after them."""
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, tmp_path / name)
    for path in tmp_path.rglob("*"):
        os.utime(path, (BUILT, BUILT))
    for name, step in outputs(tmp_path).items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        os.utime(path, (BUILT + step, BUILT + step))
    return tmp_path


def touch(tree, name):
    os.utime(tree / name, (CHANGED, CHANGED))


def drawn(result):
    assert result.returncode == 0, result.stderr
    return sorted(re.findall(r"^false -m kudice (\w+)", result.stdout, re.MULTILINE))


def current(tree, target):
    return make(tree, "-q", target).returncode == 0


@pytest.mark.parametrize("target", TYPED)
def test_an_unchanged_tree_rebuilds_nothing(tree, target):
    assert current(tree, target)
    result = make(tree, "-s", "-n", target)
    assert (result.returncode, result.stdout) == (0, "")


# make -n does not follow a group of targets made by one rule to what depends on it, so what follows is asked with -q
@pytest.mark.parametrize("cell, runs", [("ku_buf_x4", 1), (TAP, 2)])
def test_a_cell_description_redraws_that_cell_alone(tree, cell, runs):
    touch(tree, f"cells/{cell}.yaml")
    assert drawn(make(tree, "-n", *TYPED)) == [cell] * runs
    assert not current(tree, f"build/extracted/{cell}.spice")
    assert not current(tree, "lib")
    assert not current(tree, "spacing")
    assert current(tree, "build/extracted/ku_inv_x1.spice")
    assert current(tree, "build/gds/ku_dicedff_x1.gds")


def characterised(result):
    assert result.returncode == 0, result.stderr
    return re.findall(r"^false -m kudice\.characterise (results|lib) (.*)$", result.stdout, re.MULTILINE)


def test_a_cell_description_recharacterises_that_cell_alone_and_then_the_liberty(tree):
    touch(tree, "cells/ku_buf_x4.yaml")
    result = make(tree, "-n", "lib")
    assert characterised(result) == [("results", "ku_buf_x4"), ("lib", " ".join(variable(tree, "LIB_CELLS")))], result.stdout
    assert not any(current(tree, f"build/char/ku_buf_x4/{corner}.json") for corner in CORNERS)
    assert all(current(tree, f"build/char/{cell}/{corner}.json") for cell in ("ku_inv_x1", TAP, "ku_dicedff_x1") for corner in CORNERS)
    assert not current(tree, "lib")


def test_the_liberty_files_alone_are_assembled_again_from_the_results(tree):
    (tree / "build/lib/kudice_tt_1p20V_25C.lib").unlink()
    assert characterised(make(tree, "-n", "lib")) == [("lib", " ".join(variable(tree, "LIB_CELLS")))]


def test_a_changed_result_reassembles_the_liberty_files(tree):
    touch(tree, "build/char/ku_inv_x1/ss.json")
    assert characterised(make(tree, "-n", "lib")) == [("lib", " ".join(variable(tree, "LIB_CELLS")))]
    assert not current(tree, "verilog") and not current(tree, "datasheets")


@pytest.mark.parametrize("name", ["tech/rules.yaml", "kudice/place.py"])
def test_the_rules_or_the_placer_redraw_every_cell(tree, name):
    touch(tree, name)
    every = variable(tree, "CELLS") + variable(tree, "CASES") + [TAP]
    assert drawn(make(tree, "-n", "gds", "cases")) == sorted(every)


def test_the_characteriser_remakes_liberty_and_no_layout(tree):
    touch(tree, "kudice/characterise/liberty.py")
    result = make(tree, "-n", *TYPED)
    assert drawn(result) == []
    cells = variable(tree, "LIB_CELLS")
    assert characterised(result) == [("results", cell) for cell in cells] + [("lib", " ".join(cells))]
    assert " extract " not in result.stdout
    assert not current(tree, "verilog")
    assert not current(tree, "datasheets")
    assert current(tree, "spacing")


@pytest.mark.parametrize("name, target, commands", [
    ("build/extracted/ku_tap.spice", "lib", ["false extract signoff/kudice.toml ku_tap", "false -m kudice.characterise results ku_tap",
                                             "false -m kudice.characterise lib "]),
    ("build/char/ku_dicedff_x1/tt.json", "lib", ["false -m kudice.characterise results ku_dicedff_x1",
                                                 "false -m kudice.characterise lib "]),
    ("build/lef/kudice_site.lef", "lef", [f"false -m kudice {TAP}"]),
    ("build/trace/ku_inv_x1.json", "gds", ["false -m kudice ku_inv_x1"]),
    ("build/lib/kudice_ss_1p08V_125C.lib", "lib", ["false -m kudice.characterise lib "]),
    ("build/datasheets/ku_buf_x4.png", "datasheets", ["false -m kudice.characterise datasheets "]),
    ("build/deps.stamp", "deps", ["false -m pip install ", "mkdir -p build && touch build/deps.stamp"]),
])
def test_a_missing_output_is_remade_alone(tree, name, target, commands):
    (tree / name).unlink()
    assert not current(tree, target)
    result = make(tree, "-n", target)
    lines = result.stdout.splitlines()
    assert len(lines) == len(commands) and all(map(str.startswith, lines, commands)), result.stdout


def modules(files):
    """The files of the kudice package that these files import, followed through."""
    found, waiting = set(files), list(files)
    while waiting:
        for name in imported(waiting.pop(), ROOT / "kudice"):
            parts = name.split(".")
            for end in range(len(parts), 1, -1):
                path = ROOT.joinpath(*parts[:end]).with_suffix(".py")
                if path.is_file():
                    if path not in found:
                        found.add(path)
                        waiting.append(path)
                    break
    return {path.relative_to(ROOT).as_posix() for path in found} | {"kudice/__init__.py"}


@pytest.mark.parametrize("step, code", [("characterise", "CHARACTERISE_CODE"), ("harden", "HARDEN_CODE")])
def test_each_step_depends_on_the_code_it_imports(step, code):
    missing = modules(sorted((ROOT / "kudice" / step).glob("*.py"))) - set(variable(ROOT, code))
    assert not missing, f"Makefile: {code} lacks {', '.join(sorted(missing))}"


def test_the_spacing_report_depends_on_the_code_it_imports():
    entry = [ROOT / "kudice" / "harden" / name for name in ("__main__.py", "spacing.py")]
    missing = modules(entry) - set(variable(ROOT, "SPACING_CODE"))
    assert not missing, f"Makefile: SPACING_CODE lacks {', '.join(sorted(missing))}"
