from dataclasses import dataclass
from pathlib import Path

from ..characterise.pool import Run, SimulationError
from ..characterise.sequential import Waveform, level_at, read_waves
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

# the stored value is written at the first rising edge and D then moves to its opposite; a master strike falls in
# the high phase that follows and a slave strike in the low phase, and the second rising edge stores the opposite
STORE_NS = 1.0
DATA_MOVE_NS = 1.3
FALL_NS = 3.7
RISE_NS = 5.7
END_NS = 7.2
STRIKE_NS = {"high": 2.2, "low": 4.2}
NEXT_EDGE_NS = {"high": FALL_NS, "low": RISE_NS}
CAPTURED_NS = END_NS - 0.1

# ngspice places no time point inside the 0.1 ps rise by itself, so a train of breakpoints follows each strike:
# (step, until) in ps after the strike; elsewhere the step is at most MAX_STEP_PS
WINDOW_PS = ((0.02, 0.5), (0.1, 3.0), (0.5, 20.0), (2.0, 200.0))
MAX_STEP_PS = 5.0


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


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    value: int
    phase: str

    def __str__(self):
        return f"{self.cell} {self.node}, stored {self.value}, CLK {self.phase}"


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
                     clocks, source)


ELEMENT_NODES = {"x": 4, "m": 4, "c": 2, "r": 2}


