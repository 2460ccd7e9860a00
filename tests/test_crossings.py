import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benches import dco
from benches.crossings import periphery, ring_speed
from sentry import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "crossings_deck.sp"
FAULT = ROOT / "tests" / "faults" / "div23_reset_on_sb.patch"


def statements(text):
    return [line for line in text.splitlines() if line.strip()]


# deck body

def test_body_drops_title_models_cells_and_supplies():
    kept = statements(periphery.body(DECK.read_text()))
    assert not any(line.startswith(".lib") or line.startswith(".include") for line in kept)
    assert kept[0] == ".param tedge=150p width={2*tedge} vddl_edge=40p"
    assert ".option method=trap rshunt=1e9" in kept
    assert "stage: a small deck in the form of the periphery decks" not in kept
    assert not any("vdd=2.5" in line or "vddl=1.2" in line for line in kept)


def test_body_keeps_sources_and_control_in_order():
    kept = statements(periphery.body(DECK.read_text()))
    assert kept.index("vdd vdd 0 {vdd}") < kept.index("vddl vddl 0 {vddl}") < kept.index(".control")
    assert kept[-2:] == [".endc", ".end"]


@pytest.mark.parametrize("line", [".include ../../benches/common/logic.sp", ".include models.lib"])
def test_body_refuses_other_includes(line):
    text = DECK.read_text().replace(".include ../../analog/ref_buf.sp", line)
    with pytest.raises(periphery.DeckError, match="not a cell"):
        periphery.body(text)


def test_body_refuses_empty_deck():
    with pytest.raises(periphery.DeckError, match="empty"):
        periphery.body("")


def test_body_drops_supply_only_param_line():
    kept = statements(periphery.body("title\n.param vddl=1.2 vdd=2.5\nr1 a 0 1k\n"))
    assert kept == ["r1 a 0 1k"]


# printed figures

def test_printed_names_in_order_once():
    assert periphery.printed_names(DECK.read_text()) == ["vdd_ma", "swing_mv"]


def test_printed_names_needs_a_print():
    with pytest.raises(periphery.DeckError, match="prints nothing"):
        periphery.printed_names("title\n.control\ntran 1p 1n\n.endc\n")


def test_values_take_the_last_print():
    found = periphery.values((CASES / "crossings_run.log").read_text(), ["vdd_ma", "swing_mv"])
    assert found == {"vdd_ma": pytest.approx(1.25, rel=1e-12), "swing_mv": pytest.approx(300.0, rel=1e-12)}


def test_values_ignore_measure_lines():
    with pytest.raises(periphery.DeckError, match="i_vdd is not printed"):
        periphery.values((CASES / "crossings_run.log").read_text(), ["i_vdd"])


def test_values_missing_name_fails():
    with pytest.raises(periphery.DeckError, match="unresolved is not printed"):
        periphery.values((CASES / "crossings_run.log").read_text(), ["vdd_ma", "unresolved"])


def test_values_garbled_number_fails():
    with pytest.raises(periphery.DeckError, match="not a number"):
        periphery.values((CASES / "crossings_garbled.log").read_text(), ["vdd_ma", "swing_mv"])


# whole bench with ngspice replaced

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for variable, value in (("SIGNOFF_CORNER", "ss_cold"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "2.375"),
                            ("SIGNOFF_VDDL", "1.14"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(variable, value)
    monkeypatch.setattr(sys, "argv", ["periphery.py", str(DECK.relative_to(ROOT))])


def test_main_prints_figures_and_cpu(corner, monkeypatch, capsys):
    runs = []

    def run(name, body):
        runs.append((name, body))
        return (CASES / "crossings_run.log").read_text()

    monkeypatch.setattr(spice, "run", run)
    periphery.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [name for name, _ in runs] == ["crossings_deck"]
    assert float(printed["vdd_ma"]) == pytest.approx(1.25)
    assert float(printed["swing_mv"]) == pytest.approx(300.0)
    assert "cpu_minutes" in printed


def test_main_fails_with_ngspice(corner, monkeypatch):
    def run(name, body):
        raise spice.SimulationError("ngspice reported errors")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        periphery.main()


def test_main_needs_corner(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDDL"):
        periphery.main()


def test_script_exits_non_zero_without_deck(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings" / "periphery.py")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage" in result.stderr


# corners

def test_crossing_corners():
    config = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    expected = {
        "ss_cold": ("ss", 2.375, 1.14, -40, "wcs", "wcs"),
        "ff_hot": ("ff", 2.625, 1.26, 125, "bcs", "bcs"),
        "ss_bcs": ("ss", 2.375, 1.14, 125, "bcs", "bcs"),
        "ff_wcs": ("ff", 2.625, 1.26, -40, "wcs", "wcs"),
    }
    assert set(corners) == set(expected)
    for name, (process, vdd, vddl, temp, res, cap) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["params"]["vddl"], corner["temp"]) == (process, vdd, vddl, temp)
        assert (corner["res"], corner["cap"]) == (res, cap)


def test_crossing_benches_cover_every_periphery_deck():
    config = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for deck in (ROOT / "benches" / "periphery").glob("*.sp"):
        assert f"benches/periphery/{deck.name}" in benches[deck.stem]["command"]
    assert {"dco", "divider", "settle"} <= set(benches)


# planted fault

def test_fault_says_deliberate():
    head = FAULT.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line for line in head)


def test_fault_moves_the_reset_collector_to_sb(tmp_path):
    copy = tmp_path / "analog"
    copy.mkdir()
    shutil.copy(ROOT / "analog" / "div23.sp", copy)
    result = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (copy / "div23.sp").read_text().splitlines()
    reset = [line.split() for line in patched if line.startswith("xqs7 ")]
    assert len(reset) == 1 and reset[0][1:3] == ["sb", "rst"]


# ring speed at the crossings

@pytest.mark.parametrize("name", ["dco", "settle"])
@pytest.mark.parametrize("corner, process, speed", [("ff_hot", "ff", 1.16), ("ss_cold", "ss", 0.85)])
def test_ring_speed_replaces_the_process_estimate(monkeypatch, name, corner, process, speed):
    module = ring_speed.BENCHES[name]
    monkeypatch.setattr(module, "SPEED", dict(module.SPEED))
    assert ring_speed.prepare(name, corner, process) is module
    assert module.SPEED[process] == pytest.approx(speed)
    assert module.SPEED["tt"] == pytest.approx(1.0)


def test_ring_speed_sets_the_dco_step(monkeypatch):
    monkeypatch.setattr(dco, "SPEED", dict(dco.SPEED))
    plain = dco.estimate_ghz(0, 0, "ff")
    ring_speed.prepare("dco", "ff_hot", "ff")
    assert dco.estimate_ghz(0, 0, "ff") == pytest.approx(plain * 1.16 / 1.28, rel=1e-12)


@pytest.mark.parametrize("name, corner, process, message", [
    ("divider", "ff_hot", "ff", "no bench"),
    ("dco", "tt", "tt", "no ring speed"),
    ("dco", "ff_hot", "fs", "no speed for process"),
])
def test_ring_speed_refuses(monkeypatch, name, corner, process, message):
    monkeypatch.setattr(dco, "SPEED", dict(dco.SPEED))
    with pytest.raises(spice.SimulationError, match=message):
        ring_speed.prepare(name, corner, process)
