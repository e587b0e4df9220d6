import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECK = Path(__file__).resolve().with_suffix(".sp")
RUN_FOLDER = Path(__file__).resolve().parents[2] / "build" / "sketch"
NODES = ("sa", "sb", "sc", "sd")
PAIRS = (("sa", "sb"), ("sb", "sc"), ("sc", "sd"), ("sd", "sa"), ("sa", "sc"), ("sb", "sd"))
RAIL = 1.2
TOLERANCE = 0.02


def cases():
    for stored in (1, 0):
        for charge in (45, 20):
            for pair in PAIRS:
                yield pair, stored, charge
        yield ("sa",), stored, 45


def run(case):
    struck, stored, charge = case
    command = ["ngspice", "-b", "-D", f"stored={stored}"]
    for node in struck:
        command += ["-D", f"q{node[1]}={charge}"]
    command.append(str(DECK))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    start = time.perf_counter()
    result = subprocess.run(command, cwd=RUN_FOLDER, env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - start

    rows = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "result" and words[1] != "stored":
            try:
                rows[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                pass
    return case, result.returncode, rows, seconds


def judge(case, returncode, rows):
    struck, stored, charge = case
    if returncode != 0 or set(rows) != {"delivered", "before", "after"}:
        return None, "failed", "-", "-"

    # a node holding 1 must lose charge, so its source current is positive
    delivered = []
    void = False
    for node in struck:
        index = NODES.index(node)
        high = (index % 2 == 0) == (stored == 1)
        signed = rows["delivered"][index] * 1e15 * (1 if high else -1)
        delivered.append(signed)
        void = void or abs(signed - charge) > TOLERANCE * charge

    moved = [abs(after - before) for before, after in zip(rows["before"], rows["after"])]
    lost = moved[0] > 0.1 * RAIL
    recovered = max(moved) <= 0.1 * RAIL
    status = "void" if void else "ok"
    return delivered, status, "yes" if lost else "no", "yes" if recovered else "no"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    jobs = parser.parse_args().jobs

    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, RUN_FOLDER / ".spiceinit")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    print(next(line.strip("* ") for line in version.splitlines() if "ngspice-" in line))

    start = time.perf_counter()
    with ThreadPoolExecutor(jobs) as pool:
        outcomes = list(pool.map(run, cases()))
    wall = time.perf_counter() - start

    print(f"{'pair':8} {'stored':>6} {'fC':>4} {'delivered fC':>14} {'check':>6} {'lost':>5} {'back':>5} {'s':>5}")
    bad = 0
    for case, returncode, rows, seconds in outcomes:
        struck, stored, charge = case
        delivered, status, lost, recovered = judge(case, returncode, rows)
        shown = "/".join(f"{value:.2f}" for value in delivered) if delivered else "-"
        bad += status != "ok"
        print(f"{','.join(struck):8} {stored:>6} {charge:>4} {shown:>14} {status:>6} {lost:>5} {recovered:>5} {seconds:5.2f}")

    runs = len(outcomes)
    cpu = sum(outcome[3] for outcome in outcomes)
    print(f"{runs} runs, {bad} failed or void, {cpu:.1f} s summed, {wall:.1f} s wall on {jobs} jobs")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
