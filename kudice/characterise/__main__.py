import argparse
import dataclasses
import sys
from pathlib import Path

from ..cellspec import CellSpecError
from ..files import write_text
from ..netlist import NetlistError
from .characterise import CharacteriseError, characterise, load_cell, load_kit_cell
from .corners import DELAY_TEMPLATE, POWER_TEMPLATE, Corner, CornerError, kit_grid, load_corners
from ..function import FunctionError
from .liberty import LibertyError, read, write_library
from .measure import MeasureError
from ..simulate.pool import Pool, SimulationError
from ..simulate.waves import WaveformError
from .sequential import SearchError
from .datasheet import Source, comparison_library, page, picture
from .results import netlist_digest, read_result, result_path, result_text
from .verilog import write_model

FAULTS = (CellSpecError, CharacteriseError, CornerError, FunctionError, LibertyError, MeasureError, NetlistError, SearchError, SimulationError, WaveformError, OSError)


def write_all(texts):
    """Write every file only once all of them are made."""
    for path, text in texts.items():
        write_text(path, text)


def apart(names, work):
    """work(name) for every cell apart: the results of the cells that succeed, and the error of each that fails."""
    done, errors = {}, {}
    for name in names:
        try:
            done[name] = work(name)
        except FAULTS as error:
            errors[name] = error
    return done, errors


def each_cell(names, work):
    """work(name) for every cell apart: the results of the cells that succeed, and a line naming each that fails."""
    done, errors = apart(names, work)
    return done, [f"{name}: {error}" for name, error in errors.items()]


def say(line):
    print(f"kudice.characterise: {line}", flush=True)


def simulated(args, corners, load, grids):
    """Characterise the named cells in one pool and write the result file of each at every corner: the cells written,
    and a line naming each cell that fails, whose results are removed."""
    names = list(dict.fromkeys(args.cells))
    folder, runs = Path(args.results), Path(args.runs).resolve()
    outputs = {name: {corner.name: result_path(folder, name, corner.name) for corner in corners} for name in names}
    for name in names:
        own = (folder / name).resolve()
        if runs == own or runs in own.parents:
            raise CharacteriseError(f"--runs {args.runs} would hold the results of {name}, and the run pool clears its folder")
    for paths in outputs.values():
        for path in paths.values():
            path.unlink(missing_ok=True)

    def loaded(name):
        cell = load(name)
        return cell, netlist_digest(cell.netlist)

    cells, errors = apart(names, loaded)
    if not cells:
        return {}, [f"{name}: {errors[name]}" for name in names]
    grids.update((corner.name, kit_grid(corner)) for corner in corners if corner.name not in grids)
    pool = Pool(args.runs, args.workers)
    failed = {}
    found = characterise([cell for cell, _ in cells.values()], corners, grids, pool, failed, say)
    errors.update(failed)
    measured = {(figures.cell.name, corner): figures for corner, listed in found.items() for figures in listed}
    spent = {}
    for where, seconds in pool.timings:
        key = tuple(where.split(" ", 2)[:2])
        count, total = spent.get(key, (0, 0.0))
        spent[key] = (count + 1, total + seconds)

    def write(name):
        cell, digest = cells[name]
        texts = {}
        for corner in corners:
            count, seconds = spent.get((name, corner.name), (0, 0.0))
            texts[outputs[name][corner.name]] = result_text(measured[(name, corner.name)], corner, count, seconds, digest)
        try:
            write_all(texts)
        except OSError:
            for path in texts:
                path.unlink(missing_ok=True)
            raise
        for corner in corners:
            count, seconds = spent.get((name, corner.name), (0, 0.0))
            say(f"{name} {corner.name}: {count} ngspice runs, {seconds:.1f} s of simulation; wrote {outputs[name][corner.name]}")
        return cell

    written, more = apart([name for name in cells if name not in failed], write)
    errors.update(more)
    say(pool.summary())
    return written, [f"{name}: {errors[name]}" for name in names if name in errors]


