import math
from pathlib import Path

import numpy as np
import pytest

from model import measure, noise, runs
from model.noise import NoiseError
from sentry.waves import MeasureError

PERIOD = 1e-8


# noise voltage to timing

def test_timing_jitter_known():
    assert noise.timing_jitter(1e-3, 1e9) == pytest.approx(1e-12)
    assert noise.timing_jitter(2e-3, 1e9) == pytest.approx(2e-12)


def test_timing_jitter_falling_slew():
    assert noise.timing_jitter(1e-3, -4e9) == pytest.approx(0.25e-12)


@pytest.mark.parametrize("voltage, slew", [(-1e-3, 1e9), (math.nan, 1e9), (math.inf, 1e9), (1e-3, 0.0),
                                           (1e-3, math.nan), (None, 1e9), ("1e-3", 1e9)])
def test_timing_jitter_bad_input_fails(voltage, slew):
    with pytest.raises(NoiseError):
        noise.timing_jitter(voltage, slew)


# a known spectrum to its rms

def test_band_rms_flat():
    frequency = noise.band_grid((1e4, 5e7))
    density = np.full_like(frequency, 4e-30)
    assert noise.band_rms(frequency, density) == pytest.approx(math.sqrt(4e-30 * (5e7 - 1e4)), rel=1e-9)


def test_band_rms_falling_density():
    frequency = noise.band_grid((1e4, 5e7))
    density = 1e-20 / frequency ** 2
    assert noise.band_rms(frequency, density) == pytest.approx(math.sqrt(1e-20 * (1 / 1e4 - 1 / 5e7)), rel=1e-3)


@pytest.mark.parametrize("bad", [-1e-30, math.nan, math.inf])
def test_band_rms_bad_bin_fails(bad):
    frequency = noise.band_grid()
    density = np.full_like(frequency, 1e-30)
    density[100] = bad
    with pytest.raises(NoiseError):
        noise.band_rms(frequency, density)


def test_band_rms_unequal_lengths_fail():
    with pytest.raises(NoiseError):
        noise.band_rms(noise.band_grid(), np.ones(3))


