from .. import function
from . import liberty

# each specify delay is the Liberty entry at the second input transition (0.0966 ns) and the second load (0.0234 pF)
SPECIFY_POINT = (1, 1)
# setup and hold are read between table entries at this transition of the data pin and of the clock, in ns
CONSTRAINT_POINT = (0.0966, 0.0966)


def specify_delays(library, cell_group, output, point=SPECIFY_POINT, where=None):
    """(related pin, rise delay, fall delay) in ns of each timing arc of one output pin."""
    where = where or f"{cell_group.name} {output}: "
    pin = cell_group.one("pin", output, where)
    found = []
    for timing in pin.all("timing"):
        related = timing.attributes.get("related_pin")
        if not related:
            raise liberty.LibertyError(f"{where}a timing group (line {timing.line}) has no related_pin")
        delays = []
        for kind in ("cell_rise", "cell_fall"):
            table = liberty.table(timing.one(kind, where=where), library, where)
            row, column = point
            if row >= len(table.index_1) or column >= len(table.index_2):
                raise liberty.LibertyError(f"{where}{kind} has no entry at index ({row}, {column})")
            delays.append(table.values[row][column])
        found.append((related, *delays))
    return found


def clock(ff):
    """(posedge or negedge, pin) of an ff group's clocked_on: a pin's rising edge, or its falling edge under a '!'."""
    tree = function.parse(ff.clocked_on)
    if tree[0] == "pin":
        return "posedge", tree[1]
    if tree[0] == "not" and tree[1][0] == "pin":
        return "negedge", tree[1][1]
    raise function.FunctionError(f"clocked_on {ff.clocked_on!r} is neither a pin nor a pin's inverse")


def clock_edge(ff):
    """The Verilog event of an ff group's clocked_on."""
    return " ".join(clock(ff))


def timing_of(pin, related, timing_type, path, cell_name):
    """The one timing group of a pin with this related pin and timing type."""
    found = [timing for timing in pin.all("timing")
             if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type]
    if not found:
        raise liberty.LibertyError(f"{path}:{pin.line}: {cell_name}: pin {pin.name} has no {timing_type} timing group from {related}")
    if len(found) > 1:
        raise liberty.LibertyError(f"{path}:{found[1].line}: {cell_name}: pin {pin.name} has a second {timing_type} timing group "
                                   f"from {related}")
    return found[0]


def constraint(library, timing, point, path, cell_name):
    """The greater of a timing group's rise_constraint and fall_constraint at (data transition, clock transition), bilinear
    between entries."""
    values = []
    for kind in ("rise_constraint", "fall_constraint"):
        group = timing.find(kind)
        if group is None:
            raise liberty.LibertyError(f"{path}:{timing.line}: {cell_name}: the {timing.attributes.get('timing_type')} group has no {kind}")
        table = liberty.table(group, library, f"{path}: {cell_name}: ")
        for value, index, what in zip(point, (table.index_1, table.index_2), ("data transition", "clock transition")):
            if not index[0] <= value <= index[-1]:
                raise liberty.LibertyError(f"{path}:{group.line}: {cell_name}: {what} {value:g} ns lies outside the {kind} index "
                                           f"{index[0]:g} to {index[-1]:g} ns")
        values.append(table.at(*point))
    return max(values)


def _flop_specify(cell, library, group, path):
    """The specify lines of a cell with an ff group: a path from the clock edge to each output, and the setup and hold of
    each input that the stored state takes."""
    edge, clock_pin = clock(cell.ff)
    word = {"posedge": "rising", "negedge": "falling"}[edge]
    data = function.verilog(function.parse(cell.ff.next_state))
    lines = []
    for output in cell.outputs:
        if output.tree == ("pin", cell.ff.state):
            polarity = "+"
        elif output.tree == ("not", ("pin", cell.ff.state)):
            polarity = "-"
        else:
            raise liberty.LibertyError(f"{path}: {cell.name}: output {output.name} is {output.function}, "
                                       f"neither the state {cell.ff.state} nor its inverse")
        pin = group.one("pin", output.name, f"{path}: {cell.name}: ")
        timing_of(pin, clock_pin, f"{word}_edge", path, cell.name)
        for timing in pin.all("timing"):
            if timing.attributes.get("timing_type") != f"{word}_edge" or timing.attributes.get("related_pin") != clock_pin:
                raise liberty.LibertyError(f"{path}:{timing.line}: {cell.name}: output {output.name} has a timing group other than "
                                           f"{word}_edge from {clock_pin}, which the model does not write")
        [(_, rise, fall)] = specify_delays(library, group, output.name, where=f"{path}: {cell.name} {output.name}: ")
        lines.append(f"    ({edge} {clock_pin} => ({output.name} {polarity}: {data})) = ({rise:.4f}, {fall:.4f});")
    stored = function.pins(function.parse(cell.ff.next_state))
    for name in [name for name in cell.inputs if name in stored]:
        pin = group.one("pin", name, f"{path}: {cell.name}: ")
        setup, hold = (constraint(library, timing_of(pin, clock_pin, f"{kind}_{word}", path, cell.name), CONSTRAINT_POINT, path, cell.name)
                       for kind in ("setup", "hold"))
        lines.append(f"    $setuphold({edge} {clock_pin}, {name}, {setup:.4f}, {hold:.4f});")
    return lines


def module(cell, library, path="the Liberty file"):
    """A Verilog model of one cell: its function and, from the Liberty file read from path, a delay per arc, and the setup
    and hold of a flip-flop. With no library, the function alone: the model of a cell that is not characterised yet."""
    signals = [pin.name for pin in cell.pins if pin.use not in ("power", "ground")]
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ({', '.join(signals)});"]
    lines += [f"  input {name};" for name in cell.inputs]
    lines += [f"  output {output.name};" for output in cell.outputs]
    if cell.ff:
        lines.append(f"  reg {cell.ff.state};")
    if cell.outputs or cell.ff:
        lines.append("")
    if cell.ff:
        lines.append(f"  always @({clock_edge(cell.ff)}) {cell.ff.state} <= {function.verilog(function.parse(cell.ff.next_state))};")
    lines += [f"  assign {output.name} = {function.verilog(output.tree)};" for output in cell.outputs]
    if library is not None:
        group = library.find("cell", cell.name)
        if group is None:
            raise liberty.LibertyError(f"{path}: no cell {cell.name}")
        if cell.ff:
            specify = _flop_specify(cell, library, group, path)
        else:
            specify = [f"    ({related} => {output.name}) = ({rise:.4f}, {fall:.4f});" for output in cell.outputs
                       for related, rise, fall in specify_delays(library, group, output.name, where=f"{path}: {cell.name} {output.name}: ")]
        if specify:
            lines += ["", "  specify", *specify, "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_model(cell, library, source, command, path="the Liberty file"):
    head = f"// generated by {command} from {source}; edit the cell sources, not this file\n"
    if library is None:
        head += "// its function alone, with no delays: the cell is not characterised yet\n"
    return head + module(cell, library, path)
