from dataclasses import dataclass, field, replace
from pathlib import Path

from ..simulate.pool import Run, SimulationError
from ..simulate.waves import Waveform, level_at, read_waves
from ..function import FunctionError, parse

# double-exponential strike current, written as an EXP source with equal delays so that its integral is the charge
RISE_PS = 0.1
FALL_PS = 3.0
CHARGE_TOLERANCE = 0.02
CHARGE_WINDOW_NS = (0.01, 0.3)

LOAD_PF = 0.005
RECOVERY_NS = 1.0
RAIL_SHARE = 0.1
CLOCK_RAMP_NS = 0.04
# storage nets are judged this long before the clock edge that follows the strike, and the capture this long before the end
JUDGED_BEFORE_NS = 0.1


@dataclass(frozen=True)
class Timeline:
    """One transient, in ns: CLK rises at store and writes the value, D moves to its opposite at data, CLK falls at
    fall and rises again at rise, which writes the opposite; the strike falls at strike, in the CLK phase named.
    A timeline with before (rise, fall, data) first stores the opposite value at that rising edge, and D moves to
    the value at data, so that the edge at store moves Q."""
    phase: str
    store: float
    data: float
    fall: float
    rise: float
    strike: float
    end: float
    before: tuple = ()

    @property
    def next_edge(self):
        """The clock edge after the strike: the one that opens the struck latch again."""
        return self.fall if self.phase == "high" else self.rise

    @property
    def captured(self):
        return self.end - JUDGED_BEFORE_NS


@dataclass(frozen=True)
class Settings:
    """The bench's transients: a timeline for each phase, the breakpoint train after a strike as (step, until) in ps,
    and the largest step elsewhere. ngspice places no time point inside the 0.1 ps rise by itself, so the train
    keeps the step within 1 ps for 20 ps after the strike. The early phases strike on the capture timeline,
    early_ps after the clock branches have switched, as switch gives it for each (cell, value)."""
    name: str
    timelines: dict
    window_ps: tuple
    max_step_ps: float
    capture: Timeline | None = None
    early_ps: tuple = ()
    switch: tuple = ()

    @property
    def early(self):
        return [early_phase(offset) for offset in self.early_ps]

    def timeline(self, cell, value, phase):
        """The timeline of a phase, an early one with its strike time from the switch of the cell's clock branches."""
        if phase == CAPTURE_PHASE and self.capture:
            return self.capture
        offset = early_offset(phase)
        if offset is None:
            if phase not in self.timelines:
                raise StrikeError(f"the {self.name} settings have no phase {phase}")
            return self.timelines[phase]
        switched = dict(self.switch).get((cell, value))
        if self.capture is None or switched is None:
            raise StrikeError(f"{cell}, stored {value}: no switch of the clock branches is known for phase {phase}")
        return replace(self.capture, strike=early_strike(switched, offset))


# the master's hold phase right after a capture that moves Q: the phase of the run without a strike, and the strikes
# this many ps after the last clock branch has crossed half the supply
CAPTURE_PHASE = "capture"
EARLY_PS = (0, 50, 100, 150)


def early_phase(offset_ps):
    return f"early{offset_ps:g}"


def early_offset(phase):
    """The strike's ps after the clock branches switch, of an early phase; None for any other phase."""
    if not phase.startswith("early"):
        return None
    try:
        return float(phase[len("early"):])
    except ValueError:
        raise StrikeError(f"phase {phase}: not an early phase") from None


def early_strike(switched, offset_ps):
    """The strike time in ns, on a 0.1 ps grid: the source's delay is written with six digits, and a source that
    starts a little before the breakpoint train gives the charge integral a ramp from the point before it."""
    return round(switched + offset_ps / 1000, 4)


def phase_words(phase):
    offset = early_offset(phase)
    if offset is None:
        return f"CLK {phase}"
    return f"CLK high, {offset:g} ps after the clock branches switch on a capture"


# each phase in a transient of its own: the value is written 0.5 ns in, the strike falls 1.5 ns before the clock edge
# that ends its phase, as in the first bench, and the capture is judged 1.1 ns after the rising edge, since Q of
# ku_dicedff_x1 takes 0.75 ns to rise at ss
# the early phases follow a capture that moves Q: the opposite is stored at 0.5 ns and the value at 1.8 ns, D moves back
# 200 ps after that edge, past the hold time, and the latest early strike still falls 1.5 ns before CLK falls
BENCH = Settings("bench", {"high": Timeline("high", 0.5, 0.7, 2.9, 3.7, 1.4, 4.9),
                           "low": Timeline("low", 0.5, 0.7, 1.4, 3.4, 1.9, 4.6)},
                 ((0.1, 0.5), (0.5, 3.0), (1.0, 20.0)), 20.0,
                 Timeline("high", 1.8, 2.0, 3.7, 4.5, 1.8, 5.7, before=(0.5, 1.0, 1.1)), EARLY_PS)
