import argparse
import sys
from pathlib import Path

from ..cellspec import CellSpecError
from ..files import write_text
from ..netlist import NetlistError
from .characterise import CharacteriseError, characterise, load_cell
from .corners import DELAY_TEMPLATE, POWER_TEMPLATE, CornerError, kit_grid, load_corners
from ..function import FunctionError
from .liberty import LibertyError, read, write_library
from .measure import MeasureError
from .pool import Pool, SimulationError
from .sequential import SearchError
from .datasheet import Source, comparison_library, page, picture
from .verilog import write_model

FAULTS = (CellSpecError, CharacteriseError, CornerError, FunctionError, LibertyError, MeasureError, NetlistError, SearchError, SimulationError, OSError)


def write_all(texts):
    """Write every file only once all of them are made."""
    for path, text in texts.items():
        write_text(path, text)


def each_cell(names, work):
    """work(name) for every cell apart: the results of the cells that succeed, and a line naming each that fails."""
    done, failures = {}, []
    for name in names:
        try:
            done[name] = work(name)
        except FAULTS as error:
            failures.append(f"{name}: {error}")
    return done, failures


def lib(args):
    corners = load_corners(args.limits)
    outputs = {corner.name: Path(args.out) / f"{corner.library}.lib" for corner in corners}
    for path in outputs.values():
        path.unlink(missing_ok=True)

    cells, failures = each_cell(args.cells, lambda name: load_cell(name, args.sources, args.extracted, args.lef))
    if not cells:
        return failures
    grids = {corner.name: kit_grid(corner) for corner in corners}
    found = characterise(list(cells.values()), corners, grids, Pool(args.runs, args.workers))
    command = "make lib (python3 -m kudice.characterise lib)"
    write_all({outputs[corner.name]: write_library(corner, grids[corner.name], found[corner.name], (DELAY_TEMPLATE, POWER_TEMPLATE), command)
               for corner in corners})
    for corner in corners:
        print(f"kudice.characterise: wrote {outputs[corner.name]} ({len(cells)} cells)")
    return failures


def verilog(args):
    outputs = {name: Path(args.out) / f"{name}.v" for name in args.cells}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    library = None if args.functional else read(args.liberty)
    command = f"make verilog (python3 -m kudice.characterise verilog{' --functional' if args.functional else ''})"

    def model(name):
        cell = load_cell(name, args.sources, args.extracted, args.lef)
        if library is not None and library.find("cell", name) is None:
            raise CharacteriseError(f"{args.liberty} has no cell {name}, which is not characterised yet; "
                                    "--functional writes a model of its function alone")
        text = write_model(cell, library, f"{name}.yaml" if args.functional else Path(args.liberty).name, command, args.liberty)
        write_text(outputs[name], text)

    written, failures = each_cell(args.cells, model)
    print(f"kudice.characterise: wrote {len(written)} Verilog models to {args.out}")
    return failures


def datasheets(args):
    out = Path(args.out)
    outputs = {name: (out / f"{name}.md", out / f"{name}.png") for name in args.cells}
    for paths in outputs.values():
        for path in paths:
            path.unlink(missing_ok=True)
    corners = load_corners(args.limits)
    libraries, benches, kits = {}, {}, {}
    for corner in corners:
        path = Path(args.libraries) / f"{corner.library}.lib"
        libraries[corner.name] = Source(path, read(path), "make lib")
        path = Path(args.comparison) / f"{comparison_library(corner)}.lib"
        if not path.is_file():
            raise CharacteriseError(f"{path}: no Liberty file of the kit's cells on the same bench (make comparison)")
        benches[corner.name] = Source(path, read(path), "make comparison")
        kits[corner.name] = Source(corner.kit_liberty, read(corner.kit_liberty))

    def sheet(name):
        cell = load_cell(name, args.sources, args.extracted, args.lef)
        for source in libraries.values():
            if source.library.find("cell", name) is None:
                raise CharacteriseError(f"{source.path} has no cell {name}, which is not characterised yet, so it has no datasheet")
        text = page(cell, libraries, benches, kits, f"{name}.png")
        markdown, image = outputs[name]
        image.parent.mkdir(parents=True, exist_ok=True)
        temporary = image.with_name(f"{name}.part.png")
        try:
            picture(Path(args.gds) / f"{name}.gds", temporary)
            temporary.replace(image)
        finally:
            temporary.unlink(missing_ok=True)
        try:
            write_text(markdown, text)
        except OSError:
            image.unlink(missing_ok=True)
            raise

    written, failures = each_cell(args.cells, sheet)
    print(f"kudice.characterise: wrote {len(written)} datasheets to {out}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice.characterise", description="Characterise KuDice cells and write their views.")
    parser.add_argument("step", choices=("lib", "verilog", "datasheets"))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--limits", default="signoff/kudice.limits.toml", help="the specification's corners")
    parser.add_argument("--runs", default="build/char", help="folder of the run folders, one per worker")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs side by side (default: one per core)")
    parser.add_argument("--liberty", default="build/lib/kudice_tt_1p20V_25C.lib", help="the typical Liberty file, for verilog")
    parser.add_argument("--functional", action="store_true",
                        help="for verilog: models of cells not characterised yet, their function alone and no Liberty read")
    parser.add_argument("--libraries", default="build/lib", help="folder of the built Liberty files, for datasheets")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts, for the datasheets' pictures")
    parser.add_argument("--comparison", default="doc/comparison",
                        help="folder of the Liberty files of the kit's cells on the same bench, for datasheets")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    args.out = args.out or {"lib": "build/lib", "verilog": "build/verilog", "datasheets": "build/datasheets"}[args.step]
    try:
        failures = {"lib": lib, "verilog": verilog, "datasheets": datasheets}[args.step](args)
    except FAULTS as error:
        print(f"kudice.characterise: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"kudice.characterise: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
