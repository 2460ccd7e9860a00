import math

import numpy as np
import pytest

from sentry import spice
from sentry.waves import crossings, read

HEADER = """\
.param vdd=2.5 vddl=1.2
.temp 27
"""

NETLIST = """\
.subckt divider_pair top mid bottom
r1 top mid 1k
r2 mid bottom 1k
.ends
"""

DIVIDER = """\
v1 a 0 pulse(0 {vddl} 1n 1n 1n 4n 10n)
x1 a b 0 divider_pair
.control
set wr_singlescale
set wr_vecnames
tran 10p 8n
wrdata wave.txt v(a) v(b) i(v1)
.endc
"""

CORNER = {
    "SIGNOFF_CORNER": "slow_hot",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "2.375",
    "SIGNOFF_VDDL": "1.14",
    "SIGNOFF_TEMP": "125",
}


@pytest.fixture
def includes(tmp_path, monkeypatch):
    header = tmp_path / "header.spi"
    netlist = tmp_path / "netlist.spi"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spi")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


# deck

def test_deck_layout(includes):
    text = spice.deck("probe", "r1 a 0 1k\n")
    lines = text.splitlines()
    assert lines[0] == "* probe"
    assert lines[1] == f'.include "{includes.parent / "header.spi"}"'
    assert lines[2] == f'.include "{includes.parent / "netlist.spi"}"'
    assert "set num_threads=1" in lines
    assert lines[-2:] == ["r1 a 0 1k", ".end"]


def test_deck_keeps_own_end(includes):
    lines = spice.deck("probe", "r1 a 0 1k\n.END\n").splitlines()
    assert lines[-2:] == ["r1 a 0 1k", ".END"]


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_deck_needs_includes(includes, monkeypatch, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(spice.SimulationError, match=variable):
        spice.deck("probe", "")
    monkeypatch.setenv(variable, "absent.spi")
    with pytest.raises(spice.SimulationError, match=variable):
        spice.deck("probe", "")


# run

def test_run_writes_deck_log_and_waves(includes):
    log = spice.run("divider", DIVIDER, folder=str(includes))
    assert (includes / "divider.sp").read_text().startswith("* divider\n")
    assert (includes / "divider.log").read_text() == log

    data = read(str(includes / "wave.txt"))
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert crossings(data["time"], data["v(b)"], 0.3, "rise") == pytest.approx([1.5e-9], abs=1e-12)
    assert crossings(data["time"], data["v(b)"], 0.3, "fall") == pytest.approx([6.5e-9], abs=1e-12)

    # a source delivering power reports a negative branch current
    flat = (data["time"] > 2.5e-9) & (data["time"] < 5.5e-9)
    assert np.allclose(data["i(v1)"][flat], -1.2 / 2e3, rtol=1e-6)


def test_run_default_folder(includes, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(includes))
    spice.run("default", "r1 a 0 1k\nv1 a 0 {vdd}\n.op\n")
    assert (includes / "default.log").exists()


def test_run_needs_folder(includes, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run("nofolder", "r1 a 0 1k\n")
    with pytest.raises(spice.SimulationError):
        spice.run("nofolder", "r1 a 0 1k\n", folder=str(includes / "absent"))


@pytest.mark.parametrize(
    "body",
    [
        "r1 a 0 {undefined_value}\nv1 a 0 1\n.op\n",
        '.include "absent.lib"\nr1 a 0 1k\nv1 a 0 1\n.op\n',
        "r1 a 0 1k\nv1 a 0 1\n.tran 1n 5n\n.meas tran never when v(a)=5\n",
        "r1 a 0 1k\nv1 a 0 1\n.control\ntran 1n 5n\nmeas tran peak max v(nothere)\n.endc\n",
        "r1 a 0 1k\nv1 a 0 1\n.control\ntran 1n 5n\nwrdata out.txt v(nothere)\n.endc\n",
    ],
    ids=["undefined-parameter", "missing-include", "failed-meas", "meas-no-vector", "wrdata-no-vector"],
)
def test_run_raises_on_failure(includes, body):
    with pytest.raises(spice.SimulationError):
        spice.run("failing", body, folder=str(includes))
    assert (includes / "failing.log").exists()


def test_run_rejects_path_as_name(includes):
    with pytest.raises(spice.SimulationError):
        spice.run("../escape", "r1 a 0 1k\n", folder=str(includes))


# log screening

@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(x1.n)",
        "ERROR: fatal error in ngspice, exit(1)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node \"a\"",
        "tran simulation(s) aborted",
        "Undefined parameter [wn]",
        "Unable to open file models.lib",
        " .meas tran never when v(a)=5 failed!",
        " meas tran peak max v(nothere) failed!",
        "spice error: bad syntax",
    ],
)
def test_failures_flag(line):
    assert spice.failures(f"first line\n{line}\nlast line\n") == [line]


@pytest.mark.parametrize(
    "line",
    [
        "phase_error = 1.2e-12",
        "meas_error_ps = 3.1",
        "vmax                =  8.778757e-01 at=  8.110000e-09",
        "Note: Simulation executed from .control section",
    ],
)
def test_failures_pass(line):
    assert spice.failures(line) == []


# corner

def test_corner(monkeypatch):
    for variable, value in CORNER.items():
        monkeypatch.setenv(variable, value)
    assert spice.corner() == {
        "name": "slow_hot",
        "process": "ss",
        "vdd": 2.375,
        "vddl": 1.14,
        "temp": 125.0,
    }


@pytest.mark.parametrize("variable", sorted(CORNER))
def test_corner_missing(monkeypatch, variable):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(variable)
    with pytest.raises(spice.SimulationError, match=variable):
        spice.corner()


def test_corner_garbled(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "2.5V")
    with pytest.raises(spice.SimulationError):
        spice.corner()


# figure

def test_figure(capsys):
    spice.figure("fmax_ghz", 1234.56789)
    spice.figure("jitter_s", -1.2345678e-12)
    spice.figure("count", 3)
    assert capsys.readouterr().out == "fmax_ghz = 1234.57\njitter_s = -1.23457e-12\ncount = 3\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_rejects(capsys, value):
    with pytest.raises(spice.SimulationError):
        spice.figure("bad", value)
    assert capsys.readouterr().out == ""


def test_max_step_follows_ring_below_edge_limit():
    assert spice.max_step(4e9) == pytest.approx(5e-12)
    assert spice.max_step(3.1e9) == pytest.approx(6.4516e-12, rel=1e-3)


def test_max_step_held_at_edge_limit_for_slow_ring():
    assert spice.max_step(1.6e9) == pytest.approx(6.45e-12)
    assert spice.max_step(1e9) == spice.max_step(2e9)


@pytest.mark.parametrize("frequency", [0, -1e9, float("nan")])
def test_max_step_rejects_bad_frequency(frequency):
    with pytest.raises(spice.SimulationError):
        spice.max_step(frequency)
