import math
from dataclasses import dataclass, field

from ..simulate.waves import rounded

# the pass criterion of every constraint and pulse width: the output has crossed its threshold by this share past the
# clock to output delay of a reference capture with the data long settled, and is within SETTLED of its rail later on
PUSHOUT = 0.10
SETTLED = 0.10

RESOLUTION_NS = 0.002
CONSTRAINT_LOAD = 0.0234
CAPTURE_NS = 1.0
CAPTURE_NS_PER_PF = 25.0
EXTENSIONS = 3
# ngspice prints the offsets it tries to about six digits, and keeps them so
TRIED_NS = 1e-4
PULSE_FLOOR_NS = 0.01

# every capture follows a reset capture of the other value on fast clock edges, once with the clock high for RESET_NS
# and once with it stopped high for STOPPED_NS, and a try passes only if both pass. While the clock is stopped the
# floating nodes of the series stacks drift through leakage, and at the capture they share their charge with the
# storage nodes and slow the output near the boundary
START_NS = 0.1
RESET_NS = 0.8
STOPPED_NS = 1000.0
STOPPED_SETTLED_NS = 2.5
HIGHS = (RESET_NS, STOPPED_NS)
# the stopped clock is simulated at steps up to LONG_STEP_PS, with breakpoints two deck steps apart over its edges:
# ngspice cuts its step to a tenth at a breakpoint and takes four steps or so to reach the next
LONG_STEP_PS = 10000.0
BREAKPOINT_STEPS = 2
FINE_BEFORE_NS = 0.1
SETTLE_NS = 1.0
TIMER_NS = 100.0

# a try's output is judged this long after the later of its clock and data edges
WINDOW_NS = 1.2
MARGIN_NS = 0.3
HOLD_NS = 0.5
END_NS = 0.01

CRITERION = (f"setup, hold and min_pulse_width: the least time, found to {RESOLUTION_NS * 1000:g} ps by a fixed number of "
             f"halvings in one ngspice run, at which the output has crossed its threshold {PUSHOUT * 100:g} % after the clock "
             f"to output delay of a capture with the data long settled, and is within {SETTLED * 100:g} % of its rail at the end "
             f"of the capture; setup and hold the worse of a capture after the clock was high for {RESET_NS:g} ns and one after "
             f"it was stopped high for {STOPPED_NS:g} ns")


class SearchError(ValueError):
    pass


def halvings(width):
    """Halvings that take a bracket width ns wide down to the resolution."""
    return max(1, math.ceil(math.log2(width / RESOLUTION_NS) - 1e-9))


class Bisection:
    """The least passing offset of one point, by a fixed number of halvings of its bracket in one run.

    Larger offsets pass. The run tries the middle of the bracket, keeps the half that holds the boundary, and so on;
    the answer is the least offset tried that passed, once the greatest that failed below it lies within the
    resolution. A run in which every offset passed (or failed) has not bracketed its answer, and its bracket is moved
    outward from what the tries found, at most EXTENSIONS times."""

    def __init__(self, where, low, high, floor=None):
        if not high > low:
            raise SearchError(f"{where}: an empty starting bracket {low:g} to {high:g} ns")
        self.where, self.low, self.high, self.floor = where, low, high, floor
        self.extensions = self.runs = 0
        self.value = None
        self.tried = []

    @property
    def done(self):
        return self.value is not None

    @property
    def steps(self):
        return halvings(self.high - self.low)

    def replay(self, verdicts):
        """The offsets that a run of this bracket tries, given the verdicts of the tries before each."""
        low, high, offsets = self.low, self.high, []
        for verdict in verdicts:
            middle = (low + high) / 2
            offsets.append(middle)
            low, high = (low, middle) if verdict else (middle, high)
        return offsets, low, high

    def take(self, offsets, verdicts):
        """The offsets that ngspice tried and whether each passed, in the order tried."""
        self.runs += 1
        if len(verdicts) != self.steps or len(offsets) != self.steps:
            raise SearchError(f"{self.where}: {len(verdicts)} tries for a run of {self.steps} halvings")
        expected, _, _ = self.replay(verdicts)
        for tried, wanted in zip(offsets, expected):
            if abs(tried - wanted) > TRIED_NS:
                raise SearchError(f"{self.where}: ngspice tried {tried:.6g} ns where the bisection gives {wanted:.6g} ns")
        self.tried += list(zip(offsets, verdicts))
        passing = [offset for offset, verdict in self.tried if verdict]
        least = min(passing) if passing else None
        failing = [offset for offset, verdict in self.tried if not verdict and (least is None or offset < least)]
        greatest = max(failing) if failing else None
        width = self.high - self.low
        if least is not None and greatest is not None and least - greatest <= RESOLUTION_NS + TRIED_NS:
            self.value = rounded(least)
        elif greatest is None:
            if self.floor is not None and self.low <= self.floor:
                self.value = rounded(least)
                return
            self.extend(self.low - 2 * width, least, "passes")
        elif least is None:
            self.extend(greatest, self.high + 2 * width, "fails")
        else:
            self.extend(greatest, least, "")

    def extend(self, low, high, says):
        """A new bracket from what the tries so far found: below the least offset that passed, or above the greatest
        that failed, or between the two."""
        self.extensions += 1
        if self.extensions > EXTENSIONS:
            raise SearchError(f"{self.where}: the search does not bracket its answer; every offset from "
                              f"{min(low, self.low):.4g} to {max(high, self.high):.4g} ns {says}")
        if self.floor is not None:
            low = max(low, self.floor)
        self.low, self.high = rounded(low), rounded(high)


