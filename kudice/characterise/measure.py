from dataclasses import dataclass

SETTLED = 0.02


class MeasureError(ValueError):
    pass


@dataclass
class Edge:
    """One output edge in Liberty units: ns, pJ and pF."""
    output: str
    delay: float
    transition: float
    energy: float
    input_capacitance: float


def edge_figures(found, tag, edge, out, vdd, load_pf, window_ns, derate, where):
    """Delay, transition, internal energy and input capacitance of one input edge.

    The internal energy is what VDD gives over the window, less the leakage at its end over the same time and,
    on a rising output, the C V^2 that the load takes from VDD."""
    start, end = found[f"start_{tag}"], found[f"end_{tag}"]
    target = vdd if out == "rise" else 0.0
    other = vdd - target
    if abs(start - other) > SETTLED * vdd:
        raise MeasureError(f"{where}: the output starts at {start:.4g} V, not at its rail {other:g} V")
    if abs(end - target) > SETTLED * vdd:
        raise MeasureError(f"{where}: the output is at {end:.4g} V at the end of the window, not at {target:g} V")
    low, high = found[f"low_{tag}"], found[f"high_{tag}"]
    if (high < low) != (out == "fall"):
        raise MeasureError(f"{where}: the output crosses its slew thresholds in the wrong order for a {out}")
    delay = (found[f"mid_{tag}"] - found[f"trig_{tag}"]) * 1e9
    transition = abs(high - low) * 1e9 / derate

    supplied = -found[f"supply_{tag}"] * vdd
    leaking = -found[f"rest_{tag}"] * vdd * window_ns * 1e-9
    load = load_pf * 1e-12 * vdd * vdd if out == "rise" else 0.0
    energy = (supplied - leaking - load) * 1e12

    charge = -found[f"input_{tag}"] if edge == "rise" else found[f"input_{tag}"]
    if charge <= 0:
        raise MeasureError(f"{where}: the input takes {charge:.4g} C on its {edge}, not a positive charge")
    return Edge(out, delay, transition, energy, charge / vdd * 1e12)


def worst(tables):
    """The greatest value at each point over several tables of the same shape, such as the side states of one arc."""
    if not tables:
        raise MeasureError("no table to take the worst of")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise MeasureError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(len(row))] for i, row in enumerate(tables[0])]


def spread(values):
    """(mean, least, greatest) of a list of values."""
    if not values:
        raise MeasureError("no value")
    return sum(values) / len(values), min(values), max(values)
