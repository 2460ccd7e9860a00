import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks, harness, linear, noise, ring, runs

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-8


def binary_ring():
    # node of 230 fF plus a binary bank of 9 fF a step, fine and proportional units that grow with the band
    return ring.Ring(base_s=230e-15, band_form="binary",
                     band_terms=[9e-15 * (1 << bit) * (1 + 0.02 * bit) for bit in range(6)],
                     fine_terms=[50e-18, 0.2e-18], unit_terms=[7e-18, 0.05e-18], curve_terms=[-0.1e-18, -0.5e-21])


def table(model, bands, fines=(0, 128, 255), props=ring.PROP_CODES):
    points = [{"band": band, "fine": fine, "prop_units": 0, "freq_hz": model.frequency(band, fine, 0)}
              for band in bands for fine in fines]
    points += [{"band": band, "fine": 128, "prop_units": units, "freq_hz": model.frequency(band, 128, units)}
               for band in bands for units in props]
    return points


def points_of(model, codes):
    return [{"band": band, "fine": fine, "prop_units": units, "freq_hz": model.frequency(band, fine, units)}
            for band, fine, units in codes]


# ring fit

def test_fit_recovers_binary_bank_between_points():
    truth = binary_ring()
    fitted = ring.fit(table(truth, [0, 1, 2, 4, 8, 16, 32, 63]))
    assert fitted.band_form == "binary"
    for band, fine, units in [(5, 17, 0), (37, 200, 0), (50, 128, 6), (63, 255, 15)]:
        assert fitted.frequency(band, fine, units) == pytest.approx(truth.frequency(band, fine, units), rel=1e-9)
    assert fitted.prop_step_ppm(40, 11) == pytest.approx(truth.prop_step_ppm(40, 11), rel=1e-6)


def test_fit_falls_back_to_a_polynomial_on_few_bands():
    smooth = ring.Ring(230e-15, "polynomial", [20e-15, 0.05e-15], [50e-18, 0.3e-18], [7e-18, 0.04e-18],
                       curve_terms=[-0.1e-18])
    fitted = ring.fit(table(smooth, [0, 16, 32, 48, 63]))
    assert fitted.band_form == "polynomial"
    assert fitted.frequency(24, 64, 9) == pytest.approx(smooth.frequency(24, 64, 9), rel=1e-9)


def test_fit_of_a_short_table_with_a_bowed_fine_dac():
    # the bench's table: five bands at both fine rails, two also mid-scale, three with proportional codes
    truth = ring.Ring(300e-15, "polynomial", [9e-15, 0.06e-15, -0.2e-18], [70e-18, 0.4e-18, -4e-21],
                      [1.5e-18, 0.2e-18], [0.02e-18, 0.3e-21], [-0.02e-18, -0.2e-21])
    fitted = ring.fit(points_of(truth, ring.table_codes()))
    assert fitted.residual_ppm < 0.01
    for band in (0, 8, 24, 40, 56, 63):
        for fine in (0, 64, 200):
            assert fitted.frequency(band, fine, 0) == pytest.approx(truth.frequency(band, fine, 0), rel=2e-6)
        for code in (1, 8, 15):
            assert fitted.prop_step_ppm(band, code) == pytest.approx(truth.prop_step_ppm(band, code), rel=1e-3)
    # the bow bends the fine code's step: mid-scale differs from the straight line by the bow term
    assert fitted.fine_lsb_ppm(32, 10) != pytest.approx(fitted.fine_lsb_ppm(32, 240), rel=1e-3)


def test_fit_is_a_capacitance_model():
    fitted = ring.fit(table(binary_ring(), [0, 1, 2, 4, 8, 16, 32, 63]))
    # a higher code adds capacitance and lowers the frequency, in every field
    assert fitted.frequency(0, 0, 0) > fitted.frequency(1, 0, 0) > fitted.frequency(63, 0, 0)
    assert fitted.frequency(10, 0, 0) > fitted.frequency(10, 255, 0)
    assert fitted.frequency(10, 128, 0) > fitted.frequency(10, 128, 1)
    # one fine LSB of 50 aF on 230 fF is 217 ppm at band 0
    assert fitted.fine_lsb_ppm(0, 0) == pytest.approx(50e-18 / 230e-15 * 1e6, rel=0.01)


