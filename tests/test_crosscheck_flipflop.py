import math
import re

import pytest

from kudice.characterise import liberty
from kudice.simulate.corners import load_corners
from test_crosscheck import LIBRARY, ROOT, VDD, integral, sample, simulate, typical_library

CELL = "ku_dicedff_x1"
LOAD = 0.0234
PUSHOUT = 1.1
# ngspice can stop with "Timestep too small" at a PWL corner for some maximum steps (2 ps on the clock energy deck
# below, where 1, 3 and 5 ps run), so a deck that stops is run again at the next step
MAX_STEPS_PS = (5, 4, 3)


def find(group, kind, name=None, path=LIBRARY, **attributes):
    """The one child group of a kind, name and attributes, or a failure naming the Liberty file and line."""
    found = [child for child in group.all(kind) if (name is None or child.name == name)
             and all(child.attributes.get(key) == value for key, value in attributes.items())]
    wanted = " ".join([kind, *([name] if name else []), *(f"{key} {value}" for key, value in attributes.items())])
    assert len(found) == 1, f"{path}:{group.line}: {group.kind} {group.name} has {len(found)} groups {wanted}, not one"
    return found[0]


def lookup(group, kind, library, *point, path=LIBRARY):
    return liberty.table(find(group, kind, path=path), library, f"{path}: ").at(*point)


def rounded(figures, digits=4):
    return {key: round(value, digits) for key, value in figures.items()}


def ramp_ns(library, slew):
    """Full swing time of a straight ramp whose 20 to 80 % time is the Liberty transition."""
    lower, upper = library.number("slew_lower_threshold_pct_rise"), library.number("slew_upper_threshold_pct_rise")
    return slew * library.number("slew_derate_from_library") * 100 / (upper - lower)


def pwl(first, edges, ramp, vdd=VDD):
    """A rail-to-rail PWL source from level first, one edge centred on each time of edges (ns)."""
    points, level = [(0.0, first)], first
    for at in edges:
        points += [(at - ramp / 2, level), (at + ramp / 2, vdd - level)]
        level = vdd - level
    return " ".join(f"{time * 1000:.3f}p {value:g}" for time, value in points)


def stopped(log):
    return "timestep too small" in log.lower() or "simulation(s) aborted" in log.lower()


