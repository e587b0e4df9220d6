import os
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def time_runs(command, runs):
    """Wall times of a command run again in a fresh process each time; a failed run stops the benchmark."""
    seconds = []
    for _ in range(runs):
        start = time.perf_counter()
        result = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)
        seconds.append(time.perf_counter() - start)
        if result.returncode:
            print(result.stderr, file=sys.stderr)
            raise SystemExit(1)
    return seconds


def summary(what, seconds, budget):
    return (f"{what}, {len(seconds)} runs on {os.cpu_count()} cores: median {statistics.median(seconds):.2f} s, "
            f"least {min(seconds):.2f} s, most {max(seconds):.2f} s ({budget})")
