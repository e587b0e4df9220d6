import argparse
import tempfile

from timing import summary, time_runs


def main():
    parser = argparse.ArgumentParser(description="Time the layout of the given cells, each run in a fresh process.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--runs", type=int, default=7)
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        seconds = time_runs(["-m", "kudice", *args.cells, "--gds", f"{folder}/gds", "--lef", f"{folder}/lef",
                             "--trace", f"{folder}/trace"], args.runs)
    print(summary(f"layout of {len(args.cells)} cells", seconds, "budget 60 s on 8 cores for every cell"))


if __name__ == "__main__":
    main()
