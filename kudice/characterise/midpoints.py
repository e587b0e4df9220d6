import argparse
import sys
from pathlib import Path

from ..cellspec import CellSpecError
from ..files import write_text
from ..netlist import NetlistError
from ..simulate.pool import Pool, SimulationError
from . import liberty
from .characterise import CharacteriseError, load_cell
from .corners import CornerError, kit_grid, load_corners
from .search import SearchError
from .sequential import SequentialPlan

# a table whose bilinear value between points differs from a search there by more than this is a listed miss
LIMIT_NS = 0.005
FAULTS = (CellSpecError, CharacteriseError, CornerError, liberty.LibertyError, NetlistError, SearchError, SimulationError, OSError)


class MidpointPlan:
    """Searches at the middle of every interval of a flip-flop's setup and hold tables, against the tables of its
    built Liberty file."""

    def __init__(self, cell, corner, grid, library, path):
        self.corner = corner
        plan = SequentialPlan(cell, corner, grid, midpoints="all")
        found = library.find("cell", cell.name)
        if found is None:
            raise CharacteriseError(f"{path}: no cell {cell.name}")
        pin = found.one("pin", plan.data, f"{path}: ")
        self.tables = []
        for table in plan.tables:
            if table.name[0] not in ("setup", "hold"):
                continue
            kind, edge = table.name
            timing = [group for group in pin.all("timing") if group.attributes.get("timing_type") == f"{kind}_rising"]
            if len(timing) != 1:
                raise CharacteriseError(f"{path}:{pin.line}: pin {plan.data} of {cell.name} has {len(timing)} {kind}_rising groups")
            values = liberty.table(timing[0].one(f"{edge}_constraint", None, f"{path}: "), library, f"{path}: ")
            if values.index_1 != grid.data_slews or values.index_2 != grid.clock_slews:
                raise CharacteriseError(f"{path}:{timing[0].line}: {cell.name} {kind}_rising {edge}_constraint is not on the "
                                        f"constraint index {grid.data_slews}")
            table.values = {(row, column): value for row, line in enumerate(values.values) for column, value in enumerate(line)}
            self.tables.append(table)

    def start(self):
        return [run for table in self.tables for run in table.runs()]

    def take(self, results):
        at = 0
        for table in self.tables:
            table.take(results[at:at + len(table.pending)])
            at += len(table.pending)
        return self.start()

    def rows(self, cell):
        found = []
        for table in self.tables:
            kind, edge = table.name
            grid = liberty.Table([row[0].data_slew for row in table.points], [point.clock_slew for point in table.points[0]],
                                 table.rows())
            for (data_slew, clock_slew), value in sorted(table.between_values().items()):
                interpolated = grid.at(data_slew, clock_slew)
                found.append(Row(cell, self.corner.name, f"{kind}_rising {edge}_constraint", data_slew, clock_slew, value, interpolated))
        return found


class Row:
    def __init__(self, cell, corner, table, data_slew, clock_slew, searched, interpolated):
        self.cell, self.corner, self.table = cell, corner, table
        self.data_slew, self.clock_slew, self.searched, self.interpolated = data_slew, clock_slew, searched, interpolated

    @property
    def difference(self):
        """The table's value less the search's, in ns: below zero the table promises less than the cell needs."""
        return self.interpolated - self.searched


def largest(rows):
    """The row of each table whose difference is largest in size, by (cell, corner, table)."""
    found = {}
    for row in rows:
        key = (row.cell, row.corner, row.table)
        if key not in found or abs(row.difference) > abs(found[key].difference):
            found[key] = row
    return found


def shortest(rows):
    """The row of each table whose table value is furthest below its search, by (cell, corner, table)."""
    found = {}
    for row in rows:
        key = (row.cell, row.corner, row.table)
        if key not in found or row.difference < found[key].difference:
            found[key] = row
    return found


def summary(rows):
    """One line a table, and whether any table passes the limit."""
    lines, over = [], False
    short = shortest(rows)
    for key, row in sorted(largest(rows).items()):
        cell, corner, table = key
        past = abs(row.difference) > LIMIT_NS
        over |= past
        line = f"{cell} {corner} {table}: largest difference {row.difference * 1000:+.1f} ps at {row.data_slew:g}/{row.clock_slew:g} ns"
        least = short[key]
        if least is not row and least.difference < 0:
            line += f", most short {least.difference * 1000:+.1f} ps at {least.data_slew:g}/{least.clock_slew:g} ns"
        lines.append(line + (f", past the {LIMIT_NS * 1000:g} ps limit" if past else ""))
    return lines, over


def report(rows, command):
    lines = [f"# generated by {command}; the setup and hold tables' bilinear value at the middle of every interval against a "
             "search there",
             "cell,corner,table,data_transition_ns,clock_transition_ns,searched_ns,interpolated_ns,difference_ps"]
    for row in rows:
        lines.append(f"{row.cell},{row.corner},{row.table},{row.data_slew:g},{row.clock_slew:g},{row.searched:.6f},"
                     f"{row.interpolated:.6f},{row.difference * 1000:.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice.characterise.midpoints",
                                     description="Search setup and hold between the points of a flip-flop's tables.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--libraries", default="build/lib")
    parser.add_argument("--limits", default="signoff/kudice.limits.toml")
    parser.add_argument("--runs", default="build/midpoints/runs")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default="build/reports/midpoints.csv")
    args = parser.parse_args(argv)
    try:
        plans = []
        for corner in load_corners(args.limits):
            path = Path(args.libraries) / f"{corner.library}.lib"
            library = liberty.read(path)
            grid = kit_grid(corner)
            for name in args.cells:
                cell = load_cell(name, args.sources, args.extracted, args.lef)
                if not cell.ff:
                    raise CharacteriseError(f"{args.sources}/{name}.yaml: {name} is not a flip-flop, so it has no setup or hold")
                plans.append((name, MidpointPlan(cell, corner, grid, library, path)))
        pool = Pool(args.runs, args.workers)
        waiting = [plan.start() for _, plan in plans]
        while any(waiting):
            results = pool.run_all([run for batch in waiting for run in batch])
            at = 0
            for index, (_, plan) in enumerate(plans):
                count = len(waiting[index])
                waiting[index] = plan.take(results[at:at + count]) if count else []
                at += count
        rows = [row for name, plan in plans for row in plan.rows(name)]
    except FAULTS as error:
        print(f"kudice.characterise.midpoints: error: {error}", file=sys.stderr)
        return 1
    write_text(args.out, report(rows, "make midpoints (python3 -m kudice.characterise.midpoints)"))
    lines, over = summary(rows)
    for line in lines:
        print(f"kudice.characterise.midpoints: {line}")
    print(f"kudice.characterise.midpoints: {pool.summary()}; wrote {args.out}")
    if over:
        print(f"kudice.characterise.midpoints: a table past {LIMIT_NS * 1000:g} ps is a listed miss in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
