import argparse
import tempfile

from timing import summary, time_runs


def main():
    parser = argparse.ArgumentParser(description="Time the seu_dice strike bench at each corner, each run in a fresh process.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--runs", type=int, default=3)
    args = parser.parse_args()
    total = []
    for corner in args.corners:
        with tempfile.TemporaryDirectory() as folder:
            seconds = time_runs(["-m", "kudice.harden.bench", "seu", "ku_dicedff_x1", "--reference", "sg13g2_dfrbp_1", "--corner", corner,
                                 "--runs", f"{folder}/runs"], args.runs)
        print(summary(f"seu_dice at {corner}", seconds, "budget 20 min on 8 cores for every bench of the library at both corners"))
        total.append(sorted(seconds)[len(seconds) // 2])
    print(f"seu_dice at {' and '.join(args.corners)}: {sum(total):.0f} s, the sum of the medians")


if __name__ == "__main__":
    main()
