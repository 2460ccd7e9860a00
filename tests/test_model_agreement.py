import json

import numpy as np
import pytest

from model import agreement

CASES = "tests/cases"


def test_quarter_cycles_of_a_known_decay():
    # 0.8 a cycle reaches a quarter after ln(1/4) / ln(0.8) = 6.2 cycles, so at cycle 7
    errors = 60e-12 * 0.8 ** np.arange(20)
    assert agreement.quarter_cycles(errors) == 7
    assert agreement.quarter_cycles(-errors) == 7
    assert agreement.quarter_cycles(60e-12 * 0.5 ** np.arange(20)) == 2


def test_quarter_cycles_takes_the_first_crossing():
    assert agreement.quarter_cycles(np.array([40, 30, 9, 20, 5]) * 1e-12) == 2
    assert agreement.quarter_cycles(np.array([40, 30, 11, 20, 5]) * 1e-12) == 4
    assert agreement.quarter_cycles(np.array([40, -9, 30, 20, 5]) * 1e-12) == 1


@pytest.mark.parametrize("errors", [[], [1e-12], [0.0, 0.0], [60e-12, np.nan, 1e-12], [[60e-12, 1e-12]],
                                    [60e-12, 50e-12, 40e-12]])
def test_quarter_cycles_of_bad_series_fails(errors):
    with pytest.raises(agreement.AgreementError):
        agreement.quarter_cycles(errors)


def test_model_against_the_transistor_loop_run(tmp_path):
    # phase errors of the loop bench at tt (signoff sim, this revision's schematic)
    data = np.loadtxt(f"{CASES}/model_loop_phase_tt.csv", delimiter=",", skiprows=1)
    errors = data[:, 2]
    assert agreement.quarter_cycles(errors) == 16
    # block figures of the dco, divider and settle benches at tt, with assumed noise
    measured = json.loads(open(f"{CASES}/model_blocks_standin.json").read())["tt"]
    percent, model, transistor = agreement.model_error_pct(errors, 31e8 * (1 + 44.5e-6), tmp_path, measured)
    assert transistor == 16
    assert percent == pytest.approx(abs(model - 16) / 16 * 100)
    assert 2 <= model <= 40
