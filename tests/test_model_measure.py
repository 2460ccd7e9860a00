import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import measure
from sentry.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def ring_wave(frequency, stop, step=1e-12, change_at=None, new_frequency=None):
    t = np.arange(0, stop, step)
    if change_at is None:
        phase = 2 * np.pi * frequency * t
    else:
        phase = np.where(t < change_at, 2 * np.pi * frequency * t,
                         2 * np.pi * (frequency * change_at + new_frequency * (t - change_at)))
    return {"time": t, "v(clkp)": 2.4 + 0.15 * np.sin(phase), "v(clkn)": 2.4 - 0.15 * np.sin(phase)}


# edge times to frequency

def test_wave_frequency_known():
    assert measure.wave_frequency(ring_wave(3.1e9, 5e-9)) == pytest.approx(3.1e9, rel=1e-6)


def test_wave_frequency_window():
    wave = ring_wave(2e9, 10e-9, change_at=5e-9, new_frequency=2.5e9)
    assert measure.wave_frequency(wave, 0, 5e-9) == pytest.approx(2e9, rel=1e-6)
    assert measure.wave_frequency(wave, 5.5e-9, 10e-9) == pytest.approx(2.5e9, rel=1e-6)


def test_wave_frequency_stopped_ring_fails():
    wave = ring_wave(3e9, 5e-9)
    wave["v(clkp)"] = np.full_like(wave["time"], 2.4)
    wave["v(clkn)"] = np.full_like(wave["time"], 2.3)
    with pytest.raises(MeasureError):
        measure.wave_frequency(wave)


def test_wave_frequency_nan_fails():
    wave = ring_wave(3e9, 5e-9)
    wave["v(clkp)"][100] = np.nan
    with pytest.raises(MeasureError):
        measure.wave_frequency(wave)


# table codes

def table(periods):
    points = []
    for band, (first, last) in periods.items():
        points.append({"band": band, "fine": 0, "prop_units": 0, "freq_hz": 1 / first})
        points.append({"band": band, "fine": 255, "prop_units": 0, "freq_hz": 1 / last})
    points.append({"band": 0, "fine": 0, "prop_units": 8, "freq_hz": 1.0})
    return points


def test_top_codes_known():
    # period 200 ps + 10 ps a band, fine adds 15 ps across its range
    periods = {band: (200e-12 + 10e-12 * band, 215e-12 + 10e-12 * band) for band in (0, 16, 32)}
    band, fine = measure.top_codes(table(periods), 1 / 307.5e-12)
    assert (band, fine) == (10, 128)


def test_top_codes_out_of_range_fails():
    periods = {band: (200e-12 + 10e-12 * band, 215e-12 + 10e-12 * band) for band in (0, 16)}
    with pytest.raises(MeasureError):
        measure.top_codes(table(periods), 1e10)


def test_top_codes_needs_two_bands():
    with pytest.raises(MeasureError):
        measure.top_codes(table({0: (200e-12, 215e-12)}), 1 / 205e-12)


# supply step and band hop

def test_supply_sensitivity_sign_and_size():
    step_at = 20 / 3.1e9
    wave = ring_wave(3.1e9, 40 / 3.1e9, change_at=step_at + measure.SUPPLY_EDGE, new_frequency=3.1e9 + 1e6)
    assert measure.supply_sensitivity(wave, 3.1e9, step_at) == pytest.approx(1e6 / measure.SUPPLY_STEP, rel=2e-3)
    wave = ring_wave(3.1e9, 40 / 3.1e9, change_at=step_at + measure.SUPPLY_EDGE, new_frequency=3.1e9 - 1e6)
    assert measure.supply_sensitivity(wave, 3.1e9, step_at) == pytest.approx(-1e6 / measure.SUPPLY_STEP, rel=2e-3)


def settling_edges(tau, stop=84e-9, hop_at=4e-9):
    """Rising edges of a ring whose frequency rises from 1.84 to 1.85 GHz with time constant tau after hop_at."""
    t, edges, phase, dt = 0.0, [], 0.0, 2e-12
    while t < stop:
        if t < hop_at:
            frequency = 1.84e9
        else:
            frequency = 1.85e9 - 2e6 * math.exp(-(t - hop_at) / tau)
        phase += frequency * dt
        if phase >= 1:
            edges.append(t + dt * (1 - (phase - 1) / (frequency * dt)))
            phase -= 1
        t += dt
    return np.array(edges)