def test_round_trip_and_harness_rebuild():
    fitted = ring.fit(table(binary_ring(), [0, 1, 2, 4, 8, 16, 32, 63]))
    rebuilt = harness.ring_from_dict(json.loads(json.dumps(fitted.to_dict())))
    assert rebuilt.frequency(33, 77, 1) == fitted.frequency(33, 77, 1)


@pytest.mark.parametrize("spec", [{"kind": "nonesuch"}, {"kind": "capacitance", "base_s": 1e-13}, "capacitance"])
def test_unknown_or_partial_ring_description_fails(spec):
    with pytest.raises(ring.FitError):
        ring.from_dict(spec)


@pytest.mark.parametrize("points", [
    [],
    None,
    [{"band": 0, "fine": 0, "prop_units": 0}],
    [{"band": 0, "fine": 0, "prop_units": 0, "freq_hz": "fast"}],
    [{"band": 64, "fine": 0, "prop_units": 0, "freq_hz": 4e9}],
    [{"band": 0, "fine": 0, "prop_units": 0, "freq_hz": float("nan")}],
    [{"band": 0, "fine": 0, "prop_units": 0, "freq_hz": -4e9}],
])
def test_garbled_ring_points_fail(points):
    with pytest.raises(ring.FitError):
        ring.fit(points)


def test_points_that_do_not_identify_the_model_fail():
    truth = binary_ring()
    with pytest.raises(ring.FitError, match="one fine code"):
        ring.fit(table(truth, [0, 32, 63], fines=(128,)))
    with pytest.raises(ring.FitError, match="no proportional"):
        ring.fit(table(truth, [0, 32, 63], props=()))
    with pytest.raises(ring.FitError, match="one band"):
        ring.fit(table(truth, [0], fines=(0, 255), props=(4,)))


def test_a_table_the_model_cannot_follow_fails():
    points = table(binary_ring(), [0, 16, 32, 48, 63])
    points[3]["freq_hz"] *= 1.01
    with pytest.raises(ring.FitError, match="misses"):
        ring.fit(points)


def non_binary_msb_ring(share=0.006):
    # the MSB's capacitance misses 32 LSBs by share of the period at band 31, as the bank's step across 31 and 32 does
    truth = binary_ring()
    weights = list(truth.band_terms)
    weights[5] -= share * truth.period(31, 0, 0)
    return ring.Ring(truth.base_s, "binary", weights, truth.fine_terms, truth.unit_terms, curve_terms=truth.curve_terms)


def test_binary_fit_follows_a_non_binary_msb():
    truth = non_binary_msb_ring()
    fitted = ring.fit(table(truth, [0, 1, 2, 4, 8, 16, 32, 63]), band_form="binary")
    assert fitted.band_form == "binary"
    for band in range(64):
        for fine in (0, 255):
            assert fitted.frequency(band, fine) == pytest.approx(truth.frequency(band, fine), rel=3e-6)

    # a polynomial through five bands cannot follow it
    smooth = ring.fit(table(truth, [0, 16, 32, 48, 63]), tolerance_ppm=math.inf)
    assert smooth.band_form == "polynomial"
    assert abs(smooth.frequency(31, 0) / truth.frequency(31, 0) - 1) > 1e-3


def test_binary_fit_needs_every_bit():
    truth = non_binary_msb_ring()
    with pytest.raises(ring.FitError, match="six weights"):
        ring.fit(table(truth, [0, 16, 32, 48, 63]), band_form="binary")
    with pytest.raises(ring.FitError, match="band form"):
        ring.fit(table(truth, [0, 1, 2, 4, 8, 16, 32, 63]), band_form="thermometer")


@pytest.mark.parametrize("index", [0, 7, 20])
def test_binary_fit_of_a_garbled_table_fails(index):
    points = table(non_binary_msb_ring(), [0, 1, 2, 4, 8, 16, 32, 63])
    points[index]["freq_hz"] *= 1.01
    with pytest.raises(ring.FitError, match="misses"):
        ring.fit(points, band_form="binary")


def rails(model):
    return [[model.frequency(band, fine) for band in range(64)] for fine in (0, 255)]


def test_binary_bank_error_of_a_binary_bank_is_nil():
    assert ring.binary_bank_error_ppm(*rails(non_binary_msb_ring())) < 1e-3


def test_binary_bank_error_finds_a_band_off_its_bits_in_either_rail():
    low, high = rails(non_binary_msb_ring())
    moved = list(high)
    moved[37] *= 1 - 2e-3
    error = ring.binary_bank_error_ppm(low, moved)
    # the weights take up part of a lone band's miss, never all of it
    assert 1000 < error < 2000
    assert ring.binary_bank_error_ppm(moved, low) == pytest.approx(error)
    assert ring.binary_bank_error_ppm(low) < 1e-3