# the first bench's transient, 7.2 ns with both phases, against which the bench's settings are compared at half step
FIRST = Settings("first", {phase: Timeline(phase, 1.0, 1.3, 3.7, 5.7, at, 7.2) for phase, at in (("high", 2.2), ("low", 4.2))},
                 ((0.02, 0.5), (0.1, 3.0), (0.5, 20.0), (2.0, 200.0)), 5.0)

# the kinds of diffusion of the kit's transistors: charge collected at n+ lowers a node, at p+ raises it
DIFFUSION = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
SENSE = {1: "n", 0: "p"}


class StrikeError(ValueError):
    pass


@dataclass
class BenchCell:
    """A flip-flop as the strike bench sees it: its pins, latches and the nets that are struck."""
    name: str
    netlist: Path
    ports: list
    clock: str
    data: str
    output: str
    held: dict
    power: str
    ground: str
    storage: dict
    hold: dict
    owners: dict
    struck: list
    clocks: set
    kinds: dict = field(default_factory=dict)
    source: str = ""

    def phases(self, net):
        """CLK levels at which a net is struck: its latch's hold level, or both where no latch owns it."""
        latch = self.owners.get(net)
        return (self.hold[latch],) if latch else ("high", "low")

    def node(self, net):
        """The net's name in the simulation: a pin at the top, any other net inside the instance."""
        return net.lower() if net.lower() in self.ports else f"xdut.{net.lower()}"

    @property
    def storage_nets(self):
        return [net for latch in sorted(self.storage) for net in self.storage[latch]]

    def diffusion(self, net):
        """The kinds of source or drain diffusion of a net in the simulated netlist, such as {'n', 'p'}."""
        return self.kinds.get(net.lower(), set())

    def sense(self, net, level):
        """Whether a net that holds level can be struck: at 1 only through n+ diffusion, at 0 only through p+."""
        return SENSE[level] in self.diffusion(net)


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    value: int
    phase: str

    def __str__(self):
        return f"{self.cell} {self.node}, stored {self.value}, {phase_words(self.phase)}"


@dataclass
class Outcome:
    recovered: bool
    flipped: list
    glitch_ps: float

    @property
    def upset(self):
        return not self.recovered or bool(self.flipped)

    def said(self):
        if not self.recovered:
            return "Q does not recover"
        return f"Q recovers but {', '.join(self.flipped)} stay{'s' if len(self.flipped) == 1 else ''} flipped"


def owners_of(circuit, storage, supplies):
    """{net: latch} for the storage nets and for every series-stack net, one that drives no gate and whose other
    channel ends, supplies apart, are storage nets of one latch."""
    latch_of = {net: latch for latch, nets in storage.items() for net in nets}
    owners = dict(latch_of)
    gates = {device.gate for device in circuit.devices}
    for net in circuit.nets:
        if net in owners or net in gates or net in supplies:
            continue
        ends = set()
        for device in circuit.devices:
            if net == device.drain:
                ends.add(device.source)
            elif net == device.source:
                ends.add(device.drain)
        ends -= set(supplies)
        latches = {latch_of.get(end) for end in ends}
        if len(latches) == 1 and None not in latches:
            owners[net] = latches.pop()
    return owners


def clock_nets(circuit, owners, storage):
    """Nets that no latch owns and that gate a device with a channel end on a storage net: the clock branches."""
    nets = {net for latch in storage.values() for net in latch}
    return {device.gate for device in circuit.devices
            if device.gate not in owners and (device.drain in nets or device.source in nets)}


