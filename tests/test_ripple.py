import os

import numpy as np
import pytest

from benches import ripple
from sentry import spice
from sentry.waves import MeasureError

PERIOD = 1 / ripple.TARGET_HZ
CASES = os.path.join(os.path.dirname(__file__), "cases")


def modulated(amplitude, modulation_hz=ripple.RIPPLE_HZ, ppm=0.0, span=100e-9, start=12e-9):
    period = PERIOD / (1 + ppm * 1e-6)
    ideal = start + np.arange(int(span / period)) * period
    return ideal + amplitude * np.sin(2 * np.pi * modulation_hz * (ideal - start))


def test_sinusoidal_tie_is_twice_the_amplitude():
    error = ripple.tie(modulated(2e-12), ripple.TARGET_HZ)
    assert np.ptp(error) == pytest.approx(4e-12, rel=0.03)
    assert np.mean(error) == pytest.approx(0, abs=1e-16)


def test_tie_scales_with_amplitude():
    small = np.ptp(ripple.tie(modulated(1e-12), ripple.TARGET_HZ))
    large = np.ptp(ripple.tie(modulated(5e-12), ripple.TARGET_HZ))
    assert large / small == pytest.approx(5, rel=0.03)


def test_frequency_offset_adds_its_ramp():
    # 80 ppm over 100 ns walks 8 ps from the ideal clock
    error = ripple.tie(modulated(0.0, ppm=80), ripple.TARGET_HZ)
    assert np.ptp(error) == pytest.approx(8e-12, rel=0.03)
    assert error[-1] < error[0]


def test_clean_clock_has_no_tie():
    error = ripple.tie(modulated(0.0), ripple.TARGET_HZ)
    assert np.ptp(error) < 1e-16


def test_missing_edge_fails():
    edges = np.delete(modulated(1e-12), 40)
    with pytest.raises(MeasureError):
        ripple.tie(edges, ripple.TARGET_HZ)


def test_doubled_edge_fails():
    edges = modulated(1e-12)
    edges = np.sort(np.append(edges, edges[40] + PERIOD / 2))
    with pytest.raises(MeasureError):
        ripple.tie(edges, ripple.TARGET_HZ)


def test_garbled_edges_fail():
    edges = modulated(1e-12)
    with pytest.raises(MeasureError):
        ripple.tie(edges[::-1], ripple.TARGET_HZ)
    edges[10] = np.nan
    with pytest.raises(MeasureError):
        ripple.tie(edges, ripple.TARGET_HZ)
    with pytest.raises(MeasureError):
        ripple.tie(edges[:2], ripple.TARGET_HZ)


def test_both_pins_carry_the_ripple():
    with open(os.path.join(CASES, "ripple_supplies.sp")) as stream:
        text = ripple.rippled_deck(stream.read(), 11.7e-9)
    assert "vvdd vdd 0 dc {vdd} sin({vdd} 0.005 2e+07 1.170000e-08 0 0)" in text
    assert "vvddosc vdd_osc 0 dc {vdd} sin({vdd} 0.005 2e+07 1.170000e-08 0 0)" in text
    assert "vvddl vddl 0 {vddl}" in text


def test_deck_without_its_supply_lines_fails():
    with open(os.path.join(CASES, "ripple_supplies.sp")) as stream:
        text = stream.read()
    with pytest.raises(spice.SimulationError):
        ripple.rippled_deck(text.replace("vvddosc vdd_osc 0 {vdd}\n", ""), 11.7e-9)
    with pytest.raises(spice.SimulationError):
        ripple.rippled_deck(text + "vvdd vdd 0 {vdd}\n", 11.7e-9)


def test_loop_deck_takes_the_ripple():
    with open(ripple.lockstep.DECK) as stream:
        text = ripple.rippled_deck(stream.read(), 11.7e-9)
    assert text.count("sin({vdd} 0.005 2e+07") == 2
