import math

import numpy as np
from scipy import signal

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ

# the reference is not simulated: it is taken as -150 dBc/Hz flat at 100 MHz
REFERENCE_DBC_HZ = -150.0

BAND = (10e3, 50e6)
OFFSET_HZ = 1e6


class NoiseError(ValueError):
    pass


def dbc_sum(levels):
    levels = list(levels)
    if not levels:
        raise NoiseError("no noise sources")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def ring_level(ring_noise):
    """Ring phase noise at 1 MHz offset, in dBc/Hz, from the measured sources."""
    if not isinstance(ring_noise, dict) or "sources" not in ring_noise:
        raise NoiseError("ring noise has no sources")
    sources = ring_noise["sources"]
    if not isinstance(sources, dict) or not sources:
        raise NoiseError("ring noise has no sources")
    for name, level in sources.items():
        if not isinstance(level, (int, float)) or not math.isfinite(level) or level > 0:
            raise NoiseError(f"ring noise source {name!r} has no level in dBc/Hz")
    corner = ring_noise.get("flicker_corner_hz", 0.0)
    if not isinstance(corner, (int, float)) or not math.isfinite(corner) or corner < 0:
        raise NoiseError("ring noise has no flicker corner")
    return dbc_sum(sources.values())


def ring_dbc_hz(offset_hz, level_1mhz, flicker_corner_hz):
    """Free ring's phase noise: white FM falling 20 dB a decade, flicker FM 30 below its corner."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    white = 10 ** (level_1mhz / 10) * (OFFSET_HZ / offset_hz) ** 2
    return 10 * np.log10(white * (1 + flicker_corner_hz / offset_hz))


def white_fm_diffusion(level_1mhz, carrier_hz):
    """Timing variance a second of a free ring with white FM: L(f) = f0^2 D / f^2."""
    return 10 ** (level_1mhz / 10) * OFFSET_HZ ** 2 / carrier_hz ** 2


def period_jitter(level_1mhz, carrier_hz, period=REFERENCE_PERIOD):
    """Rms timing error that the free ring gathers over one period (white FM)."""
    return math.sqrt(white_fm_diffusion(level_1mhz, carrier_hz) * period)


def reference_edge_jitter(level=REFERENCE_DBC_HZ, frequency=REFERENCE_HZ):
    """Rms timing of a reference edge with flat phase noise up to half its own frequency."""
    phase = math.sqrt(2 * 10 ** (level / 10) * frequency / 2)
    return phase / (2 * math.pi * frequency)


def flicker_frequency_series(cycles, level_1mhz, flicker_corner_hz, carrier_hz, seed,
                             period=REFERENCE_PERIOD):
    """Relative frequency error a reference cycle of the ring's flicker FM, seeded.

    L(f) = L1 (1 MHz / f)^2 (fc / f) below the corner, so the relative frequency has the one-sided
    density S_y(f) = 2 L1 (1 MHz)^2 fc / (f0^2 f).
    """
    if flicker_corner_hz <= 0:
        return np.zeros(cycles)
    rng = np.random.default_rng(seed)
    size = 1 << int(math.ceil(math.log2(max(cycles, 2))))
    frequencies = np.fft.rfftfreq(size, period)
    density = np.zeros_like(frequencies)
    density[1:] = 2 * 10 ** (level_1mhz / 10) * OFFSET_HZ ** 2 * flicker_corner_hz / (
        carrier_hz ** 2 * frequencies[1:])
    # white complex spectrum shaped to the density; one-sided S relates to bin variance by S fs N / 2
    amplitude = np.sqrt(density * size / (2 * period))
    spectrum = amplitude * (rng.standard_normal(len(frequencies)) + 1j * rng.standard_normal(len(frequencies)))
    spectrum /= math.sqrt(2)
    spectrum[0] = 0
    if size % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, size)[:cycles]


def timing_spectrum(deviation, period=REFERENCE_PERIOD, segment=None):
    """One-sided density (s^2/Hz) of a timing error sampled once a period, linear trend removed."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or len(deviation) < 64 or not np.all(np.isfinite(deviation)):
        raise NoiseError("too few or non-finite timing samples for a spectrum")
    segment = min(segment or len(deviation), len(deviation))
    return signal.welch(deviation, fs=1 / period, window="hann", nperseg=segment, detrend="linear",
                        scaling="density")


def integrate(frequency, density, band=BAND):
    """Rms over the band of a one-sided density, by the trapezoid rule on the bins inside it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    inside = (frequency >= low) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"the spectrum has fewer than two bins from {low:g} to {high:g} Hz")
    if frequency[inside][0] > 2 * low:
        raise NoiseError(f"the spectrum's lowest bin ({frequency[inside][0]:g} Hz) lies far above {low:g} Hz")
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


def jitter_from_dbc(offset_hz, level_dbc_hz, carrier_hz, band=BAND):
    """Rms timing jitter of a phase noise given in dBc/Hz (single sideband)."""
    phase = integrate(offset_hz, 2 * 10 ** (np.asarray(level_dbc_hz) / 10), band)
    return phase / (2 * math.pi * carrier_hz)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
            or value < 0:
        raise NoiseError(f"{name} = {value!r} is not a finite non-negative number")
    return float(value)


def timing_jitter(noise_v, slew_v_s):
    """Rms timing error of a crossing: the node's rms noise voltage over its slew there."""
    noise_v = _positive("noise voltage", noise_v)
    if isinstance(slew_v_s, bool) or not isinstance(slew_v_s, (int, float, np.floating)) \
            or not math.isfinite(slew_v_s) or slew_v_s == 0:
        raise NoiseError(f"slew {slew_v_s!r} is no crossing")
    return noise_v / abs(float(slew_v_s))