def bench_cell(spec, circuit, netlist, source=""):
    """The bench's view of a cell description, its schematic and the netlist that is simulated."""
    where = f"{spec.path}"
    if spec.kind != "flipflop" or not spec.ff:
        raise StrikeError(f"{where}: {spec.name} is not a flip-flop with an ff entry")
    if not spec.storage or not spec.hold:
        raise StrikeError(f"{where}: {spec.name} names no storage nets and hold levels, which the strike bench needs")
    pins = {pin.name: pin for pin in spec.pins}
    try:
        clock, data = parse(spec.ff.clocked_on), parse(spec.ff.next_state)
    except FunctionError as error:
        raise StrikeError(f"{where}: {error}") from None
    if clock[0] != "pin" or data[0] != "pin":
        raise StrikeError(f"{where}: the strike bench needs a rising-edge flip-flop whose next_state is one data pin")
    outputs = [pin.name for pin in spec.pins if pin.direction == "output" and pin.function == spec.ff.state]
    if len(outputs) != 1:
        raise StrikeError(f"{where}: {spec.name} needs one output whose function is {spec.ff.state}")
    supplies = spec.supplies
    inputs = {name for name, pin in pins.items() if pin.direction == "input"}
    struck = [net for net in circuit.nets if net not in supplies.values() and net not in inputs]
    found = extracted_nets(netlist, spec.name)
    missing = [net for net in struck if net.lower() not in found["nets"]]
    if missing:
        raise StrikeError(f"{netlist}: {spec.name} has no net {', '.join(missing)}, which {circuit.path} names and the bench strikes")
    owners = owners_of(circuit, spec.storage, supplies.values())
    clocks = clock_nets(circuit, owners, spec.storage) & set(struck)
    return BenchCell(spec.name, Path(netlist), found["ports"], clock[1], data[1], outputs[0], dict(spec.held),
                     supplies["power"], supplies["ground"], dict(spec.storage), dict(spec.hold), owners, struck,
                     clocks, found["kinds"], source)


ELEMENT_NODES = {"x": 4, "m": 4, "c": 2, "r": 2}
# a transistor's line holds its model after its four nodes, a capacitor's or resistor's its value after two
ELEMENT_WORDS = {"x": 6, "m": 6, "c": 4, "r": 4}


def extracted_nets(path, cell):
    """{'ports': [...], 'nets': {...}, 'kinds': {net: {'n', 'p'}}} of one subcircuit of a SPICE netlist, names in
    lower case; kinds holds the diffusion of the transistors whose source or drain is on each net."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StrikeError(f"{path}: cannot read the netlist: {getattr(error, 'strerror', None) or error}") from None
    ports, nets, kinds, inside = None, set(), {}, False
    lines = text.splitlines()
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line))
    for number, line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word.lower() for word in words[2:]], True
            nets.update(ports)
        elif not inside:
            continue
        elif keyword == ".ends":
            inside = False
            break
        elif keyword[0] in ELEMENT_NODES and len(words) >= ELEMENT_WORDS[keyword[0]]:
            nodes = [word.lower() for word in words[1:1 + ELEMENT_NODES[keyword[0]]]]
            nets.update(nodes)
            if keyword[0] in "xm":
                model = words[5].lower()
                if model not in DIFFUSION:
                    raise StrikeError(f"{path}:{number}: {words[0]} is a {words[5]}, not a transistor of the kit, in {cell}")
                for end in (nodes[0], nodes[2]):
                    kinds.setdefault(end, set()).add(DIFFUSION[model])
        else:
            raise StrikeError(f"{path}:{number}: cannot read {line.strip()[:60]!r} in {cell}")
    if ports is None:
        raise StrikeError(f"{path}: no .subckt {cell}")
    if inside:
        raise StrikeError(f"{path}: .subckt {cell} has no .ends")
    return {"ports": ports, "nets": nets, "kinds": kinds}


# decks

def amplitude(charge_fc):
    """Peak of the EXP source whose integral is charge_fc."""
    return charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)


def breakpoints(at_ns, settings, scale=1.0):
    """Times of the breakpoint train after a strike at at_ns, in s."""
    times, time = [], at_ns * 1e-9
    for step, until in settings.window_ps:
        end = at_ns * 1e-9 + until * 1e-12
        while time < end - 1e-18:
            times.append(time)
            time += step * scale * 1e-12
    times.append(end)
    return times


def stimulus(value, vdd, timeline):
    clock = Waveform(0)
    edges = ((timeline.store, 1), (timeline.fall, 0), (timeline.rise, 1))
    data = Waveform(value)
    if timeline.before:
        rise, fall, moved = timeline.before
        edges = ((rise, 1), (fall, 0)) + edges
        data = Waveform(1 - value)
        data.ramp(moved, value, CLOCK_RAMP_NS)
    for edge, level in edges:
        clock.ramp(edge, level, CLOCK_RAMP_NS)
    data.ramp(timeline.data, 1 - value, CLOCK_RAMP_NS)
    for wave in (clock, data):
        wave.points = [(time, level * vdd) for time, level in wave.points]
    return clock, data


@dataclass(frozen=True)
class Strike:
    node: str
    charge_fc: float
    holds: int


def source(charge_fc, at):
    return f"exp(0 {amplitude(charge_fc):.6g} {at:g}n {RISE_PS:g}p {at:g}n {FALL_PS:g}p)"


def sources_of(cell, runs):
    """[(node, holds)] of every node struck in any of the transients, in order of first strike; a node struck in
    both senses in one deck is refused, since its source's ends are fixed."""
    sources = []
    for strikes in runs:
        for strike in strikes:
            if (strike.node, strike.holds) in sources:
                continue
            if (strike.node, 1 - strike.holds) in sources:
                raise StrikeError(f"{cell.name}: {strike.node} is struck in both senses in one deck")
            sources.append((strike.node, strike.holds))
    return sources


