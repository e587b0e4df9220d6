from dataclasses import dataclass
from pathlib import Path

from .. import function
from ..simulate.spice import header
from ..simulate.pool import Run, SimulationError
from . import spice
from ..simulate.waves import Waveform, WaveformError, level_at, read_waves, rounded
from .measure import MeasureError, edge_figures, spread

# the pass criterion of every constraint and pulse width: the flip-flop stores the value it should, and its clock to
# output delay is at most this share longer than in a reference capture of the same run with the data long settled
PUSHOUT = 0.10
SETTLED = 0.10

# a constraint search tries this many offsets in one transient, and stops once its bracket is this narrow
OFFSETS = 5
RESOLUTION_NS = 0.002
# half the bracket of a point whose row and column neighbours predict it
PREDICTED_NS = 0.03
EXTENSIONS = 3
MAX_RUNS = 12

PULSE_FLOOR_NS = 0.01
MARGIN_NS = 0.3
QUIET_NS = 1.0
HOLD_NS = 0.5
CAPTURE_NS = 1.0
CAPTURE_NS_PER_PF = 25.0
DATA_SLEW = 0.0966
CONSTRAINT_LOAD = 0.0234
CONSTRAINT_STEP_PS = (25.0, 20.0)
DATA_STEP_PS = (10.0, 7.0)
CLOCK_STEP_PS = (5.0, 4.0)
# floating nodes of the series stacks charge through leakage alone, so a state is held for a microsecond
LEAKAGE_HOLD_NS = 1000.0
LEAKAGE_AVERAGE_NS = 100.0
LEAKAGE_SETTLED = 0.05
LEAKAGE_STEP_PS = 1000.0

CRITERION = (f"setup, hold and min_pulse_width: the least time, found to {RESOLUTION_NS * 1000:g} ps by several offsets in each "
             f"transient, at which the flip-flop stores the value it should with its clock to output delay at most "
             f"{PUSHOUT * 100:g} % longer than with the data long settled, the output loaded with {CONSTRAINT_LOAD:g} pF")


class SearchError(ValueError):
    pass


@dataclass
class Capture:
    """One capture in a transient: the clock edge that stores, the time at which the stored value is judged, and
    whether the output is to store 1."""
    edge: float
    sample: float
    value: int


def crossings(times, values, level, start, end):
    """Times at which a sampled waveform crosses level between start and end, linearly interpolated, with the
    direction of each crossing."""
    found = []
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        if times[k - 1] > end:
            break
        low, high = values[k - 1] - level, values[k] - level
        if (low < 0) != (high < 0):
            at = times[k - 1] + (times[k] - times[k - 1]) * low / (low - high)
            if start <= at <= end:
                found.append((at, "rise" if high > low else "fall"))
    return found


def judge(waves, tests, vdd, thresholds):
    """(stored as it should, clock to output delay in ns or None) of each test, from the time, clock and output columns."""
    times, clock, output = waves
    middle_in = vdd * thresholds["input_threshold_pct_rise"] / 100
    found = []
    for test in tests:
        edge = [at for at, direction in crossings(times, clock, middle_in, (test.edge - 0.5) * 1e-9, (test.edge + 0.5) * 1e-9)
                if direction == "rise"]
        if not edge:
            raise SimulationError(f"the clock does not rise near {test.edge:g} ns")
        target = vdd * test.value
        stored = abs(level_at(times, output, test.sample * 1e-9) - target) <= SETTLED * vdd
        direction = "rise" if test.value else "fall"
        middle_out = vdd * thresholds[f"output_threshold_pct_{direction}"] / 100
        moves = [at for at, way in crossings(times, output, middle_out, edge[0], test.sample * 1e-9) if way == direction]
        found.append((stored, (moves[0] - edge[0]) * 1e9 if moves else None))
    return found


def reference_of(result):
    """The clock to output delay of a capture with the data long settled, which every capture of the point is held to."""
    stored, delay = result
    if not stored or delay is None:
        raise SearchError("the reference capture, with the data long settled, does not store the value")
    return delay


def passes(results, reference):
    return [bool(ok and delay is not None and delay <= reference * (1 + PUSHOUT)) for ok, delay in results]


