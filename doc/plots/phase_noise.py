import argparse
import json
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"ring": "ring", "bias": "bias line", "divider": "divider retimer", "detector": "detector",
          "reference_buffer": "reference buffer", "reference": "reference", "limit_cycle": "limit cycle"}


def main():
    parser = argparse.ArgumentParser(description="plot the output phase noise by source of a model bench run")
    parser.add_argument("phase_noise_json", help="model_phase_noise.json of a model bench run")
    parser.add_argument("output_png")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    args = parser.parse_args()

    with open(args.phase_noise_json) as stream:
        spectra = json.load(stream)
    frequency = spectra.get("frequency_hz")
    levels = spectra.get("dbc_hz")
    if not frequency or not isinstance(levels, dict) or set(levels) != set(LABELS):
        raise SystemExit(f"{args.phase_noise_json} does not hold a spectrum for every source")
    for name, values in levels.items():
        if len(values) != len(frequency) or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"{args.phase_noise_json}: the spectrum of {name} is garbled")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in LABELS.items():
        axes.semilogx(frequency, levels[name], linewidth=1.2, label=label)
    total = [10 * math.log10(sum(10 ** (levels[name][k] / 10) for name in LABELS)) for k in range(len(frequency))]
    axes.semilogx(frequency, total, color="k", linewidth=1.8, label="sum")
    axes.set_ylim(max(min(total) - 40, -180), max(total) + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("output phase noise (dBc/Hz)")
    carrier = spectra["ratio"] * 100e6
    axes.set_title(f"model estimate at {spectra['corner']}, {carrier / 1e9:.1f} GHz (N = {spectra['ratio']}), "
                   f"run {args.run}", fontsize=8)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.output_png)
    print(f"phase_noise.py wrote {args.output_png} from {args.phase_noise_json}")


if __name__ == "__main__":
    main()