@pytest.mark.parametrize("rail", [[4e9] * 63, [4e9] * 63 + [float("nan")], [4e9] * 63 + [-1e9], "fast"])
def test_binary_bank_error_of_a_garbled_rail_fails(rail):
    with pytest.raises(ring.FitError):
        ring.binary_bank_error_ppm(rail)
    with pytest.raises(ring.FitError):
        ring.binary_bank_error_ppm()


# block measurements

def standin(corner="tt"):
    return json.loads((CASES / "model_blocks_standin.json").read_text())[corner]


def test_standin_blocks_pass_and_fit():
    for corner in ("tt", "ss", "ff"):
        measured = blocks.check(standin(corner))
        fitted = ring.fit(measured["ring_points"])
        assert fitted.residual_ppm < 1


@pytest.mark.parametrize("key", ["divider_fmax_hz", "ring_noise", "ring_points", "detector_offset_s", "corner"])
def test_missing_block_figure_fails(key):
    measured = standin()
    del measured[key]
    with pytest.raises(blocks.BlockError):
        blocks.check(measured)


@pytest.mark.parametrize("key, value", [
    ("divider_delay_s", "26 ps"), ("divider_delay_s", float("nan")), ("detector_noise_s", -1e-13),
    ("divider_fmax_hz", 0.0), ("detector_offset_s", 3.0), ("supply_hz_per_v", True),
    ("ring_noise", {"sources": {}}), ("ring_noise", {"sources": {"tail": 12.0}}),
    ("ring_noise", {"sources": {"tail": -95.0}, "flicker_corner_hz": -1.0}),
])
def test_garbled_block_figure_fails(key, value):
    measured = standin()
    measured[key] = value
    with pytest.raises(blocks.BlockError):
        blocks.check(measured)


def test_divider_headroom_against_the_ring_top():
    measured = standin()
    fitted = ring.fit(measured["ring_points"])
    measured["divider_fmax_hz"] = 1.05 * fitted.frequency(0, 0, 0)
    assert runs.divider_headroom_pct(fitted, measured) == pytest.approx(5.0, abs=1e-9)
    measured["divider_fmax_hz"] = 0.9 * fitted.frequency(0, 0, 0)
    assert runs.divider_headroom_pct(fitted, measured) == pytest.approx(-10.0, abs=1e-9)


def test_preset_puts_the_ring_on_target():
    fitted = ring.fit(standin()["ring_points"])
    for ratio in (16, 31):
        band, fine = runs.preset(fitted, ratio)
        assert fitted.frequency(band, fine) == pytest.approx(ratio * 1e8, rel=3e-4)
        assert 16 < fine < 240
    with pytest.raises(runs.RunError):
        runs.preset(fitted, 60)


# noise

def test_reference_at_minus_150_dbc():
    # sqrt(2 L fref / 2) / (2 pi fref) with L = 1e-15
    assert noise.reference_edge_jitter() == pytest.approx(math.sqrt(1e-7) / (2 * math.pi * 1e8), rel=1e-12)
    assert noise.reference_edge_jitter() == pytest.approx(0.5033e-12, rel=1e-3)


def test_sources_add_in_power():
    assert noise.ring_level({"sources": {"a": -100.0, "b": -100.0}}) == pytest.approx(-96.9897, abs=1e-3)
    assert noise.ring_level({"sources": {"a": -90.0, "b": -120.0}}) == pytest.approx(-89.9957, abs=1e-3)


def test_flat_phase_noise_integrates_to_its_known_jitter():
    offsets = np.logspace(4, math.log10(50e6), 2001)
    found = noise.jitter_from_dbc(offsets, np.full_like(offsets, -120.0), 3.1e9)
    expected = math.sqrt(2e-12 * (50e6 - 10e3)) / (2 * math.pi * 3.1e9)
    assert found == pytest.approx(expected, rel=1e-3)


def test_white_fm_integrates_to_its_known_jitter():
    offsets = np.logspace(4, math.log10(50e6), 20001)
    levels = noise.ring_dbc_hz(offsets, -90.0, 0.0)
    found = noise.jitter_from_dbc(offsets, levels, 3.1e9)
    expected = math.sqrt(2e-9 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.1e9)
    assert found == pytest.approx(expected, rel=2e-3)


