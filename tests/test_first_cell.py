from pathlib import Path

import numpy as np
import pytest

from benches import first_cell
from sentry import spice, waves

ROOT = Path(__file__).resolve().parent.parent
VDD = 2.5


def output_levels(t, rises, falls, swing):
    """Differential output of the given edges, low before the first, with 4 ps ramps."""
    times = [0.0]
    values = [-swing / 2]
    for edge, level in sorted([(e, swing / 2) for e in rises] + [(e, -swing / 2) for e in falls]):
        times += [edge - 2e-12, edge + 2e-12]
        values += [values[-1], level]
    times.append(t[-1] + 1e-12)
    values.append(values[-1])
    return np.interp(t, times, values)


def make_wave(frequency, ratio, high=1, delay=0.3, swing=0.3, cycles=first_cell.CYCLES,
              clock_frequency=None, wander=0.0, skip=None):
    """Data of one run whose x{ratio} half divides by ratio: high for `high` input cycles,
    each edge `delay` input periods after its input edge; the other half is a quiet copy."""
    clock_frequency = frequency if clock_frequency is None else clock_frequency
    period = 1 / frequency
    t = np.linspace(0, cycles * period, cycles * 400 + 1)
    clock = np.sin(2 * np.pi * clock_frequency * t) * 0.15
    # input edges at k / f; the output rises after edges 1, 1 + ratio, ...
    launch = np.arange(1, cycles, ratio)
    if skip is not None:
        launch = np.delete(launch, skip)
    shifts = wander * period * (np.arange(len(launch)) % 2)
    rises = launch * period + delay * period + shifts
    falls = (launch + high) * period + delay * period + shifts
    vd = output_levels(t, rises, falls, swing)
    wave = {"time": t}
    for half in first_cell.HALVES.values():
        wave[f"v({half}.ckp)"] = VDD - 0.15 + clock / 2
        wave[f"v({half}.ckn)"] = VDD - 0.15 - clock / 2
        wave[f"v({half}.ck2p)"] = VDD - 0.15 + vd / 2
        wave[f"v({half}.ck2n)"] = VDD - 0.15 - vd / 2
    wave["v(x2.rst0)"] = np.full_like(t, VDD - 0.05)
    wave["v(x3.rst0)"] = np.full_like(t, 0.1)
    return wave


F = 10e9


# judging one half

@pytest.mark.parametrize("ratio,high", [(2, 1), (3, 1), (3, 2)])
def test_a_right_division_passes(ratio, high):
    verdict = first_cell.judge(make_wave(F, ratio, high), ratio, F)
    assert verdict, verdict.why
    # the reported delay is the set one, 0.3 of a period
    assert f"delay {0.3 / F * 1e12:.1f} ps" in verdict.why


@pytest.mark.parametrize("made,judged", [(4, 2), (2, 3), (3, 2), (6, 3)])
def test_a_wrong_ratio_fails(made, judged):
    verdict = first_cell.judge(make_wave(F, made), judged, F)
    assert not verdict
    assert "periods of" in verdict.why or "rising output edges" in verdict.why


def test_a_missing_output_period_fails():
    wave = make_wave(F, 3, skip=6)
    assert not first_cell.judge(wave, 3, F)


def test_an_output_edge_that_wanders_fails():
    assert not first_cell.judge(make_wave(F, 2, wander=0.2), 2, F)
    assert first_cell.judge(make_wave(F, 2, wander=0.05), 2, F)


def test_a_small_output_swing_fails():
    verdict = first_cell.judge(make_wave(F, 2, swing=0.06), 2, F)
    assert not verdict and "reaches only" in verdict.why
    assert first_cell.judge(make_wave(F, 2, swing=0.25), 2, F)


def test_a_falling_edge_at_the_wrong_input_edge_fails():
    # high for a whole period, then low: no falling edge inside the periods
    wave = make_wave(F, 3, high=3)
    assert not first_cell.judge(wave, 3, F)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_clock_off_the_asked_frequency_fails(scale):
    wave = make_wave(F, 2, clock_frequency=F * scale)
    with pytest.raises(waves.MeasureError):
        first_cell.judge(wave, 2, F)