@dataclass
class Point:
    """A PWL corner whose time (and level) may move with the offset m in ns: time + time_per * m."""
    time: float
    level: float
    time_per: float = 0.0
    level_per: float = 0.0

    def at(self, offset):
        return self.time + self.time_per * offset, self.level + self.level_per * offset


@dataclass
class Shape:
    """The moving source of a capture: its corners, and those it takes instead where the offset is at most narrow
    (a pulse narrower than its ramp is a triangle)."""
    points: list
    narrow: float = None
    narrow_points: list = field(default_factory=list)

    def at(self, offset):
        points = self.narrow_points if self.narrow is not None and offset <= self.narrow else self.points
        return [point.at(offset) for point in points]


@dataclass
class Capture:
    """One level of a search: the reference waves, the fixed wave and the moving one of the tries, and the times at
    which the output is read. Times are in ns, levels in shares of the supply. A capture after the stopped clock has
    the spans (start, end) over which the tries' steps are kept fine and those of its reference, and the shift from
    which its data source's corners and the read-out of Q count."""
    value: int
    fixed: list
    moving: Shape
    reference: list
    edge: float
    before: float
    sample: float
    reference_sample: float
    reference_fixed: list = None
    reference_edge: float = None
    fine: tuple = None
    reference_fine: tuple = None
    shift: float = None

    def __post_init__(self):
        if self.reference_fixed is None:
            self.reference_fixed = self.fixed[1]
        if self.reference_edge is None:
            self.reference_edge = self.edge


def ordered(points, where):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] != 0.0:
        raise SearchError(f"{where}: the PWL corners {', '.join(f'{time:.4g}' for time in times)} ns do not rise from 0")
    return points


def check_shapes(captures, low, high, where):
    """Every try of the bracket, and its reference, draws a PWL whose corners rise in time."""
    for capture in captures:
        ordered(capture.reference, where)
        ordered(capture.reference_fixed, where)
        ordered(capture.fixed[1], where)
        for offset in (low, (low + high) / 2, high):
            ordered(capture.moving.at(offset), where)


def setup_captures(edge, data_ramp, clock_ramp, fast, low, high):
    """The data pin makes its edge m ns before the clock's 50 % crossing and the new level is stored, after each
    history. After the short one the reference capture's data ends its ramp more than HOLD_NS before the clock's 50 %
    crossing, so its clock edge comes later than the tries'. After the stopped clock the reference has the tries' clock
    and its data settles from the start of the low phase, STOPPED_SETTLED_NS before that crossing or more."""
    return [setup_capture(edge, data_ramp, clock_ramp, fast, low, high, stopped) for stopped in HIGHS]


def setup_capture(edge, data_ramp, clock_ramp, fast, low, high, stopped):
    after = 1 if edge == "rise" else 0
    reset, opened = reset_clock(fast, stopped)
    if stopped > RESET_NS:
        at = rounded(max(opened + data_ramp / 2 + max(STOPPED_SETTLED_NS, high), opened + clock_ramp / 2))
        late, settled = at, at - opened - data_ramp / 2
    else:
        settled = max(high, 0.0) + HOLD_NS + data_ramp
        at = rounded(max(opened + data_ramp / 2 + max(high, 0.0), opened + clock_ramp / 2))
        late = rounded(max(opened + data_ramp / 2 + settled, opened + clock_ramp / 2))
    clock = reset + [(at - clock_ramp / 2, 0), (at + clock_ramp / 2, 1)]
    reference_clock = reset + [(late - clock_ramp / 2, 0), (late + clock_ramp / 2, 1)]
    moving = Shape([Point(0.0, 1 - after), Point(at - data_ramp / 2, 1 - after, -1.0), Point(at + data_ramp / 2, after, -1.0)])
    reference = [(0.0, 1 - after), (late - settled - data_ramp / 2, 1 - after), (late - settled + data_ramp / 2, after)]
    sample = rounded(at + max(clock_ramp / 2, -low + data_ramp / 2) + capture_window())
    reference_sample = rounded(late + clock_ramp / 2 + capture_window())
    capture = Capture(after, ("clock", clean(clock)), moving, clean(reference), at, at - clock_ramp / 2, sample, reference_sample,
                      clean(reference_clock), late)
    if stopped > RESET_NS:
        capture.fine = stopped_spans(fast, stopped, min(at - clock_ramp / 2, at - max(high, 0.0) - data_ramp / 2), sample)
        capture.reference_fine = stopped_spans(fast, stopped, at - clock_ramp / 2, reference_sample)
        capture.shift = stopped_shift(stopped)
    return capture


def hold_captures(edge, data_ramp, clock_ramp, fast, low, high):
    """The data pin makes its edge m ns after the clock's 50 % crossing and the level before it is stored, after each
    history. The level to be stored is set at the start of the low phase, HOLD_NS before the clock's ramp after the
    short history and STOPPED_SETTLED_NS after the stopped clock."""
    return [hold_capture(edge, data_ramp, clock_ramp, fast, low, high, stopped) for stopped in HIGHS]


def hold_capture(edge, data_ramp, clock_ramp, fast, low, high, stopped):
    after = 1 if edge == "rise" else 0
    clock, opened = reset_clock(fast, stopped)
    moved = opened - MARGIN_NS + fast
    settled = STOPPED_SETTLED_NS if stopped > RESET_NS else HOLD_NS
    at = rounded(max(opened + fast / 2 + settled + clock_ramp / 2, opened + data_ramp / 2 - min(low, 0.0)))
    clock += [(at - clock_ramp / 2, 0), (at + clock_ramp / 2, 1)]
    reference = [(0.0, after), (moved - fast / 2, after), (moved + fast / 2, 1 - after)]
    moving = Shape([Point(time, level) for time, level in reference] +
                   [Point(at - data_ramp / 2, 1 - after, 1.0), Point(at + data_ramp / 2, after, 1.0)])
    sample = rounded(at + max(clock_ramp / 2, high + data_ramp / 2) + capture_window())
    reference_sample = rounded(at + clock_ramp / 2 + capture_window())
    capture = Capture(1 - after, ("clock", clean(clock)), moving, clean(reference), at, at - clock_ramp / 2, sample, reference_sample)
    if stopped > RESET_NS:
        capture.fine = stopped_spans(fast, stopped, min(at - clock_ramp / 2, at + min(low, 0.0) - data_ramp / 2), sample)
        capture.reference_fine = stopped_spans(fast, stopped, at - clock_ramp / 2, reference_sample)
        capture.shift = stopped_shift(stopped)
    return capture


