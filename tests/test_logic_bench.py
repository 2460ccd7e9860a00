import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "run.py"


def run(tmp_path, *scenarios):
    return subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path), "--scenarios", *scenarios],
                          capture_output=True, text=True, timeout=600, cwd=ROOT)


def test_band_edge_case_locks_and_prints_its_figures(tmp_path):
    done = run(tmp_path, "band_edge_slow")
    assert done.returncode == 0, done.stderr[-2000:]
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures["failures"] == "0" and figures["false_alarms"] == "0"
    assert float(figures["cpu_minutes"]) > 0


def test_unknown_case_fails(tmp_path):
    done = run(tmp_path, "nonesuch")
    assert done.returncode != 0 and "no such case" in done.stderr
