import os
from pathlib import Path


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OSError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit():
    """The start-up file of every run: one thread, and the kit's compiled device models."""
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise OSError(f"{kit_folder() / 'osdi'}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def header(corner, netlist):
    models = kit_folder() / "models" / "cornerMOSlv.lib"
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            f".include {Path(netlist).resolve()}"]