def pulse_captures(which, clock_ramp, fast, high):
    """Captures of both values, each after a reset capture of the other, with the clock high (or low) for m ns
    after (before) the capturing edge."""
    captures = []
    for value in (1, 0):
        clock, opened = reset_clock(fast) if which == "high" else ([(0.0, 0), (START_NS, 0), (START_NS + fast, 1)], 0.0)
        if which == "high":
            moved = opened - MARGIN_NS + fast
            at = rounded(moved + fast / 2 + MARGIN_NS + HOLD_NS + clock_ramp / 2)
            full = clock_ramp + capture_window() + MARGIN_NS
            rise = [(at - clock_ramp / 2, 0), (at + clock_ramp / 2, 1)]
            moving = Shape([Point(at - clock_ramp / 2, 0), Point(at + clock_ramp / 2, 1), Point(at - clock_ramp / 2, 1, 1.0),
                            Point(at + clock_ramp / 2, 0, 1.0)], clock_ramp,
                           [Point(at - clock_ramp / 2, 0), Point(at, 0.5, 0.5, 0.5 / clock_ramp), Point(at + clock_ramp / 2, 0, 1.0)])
            reference = clock + rise + [(at + full - clock_ramp / 2, 1), (at + full + clock_ramp / 2, 0)]
            sample = at + high + clock_ramp / 2 + capture_window()
        else:
            moved = START_NS + fast + RESET_NS / 2
            full = max(high, clock_ramp) + HOLD_NS + MARGIN_NS
            at = rounded(max(START_NS + fast + RESET_NS, moved + fast / 2 + MARGIN_NS) + clock_ramp + full)
            moving = Shape([Point(at - clock_ramp / 2, 1, -1.0), Point(at + clock_ramp / 2, 0, -1.0), Point(at - clock_ramp / 2, 0),
                            Point(at + clock_ramp / 2, 1)], clock_ramp,
                           [Point(at - clock_ramp / 2, 1, -1.0), Point(at, 0.5, -0.5, -0.5 / clock_ramp), Point(at + clock_ramp / 2, 1)])
            reference = clock + [(at - full - clock_ramp / 2, 1), (at - full + clock_ramp / 2, 0), (at - clock_ramp / 2, 0),
                                 (at + clock_ramp / 2, 1)]
            sample = at + clock_ramp / 2 + capture_window()
        data = [(0.0, 1 - value), (moved - fast / 2, 1 - value), (moved + fast / 2, value)]
        moving.points = [Point(time, level) for time, level in clock] + moving.points
        moving.narrow_points = [Point(time, level) for time, level in clock] + moving.narrow_points
        captures.append(Capture(value, ("data", clean(data)), moving, clean(reference), at, at - clock_ramp / 2, rounded(sample),
                                rounded(at + clock_ramp / 2 + capture_window())))
    return captures


def reset_clock(fast, high=RESET_NS):
    """A clock edge that stores the other value and its fall high ns later, both fast, and the time after which the
    capture may start."""
    rise = START_NS + fast / 2
    fall = rise + high
    clock = [(0.0, 0), (rise - fast / 2, 0), (rise + fast / 2, 1), (fall - fast / 2, 1), (fall + fast / 2, 0)]
    return clock, fall + fast / 2 + MARGIN_NS


def stopped_spans(fast, stopped, start, end):
    """The spans of fine steps of a capture after the stopped clock: SETTLE_NS after the reset edge and after the
    clock's fall, the data's edge to the stored level among them, and from FINE_BEFORE_NS before the capture's first
    edge to end."""
    fall = START_NS + stopped
    return ((0.0, rounded(START_NS + fast + SETTLE_NS)), (rounded(fall - FINE_BEFORE_NS), rounded(fall + fast + MARGIN_NS + SETTLE_NS)),
            (rounded(start - FINE_BEFORE_NS), end))


def stopped_shift(stopped):
    """1 ns before the stopped clock falls, before every edge of the data that follows."""
    return rounded(START_NS + stopped - 1.0)


def shifted(points, shift):
    """PWL corners counted from shift, the first corner (at 0) kept."""
    return points[:1] + [(rounded(time - shift), level) for time, level in points[1:]]


def shifted_points(points, shift):
    return points[:1] + [Point(rounded(point.time - shift), point.level, point.time_per, point.level_per) for point in points[1:]]


def merged(spans):
    """Spans (start, end) in ns, overlapping ones joined, in order."""
    joined = []
    for start, end in sorted(spans):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def breakpoints(spans, step):
    """Corners of a PWL held at 0 V, step ps apart over each span (ns), each a time point that ngspice must land on;
    the first corner at 0 is the PWL's own."""
    spacing, times = step / 1000, []
    for start, end in spans:
        times += [start + k * spacing for k in range(math.ceil((end - start) / spacing - 1e-9) + 1)]
    return " ".join(f"{time:.10g}n 0" for time in times if time > 0)


def capture_ns(load):
    return CAPTURE_NS + CAPTURE_NS_PER_PF * load


def capture_window():
    return WINDOW_NS


def clean(points):
    return [(rounded(time), level) for time, level in points]


def pwl_vector(points, vdd):
    return " ".join(f"{time:.10g}n {level * vdd:.6g}" for time, level in points)