@pytest.mark.parametrize("tau", [20e-9, 45e-9])
def test_hop_tau_known(tau):
    assert measure.hop_tau(settling_edges(tau), 4e-9) == pytest.approx(tau, rel=0.05)


def test_hop_tau_short_run_fails():
    with pytest.raises(MeasureError):
        measure.hop_tau(settling_edges(20e-9, stop=10e-9), 4e-9)


def test_hop_tau_garbled_edges_fail():
    edges = settling_edges(20e-9)
    edges[50] = edges[40]
    with pytest.raises(MeasureError):
        measure.hop_tau(edges, 4e-9)


# charge kicks

def kicked_crossings(shift_of_phase, period=320e-12, kicks=24, falling_offset=3e-12):
    """Alternating crossings, rising first, each kick leaving shift_of_phase(phase) on every later edge."""
    spacing = (3 + 1 / kicks) * period
    times = 6 * period + 17e-12 + spacing * np.arange(kicks)
    crossings, rises, total = [], [], 0.0
    n, applied = 0, 0
    while True:
        nominal = n * period / 2 + (falling_offset if n % 2 else 0.0)
        while applied < kicks and times[applied] < nominal + total:
            phase = ((times[applied] + measure.KICK_WIDTH / 2 - (rises[-1] if rises else 0.0)) / period) % 1
            total += shift_of_phase(phase)
            applied += 1
        edge = nominal + total
        if edge > times[-1] + 3 * period:
            break
        crossings.append(edge)
        if n % 2 == 0:
            rises.append(edge)
        n += 1
    return np.array(crossings), np.array(rises), times, period


def test_isf_known_sine():
    charge = 3e-15
    period = 320e-12

    def shift(phase):
        # a kick at phase x delays the edges by 2 ps * sin(2 pi x)
        return 2e-12 * math.sin(2 * math.pi * phase)

    crossings, rises, kicks, period = kicked_crossings(shift, period)
    phases, gamma = measure.isf(crossings, rises, kicks, period, charge)
    expected = -2 * np.pi * 2e-12 * np.sin(2 * np.pi * phases) / (period * charge)
    assert np.max(np.abs(gamma - expected)) < 0.02 * np.max(np.abs(expected))
    assert np.ptp(np.sort(phases)) > 0.9


def test_isf_delay_is_negative_phase():
    crossings, rises, kicks, period = kicked_crossings(lambda phase: 1e-12)
    _, gamma = measure.isf(crossings, rises, kicks, period, 1e-15)
    assert np.all(gamma < 0)
    assert np.allclose(gamma, -2 * np.pi * 1e-12 / (period * 1e-15), rtol=0.01)


def test_isf_without_kicks_fails():
    crossings, rises, kicks, period = kicked_crossings(lambda phase: 0.0)
    with pytest.raises(MeasureError):
        measure.isf(crossings, rises, kicks[:0], period, 1e-15)


def test_isf_wrong_period_fails():
    crossings, rises, kicks, period = kicked_crossings(lambda phase: 0.0)
    with pytest.raises(MeasureError):
        measure.isf(crossings, rises, kicks, 2 * period, 1e-15)


def test_isf_crowded_kicks_fail():
    crossings, rises, kicks, period = kicked_crossings(lambda phase: 0.0)
    kicks = kicks[0] + np.arange(len(kicks)) * period / 2
    with pytest.raises(MeasureError):
        measure.isf(crossings, rises, kicks, period, 1e-15)


def test_periodic_wraps():
    assert measure.periodic([0.1, 0.9], [1.0, 3.0], 0.0) == pytest.approx(2.0)
    assert measure.periodic([0.1, 0.9], [1.0, 3.0], 0.5) == pytest.approx(2.0)


# noise output

def test_read_raw_known():
    vectors = measure.read_raw(CASES / "model_measure_noise.raw")
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_n.xc.xm1.nsg13_hv_nmos",
                             "onoise_n.xc.xr1.nr1_body thermal noise"]
    assert vectors["frequency"].tolist() == [1e4, 1e6, 1e8]
    assert vectors["onoise_spectrum"][2] == 6.5e-12


@pytest.mark.parametrize("name", ["model_measure_noise_short.raw", "model_measure_noise_text.raw",
                                  "model_measure_noise_count.raw", "model_measure_noise_novalues.raw"])