def test_white_timing_noise_spectrum_integrates_to_its_rms():
    rng = np.random.default_rng(3)
    sigma = 1e-12
    frequency, density = noise.timing_spectrum(sigma * rng.standard_normal(1 << 16))
    assert noise.integrate(frequency, density) == pytest.approx(sigma, rel=0.03)
    half = noise.integrate(frequency, density, (10e3, 25e6))
    assert half == pytest.approx(sigma / math.sqrt(2), rel=0.04)


def test_random_walk_matches_its_phase_noise():
    # a ring with white FM of L(1 MHz) gathers sqrt(L f1^2 / f0^2 T) a period
    level, carrier = -95.0, 3.1e9
    step = noise.period_jitter(level, carrier)
    rng = np.random.default_rng(5)
    walk = np.cumsum(step * rng.standard_normal(1 << 16))
    frequency, density = noise.timing_spectrum(walk, segment=4096)
    pick = (frequency > 200e3) & (frequency < 2e6)
    # S_x = 2 L / (2 pi f0)^2 at each offset
    expected = 2 * 10 ** (noise.ring_dbc_hz(frequency[pick], level, 0.0) / 10) / (2 * math.pi * carrier) ** 2
    ratio = np.median(density[pick] / expected)
    assert ratio == pytest.approx(1.0, rel=0.15)


def test_flicker_series_has_its_density():
    level, corner, carrier = -95.0, 1e6, 3.1e9
    series = noise.flicker_frequency_series(1 << 16, level, corner, carrier, seed=7)
    frequency, density = noise.timing_spectrum(series, segment=8192)
    pick = (frequency > 50e3) & (frequency < 5e6)
    expected = 2 * 10 ** (level / 10) * 1e12 * corner / (carrier ** 2 * frequency[pick])
    assert np.median(density[pick] / expected) == pytest.approx(1.0, rel=0.2)
    assert not np.any(noise.flicker_frequency_series(100, level, 0.0, carrier, seed=7))


@pytest.mark.parametrize("samples", [np.zeros(10), np.full(100, np.nan), np.zeros((100, 2))])
def test_spectrum_of_bad_samples_fails(samples):
    with pytest.raises(noise.NoiseError):
        noise.timing_spectrum(samples)


def test_integration_outside_the_spectrum_fails():
    frequency = np.linspace(0, 50e6, 11)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(11))


# linearised loop

@pytest.mark.parametrize("gain", [0.01, 0.1, 0.5])
def test_first_order_bandwidth_is_the_half_power_point(gain):
    found = linear.first_order_bandwidth(gain, 1e8)
    z = np.exp(2j * math.pi * found / 1e8)
    assert abs(gain / (z - (1 - gain))) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    if gain <= 0.01:
        assert found == pytest.approx(gain * 1e8 / (2 * math.pi), rel=0.01)


def test_bang_bang_gain_of_gaussian_jitter():
    rng = np.random.default_rng(11)
    sigma = 1.5e-12
    errors = sigma * rng.standard_normal(200000)
    decisions = np.sign(errors)
    bussgang = np.mean(decisions * errors) / np.var(errors)
    assert bussgang == pytest.approx(linear.bang_bang_gain(sigma), rel=0.01)


