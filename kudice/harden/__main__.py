import argparse
import os
import sys

from ..cellspec import CellSpecError
from ..netlist import NetlistError
from .spacing import SpacingError, report

FAULTS = (CellSpecError, NetlistError, SpacingError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice.harden", description="Hardening checks of KuDice cells.")
    parser.add_argument("step", choices=("spacing",))
    parser.add_argument("cells", nargs="+", help="cell names, each with its sources and its layout")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--sources", default="cells", help="folder of CELL.cdl and CELL.yaml")
    parser.add_argument("--out", default="build/reports/spacing.csv")
    # under sign-off, the extracted netlist of the cell on trial
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist whose nets must hold every net of the measured pairs")
    args = parser.parse_args(argv)
    try:
        lines = report(args.cells, args.sources, args.gds, args.out, args.netlist)
    except FAULTS as error:
        print(f"kudice.harden: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
