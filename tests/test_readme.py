import re
from pathlib import Path

import pytest

from kudice.characterise import liberty
from kudice.characterise.corners import load_corners

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "kudice_tt_1p20V_25C.lib"
BENCH = ROOT / "doc" / "comparison" / "kit_bench_tt_1p20V_25C.lib"
# the README's delays are at this input transition (ns) and load (pF), between table entries where the kit's index differs
POINT = (0.0966, 0.0234)
# setup and hold at this transition of D and of CLK (ns), and the clock energy at this CLK transition
CONSTRAINT_POINT = (0.0966, 0.0966)


def tables(path, header_start):
    """Rows of the README tables whose header starts with header_start, as dicts of column to text."""
    lines = path.read_text(encoding="utf-8").splitlines()
    found = []
    for number, line in enumerate(lines):
        if not line.startswith(header_start):
            continue
        names = [cell.strip() for cell in line.strip("|").split("|")]
        for row in lines[number + 2:]:
            if not row.startswith("|"):
                break
            cells = [cell.strip() for cell in row.strip("|").split("|")]
            if len(cells) != len(names):
                raise ValueError(f"{path}: a row of {len(cells)} cells under a header of {len(names)}: {row}")
            found.append(dict(zip(names, cells)))
    if not found:
        raise ValueError(f"{path}: no table whose header starts with {header_start!r}")
    return found


def agrees(text, value):
    """A printed figure agrees with the value when it is that value rounded to the digits printed."""
    decimals = len(text.partition(".")[2])
    return abs(float(text) - value) <= 0.5 * 10 ** -decimals + 1e-12


def figures(library, name):
    """Area, delay rise and fall at POINT, and the capacitance of A in fF, of one cell of a Liberty file."""
    group = library.one("cell", name)
    found = {"area": group.number("area")}
    timing = [timing for pin in group.all("pin") for timing in pin.all("timing")]
    if timing:
        for kind in ("cell_rise", "cell_fall"):
            found[kind] = liberty.table(timing[0].one(kind), library).at(*POINT)
    pin = group.find("pin", "A")
    if pin is not None:
        found["capacitance"] = pin.number("capacitance") * 1000
    return found


def compare(row, columns, found):
    wrong = []
    area, delay, capacitance = (row[column] for column in columns)
    pairs = [(area, found["area"])]
    if delay:
        pairs += list(zip(delay.split(" / "), (found["cell_rise"], found["cell_fall"])))
    if capacitance:
        pairs.append((capacitance, found["capacitance"]))
    for text, value in pairs:
        if not agrees(text, value):
            wrong.append(f"{text} against {value:g}")
    return wrong


def kit_liberty():
    corner = next(corner for corner in load_corners(ROOT / "signoff" / "kudice.limits.toml") if corner.name == "tt")
    return liberty.read(corner.kit_liberty)


def test_comparison_table_equals_the_liberty_files():
    own, bench, kit = liberty.read(TYPICAL), liberty.read(BENCH), kit_liberty()
    rows = tables(ROOT / "README.md", "| Cell | Area (um2) |")
    wrong = []
    for row in rows:
        name = row["Cell"].strip("`")
        wrong += [f"{name}: {text}" for text in
                  compare(row, ("Area (um2)", "Delay rise / fall (ns)", "A capacitance (fF)"), figures(own, name))]
        kit_name = row["Kit cell"].strip("`")
        if kit_name == "none":
            continue
        for source, columns in ((bench, ("Kit area (um2)", "Same bench: delay rise / fall (ns)", "Same bench: A capacitance (fF)")),
                                (kit, ("Kit area (um2)", "Kit Liberty: delay rise / fall (ns)", "Kit Liberty: A capacitance (fF)"))):
            wrong += [f"{kit_name} in {source.name}: {text}" for text in compare(row, columns, figures(source, kit_name))]
    assert len(rows) == 3
    assert not wrong, "README figures that are not the Liberty files': " + "; ".join(wrong)


