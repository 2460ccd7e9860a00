import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "filter_equiv.ys"
SOURCES = ["edge_counter", "band_search", "lock_detect", "freq_monitor", "loop_filter", "prop_table",
           "pll_ctrl"]

# the last revision before the filter's next state was split on the decision; a deliberate
# change of behaviour in either block moves it on
REFERENCE = "0951957"
REFERENCE_SOURCES = ["loop_filter", "lock_detect"]


def test_filter_and_detector_match_reference(tmp_path):
    """pll_ctrl with the reference filter and detector against the working tree, proven in yosys."""
    for tool in ("git", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for side in ("gold", "gate"):
        (tmp_path / side).mkdir()
        for name in SOURCES:
            shutil.copy(ROOT / "rtl" / f"{name}.sv", tmp_path / side)
    for name in REFERENCE_SOURCES:
        shown = subprocess.run(["git", "-C", str(ROOT), "show", f"{REFERENCE}:rtl/{name}.sv"],
                               capture_output=True, text=True)
        if shown.returncode != 0:
            pytest.fail(f"no rtl/{name}.sv at {REFERENCE}:\n{shown.stderr}")
        (tmp_path / "gold" / f"{name}.sv").write_text(shown.stdout)

    run = subprocess.run(["yosys", "-q", "-l", "equiv.log", "-s", str(SCRIPT)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    log_path = tmp_path / "equiv.log"
    log = log_path.read_text() if log_path.is_file() else ""
    found = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", log)
    if run.returncode != 0 or found is None or "Equivalence successfully proven!" not in log:
        pytest.fail(f"no proof ({run.returncode}):\n{log[-3000:]}\n{run.stderr[-2000:]}")
    proven, unproven = (int(value) for value in found.groups())
    assert unproven == 0
    assert proven > 0
