import argparse
import statistics
import tempfile

from timing import summary, time_runs


def main():
    parser = argparse.ArgumentParser(description="Time the layout of each given cell, every run in a fresh process.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", default="cells", help="folder of the cell sources")
    parser.add_argument("--runs", type=int, default=7)
    args = parser.parse_args()
    medians = []
    with tempfile.TemporaryDirectory() as folder:
        for cell in args.cells:
            seconds = time_runs(["-m", "kudice", cell, "--sources", args.sources, "--gds", f"{folder}/gds",
                                 "--lef", f"{folder}/lef", "--trace", f"{folder}/trace"], args.runs)
            medians.append(statistics.median(seconds))
            print(summary(f"layout of {cell}", seconds, "budget 60 s on 8 cores for every cell of the library"))
    print(f"layout of {len(args.cells)} cells from {args.sources}: {sum(medians):.2f} s, the sum of the medians")


if __name__ == "__main__":
    main()
