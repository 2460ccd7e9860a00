import math

from scipy import optimize

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ


def bang_bang_gain(sigma_s):
    """Mean decision (+-1) per second of timing error, for Gaussian jitter of sigma at the detector."""
    return math.sqrt(2 / math.pi) / sigma_s


def prop_shift(step_ppm, period=REFERENCE_PERIOD):
    """Difference in divided-edge time between the two decisions over one reference period."""
    return step_ppm * 1e-6 * period


def loop_gain(step_ppm, sigma_s, period=REFERENCE_PERIOD):
    """Share of the phase error that the proportional path removes a cycle.

    The capacitor is in for one decision and out for the other, so about the mean the edge moves
    by half the step either way.
    """
    return bang_bang_gain(sigma_s) * prop_shift(step_ppm, period) / 2


def first_order_bandwidth(gain, rate=REFERENCE_HZ):
    """-3 dB frequency of e[k+1] = (1 - g) e[k] + g x[k], i.e. H(z) = g / (z - (1 - g))."""
    if not 0 < gain < 2:
        raise ValueError(f"loop gain {gain:g} is not stable")
    pole = 1 - gain
    cosine = (1 + pole ** 2 - 2 * gain ** 2) / (2 * pole) if pole != 0 else -math.inf
    if cosine <= -1:
        return rate / 2
    return math.acos(min(cosine, 1.0)) * rate / (2 * math.pi)


def detector_sigma(gain, ring_step_s, input_s):
    """Rms timing error at the detector of a first-order loop of gain g.

    The free ring adds ring_step_s a period, and input_s (reference, detector, divider) is white at
    the detector's input; the loop follows a share g of the input noise too.
    """
    tracked = (ring_step_s ** 2 + gain ** 2 * input_s ** 2) / (gain * (2 - gain))
    return math.sqrt(tracked + input_s ** 2)


def operating_point(step_ppm, ring_step_s, input_s, period=REFERENCE_PERIOD, floor_s=0.0):
    """Loop gain and detector jitter that agree with each other.

    floor_s adds an rms error that does not depend on the gain (limit cycle, sigma-delta dither).
    """
    def mismatch(sigma):
        gain = min(loop_gain(step_ppm, sigma, period), 1.999)
        return math.hypot(detector_sigma(gain, ring_step_s, input_s), floor_s) - sigma

    low = max(math.hypot(input_s, floor_s), 1e-16)
    high = 1e-9
    if mismatch(low) < 0:
        sigma = low
    else:
        sigma = optimize.brentq(mismatch, low, high, xtol=1e-18)
    gain = loop_gain(step_ppm, sigma, period)
    return {"sigma_s": sigma, "gain": gain, "bandwidth_hz": first_order_bandwidth(min(gain, 1.999), 1 / period)}


def limit_cycle(step_s, latency):
    """Noiseless first-order bang-bang loop with a latency of D periods, moving +-step a period.

    The error runs D + 1 steps past zero before a correction turns it, so the cycle spans
    (2 D + 1) steps peak to peak and repeats every 2 (2 D + 1) periods.
    """
    return {"peak_to_peak_s": (2 * latency + 1) * step_s, "periods": 2 * (2 * latency + 1)}


def simulate_bang_bang(step_s, latency, start_s, cycles, offset_s=0.0):
    """e[k+1] = e[k] + offset - step sign(e[k - D]), the reference for limit_cycle."""
    errors = [start_s] * (latency + 1)
    for _ in range(cycles):
        decision = 1 if errors[-1 - latency] > 0 else -1
        errors.append(errors[-1] + offset_s - step_s * decision)
    return errors[latency:]
