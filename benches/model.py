import json
import math
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from model import blocks, linear, noise, ring, rtl, runs  # noqa: E402
from model.measure import measure_blocks as measure  # noqa: E402
from sentry import spice, waves  # noqa: E402


RATIOS = range(16, 32)
CASE_RATIO = 31
COLD_CYCLES = 4000
CYCLES = 9728
WINDOW = 8192

# supply and drift cases, started from the preset codes, which lock within about 400 cycles
DISTURB_CYCLE = 1500
STEP_V = 2e-3
STEP_CYCLES = 4500
RIPPLE_V = 5e-3
RIPPLE_HZ = 100e3
RIPPLE_CYCLES = 5500
DRIFT_PER_S = 200.0
DRIFT_CYCLES = 28500

# the architecture's supply step: 2 mV moving the ring by 320 ppm, far above the measured sensitivity
BOUND_STEP_PPM = 320.0



def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def root_sum_square(sources):
    return math.sqrt(sum(value ** 2 for value in sources.values()))


def dbc_hz(density, ratio):
    """Single-sideband phase noise (dBc/Hz) of a timing density (s^2/Hz) at N times the reference."""
    carrier = ratio / runs.REFERENCE_PERIOD
    return 10 * np.log10(np.maximum(density, 1e-300) * (2 * math.pi * carrier) ** 2 / 2)


def drift_sign(fitted, ratio):
    """Drift toward the middle of the bank, so that the hop always has a band to go to."""
    target = ratio * 1e8
    band = min(range(64), key=lambda code: abs(fitted.frequency(code, 128) - target))
    # a higher band is slower; a ring that speeds up pushes the code up, toward a higher band
    return 1.0 if band < 32 else -1.0