def flop_figures(library, name):
    """The flip-flop table's figures of one cell: {row: [values]} in ns, fJ and fF."""
    group = library.one("cell", name)
    found = {"Area (um2)": [group.number("area")]}
    output = group.one("pin", "Q")
    [arc] = [timing for timing in output.all("timing") if timing.attributes.get("timing_type") == "rising_edge"]
    found["CLK to Q rise / fall (ns)"] = [liberty.table(arc.one(kind), library).at(*POINT) for kind in ("cell_rise", "cell_fall")]
    data = group.one("pin", "D")
    for kind, row in (("setup_rising", "Setup, D rise / fall (ns)"), ("hold_rising", "Hold, D rise / fall (ns)")):
        [timing] = [timing for timing in data.all("timing") if timing.attributes.get("timing_type") == kind]
        found[row] = [liberty.table(timing.one(edge), library).at(*CONSTRAINT_POINT) for edge in ("rise_constraint", "fall_constraint")]
    clock = group.one("pin", "CLK")
    [power] = [power for power in clock.all("internal_power") if "when" not in power.attributes]
    found["Clock energy per cycle (fJ)"] = [1000 * sum(liberty.table(power.one(kind), library).at(CONSTRAINT_POINT[1], 0.0)
                                                       for kind in ("rise_power", "fall_power"))]
    found["CLK capacitance (fF)"] = [clock.number("capacitance") * 1000]
    found["D capacitance (fF)"] = [data.number("capacitance") * 1000]
    return found


def test_flip_flop_table_equals_the_liberty_files():
    own, bench, kit = liberty.read(TYPICAL), liberty.read(BENCH), kit_liberty()
    rows = tables(ROOT / "README.md", "| Figure | `ku_dicedff_x1` |")
    sources = {"`ku_dicedff_x1`": flop_figures(own, "ku_dicedff_x1"), "`sg13g2_dfrbp_1`, same bench": flop_figures(bench, "sg13g2_dfrbp_1"),
               "`sg13g2_dfrbp_1`, kit Liberty": flop_figures(kit, "sg13g2_dfrbp_1")}
    wrong = []
    for row in rows:
        figure = row["Figure"]
        for column, found in sources.items():
            for text, value in zip(row[column].split(" / "), found[figure]):
                if not agrees(text, value):
                    wrong.append(f"{figure}, {column}: {text} against {value:g}")
        ratios = [a / b for a, b in zip(sources["`ku_dicedff_x1`"][figure], sources["`sg13g2_dfrbp_1`, same bench"][figure])]
        if row["Ratio, same bench"]:
            for text, value in zip(row["Ratio, same bench"].split(" / "), ratios):
                if not agrees(text, value):
                    wrong.append(f"{figure}, ratio: {text} against {value:g}")
    assert sorted(row["Figure"] for row in rows) == sorted(sources["`ku_dicedff_x1`"])
    assert not wrong, "README figures that are not the Liberty files': " + "; ".join(wrong)


def test_cell_sizes_equal_the_committed_lef():
    wrong = []
    for row in tables(ROOT / "README.md", "| Cell | Function | Size (um) |"):
        name = row["Cell"].strip("`")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", (ROOT / "lef" / f"{name}.lef").read_text(), re.M)
        if row["Size (um)"] != f"{float(size.group(1)):g} by {float(size.group(2)):g}":
            wrong.append(f"{name}: {row['Size (um)']} against {size.group(1)} by {size.group(2)}")
    assert not wrong, "; ".join(wrong)


@pytest.mark.parametrize("text, value, expected", [
    ("0.0944", 0.094163, False), ("0.0942", 0.094163, True), ("0.0942", 0.09425, True), ("0.0942", 0.094251, False),
    ("6.055", 6.05477, True), ("6.132", 6.05477, False), ("19.35", 19.3536, True), ("19.36", 19.3536, False),
])
def test_a_figure_agrees_only_to_its_printed_digits(text, value, expected):
    assert agrees(text, value) is expected


def test_a_row_of_the_wrong_width_is_refused(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("| Cell | Area (um2) | Delay |\n|---|---|---|\n| `ku_x` | 1.0 |\n")
    with pytest.raises(ValueError, match=r"README.md: a row of 2 cells under a header of 3"):
        tables(path, "| Cell | Area (um2) |")


def test_a_missing_table_is_refused(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# KuDice\n")
    with pytest.raises(ValueError, match="no table whose header starts with"):
        tables(path, "| Cell | Area (um2) |")
