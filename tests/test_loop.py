import numpy as np
import pytest

from benches import loop
from sentry import spice
from sentry.waves import MeasureError

PERIOD = loop.PERIOD
TARGET = loop.RATIO * loop.REFERENCE_HZ


def divided_edges(errors, start=20e-9):
    return start + np.arange(len(errors)) * PERIOD + np.asarray(errors)


def reference_edges(count=70, start=20e-9):
    return start + np.arange(-2, count) * PERIOD


def output_edges(ppm, start=20e-9, stop=700e-9):
    frequency = TARGET * (1 + ppm * 1e-6)
    return np.arange(start, stop, 1 / frequency)


def settled(initial, late_values):
    errors = np.full(loop.CYCLES, 1e-12)
    errors[0] = initial
    for cycle, value in late_values.items():
        errors[cycle] = value
    return errors


def test_known_settling():
    last = loop.CYCLES - 1
    errors = settled(80e-12, {last - 14: -7e-12, last: 5e-12})
    found, compared, error, window = loop.figures(divided_edges(errors), reference_edges(), output_edges(100), 20e-9)
    assert found["initial_phase_ps"] == pytest.approx(80, abs=1e-3)
    assert found["final_phase_ps"] == pytest.approx(7, abs=1e-3)
    assert found["freq_error_ppm"] == pytest.approx(100, rel=0.02)
    assert len(compared) == loop.CYCLES
    assert window[1] - window[0] == pytest.approx(loop.SETTLED * PERIOD, rel=1e-3)


def test_worst_in_both_orders():
    early, late = loop.CYCLES - loop.SETTLED + 1, loop.CYCLES - 2
    first = loop.figures(divided_edges(settled(60e-12, {early: 9e-12, late: 3e-12})), reference_edges(), output_edges(0), 20e-9)
    second = loop.figures(divided_edges(settled(60e-12, {early: 3e-12, late: 9e-12})), reference_edges(), output_edges(0), 20e-9)
    assert first[0]["final_phase_ps"] == pytest.approx(9, abs=1e-3)
    assert second[0]["final_phase_ps"] == pytest.approx(9, abs=1e-3)


def test_early_start_counts_as_magnitude():
    found = loop.figures(divided_edges(settled(-70e-12, {})), reference_edges(), output_edges(0), 20e-9)[0]
    assert found["initial_phase_ps"] == pytest.approx(70, abs=1e-3)


def test_error_outside_window_is_not_final():
    # the cycle just ahead of the judged window
    before = loop.CYCLES - loop.SETTLED - 1
    found = loop.figures(divided_edges(settled(80e-12, {before: 40e-12})), reference_edges(), output_edges(0), 20e-9)[0]
    assert found["final_phase_ps"] == pytest.approx(1, abs=1e-3)


def test_slow_output_reads_as_error():
    # half the frequency must not pass as locked
    found = loop.figures(divided_edges(settled(80e-12, {})), reference_edges(), output_edges(-500000), 20e-9)[0]
    assert found["freq_error_ppm"] == pytest.approx(500000, rel=0.01)


def test_too_few_divided_edges_fail():
    with pytest.raises(MeasureError):
        loop.figures(divided_edges(np.zeros(loop.CYCLES - 1)), reference_edges(), output_edges(0), 20e-9)


def test_no_output_edges_fail():
    with pytest.raises(MeasureError):
        loop.figures(divided_edges(settled(80e-12, {})), reference_edges(), np.array([]), 20e-9)


def test_placement_puts_reference_ahead_at_the_detector():
    # divided edges at 1.8 ns and 11.8 ns; reference at the detector 563 ps after each source edge
    divided = np.array([1.8e-9, 11.8e-9])
    reference = np.array([0.563e-9, 10.563e-9])
    delay, first, lag = loop.placement(divided, reference, 0.0)
    assert first == pytest.approx(11.8e-9)
    assert lag == pytest.approx(563e-12, abs=1e-15)
    assert delay + lag + loop.PERIOD == pytest.approx(first - loop.START_ERROR, abs=1e-15)