def bias_phase_noise(white_v2_hz, flicker_v2, hz_per_v, offset=OFFSET_HZ):
    """Phase noise at offset (dBc/Hz) and 1/f^3 corner of a ring whose frequency moves by hz_per_v
    with a bias line of density white + flicker / f (V^2/Hz): L(f) = K^2 S_v(f) / (2 f^2)."""
    white_v2_hz = _positive("bias line white noise", white_v2_hz)
    flicker_v2 = _positive("bias line flicker noise", flicker_v2)
    if isinstance(hz_per_v, bool) or not isinstance(hz_per_v, (int, float)) or not math.isfinite(hz_per_v):
        raise NoiseError(f"tail sensitivity {hz_per_v!r} is not a number")
    level = hz_per_v ** 2 * (white_v2_hz + flicker_v2 / offset) / (2 * offset ** 2)
    if not level > 0 or not white_v2_hz > 0:
        raise NoiseError("the bias line gives no phase noise")
    return 10 * math.log10(level), flicker_v2 / white_v2_hz


def with_source(ring_noise, name, level, corner):
    """The ring's noise with one more source of its own flicker corner, the corner of the sum
    weighted by each part's white level."""
    own = ring_level(ring_noise)
    if name in ring_noise["sources"]:
        raise NoiseError(f"the ring's noise has a source {name!r} already")
    if not math.isfinite(level) or level > 0 or not math.isfinite(corner) or corner < 0:
        raise NoiseError(f"source {name!r} has no level in dBc/Hz or no flicker corner")
    own_corner = ring_noise.get("flicker_corner_hz", 0.0)
    parts = {"ring": (own, own_corner), name: (level, corner)}
    whites = {key: 10 ** (value / 10) / (1 + bend / OFFSET_HZ) for key, (value, bend) in parts.items()}
    combined = dict(ring_noise)
    combined["sources"] = dict(ring_noise["sources"], **{name: level})
    combined["flicker_corner_hz"] = sum(whites[key] * parts[key][1] for key in parts) / sum(whites.values())
    combined["parts"] = {key: list(value) for key, value in parts.items()}
    return combined


def closed_loop(frequency, gain, period=REFERENCE_PERIOD):
    """H(z) = g / (z - (1 - g)) of the first-order loop from the detector's input to the divided edge."""
    if not 0 < gain < 2:
        raise NoiseError(f"loop gain {gain!r} is not stable")
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    return gain / (z - (1 - gain))


def white_timing_density(sigma_s, period=REFERENCE_PERIOD):
    """One-sided density (s^2/Hz) of a white timing error of sigma_s drawn once a period."""
    return 2 * _positive("timing noise", sigma_s) ** 2 * period


def ring_timing_density(frequency, level_1mhz, flicker_corner_hz, carrier_hz):
    """One-sided timing density (s^2/Hz) of a free ring's phase noise, S_phi = 2 L."""
    if not math.isfinite(level_1mhz) or level_1mhz > 0:
        raise NoiseError(f"ring level {level_1mhz!r} is not in dBc/Hz")
    _positive("flicker corner", flicker_corner_hz)
    return 2 * 10 ** (ring_dbc_hz(frequency, level_1mhz, flicker_corner_hz) / 10) / (2 * math.pi * carrier_hz) ** 2


def band_grid(band=BAND, points=600):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def band_rms(frequency, density):
    """Rms of a one-sided density by the trapezoid rule; a negative or non-finite bin fails."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("spectrum missing or of unequal lengths")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies do not rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("spectrum density negative or not finite")
    return math.sqrt(np.trapezoid(density, frequency))


def source_densities(frequency, gain, carrier_hz, inputs, rings, period=REFERENCE_PERIOD):
    """Timing density at the output of each source (s^2/Hz) through the loop of gain g.

    inputs: {name: rms timing error a comparison} at the detector's input, which the loop follows;
    rings: {name: (level at 1 MHz, flicker corner)} of noise in the ring, which the loop removes.
    """
    follow = np.abs(closed_loop(frequency, gain, period)) ** 2
    remain = np.abs(1 - closed_loop(frequency, gain, period)) ** 2
    densities = {name: follow * white_timing_density(sigma, period) for name, sigma in inputs.items()}
    for name, (level, corner) in rings.items():
        densities[name] = remain * ring_timing_density(frequency, level, corner, carrier_hz)
    return densities


def residual_density(residual, step_s, gain, period=REFERENCE_PERIOD):
    """Output timing density of the detector's quantisation, the part of each +-1 decision that
    its linear gain does not explain, which moves the edge by step_s / 2 through 1 / (z - (1 - g))."""
    frequency, density = timing_spectrum(residual, period)
    shaped = (step_s / 2) ** 2 * np.abs(closed_loop(frequency, gain, period) / gain) ** 2 * density
    return frequency, shaped
