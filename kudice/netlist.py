import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[kmunpf])?$", re.I)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width_nm: int
    length_nm: int
    fingers: int
    copies: int
    line: int


@dataclass
class Circuit:
    name: str
    path: Path
    ports: list
    devices: list = field(default_factory=list)
    line: int = 0

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        return sorted(found)


def value_of(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def _logical_lines(text):
    """(first line number, text) with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped.split(";")[0].split(" $ ")[0]))
    return lines


def _device(path, number, words):
    if len(words) < 6:
        raise NetlistError(f"{path}:{number}: a device needs drain, gate, source, body and model: {' '.join(words)}")
    name, drain, gate, source, body, model = words[:6]
    if model.lower() not in MODELS:
        raise NetlistError(f"{path}:{number}: device {name} is a {model}, not sg13_lv_nmos or sg13_lv_pmos")
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise NetlistError(f"{path}:{number}: device {name}: '{word}' is not a key=value parameter")
        try:
            values[key.lower()] = value_of(text)
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: device {name}: {error}") from None
    for key in ("w", "l"):
        if key not in values or values[key] <= 0:
            raise NetlistError(f"{path}:{number}: device {name} has no positive {key}")
    fingers = values.get("ng", 1)
    copies = values.get("m", 1)
    if fingers != int(fingers) or fingers < 1 or copies != int(copies) or copies < 1:
        raise NetlistError(f"{path}:{number}: device {name}: ng and m must be whole numbers of at least 1")
    return Device(name, MODELS[model.lower()], drain, gate, source, body,
                  round(values["w"] * 1e9), round(values["l"] * 1e9), int(fingers), int(copies), number)


def _read(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read {what}: {getattr(error, 'strerror', None) or error}") from None


def _lines(path, text):
    try:
        return _logical_lines(text)
    except NetlistError as error:
        raise NetlistError(f"{path}:{str(error).removeprefix('line ')}") from None


def _checked(path, circuit):
    if len(set(circuit.ports)) != len(circuit.ports):
        raise NetlistError(f"{path}:{circuit.line}: a port is named twice")
    names = [device.name for device in circuit.devices]
    for device in circuit.devices:
        if names.count(device.name) > 1:
            raise NetlistError(f"{path}:{device.line}: device {device.name} is named twice")
    return circuit


def read_cdl(path, cell=None):
    """The one subcircuit of a cell's CDL file."""
    path = Path(path)
    text = _read(path, "the schematic")

    circuit = None
    ended = False
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if circuit:
                raise NetlistError(f"{path}:{number}: a second .SUBCKT; a cell file holds one")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            circuit = Circuit(words[1], path, words[2:], line=number)
        elif keyword == ".ends":
            if not circuit or ended:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            ended = True
        elif keyword.startswith(".") or ended or not circuit:
            raise NetlistError(f"{path}:{number}: unexpected '{words[0]}'")
        elif keyword.startswith("m"):
            circuit.devices.append(_device(path, number, words))
        else:
            raise NetlistError(f"{path}:{number}: '{words[0]}' is not a MOS device; only sg13_lv_nmos and sg13_lv_pmos are drawn")

    if not circuit:
        raise NetlistError(f"{path}: no .SUBCKT")
    if not ended:
        raise NetlistError(f"{path}:{circuit.line}: .SUBCKT {circuit.name} has no .ENDS")
    if cell and circuit.name != cell:
        raise NetlistError(f"{path}:{circuit.line}: the subcircuit is {circuit.name}, not {cell}")
    return _checked(path, circuit)


def read_cdl_library(path, cell):
    """One named subcircuit of a library's CDL file, which holds many; the other subcircuits are not read."""
    path = Path(path)
    text = _read(path, "the library schematic")

    circuit = None
    ended = False
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if circuit:
                raise NetlistError(f"{path}:{number}: a second .SUBCKT {cell}, the first at line {circuit.line}")
            circuit = Circuit(cell, path, words[2:], line=number)
        elif not circuit or ended:
            continue
        elif keyword == ".subckt":
            raise NetlistError(f"{path}:{number}: a .SUBCKT inside {cell}, whose .ENDS is missing")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: unexpected '{words[0]}' in {cell}")
        elif keyword.startswith("m"):
            circuit.devices.append(_device(path, number, words))
        else:
            raise NetlistError(f"{path}:{number}: '{words[0]}' in {cell} is not a MOS device; "
                               "only sg13_lv_nmos and sg13_lv_pmos are read")

    if not circuit:
        raise NetlistError(f"{path}: no .SUBCKT {cell}; the file does not hold that cell")
    if not ended:
        raise NetlistError(f"{path}:{circuit.line}: .SUBCKT {cell} has no .ENDS")
    return _checked(path, circuit)
