import importlib.util
import math
import re
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
SPEC = importlib.util.spec_from_file_location("area_estimate", ROOT / "layout" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area_estimate)
AreaError = area_estimate.AreaError

NPN = (6.70, 7.11)

# tiny.sp by hand, um
LEAF_2 = (2 * (1 + 0.38) + 0.30 + 2 * 0.27) * (5 + 2 * 0.52) + NPN[0] * NPN[1]
LEAF_3 = (3 * (1 + 0.38) + 0.30 + 2 * 0.27) * (5 + 2 * 0.52) + (NPN[0] + 1.85) * NPN[1]
RESISTOR = (1 + 2 * 0.20) * (10 + 2 * 0.61)
CAPACITOR = (10 + 2 * 0.60) ** 2
TINY = LEAF_2 + LEAF_3 + RESISTOR + CAPACITOR


# gds writing

def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = math.floor(math.log(abs(value), 16)) + 1
    mantissa = round(abs(value) / 16.0 ** exponent * 2 ** 56)
    if mantissa >= 2 ** 56:
        mantissa //= 16
        exponent += 1
    return bytes([(0x80 if value < 0 else 0) | (exponent + 64)]) + mantissa.to_bytes(7, "big")


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def box(x1, y1, x2, y2):
    points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
    return (record(0x08, 0) + record(0x0D, 2, struct.pack(">h", 1)) + record(0x0E, 2, struct.pack(">h", 0))
            + record(0x10, 3, struct.pack(">10i", *[round(p * 1000) for p in points])) + record(0x11, 0))


def reference(child, x, y, angle=0.0, mirror=False):
    return (record(0x0A, 0) + record(0x12, 6, text(child))
            + record(0x1A, 1, struct.pack(">H", 0x8000 if mirror else 0)) + record(0x1C, 5, real8(angle))
            + record(0x10, 3, struct.pack(">2i", round(x * 1000), round(y * 1000))) + record(0x11, 0))


def write_gds(path, cells):
    data = record(0x00, 2, struct.pack(">h", 600)) + record(0x01, 2, bytes(24))
    data += record(0x02, 6, text("test")) + record(0x03, 5, real8(1e-3) + real8(1e-9))
    for name, elements in cells.items():
        data += record(0x05, 2, bytes(24)) + record(0x06, 6, text(name)) + b"".join(elements) + record(0x07, 0)
    path.write_bytes(data + record(0x04, 0))
    return path


@pytest.fixture
def kit(tmp_path):
    return write_gds(tmp_path / "kit.gds", {"npn13G2": [box(-3.35, -3.33, 3.35, 3.78)]})


def run(capsys, folder, *options):
    area_estimate.main(["--analog", str(folder), *options])
    output = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    return output, {name: float(value) for name, value in figures.items()}


# known answers

def test_tiny_block_by_hand(capsys, kit):
    output, figures = run(capsys, CASES / "tiny", "--cell", "tiny", "--drawn-um2", "602.8",
                          "--kit-gds", str(kit))
    assert figures["footprint_tiny_um2"] == pytest.approx(TINY, rel=0.01)
    assert figures["layout_factor"] == pytest.approx(602.8 / TINY, rel=0.01)
    assert figures["area_tiny_um2"] == pytest.approx(602.8, rel=0.01)
    assert "estimate" in output


# bounding boxes of the kit's SG13_dev pcells at these sizes
@pytest.mark.parametrize("model,values,width,height", [
    ("sg13_lv_nmos", {"w": 1e-6, "l": 0.13e-6, "ng": 1}, 0.81, 1.36),
    ("sg13_lv_nmos", {"w": 19.2e-6, "l": 0.13e-6, "ng": 128}, 73.26, 0.51),
    ("sg13_lv_nmos", {"w": 0.3e-6, "l": 0.13e-6, "ng": 1}, 0.81, 0.66),
    ("sg13_lv_pmos", {"w": 12e-6, "l": 0.13e-6, "ng": 4}, 2.96, 3.62),
    ("sg13_hv_nmos", {"w": 50e-6, "l": 1e-6, "ng": 5}, 7.74, 11.04),
    ("sg13_hv_nmos", {"w": 0.5e-6, "l": 20e-6, "ng": 1}, 21.22, 1.54),
    ("sg13_hv_pmos", {"w": 4e-6, "l": 2e-6, "ng": 1}, 3.92, 5.24),
    ("rppd", {"w": 2e-6, "l": 3.7e-6, "b": 0}, 2.40, 4.92),
    ("rhigh", {"w": 0.5e-6, "l": 28e-6, "b": 0}, 0.90, 29.22),
    ("rsil", {"w": 1e-6, "l": 5e-6, "b": 0}, 1.36, 6.06),
    ("cap_cmim", {"w": 15e-6, "l": 15e-6}, 16.20, 16.20),
    ("npn13g2", {"nx": 8}, 19.65, 7.11),
])
def test_device_matches_kit_cell(model, values, width, height):
    instance = area_estimate.Instance("x1", [], model, {}, "test")
    assert area_estimate.device_footprint(instance, values, NPN) == pytest.approx(width * height, rel=1e-3)


def test_multiplier_counts_copies():
    instance = area_estimate.Instance("x1", [], "cap_cmim", {}, "test")
    one = area_estimate.device_footprint(instance, {"w": 5e-6, "l": 5e-6}, NPN)
    assert area_estimate.device_footprint(instance, {"w": 5e-6, "l": 5e-6, "m": 3}, NPN) == pytest.approx(3 * one)