def test_linearised_bang_bang_loop_has_its_closed_form_bandwidth():
    # a bang-bang loop of step 0.3 ps in white input noise of 2 ps: its own decisions give
    # the gain, which must match the closed form and set the bandwidth
    rng = np.random.default_rng(13)
    step, sigma_in = 0.3e-12, 2e-12
    count = 100000
    noise_in = sigma_in * rng.standard_normal(count)
    phase = 0.0
    sampled = np.empty(count)
    for index in range(count):
        sampled[index] = phase + noise_in[index]
        phase -= step / 2 * (1 if sampled[index] > 0 else -1)
    decisions = np.where(sampled > 0, 1.0, -1.0)
    gain = np.mean(decisions * sampled) / np.var(sampled)
    solved = linear.operating_point(step / PERIOD * 1e6, 0.0, sigma_in)
    assert gain * step / 2 == pytest.approx(solved["gain"], rel=0.03)
    assert solved["sigma_s"] == pytest.approx(np.std(sampled), rel=0.03)


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_noiseless_limit_cycle_has_its_textbook_size(latency):
    step = 0.3e-12
    errors = np.array(linear.simulate_bang_bang(step, latency, 0.1 * step, 400))[100:]
    expected = linear.limit_cycle(step, latency)
    assert np.ptp(errors) == pytest.approx(expected["peak_to_peak_s"], rel=1e-9)
    period = expected["periods"]
    assert np.allclose(errors[period:], errors[:-period], atol=1e-18)
    assert not np.allclose(errors[period // 2:], errors[:-(period // 2)], atol=1e-18)


# run records

def records(locks, alarms=None, bands=None):
    alarms = alarms or [0] * len(locks)
    bands = bands or [5] * len(locks)
    return [{"cycle": index + 1, "time": (index + 0.5) * PERIOD, "lock": lock, "alarm_freq": alarm,
             "alarm_ref": 0, "band": band} for index, (lock, alarm, band) in enumerate(zip(locks, alarms, bands))]


def test_events_count_losses_and_alarms():
    found = runs.events(records([0, 1, 1, 0, 1, 1], [0, 0, 0, 1, 1, 0]), 2)
    assert found == {"lock_losses": 1, "alarm_cycles": 2}
    assert runs.events(records([0, 0, 1, 1]), 2)["lock_losses"] == 1
    with pytest.raises(runs.RunError):
        runs.events(records([1, 1]), 5)


def test_first_lock_from_release():
    assert runs.first_lock(records([0] * 100 + [1] * 3)) == pytest.approx(100.5 * PERIOD - runs.RELEASE_S)
    assert runs.first_lock(records([0] * 10)) is None


def test_band_hops_counted_after_the_start():
    assert runs.band_hops(records([1] * 6, bands=[3, 4, 4, 5, 5, 4]), 3) == 2


def tracking_result(codes, bands):
    rng = np.random.default_rng(5)
    errors = 2e-12 * rng.standard_normal(len(codes))
    return {"records": [{"cycle": index + 1, "band": band, "prop_seg": code}
                        for index, (code, band) in enumerate(zip(codes, bands))],
            "comparisons": [[index * PERIOD, error, int(error > 0)] for index, error in enumerate(errors)],
            "detector_noise": [0.0] * len(codes)}


def test_bandwidth_takes_the_code_of_the_run():
    fitted = compressive_ring()
    # the window holds code 9 most, after a start at code 3
    codes = [3] * 400 + [9] * 700 + [10] * 300
    loop = runs.bandwidth(tracking_result(codes, [20] * 1400), fitted, 1000)
    assert (loop["band"], loop["prop_seg"]) == (20, 9)
    assert loop["prop_step_ppm"] == pytest.approx(fitted.prop_step_ppm(20, 9), rel=1e-12)
    gain, _ = runs.operating_gain(tracking_result(codes, [20] * 1400), 1000)
    assert loop["loop_gain"] == pytest.approx(gain * linear.prop_shift(fitted.prop_step_ppm(20, 9), PERIOD) / 2)


def test_bandwidth_of_a_run_without_its_code_fails():
    result = tracking_result([9] * 200, [20] * 200)
    for record in result["records"]:
        del record["prop_seg"]
    with pytest.raises(runs.RunError, match="prop_seg"):
        runs.bandwidth(result, compressive_ring(), 100)


def test_cases_record_the_proportional_code():
    assert "prop_seg" in runs.FIELDS


def test_plant_from_blocks():
    measured = standin()
    settings = blocks.plant(measured, 3.1e9)
    assert settings["ref_noise_s"] == pytest.approx(noise.reference_edge_jitter())
    assert settings["divider_delay_s"] == measured["divider_delay_s"]
    # the sources are taken at 3.1 GHz, so half the carrier has the same timing diffusion
    assert blocks.ring_level_at(measured, 1.55e9) == pytest.approx(blocks.ring_level_at(measured, 3.1e9) - 6.0206,
                                                                   abs=1e-3)
    assert blocks.plant(measured, 1.55e9)["ring_noise_s"] == pytest.approx(settings["ring_noise_s"], rel=1e-9)
    measured["ring_noise"]["carrier_hz"] = 1.55e9
    assert blocks.plant(measured, 3.1e9)["ring_noise_s"] == pytest.approx(settings["ring_noise_s"] * 2, rel=1e-9)


def test_cases_write_the_ratio_and_presets():
    measured = standin()
    fitted = ring.fit(measured["ring_points"])
    cold = runs.case(fitted, measured, 16, 100, timing=False)
    assert cold["actions"] == [] and cold["ratio"] == 16
    preset = runs.case(fitted, measured, 31, 100, from_preset=True)
    band, fine = runs.preset(fitted, 31)
    writes = [action["write"] for action in preset["actions"]]
    assert writes == [[1, 15], [2, band], [3, fine], [0, runs.PRESET_START]]
    assert all(action["cycle"] >= runs.WRITE_CYCLE for action in preset["actions"])
    assert len(preset["plant"]["ring_frequency_noise"]) >= 100
    assert ring.from_dict(preset["ring"]).frequency(band, fine) == fitted.frequency(band, fine)


def compressive_ring():
    # a unit of 9 aF at band 0 falling to 7 aF at band 63, whose fifteenth unit adds only 6 aF
    return ring.Ring(300e-15, "polynomial", [9e-15, 0.05e-15], [70e-18, 0.3e-18],
                     [9e-18, -0.04e-18, 0.1e-21], curve_terms=[-0.1e-18, 0.4e-21])


def test_fit_recovers_the_unit_and_the_curve():
    truth = compressive_ring()
    fitted = ring.fit(points_of(truth, ring.table_codes()))
    for band in (0, 10, 32, 50, 63):
        assert ring.in_band(fitted.unit_terms, band) == pytest.approx(ring.in_band(truth.unit_terms, band), rel=1e-6)
        assert ring.in_band(fitted.curve_terms, band) == pytest.approx(ring.in_band(truth.curve_terms, band), rel=1e-6)
        for code in range(16):
            assert fitted.prop_step_ppm(band, code) == pytest.approx(truth.prop_step_ppm(band, code), rel=1e-6, abs=1e-9)
    # the step is compressive: fifteen units give less than fifteen times one
    assert fitted.prop_step_ppm(32, 15) < 15 * fitted.prop_step_ppm(32, 1)


def test_a_linear_step_fits_no_curve():
    truth = ring.Ring(300e-15, "polynomial", [9e-15], [70e-18], [3e-18, 0.02e-18])
    fitted = ring.fit(points_of(truth, ring.table_codes()))
    for band in (0, 20, 63):
        unit = fitted.period(band, 0, 1) - fitted.period(band, 0, 0)
        assert fitted.period(band, 0, 15) - fitted.period(band, 0, 0) == pytest.approx(15 * unit, rel=1e-6)
        assert abs(ring.in_band(fitted.curve_terms, band)) < 1e-6 * unit


def test_swapped_codes_do_not_give_the_unit():
    truth = compressive_ring()
    points = points_of(truth, ring.table_codes())
    swap = {4: 15, 15: 4}
    for point in points:
        point["prop_units"] = swap.get(point["prop_units"], point["prop_units"])
    fitted = ring.fit(points, tolerance_ppm=math.inf)
    for band in ring.PROP_BANDS:
        unit = ring.in_band(truth.unit_terms, band)
        assert abs(ring.in_band(fitted.unit_terms, band) / unit - 1) > 0.5


def test_a_missing_proportional_point_fails():
    codes = ring.table_codes()
    with pytest.raises(ring.FitError, match="band 32 has one proportional code"):
        ring.fit(points_of(compressive_ring(), [code for code in codes if code not in ((32, 0, 4), (32, 0, 8))]))
    with pytest.raises(ring.FitError, match="band 63, fine 0, code 4 has no point"):
        ring.fit(points_of(compressive_ring(), [code for code in codes if code != (63, 0, 0)]))
    # one code fewer at a band still tells the unit from the curve
    fitted = ring.fit(points_of(compressive_ring(), [code for code in codes if code != (32, 0, 8)]))
    assert fitted.prop_step_ppm(32, 8) == pytest.approx(compressive_ring().prop_step_ppm(32, 8), rel=1e-6)


def test_codes_past_four_bits_fail():
    points = points_of(compressive_ring(), ring.table_codes())
    points[-1]["prop_units"] = 16
    with pytest.raises(ring.FitError, match="outside the codes"):
        ring.fit(points)


def test_round_trip_keeps_the_curve():
    truth = compressive_ring()
    rebuilt = ring.from_dict(json.loads(json.dumps(truth.to_dict())))
    assert rebuilt.prop_step_ppm(40, 13) == truth.prop_step_ppm(40, 13)
    assert truth.scaled(2.0).prop_step_ppm(40, 13) == pytest.approx(truth.prop_step_ppm(40, 13), rel=1e-12)
