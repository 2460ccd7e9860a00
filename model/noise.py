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