def test_multiplier_on_a_subcircuit(capsys, kit, tmp_path):
    source = (CASES / "tiny" / "tiny.sp").read_text()
    (tmp_path / "tiny.sp").write_text(source.replace("leaf size=2", "leaf size=2 m=2"))
    _, figures = run(capsys, tmp_path, "--cell", "tiny", "--drawn-um2", "600", "--kit-gds", str(kit))
    assert figures["footprint_tiny_um2"] == pytest.approx(TINY + LEAF_2, rel=0.01)


def test_factor_from_gds(capsys, kit, tmp_path):
    # a 20 x 10 cell turned a quarter and a 30 x 1 rail span 35 x 20
    layout = write_gds(tmp_path / "tiny.gds", {
        "unit": [box(0, 0, 20, 10)],
        "tiny": [reference("unit", 5, 0, angle=90.0), box(0, 0, 30, 1)],
    })
    _, figures = run(capsys, CASES / "tiny", "--cell", "tiny", "--gds", str(layout), "--kit-gds", str(kit))
    assert figures["drawn_tiny_um2"] == pytest.approx(700.0)
    assert figures["layout_factor"] == pytest.approx(700.0 / TINY, rel=0.01)


def test_gds_of_another_cell_fails(kit, tmp_path):
    layout = write_gds(tmp_path / "other.gds", {"other": [box(0, 0, 10, 10)]})
    with pytest.raises(AreaError, match="top cell"):
        area_estimate.main(["--analog", str(CASES / "tiny"), "--cell", "tiny", "--gds", str(layout),
                            "--kit-gds", str(kit)])


def test_drawn_area_is_required(kit):
    with pytest.raises(AreaError, match="--gds or --drawn-um2"):
        area_estimate.main(["--analog", str(CASES / "tiny"), "--cell", "tiny", "--kit-gds", str(kit)])


# what is not understood

@pytest.mark.parametrize("case,message", [
    ("unknown_model", "unknown model 'sg13_hv_nfet'"),
    ("garbled", "cannot read '10uu'"),
    ("no_ends", "leaf has no .ends"),
])
def test_case_fails(kit, case, message):
    with pytest.raises(AreaError, match=re.escape(message)):
        area_estimate.main(["--analog", str(CASES / case), "--cell", "tiny", "--drawn-um2", "600",
                            "--kit-gds", str(kit)])


@pytest.mark.parametrize("old,new,message", [
    ("ng={size}", "ng={size/4}", "not a whole number"),
    ("w={size*5u}", "w={size*5u", "unbalanced braces"),
    ("w={size*5u}", "w={(size*5u}", "unbalanced parentheses"),
    ("w={size*5u}", "w={width*5u}", "'width' in 'width*5u' is not a parameter"),
    ("l=10u b=0", "l=10u b=1", "only b=0"),
    ("l=10u b=0", "l=10u z=0", "unknown parameter z"),
    ("leaf size=3", "leaf size=3 speed=2", "leaf has no parameter speed"),
    ("xc a vss cap_cmim", "xc a vss vdd cap_cmim", "has 3 nodes, cap_cmim has 2"),
    ("xw a vss cparasitic c=5f", "r1 a vss 1k", "r1 is not understood"),
    ("xw a vss cparasitic c=5f", ".param speed=2", ".param is not understood"),
    ("xr a b vss rppd", "xr a b vss leaf", "has 3 nodes, leaf has 4 ports"),
    ("xc a vss cap_cmim", "xr a vss cap_cmim", "xr appears twice in tiny"),
    ("xm out nb e vss sg13_hv_nmos w={size*5u} l=1u\n+ ng={size}", "xm out nb e vss vdd tiny",
     "tiny instances itself"),
])
def test_mutation_fails(kit, tmp_path, old, new, message):
    source = (CASES / "tiny" / "tiny.sp").read_text()
    assert old in source
    (tmp_path / "tiny.sp").write_text(source.replace(old, new, 1))
    with pytest.raises(AreaError, match=re.escape(message)):
        area_estimate.main(["--analog", str(tmp_path), "--cell", "tiny", "--drawn-um2", "600",
                            "--kit-gds", str(kit)])


def test_command_reports_the_failure(kit):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "area_estimate.py"), "--analog", str(CASES / "garbled"),
         "--cell", "tiny", "--drawn-um2", "600", "--kit-gds", str(kit)],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert "10uu" in result.stderr and not result.stdout


# the real design

def test_real_blocks_add_up(capsys, kit):
    folder = ROOT / "analog"
    subckts, blocks = area_estimate.read_library(folder)
    estimator = area_estimate.Estimator(subckts, NPN)
    figures = {}
    for name, scope in estimator.rows(blocks):
        figures[area_estimate.row_key(name, scope)] = estimator.footprint(name, scope)

    # dco: three cells, six banks, one driver set and 21 devices of its own
    assert figures["dco"][1] == 3 * figures["dco_cell"][1] + 6 * figures["dco_bank"][1] \
        + figures["dco_drivers"][1] + 21
    cells = ["div23_first", "div23_toggle3_swallow2_follow1", "div23_toggle2_swallow1_follow1",
             "div23_toggle1_swallow1_follow1"]
    assert figures["divider"][1] == sum(figures[name][1] for name in cells) + 34
    assert figures["divider"][0] > sum(figures[name][0] for name in cells)
    # pll holds only blocks and wire loads
    parts = ["bias", "ref_buf", "bbpd", "dco", "divider", "cml2cmos", "outbuf"]
    assert figures["pll"][0] == pytest.approx(sum(figures[name][0] for name in parts), rel=1e-9)
    assert figures["pll"][1] == sum(figures[name][1] for name in parts)

    _, printed = run(capsys, folder, "--drawn-um2", "5139.6", "--kit-gds", str(kit))
    assert printed["drawn_div23_first_um2"] == pytest.approx(5139.6)
    assert printed["area_div23_first_um2"] == pytest.approx(5139.6)
