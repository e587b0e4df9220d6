import math
from dataclasses import dataclass

from .. import function
from ..simulate.pool import Run
from . import liberty, spice
from ..simulate.waves import Waveform, WaveformError, rounded
from .measure import MeasureError, edge_figures, spread
from .search import (CAPTURE_NS, CONSTRAINT_LOAD, PULSE_FLOOR_NS, RESOLUTION_NS, SETTLED, Bisection, Frame, SearchError, capture_ns,
                     check_shapes, hold_captures, pulse_captures, search_deck, setup_captures, verdicts)

# half the bracket of a point that its row and column neighbours predict, or of a midpoint that the table predicts:
# this much, and this share of the ramps' steps from the neighbours (or across the interval), since long steps
# predict worse
PREDICTED_NS = 0.02
PREDICTED_PER_NS = 0.02

MARGIN_NS = 0.3
QUIET_NS = 1.0
HOLD_NS = 0.5
DATA_SLEW = 0.0966
# the output's push-out near a constraint's boundary is a few ps, so a search's step moves the boundary: setup with D
# falling at D 0.0186, CLK 0.51636 ns at ss came out 1.25 ps short at 25 ps, 0.25 ps at 6.25 ps and not at all at 3 ps
# (2026-12-21)
CONSTRAINT_STEP_PS = (6.0, 5.0)
# a slow ramp is straight for most of its length, so a deck's maximum step may be its slowest ramp divided by these,
# where that is longer (up to the cap for clock to output); with both ramps 2.5074 ns, a step of 17.4 or 8.7 ps
# moved that setup by less than 0.2 ps (ss, 2026-12-21)
CONSTRAINT_STEPS_PER_RAMP = 240
CLOCK_STEPS_PER_RAMP = 60
CLOCK_STEP_CAP_PS = 35.0
DATA_STEP_PS = (10.0, 7.0)
CLOCK_STEP_PS = (20.0, 15.0)
# the step of a CLK to output deck follows the clock's ramp, but the output's edge at the least loads is shorter than
# a few such steps, and ngspice's measure would take its 20 % and 80 % crossings across one or two time points; a
# column whose edge in the clock deck spans fewer than EDGE_STEPS of the deck's step is run again in an edge deck at
# the same step, with a breakpoint every 1/EDGE_POINTS of that edge from EDGE_MARGIN edges and one step before it to
# as far after it. The clock deck's edge can be several times the true one there (40.2 ps against 15.7 ps for the
# kit's flip-flop at tt and the slowest clock, make kit on 2026-12-21), and the edge run's edge must still span
# EDGE_STEPS breakpoints
EDGE_STEPS = 4
EDGE_POINTS = 20
EDGE_MARGIN = 1.0
EDGE_MOVES = ("move1", "move3")
# floating nodes of the series stacks charge through leakage alone, so a state is held for a microsecond
LEAKAGE_HOLD_NS = 1000.0
LEAKAGE_AVERAGE_NS = 100.0
LEAKAGE_SETTLED = 0.05
LEAKAGE_STEP_PS = 1000.0


def ramp_of(slew, thresholds):
    return spice.ramp_ns(slew, thresholds)


def state_values(cell, value):
    return {cell.ff.state: value, f"{cell.ff.state}N": 1 - value}


def output_value(cell, output, value):
    return function.evaluate(output.tree, state_values(cell, value))


def clock_pin(cell):
    tree = function.parse(cell.ff.clocked_on)
    if tree[0] != "pin":
        raise SearchError(f"{cell.name}: clocked_on {cell.ff.clocked_on!r} is not a pin, which only a rising-edge flip-flop has here")
    return tree[1]


def data_pins(cell):
    clock = clock_pin(cell)
    return [pin for pin in cell.inputs if pin != clock]


def data_level(cell, value):
    """The level of the data pin that stores value."""
    for level, stored in stored_by(cell).items():
        if stored == value:
            return level
    raise SearchError(f"{cell.name}: next_state {cell.ff.next_state!r} stores no {value}")


def sources(cell, corner, waves):
    """Supplies, the held pins and a PWL source on each driven pin; the clock's source is vdrive."""
    vdd = corner.vdd
    clock = clock_pin(cell)
    lines = [f"vdd {cell.power.lower()} 0 {vdd:g}", f"vss {cell.ground.lower()} 0 0"]
    lines += spice.held_sources(cell, vdd)
    for name, wave in waves.items():
        source = "vdrive" if name == clock else f"vpin_{name.lower()}"
        lines.append(f"{source} {name.lower()} 0 {wave.pwl()}")
    return lines


def scaled(waves, vdd):
    for wave in waves.values():
        wave.points = [(time, level * vdd) for time, level in wave.points]
    return waves


# clock to output, and the clock pin's own energy

def clock_sequence(cell, output, clock_ramp, data_ramp, load, quiet=True):
    """Clock cycles that store a value, store its opposite (the output moves) and store the first value again (the
    output moves back); with quiet, each move is followed by a cycle with the data held. The windows of the measured
    edges are returned with the waves, in ns."""
    high = clock_ramp + capture_ns(load)
    low = clock_ramp + QUIET_NS + data_ramp + HOLD_NS
    cycles = ["store", "move1", "rise2", "move3", "rise4"] if quiet else ["store", "move1", "move3"]
    first = 1 - output_value(cell, output, 1)
    clock = Waveform(0)
    data = Waveform(data_level(cell, first))
    windows = {}
    edge = data_ramp + HOLD_NS + clock_ramp / 2
    stored = first
    for index, name in enumerate(cycles):
        clock.ramp(edge, 1, clock_ramp)
        clock.ramp(edge + high, 0, clock_ramp)
        start = edge - clock_ramp / 2
        fall = edge + high - clock_ramp / 2
        if name.startswith("move"):
            windows[name] = (start, high, stored)
        if name.startswith("rise"):
            windows[name] = (start, high, stored)
            windows[f"fall{name[4:]}"] = (fall, clock_ramp + QUIET_NS, stored)
        if index + 1 < len(cycles) and cycles[index + 1].startswith("move"):
            stored = 1 - stored
            data.ramp(edge + high + clock_ramp / 2 + QUIET_NS + data_ramp / 2, data_level(cell, stored), data_ramp)
        edge += high + low
    end = edge - low + clock_ramp / 2 + QUIET_NS + clock_ramp
    return clock, data, windows, end


def quiet_measures(tag, output, at, window):
    end = at + window - spice.END_NS
    lines = [f"meas tran start_{tag} find v({output}) at={at:g}n", f"meas tran end_{tag} find v({output}) at={end:g}n",
             f"meas tran supply_{tag} integ i(vdd) from={at:g}n to={end:g}n",
             f"meas tran input_{tag} integ i(vdrive) from={at:g}n to={end:g}n", f"meas tran rest_{tag} find i(vdd) at={end:g}n"]
    return lines + [f'echo "KU {name}_{tag} $&{name}_{tag}"' for name in QUIET_MEASURES]


QUIET_MEASURES = ("start", "end", "supply", "input", "rest")


def clock_deck(cell, corner, output, slew, loads, thresholds, step):
    vdd = corner.vdd
    clock = clock_pin(cell)
    data = data_pins(cell)[0]
    clock_ramp, data_ramp = ramp_of(slew, thresholds), ramp_of(DATA_SLEW, thresholds)
    lines = [f"* {cell.name} {clock} to {output.name}, clock transition {slew:g} ns", *spice.header(corner, cell.netlist)]
    first = clock_sequence(cell, output, clock_ramp, data_ramp, loads[0])
    lines += sources(cell, corner, scaled({clock: first[0], data: first[1]}, vdd))
    lines += [spice.instance(cell), f"cload {output.name.lower()} 0 {loads[0]:g}p", ".control"]
    tags = []
    for index, load in enumerate(loads):
        clock_wave, data_wave, windows, end = clock_sequence(cell, output, clock_ramp, data_ramp, load, quiet=index == 0)
        scaled({clock: clock_wave, data: data_wave}, vdd)
        lines += [f"alter cload {load:g}p", f"alter @vdrive[pwl] = [ {clock_wave.pwl()[4:-1]} ]",
                  f"alter @vpin_{data.lower()}[pwl] = [ {data_wave.pwl()[4:-1]} ]", f"tran 1p {end:g}n 0 {step:g}p"]
        for name, (at, window, stored) in windows.items():
            tag = f"{name}_{index}"
            if name.startswith("move"):
                out = "rise" if output_value(cell, output, stored) else "fall"
                lines += spice.measure_edge(tag, clock.lower(), output.name.lower(), "rise", out, at, window, vdd, thresholds)
                tags.append((tag, spice.EDGE_MEASURES))
            elif index == 0:
                lines += quiet_measures(tag, output.name.lower(), at, window)
                tags.append((tag, QUIET_MEASURES))
    lines += ["quit", ".endc", ".end"]
    names = tuple(f"{name}_{tag}" for tag, measures in tags for name in measures)
    return "\n".join(lines) + "\n", names


def edge_spans(found, column, step):
    """The 20 % and 80 % crossings of each output move of one column in a clock deck, in ns after the deck's start,
    if the shorter of its edges spans fewer than EDGE_STEPS of the deck's step (ps); else None."""
    spans = {name: tuple(sorted((found[f"low_{name}_{column}"] * 1e9, found[f"high_{name}_{column}"] * 1e9)))
             for name in EDGE_MOVES}
    shortest = min(high - low for low, high in spans.values())
    return spans if shortest * 1000 < EDGE_STEPS * step else None


def edge_train(spans, starts, step):
    """Breakpoint times (ns) about each output edge of an edge deck: the edge of the clock deck, spans, moved from
    that deck's move start to the edge deck's, starts, every 1/EDGE_POINTS of the edge and from EDGE_MARGIN edges and
    one step of the clock deck (ps) before it to as far after it."""
    times = []
    for name, (low, high, start) in spans.items():
        edge = high - low
        if edge <= 0:
            raise WaveformError(f"the output's {name} edge crosses 20 % and 80 % at once, {low:g} ns")
        spacing = edge / EDGE_POINTS
        reach = EDGE_MARGIN * edge + step / 1000
        first, last = starts[name] + low - start - reach, starts[name] + high - start + reach
        times += [rounded(first + k * spacing) for k in range(math.ceil((last - first) / spacing) + 1)]
    times = sorted(times)
    if any(later - earlier <= 0 for earlier, later in zip(times, times[1:])):
        raise WaveformError("the breakpoints of two output edges overlap")
    return times


