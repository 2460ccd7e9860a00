import re
from pathlib import Path

import pytest

from benches.heating import run as heating

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIPHERY = ROOT / "benches" / "periphery"
MODELS = "/kit/models"


def test_self_heating_on_frees_every_thermal_node():
    text = ("xq1 outn inp tail vss npn13G2 Nx=1 selft=0 dtemp=6 $ one emitter\n"
            "xqa1 a outp ear vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}\n")
    on = heating.self_heating(text, "on")
    assert on == ("xq1 outn inp tail vss npn13G2 Nx=1 selft=1 dtemp=0 $ one emitter\n"
                  "xqa1 a outp ear vss npn13G2 Nx=1 selft=1 dtemp=0\n")
    assert heating.self_heating(text, "off") == text


def test_self_heating_mode_must_be_known():
    with pytest.raises(heating.HeatingError):
        heating.self_heating("x", "half")


@pytest.mark.parametrize("name", ["bias", "dco_cell", "dco", "outbuf", "bbpd", "cml2cmos", "div23"])
def test_no_hbt_of_the_blocks_keeps_its_fixed_rise(name):
    text = (ROOT / "analog" / f"{name}.sp").read_text()
    on = heating.self_heating(text, "on")
    assert "selft=0" not in on
    assert on.count("selft=1 dtemp=0") == text.count("selft=0")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_header_gives_the_corner(corner):
    lines = heating.header(corner, MODELS)
    values = heating.CORNERS[corner]
    assert lines[:6] == [f".lib {MODELS}/{library} {section}"
                         for library, section in zip(heating.LIBRARIES, values["sections"])]
    assert lines[6] == f".temp {values['temp']}"
    assert lines[7] == f".param vdd={values['vdd']} vddl={values['vddl']}"


def test_corners_match_the_specification_table():
    limits = (ROOT / "signoff" / "sentry.limits.toml").read_text()
    for corner, values in heating.CORNERS.items():
        block = re.search(rf'name = "{corner}"\n(.*?)\n\n', limits, re.DOTALL).group(1)
        assert f"vdd = {values['vdd']}" in block
        assert f"temp = {values['temp']}" in block
        assert f"vddl = {values['vddl']}" in block
        assert f'process = "{values["sections"][0][4:]}"' in block


def test_header_refuses_an_unknown_corner():
    with pytest.raises(heating.HeatingError):
        heating.header("sf", MODELS)


@pytest.mark.parametrize("deck", ["bias", "bbpd", "cml2cmos", "outbuf", "ref_buf"])
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_periphery_decks_move_to_the_corner(deck, corner):
    text = (PERIPHERY / f"{deck}.sp").read_text()
    moved = heating.periphery_deck(text, corner, "on", MODELS)
    lines = moved.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:9] == heating.header(corner, MODELS)
    assert not any(re.match(r"\.lib \S+\.lib \S+_tt", line) for line in lines)
    assert not any(line.startswith(".param vdd=2.5") for line in lines)
    includes = [line for line in lines if line.startswith(".include")]
    assert includes and all(line.startswith(".include analog/") for line in includes)
    assert "selft=0" not in moved


def test_periphery_deck_must_have_its_libraries():
    text = "title\n.lib cornerMOSlv.lib mos_tt\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(heating.HeatingError, match=".lib lines"):
        heating.periphery_deck(text, "tt", "off", MODELS)


def test_periphery_deck_must_have_a_control_block():
    libraries = "".join(f".lib {name} x\n" for name in heating.LIBRARIES[:-1])
    with pytest.raises(heating.HeatingError, match="control"):
        heating.periphery_deck("title\n" + libraries + ".end\n", "tt", "off", MODELS)


def test_operating_point_goes_ahead_of_the_first_tran():
    text = ".control\nset num_threads=1\ntran 1p 6n\nmeas tran a avg v(x)\ntran 1p 2n\n.endc\n"
    lines = heating.operating_point_first(text).splitlines()
    assert lines[2:5] == ["op", "print all", "tran 1p 6n"]
    assert lines.count("op") == 1
    with pytest.raises(heating.HeatingError):
        heating.operating_point_first(".control\nop\n.endc\n")


def test_printed_names_skip_print_all():
    deck = "op\nprint all\ntran 1p 1n\nprint duty_pct swing_p_mv\nprint current_ma\n"
    assert heating.printed_names(deck) == ["duty_pct", "swing_p_mv", "current_ma"]


def test_figures_of_a_log():
    log = (CASES / "outbuf_heating.log").read_text()
    found, rises = heating.figures(log, ["duty_pct", "swing_p_mv", "current_ma"])
    assert found == {"duty_pct": pytest.approx(49.9988), "swing_p_mv": pytest.approx(412.574),
                     "current_ma": pytest.approx(2.53381)}
    assert rises == {"xdut.xq1.t": pytest.approx(15.0), "xdut.xq2.t": pytest.approx(3.2e-4)}


def test_figures_keep_the_last_value_printed():
    found, _ = heating.figures("a = 1\nb = 2\na = 3\n", ["a", "b"])
    assert found == {"a": 3.0, "b": 2.0}


def test_a_missing_figure_fails():
    log = (CASES / "outbuf_heating.log").read_text()
    with pytest.raises(heating.HeatingError, match="tap_duty_pct"):
        heating.figures(log, ["duty_pct", "tap_duty_pct"])


def test_a_garbled_figure_fails():
    with pytest.raises(heating.HeatingError, match="not a number"):
        heating.figures("duty_pct = nan%\n", ["duty_pct"])
    with pytest.raises(heating.HeatingError, match="not finite"):
        heating.figures("duty_pct = nan\n", ["duty_pct"])


def test_ring_files_set_the_corner_codes():
    files = heating.ring_files("ss", "on", MODELS)
    assert set(files) == {"ring.sp", "fixture.sp", "codes.sp"}
    assert files["ring.sp"].splitlines()[1:9] == heating.header("ss", MODELS)
    high = sorted(line.split()[1] for line in files["codes.sp"].splitlines() if "{vddl}" in line)
    assert high == ["fine0", "fine2", "fine4", "fine5", "fine7"]
    assert ".include analog/dco.sp" not in files["fixture.sp"]
    assert "selft=0" not in files["fixture.sp"]
    assert "selft=1 dtemp=0" in files["fixture.sp"]


def test_divider_files_take_the_testbench_with_its_followers_heating():
    files = heating.divider_files("ff", "on", MODELS)
    assert set(files) == {"divider.sp", "divider_tb.sp"}
    assert files["divider.sp"].splitlines()[1:9] == heating.header("ff", MODELS)
    assert ".include divider_tb.sp" in files["divider.sp"]
    assert ".include analog/divider.sp" in files["divider_tb.sp"]
    assert "selft=0" not in files["divider_tb.sp"]
    assert "selft=1" not in files["divider_tb.sp"]
    assert ".include analog/bbpd.sp" in files["divider.sp"]


def test_divider_files_fail_when_the_testbench_moves(monkeypatch, tmp_path):
    moved = tmp_path / "divider_tb.sp"
    moved.write_text("* divider\n.include divider.sp\n")
    monkeypatch.setattr(heating, "DIVIDER_TESTBENCH", str(moved))
    with pytest.raises(heating.HeatingError, match="no longer includes"):
        heating.divider_files("tt", "off", MODELS)
