from ..simulate import spice as simulate_spice


def header(corner, netlist):
    """The kit's models, the corner and the netlist. KLU took less CPU time than ngspice's default solver on a
    flip-flop's deck, at the same time points."""
    return [*simulate_spice.header(corner, netlist), ".options klu"]


MAX_STEP_PS = (1.0, 5.0)
STEPS_PER_RAMP = 40
START_NS = 0.1
SETTLE_NS = 0.4
SETTLE_NS_PER_PF = 40.0
END_NS = 0.001
LEAKAGE_HOLD_NS = 4.0
LEAKAGE_AVERAGE_NS = 1.0


def ramp_ns(slew, thresholds):
    """Full swing time of a straight ramp whose lower-to-upper threshold time is the Liberty transition."""
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100
    return slew * thresholds["slew_derate_from_library"] / span


def window_ns(slew, load, thresholds):
    return ramp_ns(slew, thresholds) + SETTLE_NS + SETTLE_NS_PER_PF * load


def instance(cell):
    return f"xdut {' '.join(pin.name.lower() for pin in cell.pins)} {cell.name}"


def max_step_ps(slew, thresholds):
    return min(MAX_STEP_PS[1], max(MAX_STEP_PS[0], ramp_ns(slew, thresholds) * 1000 / STEPS_PER_RAMP))


def arc_deck(cell, corner, pin, output, state, turns, slew, loads, thresholds):
    """One input ramp up and back down at one transition, against each load in turn, with the other inputs held.

    turns is the output's direction when pin rises, from the function. Each load gets a window of its own."""
    vdd = corner.vdd
    ramp = ramp_ns(slew, thresholds)
    lines = [f"* {cell.name} {output} from {pin}, transition {slew:g} ns", *header(corner, cell.netlist),
             f"vdd {cell.power.lower()} 0 {vdd:g}", f"vss {cell.ground.lower()} 0 0", f"vdrive {pin.lower()} 0 0"]
    for name, value in sorted(state.items()):
        lines.append(f"vpin_{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines += held_sources(cell, vdd)
    lines += [instance(cell), f"cload {output.lower()} 0 {loads[0]:g}p", ".control"]
    for index, load in enumerate(loads):
        window = window_ns(slew, load, thresholds)
        rise_at, fall_at = START_NS, START_NS + window
        points = f"0 0 {rise_at:g}n 0 {rise_at + ramp:g}n {vdd:g} {fall_at:g}n {vdd:g} {fall_at + ramp:g}n 0"
        lines += [f"alter cload {load:g}p", f"alter @vdrive[pwl] = [ {points} ]",
                  f"tran 1p {fall_at + window:g}n 0 {max_step_ps(slew, thresholds):g}p"]
        for edge, at in (("rise", rise_at), ("fall", fall_at)):
            out = turns if edge == "rise" else OTHER[turns]
            lines += measure_edge(f"{edge}{index}", pin.lower(), output.lower(), edge, out, at, window, vdd, thresholds)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_sources(cell, vdd):
    return [f"vheld_{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in sorted(cell.held.items())]


OTHER = {"rise": "fall", "fall": "rise"}
EDGE_MEASURES = ("start", "end", "trig", "mid", "low", "high", "supply", "input", "rest")


def measure_edge(tag, pin, output, edge, out, at, window, vdd, thresholds):
    """Measures of one input edge, the output moving in direction out."""
    end = at + window - END_NS
    level = {key: vdd * thresholds[f"{key}_{direction}"] / 100 for key, direction in
             (("input_threshold_pct", edge), ("output_threshold_pct", out), ("slew_lower_threshold_pct", out),
              ("slew_upper_threshold_pct", out))}
    lines = [
        f"meas tran start_{tag} find v({output}) at={at:g}n",
        f"meas tran end_{tag} find v({output}) at={end:g}n",
        f"meas tran trig_{tag} when v({pin})={level['input_threshold_pct']:g} {edge}=1 td={at:g}n",
        f"meas tran mid_{tag} when v({output})={level['output_threshold_pct']:g} {out}=1 td={at:g}n",
        f"meas tran low_{tag} when v({output})={level['slew_lower_threshold_pct']:g} {out}=1 td={at:g}n",
        f"meas tran high_{tag} when v({output})={level['slew_upper_threshold_pct']:g} {out}=1 td={at:g}n",
        f"meas tran supply_{tag} integ i(vdd) from={at:g}n to={end:g}n",
        f"meas tran input_{tag} integ i(vdrive) from={at:g}n to={end:g}n",
        f"meas tran rest_{tag} find i(vdd) at={end:g}n",
    ]
    return lines + [f'echo "KU {name}_{tag} $&{name}_{tag}"' for name in EDGE_MEASURES]


def edge_names(loads):
    return tuple(f"{name}_{edge}{index}" for index in range(len(loads)) for edge in ("rise", "fall") for name in EDGE_MEASURES)


def leakage_deck(cell, corner, states):
    """Each input state held in turn; the current of every source is averaged over the end of each hold."""
    vdd = corner.vdd
    hold, ramp = LEAKAGE_HOLD_NS, 0.01
    lines = [f"* {cell.name} leakage", *header(corner, cell.netlist), f"vdd {cell.power.lower()} 0 {vdd:g}",
             f"vss {cell.ground.lower()} 0 0"]
    for pin in cell.inputs:
        points = []
        for index, state in enumerate(states):
            level = vdd * state[pin]
            points += [f"{index * hold + (ramp if index else 0):g}n {level:g}", f"{(index + 1) * hold:g}n {level:g}"]
        lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    lines += held_sources(cell, vdd)
    lines += [instance(cell), ".control", f"tran 1p {len(states) * hold:g}n 0 10p"]
    for index in range(len(states)):
        end, start = (index + 1) * hold, (index + 1) * hold - LEAKAGE_AVERAGE_NS
        for source, tag in [("vdd", f"leak{index}")] + [(f"vpin_{pin.lower()}", f"leak{index}_{pin.lower()}") for pin in cell.inputs]:
            lines += [f"meas tran {tag} avg i({source}) from={start:g}n to={end:g}n", f'echo "KU {tag} $&{tag}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_names(cell, states):
    return tuple(f"leak{index}{suffix}" for index in range(len(states)) for suffix in [""] + [f"_{pin.lower()}" for pin in cell.inputs])
