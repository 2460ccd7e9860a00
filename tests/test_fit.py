import numpy as np
import pytest

from sentry import fit
from sentry.waves import MeasureError


def periods(codes, c0=320e-12, c1=0.05e-12, c2=2e-17, origin=150):
    x = np.asarray(codes, dtype=float) - origin
    return c0 + c1 * x + c2 * x * x


# period polynomial

def test_quadratic_through_three_points():
    codes = [134, 150, 166]
    c0, c1, c2 = fit.period_polynomial(codes, 1 / periods(codes), 150)
    assert c0 == pytest.approx(320e-12, rel=1e-9)
    assert c1 == pytest.approx(0.05e-12, rel=1e-6)
    assert c2 == pytest.approx(2e-17, rel=1e-4)


def test_line_through_two_points():
    codes = [100, 200]
    polynomial = fit.period_polynomial(codes, 1 / periods(codes, c2=0), 150)
    assert polynomial[1] == pytest.approx(0.05e-12, rel=1e-9)
    assert polynomial[2] == 0


def test_origin_moves_the_constant():
    codes = [134, 150, 166]
    c0, _, _ = fit.period_polynomial(codes, 1 / periods(codes), 134)
    assert c0 == pytest.approx(periods([134])[0], rel=1e-9)


@pytest.mark.parametrize("codes, frequencies", [
    ([1, 2, 3], [3e9, 3e9]),
    ([1], [3e9]),
    ([1, 1, 2], [3e9, 3e9, 3e9]),
    ([1, 2, 3], [3e9, np.nan, 3e9]),
    ([1, 2, 3], [3e9, 0, 3e9]),
])
def test_bad_points_raise(codes, frequencies):
    with pytest.raises(MeasureError):
        fit.period_polynomial(codes, frequencies, 2)


# code for a target

def test_code_for_a_target_on_a_line():
    polynomial = (320e-12, 0.05e-12, 0.0)
    target = 1 / (320e-12 + 0.05e-12 * 7.5)
    assert fit.code_for(polynomial, 150, target, 0, 255) == pytest.approx(157.5, abs=1e-6)


def test_code_for_picks_the_root_inside():
    # the quadratic's second root lies far outside the code range
    codes = [134, 150, 166]
    polynomial = fit.period_polynomial(codes, 1 / periods(codes), 150)
    target = 1 / periods([141.25])[0]
    assert fit.code_for(polynomial, 150, target, 0, 255) == pytest.approx(141.25, abs=1e-3)


def test_code_for_a_higher_target_is_a_lower_code():
    polynomial = (320e-12, 0.05e-12, 0.0)
    faster = fit.code_for(polynomial, 150, 1 / 319e-12, 0, 255)
    slower = fit.code_for(polynomial, 150, 1 / 321e-12, 0, 255)
    assert faster == pytest.approx(130, abs=1e-6)
    assert slower == pytest.approx(170, abs=1e-6)


def test_unreachable_target_raises():
    with pytest.raises(MeasureError):
        fit.code_for((320e-12, 0.05e-12, 0.0), 150, 1 / 400e-12, 0, 255)
    with pytest.raises(MeasureError):
        fit.code_for((320e-12, 0.05e-12, 0.0), 150, -3e9, 0, 255)


# edge delay

def test_delay_after_the_latest_launch():
    launch = np.arange(200) * 322e-12
    arrive = launch[[31, 62, 93]] + 95e-12
    assert fit.edge_delay(launch, arrive) == pytest.approx(95e-12, abs=1e-16)


def test_delay_is_not_taken_from_the_next_launch():
    launch = np.arange(10) * 100e-12
    arrive = np.array([430e-12, 520e-12])
    assert fit.edge_delay(launch, arrive) == pytest.approx(25e-12, abs=1e-16)
    assert fit.edge_delay(arrive, [610e-12]) == pytest.approx(90e-12, abs=1e-16)


