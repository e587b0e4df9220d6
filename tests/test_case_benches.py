import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_case_schematics_work_in_ngspice():
    result = subprocess.run(["bash", str(ROOT / "benches" / "cases" / "run.sh")], capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert not [line for line in lines if line.startswith("FAIL")]
    for case in ("mux2_tg", "latch_tg", "dffr_ms", "mux2_aoi", "sdff_ms"):
        assert any(line.startswith(f"PASS {case} ") for line in lines), case


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hardened_flip_flop_schematic_works(corner):
    result = subprocess.run(["bash", str(ROOT / "benches" / "dicedff" / "run.sh"), str(ROOT / "cells" / "ku_dicedff_x1.cdl"), corner],
                            capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert not [line for line in lines if line.startswith("FAIL")]
    assert sum(line.startswith("PASS ku_dicedff_x1 ") for line in lines) == 28


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hardened_flip_flop_works_after_extraction(corner):
    netlist = ROOT / "build" / "extracted" / "ku_dicedff_x1.spice"
    assert netlist.is_file(), "make extract writes the extracted netlist"
    result = subprocess.run(["bash", str(ROOT / "benches" / "dicedff" / "run.sh"), str(netlist), corner],
                            capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert not [line for line in lines if line.startswith("FAIL")]
    assert sum(line.startswith("PASS ku_dicedff_x1 ") for line in lines) == 28