class Search:
    """The least passing offset of one constraint point, by runs of several offsets each.

    Larger offsets pass. Each run tries OFFSETS offsets evenly inside the bracket; the bracket then shrinks to the
    neighbours of the least offset above which every offset passed, until it is RESOLUTION_NS wide. A bracket that does
    not hold the answer is moved outward at most EXTENSIONS times. The answer is the passing end of the last bracket."""

    def __init__(self, where, low, high, floor=None):
        if not high > low:
            raise SearchError(f"{where}: an empty starting bracket {low:g} to {high:g} ns")
        self.where, self.low, self.high = where, low, high
        self.floor = floor
        self.known = False
        self.extensions = self.runs = 0
        self.value = None

    @property
    def done(self):
        return self.value is not None

    def offsets(self):
        if self.known:
            step = (self.high - self.low) / (OFFSETS + 1)
            return [rounded(self.low + step * (k + 1)) for k in range(OFFSETS)]
        step = (self.high - self.low) / (OFFSETS - 1)
        return [rounded(self.low + step * k) for k in range(OFFSETS)]

    def take(self, offsets, passed):
        self.runs += 1
        if self.runs > MAX_RUNS:
            raise SearchError(f"{self.where}: no answer after {MAX_RUNS} runs")
        points = list(zip(offsets, passed))
        if self.known:
            points = [(self.low, False)] + points + [(self.high, True)]
        failing = [k for k, (_, ok) in enumerate(points) if not ok]
        if not failing:
            # every offset passed: the answer lies below the bracket
            if self.floor is not None and self.low <= self.floor:
                self.value = self.floor
                return
            self.extend(self.low - 2 * (self.high - self.low), self.low)
            return
        last = failing[-1]
        if last == len(points) - 1:
            self.extend(self.high, self.high + 2 * (self.high - self.low))
            return
        self.low, self.high, self.known = points[last][0], points[last + 1][0], True
        if self.high - self.low <= RESOLUTION_NS:
            self.value = self.high

    def extend(self, low, high):
        self.extensions += 1
        if self.extensions > EXTENSIONS:
            raise SearchError(f"{self.where}: the search does not bracket its answer; every offset from "
                              f"{min(low, self.low):.4g} to {max(high, self.high):.4g} ns "
                              f"{'passes' if high <= self.low else 'fails'}")
        if self.floor is not None:
            low = max(low, self.floor)
        self.low, self.high, self.known = low, high, False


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

def capture_ns(load):
    return CAPTURE_NS + CAPTURE_NS_PER_PF * load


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
    lines = [f"* {cell.name} {clock} to {output.name}, clock transition {slew:g} ns", *header(corner, cell.netlist)]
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


def constraint_sequence(kind, edge, offsets, data_ramp, clock_ramp, load, reference=True):
    """The reference capture and one capture per offset, each after a reset edge that stores the other value.

    For setup the data pin makes its edge offset ns before the clock's 50 % crossing and the new level is stored;
    for hold it makes its edge offset ns after it and the level before the edge is stored. Levels are 0 and 1, and
    each test gives the data level that it must store. With reference, a capture with the data long settled comes first."""
    times = [-offset if kind == "setup" else offset for offset in offsets]
    early, late = max(0.0, -min(times)), max(0.0, max(times))
    low = max(early + HOLD_NS + data_ramp + clock_ramp / 2, clock_ramp) + MARGIN_NS
    high = max(late + HOLD_NS + data_ramp + clock_ramp / 2, clock_ramp + capture_ns(load)) + MARGIN_NS
    if kind == "setup":
        settled = -(low - clock_ramp / 2 - data_ramp / 2 - MARGIN_NS)
    else:
        settled = high - clock_ramp / 2 - data_ramp / 2 - MARGIN_NS
    after = 1 if edge == "rise" else 0
    before = 1 - after
    kept = after if kind == "setup" else before
    clock = Waveform(0)
    data = Waveform(1 - kept)
    tests = []
    edge_at = data_ramp + HOLD_NS + clock_ramp / 2
    for shift in ([settled] if reference else []) + times:
        clock.ramp(edge_at, 1, clock_ramp)
        clock.ramp(edge_at + high, 0, clock_ramp)
        test = edge_at + high + low
        clock.ramp(test, 1, clock_ramp)
        clock.ramp(test + high, 0, clock_ramp)
        data.ramp(edge_at + high, before, data_ramp)
        data.ramp(test + shift, after, data_ramp)
        data.ramp(test + high, 1 - kept, data_ramp)
        tests.append(Capture(test, test + high - clock_ramp / 2 - MARGIN_NS / 2, kept))
        edge_at = test + high + low
    return clock, data, tests, edge_at


