import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cellspec import FlipFlop, read_cellspec
from ..netlist import read_cdl, read_cdl_library
from .. import function
from . import spice
from .figures import Arc, Constraint, Figures
from .sequential import SearchError, SequentialPlan
from .measure import MeasureError, edge_figures, spread, worst
from ..function import FunctionError
from ..simulate.corners import CornerError
from ..simulate.pool import Run, SimulationError
from ..simulate.waves import WaveformError

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)
KIT_LIBRARY = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


class CharacteriseError(ValueError):
    pass


# what stops one cell and not the others
CELL_FAULTS = (CharacteriseError, CornerError, FunctionError, MeasureError, SearchError, SimulationError, WaveformError)


@dataclass
class Output:
    name: str
    function: str
    tree: tuple


@dataclass
class Cell:
    name: str
    kind: str
    pins: list
    inputs: list
    outputs: list
    power: str
    ground: str
    netlist: Path
    width: float
    height: float
    compare: str = ""
    description: str = ""
    ff: FlipFlop | None = None
    held: dict = field(default_factory=dict)

    @property
    def area(self):
        return round(self.width * self.height, 6)


def load_cell(name, sources="cells", netlists="build/extracted", lefs="build/lef"):
    circuit = read_cdl(Path(sources) / f"{name}.cdl", name)
    spec = read_cellspec(Path(sources) / f"{name}.yaml", circuit)
    lef = Path(lefs) / f"{name}.lef"
    try:
        size = SIZE.search(lef.read_text(encoding="utf-8"))
    except OSError as error:
        raise CharacteriseError(f"{lef}: cannot read the abstract: {error.strerror}") from None
    if not size:
        raise CharacteriseError(f"{lef}: no SIZE line")
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist (make extract)")
    return cell_of(spec, netlist, float(size.group(1)), float(size.group(2)), circuit_description(circuit.path))


def cell_of(spec, netlist, width, height, description):
    inputs = [pin.name for pin in spec.pins if pin.direction == "input" and pin.use not in ("power", "ground")
              and pin.name not in spec.held]
    outputs = []
    for pin in spec.pins:
        if pin.direction == "output":
            if not pin.function:
                raise CharacteriseError(f"{spec.path}:{pin.line}: output {pin.name} has no function")
            outputs.append(Output(pin.name, pin.function, function.parse(pin.function)))
    return Cell(spec.name, spec.kind, spec.pins, inputs, outputs, spec.supplies["power"], spec.supplies["ground"], netlist,
                width, height, spec.compare, description, spec.ff, dict(spec.held))


def kit_view(folder, suffix):
    """A view of the kit's standard cells, read in place under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's cells cannot be read")
    return Path(root, *KIT_LIBRARY, folder, f"sg13g2_stdcell.{suffix}")


def load_kit_cell(name, descriptions="benches/kit", netlists="build/extracted", schematic=None, lef=None):
    """A kit cell for the comparison bench: its description, the kit's schematic and abstract, and its extracted netlist."""
    circuit = read_cdl_library(schematic or kit_view("cdl", "cdl"), name)
    spec = read_cellspec(Path(descriptions) / f"{name}.yaml", circuit)
    width, height = macro_size(Path(lef or kit_view("lef", "lef")), name)
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist (make kit runs signoff extract on the kit's cells)")
    return cell_of(spec, netlist, width, height, "")


def macro_size(lef, name):
    """(width, height) of one MACRO of a library's LEF file, from its SIZE line."""
    try:
        lines = lef.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{lef}: cannot read the abstract: {getattr(error, 'strerror', None) or error}") from None
    start = next((number for number, line in enumerate(lines, 1) if line.split() == ["MACRO", name]), None)
    if start is None:
        raise CharacteriseError(f"{lef}: no MACRO {name}")
    for number, line in enumerate(lines[start:], start + 1):
        if line.split()[:2] == ["END", name] or line.split()[:1] == ["MACRO"]:
            break
        size = SIZE.match(line)
        if size:
            return float(size.group(1)), float(size.group(2))
        if line.split()[:1] == ["SIZE"]:
            raise CharacteriseError(f"{lef}:{number}: MACRO {name}: the SIZE line is not 'SIZE width BY height ;'")
    raise CharacteriseError(f"{lef}:{start}: MACRO {name} has no SIZE line")


def circuit_description(path):
    """The words after the cell name on the first comment line of its schematic."""
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        if line.startswith("*"):
            return line[1:].partition(":")[2].strip()
    return ""


TIMING = {"rise": ("cell_rise", "rise_transition", "rise_power"), "fall": ("cell_fall", "fall_transition", "fall_power")}


def input_states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


class Plan:
    """The runs of one cell at one corner, and how their results become its figures."""

    def __init__(self, cell, corner, grid):
        self.cell, self.corner, self.grid = cell, corner, grid
        self.runs, self.parts, self.results = [], [], []
        for output in cell.outputs:
            for pin in cell.inputs:
                states = function.side_states(output.tree, pin, cell.inputs)
                for state, turns in states:
                    for row, slew in enumerate(grid.slews):
                        where = f"{cell.name} {corner.name} {pin}->{output.name}" + (f" when {when(state)}" if state else "") + \
                                f" at transition {slew:g} ns"
                        deck = spice.arc_deck(cell, corner, pin, output.name, state, turns, slew, grid.loads, grid.thresholds)
                        points = {f"{edge}{index}": f"input {edge}, load {load:g} pF" for index, load in enumerate(grid.loads)
                                  for edge in ("rise", "fall")}
                        self.runs.append(Run(where, deck, spice.edge_names(grid.loads), points))
                        self.parts.append(("arc", output.name, pin, tuple(sorted(state.items())), turns, row))
        if cell.inputs:
            self.states = input_states(cell)
            self.runs.append(Run(f"{cell.name} {corner.name} leakage", spice.leakage_deck(cell, corner, self.states),
                                 spice.leakage_names(cell, self.states)))
            self.parts.append(("leakage",))
        self.arcs = {id(run): f"{part[2]}->{part[1]}" if part[0] == "arc" else part[0] for run, part in zip(self.runs, self.parts)}

    def start(self):
        return list(self.runs)

    def arc_of(self, run):
        return self.arcs[id(run)]

    def runs_left(self):
        return {}

    def take(self, results):
        self.results = results
        return []

    def figures(self, results):
        cell, grid, vdd = self.cell, self.grid, self.corner.vdd
        derate = grid.thresholds["slew_derate_from_library"]
        size = (len(grid.slews), len(grid.loads))
        per_state, charges = {}, {}
        figures = Figures(cell)
        for part, found in zip(self.parts, results):
            if part[0] == "leakage":
                # the inputs count too, since a high input feeds gate leakage into the cell
                for index, state in enumerate(self.states):
                    power = -found[f"leak{index}"] * vdd - sum(found[f"leak{index}_{pin.lower()}"] * vdd * state[pin] for pin in cell.inputs)
                    figures.leakage.append((when(state), power * 1e12))
                continue
            _, output, pin, state, turns, row = part
            tables = per_state.setdefault((output, pin, state), {})
            for column, load in enumerate(grid.loads):
                window = spice.window_ns(grid.slews[row], load, grid.thresholds) - spice.END_NS
                for edge in ("rise", "fall"):
                    out = turns if edge == "rise" else spice.OTHER[turns]
                    where = f"{cell.name} {self.corner.name} {pin}->{output} {edge}" + \
                            (f" when {when(dict(state))}" if state else "") + f" at transition {grid.slews[row]:g} ns, load {load:g} pF"
                    try:
                        measured = edge_figures(found, f"{edge}{column}", edge, out, vdd, load, window, derate, where)
                    except MeasureError as error:
                        raise CharacteriseError(str(error)) from None
                    delay, transition, power = TIMING[out]
                    for name, value in ((delay, measured.delay), (transition, measured.transition), (power, measured.energy)):
                        table = tables.setdefault(name, [[None] * size[1] for _ in range(size[0])])
                        table[row][column] = value
                    charges.setdefault((pin, edge), []).append(measured.input_capacitance)
        for output in cell.outputs:
            for pin in cell.inputs:
                keys = [key for key in per_state if key[:2] == (output.name, pin)]
                if not keys:
                    continue
                names = sorted({name for key in keys for name in per_state[key]})
                tables = {}
                for name in names:
                    found = [per_state[key][name] for key in keys if name in per_state[key]]
                    if any(value is None for table in found for row in table for value in row):
                        raise CharacteriseError(f"{cell.name} {self.corner.name} {pin}->{output.name}: {name} has points not measured")
                    tables[name] = worst(found)
                missing = [name for kinds in TIMING.values() for name in kinds if name not in tables]
                if missing:
                    raise CharacteriseError(f"{cell.name} {self.corner.name} {pin}->{output.name}: no {missing[0]} table, "
                                            "since the output never moves that way")
                states = function.side_states(output.tree, pin, cell.inputs)
                figures.arcs.append(Arc(output.name, pin, function.sense(states), tables))
        for pin in cell.inputs:
            if (pin, "rise") not in charges:
                raise CharacteriseError(f"{cell.name} {self.corner.name}: input {pin} moves no output, so its capacitance is not measured")
            figures.capacitance[pin] = {edge: spread(charges[(pin, edge)]) for edge in ("rise", "fall")}
        return figures


def arc_named(plan, run):
    """The arc or constraint table of a run: the plan's word for it, or else its where between the cell and corner and
    the point."""
    if hasattr(plan, "arc_of"):
        return plan.arc_of(run)
    words = run.where.split(" ", 2)[-1]
    return re.split(r" when | at ", words, maxsplit=1)[0]


def runs_left(plan):
    """(estimated runs still to come of each arc, or None, and their sum) of a plan, or (None, None) where it cannot say."""
    method = getattr(plan, "runs_left", None)
    left = method() if method else None
    if isinstance(left, dict):
        return left, sum(left.values())
    return None, left


class Progress:
    """A line for each arc of a cell and corner as its last run finishes, with the runs done and left in the command."""

    def __init__(self, report):
        self.report = report
        self.done = 0
        self.waiting, self.owners, self.unfinished, self.failed = {}, {}, set(), set()

    def hand(self, plan, runs):
        for run in runs:
            key = (plan, arc_named(plan, run))
            self.owners[id(run)] = key
            self.waiting[key] = self.waiting.get(key, 0) + 1
        if runs:
            self.unfinished.add(plan)
        else:
            self.unfinished.discard(plan)

    def finished(self, run, result):
        self.done += 1
        plan, arc = key = self.owners.pop(id(run))
        self.waiting[key] -= 1
        if plan.cell.name in self.failed:
            return
        if isinstance(result, Exception):
            self.failed.add(plan.cell.name)
            self.say(plan, arc, "failed")
        elif not self.waiting[key] and self.closed(plan, arc, None):
            self.say(plan, arc, "done")

    def round_ended(self, plan, coming):
        """After a round: the arcs of a plan that have no run waiting and none in the next round."""
        arcs = {arc_named(plan, run) for run in coming}
        for (owner, arc), count in list(self.waiting.items()):
            if owner is plan and not count and self.closed(plan, arc, arcs):
                self.say(plan, arc, "done")

    def closed(self, plan, arc, coming):
        """Whether an arc gets no more runs: the plan says so, or it has ended, or the next round holds none of them."""
        left, _ = runs_left(plan)
        if left is not None:
            return not left.get(arc)
        if plan not in self.unfinished:
            return True
        return coming is not None and arc not in coming

    def left(self):
        """(runs left, the word before the count: empty where exact, "about " for an estimate, "at least " where a plan
        cannot say)."""
        count = sum(number for (plan, _), number in self.waiting.items() if plan.cell.name not in self.failed)
        word = ""
        for plan in self.unfinished:
            if plan.cell.name in self.failed:
                continue
            _, more = runs_left(plan)
            if more is None:
                word = "at least "
            elif more:
                count += more
                word = word or "about "
        return count, word

    def say(self, plan, arc, how):
        if how == "done":
            del self.waiting[(plan, arc)]
        if self.report:
            count, word = self.left()
            self.report(f"{plan.cell.name} {plan.corner.name} {arc} {how}, {self.done} of {self.done + count} runs, {word}{count} left")


def characterise(cells, corners, grids, pool, failed=None, report=None):
    """Figures of every cell at every corner, from one pool of runs; a flip-flop's constraint searches add rounds.

    Without failed the first failure is raised. With failed, a dict, a cell whose plan or runs fail is dropped at every
    corner with its error there, and the other cells go on. report, if given, takes a progress line as each arc ends."""
    progress = Progress(report)
    plans, waiting = [], {}

    def drop(name, error):
        if failed is None:
            raise error
        failed.setdefault(name, error)
        progress.failed.add(name)
        for plan in [plan for plan in plans if plan.cell.name == name]:
            plans.remove(plan)
            waiting.pop(plan, None)
            progress.unfinished.discard(plan)

    for corner in corners:
        for cell in cells:
            if failed is not None and cell.name in failed:
                continue
            try:
                plan = (SequentialPlan if cell.ff else Plan)(cell, corner, grids[corner.name])
                plans.append(plan)
                waiting[plan] = plan.start()
            except CELL_FAULTS as error:
                drop(cell.name, error)
                continue
            progress.hand(plan, waiting[plan])
    while any(waiting.values()):
        asked = [(plan, len(waiting[plan])) for plan in plans if waiting[plan]]
        runs = [run for plan, _ in asked for run in waiting[plan]]
        owners = {id(run): plan.cell.name for plan, _ in asked for run in waiting[plan]}
        results = pool.run_all(runs, progress.finished, (lambda run: owners[id(run)]) if failed is not None else None)
        # the first error of each cell; its runs not started give None
        errors = {}
        for run, result in zip(runs, results):
            if isinstance(result, Exception):
                if not isinstance(result, CELL_FAULTS):
                    raise result
                errors.setdefault(owners[id(run)], result)
        for name, error in errors.items():
            drop(name, error)
        at = 0
        for plan, count in asked:
            found, at = results[at:at + count], at + count
            if plan not in waiting:
                continue
            try:
                waiting[plan] = plan.take(found)
            except CELL_FAULTS as error:
                drop(plan.cell.name, error)
                continue
            progress.hand(plan, waiting[plan])
            progress.round_ended(plan, waiting[plan])
    found = {}
    for plan in list(plans):
        if plan not in plans:
            continue
        try:
            figures = plan.figures(Figures, Arc, Constraint) if plan.cell.ff else plan.figures(plan.results)
        except CELL_FAULTS as error:
            drop(plan.cell.name, error)
            continue
        found.setdefault(plan.corner.name, []).append(figures)
    return {corner: [figures for figures in listed if figures.cell.name not in (failed or {})] for corner, listed in found.items()}