def transient(folder, name, body, stop, probes, steps=MAX_STEPS_PS, corner=None):
    """Waveforms (times in ns) of one transient to stop ns, at the first maximum step at which ngspice runs to the end;
    at the tt corner, or at corner (a Corner of the specification)."""
    at = {} if corner is None else {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    for step in steps:
        run = folder / f"{name}_{step}ps"
        run.mkdir()
        control = [".control", f"tran 1p {stop:g}n 0 {step}p", f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc"]
        if stopped(simulate(run, CELL, [*body, *control], may_stop=True, **at)):
            continue
        rows = [[float(word) for word in line.split()] for line in (run / "wave.txt").read_text().splitlines()]
        assert rows and rows[-1][0] * 1e9 > stop - 1e-6, f"{run / 'wave.txt'}: ends before {stop:g} ns"
        waves = {"time": [row[0] * 1e9 for row in rows]}
        waves.update((probe, [row[2 * k + 1] for row in rows]) for k, probe in enumerate(probes))
        return waves
    raise AssertionError(f"{folder / name}: ngspice stopped with a timestep too small at each maximum step {steps} ps")


def crossings(times, values, level, rising, start, end):
    """Times between start and end at which values cross level in one direction, linear between samples."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if start < times[k] and times[k - 1] < end and (before < level <= after if rising else before > level >= after):
            at = times[k - 1] + (level - before) / (after - before) * (times[k] - times[k - 1])
            if start <= at <= end:
                found.append(at)
    return found


def extremes(times, values, start, end):
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    return min(inside), max(inside)


# setup and hold, each capture a period after a clock edge that stores the other value
CONSTRAINT_SLEW = (0.0186 + 0.0966) / 2
PERIOD = 2.0
SETTLED = 1.5
# a trial holds D arrivals from 0.2 ns after the capture edge to 0.2 ns after the clock falls before it
SETUP_RANGE = (-0.2, 0.8)
# D reaches the level to be stored 0.75 ns before the capture edge, and leaves it from 0.5 ns before the edge
# to 0.5 ns after it, or 1.25 ns after it in the reference, once the clock has fallen
STORED_BEFORE = 0.75
HOLD_RANGE = (-0.5, 0.5)
HOLD_LATE = 1.25


def captures(delay, reference):
    return delay is not None and delay <= PUSHOUT * reference


def least_passing(verdicts, where, passes, offset):
    """The least offset of a sweep above its latest failing one, from (offset, passed) pairs."""
    offsets = sorted(value for value, _ in verdicts)
    failing = [value for value, passed in verdicts if not passed]
    assert failing, f"{where}the flip-flop {passes} at every {offset} from {offsets[0]:g} to {offsets[-1]:g} ns"
    passing = [value for value, passed in verdicts if passed and value > max(failing)]
    assert passing, f"{where}the flip-flop fails at the latest {offset}, {offsets[-1]:g} ns"
    return min(passing)


def least_setup(verdicts, where=""):
    return least_passing(verdicts, where, "captures", "arrival")


def least_hold(verdicts, where=""):
    return least_passing(verdicts, where, "keeps the old level", "D edge after CLK")


def capture_delays(where, waves, captures_at, old, vdd=VDD, high=PERIOD / 2):
    """CLK to Q of each capture edge, or None where Q stays at old or is off its new rail at the end of the high phase."""
    times, q = waves["time"], waves["v(q)"]
    delays = []
    for capture in captures_at:
        edge = crossings(times, waves["v(clk)"], vdd / 2, True, capture - 0.1, capture + 0.1)
        assert len(edge) == 1, f"{where}: CLK crosses {vdd / 2:g} V {len(edge)} times near {capture:g} ns"
        before = sample(times, q, capture - 0.05)
        assert abs(before - old) < 0.1 * vdd, f"{where}: Q is at {before:.3g} V before the capture at {capture:g} ns"
        high_end = capture + high - 0.05
        turned = crossings(times, q, vdd / 2, old == 0.0, edge[0], high_end)
        settled = abs(sample(times, q, high_end) - (vdd - old)) < 0.1 * vdd
        delays.append(turned[0] - edge[0] if turned and settled else None)
    return delays


def clock_edges(count):
    """Store and capture edges of count captures, and the capture times."""
    clock, captures_at = [], []
    for k in range(count):
        store = 0.5 + 2 * k * PERIOD
        capture = store + PERIOD
        clock += [store, store + PERIOD / 2, capture, capture + PERIOD / 2]
        captures_at.append(capture)
    return clock, captures_at


def setup_edges(captures_at, arrivals):
    """D's edges, to the new level and back, about each capture; the first capture is the reference."""
    # D goes back 0.5 ns into the high phase, when the master has long closed
    return [time for capture, arrival in zip(captures_at, [SETTLED, *arrivals]) for time in (capture - arrival, capture + 0.5)]


def hold_edges(captures_at, offsets):
    """D's edges, to the level to be stored and away from it, about each capture; the first capture is the reference."""
    return [time for capture, offset in zip(captures_at, [HOLD_LATE, *offsets])
            for time in (capture - STORED_BEFORE, capture + offset)]


def sweep(folder, name, library, old, clock, data, captures_at):
    """CLK to Q of each capture, D starting at the level Q holds before each capture."""
    ramp = ramp_ns(library, CONSTRAINT_SLEW)
    body = [f"vclk clk 0 pwl({pwl(0.0, clock, ramp)})", f"vd d 0 pwl({pwl(old, data, ramp)})",
            f"xdut d clk q vdd vss {CELL}", f"cload q 0 {LOAD:g}p"]
    waves = transient(folder, name, body, captures_at[-1] + PERIOD, ["v(clk)", "v(q)"])
    return capture_delays(folder / name, waves, captures_at, old)


def setup_sweep(folder, name, library, rising, arrivals):
    """CLK to Q of one capture per arrival (ns of D before CLK), each after a clock edge that stores the old value.

    The first capture has D settled long before and is the reference. A capture that leaves Q at the old value or
    off its new rail at the end of the high phase gives None."""
    old = 0.0 if rising else VDD
    clock, captures_at = clock_edges(len(arrivals) + 1)
    delays = sweep(folder, name, library, old, clock, setup_edges(captures_at, arrivals), captures_at)
    assert delays[0] is not None, f"{folder / name}: Q does not take D settled {SETTLED:g} ns before the clock"
    return delays[0], delays[1:]


def hold_sweep(folder, name, library, rising, offsets):
    """CLK to Q of one capture per offset (ns of D's edge after CLK), each after a clock edge that stores the level
    D takes at its edge; D rising stores the low level.

    The first capture has D's edge after the clock has fallen and is the reference. A capture that leaves Q at the
    old value or off its new rail at the end of the high phase gives None."""
    other = VDD if rising else 0.0
    clock, captures_at = clock_edges(len(offsets) + 1)
    delays = sweep(folder, name, library, other, clock, hold_edges(captures_at, offsets), captures_at)
    assert delays[0] is not None, f"{folder / name}: Q does not take D held until {HOLD_LATE:g} ns after the clock"
    return delays[0], delays[1:]


SWEEPS = {"setup": (setup_sweep, SETUP_RANGE, least_setup, "arrival"),
          "hold": (hold_sweep, HOLD_RANGE, least_hold, "D edge after CLK")}


def verdicts_of(folder, name, library, kind, rising, offsets):
    run, _, _, offset = SWEEPS[kind]
    reference, delays = run(folder, name, library, rising, offsets)
    report = ", ".join(f"{value * 1000:.0f}:{'-' if delay is None else f'{delay / reference:.3f}'}"
                       for value, delay in zip(offsets, delays))
    print(f"{CELL} {name}: reference CLK to Q {reference * 1000:.2f} ps, {offset} ps:CLK to Q ratio {report}")
    return [(value, captures(delay, reference)) for value, delay in zip(offsets, delays)]


def coarse(expected, span):
    """17 offsets 5 ps apart about the expected value, moved inside span (ns) where they would leave it."""
    low = min(max(round(expected / 0.005) * 0.005 - 0.04, span[0]), span[1] - 0.08)
    return [round(low + k * 0.005, 6) for k in range(17)]


def swept(folder, library, kind, rising, expected, where=""):
    """Least setup or hold of one D edge, from a 5 ps sweep over 80 ps around the expected value and then 1 ps inside
    the step where the flip-flop starts to pass."""
    _, span, least, _ = SWEEPS[kind]
    name = f"{kind}_{'rise' if rising else 'fall'}"
    verdicts = verdicts_of(folder, f"{name}_coarse", library, kind, rising, coarse(expected, span))
    failing = [value for value, passed in verdicts if not passed]
    if failing and max(failing) < verdicts[-1][0]:
        fine = [round(max(failing) + k * 0.001, 6) for k in range(1, 5)]
        verdicts += verdicts_of(folder, f"{name}_fine", library, kind, rising, fine)
    return least(verdicts, f"{where}{CELL} {kind} D {'rise' if rising else 'fall'}, Liberty {expected:g} ns: ")


TOLERANCE = 0.005


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_matches_swept_edge(tmp_path, kind):
    library = typical_library()
    timing = find(find(find(library, "cell", CELL), "pin", "D"), "timing", related_pin="CLK", timing_type=f"{kind}_rising")
    point = (CONSTRAINT_SLEW, CONSTRAINT_SLEW)
    figures = {edge: lookup(timing, f"{edge}_constraint", library, *point) for edge in ("rise", "fall")}
    where = f"{LIBRARY}:{timing.line}: "
    simulated = {edge: swept(tmp_path, library, kind, edge == "rise", figures[edge], where) for edge in ("rise", "fall")}
    message = (f"{where}{CELL} {kind} at D and CLK transition {CONSTRAINT_SLEW:g} ns: Liberty {rounded(figures)} ns, "
               f"swept {rounded(simulated)} ns")
    print(message)
    # the two D edges differ by more than the two tolerances together (setup 0.122 against 0.157 ns, hold -0.110
    # against -0.076 ns at tt, pytest -s on this file, 2026-12-21), so a Liberty file with the edges swapped fails
    assert abs(simulated["rise"] - simulated["fall"]) > 2 * TOLERANCE, message
    for edge in simulated:
        assert abs(figures[edge] - simulated[edge]) <= TOLERANCE, message


# clock energy
ENERGY_SLEW = 0.0966
CYCLE = 4.0
HIGH = 2.0


def test_clock_energy_matches_integrated_supply(tmp_path):
    library = typical_library()
    clock_pin = find(find(library, "cell", CELL), "pin", "CLK")
    groups = clock_pin.all("internal_power")
    assert groups, f"{LIBRARY}:{clock_pin.line}: pin CLK has no internal_power"
    figures = {group.attributes.get("when", ""): sum(lookup(group, f"{edge}_power", library, ENERGY_SLEW, 0.0)
                                                      for edge in ("rise", "fall")) for group in groups}
    assert len(figures) == len(groups) and set(figures) in ({""}, {"D", "!D"}), \
        f"{LIBRARY}:{clock_pin.line}: pin CLK has internal_power groups when {sorted(figures)}"

    # each measured cycle follows one that stored D, so Q does not move in it
    ramp = ramp_ns(library, ENERGY_SLEW)
    held = {"!D": (4.5, 0.0), "D": (14.5, VDD)}
    clock = [at for first in (0.5, 4.5, 10.5, 14.5) for at in (first, first + HIGH)]
    stop = held["D"][0] - 0.2 + CYCLE + 0.1
    body = [f"vclk clk 0 pwl({pwl(0.0, clock, ramp)})", f"vd d 0 pwl({pwl(0.0, [9.0], ramp)})",
            f"xdut d clk q vdd vss {CELL}", f"cload q 0 {LOAD:g}p"]
    waves = transient(tmp_path, "energy", body, stop, ["i(vdd)", "v(q)"])
    times, current = [time * 1e-9 for time in waves["time"]], waves["i(vdd)"]
    simulated = {}
    for state, (rise_at, level) in held.items():
        start, end = rise_at - 0.2, rise_at - 0.2 + CYCLE
        low, high = extremes(waves["time"], waves["v(q)"], start, end)
        assert max(abs(low - level), abs(high - level)) < 0.1 * VDD, f"Q moves from {level:g} V with {state} held"
        supplied = -integral(times, current, start * 1e-9, end * 1e-9) * VDD

        # leakage differs between CLK high and low, so each phase takes the leakage of its own quiet end
        fall_at = rise_at + HIGH
        leaking = sum(-integral(times, current, (quiet - 0.5) * 1e-9, quiet * 1e-9) / 0.5 * length * VDD
                      for quiet, length in ((fall_at - 0.1, HIGH), (end, CYCLE - HIGH)))
        simulated[state] = (supplied - leaking) * 1e12
    if set(figures) == {""}:
        simulated = {"": sum(simulated.values()) / 2, **simulated}
    message = (f"{CELL} CLK rise_power plus fall_power at {ENERGY_SLEW:g} ns: Liberty {rounded(figures, 6)} pJ, "
               f"integrated supply over one cycle {rounded(simulated, 6)} pJ")
    print(message)
    for state in figures:
        assert math.isclose(figures[state], simulated[state], rel_tol=0.1), message


# clock to Q
# one point of the delay index, and one between its points, where the Liberty value is bilinear
@pytest.mark.parametrize("slew, load, share, floor", [(0.0966, 0.0234, 0.03, 0.002), (0.25, 0.05, 0.02, 0.0)],
                         ids=["index", "between"])
def test_clock_to_q_matches_separate_deck(tmp_path, slew, load, share, floor):
    library = typical_library()
    timing = find(find(find(library, "cell", CELL), "pin", "Q"), "timing", related_pin="CLK", timing_type="rising_edge")
    figures = {edge: lookup(timing, f"cell_{edge}", library, slew, load) for edge in ("rise", "fall")}

    # D changes 0.5 ns into each low phase, 1.5 ns before the edge that captures it
    ramp = ramp_ns(library, slew)
    edges = {"rise": 5.0, "fall": 9.0}
    body = [f"vclk clk 0 pwl({pwl(0.0, [1.0, 3.0, 5.0, 7.0, 9.0, 11.0], ramp)})",
            f"vd d 0 pwl({pwl(0.0, [3.5, 7.5], ramp)})", f"xdut d clk q vdd vss {CELL}", f"cload q 0 {load:g}p"]
    waves = transient(tmp_path, "clock_to_q", body, 12.0, ["v(clk)", "v(q)"])
    times = waves["time"]
    simulated = {}
    for edge, at in edges.items():
        clock = crossings(times, waves["v(clk)"], VDD / 2, True, at - 0.2, at + 0.2)
        before = sample(times, waves["v(q)"], at - 0.2)
        assert abs(before - (0.0 if edge == "rise" else VDD)) < 0.1 * VDD, f"Q is at {before:.3g} V before the {edge}"
        turned = crossings(times, waves["v(q)"], VDD / 2, edge == "rise", at, at + 1.5)
        assert len(clock) == 1 and len(turned) == 1, f"{tmp_path}: no single CLK and Q crossing for Q {edge} at {at:g} ns"
        simulated[edge] = turned[0] - clock[0]
    message = (f"{LIBRARY}:{timing.line}: {CELL} CLK to Q at {slew:g} ns, {load:g} pF: Liberty {rounded(figures)} ns, "
               f"separate deck {rounded(simulated)} ns")
    print(message)
    for edge in simulated:
        assert abs(figures[edge] - simulated[edge]) <= max(floor, share * simulated[edge]), message


# Q's transition in the least load's column, where Q's edge is shortest (about 18 ps at tt), against a deck at a
# 2 ps step; the characteriser's own CLK to Q deck at a 1 ps step gave 18.15 and 17.72 ps at tt and the fastest
# clock (2026-12-21), this deck 18.2 and 17.7 ps
PENDING = ROOT / "signoff" / "pending"
# the specification's tolerance of a re-simulated table point: 5 % or 2 ps, the looser of the two
SPEC_SHARE = 0.05
SPEC_FLOOR = 0.002
EDGE_STEPS_PS = (2, 2.5, 1.5)
# a phase of the clock is its ramp and this much, past the CLK to Q delay and Q's edge at ss (1.35 ns at the
# slowest clock)
PHASE_NS = 2.0


def within(figure, simulated):
    return abs(figure - simulated) <= max(SPEC_FLOOR, SPEC_SHARE * abs(simulated))


def listed(path=PENDING):
    """The keys of signoff/pending: the first word of each line that is not blank or a comment."""
    assert path.is_file(), f"{path} is missing"
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0]
        assert ":" in key and len(line.split()) > 1, f"{path}:{number}: not a key and its reason: {line!r}"
        keys.add(key)
    return keys


def corner_library(corner):
    path = ROOT / "build" / "lib" / f"{corner.library}.lib"
    assert path.is_file(), f"{path} is missing (make lib)"
    return path, liberty.read(path)


def transition_key(corner, slew):
    return f"library:transition:{CELL}/{corner.name}/{slew:g}"


def edge_transitions(where, waves, vdd, captures_at, phase):
    """Q's 20 % to 80 % time of the rise at the first capture and of the fall at the second, in ns."""
    times, q = waves["time"], waves["v(q)"]
    found = {}
    for edge, at in zip(("rise", "fall"), captures_at):
        rising = edge == "rise"
        low = crossings(times, q, 0.2 * vdd, rising, at, at + phase)
        high = crossings(times, q, 0.8 * vdd, rising, at, at + phase)
        assert len(low) == 1 and len(high) == 1, f"{where}: Q crosses 20 % {len(low)} and 80 % {len(high)} times on its {edge}"
        found[edge] = abs(high[0] - low[0])
    return found


def judged(key, keys, message, figures, simulated):
    """Each edge within the tolerance, or a miss that signoff/pending lists; a listed point that holds fails, so that
    its row goes."""
    held = all(within(figures[edge], simulated[edge]) for edge in simulated)
    if key in keys:
        assert not held, f"{message}; {key} holds and its row in signoff/pending can go"
        print(f"listed miss {key}: {message}")
        return
    assert held, f"{message}; past 5 % and 2 ps, and not in signoff/pending"


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("column", [0, -1], ids=["fast_clock", "slow_clock"])
def test_q_transition_at_the_least_load_matches_a_fine_deck(tmp_path, corner_name, column):
    corner = next(found for found in load_corners(ROOT / "signoff" / "kudice.limits.toml") if found.name == corner_name)
    path, library = corner_library(corner)
    timing = find(find(find(library, "cell", CELL, path), "pin", "Q", path), "timing", path=path, related_pin="CLK",
                  timing_type="rising_edge")
    table = liberty.table(find(timing, "rise_transition", path=path), library, f"{path}: ")
    slew, load = table.index_1[column], table.index_2[0]
    figures = {edge: lookup(timing, f"{edge}_transition", library, slew, load, path=path) for edge in ("rise", "fall")}

    # CLK captures D low, then high (Q rises), then low (Q falls); D moves halfway through each low phase
    vdd, ramp = corner.vdd, ramp_ns(library, slew)
    phase = ramp + PHASE_NS
    clock = [ramp / 2 + 0.5 + k * phase for k in range(5)]
    data = [(clock[1] + clock[2]) / 2, (clock[3] + clock[4]) / 2]
    body = [f"vclk clk 0 pwl({pwl(0.0, clock, ramp, vdd)})", f"vd d 0 pwl({pwl(0.0, data, ramp_ns(library, 0.0966), vdd)})",
            f"xdut d clk q vdd vss {CELL}", f"cload q 0 {load:g}p"]
    waves = transient(tmp_path, "transition", body, clock[-1] + phase, ["v(clk)", "v(q)"], EDGE_STEPS_PS, corner)
    starts = [at - ramp / 2 for at in (clock[2], clock[4])]
    simulated = edge_transitions(tmp_path, waves, vdd, starts, phase)
    message = (f"{path}:{timing.line}: {CELL} {corner.name} Q transition at CLK {slew:g} ns, {load:g} pF: "
               f"Liberty {rounded(figures)} ns, deck at {EDGE_STEPS_PS[0]} ps {rounded(simulated)} ns")
    print(message)
    judged(transition_key(corner, slew), listed(), message, figures, simulated)


# setup with D falling after CLK has stayed high for 100 ns, where the floating nodes of the series stacks have
# drifted through leakage; every capture has a history of its own, and every CLK edge the point's transition
HISTORY_HIGH = 100.0
HISTORY_LOW = 3.0
SETTLED_BEFORE = 2.5
CAPTURE_HIGH = 2.0
HISTORY_POINT = (0.0186, 0.51636)
# breakpoints FINE_PS apart from each edge to AFTER_EDGE past it keep the steps fine there, and the long phases take
# steps up to COARSE_PS; at ss, breakpoints 2, 4 and 8 ps apart put the crossing at 39.11, 39.13 and 39.12 ps, and a
# COARSE_PS of 50, 200 or 1000 ps moved no figure (2026-12-21)
FINE_PS = 8.0
COARSE_PS = 1000.0
AFTER_EDGE = 1.0
SWEEP = [k * 0.004 - 0.016 for k in range(9)]


def history_edges(count):
    """CLK's edges of count captures, each with its store edge, long high phase and low phase before it, and the
    capture times."""
    clock, captures_at, at = [], [], 0.5
    for _ in range(count):
        capture = at + HISTORY_HIGH + HISTORY_LOW
        clock += [at, at + HISTORY_HIGH, capture, capture + CAPTURE_HIGH]
        captures_at.append(capture)
        at = capture + CAPTURE_HIGH + 1.0
    return clock, captures_at


def fine_corners(edges, spacing):
    """Breakpoints spacing ns apart from before each edge (centre, ramp) to AFTER_EDGE past its end, overlapping
    spans merged."""
    spans = sorted((at - ramp / 2 - 0.05, at + ramp / 2 + AFTER_EDGE) for at, ramp in edges)
    merged = [list(spans[0])]
    for start, end in spans[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    times = []
    for start, end in merged:
        times += [start + k * spacing for k in range(math.ceil((end - start) / spacing) + 1)]
    return " ".join(f"{time:.4f}n 0" for time in times)


def history_sweep(folder, name, corner, library, arrivals):
    """CLK to Q of each capture, one per arrival (ns of D's fall before CLK), over that of a reference capture, each
    after its own long CLK high phase; None where Q does not settle. D falls SETTLED_BEFORE ns before CLK in the
    reference."""
    vdd = corner.vdd
    data_ramp, clock_ramp = ramp_ns(library, HISTORY_POINT[0]), ramp_ns(library, HISTORY_POINT[1])
    clock, captures_at = history_edges(len(arrivals) + 1)
    data = []
    for capture, arrival in zip(captures_at, [SETTLED_BEFORE, *arrivals]):
        data += [capture - arrival, capture + 0.5]
    edges = [(at, clock_ramp) for at in clock] + [(at, data_ramp) for at in data]
    body = [f"vclk clk 0 pwl({pwl(0.0, clock, clock_ramp, vdd)})", f"vd d 0 pwl({pwl(vdd, data, data_ramp, vdd)})",
            f"vfine fine 0 pwl(0n 0 {fine_corners(edges, FINE_PS / 1000)})", f"xdut d clk q vdd vss {CELL}",
            f"cload q 0 {LOAD:g}p"]
    waves = transient(folder, name, body, captures_at[-1] + CAPTURE_HIGH, ["v(clk)", "v(q)"], (COARSE_PS,), corner)
    delays = capture_delays(folder / name, waves, captures_at, vdd, vdd, CAPTURE_HIGH)
    assert delays[0] is not None, f"{folder / name}: Q does not take D settled {SETTLED_BEFORE:g} ns before the clock"
    ratios = [None if delay is None else delay / delays[0] for delay in delays[1:]]
    report = ", ".join(f"{value * 1000:.1f}:{'-' if ratio is None else f'{ratio:.4f}'}" for value, ratio in zip(arrivals, ratios))
    print(f"{CELL} {corner.name} {name}: reference CLK to Q {delays[0] * 1000:.2f} ps, arrival ps:CLK to Q ratio {report}")
    return list(zip(arrivals, ratios))


def crossing(points, where=""):
    """The arrival at which the CLK to Q ratio crosses PUSHOUT, linear between the latest arrival that fails and the
    next one, from (arrival, ratio or None) pairs; both must have a ratio, and no arrival below may pass."""
    points = sorted(points)
    failing = [k for k, (_, ratio) in enumerate(points) if not captures(ratio, 1.0)]
    assert failing, f"{where}the flip-flop captures at every arrival from {points[0][0]:g} to {points[-1][0]:g} ns"
    last = failing[-1]
    assert last + 1 < len(points), f"{where}the flip-flop fails at the latest arrival, {points[-1][0]:g} ns"
    assert len(failing) == last + 1, f"{where}the flip-flop captures at {points[0][0]:g} ns below a failing arrival"
    (early, before), (late, after) = points[last], points[last + 1]
    assert before is not None, f"{where}Q does not settle at {early:g} ns, beside the crossing"
    return early + (late - early) * (before - PUSHOUT) / (before - after)


def setup_after_history(folder, corner, library, expected):
    """Setup of D falling after a long CLK high phase, from a sweep 4 ps apart over 32 ps about the expected value."""
    where = f"{CELL} {corner.name} setup D fall after CLK high {HISTORY_HIGH:g} ns, Liberty {expected:g} ns: "
    points = history_sweep(folder, "history", corner, library, [round(expected + k, 6) for k in SWEEP])
    return crossing(points, where)


def setup_key(corner):
    return f"library:setup_history:{CELL}/{corner.name}/fall"


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_setup_after_a_long_clock_high_phase_matches_the_liberty(tmp_path, corner_name):
    corner = next(found for found in load_corners(ROOT / "signoff" / "kudice.limits.toml") if found.name == corner_name)
    path, library = corner_library(corner)
    timing = find(find(find(library, "cell", CELL, path), "pin", "D", path), "timing", path=path, related_pin="CLK",
                  timing_type="setup_rising")
    figure = lookup(timing, "fall_constraint", library, *HISTORY_POINT, path=path)
    simulated = setup_after_history(tmp_path, corner, library, figure)
    message = (f"{path}:{timing.line}: {CELL} {corner.name} setup D fall at D {HISTORY_POINT[0]:g} ns, CLK "
               f"{HISTORY_POINT[1]:g} ns after CLK high {HISTORY_HIGH:g} ns: Liberty {figure:.5f} ns, swept {simulated:.5f} ns")
    print(message)
    judged(setup_key(corner), listed(), message, {"fall": figure}, {"fall": simulated})


# helpers
def test_capture_takes_a_pushout_up_to_the_limit():
    assert captures(0.55, 0.5)
    assert not captures(0.5501, 0.5)
    assert not captures(None, 0.5)


@pytest.mark.parametrize("verdicts", [[(0.17, False), (0.175, False), (0.18, True), (0.185, True)],
                                      [(0.185, True), (0.18, True), (0.175, False), (0.17, False)]])
def test_least_setup_in_either_order(verdicts):
    assert least_setup(verdicts) == 0.18


def test_least_setup_lies_above_the_latest_failure():
    assert least_setup([(0.17, True), (0.175, False), (0.18, True), (0.185, True)]) == 0.18


@pytest.mark.parametrize("verdicts, text", [([(0.17, True), (0.18, True)], "captures at every"),
                                            ([(0.17, True), (0.18, False)], "fails at the latest")])
def test_least_setup_refuses_a_sweep_that_does_not_bracket(verdicts, text):
    with pytest.raises(AssertionError, match=text):
        least_setup(verdicts)


def test_crossings_keep_their_direction():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.2, 1.2, 0.0]
    assert crossings(times, values, 0.6, True, 0.0, 3.0) == [0.5]
    assert crossings(times, values, 0.6, False, 0.0, 3.0) == [2.5]
    assert crossings(times, values, 0.6, False, 0.0, 2.4) == []


def test_stopped_run_is_noticed():
    assert stopped('doAnalyses: TRAN:  Timestep too small; time = 1.6e-08: trouble with node "vd#branch"')
    assert not stopped("No. of Data Rows : 8364")


def test_missing_table_names_the_file_and_line():
    text = f"library (x) {{\n  cell ({CELL}) {{\n    pin (D) {{\n      timing () {{ related_pin : \"CLK\"; }}\n    }}\n  }}\n}}\n"
    pin = liberty.parse(text).one("cell", CELL).one("pin", "D")
    with pytest.raises(AssertionError, match=re.escape(f"{LIBRARY}:3: pin D has 0 groups timing timing_type setup_rising")):
        find(pin, "timing", timing_type="setup_rising")


@pytest.mark.parametrize("verdicts", [[(-0.015, False), (-0.01, False), (-0.005, True), (0.0, True), (0.005, True)],
                                      [(0.005, True), (0.0, True), (-0.005, True), (-0.01, False), (-0.015, False)]])
def test_least_hold_in_either_order(verdicts):
    assert least_hold(verdicts) == -0.005


@pytest.mark.parametrize("verdicts, text", [([(-0.01, True), (0.01, True)], "keeps the old level at every"),
                                            ([(-0.01, True), (0.01, False)], "fails at the latest D edge")])
def test_least_hold_refuses_a_sweep_that_does_not_bracket(verdicts, text):
    with pytest.raises(AssertionError, match=text):
        least_hold(verdicts)


@pytest.mark.parametrize("expected, first, last", [(0.2, 0.16, 0.24), (0.2013, 0.16, 0.24), (-0.6, -0.5, -0.42),
                                                   (0.9, 0.72, 0.8)])
def test_coarse_sweep_centres_inside_its_range(expected, first, last):
    offsets = coarse(expected, (-0.5, 0.8))
    assert len(offsets) == 17 and offsets[0] == first and offsets[-1] == last


@pytest.mark.parametrize("edges, span", [(setup_edges, SETUP_RANGE), (hold_edges, HOLD_RANGE)])
def test_data_corners_rise_in_time_across_the_range(edges, span):
    _, captures_at = clock_edges(3)
    ramp = CONSTRAINT_SLEW * 100 / (80 - 20)
    corners = pwl(0.0, edges(captures_at, list(span)), ramp).split()[::2]
    times = [float(corner.rstrip("p")) for corner in corners]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def capture_waves(q):
    times = [0.0, 2.45, 2.55, 2.9, 3.0, 3.2, 3.3, 4.0]
    return {"time": times, "v(clk)": [0.0, 0.0, VDD, VDD, VDD, VDD, VDD, VDD], "v(q)": q}


@pytest.mark.parametrize("q, delay", [([0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, VDD], 0.45),
                                      ([0.0, 0.0, 0.0, 0.0, VDD, VDD, 0.0, 0.0], None),
                                      ([0.0] * 8, None)])
def test_capture_delay_needs_q_at_its_new_rail(q, delay):
    assert capture_delays("deck", capture_waves(q), [2.5], 0.0) == [None if delay is None else pytest.approx(delay)]


def test_capture_delay_refuses_q_off_the_old_rail():
    with pytest.raises(AssertionError, match="deck: Q is at 1.2 V before the capture at 2.5 ns"):
        capture_delays("deck", capture_waves([VDD] * 8), [2.5], 0.0)


@pytest.mark.parametrize("simulated", [0.018, 0.1, -0.1])
def test_a_figure_just_past_the_tolerance_is_a_miss_either_side(simulated):
    allowed = max(SPEC_FLOOR, SPEC_SHARE * abs(simulated))
    for sign in (1, -1):
        assert within(simulated + sign * allowed * 0.999, simulated)
        assert not within(simulated + sign * allowed * 1.001, simulated)


def test_a_listed_miss_passes_and_an_unlisted_one_fails():
    figures, simulated = {"rise": 0.0233, "fall": 0.0177}, {"rise": 0.0182, "fall": 0.0177}
    judged("k:a", {"k:a"}, "deck", figures, simulated)
    with pytest.raises(AssertionError, match="not in signoff/pending"):
        judged("k:a", {"k:b"}, "deck", figures, simulated)
    # either edge past the tolerance is a miss
    with pytest.raises(AssertionError, match="not in signoff/pending"):
        judged("k:a", set(), "deck", {"rise": 0.0182, "fall": 0.0233}, {"rise": 0.0182, "fall": 0.0177})


def test_a_listed_point_that_holds_fails_so_that_its_row_goes():
    with pytest.raises(AssertionError, match="k:a holds and its row"):
        judged("k:a", {"k:a"}, "deck", {"rise": 0.0183, "fall": 0.0177}, {"rise": 0.0182, "fall": 0.0177})


def test_pending_keys_are_read_and_a_garbled_or_missing_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nlibrary:transition:x/tt/0.0186   the reason\n")
    assert listed(path) == {"library:transition:x/tt/0.0186"}
    path.write_text("library:transition:x/tt/0.0186   the reason\nno key here\n")
    with pytest.raises(AssertionError, match=re.escape(f"{path}:2: not a key")):
        listed(path)
    with pytest.raises(AssertionError, match="is missing"):
        listed(tmp_path / "none")


def test_an_edge_without_one_crossing_of_each_threshold_fails():
    times = [0.0, 1.0, 1.01, 1.02, 2.0, 3.0, 3.01, 3.02, 4.0]
    q = [0.0, 0.0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    waves = {"time": times, "v(q)": q}
    with pytest.raises(AssertionError, match="deck: Q crosses 20 % 0 and 80 % 0 times on its fall"):
        edge_transitions("deck", waves, 1.2, [0.5, 2.5], 1.5)
    q[5:] = [1.2, 0.6, 0.0, 0.0]
    assert edge_transitions("deck", waves, 1.2, [0.5, 2.5], 1.5) == pytest.approx({"rise": 0.012, "fall": 0.012})


@pytest.mark.parametrize("points", [[(0.03, 1.12), (0.034, 1.11), (0.038, 1.09), (0.042, 1.08)],
                                    [(0.042, 1.08), (0.038, 1.09), (0.034, 1.11), (0.03, 1.12)]])
def test_crossing_is_linear_between_its_neighbours_in_either_order(points):
    assert crossing(points) == pytest.approx(0.036)


def test_crossing_takes_a_ratio_at_the_limit_as_a_capture():
    assert crossing([(0.03, 1.1001), (0.034, 1.1), (0.038, 1.09)]) == pytest.approx(0.03 + 0.004 * 0.0001 / 0.0001)
    assert crossing([(0.03, 1.11), (0.034, 1.1001), (0.038, 1.1)]) == pytest.approx(0.034 + 0.004 * 0.0001 / 0.0001)


@pytest.mark.parametrize("points, text", [([(0.03, 1.09), (0.034, 1.08)], "captures at every arrival"),
                                          ([(0.03, 1.12), (0.034, 1.11)], "fails at the latest arrival"),
                                          ([(0.03, 1.09), (0.034, 1.11), (0.038, 1.08)], "captures at 0.03 ns below"),
                                          ([(0.03, 1.12), (0.034, None), (0.038, 1.08)], "does not settle at 0.034 ns")])
def test_crossing_refuses_a_sweep_it_cannot_read(points, text):
    with pytest.raises(AssertionError, match=text):
        crossing(points)


def test_breakpoints_cover_each_edge_once_where_edges_overlap():
    corners = [float(word.rstrip("n")) for word in fine_corners([(1.0, 0.1), (1.5, 0.1), (10.0, 0.1)], 0.5).split()[::2]]
    assert corners == pytest.approx([0.9, 1.4, 1.9, 2.4, 2.9, 9.9, 10.4, 10.9, 11.4])