def judged_tests(cell, output, tests):
    """Tests with the output's value in place of the data level."""
    stored = stored_by(cell)
    return [Capture(test.edge, test.sample, output_value(cell, output, stored[test.value])) for test in tests]


def capture_deck(cell, corner, output, title, waves, end, step):
    vdd = corner.vdd
    clock, data = clock_pin(cell), data_pins(cell)[0]
    lines = [f"* {cell.name} {title}", *header(corner, cell.netlist),
             *sources(cell, corner, scaled({clock: waves[0], data: waves[1]}, vdd)), spice.instance(cell),
             f"cload {output.name.lower()} 0 {CONSTRAINT_LOAD:g}p", ".control", "set wr_singlescale",
             f"tran 1p {end:g}n 0 {step:g}p", f"wrdata waves.txt v({clock.lower()}) v({output.name.lower()})",
             'echo "KU done 1"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def constraint_deck(cell, corner, output, kind, edge, offsets, data_slew, clock_slew, thresholds, step, reference=True):
    data_ramp, clock_ramp = ramp_of(data_slew, thresholds), ramp_of(clock_slew, thresholds)
    clock, data, tests, end = constraint_sequence(kind, edge, offsets, data_ramp, clock_ramp, CONSTRAINT_LOAD, reference)
    title = f"{kind} of {data_pins(cell)[0]} {edge} against {clock_pin(cell)}"
    return capture_deck(cell, corner, output, title, (clock, data), end, step), judged_tests(cell, output, tests)


def pulse_sequence(which, widths, clock_ramp, data_ramp, load, reference=True):
    """Captures of both data levels, each after a reset edge, with the clock high (or low) for width ns after (before)
    the capturing edge; with reference, a capture with full phases comes first for each level."""
    settle = clock_ramp + capture_ns(load)
    high = settle + HOLD_NS
    low = clock_ramp / 2 + QUIET_NS + data_ramp + HOLD_NS + clock_ramp / 2
    clock = Waveform(0)
    data = Waveform(0)
    tests = []
    edge_at = data_ramp + HOLD_NS + clock_ramp / 2
    for value in (1, 0):
        for width in ([None] if reference else []) + widths:
            data.ramp(edge_at - low + clock_ramp / 2 + QUIET_NS + data_ramp / 2, 1 - value, data_ramp)
            clock.ramp(edge_at, 1, clock_ramp)
            if which == "high":
                clock.ramp(edge_at + high, 0, clock_ramp)
                data.ramp(edge_at + high + clock_ramp / 2 + QUIET_NS + data_ramp / 2, value, data_ramp)
                test = edge_at + high + low
                span = high if width is None else width
                clock.pulse(test, span, 1, clock_ramp)
                span = max(span, high) + clock_ramp / 2
                sample = test + span + low - clock_ramp / 2 - MARGIN_NS / 2
            else:
                data.ramp(edge_at + settle, value, data_ramp)
                fall = edge_at + settle + data_ramp / 2 + HOLD_NS + clock_ramp / 2
                test = fall + (low if width is None else width)
                clock.pulse(fall, test - fall, 0, clock_ramp)
                clock.ramp(test + high, 0, clock_ramp)
                span = high
                sample = test + high - clock_ramp / 2 - MARGIN_NS / 2
            tests.append(Capture(test, sample, value))
            edge_at = test + span + low
    return clock, data, tests, edge_at


def pulse_deck(cell, corner, output, which, widths, slew, thresholds, step, reference=True):
    clock_ramp, data_ramp = ramp_of(slew, thresholds), ramp_of(DATA_SLEW, thresholds)
    clock, data, tests, end = pulse_sequence(which, widths, clock_ramp, data_ramp, CONSTRAINT_LOAD, reference)
    title = f"least {which} pulse of {clock_pin(cell)}"
    return capture_deck(cell, corner, output, title, (clock, data), end, step), judged_tests(cell, output, tests)


def judged(results, references, count):
    """Whether each offset passed: a run of one level or of two (a pulse width passes when both levels pass). Where
    references is None the run opens each level with its reference capture, whose delays are returned."""
    levels = len(results) // (count + (references is None))
    if levels * (count + (references is None)) != len(results):
        raise SearchError(f"{len(results)} captures for {count} offsets")
    found, passed = [], [True] * count
    for level in range(levels):
        part = results[level * (len(results) // levels):(level + 1) * (len(results) // levels)]
        if references is None:
            found.append(reference_of(part[0]))
            part = part[1:]
        reference = found[level] if references is None else references[level]
        passed = [a and b for a, b in zip(passed, passes(part, reference))]
    return passed, (found if references is None else references)


def collector(corner, grid, tests):
    def collect(folder):
        waves = read_waves(Path(folder) / "waves.txt", 2)
        return {"tests": judge(waves, tests, corner.vdd, grid.thresholds)}
    return collect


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
    lines = [f"* {cell.name} {data} with {clock} held", *header(corner, cell.netlist)]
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
    lines = [f"* {cell.name} leakage", *header(corner, cell.netlist),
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



# the runs of one flip-flop at one corner

def built(where, make, *arguments):
    try:
        return make(*arguments)
    except (SearchError, WaveformError) as error:
        raise SearchError(f"{where}: {error}") from None


class Table:
    """The searches of one table of constraints. A point starts once its neighbours before it in its row and column
    are done, from the bracket that they predict, so the points of a table are found along its diagonals."""

    def __init__(self, name, points, start, deck):
        self.name, self.points, self.start, self.deck = name, points, start, deck
        self.values, self.searches, self.references, self.pending = {}, {}, {}, []

    @property
    def done(self):
        return len(self.values) == sum(len(row) for row in self.points)

    def ready(self):
        for row, points in enumerate(self.points):
            for column, point in enumerate(points):
                key = (row, column)
                if key in self.values or key in self.searches:
                    continue
                if (row and (row - 1, column) not in self.values) or (column and (row, column - 1) not in self.values):
                    continue
                yield key, point

    def runs(self):
        for key, point in list(self.ready()):
            self.searches[key] = self.start(point, key, self.values)
        self.pending = []
        found = []
        for key in sorted(self.searches):
            search = self.searches[key]
            offsets = search.offsets()
            try:
                run = self.deck(self.points[key[0]][key[1]], offsets, search.where, key not in self.references)
            except (SearchError, WaveformError) as error:
                raise SearchError(f"{search.where}: {error}") from None
            self.pending.append((key, offsets))
            found.append(run)
        return found

    def take(self, results):
        for (key, offsets), found in zip(self.pending, results):
            search = self.searches[key]
            try:
                passed, self.references[key] = judged(found["tests"], self.references.get(key), len(offsets))
            except SearchError as error:
                raise SearchError(f"{search.where}: {error}") from None
            search.take(offsets, passed)
            if search.done:
                self.values[key] = search.value
                del self.searches[key]

    def rows(self):
        return [[self.values[(row, column)] for column in range(len(points))] for row, points in enumerate(self.points)]


class SequentialPlan:
    """The runs of one flip-flop at one corner: fixed runs first, then rounds of constraint searches."""

    def __init__(self, cell, corner, grid):
        self.cell, self.corner, self.grid = cell, corner, grid
        self.clock, self.data = clock_pin(cell), data_pins(cell)[0]
        self.output = cell.outputs[0]
        self.stored = stored_by(cell)
        thresholds = grid.thresholds
        self.fixed, self.found = [], {}
        for output in cell.outputs:
            for row, slew in enumerate(grid.slews):
                step, retry = CLOCK_STEP_PS
                where = f"{cell.name} {corner.name} {self.clock}->{output.name} at transition {slew:g} ns"
                deck, names = built(where, clock_deck, cell, corner, output, slew, grid.loads, thresholds, step)
                again, _ = built(where, clock_deck, cell, corner, output, slew, grid.loads, thresholds, retry)
                self.fixed.append((("clock", output.name, row), Run(where, deck, names, retry=again)))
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
                self.tables.append(Table((kind, edge), points, self.start_constraint, self.constraint_run))
        for which in ("high", "low"):
            points = [[Point(which, "", 0, column, 0.0, slew) for column, slew in enumerate(grid.pulse_slews)]]
            self.tables.append(Table((which,), points, self.start_pulse, self.pulse_run))
        self.started = False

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

    def start_constraint(self, point, key, values):
        self.grid.check_constraint(point.data_slew, point.clock_slew)
        data_ramp, clock_ramp = self.ramps(point)
        row, column = key
        thresholds = self.grid.thresholds
        if not row and not column:
            return Search(self.where(point), *bracket_start(point.kind, data_ramp, clock_ramp))
        if row and column:
            predicted = values[(row, column - 1)] + values[(row - 1, column)] - values[(row - 1, column - 1)]
            return Search(self.where(point), predicted - PREDICTED_NS, predicted + PREDICTED_NS)
        if row:
            step = abs(data_ramp - ramp_of(self.grid.data_slews[row - 1], thresholds))
            return Search(self.where(point), *around(values[(row - 1, column)], step))
        step = abs(clock_ramp - ramp_of(self.grid.clock_slews[column - 1], thresholds))
        return Search(self.where(point), *around(values[(row, column - 1)], step))

    def constraint_run(self, point, offsets, where, reference):
        decks = [constraint_deck(self.cell, self.corner, self.output, point.kind, point.edge, offsets, point.data_slew, point.clock_slew,
                                 self.grid.thresholds, step, reference) for step in CONSTRAINT_STEP_PS]
        (deck, tests), (again, _) = decks
        return Run(where, deck, ("done",), retry=again, collect=collector(self.corner, self.grid, tests))

    def start_pulse(self, point, key, values):
        _, clock_ramp = self.ramps(point)
        column = key[1]
        if not column:
            return Search(self.where(point), PULSE_FLOOR_NS, clock_ramp + 1.0, floor=PULSE_FLOOR_NS)
        step = abs(clock_ramp - ramp_of(self.grid.pulse_slews[column - 1], self.grid.thresholds))
        low, high = around(values[(0, column - 1)], step)
        return Search(self.where(point), max(low, PULSE_FLOOR_NS), max(high, PULSE_FLOOR_NS + 0.1), floor=PULSE_FLOOR_NS)

    def pulse_run(self, point, offsets, where, reference):
        decks = [pulse_deck(self.cell, self.corner, self.output, point.kind, offsets, point.clock_slew, self.grid.thresholds, step,
                            reference) for step in CONSTRAINT_STEP_PS]
        (deck, tests), (again, _) = decks
        return Run(where, deck, ("done",), retry=again, collect=collector(self.corner, self.grid, tests))

    # rounds
    def start(self):
        self.started = False
        return [run for _, run in self.fixed] + [run for table in self.tables for run in table.runs()]

    def take(self, results):
        count = 0 if self.started else len(self.fixed)
        for (key, _), found in zip(self.fixed[:count], results[:count]):
            self.found[key] = found
        self.started = True
        at = count
        for table in self.tables:
            table.take(results[at:at + len(table.pending)])
            at += len(table.pending)
        return [run for table in self.tables for run in table.runs()]

    # figures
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
                found = self.found[("clock", output.name, row)]
                clock_ramp = ramp_of(slew, grid.thresholds)
                for column, load in enumerate(grid.loads):
                    _, _, windows, _ = clock_sequence(cell, output, clock_ramp, data_ramp, load, quiet=column == 0)
                    for name in ("move1", "move3"):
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

        found = {table.name: table.rows() for table in self.tables}
        for kind in ("setup", "hold"):
            tables = {f"{edge}_constraint": found[(kind, edge)] for edge in ("rise", "fall")}
            figures.constraints.append(constraint_class(self.data, self.clock, f"{kind}_rising", tables))
        figures.pulse_widths[self.clock] = {"rise_constraint": found[("high",)][0], "fall_constraint": found[("low",)][0]}
        return figures
