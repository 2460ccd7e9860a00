import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import divider
from sentry import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / divider.DECK
CASES = Path(__file__).resolve().parent / "cases"


def deck_lines(path=DECK):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    return lines


def subcircuits(path):
    """Nets of every subcircuit in a file: {name: set of nets}, ports included."""
    found, name = {}, None
    for line in deck_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {word for word in words[2:] if "=" not in word}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() in "xrcmqv":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            found[name].update(nets)
    return found


# plan of a run

GRAY = [code ^ code >> 1 for code in range(16)]


def test_plan_first_code_opens_at_first_edge():
    changes, windows, cycles = divider.plan([0])
    assert changes == [(0, 16)]
    assert windows == [(16, 0, 17)]
    assert cycles == 32


def test_plan_follows_the_divided_edges():
    # edges of a divider that counts right: 14, 42, 71, 102; each change 6 cycles after an edge
    changes, windows, cycles = divider.plan([12, 13, 15])
    assert changes == [(0, 28), (20, 29), (48, 31)]
    assert windows == [(28, 0, 17), (29, 24, 45), (31, 52, 74)]
    assert cycles == 104


@pytest.mark.parametrize("codes", [GRAY[:8], GRAY[8:]])
def test_plan_decides_each_period_between_two_changes(codes):
    changes, windows, cycles = divider.plan(codes)
    times = [change for change, _ in changes] + [None]
    edge = divider.FIRST_EDGE
    for index, (ratio, after, before) in enumerate(windows):
        assert after < edge <= before
        if index:
            # the change that set this ratio comes at least 10 cycles before the period opens
            assert edge - times[index] >= 10
            assert after == times[index] + divider.P_SETTLE
        if times[index + 1] is not None:
            assert times[index + 1] == edge + divider.LAG
            flipped = (ratio - 16) ^ (changes[index + 1][1] - 16)
            assert flipped & (flipped - 1) == 0
        edge += ratio
    assert cycles == edge + divider.TAIL
    assert len({ratio >> 3 for _, ratio in changes}) == 1


def test_plan_takes_one_period_a_ratio():
    for codes in (GRAY[:8], GRAY[8:]):
        _, _, cycles = divider.plan(codes)
        assert cycles == divider.FIRST_EDGE + sum(16 + code for code in codes) + divider.TAIL
    assert divider.plan(GRAY[:8])[2] + divider.plan(GRAY[8:])[2] == 408


# deck written by the bench

def test_body_has_one_start_and_the_step():
    changes = [(0.0, 28), (2e-8, 29)]
    text = divider.body(3.4e9, changes, 1e-7, "out.txt", ".ic v(nb_div)=1.06")
    assert f".include {divider.DECK}" in text
    assert ".ic v(nb_div)=1.06" in text
    assert re.search(r"^xrhd refn 0 0 rppd ", text, re.M)
    assert ".param fclk=3.4e+09" in text
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert tran is not None
    assert float(tran.group(2)) == pytest.approx(1e-7)
    assert float(tran.group(3)) == pytest.approx(1 / 3.4e9 / 50, rel=1e-3)
    assert "uic" not in text.lower()
    assert "nodeset" not in text.lower() and "rshunt" not in text.lower()
    assert float(tran.group(3)) == pytest.approx(divider.spice.max_step(3.4e9))
    for bit in range(4):
        line = re.search(rf"^vp{bit} ps{bit} 0 pwl\((.*)\)$", text, re.M)
        assert line is not None and line.group(1) == divider.bits_pwl(changes, bit)
    assert "wrdata out.txt " + " ".join(divider.SAVED) in text


def test_simulate_runs_once_and_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(divider, "bias_lines", lambda: "")
    calls = []

    def failing(name, body):
        calls.append(name)
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(divider.spice, "run", failing)
    with pytest.raises(spice.SimulationError):
        divider.simulate("divider_sweep_low", 3.4e9, [(0.0, 16)], 49)
    assert calls == ["divider_sweep_low"]


def test_simulate_missing_data_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(divider, "bias_lines", lambda: "")
    monkeypatch.setattr(divider.spice, "run", lambda name, body: "")
    with pytest.raises(divider.waves.MeasureError):
        divider.simulate("divider_delay", 3.1e9, [(0.0, 31)], 82)


# sweep against ideal dividers