def edge_deck(cell, corner, output, slew, columns, loads, thresholds, step, clock_step):
    """The clock deck's captures at the columns that need finer time points about the output's edge, each with the
    clock deck's edges of that column as {move: (low, high, move start)}, in ns, and that deck's step; no quiet
    cycles."""
    vdd = corner.vdd
    clock = clock_pin(cell)
    data = data_pins(cell)[0]
    clock_ramp, data_ramp = ramp_of(slew, thresholds), ramp_of(DATA_SLEW, thresholds)
    lines = [f"* {cell.name} {clock} to {output.name} about the output's edge, clock transition {slew:g} ns",
             *spice.header(corner, cell.netlist)]
    first = clock_sequence(cell, output, clock_ramp, data_ramp, loads[0], quiet=False)
    lines += sources(cell, corner, scaled({clock: first[0], data: first[1]}, vdd))
    lines += ["vedge edge 0 pwl(0n 0 1n 0)", spice.instance(cell), f"cload {output.name.lower()} 0 {loads[0]:g}p", ".control"]
    tags = []
    for column, spans in columns.items():
        load = loads[column]
        clock_wave, data_wave, windows, end = clock_sequence(cell, output, clock_ramp, data_ramp, load, quiet=False)
        scaled({clock: clock_wave, data: data_wave}, vdd)
        train = edge_train(spans, {name: windows[name][0] for name in spans}, clock_step)
        if train[0] <= 0 or train[-1] >= end:
            raise WaveformError(f"the breakpoints about the output's edge at {load:g} pF reach outside the deck")
        points = " ".join(f"{time:g}n 0" for time in train)
        lines += [f"alter cload {load:g}p", f"alter @vdrive[pwl] = [ {clock_wave.pwl()[4:-1]} ]",
                  f"alter @vpin_{data.lower()}[pwl] = [ {data_wave.pwl()[4:-1]} ]", f"alter @vedge[pwl] = [ 0n 0 {points} ]",
                  f"tran 1p {end:g}n 0 {step:g}p"]
        for name in EDGE_MOVES:
            at, window, stored = windows[name]
            tag = f"{name}_{column}"
            out = "rise" if output_value(cell, output, stored) else "fall"
            lines += spice.measure_edge(tag, clock.lower(), output.name.lower(), "rise", out, at, window, vdd, thresholds)
            tags.append(tag)
    lines += ["quit", ".endc", ".end"]
    names = tuple(f"{name}_{tag}" for tag in tags for name in spice.EDGE_MEASURES)
    return "\n".join(lines) + "\n", names


def edge_checked(found, column, spans, starts, step, where):
    """An edge deck's crossings of one column, refused where an edge falls outside its breakpoints or spans fewer
    than EDGE_STEPS of them."""
    for name, (low, high, start) in spans.items():
        spacing = (high - low) / EDGE_POINTS
        fine = sorted((found[f"low_{name}_{column}"] * 1e9, found[f"high_{name}_{column}"] * 1e9))
        moved = (starts[name] + low - start, starts[name] + high - start)
        reach = EDGE_MARGIN * (high - low) + step / 1000
        if fine[0] < moved[0] - reach or fine[1] > moved[1] + reach:
            raise MeasureError(f"{where}: the output's {name} edge from {fine[0]:.4f} to {fine[1]:.4f} ns leaves the "
                               f"breakpoints about {moved[0]:.4f} to {moved[1]:.4f} ns")
        if fine[1] - fine[0] < EDGE_STEPS * spacing:
            raise MeasureError(f"{where}: the output's {name} edge of {(fine[1] - fine[0]) * 1000:.2f} ps spans fewer "
                               f"than {EDGE_STEPS} breakpoints {spacing * 1000:.2f} ps apart")


def quiet_figures(found, tag, edge, vdd, window, where):
    """Internal energy in pJ and input capacitance in pF of a clock edge that moves no output."""
    start, end = found[f"start_{tag}"], found[f"end_{tag}"]
    if abs(start - end) > 0.02 * vdd:
        raise MeasureError(f"{where}: the output moves from {start:.4g} to {end:.4g} V on a clock edge with the data held")
    energy = (-found[f"supply_{tag}"] * vdd + found[f"rest_{tag}"] * vdd * window * 1e-9) * 1e12
    charge = -found[f"input_{tag}"] if edge == "rise" else found[f"input_{tag}"]
    if charge <= 0:
        raise MeasureError(f"{where}: the clock takes {charge:.4g} C on its {edge}, not a positive charge")
    return energy, charge / vdd * 1e12


# constraints

@dataclass
class Point:
    kind: str
    edge: str
    row: int
    column: int
    data_slew: float
    clock_slew: float


def stored_by(cell):
    """The value that each level of the data pin stores, from next_state."""
    tree = function.parse(cell.ff.next_state)
    pins = data_pins(cell)
    if len(pins) != 1 or function.pins(tree) != {pins[0]}:
        raise SearchError(f"{cell.name}: next_state {cell.ff.next_state!r} is not a function of one data pin")
    return {level: function.evaluate(tree, {pins[0]: level}) for level in (0, 1)}


# the data pin, with the clock held