def test_read_raw_garbled_fails(name):
    with pytest.raises(MeasureError):
        measure.read_raw(CASES / name)


def test_read_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_integrated_rms_white():
    frequency = np.geomspace(1, 1e6, 601)
    assert measure.integrated_rms(frequency, np.full(601, 1e-9)) == pytest.approx(1e-6, rel=1e-3)


def test_integrated_rms_garbled_fails():
    with pytest.raises(MeasureError):
        measure.integrated_rms([1e3, 1e2], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.integrated_rms([1e3, 1e4], [1e-9, np.nan])
    with pytest.raises(MeasureError):
        measure.integrated_rms([1e3, 1e4, 1e5], [1e-9, 1e-9])


def test_white_and_flicker_known():
    frequency = np.geomspace(1e4, 3e10, 40)
    white, flicker = measure.white_and_flicker(frequency, 4e-23 + 2e-17 / frequency)
    assert white == pytest.approx(4e-23, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)
    assert 2e-17 / 4e-23 == pytest.approx(flicker / white, rel=1e-3)


def test_white_and_flicker_negative_fails():
    with pytest.raises(MeasureError):
        measure.white_and_flicker([1, 2, 3], [1, -1, 1])


def noise_plot(**extra):
    frequency = np.array([1e4, 1e6, 1e8])
    vectors = {"frequency": frequency, "onoise_spectrum": np.ones(3),
               "onoise_n.xc.xm1.nsg13_hv_nmos": np.full(3, 3.0),
               "onoise_n.xc.xm1.nsg13_hv_nmos_flicker": np.full(3, 100.0),
               "onoise_n.xc.xr1.nr1": np.full(3, 1.0),
               "onoise_n.xc.xr2.nr1": np.full(3, 2.0),
               "onoise_n.xc.xr2.nr1_body thermal noise": np.full(3, 100.0),
               "onoise_q.xc.xq1.qnpn13g2": np.full(3, 4.0),
               "onoise_r.xc.xq1.rsub": np.full(3, 2.0),
               "onoise_r.xc.xq1.rt": np.full(3, 100.0)}
    vectors.update(extra)
    return vectors


def test_device_groups_sum_totals_only():
    _, groups = measure.device_groups(noise_plot())
    assert groups["tail"].tolist() == [9.0] * 3
    assert groups["load"].tolist() == [5.0] * 3
    assert groups["pair"].tolist() == [20.0] * 3


def test_device_groups_unknown_device_fails():
    with pytest.raises(MeasureError):
        measure.device_groups(noise_plot(**{"onoise_c.xc.xcw1.c1": np.ones(3)}))


def test_device_groups_missing_group_fails():
    vectors = noise_plot()
    del vectors["onoise_n.xc.xm1.nsg13_hv_nmos"]
    del vectors["onoise_n.xc.xm1.nsg13_hv_nmos_flicker"]
    with pytest.raises(MeasureError):
        measure.device_groups(vectors)


def test_ring_phase_noise_known():
    gamma = 2e13
    phases = np.linspace(0, 1, 24, endpoint=False)
    points = [{"tail": (1e-23, 1e-17), "load": (4e-23, 0.0)}] * 8
    sources, corner = measure.ring_phase_noise(phases, np.full(24, gamma), points, np.arange(8) / 8)
    omega = 2 * np.pi * 1e6
    load = 10 * math.log10(6 * gamma ** 2 * 4e-23 / (2 * omega ** 2))
    tail = 10 * math.log10(6 * gamma ** 2 * (1e-23 + 1e-17 / 1e6) / (2 * omega ** 2))
    assert sources["load"] == pytest.approx(load, abs=1e-6)
    assert sources["tail"] == pytest.approx(tail, abs=1e-6)
    assert corner == pytest.approx(1e-17 / 5e-23, rel=1e-6)


def test_ring_phase_noise_flicker_cancels_on_odd_isf():
    phases = np.arange(8) / 8
    gamma = np.sin(2 * np.pi * phases) * 1e13
    points = [{"tail": (1e-23, 1e-17)}] * 8
    _, corner = measure.ring_phase_noise(phases, gamma, points, phases)
    assert corner < 1e-6


def test_ring_phase_noise_point_count_fails():
    with pytest.raises(MeasureError):
        measure.ring_phase_noise([0, 0.5], [1, 1], [{"tail": (1, 1)}], [0, 0.5])


# divider threshold search

def test_search_finds_limit():
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency <= 9.5e9

    low, high = measure.search(passes, 3.1e9, 16e9, 4)
    assert low <= 9.5e9 < high
    assert high / low == pytest.approx((16 / 3.1) ** (1 / 16), rel=1e-9)
    assert 3.1e9 not in tried and 16e9 not in tried
    assert len(tried) == 4


def test_search_every_trial_passing_gives_last_trial():
    low, high = measure.search(lambda frequency: True, 3.1e9, 16e9, 4)
    assert low < high == 16e9
    assert low == pytest.approx(16e9 / (16 / 3.1) ** (1 / 16))


def test_search_every_trial_failing_gives_low():
    low, high = measure.search(lambda frequency: False, 3.1e9, 16e9, 4)
    assert low == 3.1e9
    assert high == pytest.approx(3.1e9 * (16 / 3.1) ** (1 / 16))


def test_search_bad_bounds_fail():
    with pytest.raises(MeasureError):
        measure.search(lambda frequency: True, 16e9, 3.1e9, 4)


# detector sweep

def sweep(threshold, levels_at=None):
    skews = np.arange(-8e-12, 8.25e-12, 0.5e-12)
    levels = np.where(skews > threshold, 0.98, 0.02)
    if levels_at:
        for index, level in levels_at.items():
            levels[index] = level
    return skews, levels


def test_offset_known():
    offset, window = measure.offset_and_window(*sweep(1.2e-12))
    assert offset == pytest.approx(1.25e-12)
    assert window == 0.0


def test_offset_negative():
    offset, _ = measure.offset_and_window(*sweep(-3.1e-12))
    assert offset == pytest.approx(-3.25e-12)


def test_window_from_unsettled_decisions():
    skews, levels = sweep(1.2e-12, {18: 0.6, 19: 0.4})
    offset, window = measure.offset_and_window(skews, levels)
    assert window == pytest.approx(1.0e-12)


def test_offset_swapped_sense_fails():
    skews, levels = sweep(1.2e-12)
    with pytest.raises(MeasureError):
        measure.offset_and_window(skews, 1 - levels)


def test_offset_two_turns_fail():
    with pytest.raises(MeasureError):
        measure.offset_and_window(*sweep(1.2e-12, {2: 0.99}))


def test_offset_garbled_fails():
    skews, levels = sweep(1.2e-12)
    with pytest.raises(MeasureError):
        measure.offset_and_window(skews[::-1], levels)
    with pytest.raises(MeasureError):
        measure.offset_and_window(skews, levels[:-1])
    levels[3] = np.nan
    with pytest.raises(MeasureError):
        measure.offset_and_window(skews, levels)


def test_slew_known():
    t = np.linspace(0, 1e-9, 1001)
    assert measure.slew(t, 0.3e9 * t - 0.1, 0.0, "rise") == pytest.approx(0.3e9)
    assert measure.slew(t, 0.1 - 0.3e9 * t, 0.0, "fall") == pytest.approx(0.3e9)
    with pytest.raises(MeasureError):
        measure.slew(t, 0.3e9 * t - 0.1, 0.0, "fall")


def detector_wave(skews, levels, period=10e-9):
    step = 1e-12
    t = np.arange(0, period * (len(skews) + 1), step)
    ref = np.full_like(t, -0.15)
    div = np.full_like(t, -0.15)
    decision = np.zeros_like(t)
    for k, (skew, level) in enumerate(zip(skews, levels)):
        at = 2e-9 + k * period
        ref = np.where((t >= at) & (t < at + period / 2), 0.15, ref)
        div = np.where((t >= at + skew) & (t < at + skew + period / 2), 0.15, div)
        decision = np.where(t >= at + skew + 100e-12, level * 1.2, decision)
    return {"time": t, "v(refp)": 2.35 + ref / 2, "v(refn)": 2.35 - ref / 2, "v(divp)": 2.35 + div / 2,
            "v(divn)": 2.35 - div / 2, "v(decision)": decision, "v(vddl)": np.full_like(t, 1.2)}


def test_comparisons_read_skew_and_level():
    skews = np.array([-3e-12, 0.5e-12, 4e-12])
    wave = detector_wave(skews, [0.0, 1.0, 1.0])
    found, levels = measure.comparisons(wave, 10e-9)
    assert np.allclose(found, skews, atol=0.6e-12)
    assert levels.tolist() == pytest.approx([0.0, 1.0, 1.0])


# decks

ROOT = Path(__file__).resolve().parent.parent


def included(body):
    return [line.split()[1] for line in body.splitlines() if line.lower().startswith(".include")]


def test_decks_include_existing_files():
    bodies = [measure.table_body([], "tt"), measure.detector_body("", 2.8e-9, 5e-9, "x"),
              measure.stages_body(0.6, 0.8, 0.05), measure.threshold_body(1.2), measure.shift_body(0.6, 0.05, 2.5, 1.2),
              measure.retimer_body(), measure.cell_noise_body([], 3e9),
              measure.bias_step_body([], (8, 100), 3.1e9)[0]]
    for body in bodies:
        for path in included(body):
            assert (ROOT / path).is_file(), path
    body, _ = measure.kicks_body([], (8, 100), 3.1e9, 1.9e9)
    assert all((ROOT / path).is_file() for path in included(body))


def test_table_runs_cover_the_plan():
    runs = measure.table_runs()
    assert len(runs) == len(set(runs)) == 21
    assert {(band, fine) for band, fine, units in runs if units == 0 and fine in (0, 255)} == \
        {(band, fine) for band in (0, 16, 32, 48, 63) for fine in (0, 255)}
    assert {(band, fine, units) for band, fine, units in runs if units} == \
        {(band, 0, units) for band in (0, 32, 63) for units in (4, 8, 15)}


def test_table_body_drives_every_segment_of_each_code():
    # each run's levels, from the alters that the deck makes before it
    levels, found = {}, {}
    for line in measure.table_body([], "tt").splitlines():
        alter = re.fullmatch(r"alter vc_(\w+) dc = \$&(vl|zero)", line)
        if alter:
            levels[alter.group(1)] = int(alter.group(2) == "vl")
        run = re.fullmatch(r"wrdata run_b(\d+)_f(\d+)_p(\d+)\.txt .*", line)
        if run:
            found[tuple(int(value) for value in run.groups())] = dict(levels)
    assert set(found) == set(measure.table_runs())
    for (band, fine, units), level in found.items():
        assert sum(level[f"prop_seg{bit}"] << bit for bit in range(4)) == units
        assert level["prop"] == int(units > 0)
        assert sum(level[f"band{bit}"] << bit for bit in range(6)) == band
        assert sum(level[f"fine{bit}"] << bit for bit in range(8)) == fine


def test_detector_tap_slides_the_divided_edge():
    tap = measure.detector_tap_hz()
    assert measure.DETECTOR_RATIO / tap - measure.REF_PERIOD == pytest.approx(measure.SKEW_STEP, rel=1e-6)


def test_detector_body_is_clocked_by_the_divider():
    body = measure.detector_body(".ic v(nb_pd)=1.06", 4.3e-9, 1.3e-7, "pd_sweep")
    tap = measure.detector_tap_hz()
    assert f".param fclk={tap:.9e} tref={measure.REF_PERIOD:.6e} ref_delay=4.300000e-09" in body
    assert tap == pytest.approx(3.1e9, rel=1e-3)
    assert ".ic v(nb_pd)=1.06" in body
    tran = re.search(r"^tran \S+ (\S+) 0 (\S+)$", body, re.M)
    assert float(tran.group(1)) == pytest.approx(1.3e-7)
    assert float(tran.group(2)) == pytest.approx(min(1 / tap / 50, 6.45e-12), rel=1e-3)
    assert "breakpoints" not in body
    deck = (ROOT / measure.DETECTOR).read_text()
    assert ".include benches/divider/divider_tb.sp" in deck
    assert "xqdp" not in deck


def test_kick_times_step_through_the_cycle():
    times, stop = measure.kick_times(3e9)
    phases = (times * 3e9) % 1
    assert len(times) == measure.KICKS
    assert np.allclose(np.diff(np.sort(phases)), 1 / measure.KICKS, atol=1e-9)
    assert stop > times[-1] + 1 / 3e9


def test_kick_pwl_charge():
    text = measure.kick_pwl([1e-9])
    values = [float(word) for word in text.split()]
    times, currents = values[0::2], values[1::2]
    assert np.trapezoid(currents, times) == pytest.approx(measure.KICK_CHARGE)


def fake_divider(monkeypatch, limits):
    runs = []

    def short_run(ratio, frequency, name):
        runs.append((ratio, frequency))
        return frequency <= limits[ratio], 20e-12 + ratio * 1e-13

    monkeypatch.setattr(measure, "short_run", short_run)
    return runs


@pytest.mark.parametrize("limits", [{16: 11e9, 31: 8e9}, {16: 8e9, 31: 11e9}])
def test_divider_figures_take_the_lower_ratio(monkeypatch, limits):
    runs = fake_divider(monkeypatch, limits)
    found = measure.divider_figures()
    lowest = min(limits.values())
    assert found["divider_fmax_hz"] <= lowest < found["divider_fail_hz"]
    assert found["divider_fail_hz"] / found["divider_fmax_hz"] < 1.3
    assert found["divider_delay_s"] == pytest.approx(20e-12 + 16e-13)
    assert (16, measure.DIVIDER_ANCHOR_HZ) == runs[0]


def test_divider_figures_anchor_failing_fails(monkeypatch):
    fake_divider(monkeypatch, {16: 3e9, 31: 11e9})
    with pytest.raises(MeasureError):
        measure.divider_figures()


def test_divider_figures_ratio_31_failing_everywhere_fails(monkeypatch):
    fake_divider(monkeypatch, {16: 11e9, 31: 1e9})
    with pytest.raises(MeasureError):
        measure.divider_figures()


def fake_edges(monkeypatch, first, periods, frequency=10e9):
    clock = np.arange(200) / frequency
    indices = [first]
    for period in periods:
        indices.append(indices[-1] + period)
    divided = clock[indices] + 25e-12
    monkeypatch.setattr(measure.divider, "simulate", lambda *args: {})
    monkeypatch.setattr(measure.divider, "edges", lambda wave: (clock, divided))


@pytest.mark.parametrize("first", [14, 15])
def test_short_run_counts_whole_periods(monkeypatch, first):
    fake_edges(monkeypatch, first, [16, 16])
    good, delay = measure.short_run(16, 10e9, "x")
    assert good
    assert delay == pytest.approx(25e-12)


@pytest.mark.parametrize("periods", [[16, 15], [17, 16], [16]])
def test_short_run_wrong_or_missing_period_fails(monkeypatch, periods):
    fake_edges(monkeypatch, 14, periods)
    assert not measure.short_run(16, 10e9, "x")[0]


def loaded_wave(counts, delay, period=1 / 3.1e9):
    """Input clock and divided clock whose edges close each count of input cycles delay late."""
    t = np.arange(0, (sum(counts) + 20) * period, period / 50)
    clock = np.sin(2 * np.pi * t / period)
    positions = 14 + np.concatenate(([0], np.cumsum(counts)))
    divided = np.full_like(t, -0.15)
    for edge in positions * period + delay:
        divided += 0.3 * (np.clip((t - edge) / 20e-12 + 0.5, 0, 1) - np.clip((t - edge - 2 * period) / 20e-12 + 0.5, 0, 1))
    return {"time": t, "v(ckp)": 2.35 + clock / 2, "v(ckn)": 2.35 - clock / 2,
            "v(divp)": 2.35 + divided / 2, "v(divn)": 2.35 - divided / 2}


def test_loaded_delay_reads_the_divider_delay():
    assert measure.loaded_delay(loaded_wave([31, 31, 31], 27e-12), 31) == pytest.approx(27e-12, abs=0.3e-12)
    assert measure.loaded_delay(loaded_wave([31, 31], 60e-12), 31) == pytest.approx(60e-12, abs=0.3e-12)


def test_loaded_delay_needs_whole_periods():
    with pytest.raises(MeasureError):
        measure.loaded_delay(loaded_wave([31, 30, 31], 27e-12), 31)
    with pytest.raises(MeasureError):
        measure.loaded_delay(loaded_wave([31], 27e-12), 16)
    wave = loaded_wave([31], 27e-12)
    wave["v(divp)"] = wave["v(divn)"]
    with pytest.raises(MeasureError):
        measure.loaded_delay(wave, 31)


def test_offset_needs_the_turn_resolved():
    skews = np.concatenate(([-6.2e-12], 41.4e-12 + np.arange(12) * 1e-12))
    levels = np.concatenate(([0.0], np.ones(12)))
    with pytest.raises(MeasureError, match="jump"):
        measure.offset_and_window(skews, levels)
    skews[0] = 40.4e-12
    assert measure.offset_and_window(skews, levels)[0] == pytest.approx(40.9e-12)
