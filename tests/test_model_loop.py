import math

import numpy as np
import pytest

from model import linear, ring, rtl, runs

RATIO = 16
TARGET = RATIO * 1e8
MANUAL = 0x09


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return rtl.build(tmp_path_factory.mktemp("build"))


def flat_ring(step_ppm, code):
    """A ring deaf to band and fine, whose proportional code at the reset band adds step_ppm to its period.

    The period sits half a step below the target's, so the proportional capacitor alone holds it.
    """
    share = step_ppm * 1e-6
    return ring.Ring((1 - share / 2) / TARGET, "polynomial", [0.0], [0.0], [share / TARGET / code])


def manual_case(model, cycles, **plant):
    # the first divided edge is started half a reference period early, so it meets a reference edge
    settings = {"start_cycles": RATIO / 2}
    settings.update(plant)
    return {"ratio": RATIO, "cycles": cycles, "ring": model.to_dict(), "plant": settings,
            "actions": [{"cycle": runs.WRITE_CYCLE, "write": [0, MANUAL]}],
            "fields": ["cycle", "time", "band", "prop_seg", "lock"], "timing": True}


@pytest.fixture(scope="module")
def code(build, tmp_path_factory):
    """The proportional code that the logic sets at the reset band, read off a short run."""
    result = rtl.run(build, manual_case(flat_ring(30.0, 1), 60), tmp_path_factory.mktemp("code"))
    found = runs.most_common(result["records"][20:], "prop_seg")
    assert found > 0
    return found


def test_noiseless_limit_cycle_is_one_proportional_step(build, code, tmp_path):
    model = flat_ring(1000.0, code)
    result = rtl.run(build, manual_case(model, 600), tmp_path)
    assert {record["prop_seg"] for record in result["records"][20:]} == {code}
    errors = np.array(result["comparisons"])[-200:, 1]
    decisions = np.array(result["comparisons"])[-200:, 2]

    # no latency: each divided period is half a step off either way, and the error alternates
    # over half a step, N (T(prop) - T) / 2
    step = RATIO * (model.period(32, 128, code) - model.period(32, 128, 0))
    assert step == pytest.approx(1000e-6 / 1e8, rel=1e-9)
    expected = linear.limit_cycle(step / 2, 0)
    assert np.ptp(errors) == pytest.approx(expected["peak_to_peak_s"], rel=0.01)
    assert np.all(decisions[1:] != decisions[:-1])
    assert expected["periods"] == 2


def test_loop_gain_in_white_noise_matches_the_closed_form(build, code, tmp_path):
    step_ppm, sigma_in = 30.0, 2e-12
    model = flat_ring(step_ppm, code)
    cycles = 12000
    result = rtl.run(build, manual_case(model, cycles, detector_noise_s=sigma_in), tmp_path)
    window = 10000
    loop = runs.bandwidth(result, model, window)
    solved = linear.operating_point(model.prop_step_ppm(32, code), 0.0, sigma_in)
    assert (loop["band"], loop["prop_seg"]) == (32, code)
    assert loop["prop_step_ppm"] == pytest.approx(step_ppm, rel=1e-4)
    assert loop["loop_gain"] == pytest.approx(solved["gain"], rel=0.06)
    assert loop["bandwidth_hz"] == pytest.approx(solved["bandwidth_hz"], rel=0.06)
    assert loop["sigma_s"] == pytest.approx(solved["sigma_s"], rel=0.05)

    # the ring follows a share g of the white input: g sigma^2 / (2 - g)
    _, response, _ = runs.timing(result, {"detector_offset_s": 0.0}, window)
    gain = solved["gain"]
    expected = sigma_in * math.sqrt(gain / (2 - gain))
    assert runs.jitter(response) == pytest.approx(expected, rel=0.15)


def test_a_run_too_short_for_the_window_fails(build, tmp_path):
    result = rtl.run(build, manual_case(flat_ring(30.0, 1), 200), tmp_path)
    with pytest.raises(runs.RunError):
        runs.bandwidth(result, flat_ring(30.0, 1), 1000)
