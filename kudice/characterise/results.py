import dataclasses
import hashlib
import json
import math
import re
import typing
from pathlib import Path

from ..files import write_text
from . import figures as figures_module
from .characterise import CharacteriseError
from .corners import DELAY_TEMPLATE, POWER_TEMPLATE
from .figures import Figures
from .liberty import LibertyError, parse, table, write_library

FIELDS = ("cell", "corner", "netlist", "netlist_sha256", "runs", "seconds", "figures")
# a tuple and a dataclass record are kept as objects under these keys, which no pin or table name starts with
TUPLE, RECORD = "@tuple", "@dataclass"


@dataclasses.dataclass
class Result:
    figures: Figures
    runs: int
    seconds: float
    netlist_sha256: str


def result_path(folder, cell, corner):
    return Path(folder) / cell / f"{corner}.json"


def netlist_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the extracted netlist: {error.strerror}") from None


def figure_fields():
    return [field for field in dataclasses.fields(Figures) if field.name != "cell"]


def result_text(figures, corner, runs, seconds, digest):
    """Every figure of one cell at one corner as JSON, with its runs, its seconds of simulation and the digest of the
    netlist it was measured on."""
    cell = figures.cell
    where = f"{cell.name} {corner.name}"
    document = {"cell": cell.name, "corner": dataclasses.asdict(corner), "netlist": str(cell.netlist), "netlist_sha256": digest,
                "runs": runs, "seconds": round(seconds, 3),
                "figures": {field.name: encoded(getattr(figures, field.name), f"{where}: {field.name}") for field in figure_fields()}}
    return laid_out(document, "") + "\n"


def laid_out(value, pad):
    """JSON with a row of numbers on one line."""
    inner = pad + " "
    if isinstance(value, dict) and value:
        return "{\n" + ",\n".join(f"{inner}{json.dumps(key)}: {laid_out(item, inner)}" for key, item in value.items()) + f"\n{pad}}}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        return "[\n" + ",\n".join(f"{inner}{laid_out(item, inner)}" for item in value) + f"\n{pad}]"
    return json.dumps(value, allow_nan=False)


def write_result(path, figures, corner, runs, seconds, digest):
    write_text(path, result_text(figures, corner, runs, seconds, digest))


