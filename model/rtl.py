import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in (
    "edge_counter.sv", "band_search.sv", "lock_detect.sv", "freq_monitor.sv",
    "loop_filter.sv", "prop_table.sv", "pll_ctrl.sv")]


class SimulationError(RuntimeError):
    pass


def build(build_dir, parameters=None):
    """Builds pll_ctrl for cocotb on Verilator; the build is reused while its inputs are unchanged."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("verilator")
    # internal signals (gear, search state) are read by the benches, hence the public flag
    runner.build(
        sources=[str(path) for path in SOURCES],
        hdl_toplevel="pll_ctrl",
        parameters=dict(parameters or {}),
        build_args=["--public-flat-rw", "--x-initial-edge", "-Wno-fatal", "-O2"],
        build_dir=str(build_dir),
        timescale=("1ps", "1fs"),
        log_file=str(Path(build_dir) / "build.log"),
    )
    return Path(build_dir)


def run(build_dir, case, work_dir, test_module="model.closed_loop", testcase="closed_loop", seed=1):
    """Runs one cocotb test on a build with the case as JSON, and returns the JSON it writes."""
    from cocotb_tools.runner import get_runner

    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    case_path = work_dir / "case.json"
    result_path = work_dir / "result.json"
    case_path.write_text(json.dumps(case))
    if result_path.exists():
        result_path.unlink()

    # the runner hands its own sys.path to the simulator as PYTHONPATH, so the root must be on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("verilator")
    environment = {
        "MODEL_CASE": str(case_path),
        "MODEL_RESULT": str(result_path),
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path),
        "COCOTB_LOG_LEVEL": "WARNING",
    }
    try:
        results = runner.test(
            test_module=test_module,
            testcase=testcase,
            hdl_toplevel="pll_ctrl",
            hdl_toplevel_lang="verilog",
            build_dir=str(build_dir),
            test_dir=str(work_dir),
            extra_env=environment,
            seed=seed,
            log_file=str(work_dir / "sim.log"),
        )
    except SystemExit as stop:
        raise SimulationError(f"cocotb run in {work_dir} failed; see sim.log") from stop
    failures = [case for case in ElementTree.parse(results).iter("testcase")
                if case.find("failure") is not None or case.find("error") is not None]
    if failures or not result_path.exists():
        raise SimulationError(f"cocotb run in {work_dir} failed; see sim.log")
    return json.loads(result_path.read_text())
