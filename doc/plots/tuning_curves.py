import argparse
import csv
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_bands(path):
    """Band table of a dco bench run: each band's frequency at fine 0 and at fine 255."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if [int(row["band"]) for row in rows] != list(range(64)):
        raise SystemExit(f"{path} does not hold bands 0 to 63 in order")
    table = [(float(row["f_fine0_hz"]), float(row["f_fine255_hz"])) for row in rows]
    if not all(math.isfinite(f) and f > 0 for pair in table for f in pair):
        raise SystemExit(f"{path} holds a frequency that is not positive")
    return table


def main():
    parser = argparse.ArgumentParser(description="plot the tuning range of every band from dco bench runs")
    parser.add_argument("output_png")
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "DCO_BANDS_CSV"), required=True)
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(args.corner), figsize=(3 * len(args.corner), 3.4), dpi=100,
                                sharey=True, squeeze=False)
    for panel, (name, path) in zip(axes[0], args.corner):
        for band, (f_low_code, f_high_code) in enumerate(read_bands(path)):
            shade = plt.cm.viridis(band / 63)
            panel.plot([band, band], [f_high_code / 1e9, f_low_code / 1e9], color=shade, linewidth=2.2)
        panel.axhspan(1.6, 3.1, color="0.85", zorder=0)
        panel.set_title(name, fontsize=9)
        panel.set_xlabel("band code")
        panel.grid(True, color="0.92")
    axes[0][0].set_ylabel("frequency, fine 255 to fine 0 (GHz)")
    figure.suptitle(f"ring frequency span of each band (schematic, dco bench, run {args.run}); "
                    "grey: 1.6 to 3.1 GHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output_png)
    print(f"tuning_curves.py wrote {args.output_png}")


if __name__ == "__main__":
    main()
