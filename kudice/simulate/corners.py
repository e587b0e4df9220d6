import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/kudice.limits.toml"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C", "ss": "sg13g2_stdcell_slow_1p08V_125C"}


class CornerError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"kudice_{self.name}_{volts}V_{degrees}C"

    @property
    def kit_liberty(self):
        if self.name not in KIT_LIBERTY:
            raise CornerError(f"corner {self.name} has no kit Liberty file to take its index values from")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CornerError("PDK_ROOT is not set")
        return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{KIT_LIBERTY[self.name]}.lib"


def load_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: a [[corner]] needs name, process, vdd and temp: {entry}") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners
