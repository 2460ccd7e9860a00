"""Proportional segment table of the logic, from the oscillator bench at tt, ss and ff.

    python -m model.segments TT SS FF    dco run folders; rewrites the figures and the table
    python -m model.segments             rebuilds rtl/prop_table.sv from the committed figures

At a given ratio the band that the search finds tells the ring's speed at this process, supply
and temperature, so the table is indexed by the ratio and the band's upper four bits. Each entry
is the code whose step comes nearest the step that puts the tracking bandwidth at its aim.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "tests" / "cases" / "segment_figures.json"
BANDWIDTH = ROOT / "tests" / "cases" / "model_bandwidth.json"
TABLE = ROOT / "rtl" / "prop_table.sv"

CORNERS = ("ss", "tt", "ff")
RATIOS = range(16, 32)
BANDS = 64
GROUP = 4
CODES = range(1, 16)
STEP_CODES = (4, 8, 15)
STEP_BANDS = (*range(0, BANDS, 8), BANDS - 1)
REFERENCE_HZ = 100e6

# geometric middle of the specification's 2 to 4.5 MHz
AIM_MHZ = 3.0


class TableError(ValueError):
    pass


# figures of one dco run

def run_figures(folder):
    folder = Path(folder)
    logs = sorted(folder.rglob("command.log")) or sorted(folder.rglob("run.log"))
    tables = sorted(folder.rglob("dco_bands.csv"))
    if len(logs) != 1 or len(tables) != 1:
        raise TableError(f"{folder}: expected one log and one band table, found {len(logs)} and {len(tables)}")
    printed = dict(re.findall(r"^(prop_step_ppm_b\d+_c\d+) = (\S+)$", logs[0].read_text(), re.M))
    steps = {}
    for band in STEP_BANDS:
        for code in STEP_CODES:
            name = f"prop_step_ppm_b{band}_c{code}"
            if name not in printed:
                raise TableError(f"{folder}: no figure {name}")
            steps[f"{band}_{code}"] = float(printed[name])
    table = np.genfromtxt(tables[0], delimiter=",", names=True)
    if table.shape != (BANDS,) or not np.array_equal(table["band"], np.arange(BANDS)):
        raise TableError(f"{tables[0]}: the band table must hold bands 0 to {BANDS - 1} in order")
    return {"out": str(folder), "steps": steps,
            "f_fine0_hz": table["f_fine0_hz"].tolist(), "f_fine255_hz": table["f_fine255_hz"].tolist()}


def checked(corner):
    """Band rails and the step at every measured code and band, as arrays."""
    top = np.asarray(corner["f_fine0_hz"], dtype=float)
    bottom = np.asarray(corner["f_fine255_hz"], dtype=float)
    if top.shape != (BANDS,) or bottom.shape != (BANDS,) or not np.all(top > bottom) or not np.all(bottom > 0):
        raise TableError("every band needs fine 0 above fine 255")
    steps = np.empty((len(STEP_BANDS), len(STEP_CODES)))
    for i, band in enumerate(STEP_BANDS):
        for j, code in enumerate(STEP_CODES):
            value = corner["steps"].get(f"{band}_{code}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise TableError(f"no positive step at band {band}, code {code}")
            steps[i, j] = value
    if np.any(np.diff(steps, axis=1) <= 0):
        raise TableError("the step must grow with the code at every band")
    return top, bottom, steps


# the ring at one corner

def searched_band(top, bottom, ratio):
    """Band whose fine span holds N times the reference nearest its middle, as the search leaves it."""
    target = ratio * REFERENCE_HZ
    best, distance = None, math.inf
    for band in range(BANDS):
        if bottom[band] <= target <= top[band]:
            middle = math.sqrt(top[band] * bottom[band])
            if abs(math.log(target / middle)) < distance:
                best, distance = band, abs(math.log(target / middle))
    if best is None:
        raise TableError(f"no band reaches {target / 1e9:g} GHz")
    return best


def step_curve(steps):
    """Per measured band, a and b of step = a p + b p^2 through the points at the three codes."""
    codes = np.asarray(STEP_CODES, dtype=float)
    basis = np.vstack([codes, codes ** 2]).T
    return np.array([np.linalg.lstsq(basis, row, rcond=None)[0] for row in steps])


def step_ppm(curve, band, code):
    a = np.interp(band, STEP_BANDS, curve[:, 0])
    b = np.interp(band, STEP_BANDS, curve[:, 1])
    return a * code + b * code ** 2


# aim from the model's bandwidth

def aim_steps(points):
    """Step (ppm) for the aimed bandwidth at each corner and ratio.

    Fitted as log bw = a + a_corner + p log step + q log N over the model's tracking runs.
    """
    rows, values = [], []
    for point in points:
        if point["corner"] not in CORNERS or point["step_ppm"] <= 0 or point["bandwidth_mhz"] <= 0:
            raise TableError(f"unusable bandwidth point {point}")
        offsets = [float(point["corner"] == corner) for corner in CORNERS[1:]]
        rows.append([1.0, *offsets, math.log(point["step_ppm"]), math.log(point["ratio"])])
        values.append(math.log(point["bandwidth_mhz"]))
    if len({point["corner"] for point in points}) != len(CORNERS):
        raise TableError("the bandwidth points must cover every corner")
    fit = np.linalg.lstsq(np.asarray(rows), np.asarray(values), rcond=None)[0]
    base, power, ratio_power = fit[0], fit[-2], fit[-1]
    if not power > 0:
        raise TableError("the fitted bandwidth does not grow with the step")
    offset = dict(zip(CORNERS, [0.0, *fit[1:-2]]))
    return {corner: {ratio: math.exp((math.log(AIM_MHZ) - base - offset[corner] - ratio_power * math.log(ratio))
                                     / power) for ratio in RATIOS} for corner in CORNERS}, power


# table

def build(figures, points):
    """Code for every ratio and band group, and the check at each corner's own searched band."""
    rings = {corner: checked(figures[corner]) for corner in CORNERS}
    aims, power = aim_steps(points)
    curves = {corner: step_curve(rings[corner][2]) for corner in CORNERS}
    table = np.zeros((len(RATIOS), BANDS // GROUP), dtype=int)
    report = []
    for i, ratio in enumerate(RATIOS):
        bands = [searched_band(*rings[corner][:2], ratio) for corner in CORNERS]
        order = np.argsort(bands, kind="stable")
        placed = np.asarray(bands, dtype=float)[order]
        for group in range(BANDS // GROUP):
            band = group * GROUP + (GROUP - 1) / 2
            weights = [np.interp(band, placed, np.eye(len(CORNERS))[k][order]) for k in range(len(CORNERS))]
            aim = math.exp(sum(w * math.log(aims[c][ratio]) for w, c in zip(weights, CORNERS)))
            steps = [math.exp(sum(w * math.log(step_ppm(curves[c], band, code)) for w, c in zip(weights, CORNERS)))
                     for code in CODES]
            table[i, group] = CODES[int(np.argmin([abs(math.log(s / aim)) for s in steps]))]
        for corner, band in zip(CORNERS, bands):
            code = table[i, band // GROUP]
            step = step_ppm(curves[corner], band, code)
            report.append({"corner": corner, "ratio": ratio, "band": band, "code": int(code),
                           "step_ppm": step, "aim_ppm": aims[corner][ratio],
                           "bandwidth_mhz": AIM_MHZ * (step / aims[corner][ratio]) ** power})
    return table, report


def verilog(table):
    lines = [
        "// generated by model/segments.py from the oscillator bench's proportional steps and band",
        f"// tables at {', '.join(CORNERS)} ({FIGURES.relative_to(ROOT)}) and the model's tracking bandwidth; do not edit",
        "module prop_table (",
        "    input  logic [3:0] ratio,",
        "    input  logic [3:0] band_group,",
        "    output logic [3:0] code",
        ");",
        "    always_comb begin",
        "        case ({ratio, band_group})",
    ]
    for i in range(len(RATIOS)):
        for group in range(BANDS // GROUP):
            lines.append(f"            8'h{i:x}{group:x}: code = 4'd{table[i, group]};")
    lines += ["            default: code = 4'd0;", "        endcase", "    end", "endmodule", ""]
    return "\n".join(lines)


def stored_table():
    """The table and its report from the committed figures."""
    stored = json.loads(FIGURES.read_text())
    figures = {corner: stored[corner] for corner in CORNERS}
    points = json.loads(BANDWIDTH.read_text())["points"]
    return build(figures, points)


def main(argv):
    if argv:
        if len(argv) != len(("tt", "ss", "ff")):
            raise TableError("give the dco run folders at tt, ss and ff")
        figures = {corner: run_figures(folder) for corner, folder in zip(("tt", "ss", "ff"), argv)}
        FIGURES.write_text(json.dumps({"generator": "model/segments.py", **figures}, indent=1) + "\n")
    table, report = stored_table()
    TABLE.write_text(verilog(table))
    for row in report:
        print(f"{row['corner']} N = {row['ratio']}: band {row['band']}, code {row['code']}, "
              f"{row['step_ppm']:.1f} ppm against {row['aim_ppm']:.1f}, about {row['bandwidth_mhz']:.2f} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        print(f"segment table: {error}", file=sys.stderr)
        sys.exit(1)