def test_delay_without_launch_before_raises():
    with pytest.raises(MeasureError):
        fit.edge_delay([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        fit.edge_delay([], [0.5e-9])
    with pytest.raises(MeasureError):
        fit.edge_delay([1e-9, np.nan], [1.5e-9])


# settling figures

def settling_case(first_error, tail_errors, ppm, cycles=100, settled=20):
    period = 10e-9
    errors = np.linspace(first_error, 0, cycles)
    errors[-settled:] = tail_errors
    reference = 2e-9 + period * np.arange(cycles + 2)
    divided = reference[:cycles] + errors
    f = 3.1e9 * (1 + ppm * 1e-6)
    output = np.arange(0, 1.1e-6, 1 / f) + 13e-12
    return divided, reference, output


def test_settling_figures():
    tail = np.full(20, 2e-12)
    tail[7] = -9e-12
    divided, reference, output = settling_case(75e-12, tail, -120)
    result = fit.settling(divided, reference, output, 3.1e9, 20)
    assert result["initial_phase"] == pytest.approx(75e-12, abs=1e-16)
    assert result["final_phase"] == pytest.approx(9e-12, abs=1e-16)
    assert result["freq_error_ppm"] == pytest.approx(120, abs=0.5)


def test_settling_takes_the_magnitude_of_early_and_late():
    tail = np.full(20, -3e-12)
    tail[3] = 11e-12
    divided, reference, output = settling_case(-60e-12, tail, 80)
    result = fit.settling(divided, reference, output, 3.1e9, 20)
    assert result["initial_phase"] == pytest.approx(60e-12, abs=1e-16)
    assert result["final_phase"] == pytest.approx(11e-12, abs=1e-16)
    assert result["freq_error_ppm"] == pytest.approx(80, abs=0.5)


def test_settling_without_output_edges_raises():
    divided, reference, output = settling_case(60e-12, np.zeros(20), 0)
    with pytest.raises(MeasureError):
        fit.settling(divided, reference, output[output < 0.5e-6], 3.1e9, 20)
    with pytest.raises(MeasureError):
        fit.settling(divided[:10], reference, output, 3.1e9, 20)


def test_settling_spread_is_half_the_peak_to_peak():
    tail = np.linspace(17e-12, 38e-12, 20)
    divided, reference, output = settling_case(75e-12, tail[::-1], 0)
    result = fit.settling(divided, reference, output, 3.1e9, 20)
    assert result["final_spread"] == pytest.approx(10.5e-12, abs=1e-16)
    assert result["final_phase"] == pytest.approx(38e-12, abs=1e-16)


# decision threshold

def test_threshold_between_early_and_late_calls():
    errors = np.array([17, 38, 21, 33, 26, 29, 18, 36]) * 1e-12
    late = errors > 27e-12
    assert fit.decision_threshold(errors, late) == pytest.approx(27.5e-12, abs=1e-16)


def test_threshold_with_a_negative_offset():
    errors = np.linspace(-40e-12, 20e-12, 61)
    late = errors > -12.5e-12
    assert fit.decision_threshold(errors, late) == pytest.approx(-12.5e-12, abs=1e-16)


def test_threshold_tolerates_an_overlap():
    errors = np.array([10, 20, 25.7, 26.2, 27.6, 28.9, 35, 40]) * 1e-12
    late = np.array([False, False, True, False, True, False, True, True])
    threshold = fit.decision_threshold(errors, late)
    assert 20e-12 < threshold < 35e-12


def test_threshold_of_swapped_or_constant_decisions_raises():
    errors = np.linspace(0, 40e-12, 20)
    with pytest.raises(MeasureError):
        fit.decision_threshold(errors, errors < 20e-12)
    with pytest.raises(MeasureError):
        fit.decision_threshold(errors, np.ones(20, dtype=bool))
    with pytest.raises(MeasureError):
        fit.decision_threshold(errors[:5], np.ones(20, dtype=bool))
