import argparse
import os
import sys
from pathlib import Path

from ..cellspec import CellSpecError, read_cellspec
from ..simulate import spice
from ..simulate.corners import CornerError, load_corners
from ..simulate.pool import Pool, SimulationError
from ..files import write_text
from ..netlist import NetlistError, read_cdl, read_cdl_library
from ..simulate.waves import WaveformError
from .strike import BENCH, CAPTURE_PHASE, StrikeError, bench_cell, early_offset
from .upset import pair_strikes, report as upset_report, strike_all

STRIKE_FAULTS = (CellSpecError, CornerError, NetlistError, SimulationError, StrikeError, WaveformError, OSError)
KIT_SCHEMATIC = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
def strike_parser(prog, description):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cell", help="the hardened flip-flop, with its sources in --sources")
    parser.add_argument("--sources", default="cells", help="folder of CELL.cdl and CELL.yaml")
    # under sign-off, the corner, its model header and the cell's extracted netlist come from the environment
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), help="corner of the specification")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the cell (default build/extracted/CELL.spice)")
    parser.add_argument("--limits", default="signoff/kudice.limits.toml", help="the specification, for its corners")
    parser.add_argument("--runs", default=str(Path(os.environ["SIGNOFF_DIR"]) / "runs") if os.environ.get("SIGNOFF_DIR")
                        else None, help="folder of the ngspice runs (default build/harden/CORNER)")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: the number of cores, and under "
                        "sign-off, which runs every corner at once, the cores shared among the corners)")
    return parser


def setting(args):
    """(header lines without the netlists, supply) of the corner: signoff's own header where it gives one."""
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            return [f".include {os.environ['SIGNOFF_HEADER']}"], float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise StrikeError("SIGNOFF_HEADER is set but SIGNOFF_VDD is not a number") from None
    corners = {corner.name: corner for corner in load_corners(args.limits)}
    if args.corner not in corners:
        raise StrikeError(f"{args.limits}: no corner {args.corner}")
    corner = corners[args.corner]
    return [line for line in spice.header(corner, "-") if not line.startswith(".include")], corner.vdd


def own_cell(args):
    """The hardened cell and its description."""
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    circuit = read_cdl(Path(args.sources) / f"{args.cell}.cdl", args.cell)
    spec = read_cellspec(Path(args.sources) / f"{args.cell}.yaml", circuit)
    return bench_cell(spec, circuit, netlist, f"extracted netlist {netlist}"), spec


def kit_cell(name, descriptions, netlist):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrikeError("PDK_ROOT is not set, so the kit's schematic cannot be read")
    circuit = read_cdl_library(Path(root, *KIT_SCHEMATIC), name)
    spec = read_cellspec(Path(descriptions) / f"{name}.yaml", circuit)
    return bench_cell(spec, circuit, Path(netlist), f"its GDS extracted by signoff extract, {netlist}")


