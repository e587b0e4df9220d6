import argparse
import csv
import io
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .files import write_text
from .generate import GenerationError, draw, prepare, ranked_plans
from .route import Counter, RoutingError
from .rules import load_rules
from .template import load_template

COLUMNS = ("cell", "plan", "order", "added_sites", "width_um", "result", "passes", "expansions")


def route_plan(job):
    """One row of the report: the plan of the given rank routed on its own, with a fresh count of expansions."""
    name, sources, rules_path, template_path, rank = job
    circuit, spec, dims, placer = prepare(name, sources, load_rules(rules_path), load_template(template_path))
    _, extra, order, plan = next(item for item in ranked_plans(placer, dims) if item[0] == rank)
    counter = Counter(dims.template.value("search")["expansions"])
    row = {"cell": name, "plan": rank, "order": order + 1, "added_sites": extra, "width_um": f"{plan.width / 1000:g}"}
    try:
        cell = draw(name, circuit, spec, dims, plan, counter)
    except RoutingError as error:
        return dict(row, result=f"{'spent' if error.spent else 'failed'}: {error.net}", passes=error.passes,
                    expansions=counter.used)
    except GenerationError as error:
        # a routing that the drawn cell's own rule check refuses is a row of its own, not the end of the report
        return dict(row, result=f"refused: {error}", passes="", expansions=counter.used)
    return dict(row, result="routed", passes=cell.passes, expansions=counter.used)


def plan_count(name, sources, rules, template, limit):
    _, _, dims, placer = prepare(name, sources, rules, template)
    return min(limit, sum(1 for _ in ranked_plans(placer, dims)))


def report(rows):
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return text.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudice.plans",
                                     description="Route each of the best ranked plans of every cell on its own.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", action="append", default=[],
                        help="folder of the cell sources, tried in the order given (default: cells)")
    parser.add_argument("--rules", default="tech/rules.yaml")
    parser.add_argument("--template", default="tech/template.yaml")
    parser.add_argument("--plans", type=int, default=12, help="plans routed per cell")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--untuned", nargs="*", default=[], help="cells the router was not tuned on, reported apart")
    parser.add_argument("--out", default="build/reports/plans.csv")
    args = parser.parse_args(argv)
    folders = [Path(folder) for folder in args.sources or ["cells"]]

    try:
        rules, template = load_rules(args.rules), load_template(args.template)
    except ValueError as error:
        print(f"kudice.plans: error: {error}", file=sys.stderr)
        return 1
    jobs, failed = [], False
    for name in args.cells:
        folder = next((folder for folder in folders if (folder / f"{name}.cdl").exists()), None)
        if folder is None:
            print(f"kudice.plans: error: {name}: no {name}.cdl in {', '.join(map(str, folders))}", file=sys.stderr)
            failed = True
            continue
        try:
            count = plan_count(name, folder, rules, template, args.plans)
        except (GenerationError, ValueError) as error:
            print(f"kudice.plans: error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        jobs += [(name, folder, args.rules, args.template, rank) for rank in range(1, count + 1)]

    with ProcessPoolExecutor(max_workers=max(1, args.workers)) as pool:
        rows = list(pool.map(route_plan, jobs))
    write_text(args.out, report(rows))
    names = list(dict.fromkeys(row["cell"] for row in rows))
    for name in [name for name in names if name not in args.untuned] + [name for name in names if name in args.untuned]:
        mine = [row for row in rows if row["cell"] == name]
        routed = [row for row in mine if row["result"] == "routed"]
        tuning = "not tuned on" if name in args.untuned else "tuned on"
        print(f"kudice.plans: {name} ({tuning}): routed in {len(routed)} of {len(mine)} plans")
        if not routed:
            print(f"kudice.plans: error: {name}: routes in none of its {len(mine)} plans", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
