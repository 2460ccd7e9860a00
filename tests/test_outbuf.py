import re
from pathlib import Path

import numpy as np
import pytest

from benches import outbuf
from sentry import spice
from sentry.waves import MeasureError

PERIOD = 1 / 3.1e9


def trapezoid_pair(t, period, high_share, first_rise=50e-12, edge=20e-12, swing=0.4):
    """Differential clock whose p minus n rises through zero at first_rise + k period
    and falls through zero high_share of a period later."""
    phase = np.mod(t - first_rise, period)
    high = high_share * period
    shape = np.where(phase < high, 1.0, -1.0)

    # linear edges centred on each crossing
    shape = np.where(phase < edge / 2, phase / (edge / 2), shape)
    shape = np.where(phase > period - edge / 2, (phase - period) / (edge / 2), shape)
    fall = np.abs(phase - high) < edge / 2
    shape = np.where(fall, -(phase - high) / (edge / 2), shape)
    return 2.3 + swing / 4 * shape, 2.3 - swing / 4 * shape


def grid(cycles, period=PERIOD, steps=50):
    return np.arange(0, cycles * period, period / steps)


@pytest.mark.parametrize("share", [0.40, 0.50, 0.58])
def test_duty_cycle_of_known_waves(share):
    t = grid(12.5)
    p, n = trapezoid_pair(t, PERIOD, share)
    duty, period = outbuf.duty_cycle(t, p, n, 8)
    assert duty == pytest.approx(100 * share, abs=0.05)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_duty_cycle_swapped_sides_read_the_complement():
    t = grid(12.5)
    p, n = trapezoid_pair(t, PERIOD, 0.42)
    assert outbuf.duty_cycle(t, p, n, 8)[0] == pytest.approx(42, abs=0.05)
    assert outbuf.duty_cycle(t, n, p, 8)[0] == pytest.approx(58, abs=0.05)


def test_duty_cycle_reads_only_the_last_cycles():
    # the first half of the run has 30 % and the second 46 %
    t = grid(20.5)
    early_p, early_n = trapezoid_pair(t, PERIOD, 0.30)
    late_p, late_n = trapezoid_pair(t, PERIOD, 0.46)
    late = t > 10 * PERIOD
    p = np.where(late, late_p, early_p)
    n = np.where(late, late_n, early_n)
    assert outbuf.duty_cycle(t, p, n, 8)[0] == pytest.approx(46, abs=0.05)


def test_duty_cycle_needs_enough_cycles():
    t = grid(5.5)
    p, n = trapezoid_pair(t, PERIOD, 0.5)
    with pytest.raises(MeasureError, match="rising crossings"):
        outbuf.duty_cycle(t, p, n, 8)


def test_duty_cycle_rejects_a_glitch():
    t = grid(12.5)
    p, n = trapezoid_pair(t, PERIOD, 0.5)

    # a short dip inside a high phase adds a rise and a fall
    glitch = (t > 9.1 * PERIOD + 50e-12) & (t < 9.1 * PERIOD + 80e-12)
    p = np.where(glitch, n - 0.05, p)
    with pytest.raises(MeasureError):
        outbuf.duty_cycle(t, p, n, 8)


def test_duty_cycle_rejects_a_missing_cycle():
    t = grid(12.5)
    p, n = trapezoid_pair(t, PERIOD, 0.5)
    held = (t > 6.9 * PERIOD) & (t < 8.2 * PERIOD)
    p = np.where(held, n + 0.1, p)
    with pytest.raises(MeasureError, match="periods differ"):
        outbuf.duty_cycle(t, p, n, 8)


def test_duty_cycle_of_a_flat_signal_fails():
    t = grid(12.5)
    with pytest.raises(MeasureError):
        outbuf.duty_cycle(t, np.full(len(t), 2.3), np.full(len(t), 2.2), 8)


def test_retuned_fine_moves_against_the_error():
    # a higher code lowers f: a fast ring needs more code, a slow one less
    assert outbuf.retuned(8, 100, 3.1e9 * (1 + 2000e-6), 200.0) == (8, 110)
    assert outbuf.retuned(8, 100, 3.1e9 * (1 - 2000e-6), 200.0) == (8, 90)
    assert outbuf.retuned(8, 100, 3.1e9, 200.0) == (8, 100)


def test_retuned_codes_hop_a_band_beyond_the_dac():
    # 2 % at 200 ppm a code is 99 codes
    assert outbuf.retuned(18, 250, 3.1e9 * 1.02, 200.0) == (19, 250 + 99 - 170)
    assert outbuf.retuned(18, 5, 3.1e9 * 0.98, 200.0) == (17, 5 - 101 + 170)


def test_retuned_codes_stay_on_the_dacs():
    assert outbuf.retuned(63, 250, 3.1e9 * 1.02, 200.0) == (63, 255)
    assert outbuf.retuned(0, 5, 3.1e9 * 0.98, 200.0) == (0, 0)


def test_code_lines_set_each_bit():
    lines = outbuf.code_lines(8, 144)
    high = sorted(line.split()[1] for line in lines if "{vddl}" in line)
    assert high == ["band3", "fine4", "fine7"]
    assert len(lines) == 6 + 8 + 5
    assert all(line.split()[2] == "0" for line in lines)


def test_every_corner_has_codes_on_the_dacs():
    for corner in ("tt", "ss", "ff"):
        band, fine, step = outbuf.PRESET[corner]
        assert 0 <= band <= 63 and 0 <= fine <= 255 and 50 < step < 400


