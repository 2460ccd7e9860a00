import numpy as np
import pytest

from sentry.bands import figures
from sentry.waves import MeasureError

MHZ = 1e6


def ladder():
    """Bands 100 MHz apart, each 150 MHz wide, from 10 GHz down."""
    top = 10e9 - 100 * MHZ * np.arange(64)
    return top, top - 150 * MHZ


def test_even_ladder():
    top, bottom = ladder()
    result = figures(top, bottom)
    assert result["fmax_ghz"] == pytest.approx(10.0, rel=1e-12)
    assert result["fmin_ghz"] == pytest.approx(3.55, rel=1e-12)
    assert result["overlap_min_pct"] == pytest.approx(100 * 50 / 150, rel=1e-9)
    assert result["fine_span_bands"] == pytest.approx(1.5, rel=1e-9)
    assert result["nonmonotonic_steps"] == 0


def test_accepts_lists():
    top, bottom = ladder()
    assert figures(list(top), list(bottom))["fmax_ghz"] == pytest.approx(10.0)


@pytest.mark.parametrize("narrow, narrower", [(5, 50), (50, 5)])
def test_worst_band_in_either_order(narrow, narrower):
    top, bottom = ladder()
    bottom[narrow] += 20 * MHZ
    bottom[narrower] += 35 * MHZ
    result = figures(top, bottom)
    assert result["overlap_min_pct"] == pytest.approx(100 * 15 / 150, rel=1e-9)
    assert result["fine_span_bands"] == pytest.approx(115 / 100, rel=1e-9)


def test_overlap_uses_wider_neighbour():
    top, bottom = ladder()
    bottom[31] -= 150 * MHZ
    result = figures(top, bottom)
    assert result["overlap_min_pct"] == pytest.approx(100 * 50 / 300, rel=1e-9)


def test_last_band_uses_step_above():
    top, bottom = ladder()
    bottom[63] += 60 * MHZ
    result = figures(top, bottom)
    assert result["fine_span_bands"] == pytest.approx(90 / 100, rel=1e-9)
    assert result["fmin_ghz"] == pytest.approx(3.61, rel=1e-12)


def test_nonmonotonic_steps_and_gaps():
    top, bottom = ladder()
    top[10] += 100 * MHZ
    bottom[10] += 100 * MHZ
    top[20] += 150 * MHZ
    bottom[20] += 150 * MHZ
    result = figures(top, bottom)
    assert result["nonmonotonic_steps"] == 2
    assert result["overlap_min_pct"] == pytest.approx(-100 * 100 / 150, rel=1e-9)
    assert result["fine_span_bands"] == pytest.approx(150 / 250, rel=1e-9)


def test_swapped_fine_polarity_fails():
    top, bottom = ladder()
    with pytest.raises(MeasureError):
        figures(bottom, top)


def test_one_band_with_swapped_fine_fails():
    top, bottom = ladder()
    bottom[40] = top[40] + 10 * MHZ
    with pytest.raises(MeasureError):
        figures(top, bottom)


def test_fine_without_effect_fails():
    top, _ = ladder()
    with pytest.raises(MeasureError):
        figures(top, top.copy())


def test_swapped_band_polarity_fails():
    top, bottom = ladder()
    with pytest.raises(MeasureError):
        figures(top[::-1], bottom[::-1])


@pytest.mark.parametrize("length", [0, 63, 65])
def test_wrong_length_fails(length):
    top = 10e9 - 100 * MHZ * np.arange(length)
    with pytest.raises(MeasureError):
        figures(top, top - 150 * MHZ)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -1e9])
def test_bad_frequency_fails(bad):
    top, bottom = ladder()
    bottom[12] = bad
    with pytest.raises(MeasureError):
        figures(top, bottom)
    top, bottom = ladder()
    top[12] = bad
    with pytest.raises(MeasureError):
        figures(top, bottom)


def test_two_dimensional_fails():
    top, bottom = ladder()
    with pytest.raises(MeasureError):
        figures(top.reshape(8, 8), bottom.reshape(8, 8))