def test_placement_counts_the_source_delay_of_the_run():
    divided = np.array([1.8e-9, 11.8e-9])
    shifted = loop.placement(divided, np.array([2.563e-9, 12.563e-9]), 2e-9)
    plain = loop.placement(divided, np.array([0.563e-9, 10.563e-9]), 0.0)
    assert shifted[0] == pytest.approx(plain[0], abs=1e-15)
    assert shifted[2] == pytest.approx(plain[2], abs=1e-15)


def test_placement_divided_edge_late_not_early():
    # a swapped sign would put the reference after the divided edge
    divided = np.array([1.8e-9, 11.8e-9])
    delay, first, lag = loop.placement(divided, np.array([0.5e-9, 10.5e-9]), 0.0)
    reference_at_detector = delay + lag + loop.PERIOD
    assert first - reference_at_detector == pytest.approx(loop.START_ERROR, abs=1e-15)
    assert first > reference_at_detector


def test_placement_needs_edges():
    with pytest.raises(MeasureError):
        loop.placement(np.array([1.8e-9]), np.array([0.5e-9]), 0.0)
    with pytest.raises(MeasureError):
        loop.placement(np.array([1.8e-9, 11.8e-9]), np.array([]), 0.0)


def test_masks_follow_the_reset_values():
    found = loop.masks("RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=10 RESET_PRESET_FINE=65 CODES_FROM_RESET=1")
    assert [found[f"mask_band{bit}"] for bit in range(6)] == [0, 1, 0, 1, 0, 0]
    assert [found[f"mask_fine{bit}"] for bit in range(8)] == [1, 0, 0, 0, 0, 0, 1, 0]
    assert [found[f"mask_p{bit}"] for bit in range(4)] == [1, 1, 1, 1]
    assert len(found) == 18


def test_masks_need_the_offset_build():
    with pytest.raises(spice.SimulationError):
        loop.masks("RESET_RATIO=15 RESET_PRESET_BAND=10 RESET_PRESET_FINE=65")
    with pytest.raises(spice.SimulationError):
        loop.masks("RESET_RATIO=15 RESET_PRESET_BAND=10 CODES_FROM_RESET=1")
    with pytest.raises(spice.SimulationError):
        loop.masks("RESET_RATIO=15 RESET_PRESET_BAND CODES_FROM_RESET=1")


def test_body_steps_at_the_edge_limit():
    text = loop.body(1.2e-9, 0.5e-9, 600e-9, ["v(x)"], {"mask_p0": 1})
    assert "tran 1p 6.000000e-07 0 6.450e-12" in text
    assert "window" not in text


def test_deck_has_no_breakpoints():
    with open(loop.DECK) as stream:
        deck = stream.read().lower()
    assert "breakpoints.sp" not in deck
    assert "bp_rise" not in deck


def test_build_parameters_keep_every_word():
    found = loop.build_parameters("RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=7 RESET_PRESET_FINE=200 BIAS_WAIT=0")
    assert found == {"RESET_CTRL": "53", "RESET_RATIO": "15", "RESET_PRESET_BAND": "7", "RESET_PRESET_FINE": "200",
                     "BIAS_WAIT": "0"}
    with pytest.raises(spice.SimulationError):
        loop.build_parameters("RESET_CTRL=53 RESET_RATIO")


def test_first_judged_cycle_counts():
    found = loop.figures(divided_edges(settled(80e-12, {loop.CYCLES - loop.SETTLED: 40e-12})), reference_edges(),
                         output_edges(0), 20e-9)[0]
    assert found["final_phase_ps"] == pytest.approx(40, abs=1e-3)


def test_enough_cycles_before_the_judged_window():
    # the phase error reached a quarter of its start in about 16 cycles at typical
    assert loop.CYCLES - loop.SETTLED >= 20
