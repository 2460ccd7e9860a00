"""Ring table of the logic bench, from the oscillator bench at typical.

`make ring-table` reruns the dco bench at tt (about 7 CPU minutes) and rewrites both case files.
`build/venv/bin/python benches/logic/ring_table.py RUN` takes the folder of an existing dco run at
tt instead, and without RUN the table is rebuilt from the committed figures.
"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "tests" / "cases" / "dco_figures_tt.json"
CASE = ROOT / "tests" / "cases" / "logic_ring_tt.json"
GENERATOR = "benches/logic/ring_table.py"

BANDS = 64
CODES = 16
MEASURED_CODES = (4, 8, 15)
PROP_BANDS = (*range(0, BANDS, 8), BANDS - 1)
LSB_BANDS = (0, 31, 63)
PRESET_TARGETS = {"n31": 3.1e9, "n16": 1.6e9}
FIGURE_PATTERN = re.compile(
    r"fmax_ghz|fmin_ghz|fine_lsb_ppm_(b\d+|min|max)|prop_step_ppm_b\d+_c(4|8|15)|prop_unit_ppm_b\d+|preset_(band|fine)_n(31|16)")

# the log prints 6 significant digits and the band table 7, so an LSB taken from the band
# table's ends carries about 0.004 ppm of rounding
MATCH_REL = 2e-5
LSB_MATCH_PPM = 0.01


class TableError(ValueError):
    pass


# capture of a dco run

def read_figures(log_text):
    figures = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(.*?)\s*$", line)
        if not match or not FIGURE_PATTERN.fullmatch(match.group(1)):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"figure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"figure {name} is {value}")
        if name in figures and figures[name] != value:
            raise TableError(f"figure {name} is printed twice with different values")
        figures[name] = value
    return figures


def read_bands(csv_text):
    lines = [line.strip() for line in csv_text.strip().splitlines()]
    if not lines or lines[0] != "band,f_fine0_hz,f_fine255_hz":
        raise TableError("band table has no header")
    rows = []
    for index, line in enumerate(lines[1:]):
        fields = line.split(",")
        if len(fields) != 3:
            raise TableError(f"band table line {index + 2} has {len(fields)} fields")
        try:
            band, top, bottom = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise TableError(f"band table line {index + 2} is not numeric: {line!r}") from None
        if band != index:
            raise TableError(f"band table line {index + 2} holds band {band}, expected {index}")
        rows.append([top, bottom])
    return rows


def only_file(folder, *names):
    found = sorted(path for name in names for path in Path(folder).rglob(name))
    if len(found) != 1:
        raise TableError(f"{folder}: {len(found)} files named {' or '.join(names)}, expected one")
    return found[0]


def commit_of(folder):
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=folder, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def capture(run_folder, label=None):
    """Printed figures and band table of one dco run at tt, with the run named."""
    # signoff sim keeps the bench's output as command.log, a full run as run.log
    figures = read_figures(only_file(run_folder, "run.log", "command.log").read_text())
    bands = read_bands(only_file(run_folder, "dco_bands.csv").read_text())
    record = {
        "run": {"bench": "dco", "corner": "tt", "out": label or str(run_folder), "commit": commit_of(ROOT)},
        "figures": dict(sorted(figures.items())),
        "bands": bands,
    }
    check_figures(record)
    return record


# checks on the figures

def figure(figures, name):
    if name not in figures:
        raise TableError(f"no figure {name}")
    value = figures[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TableError(f"figure {name} is not a finite number: {value!r}")
    return float(value)


def agrees(printed, derived, absolute=0.0):
    return abs(printed - derived) <= MATCH_REL * max(abs(printed), abs(derived)) + absolute


def band_arrays(record):
    bands = record.get("bands")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise TableError(f"the band table must hold {BANDS} bands")
    numbers = all(isinstance(row, list) and len(row) == 2
                  and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in row)
                  for row in bands)
    table = np.asarray(bands, dtype=float) if numbers else None
    if table is None or not np.all(np.isfinite(table)):
        raise TableError("the band table must hold two finite frequencies a band")
    top, bottom = table[:, 0], table[:, 1]
    if np.any(bottom <= 0) or np.any(top <= bottom):
        wrong = np.nonzero((bottom <= 0) | (top <= bottom))[0]
        raise TableError(f"fine 255 is not below fine 0 in bands {wrong.tolist()}")
    return top, bottom


def prop_steps(figures):
    """Printed steps as {band: [one unit, codes 4, 8 and 15]} in ppm."""
    steps = {}
    for name in figures:
        match = re.fullmatch(r"prop_step_ppm_b(\d+)_c(\d+)|prop_unit_ppm_b(\d+)", name)
        if match:
            band = int(match.group(1) or match.group(3))
            code = int(match.group(2)) if match.group(2) else 1
            steps.setdefault(band, {})[code] = figure(figures, name)
    if not steps:
        raise TableError("no proportional step figures")
    for band, by_code in sorted(steps.items()):
        if band >= BANDS:
            raise TableError(f"proportional step of band {band}, beyond the bank")
        if 1 not in by_code:
            raise TableError(f"band {band} lacks the step of one proportional unit")
        missing = [code for code in MEASURED_CODES if code not in by_code]
        if missing:
            raise TableError(f"band {band} lacks proportional steps of codes {missing}")
        values = [by_code[code] for code in (1, *MEASURED_CODES)]
        if min(values) <= 0:
            raise TableError(f"band {band}: a proportional step is not a slowdown: {values}")
        if values != sorted(values) or len(set(values)) != len(values):
            raise TableError(f"band {band}: proportional steps do not rise with the code: {values}")

        # the unit is the eight-unit segment's step over eight
        if not agrees(8 * by_code[1], by_code[8]):
            raise TableError(f"band {band}: a unit of {by_code[1]} ppm against code 8 at {by_code[8]} ppm")
    missing = sorted(set(PROP_BANDS) - set(steps))
    if missing:
        raise TableError(f"no proportional steps at bands {missing}")
    return {band: [steps[band][code] for code in (1, *MEASURED_CODES)] for band in sorted(steps)}


def fine_lsbs(figures, top, bottom):
    lsbs = {}
    for name in figures:
        match = re.fullmatch(r"fine_lsb_ppm_b(\d+)", name)
        if match:
            band = int(match.group(1))
            if band >= BANDS:
                raise TableError(f"fine LSB of band {band}, beyond the bank")
            lsbs[band] = figure(figures, name)
    missing = sorted(set(LSB_BANDS) - set(lsbs))
    if missing:
        raise TableError(f"no fine LSB at bands {missing}")

    # the dco bench takes the LSB over the geometric mean of the band's ends
    for band, printed in lsbs.items():
        derived = 1e6 * (top[band] - bottom[band]) / (255 * math.sqrt(top[band] * bottom[band]))
        if not agrees(printed, derived, LSB_MATCH_PPM):
            raise TableError(f"fine_lsb_ppm_b{band} = {printed} against {derived:.6g} from the band table")
    for name, pick in (("fine_lsb_ppm_min", min), ("fine_lsb_ppm_max", max)):
        if not agrees(figure(figures, name), pick(lsbs.values())):
            raise TableError(f"{name} = {figures[name]} against the banded figures {sorted(lsbs.values())}")
    return dict(sorted(lsbs.items()))


def presets(figures, top, bottom):
    codes = {}
    for label, target in PRESET_TARGETS.items():
        band = figure(figures, f"preset_band_{label}")
        fine = figure(figures, f"preset_fine_{label}")
        if band != int(band) or fine != int(fine) or not 0 <= band < BANDS or not 0 <= fine <= 255:
            raise TableError(f"preset {label} is not a code: band {band}, fine {fine}")
        band = int(band)
        if not bottom[band] <= target <= top[band]:
            raise TableError(f"preset {label}: band {band} does not reach {target / 1e9:g} GHz")
        codes[label] = [band, int(fine)]
    return codes


def check_figures(record):
    figures = record.get("figures")
    if not isinstance(figures, dict):
        raise TableError("no figures")
    top, bottom = band_arrays(record)
    if not agrees(figure(figures, "fmax_ghz"), top[0] / 1e9):
        raise TableError(f"fmax_ghz = {figures['fmax_ghz']} against band 0 at {top[0] / 1e9:.6g} GHz")
    if not agrees(figure(figures, "fmin_ghz"), bottom[-1] / 1e9):
        raise TableError(f"fmin_ghz = {figures['fmin_ghz']} against band 63 at {bottom[-1] / 1e9:.6g} GHz")
    return top, bottom, prop_steps(figures), fine_lsbs(figures, top, bottom), presets(figures, top, bottom)


# the table

def generate(record, source=FIGURES):
    """Table of 64 bands: both fine ends, and the step of each segment code in ppm.

    The bands are the dco bench's own. Its steps are printed for every fourth band and band 63,
    and the bands between take them by linear interpolation. Between the printed codes, and
    below code 4 from the step of one unit, the step is linear in the units switched in.
    """
    top, bottom, steps, lsbs, preset_codes = check_figures(record)
    run = record.get("run")
    if not isinstance(run, dict) or not all(key in run for key in ("bench", "corner", "out", "commit")):
        raise TableError("the figures do not name their run")
    try:
        source = Path(source).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(source)

    printed = sorted(steps)
    every_band = np.arange(BANDS)
    columns = np.array([np.interp(every_band, printed, [steps[band][index] for band in printed])
                        for index in range(1 + len(MEASURED_CODES))])
    units = (0, 1, *MEASURED_CODES)
    rows = [np.interp(np.arange(CODES), units, [0.0, *columns[:, band]]) for band in every_band]
    return {
        "made_by": f"{GENERATOR} from {source}, the {run['bench']} bench at {run['corner']} "
                   f"(out {run['out']}, commit {run['commit']})",
        "run": run,
        "prop_bands": printed,
        "fine_lsb_ppm": {str(band): value for band, value in lsbs.items()},
        "presets": preset_codes,
        "f_fine0": [float(value) for value in top],
        "f_fine255": [float(value) for value in bottom],
        "prop_ppm": [[float(value) for value in row] for row in rows],
    }


def load(path=CASE):
    table = json.loads(Path(path).read_text())
    if not str(table.get("made_by", "")).startswith(GENERATOR):
        raise TableError(f"{path}: not made by {GENERATOR}")
    for key in ("f_fine0", "f_fine255", "prop_ppm"):
        if len(table.get(key, [])) != BANDS:
            raise TableError(f"{path}: {key} must hold {BANDS} bands")
    if any(len(row) != CODES or row[0] != 0 for row in table["prop_ppm"]):
        raise TableError(f"{path}: prop_ppm rows must hold segment codes 0 to {CODES - 1}, code 0 without a step")
    return table


class TableRing:
    """Ring from a table of 64 bands; the period is linear in the fine code within a band.

    A segment code adds a fixed period within a band, as a capacitive load does, so its step is
    the table's at fine 0 and a little smaller toward fine 255. The code's bits weigh 1, 2, 4 and
    8 units.
    """

    def __init__(self, table):
        self.period_fine0 = 1 / np.asarray(table["f_fine0"], dtype=float)
        self.period_fine255 = 1 / np.asarray(table["f_fine255"], dtype=float)
        share = np.asarray(table["prop_ppm"], dtype=float) * 1e-6
        self.prop_period = self.period_fine0[:, None] * share / (1 - share)

    def frequency(self, band, fine, prop_units):
        if not 0 <= prop_units < CODES:
            raise ValueError(f"no segment code {prop_units}")
        period = self.period_fine0[band] + (self.period_fine255[band] - self.period_fine0[band]) * fine / 255
        return 1 / (period + self.prop_period[band, prop_units])

    def fine_for(self, band, frequency):
        """Fine code, unbounded and fractional, that gives the frequency at the band."""
        span = self.period_fine255[band] - self.period_fine0[band]
        return 255 * (1 / frequency - self.period_fine0[band]) / span


def write_json(path, content):
    Path(path).write_text(json.dumps(content, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", help="dco run folder at tt to take the figures from")
    parser.add_argument("--label", help="name of the run to record, by default its folder")
    arguments = parser.parse_args()

    if arguments.run:
        write_json(FIGURES, capture(arguments.run, arguments.label))
    write_json(CASE, generate(json.loads(FIGURES.read_text())))


if __name__ == "__main__":
    try:
        main()
    except (OSError, TableError) as error:
        print(f"ring table: {error}", file=sys.stderr)
        sys.exit(1)