def deck(cell, value, phase, runs, header, vdd, settings=BENCH, scale=1.0, probes=None):
    """Transients from one start of ngspice, one for each list of strikes in runs: the value stored, D at its
    opposite, and each strike at the phase's strike time. Every node struck in any transient has its source, and the
    sources are altered between transients, those not struck to nothing. A strike on a node that holds 1 takes its
    charge out of the node, one on a node that holds 0 puts it in. Transient k writes waves{k}.txt and, where it
    strikes, current{k}.txt with the current of each of its strikes in order."""
    runs = [list(strikes) for strikes in runs] or [[]]
    sources = sources_of(cell, runs)
    timeline = settings.timeline(cell.name, value, phase)
    at = timeline.strike
    title = "; ".join(", ".join(f"{strike.node} {strike.charge_fc:g} fC" for strike in strikes) for strikes in runs if strikes)
    clock, data = stimulus(value, vdd, timeline)
    lines = [f"* {cell.name}, stored {value}, {phase_words(phase)}: {title or 'no strike'}", *header,
             f"vdd {cell.power.lower()} 0 {vdd:g}", f"vss {cell.ground.lower()} 0 0",
             f"vclk {cell.clock.lower()} 0 {clock.pwl()}", f"vdata {cell.data.lower()} 0 {data.pwl()}"]
    lines += [f"vheld_{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in sorted(cell.held.items())]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [f"cload_{port} {port} 0 {LOAD_PF:g}p" for port in cell.ports if port == cell.output.lower()]

    def charges(strikes):
        found = {(strike.node, strike.holds): strike.charge_fc for strike in strikes}
        return [found.get(key, 0.0) for key in sources]

    for index, ((node, holds), charge) in enumerate(zip(sources, charges(runs[0]))):
        ends = f"strike{index} 0" if holds else f"0 strike{index}"
        lines += [f"vsense{index} {cell.node(node)} strike{index} 0", f"istrike{index} {ends} {source(charge, at)}"]
    if sources:
        points = " ".join(f"{time:.6e} {index % 2}m" for index, time in enumerate(breakpoints(at, settings, scale)))
        lines += [f"vbreak breaks 0 pwl(0 0 {points})", "rbreak breaks 0 1k"]
    probes = probes or cell.storage_nets
    vectors = " ".join([f"v({cell.output.lower()})"] + [f"v({cell.node(net)})" for net in probes])
    lines += [".control", "set wr_singlescale"]
    for number, strikes in enumerate(runs):
        if number:
            lines += [f"alter @istrike{index}[exp] = [ {source(charge, at)[4:-1]} ]"
                      for index, charge in enumerate(charges(strikes))]
        lines += [f"tran 0.1p {timeline.end:g}n 0 {settings.max_step_ps * scale:g}p uic", f"wrdata waves{number}.txt {vectors}"]
        if strikes:
            # the charge of each source is integrated here from its current at ngspice's own time points: its measure
            # integ read 48.7 fC for a 45 fC source whose points integrate to 45.02 fC at a 20 ps step
            used = [sources.index((strike.node, strike.holds)) for strike in strikes]
            lines.append(f"wrdata current{number}.txt {' '.join(f'i(vsense{index})' for index in used)}")
        lines.append("destroy all")
    lines += ['echo "KU done 1"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# judging

def integral(times, values, start, end):
    """Trapezoidal integral of a sampled waveform from start to end, the ends interpolated."""
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], end)
        if right > left:
            total += (right - left) * (level_at_sample(times, values, k, left) + level_at_sample(times, values, k, right)) / 2
    return total