def moving_vector(points, vdd):
    """The corners of the moving source in nutmeg, its times from the vector m (s) where they move."""
    words, lets = [], []
    for index, point in enumerate(points):
        if point.time_per:
            lets.append(f"let t{index} = {point.time:.10g}e-9 + {point.time_per:g} * m")
            time = f"$&t{index}"
        else:
            time = f"{point.time:.10g}n"
        if point.level_per:
            lets.append(f"let v{index} = {point.level * vdd:.6g} + {point.level_per * vdd:.6g} * m * 1e9")
            level = f"$&v{index}"
        else:
            level = f"{point.level * vdd:.6g}"
        words += [time, level]
    return lets, " ".join(words)


@dataclass
class Frame:
    """Everything a search deck needs from the plan: names of the two driven sources and of the output, its
    threshold and supply, and the output level that each capture must reach."""
    clock_source: str
    data_source: str
    output: str
    vdd: float
    threshold: float
    targets: dict


def search_deck(lines, frame, captures, search, step):
    """The control part of a search: the reference captures, then the halvings, each of which runs every capture and
    keeps the half of the bracket whose ends differ."""
    vdd, output = frame.vdd, frame.output
    sources = {"clock": frame.clock_source, "data": frame.data_source}
    names = []
    # ngspice ignores an alter of a PWL with 1,000 values or more without a message, so the breakpoints of every
    # capture after the stopped clock are drawn in one source of the netlist
    spans = [span for capture in captures if capture.fine for span in (*capture.fine, *capture.reference_fine)]
    fine = [f"vfine fine 0 pwl(0n 0 {breakpoints(merged(spans), BREAKPOINT_STEPS * step)})", "vtimer timer 0 pwl(0n 0 1n 0)"] if spans else []
    lines = list(lines) + fine + [".control"]

    def transient(capture, stop):
        """A transient at the deck's step, or at long steps after the stopped clock. ngspice writes a vector into a
        string to six digits, a step of 10 ps a microsecond into a run, and reads a crossing's time to seven, so after
        the stopped clock the data source's corners count from the capture's shift (the source's delay td) and Q's
        read-out time is held as ns on a timer ramp that starts there, 1 V a ns."""
        if capture.shift is None:
            return ([f"alter @{sources['data']}[td] = 0"] if spans else []) + [f"tran 1p {stop:.10g}n 0 {step:g}p"]
        shift = capture.shift
        return [f"alter @{sources['data']}[td] = {shift:.10g}e-9",
                f"alter @vtimer[pwl] = [ 0n 0 {shift:.10g}n 0 {shift + TIMER_NS:.10g}n {TIMER_NS:g} ]",
                f"tran 1p {stop:.10g}n 0 {LONG_STEP_PS:g}p"]

    def data(points, capture):
        return points if capture.shift is None else shifted(points, capture.shift)

    for index, capture in enumerate(captures):
        fixed_kind, fixed = capture.fixed
        moving_kind = "data" if fixed_kind == "clock" else "clock"
        target = frame.targets[capture.value]
        way = "rise" if target else "fall"
        stop = capture.reference_sample + END_NS
        start = capture.reference_edge - capture.edge + capture.before
        lines += [f"alter @{sources[fixed_kind]}[pwl] = [ {pwl_vector(capture.reference_fixed, vdd)} ]",
                  f"alter @{sources[moving_kind]}[pwl] = [ {pwl_vector(data(capture.reference, capture), vdd)} ]",
                  *transient(capture, stop)]
        if capture.shift is None:
            lines += [f"meas tran ref{index} when v({output})={frame.threshold:g} {way}=1 td={start:.10g}n",
                      f"let p = {capture.edge:.10g}e-9 + {1 + PUSHOUT:g} * (ref{index} - {capture.reference_edge:.10g}e-9)"]
        else:
            lines += [f"meas tran ref{index} find v(timer) when v({output})={frame.threshold:g} {way}=1 td={start:.10g}n",
                      f"let p = {capture.edge - capture.shift:.10g} + {1 + PUSHOUT:g} * (ref{index} - {capture.reference_edge - capture.shift:.10g})"]
        lines += [f"meas tran held{index} find v({output}) at={capture.reference_sample:.10g}n",
                  f'echo "KU ref{index} $&ref{index}"', f'echo "KU held{index} $&held{index}"', f'set late{index} = "$&p"']
        names += [f"ref{index}", f"held{index}"]
    lines += [f"set low = {search.low:.9g}e-9", f"set high = {search.high:.9g}e-9"]
    for step_index in range(search.steps):
        lines += ["let m = ($low + $high) / 2", 'set middle = "$&m"', f'echo "KU try{step_index} $middle"']
        names.append(f"try{step_index}")
        for index, capture in enumerate(captures):
            fixed_kind, fixed = capture.fixed
            moving_kind = "data" if fixed_kind == "clock" else "clock"
            target = frame.targets[capture.value]
            stop = capture.sample + END_NS
            tag = f"{step_index}_{index}"
            lines.append("let m = $middle")
            if capture.moving.narrow is None:
                points = capture.moving.points if capture.shift is None else shifted_points(capture.moving.points, capture.shift)
                lets, vector = moving_vector(points, vdd)
                lines += lets + [f"alter @{sources[moving_kind]}[pwl] = [ {vector} ]"]
            else:
                wide_lets, wide = moving_vector(capture.moving.points, vdd)
                narrow_lets, narrow = moving_vector(capture.moving.narrow_points, vdd)
                lines += [f"if m <= {capture.moving.narrow:.6g}e-9", *narrow_lets,
                          f"alter @{sources[moving_kind]}[pwl] = [ {narrow} ]", "else", *wide_lets,
                          f"alter @{sources[moving_kind]}[pwl] = [ {wide} ]", "end"]
            late = f"at=$late{index}" if capture.shift is None else f"when v(timer)=$late{index}"
            lines += [f"alter @{sources[fixed_kind]}[pwl] = [ {pwl_vector(fixed, vdd)} ]", *transient(capture, stop),
                      f"meas tran before{tag} find v({output}) at={capture.before:.10g}n",
                      f"meas tran late{tag} find v({output}) {late}",
                      f"meas tran end{tag} find v({output}) at={capture.sample:.10g}n"]
            lines += [f'echo "KU {name}{tag} $&{name}{tag}"' for name in ("before", "late", "end")]
            names += [f"{name}{tag}" for name in ("before", "late", "end")]
            # vectors live in the plot of their transient, so each verdict is kept in a variable
            if target:
                condition = f"late{tag} > {frame.threshold:g} & end{tag} > {vdd * (1 - SETTLED):g}"
            else:
                condition = f"late{tag} < {frame.threshold:g} & end{tag} < {vdd * SETTLED:g}"
            lines += [f"set pass{index} = 0", f"if {condition}", f"set pass{index} = 1", "end"]
        total = " + ".join(f"$pass{index}" for index in range(len(captures)))
        lines += [f"if {total} > {len(captures) - 0.5:g}", 'set high = "$middle"', "else", 'set low = "$middle"', "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(names)


def verdicts(found, frame, captures, search, where):
    """The offsets tried and whether each passed, judged here again from the output levels that ngspice read."""
    vdd = frame.vdd
    references = []
    for index, capture in enumerate(captures):
        target = frame.targets[capture.value]
        if capture.shift is None:
            delay = found[f"ref{index}"] * 1e9 - capture.reference_edge
        else:
            delay = found[f"ref{index}"] + capture.shift - capture.reference_edge
        if abs(found[f"held{index}"] - vdd * target) > SETTLED * vdd or delay <= 0:
            raise SearchError(f"{where}: the reference capture, with the data long settled, does not store {capture.value}")
        references.append(delay)
    offsets, passed = [], []
    for step_index in range(search.steps):
        offsets.append(found[f"try{step_index}"] * 1e9)
        verdict = True
        for index, capture in enumerate(captures):
            target = frame.targets[capture.value]
            tag = f"{step_index}_{index}"
            if abs(found[f"before{tag}"] - vdd * (1 - target)) > SETTLED * vdd:
                raise SearchError(f"{where}: the output is at {found[f'before{tag}']:.3g} V before the capture at "
                                  f"{offsets[-1]:.4g} ns, not at the other value's rail")
            late, end = found[f"late{tag}"], found[f"end{tag}"]
            if target:
                verdict &= late > frame.threshold and end > vdd * (1 - SETTLED)
            else:
                verdict &= late < frame.threshold and end < vdd * SETTLED
        passed.append(bool(verdict))
    return offsets, passed, references
