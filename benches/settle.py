import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from benches.loop import masks  # noqa: E402
from sentry import fit, spice, waves  # noqa: E402

ROOT = os.getcwd()
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 31
TARGET_HZ = RATIO * REFERENCE_HZ
STEP = spice.max_step(TARGET_HZ)
CYCLES = 100
SETTLED = 20
START_ERROR = 75e-12

# ring runs; the band search only steers, so its runs are shorter
RING_STOP = 10e-9
SEARCH_STOP = 5e-9
RING_SETTLE = 3e-9
SEARCH_BANDS = 4
FIT_OFFSET = 16
ROUNDS = 3
TABLE = os.path.join(ROOT, "rtl", "prop_table.sv")

# first band guess from the architecture's ring: 4.3 GHz at band 0, period up 4.3 % a band,
# and 1.5 bands of fine span
RING_TOP_HZ = 4.3e9
BAND_SHARE = 0.043
FINE_SPAN_BANDS = 1.5
SPEED = {"ss": 0.78, "tt": 1.0, "ff": 1.28}

DIVIDED_PERIODS = 3

# loop run
REFERENCE_START = 2e-9
RELEASE = 1e-9
LAG_GUESS = 0.6e-9
PHASE_STOP = REFERENCE_START + 2e-9

BAND_PORTS = [f"band{bit}" for bit in range(6)]
FINE_PORTS = [f"fine{bit}" for bit in range(8)]
PROP_PORTS = [f"prop_seg{bit}" for bit in range(4)]
CODE_PORTS = BAND_PORTS + FINE_PORTS + ["prop"] + PROP_PORTS

LOOP_SAVED = ["v(refp)", "v(refn)", "v(divp)", "v(divn)", "v(ring)", "v(decision)", "v(fine_code)"]
SEGMENT_SAVED = [f"v({port})" for port in PROP_PORTS]


def code_levels(band, fine, prop):
    levels = {f"band{bit}": band >> bit & 1 for bit in range(6)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(8)})
    levels["prop"] = int(prop > 0)
    levels.update({port: prop >> bit & 1 for bit, port in enumerate(PROP_PORTS)})
    return levels


def weighted(ports):
    return " + ".join(f"{1 << bit}*v({port})" for bit, port in enumerate(ports))


def parameters(values):
    return ".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items())


# proportional code of the logic's table

def table_code(band, ratio=RATIO, path=TABLE):
    """Segment code that the logic's table gives for the ratio and band."""
    key = f"8'h{ratio - 16:x}{band >> 2:x}"
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise waves.MeasureError(f"cannot read the segment table: {error}") from None
    found = re.findall(rf"^\s*{key}: code = 4'd(\d+);$", text, re.MULTILINE)
    if len(found) != 1 or not 1 <= int(found[0]) <= 15:
        raise waves.MeasureError(f"the segment table holds no single code from 1 to 15 for {key}")
    return int(found[0])


def segment_code(levels, vddl):
    """Segment code from the prop_seg levels, each of which must sit at a rail."""
    code = 0
    for bit, level in enumerate(levels):
        level = np.asarray(level, dtype=float)
        high = level > 0.8 * vddl
        if np.any(~high & (level > 0.2 * vddl)):
            raise waves.MeasureError(f"prop_seg{bit} sits between its levels")
        if np.any(high) and not np.all(high):
            raise waves.MeasureError(f"prop_seg{bit} changes during the run")
        code |= int(high[0]) << bit
    return code


# ring

def ring_deck(runs, stop):
    lines = [
        ".include benches/settle/ring.sp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let high = @vvddl[dc]",
        "let low = 0",
    ]

    # every run starts again from the operating point, so a band change leaves no
    # bank drain recharging through its bias resistor while the frequency is measured
    for tag, band, fine, prop in runs:
        for port, level in code_levels(band, fine, prop).items():
            lines.append(f"alter vc_{port} dc = $&{'high' if level else 'low'}")
        lines.append("save v(clkp) v(clkn)")
        lines.append(f"tran {STEP:.4e} {stop:.4e} {RING_SETTLE - 1e-9:.4e} {STEP:.4e}")
        lines.append(f"wrdata ring_{tag}.txt v(clkp) v(clkn)")
        lines.append("destroy all")
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def ring_runs(name, runs, stop=RING_STOP):
    folder = os.environ["SIGNOFF_DIR"]
    spice.run(name, ring_deck(runs, stop))
    measured = {}
    for tag, band, fine, prop in runs:
        data = waves.read(os.path.join(folder, f"ring_{tag}.txt"))
        edges = waves.differential_edges(data["time"], data["v(clkp)"], data["v(clkn)"], "rise")
        edges = edges[edges >= RING_SETTLE]
        if len(edges) < 5:
            raise waves.MeasureError(f"ring run {tag}: {len(edges)} edges, the ring did not start")
        measured[(band, fine, prop)] = waves.frequency(edges)
    return measured


