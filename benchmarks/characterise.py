import argparse
import tempfile

from timing import summary, time_runs


def main():
    parser = argparse.ArgumentParser(description="Time the characterisation of the given cells at every corner, each run in a fresh process.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--runs", type=int, default=5)
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        seconds = time_runs(["-m", "kudice.characterise", "results", *args.cells, "--results", f"{folder}/char"], args.runs)
    print(summary(f"characterisation of {len(args.cells)} cells at every corner", seconds, "budget 12 min on 8 cores for every cell"))


if __name__ == "__main__":
    main()