def data_deck(cell, corner, grid, step):
    """Each data transition of the grid, rising and falling, with the clock held high and then low."""
    vdd = corner.vdd
    clock, data = clock_pin(cell), data_pins(cell)[0]
    thresholds = grid.thresholds
    ramps = [ramp_of(slew, thresholds) for slew in grid.slews]
    clock_wave, data_wave = Waveform(0), Waveform(0)
    at, windows = HOLD_NS, {}
    for level in (1, 0):
        clock_wave.ramp(at, level, ramp_of(DATA_SLEW, thresholds))
        at += QUIET_NS + HOLD_NS
        for index, ramp in enumerate(ramps):
            for edge, value in (("rise", 1), ("fall", 0)):
                middle = at + ramp / 2
                data_wave.ramp(middle, value, ramp)
                windows[f"{edge}{index}_{level}"] = (at, ramp + QUIET_NS, edge)
                at += ramp + QUIET_NS + MARGIN_NS
    scaled({clock: clock_wave, data: data_wave}, vdd)
    lines = [f"* {cell.name} {data} with {clock} held", *spice.header(corner, cell.netlist)]
    lines += [f"vdd {cell.power.lower()} 0 {vdd:g}", f"vss {cell.ground.lower()} 0 0"]
    lines += spice.held_sources(cell, vdd)
    lines += [f"vclock {clock.lower()} 0 {clock_wave.pwl()}", f"vdrive {data.lower()} 0 {data_wave.pwl()}", spice.instance(cell)]
    lines += [".control", f"tran 1p {at:g}n 0 {step:g}p"]
    names = []
    for tag, (start, window, _) in windows.items():
        lines += quiet_measures(tag, cell.outputs[0].name.lower(), start, window)
        names += [f"{name}_{tag}" for name in QUIET_MEASURES]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names), windows


# leakage in every state of the inputs and the stored value

def leakage_states(cell):
    clock, data = clock_pin(cell), data_pins(cell)[0]
    return [{clock: c, data: d, "stored": q} for q in (0, 1) for c in (0, 1) for d in (0, 1)]


