import re
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PIN = re.compile(r"^([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)$")


def pinned(path=ROOT / "requirements.txt"):
    found = {}
    for number, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        match = PIN.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: '{line}' is not an exact pin NAME==VERSION")
        found[match.group(1)] = match.group(2)
    return found


def test_gds_packages_are_pinned_once():
    assert set(pinned()) == {"klayout", "PyYAML", "pytest"}
    for name in ("Makefile", ".ci/run", "pyproject.toml"):
        text = (ROOT / name).read_text(encoding="utf-8")
        assert "requirements.txt" in text, name
        assert not re.search(r"klayout\s*[<>=]", text), name


@pytest.mark.parametrize("package", ["klayout", "PyYAML", "pytest"])
def test_installed_release_is_the_pinned_one(package):
    wanted, installed = pinned()[package], metadata.version(package)
    assert installed == wanted, f"{package} {installed} is installed, requirements.txt pins {wanted}"


def test_a_loose_pin_is_refused(tmp_path):
    path = tmp_path / "requirements.txt"
    path.write_text("klayout==0.30.12\nPyYAML>=6\n")
    with pytest.raises(ValueError, match=r"requirements.txt:2: 'PyYAML>=6' is not an exact pin"):
        pinned(path)