def ideal_divider(first_edge=divider.FIRST_EDGE, decide=0, counted=lambda ratio: ratio, delay=0.1, current=5.9e-3):
    """A divider whose period takes the ratio in force decide input cycles after its opening
    edge, counted as counted(ratio), with divided edges delay input cycles after the input edge."""
    def simulate(name, frequency, changes, cycles):
        period = 1 / frequency
        t = np.arange(0, cycles * period, period / 100)
        phase = 2 * np.pi * frequency * t
        clock = (np.arange(cycles + 1) + 0.75) * period
        rises = []
        index = first_edge - 1
        while index < len(clock):
            rises.append(clock[index] + delay * period)
            moment = max(clock[index] + decide * period, 0.0)
            index += counted([ratio for start, ratio in changes if start <= moment][-1])
        # ramps of two samples a side, so that each divided edge crosses exactly at its rise
        ramp = 2 * (t[1] - t[0])
        points = [(-ramp, -1.0)]
        for rise in rises:
            points += [(rise - ramp, -1.0), (rise + ramp, 1.0), (rise + 6 * period - ramp, 1.0),
                       (rise + 6 * period + ramp, -1.0)]
        level = np.interp(t, *zip(*points))
        return {"time": t, "v(ckp)": 2.35 + 0.15 * np.cos(phase), "v(ckn)": 2.35 - 0.15 * np.cos(phase),
                "v(divp)": 2.35 + 0.15 * level, "v(divn)": 2.35 - 0.15 * level,
                "i(vdiv)": -current * (1 + 0.2 * np.sin(phase))}
    return simulate


@pytest.mark.parametrize("decide", [-8, -2, 0, 3])
@pytest.mark.parametrize("half", [slice(0, 8), slice(8, 16)])
def test_sweep_passes_an_ideal_divider(monkeypatch, decide, half):
    monkeypatch.setattr(divider, "simulate", ideal_divider(decide=decide))
    results = divider.sweep(GRAY[half], "sweep")
    assert results == {16 + code: True for code in GRAY[half]}


def test_sweep_fails_ratios_that_take_the_next_change(monkeypatch):
    monkeypatch.setattr(divider, "simulate", ideal_divider(decide=8))
    results = divider.sweep(GRAY[:8], "sweep")
    assert not any(results.values())


def test_sweep_fails_ratios_decided_before_their_change(monkeypatch):
    monkeypatch.setattr(divider, "simulate", ideal_divider(decide=-12))
    results = divider.sweep(GRAY[:8], "sweep")
    assert results[16] is True
    assert results[17] is False


def test_sweep_catches_the_open_reset_of_the_first_cell(monkeypatch):
    # p0 no longer reaches the first cell, which then swallows in every period
    monkeypatch.setattr(divider, "simulate", ideal_divider(counted=lambda ratio: ratio | 1))
    for half in (GRAY[:8], GRAY[8:]):
        results = divider.sweep(half, "sweep")
        assert results == {16 + code: code % 2 == 1 for code in half}


@pytest.mark.parametrize("wrong, counted", [(21, 22), (21, 20), (29, 30), (24, 25), (24, 23)])
def test_sweep_fails_a_wrong_ratio_alone(monkeypatch, wrong, counted):
    monkeypatch.setattr(divider, "simulate",
                        ideal_divider(counted=lambda ratio: counted if ratio == wrong else ratio))
    half = GRAY[:8] if wrong < 24 else GRAY[8:]
    results = divider.sweep(half, "sweep")
    assert {ratio for ratio, good in results.items() if not good} == {wrong}


def test_sweep_fails_swapped_bits(monkeypatch):
    def swapped(ratio):
        code = ratio - 16
        return 16 + (code & ~3 | (code & 1) << 1 | (code & 2) >> 1)
    monkeypatch.setattr(divider, "simulate", ideal_divider(counted=swapped))
    results = divider.sweep(GRAY[8:], "sweep")
    assert {ratio for ratio, good in results.items() if not good} == {25, 26, 29, 30}


def test_sweep_fails_a_last_period_that_runs_past_the_end(monkeypatch):
    monkeypatch.setattr(divider, "simulate", ideal_divider(counted=lambda ratio: ratio + 3 if ratio == 20 else ratio))
    results = divider.sweep(GRAY[:8], "sweep")
    assert {ratio for ratio, good in results.items() if not good} == {20}


@pytest.mark.parametrize("first", [13, 15, 2])
def test_sweep_without_the_first_edge_counts_every_ratio_wrong(monkeypatch, capsys, first):
    monkeypatch.setattr(divider, "simulate", ideal_divider(first_edge=first))
    assert divider.sweep([0, 1], "sweep") == {16: False, 17: False}
    assert "first divided edge" in capsys.readouterr().out


@pytest.mark.parametrize("first, good", [(14, True), (13, False), (16, False)])
def test_fixed_needs_the_first_edge_in_place(monkeypatch, first, good):
    monkeypatch.setattr(divider, "simulate", ideal_divider(first_edge=first))
    assert divider.fixed(31, 3.1e9, "divider_delay", 2)[3] is good


