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
    parser = argparse.ArgumentParser(description="Time the characterisation of the given cells at every corner, each run in a fresh process.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--runs", type=int, default=5)
    args = parser.parse_args()

    seconds = []
    with tempfile.TemporaryDirectory() as folder:
        for _ in range(args.runs):
            start = time.perf_counter()
            result = subprocess.run([sys.executable, "-m", "kudice.characterise", "lib", *args.cells, "--out", f"{folder}/lib",
                                     "--runs", f"{folder}/char"], cwd=ROOT, capture_output=True, text=True)
            seconds.append(time.perf_counter() - start)
            if result.returncode:
                print(result.stderr, file=sys.stderr)
                return 1
    print(f"characterisation of {len(args.cells)} cells at every corner, {args.runs} runs on {os.cpu_count()} cores: "
          f"median {statistics.median(seconds):.1f} s, least {min(seconds):.1f} s, most {max(seconds):.1f} s "
          f"(budget 12 min on 8 cores for every cell)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
