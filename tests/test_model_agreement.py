import json

import numpy as np
import pytest

from model import agreement, ring, runs

CASES = "tests/cases"


LOOP_TT = {"RESET_CTRL": "53", "RESET_RATIO": "15", "RESET_PRESET_BAND": "8", "RESET_PRESET_FINE": "129",
           "BIAS_WAIT": "0", "CODES_FROM_RESET": "1"}


def test_quarter_cycles_of_a_known_decay():
    # 0.8 a cycle: 60 * 0.8^6 = 15.73 ps and 0.8^7 = 12.58 ps about the 15 ps quarter
    errors = 60e-12 * 0.8 ** np.arange(20)
    expected = 6 + (0.8 ** 6 - 0.25) / (0.8 ** 6 - 0.8 ** 7)
    assert expected == pytest.approx(6.2316, abs=1e-4)
    assert agreement.quarter_cycles(errors) == pytest.approx(expected, abs=1e-9)
    assert agreement.quarter_cycles(-errors) == pytest.approx(expected, abs=1e-9)
    # 0.5 a cycle: 30 ps then 15 ps, which is exactly the quarter
    assert agreement.quarter_cycles(60e-12 * 0.5 ** np.arange(20)) == pytest.approx(2, abs=1e-9)


def test_quarter_cycles_interpolates_the_crossing():
    # 40 ps start, 10 ps quarter: 30 ps to 8 ps crosses it 20/22 of the way
    assert agreement.quarter_cycles(np.array([40, 30, 8, 5]) * 1e-12) == pytest.approx(1 + 20 / 22, abs=1e-9)
    # a steady 5 ps a cycle from 40 ps reaches 10 ps at 6 cycles
    assert agreement.quarter_cycles((40 - 5 * np.arange(9)) * 1e-12) == pytest.approx(6, abs=1e-9)
    # a drop past the quarter in one cycle is less than that cycle
    assert agreement.quarter_cycles(np.array([40, 12, 2]) * 1e-12) == pytest.approx(1 + 2 / 10, abs=1e-9)


def test_quarter_cycles_is_not_whole_cycles():
    # one cycle no longer weighs 20 % of five: 4.1 against 4.9 cycles
    early = agreement.quarter_cycles(np.array([40, 35, 30, 20, 11, 2, 1]) * 1e-12)
    late = agreement.quarter_cycles(np.array([40, 35, 30, 20, 19, 1, 1]) * 1e-12)
    assert early == pytest.approx(4 + 1 / 9, abs=1e-9)
    assert late == pytest.approx(4 + 9 / 18, abs=1e-9)
    assert late > early


def test_quarter_cycles_takes_the_first_crossing():
    assert agreement.quarter_cycles(np.array([40, 30, 9, 20, 5]) * 1e-12) == pytest.approx(1 + 20 / 21, abs=1e-9)
    assert agreement.quarter_cycles(np.array([40, 30, 11, 20, 5]) * 1e-12) == pytest.approx(3 + 10 / 15, abs=1e-9)
    assert agreement.quarter_cycles(np.array([40, -9, 30, 20, 5]) * 1e-12) == pytest.approx(30 / 31, abs=1e-9)


@pytest.mark.parametrize("errors", [[], [1e-12], [0.0, 0.0], [60e-12, np.nan, 1e-12], [[60e-12, 1e-12]],
                                    [60e-12, 50e-12, 40e-12]])
def test_quarter_cycles_of_bad_series_fails(errors):
    with pytest.raises(agreement.AgreementError):
        agreement.quarter_cycles(errors)


def test_model_against_the_transistor_loop_run(tmp_path):
    # phase errors of the loop bench at tt (signoff sim, this revision's schematic)
    data = np.loadtxt(f"{CASES}/model_loop_phase_tt.csv", delimiter=",", skiprows=1)
    errors = data[:, 2]
    transistor = agreement.quarter_cycles(errors)
    assert 15 < transistor <= 16
    # block figures of the dco, divider and settle benches at tt, with assumed noise
    measured = json.loads(open(f"{CASES}/model_blocks_standin.json").read())["tt"]
    # the stand-in's ring is not this revision's, so the build takes the stand-in's own preset
    band, fine = runs.preset(ring.fit(measured["ring_points"]), 31)
    parameters = dict(LOOP_TT, RESET_PRESET_BAND=str(band), RESET_PRESET_FINE=str(fine))
    percent, model, found = agreement.model_error_pct(errors, parameters, tmp_path, measured)
    assert found == transistor
    assert percent == pytest.approx(abs(model - transistor) / transistor * 100)
    assert 2 <= model <= 40


def test_model_build_is_the_loop_build():
    found = agreement.model_build(LOOP_TT)
    assert found == {"RESET_CTRL": 53, "RESET_RATIO": 15, "RESET_PRESET_BAND": 8, "RESET_PRESET_FINE": 129,
                     "BIAS_WAIT": 0}


@pytest.mark.parametrize("change", [{"RESET_RATIO": "0"}, {"RESET_PRESET_BAND": None}, {"RESET_PRESET_FINE": None}])
def test_model_build_of_another_loop_fails(change):
    parameters = dict(LOOP_TT)
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(agreement.AgreementError):
        agreement.model_build(parameters)
