import argparse
import os
import sys
from pathlib import Path

from ..template import TemplateError
from .spacing import SpacingError, report

FAULTS = (SpacingError, TemplateError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice.harden", description="Hardening checks of KuDice cells.")
    parser.add_argument("step", choices=("spacing",))
    parser.add_argument("cells", nargs="+", help="cell names, each with its sources and its layout")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--sources", default="cells", help="folder of CELL.cdl and CELL.yaml")
    parser.add_argument("--template", default="tech/template.yaml", help="template whose pair_spacing is the limit")
    # under sign-off, the report goes to the bench's own folder and leaves make's report of every cell alone
    parser.add_argument("--out", default=str(Path(os.environ["SIGNOFF_DIR"]) / "spacing.csv") if os.environ.get("SIGNOFF_DIR")
                        else "build/reports/spacing.csv", help="report, with a note of the same stem ending .txt")
    # under sign-off, the extracted netlist of the cell on trial
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist whose nets must hold every net of the measured pairs")
    args = parser.parse_args(argv)
    try:
        lines, faults = report(args.cells, args.sources, args.gds, args.out, args.netlist, args.template)
    except FAULTS as error:
        print(f"kudice.harden: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, error in faults.items():
        print(f"kudice.harden: error: {name}: {error}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