@pytest.mark.parametrize("counted, good", [(31, True), (30, False), (32, False)])
def test_fixed_needs_every_period(monkeypatch, counted, good):
    monkeypatch.setattr(divider, "simulate", ideal_divider(counted=lambda ratio: counted))
    _, _, divided, found = divider.fixed(31, 3.1e9, "divider_delay", 2)
    assert found is good


def test_delay_and_current_of_an_ideal_divider(monkeypatch):
    monkeypatch.setattr(divider, "simulate", ideal_divider(delay=0.08, current=5.9e-3))
    delay, current = divider.delay_and_current()
    assert delay == pytest.approx(0.08 / divider.DELAY_HZ, abs=0.2e-12)
    assert current == pytest.approx(5.9e-3, rel=1e-3)


def test_delay_and_current_needs_the_ratio(monkeypatch):
    monkeypatch.setattr(divider, "simulate", ideal_divider(counted=lambda ratio: ratio + 1))
    with pytest.raises(divider.waves.MeasureError, match="miscounts"):
        divider.delay_and_current()


def test_judged_opens_after_and_by_the_bounds():
    period = 1 / 3.4e9
    clock = (np.arange(200) + 0.75) * period
    divided = clock[[13, 41, 70]] + 0.1 * period
    assert divider.judged(clock, divided, 28, 0.0, 17 * period) is True
    assert divider.judged(clock, divided, 28, 0.0, 13 * period) is False
    assert divider.judged(clock, divided, 29, 24 * period, 45 * period) is True
    assert divider.judged(clock, divided, 28, 24 * period, 45 * period) is False
    assert divider.judged(clock, divided, 29, 43 * period, 75 * period) is False
    assert divider.judged(clock, divided[:2], 28, 0.0, 17 * period) is True
    assert divider.judged(clock, divided[:1], 28, 0.0, 17 * period) is False
    assert divider.judged(clock, np.array([]), 28, 0.0, 17 * period) is False


# testbench deck

def tap(side, t, frequency=3.4e9):
    """Tap source voltage above tap_mid on one side, from the deck's harmonic lines."""
    parameters = {}
    for line in deck_lines():
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, value = word.split("=")
                parameters[name] = float(value)
    parameters["fclk"] = frequency
    chain = {}
    for line in deck_lines():
        found = re.fullmatch(r"vh(\d)" + side + r" (\S+) (\S+) sin\(0 \{(.+)\} \{(.+)\} 0 0 (\S+)\)", line)
        if found:
            plus, minus, amplitude, harmonic, phase = found.groups()[1:]
            chain[minus] = (plus, eval(amplitude, {}, parameters), eval(harmonic, {}, parameters), float(phase))
    node, total, order = "tap_mid", 0.0, []
    while node in chain:
        node, amplitude, harmonic, phase = chain[node]
        total = total + amplitude * np.sin(2 * np.pi * harmonic * t + np.radians(phase))
        order.append(harmonic / frequency)
    return node, total, order


def test_tap_is_three_odd_harmonics_of_the_swing():
    t = np.linspace(0, 1 / 3.4e9, 20001)
    for side, sign in (("p", 1), ("n", -1)):
        node, wave, order = tap(side, t)
        assert node == f"sw{side}"
        assert order == pytest.approx([1, 3, 5])
        assert wave[0] == pytest.approx(sign * 0.15, abs=1e-4)
        assert np.max(sign * wave) == pytest.approx(0.15, abs=2e-3)
    assert "rtapp swp ckp 760" in deck_lines()
    assert "rtapn swn ckn 760" in deck_lines()


def test_tap_edge_time():
    frequency = 3.4e9
    t = np.linspace(0, 1 / frequency, 200001)
    _, wave, _ = tap("p", t, frequency)
    rising = (t > 0.5 / frequency) & (t < 1 / frequency)
    low, high = -0.15 + 0.06, 0.15 - 0.06
    edge = np.interp([low, high], wave[rising], t[rising])
    assert edge[1] - edge[0] == pytest.approx(29e-12, abs=3e-12)


def hbt_problems(lines):
    return [line for line in lines if "npn13g2" in line.lower()
            and not ("selft=0" in line.lower() and "dtemp=" in line.lower())]


def ic_nodes(lines):
    """{node: [values]} of every .ic line."""
    nodes = {}
    for line in lines:
        if line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                nodes.setdefault(node, []).append(value)
    return nodes


