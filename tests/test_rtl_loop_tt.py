import pathlib
import random
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "rtl_loop_tt_tb.sv"
PROBE = ROOT / "tests" / "cases" / "rtl_prop_table_probe.sv"

# the RTL that the transistor loop bench was built from, before the band search, lock detector
# and monitor were added
REFERENCE = ROOT / "tests" / "cases" / "loop_tt_reference"
REFERENCE_SOURCES = ["loop_filter.sv", "pll_ctrl.sv", "pll_cosim.sv"]

# widths of the proportional segments in the output vector, then and now
REFERENCE_SEGMENT_BITS = 2
SEGMENT_BITS = 4
TOP_PARAMETERS = {"RESET_CTRL", "RESET_RATIO", "RESET_PRESET_BAND", "RESET_PRESET_FINE", "BIAS_WAIT",
                  "CODES_FROM_RESET"}

# the loop runs from the second cycle after reset release; its first 128 cycles are compared
COMPARED = 130


def build_parameters(config="loop_tt", text=None):
    """The -G parameters of one co-simulation build, read from rtl/cosim.mk."""
    if text is None:
        text = (ROOT / "rtl" / "cosim.mk").read_text()
    found = re.search(rf"^cosim_params_{config}\s*:=(.*)$", text, re.MULTILINE)
    if found is None:
        pytest.fail(f"rtl/cosim.mk has no parameters for {config}")
    parameters = dict(word.split("=", 1) for word in found.group(1).split())
    unknown = set(parameters) - TOP_PARAMETERS
    if unknown:
        pytest.fail(f"the testbench does not pass on {sorted(unknown)}")
    return parameters


def current_sources(probe=False):
    """The co-simulation build's sources, with the segment table replaced by the probe if asked."""
    text = (ROOT / "rtl" / "cosim.mk").read_text()
    found = re.search(r"^RTL_SOURCES\s*:=((?:.*\\\n)*.*)$", text, re.MULTILINE)
    if found is None:
        pytest.fail("rtl/cosim.mk has no RTL_SOURCES")
    sources = [ROOT / name for name in found.group(1).replace("\\\n", " ").split()]
    if probe:
        if not any(path.name == "prop_table.sv" for path in sources):
            pytest.fail("rtl/cosim.mk does not build rtl/prop_table.sv")
        sources = [PROBE if path.name == "prop_table.sv" else path for path in sources]
    return sources


def reference_sources(folder):
    paths = [REFERENCE / name for name in REFERENCE_SOURCES]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    return paths


def trace(folder, sources, parameters, decisions, div_ps, segment_bits=SEGMENT_BITS):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder.mkdir()
    stimulus = folder / "decisions.txt"
    stimulus.write_text("".join(f"{late}\n" for late in decisions))
    binary = folder / "loop_tt.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "rtl_loop_tt_tb"]
    command += [f"-Prtl_loop_tt_tb.{name}={value}" for name, value in parameters.items()]
    command.append(f"-Prtl_loop_tt_tb.OUT_BITS={30 + segment_bits}")
    command += [str(path) for path in sources] + [str(BENCH)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+div_ps={div_ps}"],
                         capture_output=True, text=True, timeout=300)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "done" not in lines:
        pytest.fail(f"simulation failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return [split(word, segment_bits) for word in parse_trace(lines, len(decisions))]


def split(word, segment_bits):
    """pll_cosim's output vector as its fields, flags to reg_rdata."""
    fields = {}
    for name, bits in (("reg_rdata", 8), ("fine", 8), ("band", 6), ("prop_seg", segment_bits), ("p", 4),
                       ("flags", 4)):
        fields[name] = word & (1 << bits) - 1
        word >>= bits
    return fields


def parse_trace(lines, expected):
    outputs = []
    for line in lines:
        words = line.split()
        if words and words[0] == "cycle":
            if len(words) != 4 or words[2] != "out" or "x" in words[3].lower() or "z" in words[3].lower():
                pytest.fail(f"unreadable or unknown output line: {line}")
            outputs.append(int(words[3], 16))
    if len(outputs) != expected:
        pytest.fail(f"{len(outputs)} output lines for {expected} decisions")
    return outputs


def sequences():
    generator = random.Random(7)
    balanced = [generator.randrange(2) for _ in range(400)]
    biased = [int(generator.random() < 0.7) for _ in range(400)]
    runs, late = [], 1
    while len(runs) < 400:
        runs += [late] * generator.randint(1, 40)
        late ^= 1
    return {"balanced": balanced, "biased": biased, "runs": runs[:400], "late": [1] * 400, "early": [0] * 400}


def without_segments(fields):
    return {name: value for name, value in fields.items() if name != "prop_seg"}


@pytest.fixture(scope="module")
def parameters():
    return build_parameters()


# a divided clock 300 ppm slow stays within a period over the compared cycles, as in the transistor
# loop; one that slips wakes the slip detector of acquisition, which the reference lacks
@pytest.mark.parametrize("div_ps", [10003, 0])
@pytest.mark.parametrize("name", sorted(sequences()))
def test_loop_tt_matches_reference(tmp_path, parameters, name, div_ps):
    decisions = sequences()[name]
    old = trace(tmp_path / "reference", reference_sources(tmp_path), parameters, decisions, div_ps,
                REFERENCE_SEGMENT_BITS)
    new = trace(tmp_path / "current", current_sources(probe=True), parameters, decisions, div_ps)
    assert [without_segments(fields) for fields in new[:COMPARED]] == [without_segments(fields) for fields in old[:COMPARED]]

    # the segments come from the probe table, ratio xor band[5:2]; the ratio and band leave the
    # build relative to their reset values
    ratio = int(parameters["RESET_RATIO"])
    preset = int(parameters["RESET_PRESET_BAND"])
    assert all(fields["prop_seg"] == ratio ^ (fields["band"] ^ preset) >> 2 for fields in new[:COMPARED])

    # the codes do move, so the comparison sees the loop at work
    assert len({(fields["band"], fields["fine"]) for fields in old[:COMPARED]}) >= 5


def test_loop_tt_parameters(parameters):
    # manual off, search off, start gear 3, codes sent from the presets
    control = int(parameters["RESET_CTRL"], 0)
    assert control & 0x89 == 0x01 and control >> 4 & 7 == 3
    assert parameters["CODES_FROM_RESET"] == "1" and parameters["BIAS_WAIT"] == "0"


def test_a_different_decision_changes_the_trace(tmp_path, parameters):
    # the comparison must see a single changed decision
    decisions = sequences()["balanced"]
    changed = list(decisions)
    changed[50] ^= 1
    first = trace(tmp_path / "first", current_sources(), parameters, decisions, 10300)
    second = trace(tmp_path / "second", current_sources(), parameters, changed, 10300)
    assert first[:51] == second[:51] and first[:COMPARED] != second[:COMPARED]


def test_missing_build_parameters_fail():
    with pytest.raises(pytest.fail.Exception):
        build_parameters(text="cosim_params_product :=\n")
    with pytest.raises(pytest.fail.Exception):
        build_parameters(text="cosim_params_loop_tt := RESET_CTRL=53 GEAR_CYCLES=64\n")


@pytest.mark.parametrize("lines", [
    ["cycle 0 out 0000000x", "done"],
    ["cycle 0 out", "done"],
    ["cycle 0 out 00000000", "cycle 1 out 00000000", "done"],
])
def test_garbled_trace_fails(lines):
    with pytest.raises(pytest.fail.Exception):
        parse_trace(lines, 1)