def test_body_runs_fifty_steps_a_cycle():
    text = outbuf.body(8, 144, "run.txt")
    assert text.startswith(f".include {outbuf.TESTBENCH}")
    step, stop = re.search(r"^tran (\S+)p (\S+)n 0 \S+p$", text, re.MULTILINE).groups()
    assert float(step) == pytest.approx(1e12 * PERIOD / 50, rel=1e-3)
    assert float(stop) == pytest.approx(1e9 * 12.5 * PERIOD, rel=1e-3)
    assert "wrdata run.txt v(clkp) v(clkn) v(outp) v(outn) i(vdd_buf)" in text


def test_time_mean_weights_by_time():
    t = np.array([0.0, 1.0, 1.1, 2.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert outbuf.time_mean(t, v, 0.0) == pytest.approx((1.0 + 0.2 + 2.7) / 2.0)
    with pytest.raises(MeasureError):
        outbuf.time_mean(t, v, 5.0)


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def fake_runs(runs, frequencies, out_share=0.47, tap_share=0.49):
    """spice.run stand-in that writes the bench's wave file with the ring at the next frequency."""

    def run(name, body, folder=None):
        frequency = frequencies[len(runs)]
        runs.append((name, body))
        period = 1 / frequency
        t = grid(12.5, period)
        clkp, clkn = trapezoid_pair(t, period, tap_share)
        outp, outn = trapezoid_pair(t, period, out_share, first_rise=80e-12)
        data = re.search(r"^wrdata (\S+)", body, re.MULTILINE).group(1)
        write_wave(Path(folder) / data, {"time": t, "v(clkp)": clkp, "v(clkn)": clkn, "v(outp)": outp,
                                   "v(outn)": outn, "i(vdd_buf)": np.full(len(t), -2.5e-3)})
        return ""

    return run


@pytest.fixture
def corner(tmp_path, monkeypatch):
    values = {"CORNER": "tt", "PROCESS": "tt", "VDD": "2.5", "VDDL": "1.2", "TEMP": "27", "DIR": str(tmp_path)}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    return tmp_path


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_main_prints_the_figures(corner, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(outbuf.spice, "run", fake_runs(runs, [3.1005e9]))
    assert outbuf.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["duty_pct"] == pytest.approx(47, abs=0.05)
    assert figures["tap_duty_pct"] == pytest.approx(49, abs=0.05)
    assert figures["ring_ghz"] == pytest.approx(3.1005, rel=1e-4)
    assert figures["current_ma"] == pytest.approx(2.5, rel=1e-6)
    assert figures["swing_p_mv"] == pytest.approx(200, rel=0.01)
    assert (figures["band"], figures["fine"]) == (8, 144)
    assert "cpu_minutes" in figures
    assert [name for name, _ in runs] == ["outbuf"]


def test_main_retunes_a_ring_off_target(corner, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(outbuf.spice, "run", fake_runs(runs, [3.1e9 * 0.99, 3.1e9 * 1.0004]))
    assert outbuf.main() == 0
    figures = printed(capsys.readouterr().out)
    assert [name for name, _ in runs] == ["outbuf", "outbuf_retune1"]

    # 1 % slow at 214.7 ppm a code takes 47 codes off
    assert (figures["band"], figures["fine"]) == (8, 144 - 47)
    assert "vc_fine0 fine0 0 {vddl}" in runs[1][1]
    assert figures["ring_ghz"] == pytest.approx(3.1012, rel=1e-4)


def test_main_retunes_again_after_a_rough_band_hop(corner, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(outbuf.spice, "run", fake_runs(runs, [3.1e9 * 0.96, 3.1e9 * 0.99, 3.1e9]))
    assert outbuf.main() == 0
    figures = printed(capsys.readouterr().out)
    assert [name for name, _ in runs] == ["outbuf", "outbuf_retune1", "outbuf_retune2"]

    # 4 % slow is 190 codes below 144, so band 7 at 144 - 190 + 170, then 47 codes off
    assert (figures["band"], figures["fine"]) == (7, 124 - 47)
    assert figures["ring_ghz"] == pytest.approx(3.1, rel=1e-4)


def test_main_fails_when_the_ring_stays_off_target(corner, monkeypatch):
    runs = []
    monkeypatch.setattr(outbuf.spice, "run", fake_runs(runs, [3.1e9 * 0.97, 3.1e9 * 0.985, 3.1e9 * 0.985]))
    with pytest.raises(MeasureError, match="not within"):
        outbuf.main()
    assert len(runs) == 3


def test_main_fails_on_an_unknown_process(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(spice.SimulationError, match="no oscillator codes"):
        outbuf.main()


def test_main_fails_on_a_wave_file_without_the_output(corner, monkeypatch):
    def run(name, body, folder=None):
        t = grid(12.5)
        clkp, clkn = trapezoid_pair(t, PERIOD, 0.5)
        write_wave(Path(folder) / f"{name}.txt", {"time": t, "v(clkp)": clkp, "v(clkn)": clkn})
        return ""

    monkeypatch.setattr(outbuf.spice, "run", run)
    with pytest.raises(MeasureError, match="v\\(outp\\)"):
        outbuf.main()


def test_testbench_loads_each_output_with_50_ff():
    text = (outbuf.ROOT + "/" + outbuf.TESTBENCH)
    lines = open(text).read().splitlines()
    loads = [line for line in lines if line.startswith("xcload_out")]
    assert sorted(line.split()[1] for line in loads) == ["outn", "outp"]
    assert all(line.split()[2] == "0" and line.endswith("cparasitic c=50f") for line in loads)
    assert any(line.split()[-1] == "outbuf" and line.split()[3:7] == ["clkp", "clkn", "outp", "outn"]
               for line in lines if line.startswith("xout "))