def latch_problems(lines):
    """Latches of the divider without exactly one high side held at vdd, and nodes held twice."""
    expected = {"divn", "xdiv.rb"}
    for cell in range(1, 5):
        expected |= {f"xdiv.xcell{cell}.a", f"xdiv.ck{cell + 1}p", f"xdiv.mod{cell}n", f"xdiv.xcell{cell}.sb"}
    nodes = {node: values for node, values in ic_nodes(lines).items() if not node.startswith("xpd.")}
    problems = [f"missing {node}" for node in sorted(expected - set(nodes))]
    problems += [f"extra {node}" for node in sorted(set(nodes) - expected)]
    problems += [f"{node} at {values}" for node, values in sorted(nodes.items()) if values != ["{vdd}"]]
    return problems


def test_bench_deck_keeps_self_heating_off_and_sets_every_latch():
    lines = deck_lines()
    loads = deck_lines(ROOT / "analog" / "bbpd.sp") + deck_lines(ROOT / "analog" / "cml2cmos.sp")
    assert any("npn13g2" in line.lower() for line in loads)
    assert hbt_problems(lines + loads) == []
    assert latch_problems(lines) == []


def test_deck_checks_catch_a_garbled_deck():
    lines = deck_lines(CASES / "divider_tb_garbled.sp")
    assert hbt_problems(lines) == ["xqln vdd divn dln 0 npn13G2 Nx=1 dtemp=1"]
    assert latch_problems(lines) == ["missing xdiv.xcell3.sb", "extra xdiv.xcell3.s", "xdiv.mod2n at ['{vdd}', '{vdd}']"]


def test_power_up_nodes_exist():
    nets = subcircuits(ROOT / "analog" / "divider.sp")
    nets.update(subcircuits(ROOT / "analog" / "div23_first.sp"))
    nets.update(subcircuits(ROOT / "analog" / "div23.sp"))
    cells = {}
    for line in deck_lines(ROOT / "analog" / "divider.sp"):
        if line.startswith("xcell"):
            words = [word for word in line.split() if "=" not in word]
            cells[words[0]] = words[-1]
    assert set(cells.values()) == {"div23_first", "div23"}
    top = set()
    for line in deck_lines():
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xrv":
            top.update(words[1:-1])
    for node in ic_nodes(deck_lines()):
        path = node.split(".")
        if len(path) == 1:
            assert node in top
        elif path[0] == "xpd":
            assert path[1] in subcircuits(ROOT / "analog" / "bbpd.sp")["bbpd"]
        elif len(path) == 2:
            assert path[0] == "xdiv" and path[1] in nets["divider"]
        else:
            assert path[0] == "xdiv" and path[2] in nets[cells[path[1]]]


# figures

def test_cpu_minutes_counts_children(monkeypatch):
    asked = []

    def usage(who):
        asked.append(who)
        return SimpleNamespace(ru_utime=150.0, ru_stime=30.0)
    monkeypatch.setattr(spice.resource, "getrusage", usage)
    assert divider.cpu_minutes() == pytest.approx(3.0)
    assert asked == [spice.resource.RUSAGE_CHILDREN]


def test_main_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setattr(divider.spice, "corner", lambda: {})
    swept = []
    monkeypatch.setattr(divider, "sweep",
                        lambda codes, name: swept.append(codes) or {16 + code: code != 5 for code in codes})
    monkeypatch.setattr(divider, "delay_and_current", lambda: (26e-12, 5.9e-3))
    monkeypatch.setattr(divider, "cpu_minutes", lambda: 2.5)
    monkeypatch.setattr(divider.sys, "argv", ["divider.py"])
    divider.main()
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert figures == {"ratios_correct": "15", "div_delay_ps": "26", "div_current_ma": "5.9", "cpu_minutes": "2.5"}
    assert "ratio 21: wrong" in out and "ratio 20: correct" in out
    assert sorted(code for codes in swept for code in codes) == list(range(16))
    assert all(len({code >> 3 for code in codes}) == 1 for codes in swept)


def test_bias_lines_run_once(monkeypatch):
    calls = []
    monkeypatch.setattr(divider, "_bias", {})
    from benches import settle
    monkeypatch.setattr(settle, "bias_state", lambda: calls.append(1) or [".ic v(nb_pd)=1", ".ic v(nb_div)=1"])
    assert divider.bias_lines() == ".ic v(nb_pd)=1\n.ic v(nb_div)=1"
    assert divider.bias_lines() == ".ic v(nb_pd)=1\n.ic v(nb_div)=1"
    assert calls == [1]


def test_deck_loads_the_divider_as_the_loop_does():
    deck = DECK.read_text()
    for line in ("xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd",
                 "xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos",
                 "xw3 divp 0 cparasitic c=12f", "xw4 divn 0 cparasitic c=12f"):
        assert line in deck
    assert "xqlp" not in deck
    assert ic_nodes(deck_lines())["xpd.sp"] == ["{vdd}"]
    assert "sp" in subcircuits(ROOT / "analog" / "bbpd.sp")["bbpd"]