def assembled(args, names, corners, load, grids, command, header="", what="cells"):
    """One Liberty file a corner from the result files of the named cells; with header, that line replaces the writer's
    first. A cell whose results are missing or garbled is named and left out."""
    outputs = {corner.name: Path(args.out) / f"{corner.library}.lib" for corner in corners}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    if not names:
        return []
    grids.update((corner.name, kit_grid(corner)) for corner in corners if corner.name not in grids)

    def read(name):
        cell = load(name)
        return {corner.name: read_result(result_path(args.results, name, corner.name), cell, corner, grids[corner.name]).figures
                for corner in corners}

    found, failures = each_cell(list(dict.fromkeys(names)), read)
    if not found:
        return failures
    texts = {}
    for corner in corners:
        figures = [found[name][corner.name] for name in found]
        text = write_library(corner, grids[corner.name], figures, (DELAY_TEMPLATE, POWER_TEMPLATE), command)
        texts[outputs[corner.name]] = header + "\n" + text.partition("\n")[2] if header else text
    write_all(texts)
    for corner in corners:
        say(f"wrote {outputs[corner.name]} ({len(found)} {what})")
    return failures


def library_cell(args):
    return lambda name: load_cell(name, args.sources, args.extracted, args.lef)


def results(args):
    return simulated(args, load_corners(args.limits), library_cell(args), {})[1]


def lib(args):
    return assembled(args, args.cells, load_corners(args.limits), library_cell(args), {}, "make lib (python3 -m kudice.characterise lib)")


@dataclasses.dataclass
class KitCorner(Corner):
    @property
    def library(self):
        return "kit_bench" + super().library.removeprefix("kudice")


# the library's first line sends the reader to the cell sources, which a kit cell does not have
KIT_HEADER = ("/* generated by make kit (python3 -m kudice.characterise kit); the kit's cells measured by this project's "
              "characteriser on their GDS extracted by signoff, as comparison figures only, not cells of the KuDice library */")


def kit(args):
    corners = [KitCorner(**dataclasses.asdict(corner)) for corner in load_corners(args.limits)]
    grids = {}
    cells, failures = simulated(args, corners, lambda name: load_kit_cell(name, args.descriptions, args.extracted), grids)
    return failures + assembled(args, list(cells), corners, cells.get, grids, "make kit", KIT_HEADER, "kit cells")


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
    parser.add_argument("step", choices=("results", "lib", "verilog", "datasheets", "kit"),
                        help="results simulates the cells and writes their result files, lib writes the Liberty files from "
                             "them, kit does both for the kit's cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--limits", default="signoff/kudice.limits.toml", help="the specification's corners")
    parser.add_argument("--results", default=None,
                        help="folder of the result files, CELL/CORNER.json (default: build/char, for kit build/kit/char)")
    parser.add_argument("--runs", default=None,
                        help="folder of the run folders, one per worker, which every round clears (default: runs in the results folder)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs side by side (default: one per core)")
    parser.add_argument("--liberty", default="build/lib/kudice_tt_1p20V_25C.lib", help="the typical Liberty file, for verilog")
    parser.add_argument("--functional", action="store_true",
                        help="for verilog: models of cells not characterised yet, their function alone and no Liberty read")
    parser.add_argument("--libraries", default="build/lib", help="folder of the built Liberty files, for datasheets")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts, for the datasheets' pictures")
    parser.add_argument("--comparison", default="doc/comparison",
                        help="folder of the Liberty files of the kit's cells on the same bench, for datasheets")
    parser.add_argument("--descriptions", default="benches/kit", help="folder of the kit cells' descriptions, for kit")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    args.out = args.out or {"results": "", "lib": "build/lib", "verilog": "build/verilog", "datasheets": "build/datasheets",
                            "kit": "build/kit"}[args.step]
    args.results = args.results or (f"{args.out}/char" if args.step == "kit" else "build/char")
    args.runs = args.runs or f"{args.results}/runs"
    try:
        failures = {"results": results, "lib": lib, "verilog": verilog, "datasheets": datasheets, "kit": kit}[args.step](args)
    except FAULTS as error:
        print(f"kudice.characterise: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"kudice.characterise: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