def leakage_deck(cell, corner, states, thresholds):
    vdd = corner.vdd
    clock, data = clock_pin(cell), data_pins(cell)[0]
    ramp = ramp_of(DATA_SLEW, thresholds)
    clock_wave, data_wave = Waveform(0), Waveform(0)
    at, ends = HOLD_NS, []
    for state in states:
        # store the value, then set the inputs of the state
        data_wave.ramp(at, data_level(cell, state["stored"]), ramp)
        at += ramp + HOLD_NS
        clock_wave.ramp(at, 1, ramp)
        at += ramp + CAPTURE_NS
        clock_wave.ramp(at, state[clock], ramp)
        at += ramp + HOLD_NS
        data_wave.ramp(at, state[data], ramp)
        at += ramp + LEAKAGE_HOLD_NS
        ends.append(at)
        clock_wave.ramp(at + ramp, 0, ramp)
        at += 2 * ramp + HOLD_NS
    scaled({clock: clock_wave, data: data_wave}, vdd)
    lines = [f"* {cell.name} leakage", *spice.header(corner, cell.netlist),
             *sources(cell, corner, {clock: clock_wave, data: data_wave}), spice.instance(cell), ".control",
             f"tran 1p {at:g}n 0 {LEAKAGE_STEP_PS:g}p"]
    pins = [clock, data]
    names = []
    for index, end in enumerate(ends):
        start = end - LEAKAGE_AVERAGE_NS
        for source, tag in [("vdd", f"leak{index}")] + [("vdrive" if pin == clock else f"vpin_{pin.lower()}", f"leak{index}_{pin.lower()}")
                                                         for pin in pins]:
            lines += [f"meas tran {tag} avg i({source}) from={start:g}n to={end:g}n", f'echo "KU {tag} $&{tag}"']
            names.append(tag)
        before = f"early{index}"
        lines += [f"meas tran {before} avg i(vdd) from={start - LEAKAGE_AVERAGE_NS:g}n to={start:g}n", f'echo "KU {before} $&{before}"']
        output = cell.outputs[0].name.lower()
        lines += [f"meas tran level{index} find v({output}) at={end:g}n", f'echo "KU level{index} $&level{index}"']
        names += [before, f"level{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names)


def when_of(cell, state):
    terms = []
    for name in (clock_pin(cell), data_pins(cell)[0]):
        terms.append(name if state[name] else f"!{name}")
    for output in cell.outputs:
        terms.append(output.name if output_value(cell, output, state["stored"]) else f"!{output.name}")
    return "&".join(terms)


def stepped(steps, ramp, per_ramp, cap):
    """The maximum steps of a deck and of its retry, in ps: the given ones, or longer for a slow ramp."""
    step = min(cap, max(steps[0], 1000 * ramp / per_ramp))
    return step, round(step * steps[1] / steps[0], 3)


def bracket_start(kind, data_ramp, clock_ramp):
    """A wide first bracket of a constraint, in ns, from the ramps."""
    span = (data_ramp + clock_ramp) / 2
    if kind == "setup":
        return -span - 0.2, span + 0.8
    return -span - 0.8, span + 0.4


def around(value, step):
    """A bracket about a neighbour's value, wider the more the ramp differs between the two points."""
    width = 0.05 + 0.3 * step
    return value - width, value + width


def onward(before, value, step_before, step):
    """A bracket from the last two values of a row or column: from the last value to where the slope between them
    would go, half as far again, and a little more either side."""
    change = (value - before) / step_before * step
    width = 0.05 + 0.25 * abs(change)
    return value + min(0.0, 1.5 * change) - width, value + max(0.0, 1.5 * change) + width


def between(index):
    """Transitions halfway along each interval of an index."""
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def interval(index, value):
    """The entry of an index that begins the interval holding value."""
    return max(k for k in range(len(index) - 1) if index[k] <= value)


def differences(values, data_index, clock_index, found):
    """Each searched value between points, less the table's bilinear value there, in ns."""
    table = liberty.Table(data_index, clock_index, values)
    return {key: value - table.at(*key) for key, value in found.items()}


def raised(values, data_index, clock_index, found):
    """Table entries raised so that its bilinear value between points is nowhere short of a searched one by more
    than the search's resolution: the four entries about each such point are raised by its shortfall, an entry shared
    by two such points by the larger."""
    raise_by = {}
    for (data_slew, clock_slew), short in differences(values, data_index, clock_index, found).items():
        if short <= RESOLUTION_NS:
            continue
        row, column = interval(data_index, data_slew), interval(clock_index, clock_slew)
        for entry in ((row, column), (row + 1, column), (row, column + 1), (row + 1, column + 1)):
            raise_by[entry] = max(raise_by.get(entry, 0.0), short)
    table = [[value + raise_by.get((row, column), 0.0) for column, value in enumerate(line)] for row, line in enumerate(values)]
    return [[rounded(value) for value in line] for line in table], raise_by


# the runs of one flip-flop at one corner

def built(where, make, *arguments):
    try:
        return make(*arguments)
    except (SearchError, WaveformError) as error:
        raise SearchError(f"{where}: {error}") from None


class Table:
    """The searches of one table of constraints. A point starts once its neighbours before it in its row and column
    are done, from the bracket that they predict, so the points of a table are found along its diagonals. Points
    between the table's own (midpoints) are searched once every table point is done."""

    def __init__(self, name, points, start, deck, midpoints=()):
        self.name, self.points, self.start, self.deck = name, points, start, deck
        self.midpoints = list(midpoints)
        self.values, self.searches, self.pending = {}, {}, []
        self.searched = {}

    @property
    def filled(self):
        return len(self.values) == sum(len(row) for row in self.points)

    @property
    def done(self):
        return self.filled and len(self.searched) == len(self.midpoints)

    def ready(self):
        for row, points in enumerate(self.points):
            for column, point in enumerate(points):
                key = (row, column)
                if key in self.values or key in self.searches:
                    continue
                if (row and (row - 1, column) not in self.values) or (column and (row, column - 1) not in self.values):
                    continue
                yield key, point
        if self.filled:
            for point in self.midpoints:
                key = ("between", point.data_slew, point.clock_slew)
                if key not in self.searched and key not in self.searches:
                    yield key, point

    def point(self, key):
        if key[0] == "between":
            return next(point for point in self.midpoints if (point.data_slew, point.clock_slew) == key[1:])
        return self.points[key[0]][key[1]]

    def runs(self):
        for key, point in list(self.ready()):
            self.searches[key] = self.start(point, key, self)
        self.pending = []
        found = []
        for key in sorted(self.searches, key=str):
            search = self.searches[key]
            try:
                run, judge = self.deck(self.point(key), search)
            except (SearchError, WaveformError) as error:
                raise SearchError(f"{search.where}: {error}") from None
            self.pending.append((key, judge))
            found.append(run)
        return found

    def take(self, results):
        for (key, judge), found in zip(self.pending, results):
            search = self.searches[key]
            search.take(*judge(found))
            if search.done:
                if key[0] == "between":
                    self.searched[key] = search.value
                else:
                    self.values[key] = search.value
                del self.searches[key]

    def rows(self):
        return [[self.values[(row, column)] for column in range(len(points))] for row, points in enumerate(self.points)]

    def between_values(self):
        return {key[1:]: value for key, value in self.searched.items()}

    def runs_left(self):
        """Runs still to come if no bracket misses: one for each search not done."""
        return sum(len(row) for row in self.points) + len(self.midpoints) - len(self.values) - len(self.searched)


class SequentialPlan:
    """The runs of one flip-flop at one corner: fixed runs first, then rounds of constraint searches."""

    def __init__(self, cell, corner, grid, midpoints="diagonal"):
        self.cell, self.corner, self.grid = cell, corner, grid
        self.clock, self.data = clock_pin(cell), data_pins(cell)[0]
        self.output = cell.outputs[0]
        self.stored = stored_by(cell)
        thresholds = grid.thresholds
        self.fixed, self.found = [], {}
        self.steps, self.edges, self.edge_runs = {}, {}, []
        for output in cell.outputs:
            for row, slew in enumerate(grid.slews):
                step, retry = stepped(CLOCK_STEP_PS, ramp_of(slew, thresholds), CLOCK_STEPS_PER_RAMP, CLOCK_STEP_CAP_PS)
                where = f"{cell.name} {corner.name} {self.clock}->{output.name} at transition {slew:g} ns"
                deck, names = built(where, clock_deck, cell, corner, output, slew, grid.loads, thresholds, step)
                again, _ = built(where, clock_deck, cell, corner, output, slew, grid.loads, thresholds, retry)
                self.fixed.append((("clock", output.name, row), Run(where, deck, names, retry=again)))
                self.steps[(output.name, row)] = (step, retry)
        step, retry = DATA_STEP_PS
        where = f"{cell.name} {corner.name} {self.data} with {self.clock} held"
        deck, names, self.data_windows = built(where, data_deck, cell, corner, grid, step)
        again = built(where, data_deck, cell, corner, grid, retry)[0]
        self.fixed.append((("data",), Run(where, deck, names, retry=again)))
        self.states = leakage_states(cell)
        where = f"{cell.name} {corner.name} leakage"
        deck, names = built(where, leakage_deck, cell, corner, self.states, thresholds)
        self.fixed.append((("leakage",), Run(where, deck, names)))
        self.tables = []
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                points = [[Point(kind, edge, row, column, data_slew, clock_slew) for column, clock_slew in enumerate(grid.clock_slews)]
                          for row, data_slew in enumerate(grid.data_slews)]
                data_between, clock_between = between(grid.data_slews), between(grid.clock_slews)
                if midpoints == "diagonal":
                    pairs = list(zip(data_between, clock_between))
                else:
                    pairs = [(data_slew, clock_slew) for data_slew in data_between for clock_slew in clock_between]
                extra = [Point(kind, edge, None, None, data_slew, clock_slew) for data_slew, clock_slew in pairs]
                self.tables.append(Table((kind, edge), points, self.start_constraint, self.constraint_run, extra))
        for which in ("high", "low"):
            points = [[Point(which, "", 0, column, 0.0, slew) for column, slew in enumerate(grid.pulse_slews)]]
            self.tables.append(Table((which,), points, self.start_pulse, self.pulse_run))
        self.started = False
        self.arcs = {}

    # constraint points
    def where(self, point):
        if point.kind in ("high", "low"):
            return (f"{self.cell.name} {self.corner.name} min_pulse_width {self.clock} {point.kind} "
                    f"at {self.clock} transition {point.clock_slew:g} ns")
        return (f"{self.cell.name} {self.corner.name} {point.kind}_rising {self.data} {point.edge} against {self.clock} "
                f"at {self.data} transition {point.data_slew:g} ns, {self.clock} transition {point.clock_slew:g} ns")

    def ramps(self, point):
        thresholds = self.grid.thresholds
        return ramp_of(point.data_slew or DATA_SLEW, thresholds), ramp_of(point.clock_slew, thresholds)

    def start_constraint(self, point, key, table):
        self.grid.check_constraint(point.data_slew, point.clock_slew)
        data_ramp, clock_ramp = self.ramps(point)
        values = table.values
        where = self.where(point)
        thresholds = self.grid.thresholds
        data_ramps = [ramp_of(slew, thresholds) for slew in self.grid.data_slews]
        clock_ramps = [ramp_of(slew, thresholds) for slew in self.grid.clock_slews]
        if key[0] == "between":
            predicted = liberty.Table(self.grid.data_slews, self.grid.clock_slews, table.rows()).at(point.data_slew, point.clock_slew)
            row, column = interval(data_ramps, data_ramp), interval(clock_ramps, clock_ramp)
            width = PREDICTED_NS + PREDICTED_PER_NS * (data_ramps[row + 1] - data_ramps[row] + clock_ramps[column + 1] - clock_ramps[column])
            return Bisection(where, predicted - width, predicted + width)
        row, column = key
        if not row and not column:
            return Bisection(where, *bracket_start(point.kind, data_ramp, clock_ramp))
        if row and column:
            predicted = values[(row, column - 1)] + values[(row - 1, column)] - values[(row - 1, column - 1)]
            width = PREDICTED_NS + PREDICTED_PER_NS * (data_ramps[row] - data_ramps[row - 1] + clock_ramps[column] - clock_ramps[column - 1])
            return Bisection(where, predicted - width, predicted + width)
        if row:
            index, ramp, line = self.grid.data_slews, data_ramp, [values.get((k, column)) for k in range(row)]
        else:
            index, ramp, line = self.grid.clock_slews, clock_ramp, [values.get((row, k)) for k in range(column)]
        at = row or column
        ramps = [ramp_of(slew, thresholds) for slew in index[:at]] + [ramp]
        if at >= 2:
            return Bisection(where, *onward(line[-2], line[-1], ramps[-2] - ramps[-3], ramps[-1] - ramps[-2]))
        return Bisection(where, *around(line[-1], ramps[-1] - ramps[-2]))

    def frame(self):
        targets = {value: output_value(self.cell, self.output, stored) for value, stored in self.stored.items()}
        thresholds = self.grid.thresholds
        return Frame("vdrive", f"vpin_{self.data.lower()}", self.output.name.lower(), self.corner.vdd,
                     self.corner.vdd * thresholds["output_threshold_pct_rise"] / 100, targets)

    def fast_ramp(self):
        return ramp_of(self.grid.slews[0], self.grid.thresholds)

    def search_run(self, point, search, captures):
        """One ngspice run of a search, and the reader of its verdicts."""
        cell, corner = self.cell, self.corner
        where = search.where
        check_shapes(captures, search.low, search.high, where)
        frame = self.frame()
        start = [f"* {cell.name} {where}", *spice.header(corner, cell.netlist),
                 *sources(cell, corner, {self.clock: Waveform(0), self.data: Waveform(0)}), spice.instance(cell),
                 f"cload {self.output.name.lower()} 0 {CONSTRAINT_LOAD:g}p"]
        slowest = max(self.ramps(point))
        steps = stepped(CONSTRAINT_STEP_PS, slowest, CONSTRAINT_STEPS_PER_RAMP, math.inf)
        (deck, names), (again, _) = [search_deck(start, frame, captures, search, step) for step in steps]

        def judge(found):
            offsets, passed, _ = verdicts(found, frame, captures, search, where)
            return offsets, passed
        return Run(where, deck, names, retry=again), judge

    def constraint_run(self, point, search):
        data_ramp, clock_ramp = self.ramps(point)
        make = setup_captures if point.kind == "setup" else hold_captures
        captures = make(point.edge, data_ramp, clock_ramp, self.fast_ramp(), search.low, search.high)
        return self.search_run(point, search, captures)

    def start_pulse(self, point, key, table):
        _, clock_ramp = self.ramps(point)
        values = table.values
        column = key[1]
        where = self.where(point)
        if not column:
            return Bisection(where, PULSE_FLOOR_NS, clock_ramp + 1.0, floor=PULSE_FLOOR_NS)
        step = abs(clock_ramp - ramp_of(self.grid.pulse_slews[column - 1], self.grid.thresholds))
        low, high = around(values[(0, column - 1)], step)
        return Bisection(where, max(low, PULSE_FLOOR_NS), max(high, PULSE_FLOOR_NS + 0.1), floor=PULSE_FLOOR_NS)

    def pulse_run(self, point, search):
        _, clock_ramp = self.ramps(point)
        captures = pulse_captures(point.kind, clock_ramp, self.fast_ramp(), search.high)
        return self.search_run(point, search, captures)

    # rounds
    def label(self, name):
        if name[0] in ("high", "low"):
            return f"min_pulse_width {self.clock} {name[0]}"
        return f"{name[0]}_rising {self.data} {name[1]} against {self.clock}"

    def handed(self):
        runs = []
        for table in self.tables:
            for run in table.runs():
                self.arcs[id(run)] = self.label(table.name)
                runs.append(run)
        for _, run in self.edge_runs:
            self.arcs[id(run)] = run.where.split(" ", 2)[-1].split(" at ")[0]
            runs.append(run)
        return runs

    # the output's edge at the least loads
    def plan_edges(self):
        """An edge run for each clock deck with columns whose output edge is short against the deck's step."""
        grid, data_ramp = self.grid, ramp_of(DATA_SLEW, self.grid.thresholds)
        for output in self.cell.outputs:
            for row, slew in enumerate(grid.slews):
                found = self.found[("clock", output.name, row)]
                step, retry = self.steps[(output.name, row)]
                columns = {}
                for column, load in enumerate(grid.loads):
                    spans = edge_spans(found, column, step)
                    if spans is None:
                        continue
                    windows = clock_sequence(self.cell, output, ramp_of(slew, grid.thresholds), data_ramp, load, quiet=column == 0)[2]
                    columns[column] = {name: (*spans[name], windows[name][0]) for name in EDGE_MOVES}
                if not columns:
                    continue
                loads = ", ".join(f"{grid.loads[column]:g}" for column in columns)
                where = f"{self.cell.name} {self.corner.name} {self.clock}->{output.name} at transition {slew:g} ns, output edge at {loads} pF"
                deck, names = built(where, edge_deck, self.cell, self.corner, output, slew, columns, grid.loads, grid.thresholds, step, step)
                again, _ = built(where, edge_deck, self.cell, self.corner, output, slew, columns, grid.loads, grid.thresholds, retry, step)
                self.edges[(output.name, row)] = columns
                self.edge_runs.append(((output.name, row), Run(where, deck, names, retry=again)))

    def start(self):
        self.started = False
        self.arcs = {id(run): run.where.split(" ", 2)[-1].split(" at ")[0] for _, run in self.fixed}
        return [run for _, run in self.fixed] + self.handed()

    def take(self, results):
        count = 0 if self.started else len(self.fixed)
        for (key, _), found in zip(self.fixed[:count], results[:count]):
            self.found[key] = found
        at = count
        for table in self.tables:
            table.take(results[at:at + len(table.pending)])
            at += len(table.pending)
        for (key, _), found in zip(self.edge_runs, results[at:]):
            self.found[("edge", *key)] = found
        self.edge_runs = []
        if not self.started:
            self.plan_edges()
        self.started = True
        return self.handed()

    def arc_of(self, run):
        return self.arcs[id(run)]

    def runs_left(self):
        """Runs of each arc still to be handed out, if no bracket misses."""
        left = {arc: 0 for arc in self.arcs.values()}
        for table in self.tables:
            left[self.label(table.name)] = table.runs_left() - len(table.searches)
        if not self.started:
            # an edge run for each clock deck, which the least load needs at every transition of the grid
            for key, run in self.fixed:
                if key[0] == "clock":
                    left[self.arcs[id(run)]] += 1
        return left

    # figures
    def column_results(self, output, row, column):
        """The results and the captures' windows of one load of a clock deck: the edge run's where the column had
        one, whose captures have no quiet cycles between them."""
        grid = self.grid
        slew, load = grid.slews[row], grid.loads[column]
        clock_ramp, data_ramp = ramp_of(slew, grid.thresholds), ramp_of(DATA_SLEW, grid.thresholds)
        edges = self.edges.get((output.name, row), {})
        if column not in edges:
            return self.found[("clock", output.name, row)], clock_sequence(self.cell, output, clock_ramp, data_ramp, load, quiet=column == 0)[2]
        found = self.found[("edge", output.name, row)]
        windows = clock_sequence(self.cell, output, clock_ramp, data_ramp, load, quiet=False)[2]
        where = f"{self.cell.name} {self.corner.name} {self.clock}->{output.name} at transition {slew:g} ns, load {load:g} pF"
        edge_checked(found, column, edges[column], {name: windows[name][0] for name in EDGE_MOVES}, self.steps[(output.name, row)][0], where)
        return found, windows

    def figures(self, figures_class, arc_class, constraint_class):
        cell, corner, grid = self.cell, self.corner, self.grid
        vdd = corner.vdd
        derate = grid.thresholds["slew_derate_from_library"]
        figures = figures_class(cell)
        rises, falls = [], []
        clock_rise, clock_fall = [], []
        data_ramp = ramp_of(DATA_SLEW, grid.thresholds)
        for output in cell.outputs:
            size = (len(grid.slews), len(grid.loads))
            tables = {}
            for row, slew in enumerate(grid.slews):
                clock_ramp = ramp_of(slew, grid.thresholds)
                for column, load in enumerate(grid.loads):
                    found, windows = self.column_results(output, row, column)
                    for name in EDGE_MOVES:
                        at, window, stored = windows[name]
                        out = "rise" if output_value(cell, output, stored) else "fall"
                        where = f"{cell.name} {corner.name} {self.clock}->{output.name} {out} at transition {slew:g} ns, load {load:g} pF"
                        measured = edge_figures(found, f"{name}_{column}", "rise", out, vdd, load, window - spice.END_NS, derate, where)
                        for kind, value in ((f"cell_{out}", measured.delay), (f"{out}_transition", measured.transition),
                                            (f"{out}_power", measured.energy)):
                            tables.setdefault(kind, [[None] * size[1] for _ in range(size[0])])[row][column] = value
                        rises.append(measured.input_capacitance)
                    if column or output is not self.output:
                        continue
                    found = self.found[("clock", output.name, row)]
                    _, _, windows, _ = clock_sequence(cell, output, clock_ramp, data_ramp, load, quiet=True)
                    energies = {"rise": [], "fall": []}
                    for name, (at, window, stored) in windows.items():
                        if name.startswith("move"):
                            continue
                        edge = "rise" if name.startswith("rise") else "fall"
                        where = f"{cell.name} {corner.name} {self.clock} {edge} with {self.data} held at transition {slew:g} ns"
                        energy, capacitance = quiet_figures(found, f"{name}_{column}", edge, vdd, window - spice.END_NS, where)
                        energies[edge].append(energy)
                        (rises if edge == "rise" else falls).append(capacitance)
                    clock_rise.append(sum(energies["rise"]) / len(energies["rise"]))
                    clock_fall.append(sum(energies["fall"]) / len(energies["fall"]))
            figures.arcs.append(arc_class(output.name, self.clock, "non_unate", tables, "rising_edge"))
        figures.capacitance[self.clock] = {"rise": spread(rises), "fall": spread(falls)}
        figures.pin_power[self.clock] = [("", clock_rise, clock_fall)]

        found = self.found[("data",)]
        groups = {1: {"rise": [None] * len(grid.slews), "fall": [None] * len(grid.slews)},
                  0: {"rise": [None] * len(grid.slews), "fall": [None] * len(grid.slews)}}
        charges = {"rise": [], "fall": []}
        for tag, (at, window, edge) in self.data_windows.items():
            index, level = tag[len(edge):].split("_")
            where = f"{cell.name} {corner.name} {self.data} {edge} with {self.clock} at {level} at transition {grid.slews[int(index)]:g} ns"
            energy, capacitance = quiet_figures(found, tag, edge, vdd, window - spice.END_NS, where)
            groups[int(level)][edge][int(index)] = energy
            charges[edge].append(capacitance)
        figures.capacitance[self.data] = {edge: spread(values) for edge, values in charges.items()}
        figures.pin_power[self.data] = [(self.clock if level else f"!{self.clock}", groups[level]["rise"], groups[level]["fall"])
                                        for level in (1, 0)]

        found = self.found[("leakage",)]
        for index, state in enumerate(self.states):
            expected = vdd * output_value(cell, cell.outputs[0], state["stored"])
            if abs(found[f"level{index}"] - expected) > SETTLED * vdd:
                raise MeasureError(f"{cell.name} {corner.name} leakage state {when_of(cell, state)}: the output is at "
                                   f"{found[f'level{index}']:.4g} V, not {expected:g} V")
            early, late = found[f"early{index}"], found[f"leak{index}"]
            if abs(early - late) > LEAKAGE_SETTLED * abs(late):
                raise MeasureError(f"{cell.name} {corner.name} leakage state {when_of(cell, state)}: the supply current is still "
                                   f"moving, {-early * 1e9:.4g} nA and then {-late * 1e9:.4g} nA over the last two windows")
            power = -found[f"leak{index}"] * vdd - sum(found[f"leak{index}_{pin.lower()}"] * vdd * state[pin]
                                                          for pin in (self.clock, self.data))
            figures.leakage.append((when_of(cell, state), power * 1e12))

        found = {table.name: table for table in self.tables}
        for kind in ("setup", "hold"):
            tables = {}
            for edge in ("rise", "fall"):
                table = found[(kind, edge)]
                values, raise_by = raised(table.rows(), grid.data_slews, grid.clock_slews, table.between_values())
                name = f"{kind}_rising {edge}_constraint"
                searched = table.between_values()
                short = differences(table.rows(), grid.data_slews, grid.clock_slews, searched)
                figures.between[name] = sorted([*key, value, short[key]] for key, value in searched.items())
                figures.raised[name] = sorted([row, column, by] for (row, column), by in raise_by.items())
                tables[f"{edge}_constraint"] = values
            figures.constraints.append(constraint_class(self.data, self.clock, f"{kind}_rising", tables))
        figures.pulse_widths[self.clock] = {"rise_constraint": found[("high",)].rows()[0], "fall_constraint": found[("low",)].rows()[0]}
        return figures
