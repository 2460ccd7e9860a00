import re
from pathlib import Path

import numpy as np
import pytest

from benches import settle
from sentry import spice, waves
from sentry.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RING = {"band": 8, "fine": 125, "origin": 125, "polynomial": (322.55e-12, 0.0686e-12, -3.9e-17),
        "prop_unit": 24.3e-6, "prop_code": 5}


def write_wave(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")


def square_pair(t, rises, falls, common=2.35, swing=0.3, edge=20e-12):
    """Differential pair whose difference crosses zero exactly at the given rises and falls."""
    edges = sorted([(time, 1.0) for time in rises] + [(time, -1.0) for time in falls])
    level = np.full(len(t), -edges[0][1])
    for time, sign in edges:
        ramp = sign * np.clip((t - time) / (edge / 2), -1, 1)
        level = np.where(t >= time - edge / 2, ramp, level)
    return common + swing / 4 * level, common - swing / 4 * level


# placement of the first comparison

def test_placement_late_divided_edge():
    lag, shift = settle.placement([2.65e-9, 12.66e-9], [1.5e-9, 2.55e-9, 12.55e-9])
    assert lag == pytest.approx(0.55e-9, abs=1e-15)
    assert shift == pytest.approx(0.1e-9 - settle.START_ERROR, abs=1e-15)


def test_placement_early_divided_edge():
    lag, shift = settle.placement([2.45e-9], [2.55e-9])
    assert lag == pytest.approx(0.55e-9, abs=1e-15)
    assert shift == pytest.approx(-0.1e-9 - settle.START_ERROR, abs=1e-15)


def test_placement_takes_the_divided_edge_nearest_the_first_reference_edge():
    lag, shift = settle.placement([0.4e-9, 2.60e-9, 7.6e-9], [2.55e-9, 12.55e-9])
    assert shift == pytest.approx(0.05e-9 - settle.START_ERROR, abs=1e-15)
    lag, shift = settle.placement([7.6e-9, 2.60e-9, 0.4e-9], [12.55e-9, 2.55e-9])
    assert lag == pytest.approx(0.55e-9, abs=1e-15)
    assert shift == pytest.approx(0.05e-9 - settle.START_ERROR, abs=1e-15)


def test_placement_without_reference_after_its_source_raises():
    with pytest.raises(MeasureError):
        settle.placement([2.6e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        settle.placement([2.6e-9], [])


def test_placement_with_a_late_reference_raises():
    with pytest.raises(MeasureError):
        settle.placement([8.1e-9], [settle.REFERENCE_START + 0.6 * settle.PERIOD])


def test_placement_without_divided_edges_raises():
    with pytest.raises(MeasureError):
        settle.placement([], [2.55e-9])


def divided_rise(start_phase, delay):
    """First rising zero crossing after the reference's start of the deck's behavioural divider."""
    t = np.arange(0, settle.REFERENCE_START + 1.5 * settle.PERIOD, 0.05e-12)
    phase = np.sin(2 * np.pi * (settle.TARGET_HZ * (t - delay) + start_phase) / settle.RATIO)
    rises = waves.crossings(t, phase, 0.0, "rise")
    return rises[rises > settle.REFERENCE_START][0]


@pytest.mark.parametrize("late", [40e-12, 160e-12, -90e-12])
def test_shift_moves_the_divided_edge_to_the_start_error(late):
    delay = 26e-12
    reference = settle.REFERENCE_START + 0.56e-9
    start_phase = settle.RATIO - settle.TARGET_HZ * (reference + late - delay)
    assert divided_rise(start_phase, delay) == pytest.approx(reference + late, abs=0.1e-12)
    _, shift = settle.placement([divided_rise(start_phase, delay)], [reference])
    start_phase += settle.TARGET_HZ * shift
    assert divided_rise(start_phase, delay) - reference == pytest.approx(settle.START_ERROR, abs=0.1e-12)


# logic build

def test_cosim_parameters_give_the_preset_masks():
    found = settle.masks(settle.cosim_parameters(RING))
    assert [found[f"mask_band{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 0]
    assert [found[f"mask_fine{bit}"] for bit in range(8)] == [1, 0, 1, 1, 1, 1, 1, 0]
    assert [found[f"mask_p{bit}"] for bit in range(4)] == [1, 1, 1, 1]
    other = settle.masks(settle.cosim_parameters({"band": 37, "fine": 2}))
    assert [other[f"mask_band{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [other[f"mask_fine{bit}"] for bit in range(8)] == [0, 1, 0, 0, 0, 0, 0, 0]


# decks

NUMBER = re.compile(r"(?<![A-Za-z_])\d+(\.\d*)?([eE][-+]?\d+)?[A-Za-z]*")
FUNCTIONS = {"pi", "sin", "cos", "tanh", "exp", "sqrt", "abs", "min", "max"}


def included(path, seen=None):
    """Lines of a deck and of every file that it includes, found as ngspice would under ROOT."""
    seen = [] if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\.include\s+"?([^"\s]+)"?', line.strip(), re.IGNORECASE)
        if match:
            target = ROOT / match.group(1)
            if not target.is_file():
                raise FileNotFoundError(f"{path} includes {match.group(1)}, which does not exist")
            if target not in seen:
                seen.append(target)
                lines += included(target, seen)
        else:
            lines.append(line)
    return lines


def undefined(lines, given):
    """Names used inside braces that neither a .param line nor the bench defines."""
    defined = set(given) | {"vdd", "vddl"}
    for line in lines:
        if line.lower().startswith(".param"):
            defined |= set(re.findall(r"(\w+)\s*=", line))
    used = set()
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        for expression in re.findall(r"\{([^}]*)\}", line):
            used |= set(re.findall(r"[A-Za-z_]\w*", NUMBER.sub(" ", expression)))
    return used - defined - FUNCTIONS


def bench_parameters(body):
    return {name for line in body.splitlines() if line.startswith(".param")
            for name in re.findall(r"(\w+)=", line)}


def loop_body(tmp_path):
    masks = settle.masks(settle.cosim_parameters(RING))
    body = settle.loop_deck([".ic v(nb_pd)=1"], masks, RING, 26e-12, 22.9, 1e-9, 1e-6,
                            settle.LOOP_SAVED)
    deck = tmp_path / "settle.sp"
    deck.write_text(body)
    return body, deck


def test_loop_deck_sets_every_parameter_of_its_fragments(tmp_path):
    body, deck = loop_body(tmp_path)
    assert undefined(included(deck), bench_parameters(body)) == set()


def test_divider_deck_sets_every_parameter_of_its_fragments(tmp_path):
    body = settle.divider_deck([".ic v(nb_div)=1"])
    deck = tmp_path / "divider.sp"
    deck.write_text(body)
    assert undefined(included(deck), bench_parameters(body)) == set()


def test_parameter_check_finds_a_missing_parameter():
    lines = included(CASES / "settle_missing_parameter.sp")
    assert undefined(lines, {"comparison"}) == {"ref_delay"}


def test_include_of_a_missing_fragment_raises():
    with pytest.raises(FileNotFoundError):
        included(CASES / "settle_missing_fragment.sp")


def test_loop_deck_values(tmp_path):
    body, _ = loop_body(tmp_path)
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(line for line in body.splitlines()
                                                       if line.startswith(".param"))))
    assert float(values["period_c0"]) == pytest.approx(322.55)
    assert float(values["period_c1"]) == pytest.approx(0.0686)
    assert "comparison" not in values
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", body, re.M)
    assert float(tran.group(3)) == pytest.approx(settle.spice.max_step(settle.TARGET_HZ))
    assert "breakpoints.sp" not in (ROOT / "benches" / "settle" / "loop.sp").read_text()
    assert float(values["start_phase"]) == pytest.approx(22.9)
    assert float(values["divider_delay"]) == pytest.approx(26e-12)
    assert values["mask_band3"] == "1" and values["mask_band2"] == "0"
    assert body.index(".ic v(nb_pd)=1") < body.index(".include benches/settle/loop.sp")
    assert "wrdata loop.txt v(refp) v(refn) v(divp) v(divn)" in body and "band_code" in body


# whole loop run on synthetic waves

def synthetic_loop(tmp_path, errors, offset, lag=0.56e-9, ring_hz=settle.TARGET_HZ, code=5):
    """Waves of a settling run: divided edges errors after the reference, decisions from offset."""
    reference = settle.REFERENCE_START + lag + settle.PERIOD * np.arange(len(errors) + 1)
    divided = reference[:len(errors)] + np.asarray(errors)
    stop = reference[-1]
    t = np.arange(0, stop, 5e-12)
    refp, refn = square_pair(t, reference, reference[:-1] + settle.PERIOD / 2)
    divp, divn = square_pair(t, divided, divided + settle.PERIOD / 2)
    decision = np.zeros(len(t))
    for time, error in zip(divided, errors):
        decision[t >= time + 0.1e-9] = 1.2 if error > offset else 0.0
    return {"time": t, "v(refp)": refp, "v(refn)": refn, "v(divp)": divp, "v(divn)": divn,
            "v(ring)": np.sin(2 * np.pi * ring_hz * t), "v(decision)": decision,
            "v(fine_code)": 125 + 0 * t, "band_code": 8 + 0 * t,
            **{f"v(prop_seg{bit})": 1.2 * (code >> bit & 1) + 0 * t for bit in range(4)}}


def fake_loop_spice(tmp_path, waves_of_run):
    calls = []

    def run(name, body, folder=None):
        calls.append(name)
        write_wave(tmp_path / "loop.txt", waves_of_run[name])
        return ""
    return run, calls


def settling_errors(offset):
    errors = 75e-12 * 0.8 ** np.arange(settle.CYCLES)
    errors[40:] = offset + 2e-12 * (-1) ** np.arange(settle.CYCLES - 40)
    return errors


@pytest.mark.parametrize("offset", [3e-12, -4e-12])
def test_run_loop_figures(tmp_path, monkeypatch, offset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "2.5"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    errors = settling_errors(offset)
    run, calls = fake_loop_spice(tmp_path, {"settle_phase": synthetic_loop(tmp_path, [0.2e-9], offset),
                                            "settle": synthetic_loop(tmp_path, errors, offset)})
    monkeypatch.setattr(settle.spice, "run", run)
    result = settle.run_loop([], {}, RING, 26e-12)
    assert calls == ["settle_phase", "settle"]
    assert result["prop_code"] == 5
    assert result["lag"] == pytest.approx(0.56e-9, abs=0.1e-12)
    assert result["initial_phase"] == pytest.approx(75e-12, abs=0.1e-12)
    assert result["final_phase"] == pytest.approx(abs(offset) + 2e-12, abs=0.1e-12)
    assert result["detector_offset"] == pytest.approx(offset, abs=2.1e-12)
    assert result["freq_error_ppm"] < 1
    assert (tmp_path / "settle_phase.csv").read_text().count("\n") == settle.CYCLES + 1


def test_run_loop_band_left_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    errors = settling_errors(1e-12)
    moved = synthetic_loop(tmp_path, errors, 1e-12)
    moved["band_code"][-10:] = 9
    run, _ = fake_loop_spice(tmp_path, {"settle_phase": synthetic_loop(tmp_path, [0.2e-9], 1e-12),
                                        "settle": moved})
    monkeypatch.setattr(settle.spice, "run", run)
    with pytest.raises(MeasureError):
        settle.run_loop([], {}, RING, 26e-12)


def test_run_loop_short_run_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    short = synthetic_loop(tmp_path, settling_errors(1e-12)[:60], 1e-12)
    run, _ = fake_loop_spice(tmp_path, {"settle_phase": synthetic_loop(tmp_path, [0.2e-9], 1e-12),
                                        "settle": short})
    monkeypatch.setattr(settle.spice, "run", run)
    with pytest.raises(MeasureError):
        settle.run_loop([], {}, RING, 26e-12)


def test_run_loop_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(name, body, folder=None):
        raise spice.SimulationError("ngspice reported errors")
    monkeypatch.setattr(settle.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        settle.run_loop([], {}, RING, 26e-12)


# segment code of the table and of the run

def test_table_code_reads_the_generated_table():
    text = (ROOT / "rtl" / "prop_table.sv").read_text()
    assert settle.table_code(8) == int(re.search(r"8'hf2: code = 4'd(\d+);", text).group(1))
    assert settle.table_code(63) == int(re.search(r"8'hff: code = 4'd(\d+);", text).group(1))
    assert settle.table_code(3, ratio=16) == int(re.search(r"8'h00: code = 4'd(\d+);", text).group(1))


def test_table_code_indexes_ratio_then_band_group(tmp_path):
    table = tmp_path / "prop_table.sv"
    table.write_text("            8'hf2: code = 4'd5;\n            8'h2f: code = 4'd11;\n")
    assert settle.table_code(9, path=table) == 5
    assert settle.table_code(62, ratio=18, path=table) == 11


@pytest.mark.parametrize("text", ["", "            8'hf2: code = 4'd0;\n",
                                  "            8'hf2: code = 4'd5;\n            8'hf2: code = 4'd6;\n"])
def test_table_code_without_one_usable_entry_raises(tmp_path, text):
    table = tmp_path / "prop_table.sv"
    table.write_text(text)
    with pytest.raises(MeasureError):
        settle.table_code(8, path=table)


def test_table_code_without_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        settle.table_code(8, path=tmp_path / "missing.sv")


def test_segment_code_weights_the_pins_one_two_four_eight():
    high, low = np.full(5, 1.2), np.zeros(5)
    assert settle.segment_code([high, low, high, low], 1.2) == 5
    assert settle.segment_code([low, high, high, low], 1.2) == 6
    assert settle.segment_code([low, low, low, high], 1.2) == 8


def test_segment_code_between_levels_or_changing_raises():
    high, low = np.full(5, 1.2), np.zeros(5)
    with pytest.raises(MeasureError):
        settle.segment_code([np.full(5, 0.6), low, high, low], 1.2)
    with pytest.raises(MeasureError):
        settle.segment_code([np.array([0, 0, 1.2, 1.2, 1.2]), low, high, low], 1.2)


def test_run_loop_with_another_segment_code_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "2.5"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    errors = settling_errors(1e-12)
    run, _ = fake_loop_spice(tmp_path, {"settle_phase": synthetic_loop(tmp_path, [0.2e-9], 1e-12),
                                        "settle": synthetic_loop(tmp_path, errors, 1e-12, code=6)})
    monkeypatch.setattr(settle.spice, "run", run)
    with pytest.raises(MeasureError, match="segment code 6"):
        settle.run_loop([], {}, RING, 26e-12)
