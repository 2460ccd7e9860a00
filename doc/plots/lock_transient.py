import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the phase error per reference cycle of a loop run")
    parser.add_argument("phase_csv")
    parser.add_argument("output_png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    with open(args.phase_csv) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{args.phase_csv} holds no cycles")
    cycles = [int(row["cycle"]) for row in rows]
    errors = [float(row["phase_error_s"]) * 1e12 for row in rows]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycles, errors, marker=".", linewidth=1)
    axes.axhspan(-15, 15, color="0.9", zorder=0)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error at detector (ps)")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output_png)


if __name__ == "__main__":
    main()
