import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extracted)

SCHEMATIC = """.subckt cell vdd vss a b e1 e2 nb
xq1 a b e1 vss npn13G2 Nx=1 selft=0 dtemp=2.5 $ follower
xq2 b a e2 vss npn13G2 Nx=1
+ selft=0 dtemp=0.5
xmt e1 nb vss vss sg13_hv_nmos w=30u l=1u ng=3 $ tail
xmf e2 nb vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends cell
"""

# three fingers of xmt drawn alternately, one of xmf
EXTRACTED = """* cell, extracted
.subckt cell vdd vss a b e1 e2 nb
X0 e1 nb vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=10u l=1u pre_layout=0
X1 vss nb e1 vss sg13_hv_nmos ad=4p pd=8u as=5p ps=10u w=10u l=1u pre_layout=0
Xq2 b a e2 vss npn13g2 nx=1
X2 e1 nb vss vss sg13_hv_nmos ad=7p pd=14u as=9p ps=18u w=10u l=1u pre_layout=0
X3 vss nb e2 vss sg13_hv_nmos ad=2p pd=4u as=1p ps=2u w=10u l=1u pre_layout=0
Xq1 a b e1 vss npn13g2 nx=1
C0 a b 1.2e-15
Rfloat0 n1 0 1e15
.ends
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "xX"}


def test_each_npn_takes_its_own_settings():
    lines = lines_of(extracted.rewrite(EXTRACTED, SCHEMATIC))
    assert lines["Xq1"] == "Xq1 a b e1 vss npn13g2 nx=1 selft=0 dtemp=2.5"
    assert lines["Xq2"] == "Xq2 b a e2 vss npn13g2 nx=1 selft=0 dtemp=0.5"


def test_fingers_become_the_schematic_device_with_summed_junctions():
    lines = lines_of(extracted.rewrite(EXTRACTED, SCHEMATIC))
    # X1 is turned: its drain sits on vss, the schematic's source
    assert lines["xmt"] == ("xmt e1 nb vss vss sg13_hv_nmos w=30u l=1u ng=3 "
                            "as=16p ad=13p ps=32u pd=26u pre_layout=0")
    assert lines["xmf"] == ("xmf e2 nb vss vss sg13_hv_nmos w=10u l=1u ng=1 "
                            "as=2p ad=1p ps=4u pd=2u pre_layout=0")
    assert not any(name.startswith("X") and name[1:].isdigit() for name in lines)


def test_everything_else_is_kept_inside_the_subcircuit():
    text = extracted.rewrite(EXTRACTED, SCHEMATIC).splitlines()
    assert text[:2] == EXTRACTED.splitlines()[:2]
    assert "C0 a b 1.2e-15" in text and "Rfloat0 n1 0 1e15" in text
    assert text[-1] == ".ends"
    assert text.index("Rfloat0 n1 0 1e15") < text.index(lines_of("\n".join(text))["xmt"])


@pytest.mark.parametrize("netlist, says", [
    (EXTRACTED.replace("Xq2 b a e2 vss npn13g2 nx=1\n", ""), "not in the extraction: xq2"),
    (EXTRACTED.replace("Xq2 ", "Xq9 "), "Xq9 of the extraction is not in the schematic"),
    (EXTRACTED.replace("Xq2 ", "Xq1 "), "twice in the extraction"),
    (EXTRACTED.replace("nx=1\nX2", "nx=1 selft=1\nX2"), "already sets"),
    # a finger lost: two of three
    (EXTRACTED.replace("X2 e1 nb vss vss sg13_hv_nmos ad=7p pd=14u as=9p ps=18u w=10u l=1u pre_layout=0\n", ""),
     "2 fingers against xmt's ng=3"),
    # a finger twice as wide
    (EXTRACTED.replace("ps=18u w=10u", "ps=18u w=20u"), "w 40u against xmt's 30u"),
    # a finger on the wrong gate
    (EXTRACTED.replace("X3 vss nb e2", "X3 vss b e2"), "match 0 devices"),
    # no fingers of xmf
    (EXTRACTED.replace("X3 vss nb e2 vss sg13_hv_nmos ad=2p pd=4u as=1p ps=2u w=10u l=1u pre_layout=0\n", ""),
     "no fingers in the extraction for xmf"),
    (EXTRACTED.replace("ad=1p pd=2u ", ""), "a finger has no ad, pd"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
])
def test_a_netlist_that_does_not_match_fails(netlist, says):
    with pytest.raises(extracted.NetlistError, match=says):
        extracted.rewrite(netlist, SCHEMATIC)


def test_a_schematic_without_settings_fails():
    with pytest.raises(extracted.NetlistError, match="no selft"):
        extracted.rewrite(EXTRACTED, SCHEMATIC.replace("selft=0 dtemp=2.5", ""))
    with pytest.raises(extracted.NetlistError, match="holds no"):
        extracted.rewrite(EXTRACTED, "* empty\n")


@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("3.4p", 3.4e-12), ("2meg", 2e6), ("1e-15", 1e-15)])
def test_numbers(text, value):
    assert extracted.number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.number("10x")


def test_the_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.main(["extracted.py", str(tmp_path / "none.spice"), str(tmp_path / "none.sp")])