def extracted_nets(path, cell):
    """{'ports': [...], 'nets': {...}} of one subcircuit of a SPICE netlist, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StrikeError(f"{path}: cannot read the netlist: {getattr(error, 'strerror', None) or error}") from None
    ports, nets, inside = None, set(), False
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
        elif keyword[0] in ELEMENT_NODES and len(words) > ELEMENT_NODES[keyword[0]]:
            nets.update(word.lower() for word in words[1:1 + ELEMENT_NODES[keyword[0]]])
        else:
            raise StrikeError(f"{path}:{number}: cannot read {line.strip()[:60]!r} in {cell}")
    if ports is None:
        raise StrikeError(f"{path}: no .subckt {cell}")
    if inside:
        raise StrikeError(f"{path}: .subckt {cell} has no .ends")
    return {"ports": ports, "nets": nets}


# decks

def amplitude(charge_fc):
    """Peak of the EXP source whose integral is charge_fc."""
    return charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)


def breakpoints(at_ns, scale=1.0):
    """Times of the breakpoint train after a strike at at_ns, in s."""
    times, time = [], at_ns * 1e-9
    for step, until in WINDOW_PS:
        end = at_ns * 1e-9 + until * 1e-12
        while time < end - 1e-18:
            times.append(time)
            time += step * scale * 1e-12
    times.append(end)
    return times


def stimulus(value, vdd):
    clock = Waveform(0)
    for edge, level in ((STORE_NS, 1), (FALL_NS, 0), (RISE_NS, 1)):
        clock.ramp(edge, level, CLOCK_RAMP_NS)
    data = Waveform(value)
    data.ramp(DATA_MOVE_NS, 1 - value, CLOCK_RAMP_NS)
    for wave in (clock, data):
        wave.points = [(time, level * vdd) for time, level in wave.points]
    return clock, data


@dataclass(frozen=True)
class Strike:
    node: str
    charge_fc: float
    holds: int


def deck(cell, value, phase, strikes, header, vdd, scale=1.0, probes=None):
    """One transient: the value stored, D at its opposite, and each strike at the phase's strike time. A strike on a
    node that holds 1 takes its charge out of the node, one on a node that holds 0 puts it in."""
    at = STRIKE_NS[phase]
    title = ", ".join(f"{strike.node} {strike.charge_fc:g} fC" for strike in strikes) or "no strike"
    clock, data = stimulus(value, vdd)
    lines = [f"* {cell.name}, stored {value}, CLK {phase}: {title}", *header,
             f"vdd {cell.power.lower()} 0 {vdd:g}", f"vss {cell.ground.lower()} 0 0",
             f"vclk {cell.clock.lower()} 0 {clock.pwl()}", f"vdata {cell.data.lower()} 0 {data.pwl()}"]
    lines += [f"vheld_{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in sorted(cell.held.items())]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [f"cload_{port} {port} 0 {LOAD_PF:g}p" for port in cell.ports if port == cell.output.lower()]
    for index, strike in enumerate(strikes):
        ends = f"strike{index} 0" if strike.holds else f"0 strike{index}"
        lines += [f"vsense{index} {cell.node(strike.node)} strike{index} 0",
                  f"istrike{index} {ends} exp(0 {amplitude(strike.charge_fc):.6g} {at:g}n {RISE_PS:g}p {at:g}n {FALL_PS:g}p)"]
    if strikes:
        points = " ".join(f"{time:.6e} {index % 2}m" for index, time in enumerate(breakpoints(at, scale)))
        lines += [f"vbreak breaks 0 pwl(0 0 {points})", "rbreak breaks 0 1k"]
    probes = probes or cell.storage_nets
    vectors = " ".join([f"v({cell.output.lower()})"] + [f"v({cell.node(net)})" for net in probes])
    lines += [".control", "set wr_singlescale", f"tran 0.1p {END_NS:g}n 0 {MAX_STEP_PS * scale:g}p uic", f"wrdata waves.txt {vectors}"]
    for index in range(len(strikes)):
        lines += [f"meas tran charge{index} integ i(vsense{index}) from={at - CHARGE_WINDOW_NS[0]:g}n to={at + CHARGE_WINDOW_NS[1]:g}n",
                  f'echo "KU charge{index} $&charge{index}"']
    lines += ['echo "KU done 1"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# judging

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


def judge(waves, cell, value, phase, reference, vdd):
    """The outcome of one strike from the output and storage columns, held to the run without a strike."""
    times, output, *nodes = waves
    at, edge = STRIKE_NS[phase] * 1e-9, NEXT_EDGE_NS[phase] * 1e-9
    target = vdd * value
    after = [q for t, q in zip(times, output) if at + RECOVERY_NS * 1e-9 <= t <= RISE_NS * 1e-9]
    if not after:
        raise SimulationError(f"no time point between {at * 1e9 + RECOVERY_NS:g} and {RISE_NS:g} ns")
    held = all(abs(q - target) <= RAIL_SHARE * vdd for q in after)
    captured = abs(level_at(times, output, CAPTURED_NS * 1e-9) - vdd * (1 - value)) <= RAIL_SHARE * vdd
    check = at + RECOVERY_NS * 1e-9
    flipped = [net for net, column in zip(cell.storage_nets, nodes)
               if abs(level_at(times, column, check) - reference[phase][net]) > RAIL_SHARE * vdd]
    glitch = time_away(times, output, target, vdd / 2, at, edge)
    return Outcome(held and captured, flipped, glitch * 1e12)


def reference_levels(waves, cell, value, vdd, struck):
    """From the run without a strike: the level of each struck node at each strike time, and of each storage node
    RECOVERY_NS after it. The run must store the value, hold it through both phases and store its opposite."""
    times, output, *columns = waves
    by_net = dict(zip(struck, columns))
    kept = [q for t, q in zip(times, output) if STRIKE_NS["high"] * 1e-9 <= t <= RISE_NS * 1e-9]
    if not kept or any(abs(q - vdd * value) > RAIL_SHARE * vdd for q in kept):
        raise SimulationError(f"{cell.name}, stored {value}: without a strike, {cell.output} does not hold {value} "
                              f"from {STRIKE_NS['high']:g} to {RISE_NS:g} ns")
    if abs(level_at(times, output, CAPTURED_NS * 1e-9) - vdd * (1 - value)) > RAIL_SHARE * vdd:
        raise SimulationError(f"{cell.name}, stored {value}: without a strike, the edge at {RISE_NS:g} ns does not store {1 - value}")
    holds = {phase: {net: int(level_at(times, column, at * 1e-9) > vdd / 2) for net, column in by_net.items()}
             for phase, at in STRIKE_NS.items()}
    levels = {phase: {net: level_at(times, by_net[net], (at + RECOVERY_NS) * 1e-9)
                      for net in cell.storage_nets} for phase, at in STRIKE_NS.items()}
    return holds, levels


def waves_of(folder, columns):
    return read_waves(Path(folder) / "waves.txt", columns)


def reference_run(cell, value, header, vdd):
    struck = sorted(set(cell.struck) | set(cell.storage_nets))
    text = deck(cell, value, "high", [], header, vdd, probes=struck)
    where = f"{cell.name}, stored {value}, no strike"

    def collect(folder):
        return {"levels": reference_levels(waves_of(folder, len(struck) + 1), cell, value, vdd, struck)}
    return Run(where, text, ("done",), collect=collect)


def strike_run(cell, case, strikes, reference, header, vdd, scale=1.0):
    text = deck(cell, case.value, case.phase, strikes, header, vdd, scale)
    where = f"{case}, {' and '.join(f'{strike.node} {strike.charge_fc:g} fC' for strike in strikes)}"
    names = tuple(f"charge{index}" for index in range(len(strikes))) + ("done",)

    def collect(folder):
        outcome = judge(waves_of(folder, len(cell.storage_nets) + 1), cell, case.value, case.phase, reference, vdd)
        return {"outcome": outcome}
    return Run(where, text, names, collect=collect)
