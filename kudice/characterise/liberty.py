import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from .search import CRITERION, RESOLUTION_NS

TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\\n]|\\.)*"|\\\r?\n|[{}();:,]|[^\s{}();:,"]+|\s+', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def one(self, kind, name=None, where=""):
        group = self.find(kind, name)
        if group is None:
            raise LibertyError(f"{where}{self.kind} {self.name} (line {self.line}) has no {kind} {name or ''}".rstrip())
        return group

    def number(self, key, where=""):
        text = self.attributes.get(key)
        try:
            return float(text)
        except (TypeError, ValueError):
            raise LibertyError(f"{where}{self.kind} {self.name} (line {self.line}): {key} is {text!r}, not a number") from None


def _tokens(text, path):
    line, position = 1, 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:match.start()][:20]!r}")
        token = match.group()
        position = match.end()
        if token.startswith("/*") and not (len(token) >= 4 and token.endswith("*/")):
            raise LibertyError(f"{path}:{line}: a comment that is never closed")
        if not token.isspace() and not token.startswith(("/*", "//", "\\")):
            yield token, line
        line += token.count("\n")
    if position != len(text):
        raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, path="<liberty>"):
    """The library group of a Liberty text; any syntax fault names the file and line."""
    tokens = list(_tokens(text, path))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            last = tokens[-1][1] if tokens else 1
            raise LibertyError(f"{path}:{last}: ends early{f', where {expected!r} was expected' if expected else ''}")
        token, line = tokens[index]
        if expected and token != expected:
            raise LibertyError(f"{path}:{line}: {expected!r} expected, found {token!r}")
        index += 1
        return token, line

    def arguments():
        words = []
        while True:
            token, line = take()
            if token == ")":
                return words
            if token in "{};:":
                raise LibertyError(f"{path}:{line}: {token!r} inside parentheses")
            if token != ",":
                words.append(_unquote(token))

    def body(group):
        while True:
            token, line = take()
            if token == "}":
                return
            if token in "{}();:,":
                raise LibertyError(f"{path}:{line}: a name was expected, found {token!r}")
            name = token
            following, line = take()
            if following == ":":
                words = []
                while True:
                    token, at = take()
                    if token == ";":
                        break
                    if token in "{}" or at != line:
                        raise LibertyError(f"{path}:{line}: attribute {name} has no ';'")
                    words.append(_unquote(token))
                if not words:
                    raise LibertyError(f"{path}:{line}: attribute {name} has no value")
                group.attributes[name] = " ".join(words)
            elif following == "(":
                words = arguments()
                token, at = take()
                if token == "{":
                    child = Group(name, words, line)
                    body(child)
                    group.groups.append(child)
                elif token == ";":
                    group.complex.setdefault(name, []).append(words)
                else:
                    raise LibertyError(f"{path}:{at}: ';' or '{{' expected after {name}(...), found {token!r}")
            else:
                raise LibertyError(f"{path}:{line}: ':' or '(' expected after {name}, found {following!r}")

    token, line = take()
    if token != "library":
        raise LibertyError(f"{path}:{line}: a Liberty file starts with library(...), not {token!r}")
    take("(")
    top = Group("library", arguments(), line)
    take("{")
    body(top)
    if index != len(tokens):
        raise LibertyError(f"{path}:{tokens[index][1]}: text after the library group")
    return top


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    return parse(text, path)