def test_white_input_through_a_unit_gain_loop():
    # g = 1 gives H = 1 / z, so the band holds the white density's share (f2 - f1) / (fs / 2)
    frequency = noise.band_grid()
    density = noise.source_densities(frequency, 1.0, 3.1e9, {"divider": 1e-12}, {}, PERIOD)["divider"]
    expected = 1e-12 * math.sqrt(2 * PERIOD * (noise.BAND[1] - noise.BAND[0]))
    assert noise.band_rms(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_closed_loop_ends():
    assert abs(noise.closed_loop(1.0, 0.2)) == pytest.approx(1.0, rel=1e-6)
    assert abs(noise.closed_loop(0.5 / PERIOD, 0.2)) == pytest.approx(0.2 / 1.8)


def test_closed_loop_unstable_gain_fails():
    with pytest.raises(NoiseError):
        noise.closed_loop(1e6, 2.0)


def test_ring_density_known():
    # -100 dBc/Hz at 1 MHz from 1 GHz: S_phi = 2e-10 rad^2/Hz
    value = noise.ring_timing_density(np.array([1e6]), -100.0, 0.0, 1e9)[0]
    assert value == pytest.approx(2e-10 / (2 * math.pi * 1e9) ** 2)


def test_ring_noise_removed_inside_the_band():
    frequency = np.array([1e4, 4e7])
    density = noise.source_densities(frequency, 0.2, 3.1e9, {}, {"ring": (-90.0, 0.0)}, PERIOD)["ring"]
    free = noise.ring_timing_density(frequency, -90.0, 0.0, 3.1e9)
    assert density[0] < 1e-3 * free[0]
    assert density[1] > 0.5 * free[1]


def test_source_densities_bad_noise_fails():
    with pytest.raises(NoiseError):
        noise.source_densities(noise.band_grid(), 0.2, 3.1e9, {"detector": -1e-13}, {}, PERIOD)
    with pytest.raises(NoiseError):
        noise.source_densities(noise.band_grid(), 0.2, 3.1e9, {"detector": math.nan}, {}, PERIOD)


# bias line into ring phase noise

def test_bias_phase_noise_white():
    # 100 MHz/V on 1e-16 V^2/Hz: L(1 MHz) = 1e16 * 1e-16 / (2 * 1e12)
    level, corner = noise.bias_phase_noise(1e-16, 0.0, 1e8)
    assert level == pytest.approx(10 * math.log10(5e-13))
    assert corner == 0.0


def test_bias_phase_noise_flicker_and_sign():
    level, corner = noise.bias_phase_noise(1e-16, 1e-10, -1e8)
    assert corner == pytest.approx(1e6)
    assert level == pytest.approx(10 * math.log10(1e-12))


@pytest.mark.parametrize("white, flicker, gain", [(-1e-16, 0.0, 1e8), (math.nan, 0.0, 1e8), (1e-16, -1e-10, 1e8),
                                                  (1e-16, 0.0, math.nan), (0.0, 0.0, 1e8), (1e-16, 0.0, 0.0)])
def test_bias_phase_noise_bad_input_fails(white, flicker, gain):
    with pytest.raises(NoiseError):
        noise.bias_phase_noise(white, flicker, gain)


def test_with_source_corner_weighted_by_white_level():
    ring = {"sources": {"pair": -93.0103, "load": -93.0103}, "flicker_corner_hz": 0.0}
    combined = noise.with_source(ring, "bias", -90.0, 1e6)
    assert noise.ring_level(combined) == pytest.approx(10 * math.log10(2e-9), abs=1e-3)
    # whites 1e-9 and 0.5e-9, the bias part's corner 1 MHz
    assert combined["flicker_corner_hz"] == pytest.approx(1e6 / 3, rel=1e-4)
    assert combined["parts"]["bias"] == [-90.0, 1e6]
    assert ring["sources"] == {"pair": -93.0103, "load": -93.0103}


def test_with_source_twice_or_garbled_fails():
    ring = {"sources": {"pair": -90.0}, "flicker_corner_hz": 1e5}
    with pytest.raises(NoiseError):
        noise.with_source(noise.with_source(ring, "bias", -95.0, 0.0), "bias", -95.0, 0.0)
    for level, corner in ((math.nan, 0.0), (3.0, 0.0), (-95.0, -1.0)):
        with pytest.raises(NoiseError):
            noise.with_source(ring, "bias", level, corner)


# quantisation of the decisions

def test_residual_density_white():
    rng = np.random.default_rng(5)
    residual = rng.standard_normal(8192)
    frequency, density = noise.residual_density(residual, 2e-12, 1.0, PERIOD)
    rms = noise.integrate(frequency, density, noise.BAND)
    assert rms == pytest.approx(1e-12 * math.sqrt(1 - 2 * PERIOD * noise.BAND[0]), rel=0.05)


def test_residual_density_nan_fails():
    residual = np.zeros(256)
    residual[7] = math.nan
    with pytest.raises(NoiseError):
        noise.residual_density(residual, 2e-12, 0.5, PERIOD)


def test_jitter_by_source_needs_the_phase_path():
    measured = {"ring_noise": {"sources": {"pair": -90.0}, "flicker_corner_hz": 0.0}}
    with pytest.raises(runs.RunError):
        runs.jitter_by_source({}, measured, {"loop_gain": 0.3}, 3.1e9, 64)


# measurement steps

def bias_step_wave(f_before, f_after, v_before, v_after, step_at, stop, step=1e-12):
    t = np.arange(0, stop, step)
    phase = np.where(t < step_at, 2 * np.pi * f_before * t,
                     2 * np.pi * (f_before * step_at + f_after * (t - step_at)))
    return {"time": t, "v(clkp)": 2.4 + 0.15 * np.sin(phase), "v(clkn)": 2.4 - 0.15 * np.sin(phase),
            "v(nbias)": np.where(t < step_at, v_before, v_after)}


def test_tail_sensitivity_known():
    frequency = 3e9
    step_at = (3 + measure.BIAS_WINDOW_CYCLES) / frequency
    stop = step_at + (measure.BIAS_WAIT_CYCLES + measure.BIAS_WINDOW_CYCLES + 1) / frequency
    wave = bias_step_wave(frequency, 3.03e9, 1.00, 1.02, step_at, stop)
    hz_per_v, step_v = measure.tail_sensitivity(wave, frequency, step_at)
    assert hz_per_v == pytest.approx(30e6 / 0.02, rel=1e-3)
    assert step_v == pytest.approx(0.02)
    wave = bias_step_wave(frequency, 2.97e9, 1.00, 1.02, step_at, stop)
    assert measure.tail_sensitivity(wave, frequency, step_at)[0] == pytest.approx(-30e6 / 0.02, rel=1e-3)


def test_tail_sensitivity_without_a_step_fails():
    frequency = 3e9
    step_at = (3 + measure.BIAS_WINDOW_CYCLES) / frequency
    stop = step_at + (measure.BIAS_WAIT_CYCLES + measure.BIAS_WINDOW_CYCLES + 1) / frequency
    wave = bias_step_wave(frequency, 3.03e9, 1.00, 1.0005, step_at, stop)
    with pytest.raises(MeasureError):
        measure.tail_sensitivity(wave, frequency, step_at)


def test_crossing_state_known():
    t = np.linspace(0, 1e-9, 2001)
    x = np.clip(2.5 - 5e9 * (t - 0.2e-9), 0, 2.5)
    y = 0.1 * t / 1e-9
    slew, held = measure.crossing_state({"time": t, "v(xedge.x)": x, "v(xedge.y)": y}, 2.5)
    assert slew == pytest.approx(5e9, rel=1e-6)
    assert held == pytest.approx(0.1 * 0.45, rel=1e-3)


def test_crossing_state_no_edge_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.crossing_state({"time": t, "v(xedge.x)": np.full_like(t, 2.5), "v(xedge.y)": t * 0}, 2.5)


def test_noise_decks_leave_klu_out():
    # KLU breaks .noise
    root = Path(__file__).resolve().parent.parent
    bodies = [measure.stages_body(0.6, 0.8, 0.05), measure.retimer_body(), measure.cell_noise_body([], 3e9)]
    for body in bodies:
        for line in body.splitlines():
            if line.lower().startswith(".include"):
                body += (root / line.split()[1]).read_text()
        assert "klu" not in body.lower()