def charges_of(folder, strikes, at_ns, number=0):
    """{'charge0': C, ...}: the integral of each source's current in transient number over the charge window of a
    strike at at_ns."""
    times, *columns = read_waves(Path(folder) / f"current{number}.txt", len(strikes))
    start, end = (at_ns - CHARGE_WINDOW_NS[0]) * 1e-9, (at_ns + CHARGE_WINDOW_NS[1]) * 1e-9
    if times[0] > start or times[-1] < end:
        raise SimulationError(f"{folder}: the current is not written from {start * 1e9:g} to {end * 1e9:g} ns")
    return {f"charge{index}": integral(times, column, start, end) for index, column in enumerate(columns)}


def delivered(found, strikes, where):
    """The charge of each source in fC; a run whose source is off its request by more than CHARGE_TOLERANCE is void."""
    charges = []
    for index, strike in enumerate(strikes):
        charge = found[f"charge{index}"] * 1e15 * (1 if strike.holds else -1)
        if abs(charge - strike.charge_fc) > CHARGE_TOLERANCE * strike.charge_fc:
            raise SimulationError(f"{where}: void run, the source on {strike.node} delivered {charge:.4g} fC "
                                  f"against {strike.charge_fc:g} fC")
        charges.append(charge)
    return tuple(charges)


def time_away(times, values, target, limit, start, end):
    """Seconds between start and end that a waveform spends more than limit away from target."""
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], end)
        if right <= left:
            continue
        a = abs(level_at_sample(times, values, k, left) - target) - limit
        b = abs(level_at_sample(times, values, k, right) - target) - limit
        if a > 0 and b > 0:
            total += right - left
        elif a > 0 or b > 0:
            total += (right - left) * max(a, b) / (abs(a) + abs(b))
    return total


def level_at_sample(times, values, k, time):
    span = times[k] - times[k - 1]
    share = (time - times[k - 1]) / span if span > 0 else 0.0
    return values[k - 1] + share * (values[k] - values[k - 1])


def judge(waves, cell, value, timeline, reference, vdd):
    """The outcome of one strike from the output and storage columns: Q back within its rail share 1 ns after the
    strike and held there until the rising edge, which must capture the opposite; each storage net within its rail
    share of the run without a strike JUDGED_BEFORE_NS before the clock edge that follows the strike."""
    times, output, *nodes = waves
    at, edge = timeline.strike * 1e-9, timeline.next_edge * 1e-9
    target = vdd * value
    after = [q for t, q in zip(times, output) if at + RECOVERY_NS * 1e-9 <= t <= timeline.rise * 1e-9]
    if not after:
        raise SimulationError(f"no time point between {timeline.strike + RECOVERY_NS:g} and {timeline.rise:g} ns")
    held = all(abs(q - target) <= RAIL_SHARE * vdd for q in after)
    captured = abs(level_at(times, output, timeline.captured * 1e-9) - vdd * (1 - value)) <= RAIL_SHARE * vdd
    check = edge - JUDGED_BEFORE_NS * 1e-9
    flipped = [net for net, column in zip(cell.storage_nets, nodes)
               if abs(level_at(times, column, check) - reference[net]) > RAIL_SHARE * vdd]
    # Q is still moving after a capture, so an early strike has no glitch figure
    glitch = None if timeline.before else time_away(times, output, target, vdd / 2, at, edge) * 1e12
    return Outcome(held and captured, flipped, glitch)


