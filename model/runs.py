import math

import numpy as np

from model import blocks, linear, noise

REFERENCE_PERIOD = 1e-8
RESET_RATIO = 16
# the synchroniser lets the registers out of reset a few cycles after rst_n, so writes wait
WRITE_CYCLE = 10
# the harness releases rst_n at the third falling reference edge
RELEASE_S = 3 * REFERENCE_PERIOD
FIELDS = ["cycle", "time", "lock", "band", "fine", "prop_seg", "gear", "tracking", "alarm_freq", "alarm_ref",
          "cal_fail"]


class RunError(RuntimeError):
    pass


# CTRL: enable, start_cal and auto_relock from the first gear, without the band search
PRESET_START = 0x07
REGISTER = {"ctrl": 0, "ratio": 1, "preset_band": 2, "preset_fine": 3}


def preset(ring, ratio):
    """Band and fine code that put the fitted ring on N times the reference, the code nearest mid-scale."""
    target = ratio / REFERENCE_PERIOD
    best = None
    for band in range(64):
        low, high = ring.period(band, 0, 0), ring.period(band, 255, 0)
        code = (1 / target - low) / (high - low) * 255
        if 0 <= code <= 255 and (best is None or abs(code - 127.5) < abs(best[1] - 127.5)):
            best = (band, code)
    if best is None:
        raise RunError(f"no band of the fitted ring reaches {target / 1e9:g} GHz")
    return best[0], int(round(best[1]))


def case(ring, measured, ratio, cycles, seed=1, actions=(), timing=True, from_preset=False):
    """A run from the product's reset values, with RATIO written when N is not 16.

    A cold start runs the band search. A run from the preset writes the codes that the fitted
    ring needs and starts the acquisition gears without a search.
    """
    carrier = ratio / REFERENCE_PERIOD
    level = blocks.ring_level_at(measured, carrier)
    settings = blocks.plant(measured, carrier)
    settings["ring_frequency_noise"] = noise.flicker_frequency_series(
        cycles + 16, level, measured["ring_noise"].get("flicker_corner_hz", 0.0), carrier, seed).tolist()
    steps = [] if ratio == RESET_RATIO else [{"cycle": WRITE_CYCLE, "write": [REGISTER["ratio"], ratio - 16]}]
    if from_preset:
        band, fine = preset(ring, ratio)
        steps += [{"cycle": WRITE_CYCLE + 1, "write": [REGISTER["preset_band"], band]},
                  {"cycle": WRITE_CYCLE + 2, "write": [REGISTER["preset_fine"], fine]},
                  {"cycle": WRITE_CYCLE + 3, "write": [REGISTER["ctrl"], PRESET_START]}]
    return {
        "ratio": RESET_RATIO,
        "cycles": cycles,
        "seed": seed,
        "ring": ring.to_dict(),
        "plant": settings,
        "actions": steps + list(actions),
        "fields": FIELDS,
        "timing": timing,
    }


def first_lock(records):
    """Time from the release of reset to the first cycle with lock, in seconds, or None."""
    for record in records:
        if record["lock"]:
            return record["time"] - RELEASE_S
    return None


def events(records, after_cycle):
    """Losses of lock and raised alarms from a cycle on, which must all be locked and quiet."""
    window = [record for record in records if record["cycle"] >= after_cycle]
    if not window:
        raise RunError(f"the run ends before cycle {after_cycle}")
    unlocked = sum(1 for before, now in zip(window, window[1:]) if before["lock"] and not now["lock"])
    unlocked += int(not window[0]["lock"])
    alarms = sum(1 for record in window if record["alarm_freq"] or record["alarm_ref"])
    return {"lock_losses": unlocked, "alarm_cycles": alarms}


def band_hops(records, after_cycle):
    window = [record for record in records if record["cycle"] >= after_cycle]
    return sum(1 for before, now in zip(window, window[1:]) if before["band"] != now["band"])


def timing(result, measured, window):
    """Stimulus and response of the last window comparisons, each a timing deviation in seconds.

    The ring must follow the reference less the detector's and divider's noise (its input), and
    its N-th edge before each comparison is its output.
    """
    comparisons = np.asarray(result["comparisons"], dtype=float)
    ring_edges = np.asarray(result["ring_edges"], dtype=float)
    detector = np.asarray(result["detector_noise"], dtype=float)
    divider = np.asarray(result["divider_noise"], dtype=float)
    count = min(len(comparisons), len(ring_edges), len(detector), len(divider))
    if count < window:
        raise RunError(f"{count} comparisons, {window} needed")
    comparisons = comparisons[count - window:count]
    times, errors = comparisons[:, 0], comparisons[:, 1]
    nearest = times - measured["detector_offset_s"] - errors
    reference = nearest - np.round(nearest / REFERENCE_PERIOD - 0.5) * REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    stimulus = reference - detector[count - window:count] - divider[count - window:count]
    output = ring_edges[count - window:count]
    response = output - np.arange(window) * REFERENCE_PERIOD
    return stimulus, response, errors