def encoded(value, where):
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        kind = type(value)
        if getattr(figures_module, kind.__name__, None) is not kind:
            raise CharacteriseError(f"{where}: a {kind.__name__} is not a record of figures.py, so a result file cannot keep it")
        return {RECORD: kind.__name__, **{field.name: encoded(getattr(value, field.name), f"{where}.{field.name}")
                                          for field in dataclasses.fields(value)}}
    if isinstance(value, tuple):
        return {TUPLE: [encoded(item, f"{where}[{index}]") for index, item in enumerate(value)]}
    if isinstance(value, list):
        return [encoded(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if isinstance(value, dict):
        for key in value:
            if not isinstance(key, str) or key.startswith("@"):
                raise CharacteriseError(f"{where}: the key {key!r} is not a name, so a result file cannot keep it")
        return {key: encoded(item, f"{where}.{key}") for key, item in value.items()}
    if isinstance(value, float) and not math.isfinite(value):
        raise CharacteriseError(f"{where}: {value} is not a figure")
    if value is None or isinstance(value, (str, int, float)):
        return value
    raise CharacteriseError(f"{where}: a {type(value).__name__} is not a figure, so a result file cannot keep it")


def read_result(path, cell, corner, grid):
    """The figures of one cell at one corner from its result file, checked against the cell, the corner and its netlist
    and by writing them as Liberty; a missing or garbled file is refused with its name."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no results of {cell.name} at {corner.name} "
                                f"(python3 -m kudice.characterise results {cell.name})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    try:
        document = json.loads(text, parse_constant=refused)
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}:{error.lineno}: not JSON: {error.msg}") from None
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not isinstance(document, dict):
        raise CharacteriseError(f"{path}: not a JSON object")
    for key in FIELDS:
        if key not in document:
            raise CharacteriseError(f"{path}: no {key}")
    unknown = sorted(set(document) - set(FIELDS))
    if unknown:
        raise CharacteriseError(f"{path}: an unknown field {unknown[0]}")
    if document["cell"] != cell.name:
        raise CharacteriseError(f"{path}: results of {document['cell']!r}, not of {cell.name}")
    if document["corner"] != dataclasses.asdict(corner):
        raise CharacteriseError(f"{path}: measured at the corner {document['corner']}, not at {dataclasses.asdict(corner)} "
                                "of the limits (characterise the cell again)")
    digest = netlist_digest(cell.netlist)
    if document["netlist_sha256"] != digest:
        raise CharacteriseError(f"{path}: measured on a netlist of SHA-256 {str(document['netlist_sha256'])[:16]}, but "
                                f"{cell.netlist} is now {digest[:16]} (characterise the cell again)")
    runs, seconds = document["runs"], document["seconds"]
    if type(runs) is not int or runs < 0:
        raise CharacteriseError(f"{path}: runs is {runs!r}, not a count")
    if type(seconds) not in (int, float) or seconds < 0:
        raise CharacteriseError(f"{path}: seconds is {seconds!r}, not a time")
    found = document["figures"]
    if not isinstance(found, dict):
        raise CharacteriseError(f"{path}: figures is a {kind_of(found)}, not an object")
    values = {}
    for field in figure_fields():
        if field.name not in found:
            raise CharacteriseError(f"{path}: figures have no {field.name}")
        value = decoded(found[field.name], f"figures.{field.name}", path)
        default = field.default_factory() if field.default_factory is not dataclasses.MISSING else field.default
        if default is not dataclasses.MISSING and default is not None and not fits(value, type(default)):
            raise CharacteriseError(f"{path}: figures.{field.name} is a {kind_of(value)}, not a {type(default).__name__}")
        values[field.name] = value
    unknown = sorted(set(found) - set(values))
    if unknown:
        raise CharacteriseError(f"{path}: figures have an unknown field {unknown[0]}")
    figures = Figures(cell, **values)
    written(figures, corner, grid, path)
    return Result(figures, runs, seconds, digest)


def refused(constant):
    raise ValueError(f"{constant} is not a figure")


def kind_of(value):
    return {dict: "object", list: "list", str: "text", type(None): "null"}.get(type(value), type(value).__name__)


def fits(value, kind):
    if kind is float:
        return type(value) in (int, float)
    return isinstance(value, kind) and not (kind is int and isinstance(value, bool))


def decoded(value, where, path):
    if isinstance(value, list):
        return [decoded(item, f"{where}[{index}]", path) for index, item in enumerate(value)]
    if not isinstance(value, dict):
        return value
    if TUPLE in value:
        if set(value) != {TUPLE} or not isinstance(value[TUPLE], list):
            raise CharacteriseError(f"{path}: {where}: {TUPLE} stands alone and holds a list")
        return tuple(decoded(item, f"{where}[{index}]", path) for index, item in enumerate(value[TUPLE]))
    if RECORD in value:
        return record(value, where, path)
    tags = [key for key in value if key.startswith("@")]
    if tags:
        raise CharacteriseError(f"{path}: {where}: an unknown tag {tags[0]}")
    return {key: decoded(item, f"{where}.{key}", path) for key, item in value.items()}


def record(value, where, path):
    """A dataclass of figures.py from its fields, each checked against its annotation where that is a class."""
    name = value[RECORD]
    kind = getattr(figures_module, name, None) if isinstance(name, str) else None
    if not (isinstance(kind, type) and dataclasses.is_dataclass(kind)) or kind is Figures:
        raise CharacteriseError(f"{path}: {where}: {name!r} is not a record of figures.py")
    where = f"{where} ({name})"
    try:
        hints = typing.get_type_hints(kind)
    except (NameError, TypeError):
        hints = {}
    fields = {}
    for field in dataclasses.fields(kind):
        if field.name not in value:
            if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING:
                raise CharacteriseError(f"{path}: {where}: no {field.name}")
            continue
        item = decoded(value[field.name], f"{where}.{field.name}", path)
        hint = hints.get(field.name)
        if isinstance(hint, type) and hint is not object and not fits(item, hint):
            raise CharacteriseError(f"{path}: {where}.{field.name} is a {kind_of(item)}, not a {hint.__name__}")
        fields[field.name] = item
    unknown = sorted(set(value) - {RECORD} - {field.name for field in dataclasses.fields(kind)})
    if unknown:
        raise CharacteriseError(f"{path}: {where}: an unknown field {unknown[0]}")
    return kind(**fields)


def written(figures, corner, grid, path):
    """Refuse figures that the Liberty writer cannot write, or whose tables do not fit their index."""
    # the writer is the one judge of the shape of every figure, the fields that later code adds included, so a shape
    # that it trips on, or a table that does not fit its index, is a fault of the file
    try:
        text = write_library(corner, grid, [figures], (DELAY_TEMPLATE, POWER_TEMPLATE), "a check of a result file")
        library = parse(text, path)
    except (AttributeError, IndexError, KeyError, TypeError, ValueError, LibertyError) as error:
        raise CharacteriseError(f"{path}: the figures do not make a Liberty cell ({type(error).__name__}: {error})") from None
    groups = [(group, f"{group.kind} {group.name}".strip()) for group in library.groups]
    while groups:
        group, trail = groups.pop()
        groups += [(child, f"{trail}, {child.kind} {child.name}".strip()) for child in group.groups]
        if "values" in group.complex:
            try:
                table(group, library)
            except LibertyError as error:
                # the line is one of the Liberty text made for the check, which no one sees
                said = re.sub(r" \(line \d+\)", "", str(error))
                raise CharacteriseError(f"{path}: {trail}: the table does not fit its index: {said}") from None
