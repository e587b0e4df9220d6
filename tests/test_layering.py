import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "kudice"
STEPS = ("characterise", "harden")


def imported(path, package=PACKAGE):
    """Modules that a file imports, as absolute names under kudice."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = path.relative_to(package.parent).with_suffix("").parts[:-node.level]
                base = ".".join(parent + ((base,) if base else ()))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return found


@pytest.mark.parametrize("path", sorted(PACKAGE.glob("*.py")), ids=lambda path: path.name)
def test_the_layout_package_imports_no_later_step(path):
    later = sorted(name for name in imported(path) if name.split(".")[:2] in (["kudice", step] for step in STEPS))
    assert not later, f"{path.name} imports {', '.join(later)}"


def test_a_step_imported_from_below_is_found(tmp_path):
    probe = tmp_path / "kudice" / "probe.py"
    probe.parent.mkdir()
    probe.write_text("from .characterise.liberty import read\nfrom . import harden\nimport kudice.rules\n")
    assert {"kudice.characterise.liberty", "kudice.harden", "kudice.rules"} <= imported(probe, probe.parent)


# characterise and harden share the run pool, the deck header, the corners and the waveform reader through
# kudice/simulate, which is beneath both, so neither flow step imports the other
@pytest.mark.parametrize("step, other", [("harden", "characterise"), ("characterise", "harden"),
                                         ("simulate", "characterise"), ("simulate", "harden")])
def test_a_flow_step_imports_no_other(step, other):
    wrong = {path.name: sorted(name for name in imported(path) if name.split(".")[:2] == ["kudice", other])
             for path in sorted((PACKAGE / step).glob("*.py"))}
    wrong = {name: modules for name, modules in wrong.items() if modules}
    assert not wrong, f"kudice/{step} imports kudice/{other}: {wrong}"


def test_a_step_imported_from_a_sibling_is_found(tmp_path):
    probe = tmp_path / "kudice" / "harden" / "probe.py"
    probe.parent.mkdir(parents=True)
    probe.write_text("from ..characterise.pool import Pool\n")
    assert "kudice.characterise.pool" in imported(probe, probe.parents[1])