def operating_gain(result, window):
    """Linear gain of the detector at its operating jitter, from the run's own decisions.

    By Bussgang's theorem the best linear stand-in for a sign is cov(d, e) / var(e), which for
    Gaussian jitter of sigma is sqrt(2 / pi) / sigma. The metastable window and every noise
    source of the run are in it.
    """
    comparisons = np.asarray(result["comparisons"], dtype=float)
    detector = np.asarray(result["detector_noise"], dtype=float)
    count = min(len(comparisons), len(detector))
    if count < window:
        raise RunError(f"{count} comparisons, {window} needed")
    sampled = comparisons[count - window:count, 1] + detector[count - window:count]
    decisions = 2 * comparisons[count - window:count, 2] - 1
    spread = np.var(sampled)
    if not spread > 0:
        raise RunError("the detector saw no timing error")
    return float(np.mean((decisions - decisions.mean()) * (sampled - sampled.mean())) / spread), math.sqrt(spread)


def most_common(records, field):
    """The value of a recorded field that the most records hold."""
    if not records or any(field not in record for record in records):
        raise RunError(f"the run does not record {field}")
    values = [record[field] for record in records]
    return max(set(values), key=values.count)


def bandwidth(result, ring, window):
    """Tracking bandwidth of the linearised loop at the run's own detector jitter and proportional code."""
    records = result["records"][-window:]
    band = most_common(records, "band")
    code = most_common(records, "prop_seg")
    gain, sigma = operating_gain(result, window)
    step = ring.prop_step_ppm(band, code)
    loop_gain = gain * linear.prop_shift(step, REFERENCE_PERIOD) / 2
    return {"bandwidth_hz": linear.first_order_bandwidth(min(loop_gain, 1.999), 1 / REFERENCE_PERIOD),
            "loop_gain": loop_gain, "sigma_s": sigma, "band": band, "prop_seg": code, "prop_step_ppm": step}


def jitter(response):
    """Integrated output jitter, 10 kHz to 50 MHz, from the ring's edge times once a cycle."""
    frequency, density = noise.timing_spectrum(response, REFERENCE_PERIOD)
    return noise.integrate(frequency, density, noise.BAND)


def locked_throughout(records, cycles):
    tail = records[-cycles:]
    return len(tail) == cycles and all(record["lock"] for record in tail)


def divider_headroom_pct(ring, measured):
    top = ring.frequency(0, 0, 0)
    if not math.isfinite(top) or top <= 0:
        raise RunError("the fitted ring has no top frequency")
    return (measured["divider_fmax_hz"] / top - 1) * 100


SOURCES = ("ring", "bias", "divider", "detector", "reference_buffer", "reference", "limit_cycle")


def jitter_by_source(result, measured, loop, carrier_hz, window):
    """Rms output jitter of each source over the jitter band (s), from the loop linearised at the run's
    own detector gain, and the output density of each (s^2/Hz) on a grid across the band."""
    phase_path = measured.get("phase_path_noise")
    parts = measured["ring_noise"].get("parts")
    if not isinstance(phase_path, dict) or not isinstance(parts, dict) or set(parts) != {"ring", "bias"}:
        raise RunError("the block measurements have no noise of the phase path or of the bias line")
    gain = min(loop["loop_gain"], 1.999)
    shift = blocks.ring_level_at(measured, carrier_hz) - noise.ring_level(measured["ring_noise"])
    inputs = {
        "divider": phase_path["divider_s"],
        "detector": phase_path["detector_s"],
        "reference_buffer": phase_path["reference_buffer_s"],
        "reference": noise.reference_edge_jitter(),
    }
    rings = {name: (level + shift, corner) for name, (level, corner) in parts.items()}
    frequency = noise.band_grid()
    densities = noise.source_densities(frequency, gain, carrier_hz, inputs, rings, REFERENCE_PERIOD)
    rms = {name: noise.band_rms(frequency, density) for name, density in densities.items()}

    # quantisation of the decisions, from the run's own errors and decisions
    comparisons = np.asarray(result["comparisons"], dtype=float)[-window:]
    detector = np.asarray(result["detector_noise"], dtype=float)[-window:]
    if len(comparisons) < window or len(detector) < window:
        raise RunError(f"{min(len(comparisons), len(detector))} comparisons, {window} needed")
    detector_gain, _ = operating_gain(result, window)
    sampled = comparisons[:, 1] + detector
    decisions = 2 * comparisons[:, 2] - 1
    residual = decisions - decisions.mean() - detector_gain * (sampled - sampled.mean())
    step = 2 * loop["loop_gain"] / detector_gain
    lf, ld = noise.residual_density(residual, step, gain, REFERENCE_PERIOD)
    rms["limit_cycle"] = noise.integrate(lf, ld, noise.BAND)
    densities["limit_cycle"] = np.interp(frequency, lf, ld)
    return {name: rms[name] for name in SOURCES}, frequency, {name: densities[name] for name in SOURCES}
