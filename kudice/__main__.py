import argparse
import sys
from pathlib import Path

from .cellspec import CellSpecError
from .dims import DimensionError
from .files import write_text
from .generate import GenerationError, generate, write_gds, write_trace
from .lef import cell_lef, site_lef
from .netlist import NetlistError
from .place import PlacementError
from .route import RoutingError
from .rules import RuleError, load_rules
from .template import TemplateError, load_template

FAULTS = (CellSpecError, DimensionError, GenerationError, NetlistError, PlacementError, RoutingError, RuleError, TemplateError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice", description="Draw KuDice cells from their sources.")
    parser.add_argument("cells", nargs="+", help="cell names, each with cells/NAME.cdl and cells/NAME.yaml")
    parser.add_argument("--sources", default="cells", help="folder of the cell sources")
    parser.add_argument("--rules", default="tech/rules.yaml")
    parser.add_argument("--template", default="tech/template.yaml")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for CELL.lef and the site")
    parser.add_argument("--trace", default="build/trace", help="folder for the dimensions each cell used")
    args = parser.parse_args(argv)

    outputs = {name: [Path(args.gds) / f"{name}.gds", Path(args.lef) / f"{name}.lef", Path(args.trace) / f"{name}.json"]
               for name in args.cells}
    try:
        rules = load_rules(args.rules)
        template = load_template(args.template)
        write_text(Path(args.lef) / "kudice_site.lef", site_lef(template))
    except FAULTS as error:
        print(f"kudice: error: {error}", file=sys.stderr)
        return 1

    # a bad cell is named and left out, and the cells after it are still drawn
    failed = False
    for name in args.cells:
        for path in outputs[name]:
            path.unlink(missing_ok=True)
        try:
            cell = generate(name, args.sources, rules, template)
            write_gds(cell, outputs[name][0])
            write_text(outputs[name][1], cell_lef(cell, template))
            write_trace(cell, outputs[name][2])
        except FAULTS as error:
            for path in outputs[name]:
                path.unlink(missing_ok=True)
            print(f"kudice: error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"kudice: {name}: {cell.width / 1000:g} by {cell.height / 1000:g} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
