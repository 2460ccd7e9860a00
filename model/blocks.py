import math

from model import noise

# interface of model.measure.measure_blocks, SI units
SCALARS = ("band_settle_tau_s", "supply_hz_per_v", "divider_fmax_hz", "divider_delay_s", "detector_offset_s",
           "detector_window_s", "detector_noise_s", "divider_noise_s", "cpu_minutes")
NON_NEGATIVE = ("band_settle_tau_s", "divider_fmax_hz", "divider_delay_s", "detector_window_s", "detector_noise_s",
                "divider_noise_s", "cpu_minutes")

# the ring's noise sources are taken at the top of the output range unless the dict says otherwise
NOISE_CARRIER_HZ = 3.1e9


class BlockError(ValueError):
    pass


def check(measured):
    """Rejects a block dict with a missing, non-numeric or impossible entry."""
    if not isinstance(measured, dict):
        raise BlockError("block measurements are not a dict")
    missing = [key for key in SCALARS + ("corner", "ring_points", "ring_noise") if key not in measured]
    if missing:
        raise BlockError(f"block measurements lack {', '.join(missing)}")
    for key in SCALARS:
        value = measured[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{key} = {value!r} is not a number")
        if key in NON_NEGATIVE and value < 0:
            raise BlockError(f"{key} = {value!r} is negative")
    if measured["divider_fmax_hz"] <= 0:
        raise BlockError("divider_fmax_hz is zero")
    if abs(measured["detector_offset_s"]) > 50e-12 or measured["detector_window_s"] > 50e-12:
        raise BlockError("the detector's offset or window is beyond 50 ps, which is no sampler")
    try:
        noise.ring_level(measured["ring_noise"])
    except noise.NoiseError as error:
        raise BlockError(str(error)) from error
    return measured


def ring_level_at(measured, carrier_hz):
    """Ring phase noise at 1 MHz, scaled from the measured carrier at constant timing diffusion."""
    level = noise.ring_level(measured["ring_noise"])
    reference = measured["ring_noise"].get("carrier_hz", NOISE_CARRIER_HZ)
    return level + 20 * math.log10(carrier_hz / reference)


def plant(measured, carrier_hz):
    """Harness Plant settings at one output frequency."""
    level = ring_level_at(measured, carrier_hz)
    return {
        "band_tau_s": measured["band_settle_tau_s"],
        "supply_hz_per_v": measured["supply_hz_per_v"],
        "divider_delay_s": measured["divider_delay_s"],
        "detector_offset_s": measured["detector_offset_s"],
        "detector_window_s": measured["detector_window_s"],
        "detector_noise_s": measured["detector_noise_s"],
        "divider_noise_s": measured["divider_noise_s"],
        "ref_noise_s": noise.reference_edge_jitter(),
        "ring_noise_s": noise.period_jitter(level, carrier_hz),
    }