def first_band(process):
    position = (SPEED.get(process, 1.0) * RING_TOP_HZ / TARGET_HZ - 1) / BAND_SHARE
    return int(np.clip(round(position) - SEARCH_BANDS // 2, 0, 63 - SEARCH_BANDS))


def fit_ring(process):
    """Preset codes for the target and the ring's local model at the preset band."""
    low = first_band(process)
    high = low + SEARCH_BANDS
    search = ring_runs("ring_search", [(f"b{band}", band, 128, 0) for band in (low, high)], SEARCH_STOP)

    # band from a line through the two periods, fine from the design's span
    position = fit.code_for(fit.period_polynomial([low, high], [search[(low, 128, 0)], search[(high, 128, 0)]], low),
                            low, TARGET_HZ, -2, 65)
    band = int(np.clip(round(position), 0, 63))
    centre = 128 + (position - band) * 255 / FINE_SPAN_BANDS
    band_period = (1 / search[(high, 128, 0)] - 1 / search[(low, 128, 0)]) / SEARCH_BANDS
    count = len(search)

    for attempt in range(ROUNDS):
        centre = int(np.clip(round(centre), FIT_OFFSET, 255 - FIT_OFFSET))
        codes = [centre - FIT_OFFSET, centre, centre + FIT_OFFSET]
        runs = [(f"r{attempt}_f{code}", band, code, 0) for code in codes]
        prop_code = table_code(band)
        runs.append((f"r{attempt}_f{centre}_prop", band, centre, prop_code))
        local = ring_runs(f"ring_fit{attempt}", runs)
        count += len(runs)
        frequencies = [local[(band, code, 0)] for code in codes]
        polynomial = fit.period_polynomial(codes, frequencies, centre)

        # a target beyond the fine span moves one band, which is worth band_period
        try:
            preset = fit.code_for(polynomial, centre, TARGET_HZ, -FIT_OFFSET, 255 + FIT_OFFSET)
        except waves.MeasureError:
            preset = centre + (1 / TARGET_HZ - polynomial[0]) / polynomial[1]
        if preset < 0 or preset > 255:
            step = 1 if preset > 255 else -1
            if not 0 <= band + step <= 63:
                raise waves.MeasureError(f"no band reaches {TARGET_HZ / 1e9:g} GHz")
            band += step
            centre = preset - step * band_period / polynomial[1]
            continue
        if abs(preset - centre) > FIT_OFFSET:
            centre = preset
            continue

        prop_step = 1 - local[(band, centre, prop_code)] / local[(band, centre, 0)]
        return {
            "band": band,
            "fine": int(round(preset)),
            "origin": centre,
            "polynomial": polynomial,
            "prop_code": prop_code,
            "prop_unit": prop_step / prop_code,
            "runs": count,
        }
    raise waves.MeasureError(f"no preset found for {TARGET_HZ / 1e9:g} GHz in {ROUNDS} rounds")


# bias

def bias_state():
    """The bias cell's operating point at the corner, solved alone, as .ic lines."""
    body = "\n".join([".include benches/settle/supplies.sp", ".control", "op", "print all", ".endc"])
    log = spice.run("bias_op", body + "\n")
    found = re.findall(r"^(?:v\()?(nb_[a-z]+|xbias\.[a-z0-9_]+)\)? = (\S+)$", log, re.MULTILINE)
    if len({node for node, _ in found if node.startswith("nb_")}) < 4:
        raise spice.SimulationError("the bias cell's operating point printed no bias line")
    return [f".ic v({node})={value}" for node, value in found]


# divider

def divider_deck(bias):
    stop = DIVIDED_PERIODS * RATIO / TARGET_HZ
    lines = bias + [
        parameters({"tap_hz": TARGET_HZ}),
        ".include benches/settle/divider.sp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ckp) v(ckn) v(divp) v(divn)",
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        "wrdata divider.txt v(ckp) v(ckn) v(divp) v(divn)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def fit_divider(bias):
    spice.run("divider", divider_deck(bias))
    data = waves.read(os.path.join(os.environ["SIGNOFF_DIR"], "divider.txt"))
    clock = waves.differential_edges(data["time"], data["v(ckp)"], data["v(ckn)"], "rise")
    divided = waves.differential_edges(data["time"], data["v(divp)"], data["v(divn)"], "rise")
    if len(divided) < 3:
        raise waves.MeasureError(f"{len(divided)} divided edges in the divider run")
    counts = np.diff(np.searchsorted(clock, divided[-3:]))
    if np.any(counts != RATIO):
        raise waves.MeasureError(f"the divider counts {counts.tolist()}, not {RATIO}")
    return fit.edge_delay(clock, divided[-2:])


# co-simulated logic

def cosim_parameters(ring):
    return (f"RESET_CTRL=53 RESET_RATIO={RATIO - 16} RESET_PRESET_BAND={ring['band']} "
            f"RESET_PRESET_FINE={ring['fine']} BIAS_WAIT=0 CODES_FROM_RESET=1")


def build_logic(ring):
    """Builds the logic with the preset codes as reset values and links it into the run folder."""
    return link_logic(cosim_parameters(ring), "settle", os.environ["SIGNOFF_DIR"])


def link_logic(settings, name, folder):
    """Builds the co-simulated logic with the given -G settings and links it into folder."""
    build = os.path.join(folder, "cosim")
    library = os.path.join(build, name, "pll_cosim.so")
    result = subprocess.run(["make", "--no-print-directory", "-f", "rtl/cosim.mk", f"COSIM_DIR={build}",
                             f"COSIM_PARAMS={settings}", library],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(library):
        raise spice.SimulationError(f"co-simulation build failed:\n{result.stdout[-2000:]}")
    link = os.path.join(folder, "pll_cosim.so")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(library, link)
    return masks(settings)


# loop

def loop_deck(bias, pin_masks, ring, divider_delay, start_phase, release, stop, saved):
    c0, c1, c2 = (c * 1e12 for c in ring["polynomial"])
    values = dict(sorted(pin_masks.items()))
    values.update({
        "ref_delay": REFERENCE_START,
        "release": release,
        "period_c0": c0,
        "period_c1": c1,
        "period_c2": c2,
        "fine_origin": ring["origin"],
        "prop_unit": ring["prop_unit"],
        "target_hz": TARGET_HZ,
        "ratio": RATIO,
        "divider_delay": divider_delay,
        "start_phase": start_phase,
    })
    lines = bias + [
        parameters(values),
        ".include benches/settle/loop.sp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved + BAND_PORTS)}",
        f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
        f"let band_code = ({weighted(BAND_PORTS)})/@vvddl[dc]",
        f"wrdata loop.txt {' '.join(saved)} band_code",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def comparisons(data):
    t = data["time"]
    divided = waves.differential_edges(t, data["v(divp)"], data["v(divn)"], "rise")
    reference = waves.differential_edges(t, data["v(refp)"], data["v(refn)"], "rise")
    divided = divided[divided > REFERENCE_START]
    if len(divided) == 0 or len(reference) == 0:
        raise waves.MeasureError("no divided or no reference edge at the detector")
    return divided, reference


def placement(divided, reference):
    """Reference lag at the detector and the shift, in s, that puts a divided edge START_ERROR after it.

    Both edge lists come from a run whose first reference edge left its source at REFERENCE_START.
    """
    reference = np.sort(np.asarray(reference, dtype=float))
    reference = reference[reference > REFERENCE_START]
    if len(reference) == 0:
        raise waves.MeasureError("no reference edge at the detector after the source's first edge")
    lag = reference[0] - REFERENCE_START
    if lag > PERIOD / 2:
        raise waves.MeasureError(f"the reference reaches the detector {lag * 1e9:.3g} ns after its source")
    error = waves.phase_errors(divided, reference[:1])
    nearest = int(np.argmin(np.abs(error)))
    return lag, error[nearest] - START_ERROR


def run_loop(bias, pin_masks, ring, divider_delay):
    folder = os.environ["SIGNOFF_DIR"]

    # the logic stays in reset through a short run that finds where both edges reach the detector
    phase = START_ERROR + LAG_GUESS + REFERENCE_START
    start_phase = RATIO - TARGET_HZ * (phase - divider_delay)
    spice.run("settle_phase", loop_deck(bias, pin_masks, ring, divider_delay, start_phase, 2 * PHASE_STOP,
                                        PHASE_STOP, LOOP_SAVED[:4]))
    divided, reference = comparisons(waves.read(os.path.join(folder, "loop.txt")))
    lag, shift = placement(divided, reference)
    start_phase += TARGET_HZ * shift
    comparison = REFERENCE_START + lag

    stop = comparison + (CYCLES - 0.5) * PERIOD
    spice.run("settle", loop_deck(bias, pin_masks, ring, divider_delay, start_phase, RELEASE, stop,
                                  LOOP_SAVED + SEGMENT_SAVED))
    data = waves.read(os.path.join(folder, "loop.txt"))
    divided, reference = comparisons(data)
    if len(divided) < CYCLES:
        raise waves.MeasureError(f"{len(divided)} divided edges, expected {CYCLES}")
    output = waves.crossings(data["time"], data["v(ring)"], 0.0, "rise")
    result = fit.settling(divided[:CYCLES], reference, output, TARGET_HZ, SETTLED)
    result["lag"] = lag

    # the ring model holds only at the preset band
    band = data["band_code"]
    if np.any(np.abs(band - ring["band"]) > 0.5):
        raise waves.MeasureError(f"the band code left the preset band {ring['band']}")

    # the ring's step was measured at the table's code, so the logic must drive that code
    vddl = spice.corner()["vddl"]
    released = data["time"] > divided[0]
    code = segment_code([data[name][released] for name in SEGMENT_SAVED], vddl)
    if code != ring["prop_code"]:
        raise waves.MeasureError(f"the logic drives segment code {code}, the ring was fitted at {ring['prop_code']}")
    result["prop_code"] = code

    # codes at the comparisons, since the bridges' ramps pass through other codes
    fine = np.interp(divided[:CYCLES], data["time"], data["v(fine_code)"])

    with open(os.path.join(folder, "settle_phase.csv"), "w") as stream:
        stream.write("cycle,time_s,phase_error_s\n")
        for cycle, (time, error) in enumerate(zip(divided[:CYCLES], result["errors"])):
            stream.write(f"{cycle},{time:.6e},{error:.6e}\n")
    result["fine_range"] = (float(np.min(fine)), float(np.max(fine)))

    # each decision a quarter period after its divided edge, well before the logic samples it
    sampled = np.interp(divided[:CYCLES] + PERIOD / 4, data["time"], data["v(decision)"])
    result["detector_offset"] = fit.decision_threshold(result["errors"], sampled > vddl / 2)
    return result


def main():
    corner = spice.corner()

    # fitted numbers first, so that a failed loop run still leaves them in the log
    ring = fit_ring(corner["process"])
    c0, c1, _ = ring["polynomial"]
    spice.figure("preset_band", ring["band"])
    spice.figure("preset_fine", ring["fine"])
    spice.figure("preset_ghz", 1e-9 / fit.period(ring["polynomial"], ring["fine"] - ring["origin"]))
    spice.figure("fine_lsb_ppm", 1e6 * c1 / c0)
    spice.figure("prop_code", ring["prop_code"])
    spice.figure("prop_step_ppm", 1e6 * ring["prop_unit"] * ring["prop_code"])
    spice.figure("ring_runs", ring["runs"])
    bias = bias_state()
    divider_delay = fit_divider(bias)
    spice.figure("divider_delay_ps", divider_delay * 1e12)

    pin_masks = build_logic(ring)
    result = run_loop(bias, pin_masks, ring, divider_delay)
    spice.figure("reference_lag_ps", result["lag"] * 1e12)
    spice.figure("initial_phase_ps", result["initial_phase"] * 1e12)
    spice.figure("final_phase_ps", result["final_phase"] * 1e12)
    spice.figure("freq_error_ppm", result["freq_error_ppm"])
    spice.figure("final_spread_ps", result["final_spread"] * 1e12)
    spice.figure("detector_offset_ps", result["detector_offset"] * 1e12)
    spice.figure("fine_min", result["fine_range"][0])
    spice.figure("fine_max", result["fine_range"][1])
    times = os.times()
    spice.figure("cpu_minutes", (times.user + times.system + times.children_user + times.children_system) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
