import numpy as np
import pytest

from model import rtl

REF = 10e-9


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return rtl.build(tmp_path_factory.mktemp("build"), {"BIAS_WAIT": 100, "RESET_RATIO": 15})


def test_free_ring_phase_and_decisions(build, tmp_path):
    # a ring 100 ppm fast: each divided edge comes 1 ps earlier, and the decision follows the sign
    f = 31 / REF * (1 + 1e-4)
    case = {"ratio": 31, "cycles": 200, "ring": {"kind": "geometric"},
            "actions": [{"cycle": 0, "fixed_frequency": f}], "fields": ["cycle"]}
    result = rtl.run(build, case, tmp_path)
    times, errors, decisions = np.array(result["comparisons"]).T
    steps = np.diff(errors[20:])
    steps = steps[np.abs(steps) < 1e-9]
    assert np.median(steps) == pytest.approx(-REF * 1e-4 / (1 + 1e-4), rel=1e-3)
    assert np.median(np.diff(times[20:])) == pytest.approx(REF / (1 + 1e-4), rel=1e-7)
    assert np.all(decisions[errors > 1e-13] == 1)
    assert np.all(decisions[errors < -1e-13] == 0)


def test_search_and_lock_on_stand_in_ring(build, tmp_path):
    case = {"ratio": 31, "cycles": 3000, "ring": {"kind": "geometric", "f_band0": 3.97e9},
            "plant": {"detector_noise_s": 1e-12}, "fields": ["cycle", "lock", "band", "fine"]}
    result = rtl.run(build, case, tmp_path)
    records = result["records"]
    assert records[-1]["lock"] == 1
    times = np.array(result["comparisons"])[:, 0]
    assert np.mean(np.diff(times[-500:])) == pytest.approx(REF, rel=2e-5)


def test_missing_ring_kind_fails(build, tmp_path):
    with pytest.raises(rtl.SimulationError):
        rtl.run(build, {"ratio": 31, "cycles": 10, "ring": {"kind": "nonesuch"}}, tmp_path)