def numbers(text, where):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, slew, load):
        """The value at a point inside the index, bilinear between entries; a point outside is refused."""
        for value, index, what in ((slew, self.index_1, "input transition"), (load, self.index_2, "load")):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{what} {value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
        i, k, fi = _bracket(self.index_1, slew)
        j, m, fj = _bracket(self.index_2, load)
        values = self.values
        return ((1 - fi) * ((1 - fj) * values[i][j] + fj * values[i][m])
                + fi * ((1 - fj) * values[k][j] + fj * values[k][m]))


def _bracket(index, value):
    """(entry below, entry above, share of the way between) of a value inside an index."""
    if len(index) == 1:
        return 0, 0, 0.0
    at = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return at, at + 1, (value - index[at]) / (index[at + 1] - index[at])


def table(group, library, where=""):
    """A lookup table group, its index taken from the group or else from its template."""
    template = library.find("lu_table_template", group.name) or library.find("power_lut_template", group.name)
    index = {}
    for key in ("index_1", "index_2"):
        source = group.complex.get(key) or (template.complex.get(key) if template else None)
        if source:
            index[key] = numbers(" ".join(source[0]), f"{where}{group.kind} index")
    if "index_1" not in index or "values" not in group.complex:
        raise LibertyError(f"{where}{group.kind} (line {group.line}) has no index or no values")
    rows = [numbers(row, f"{where}{group.kind} values (line {group.line})") for row in group.complex["values"][0]]
    if "index_2" not in index:
        # a table of one variable is written as one row
        index["index_2"] = [0.0]
        rows = [[value] for row in rows for value in row]
    if len(rows) != len(index["index_1"]) or any(len(row) != len(index["index_2"]) for row in rows):
        raise LibertyError(f"{where}{group.kind} (line {group.line}) has {len(rows)} rows for an index of "
                           f"{len(index['index_1'])} by {len(index['index_2'])}")
    return Table(index["index_1"], index["index_2"], rows)


CONSTRAINT = "ku_constraint_4x4"
PULSE = "ku_mpw_constraint_4"
PASSIVE = "passive_POWER_7x1ds1"
UNITS = [("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"'),
         ("leakage_power_unit", '"1pW"')]
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def _number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _index(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(kind, template, values, rows, columns, pad):
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({_index(rows)});", f"{pad}  index_2 ({_index(columns)});",
             f"{pad}  values ( \\"]
    texts = [", ".join(_number(value) for value in row) for row in values]
    lines += [f'{pad}    "{text}"' + (", \\" if at < len(texts) - 1 else " \\") for at, text in enumerate(texts)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def _row(kind, template, values, index, pad):
    row = ", ".join(_number(value) for value in values)
    return [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({_index(index)});", f'{pad}  values ("{row}");', f"{pad}}}"]


def _supplies(cell, pad):
    return [f"{pad}pg_pin ({cell.power}) {{", f"{pad}  pg_type : primary_power;", f"{pad}  voltage_name : {cell.power};", f"{pad}}}",
            f"{pad}pg_pin ({cell.ground}) {{", f"{pad}  pg_type : primary_ground;", f"{pad}  voltage_name : {cell.ground};", f"{pad}}}"]


def write_library(corner, grid, figures, templates, command):
    """Liberty text of one corner: the kit's units, thresholds and index values, and every cell's figures."""
    name = corner.library
    delay, power = templates
    lines = [f"/* generated by {command}; edit the cell sources, not this file */"]
    if any(found.constraints for found in figures):
        lines.append(f"/* {CRITERION} */")
    for found in figures:
        lines += _between(found, corner)
    lines += [f"library ({name}) {{",
             "  delay_model : table_lookup;", "  capacitive_load_unit (1, pf);"]
    lines += [f"  {key} : {value};" for key, value in UNITS]
    lines += [f"  {key} : {_number(value)};" for key, value in sorted(grid.thresholds.items())]
    lines += [f"  nom_process : 1;", f"  nom_temperature : {_number(corner.temp)};", f"  nom_voltage : {_number(corner.vdd)};",
              f"  default_max_transition : {_number(grid.max_transition)};", f"  default_max_capacitance : {_number(grid.max_capacitance)};",
              f"  voltage_map (VDD, {_number(corner.vdd)});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {_number(corner.temp)};",
              f"    voltage : {_number(corner.vdd)};", "  }", f"  default_operating_conditions : {name};"]
    for kind, template, variable in (("lu_table_template", delay, "input_net_transition"), ("power_lut_template", power, "input_transition_time")):
        lines += [f"  {kind} ({template}) {{", f"    variable_1 : {variable};", "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_index(grid.slews)});", f"    index_2 ({_index(grid.loads)});", "  }"]
    if any(found.constraints for found in figures):
        lines += [f"  lu_table_template ({CONSTRAINT}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", f"    index_1 ({_index(grid.data_slews)});",
                  f"    index_2 ({_index(grid.clock_slews)});", "  }",
                  f"  lu_table_template ({PULSE}) {{", "    variable_1 : constrained_pin_transition;",
                  f"    index_1 ({_index(grid.pulse_slews)});", "  }",
                  f"  power_lut_template ({PASSIVE}) {{", "    variable_1 : input_transition_time;", f"    index_1 ({_index(grid.slews)});", "  }"]
    for found in figures:
        lines += _cell(found, grid, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _between(found, corner):
    """Header lines of a cell's constraint tables: how far the table's bilinear value is from a search between its
    points, and the entries raised so that none is short."""
    lines = []
    for name, rows in found.between.items():
        if not rows:
            continue
        listed = ", ".join(f"{data:g}/{clock:g}: {-short * 1000:+.1f}" for data, clock, _, short in rows)
        largest = max(rows, key=lambda row: abs(row[3]))[3]
        text = (f"/* {found.cell.name} {corner.name} {name} between points (transitions ns: interpolated less searched ps) "
                f"{listed}; largest {-largest * 1000:+.1f} ps")
        raised = found.raised.get(name, [])
        if raised:
            text += (f"; {len(raised)} entries raised by up to {max(by for _, _, by in raised) * 1000:.1f} ps, so that no "
                     f"value between points is short of its search by more than {RESOLUTION_NS * 1000:g} ps")
        lines.append(text + " */")
    return lines


def _cell(found, grid, templates):
    cell = found.cell
    delay, power = templates
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};"]
    if not cell.inputs and not cell.outputs:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if found.leakage:
        lines.append(f"    cell_leakage_power : {_number(sum(value for _, value in found.leakage) / len(found.leakage))};")
        for state, value in found.leakage:
            # no related_pg_pin, because a high input's gate leakage is part of the figure
            lines += ["    leakage_power () {", f"      value : {_number(value)};", f'      when : "{state}";', "    }"]
    lines += _supplies(cell, "    ")
    if cell.ff:
        lines += [f"    ff ({cell.ff.state}, {cell.ff.state}N) {{", f'      clocked_on : "{cell.ff.clocked_on}";',
                  f'      next_state : "{cell.ff.next_state}";', "    }"]
    for pin in cell.inputs:
        rise, fall = found.capacitance[pin]["rise"], found.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in found.pulse_widths:
            lines.append("      clock : true;")
        lines += [f'      related_power_pin : "{cell.power}";',
                  f'      related_ground_pin : "{cell.ground}";', f"      max_transition : {_number(grid.max_transition)};",
                  f"      capacitance : {_number((rise[0] + fall[0]) / 2)};",
                  f"      rise_capacitance : {_number(rise[0])};", f"      rise_capacitance_range ({_number(rise[1])}, {_number(rise[2])});",
                  f"      fall_capacitance : {_number(fall[0])};", f"      fall_capacitance_range ({_number(fall[1])}, {_number(fall[2])});"]
        for constraint in found.constraints:
            if constraint.pin != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{constraint.related}";', f"        timing_type : {constraint.timing_type};"]
            for kind in ("rise_constraint", "fall_constraint"):
                lines += _table(kind, CONSTRAINT, constraint.tables[kind], grid.data_slews, grid.clock_slews, "        ")
            lines.append("      }")
        if pin in found.pulse_widths:
            lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
            for kind in ("rise_constraint", "fall_constraint"):
                lines += _row(kind, PULSE, found.pulse_widths[pin][kind], grid.pulse_slews, "        ")
            lines.append("      }")
        for condition, rise_power, fall_power in found.pin_power.get(pin, []):
            lines.append("      internal_power () {")
            if condition:
                lines.append(f'        when : "{condition}";')
            lines.append(f'        related_pg_pin : "{cell.power}";')
            lines += _row("rise_power", PASSIVE, rise_power, grid.slews, "        ")
            lines += _row("fall_power", PASSIVE, fall_power, grid.slews, "        ")
            lines.append("      }")
        lines.append("    }")
    for output in cell.outputs:
        lines += [f"    pin ({output.name}) {{", "      direction : output;", f'      function : "{output.function}";',
                  f'      related_power_pin : "{cell.power}";', f'      related_ground_pin : "{cell.ground}";',
                  f"      min_capacitance : {_number(grid.loads[0])};", f"      max_capacitance : {_number(grid.max_capacitance)};"]
        for arc in found.arcs:
            if arc.output != output.name:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.timing_type};"]
            for kind in TIMING_TABLES:
                lines += _table(kind, delay, arc.tables[kind], grid.slews, grid.loads, "        ")
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";',
                      f'        related_pg_pin : "{cell.power}";']
            for kind in POWER_TABLES:
                lines += _table(kind, power, arc.tables[kind], grid.slews, grid.loads, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
