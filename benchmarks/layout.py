import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="Time the layout of the given cells, each run in a fresh process.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--runs", type=int, default=7)
    args = parser.parse_args()

    seconds = []
    with tempfile.TemporaryDirectory() as folder:
        for _ in range(args.runs):
            start = time.perf_counter()
            result = subprocess.run([sys.executable, "-m", "kudice", *args.cells, "--gds", f"{folder}/gds",
                                     "--lef", f"{folder}/lef", "--trace", f"{folder}/trace"], cwd=ROOT, capture_output=True, text=True)
            seconds.append(time.perf_counter() - start)
            if result.returncode:
                print(result.stderr, file=sys.stderr)
                return 1
    print(f"layout of {len(args.cells)} cells, {args.runs} runs on {os.cpu_count()} cores: median {statistics.median(seconds):.3f} s, "
          f"least {min(seconds):.3f} s, most {max(seconds):.3f} s (budget 60 s for every cell)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