def reference_levels(waves, cell, value, timeline, vdd, struck):
    """From the run without a strike: whether each struck net holds 1 at the strike time, and the level of each
    storage net JUDGED_BEFORE_NS before the next clock edge. The run must store the value, hold it to the rising
    edge and store its opposite there."""
    times, output, *columns = waves
    by_net = dict(zip(struck, columns))
    where = f"{cell.name}, stored {value}, CLK {timeline.phase}"
    # after a capture, Q must have held the opposite before the edge and must reach the value within the recovery time
    start = timeline.strike + (RECOVERY_NS if timeline.before else 0.0)
    if timeline.before and abs(level_at(times, output, (timeline.store - JUDGED_BEFORE_NS) * 1e-9) - vdd * (1 - value)) > RAIL_SHARE * vdd:
        raise SimulationError(f"{where}: without a strike, {cell.output} does not hold {1 - value} before the capture at {timeline.store:g} ns")
    kept = [q for t, q in zip(times, output) if start * 1e-9 <= t <= timeline.rise * 1e-9]
    if not kept or any(abs(q - vdd * value) > RAIL_SHARE * vdd for q in kept):
        raise SimulationError(f"{where}: without a strike, {cell.output} does not hold {value} "
                              f"from {start:g} to {timeline.rise:g} ns")
    if abs(level_at(times, output, timeline.captured * 1e-9) - vdd * (1 - value)) > RAIL_SHARE * vdd:
        raise SimulationError(f"{where}: without a strike, the edge at {timeline.rise:g} ns does not store {1 - value}")
    holds = {net: int(level_at(times, column, timeline.strike * 1e-9) > vdd / 2) for net, column in by_net.items()}
    check = (timeline.next_edge - JUDGED_BEFORE_NS) * 1e-9
    levels = {net: level_at(times, by_net[net], check) for net in cell.storage_nets}
    return holds, levels


def waves_of(folder, columns, number=0):
    return read_waves(Path(folder) / f"waves{number}.txt", columns)


# a clock branch that has not crossed half the supply this long after CLK's edge stops the bench
SWITCH_WITHIN_NS = 1.0


def switch_time(times, columns, start, vdd, where):
    """The time in ns at which the last of the columns {net: values} first crosses half the supply after start."""
    found = {}
    half = vdd / 2
    for net, values in columns.items():
        for k in range(1, len(times)):
            if times[k] <= start * 1e-9:
                continue
            low, high = values[k - 1] - half, values[k] - half
            if low * high <= 0:
                share = low / (low - high) if low != high else 0.0
                found[net] = (times[k - 1] + share * (times[k] - times[k - 1])) * 1e9
                break
    late = [net for net in columns if net not in found or found[net] > start + SWITCH_WITHIN_NS]
    if not columns or late:
        raise SimulationError(f"{where}: the clock branch {', '.join(late) or 'list is empty'} does not switch within "
                              f"{SWITCH_WITHIN_NS:g} ns of the edge at {start:g} ns")
    return max(found.values())


def reference_run(cell, value, phase, header, vdd, settings=BENCH):
    """The run without a strike. For the capture phase it also measures when the clock branches have switched after
    the capturing edge, and gives the levels of every early phase at its own strike time."""
    struck = sorted(set(cell.struck) | set(cell.storage_nets))
    text = deck(cell, value, phase, [], header, vdd, settings, probes=struck)
    where = f"{cell.name}, stored {value}, CLK {phase}, no strike"
    timeline = settings.timeline(cell.name, value, phase)

    def collect(folder):
        waves = waves_of(folder, len(struck) + 1)
        if phase != CAPTURE_PHASE:
            return {"levels": reference_levels(waves, cell, value, timeline, vdd, struck)}
        # the clock branches are struck nets, so the run already writes them
        columns = dict(zip(struck, waves[2:]))
        switched = switch_time(waves[0], {net: columns[net] for net in sorted(cell.clocks)}, timeline.store, vdd, where)
        levels = {}
        for offset in settings.early_ps:
            early = replace(timeline, strike=early_strike(switched, offset))
            levels[early_phase(offset)] = reference_levels(waves, cell, value, early, vdd, struck)
        return {"switch": switched, "levels": levels}
    return Run(where, text, ("done",), collect=collect)


def named(strikes):
    return " and ".join(f"{strike.node} {strike.charge_fc:g} fC" for strike in strikes)


def strike_run(cell, value, phase, runs, reference, header, vdd, settings=BENCH, scale=1.0):
    """One start of ngspice for strikes of one cell, stored value and phase: a transient for each list of strikes
    in runs. Its result 'strikes' holds, for each transient, the outcome and the charge that each source delivered."""
    text = deck(cell, value, phase, runs, header, vdd, settings, scale)
    where = f"{cell.name}, stored {value}, CLK {phase}: {'; '.join(named(strikes) for strikes in runs)}"
    timeline = settings.timeline(cell.name, value, phase)

    def collect(folder):
        found = []
        for number, strikes in enumerate(runs):
            outcome = judge(waves_of(folder, len(cell.storage_nets) + 1, number), cell, value, timeline, reference, vdd)
            found.append({"outcome": outcome, **charges_of(folder, strikes, timeline.strike, number)})
        return {"strikes": found}
    return Run(where, text, ("done",), collect=collect)