def main():
    started = time.time()
    corner = spice.corner()["name"]
    folder = os.environ["SIGNOFF_DIR"]

    measured = blocks.check(measure(folder))
    if measured["corner"] != corner:
        raise blocks.BlockError(f"block measurements are of corner {measured['corner']}, not {corner}")
    fitted = ring.fit(measured["ring_points"])
    with open(os.path.join(folder, "model_fit.json"), "w") as stream:
        json.dump({"measured": measured, "ring": fitted.to_dict(), "residual_ppm": fitted.residual_ppm}, stream,
                  indent=1)
    spice.figure("ring_fit_residual_ppm", fitted.residual_ppm)
    spice.figure("divider_headroom_pct", runs.divider_headroom_pct(fitted, measured))
    for name, value in measured["phase_path_noise"].items():
        if name.endswith("_s"):
            spice.figure(f"{name[:-2]}_noise_ps", value * 1e12)
    spice.figure("tail_sensitivity_mhz_per_v", measured["tail_sensitivity"]["tail_hz_per_v"] / 1e6)
    for name, (level, flicker_corner) in measured["ring_noise"]["parts"].items():
        spice.figure(f"{name}_phase_noise_dbc_hz", level)
        spice.figure(f"{name}_flicker_corner_khz", flicker_corner / 1e3)

    build = rtl.build(os.path.join(folder, "rtl_build"))
    unlocked = set()
    summary = {}
    spectra = None

    # cold start through the band search at every ratio
    for ratio in RATIOS:
        result = rtl.run(build, runs.case(fitted, measured, ratio, COLD_CYCLES, seed=ratio, timing=False),
                         os.path.join(folder, f"cold{ratio}"))
        lock = runs.first_lock(result["records"])
        if lock is None:
            # a loop that never locks is shown with the run's length, which is past the limit
            print(f"N = {ratio}: no lock within {COLD_CYCLES} reference cycles of a cold start", flush=True)
            unlocked.add(ratio)
            lock = COLD_CYCLES * runs.REFERENCE_PERIOD
        spice.figure(f"cold_lock_us_n{ratio}", lock * 1e6)
        spice.figure("cold_lock_us", lock * 1e6)

    # tracking bandwidth and jitter at every ratio, from the preset codes
    print("jitter_rms_ps, detector_jitter_ps and the jitter of each source (jitter_<source>_ps) are estimates from "
          "simulated sensitivities and device noise; jitter is integrated from 10 kHz to 50 MHz, and the reference "
          "is taken as -150 dBc/Hz flat at 100 MHz", flush=True)
    for ratio in RATIOS:
        result = rtl.run(build, runs.case(fitted, measured, ratio, CYCLES, seed=ratio, from_preset=True),
                         os.path.join(folder, f"track{ratio}"))
        if not runs.locked_throughout(result["records"], WINDOW):
            print(f"N = {ratio}: lock not held over the last {WINDOW} of {CYCLES} cycles from the preset", flush=True)
            unlocked.add(ratio)
            continue
        loop = runs.bandwidth(result, fitted, WINDOW)
        _, response, _ = runs.timing(result, measured, WINDOW)
        jitter = runs.jitter(response)
        sources, grid, densities = runs.jitter_by_source(result, measured, loop, ratio / runs.REFERENCE_PERIOD, WINDOW)
        summary[ratio] = dict(loop, jitter_s=jitter, sources_s=sources)
        spice.figure(f"jitter_sources_rss_ps_n{ratio}", root_sum_square(sources) * 1e12)
        if ratio == CASE_RATIO:
            spectra = {"ratio": ratio, "frequency_hz": grid.tolist(),
                       "dbc_hz": {name: dbc_hz(density, ratio).tolist() for name, density in densities.items()}}
        spice.figure(f"tracking_bw_mhz_n{ratio}", loop["bandwidth_hz"] / 1e6)
        spice.figure("tracking_bw_mhz", loop["bandwidth_hz"] / 1e6)
        spice.figure(f"detector_jitter_ps_n{ratio}", loop["sigma_s"] * 1e12)
        spice.figure(f"jitter_rms_ps_n{ratio}", jitter * 1e12)
        spice.figure("jitter_rms_ps", jitter * 1e12)
    spice.figure("unlocked_ratios", len(unlocked))

    # jitter by source at the ratio of the largest jitter, each an estimate from simulated sensitivities
    # and device noise through the loop linearised at the run's own detector gain
    if summary:
        worst = max(summary, key=lambda ratio: summary[ratio]["jitter_s"])
        spice.figure("jitter_sources_ratio", worst)
        for name, value in summary[worst]["sources_s"].items():
            spice.figure(f"jitter_{name}_ps", value * 1e12)
        spice.figure("jitter_sources_rss_ps", root_sum_square(summary[worst]["sources_s"]) * 1e12)
    if spectra is not None:
        with open(os.path.join(folder, "model_phase_noise.json"), "w") as stream:
            json.dump(dict(spectra, corner=corner, folder=folder), stream, indent=1)

    # the linearised loop solved for its own detector jitter, beside the runs
    if CASE_RATIO in summary:
        carrier = CASE_RATIO * 1e8
        settings = blocks.plant(measured, carrier)
        white = math.sqrt(settings["ref_noise_s"] ** 2 + measured["detector_noise_s"] ** 2
                          + measured["divider_noise_s"] ** 2)
        solved = linear.operating_point(summary[CASE_RATIO]["prop_step_ppm"], settings["ring_noise_s"], white)
        spice.figure("linear_bw_mhz", solved["bandwidth_hz"] / 1e6)
        spice.figure("linear_detector_jitter_ps", solved["sigma_s"] * 1e12)

    # supply step, supply ripple and a drift across a band, at the top ratio
    cases = {
        "supply_step": (STEP_CYCLES, {"cycle": DISTURB_CYCLE, "supply_step_v": STEP_V}),
        "supply_ripple": (RIPPLE_CYCLES, {"cycle": DISTURB_CYCLE, "supply_sine": [RIPPLE_V, RIPPLE_HZ]}),
        "drift": (DRIFT_CYCLES, {"cycle": DISTURB_CYCLE,
                                 "drift_per_s": DRIFT_PER_S * drift_sign(fitted, CASE_RATIO)}),
    }
    spice.figure("supply_step_ppm", measured["supply_hz_per_v"] * STEP_V / (CASE_RATIO * 1e8) * 1e6)
    cases["supply_step_bound"] = cases["supply_step"]
    for name, (cycles, action) in cases.items():
        run = runs.case(fitted, measured, CASE_RATIO, cycles, seed=101, actions=[action], timing=False,
                        from_preset=True)
        if name == "supply_step_bound":
            run["plant"]["supply_hz_per_v"] = BOUND_STEP_PPM * 1e-6 * CASE_RATIO * 1e8 / STEP_V
        result = rtl.run(build, run, os.path.join(folder, name))
        found = runs.events(result["records"], DISTURB_CYCLE)
        spice.figure(f"{name}_upsets", found["lock_losses"] + found["alarm_cycles"])
        if name == "drift":
            spice.figure("drift_band_hops", runs.band_hops(result["records"], DISTURB_CYCLE))

    with open(os.path.join(folder, "model_summary.json"), "w") as stream:
        json.dump({str(key): value for key, value in summary.items()}, stream, indent=1)
    spice.figure("model_wall_s", time.time() - started)
    spice.figure("cpu_minutes", cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError, blocks.BlockError, ring.FitError, noise.NoiseError,
            runs.RunError, rtl.SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