def test_missing_or_short_data_fails(tmp_path):
    wave = make_wave(F, 2)
    del wave["v(x2.ck2n)"]
    with pytest.raises(waves.MeasureError, match="ck2n"):
        first_cell.judge(wave, 2, F)
    short = make_wave(F, 2, cycles=first_cell.CYCLES // 2)
    with pytest.raises(waves.MeasureError, match="ends at"):
        first_cell.judge(short, 2, F)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(x2.ckp)\n0 1 2\n")
    with pytest.raises(waves.MeasureError):
        first_cell.judge_file(str(garbled), 2, F)
    with pytest.raises(waves.MeasureError):
        first_cell.judge_file(str(tmp_path / "none.txt"), 2, F)


# the p-bit converters

def test_converter_levels():
    wave = make_wave(F, 2)
    first_cell.check_converters(wave, VDD)
    swapped = dict(wave)
    swapped["v(x2.rst0)"], swapped["v(x3.rst0)"] = wave["v(x3.rst0)"], wave["v(x2.rst0)"]
    with pytest.raises(waves.MeasureError):
        first_cell.check_converters(swapped, VDD)
    sagging = dict(wave)
    sagging["v(x2.rst0)"] = wave["v(x2.rst0)"] - 0.3
    with pytest.raises(waves.MeasureError):
        first_cell.check_converters(sagging, VDD)


# the bias cell's operating point

BIAS_LOG = """v(nb_div) = 1.06239e+00
nb_dco = 1.06239e+00
xbias.b1 = 7.27020e-01
"""


def test_bias_lines_go_to_both_halves():
    lines = first_cell.bias_lines(BIAS_LOG)
    assert ".ic v(x2.nb_div)=1.06239e+00" in lines
    assert ".ic v(x3.xbias.b1)=7.27020e-01" in lines
    assert len(lines) == 6


@pytest.mark.parametrize("log", ["nb_dco = 1.0\n", "nb_div = nan\n", "nb_div = 5.0e-02\n"])
def test_a_bias_point_missing_or_dead_fails(log):
    with pytest.raises(spice.SimulationError):
        first_cell.bias_lines(log)


# the search

def fake_run(limit2, limit3):
    def run(frequency):
        return {2: first_cell.Verdict(frequency <= limit2 + 1, "fake"),
                3: first_cell.Verdict(frequency <= limit3 + 1, "fake")}
    return run


@pytest.mark.parametrize("limit2,limit3", [(15e9, 9e9), (9e9, 15e9), (4.5e9, 5e9), (5e9, 4.5e9),
                                           (16e9, 16e9), (12e9, 3.5e9), (3e9, 12e9)])
def test_the_search_finds_each_limit_on_the_grid(limit2, limit3):
    results = first_cell.search(fake_run(limit2, limit3), log=lambda line: None)
    assert len(results) <= first_cell.ROUNDS * first_cell.PARALLEL
    both = first_cell.fmax_index(results, [2, 3])
    assert first_cell.figure_ghz(both) == pytest.approx(min(limit2, limit3) / 1e9)


def test_nothing_passing_gives_zero():
    results = first_cell.search(fake_run(1e9, 1e9), log=lambda line: None)
    assert first_cell.fmax_index(results, [2, 3]) == -1
    assert first_cell.figure_ghz(-1) == 0.0


def test_a_failure_below_a_pass_caps_the_figure():
    results = {0: {2: first_cell.Verdict(True, ""), 3: first_cell.Verdict(True, "")},
               4: {2: first_cell.Verdict(False, ""), 3: first_cell.Verdict(True, "")},
               8: {2: first_cell.Verdict(True, ""), 3: first_cell.Verdict(True, "")}}
    assert first_cell.fmax_index(results, [2, 3]) == 0
    assert first_cell.fmax_index(results, [3]) == 8


# the deck

def test_the_deck_takes_the_cell_from_signoff_only():
    text = (ROOT / first_cell.DECK).read_text()
    assert "div23_first.sp" not in text
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("xdut")]
    assert cells == ["div23_first"]