def workers(args):
    """Runs side by side: the number of cores, or under sign-off, which starts the corners of a bench at once, the
    cores shared evenly among the corners of the specification, so that one bench never runs more than the cores."""
    if args.workers:
        return args.workers
    cores = os.cpu_count() or 1
    if os.environ.get("SIGNOFF_DIR"):
        return max(1, cores // len(load_corners(args.limits)))
    return cores


def pool_of(args):
    return Pool(args.runs or f"build/harden/{args.corner}", workers(args))


def cost(pool, plan, names, corner):
    """A line for each cell: its starts of ngspice, its transients (the runs without a strike and one for each
    strike) and their seconds of simulation, the CPU time of those starts, at the corner."""
    lines = []
    for name in names:
        seconds = [taken for where, taken in pool.timings if where.startswith(f"{name} ") or where.startswith(f"{name},")]
        transients = transients_of(plan, name)
        lines.append(f"kudice.harden.bench: {name} at {corner}: {len(seconds)} ngspice runs on {pool.workers} workers, "
                     f"{transients} transients, {sum(seconds):.0f} s of simulation")
    return lines


def transients_of(plan, name):
    """The transients of one cell: its runs without a strike (one capture gives the levels of every early phase)
    and one for each charge struck."""
    return (sum(1 for key in plan.levels if key[0] == name and early_offset(key[2]) is None) +
            sum(1 for key in plan.switch if key[0] == name) +
            sum(len(search.outcomes) for search in plan.searches if search.case.cell == name))


def switched(plan, corner):
    """A line for each cell struck early: when its clock branches have switched after CLK's edge, at each value."""
    lines = []
    for name in sorted({key[0] for key in plan.switch}):
        times = [f"{(plan.switch[(name, value)] - BENCH.capture.store) * 1000:.1f} ps (stored {value})"
                 for value in (1, 0) if (name, value) in plan.switch]
        offsets = ", ".join(f"{offset:g}" for offset in BENCH.early_ps)
        lines.append(f"kudice.harden.bench: {name} at {corner}: the clock branches switch {' and '.join(times)} after "
                     f"CLK crosses half the supply on a capture; early strikes fall {offsets} ps after that")
    return lines


def record(plan, path, command):
    """The outcome of every run of the plan as a table, for the run-count test (tests/test_seu_runs.py)."""
    rows = [f"# generated file, written by {command} (make seu-runs): the level of each struck net in the runs without "
            "a strike, and the outcome of every strike",
            "kind,cell,value,phase,net,charge_fc,result"]
    for (cell, value), at in sorted(plan.switch.items()):
        rows.append(f"switch,{cell},{value},{CAPTURE_PHASE},,,{at:.6f}")
    for (cell, value, phase), (holds, _) in sorted(plan.levels.items()):
        rows += [f"holds,{cell},{value},{phase},{net},,{level}" for net, level in sorted(holds.items())]
    for search in plan.searches:
        case = search.case
        rows += [f"strike,{case.cell},{case.value},{case.phase},{case.node},{charge:g},{'upset' if outcome.upset else 'survived'}"
                 for charge, outcome in sorted(search.outcomes.items())]
    write_text(path, "\n".join(rows) + "\n")


def seu(argv):
    parser = strike_parser("python3 -m kudice.harden.bench seu", "Single-node strikes on a hardened flip-flop and on the kit's flip-flop.")
    parser.add_argument("--reference", required=True, help="the kit's flip-flop struck by the same bench")
    parser.add_argument("--reference-netlist", help="its netlist (default build/extracted/REFERENCE.spice)")
    parser.add_argument("--descriptions", default="benches/kit", help="folder of the kit cells' descriptions")
    parser.add_argument("--record", help="table of every run's outcome, written after the bench")
    args = parser.parse_args(argv)
    try:
        header, vdd = setting(args)
        cell, _ = own_cell(args)
        reference = kit_cell(args.reference, args.descriptions, args.reference_netlist or f"build/extracted/{args.reference}.spice")
        header = header + [f".include {path.resolve()}" for path in (cell.netlist, reference.netlist)]
        pool = pool_of(args)
        plan = strike_all([cell, reference], pool, header, vdd, shared=(reference.name,))
        lines = upset_report(plan, cell.name, reference.name)
        if args.record:
            record(plan, args.record, f"python3 -m kudice.harden.bench seu {args.cell} --reference {args.reference} "
                                      f"--corner {args.corner} --record {args.record}")
    except STRIKE_FAULTS as error:
        print(f"kudice.harden.bench: error: {error}", file=sys.stderr)
        return 1
    print(f"{cell.name}: {cell.source}")
    print(f"{reference.name}: {reference.source}")
    for line in lines:
        print(line)
    print(f"kudice.harden.bench: {pool.summary()}")
    for line in switched(plan, args.corner) + cost(pool, plan, (cell.name, reference.name), args.corner):
        print(line)
    return 0


def pairs(argv):
    parser = strike_parser("python3 -m kudice.harden.bench pairs", "Both nodes of each same-value pair of the cell description struck at once, as a study.")
    parser.add_argument("--charges", type=float, nargs="+", default=[45.0, 90.0, 200.0], help="charges of each strike, fC")
    args = parser.parse_args(argv)
    try:
        header, vdd = setting(args)
        cell, spec = own_cell(args)
        same = [(pair.first, pair.second) for pair in spec.pairs if pair.kind == "same"]
        if not same:
            raise StrikeError(f"{spec.path}: {args.cell} lists no sensitive pair of kind same")
        pool = pool_of(args)
        outcomes, skipped = pair_strikes(cell, same, args.charges, pool, header + [f".include {cell.netlist.resolve()}"], vdd)
    except STRIKE_FAULTS as error:
        print(f"kudice.harden.bench: error: {error}", file=sys.stderr)
        return 1
    for case in skipped:
        print(f"no case: {case}: a node of the pair has no diffusion of the sense that its level needs")
    for (case, charge), outcome in outcomes:
        said = outcome.said() if outcome.upset else "Q recovers and every storage node with it"
        print(f"{case}, {charge:g} fC on each: {said}")
    print(f"kudice.harden.bench: {pool.summary()}")
    return 0


STEPS = {"seu": seu, "pairs": pairs}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in STEPS:
        print(f"usage: python3 -m kudice.harden.bench {{{','.join(STEPS)}}} ...", file=sys.stderr)
        return 2
    return STEPS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
