import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sentry.spice import cpu_minutes  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"


class FlowError(Exception):
    pass


REPORT = {
    "setup_slack_slow_ns": r"^setup slack slow: (\S+)$",
    "hold_slack_slow_ns": r"^hold slack slow: (\S+)$",
    "setup_slack_fast_ns": r"^setup slack fast: (\S+)$",
    "hold_slack_fast_ns": r"^hold slack fast: (\S+)$",
    "late_derate": r"^late derate: (\S+)$",
    "early_derate": r"^early derate: (\S+)$",
    "power_w": r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$",
    "logic_area_um2": r"^Design area (\S+) um\^2 ",
    "die_width_um": r"^die: (\S+) x \S+$",
    "die_height_um": r"^die: \S+ x (\S+)$",
}


def parse_report(text):
    """Figures of flow/report.tcl's output; every one must be there exactly once."""
    found = {}
    for name, pattern in REPORT.items():
        matches = re.findall(pattern, text, re.M)
        if len(matches) != 1:
            raise FlowError(f"report has {len(matches)} lines for {name}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise FlowError(f"report's {name} reads {matches[0]!r}")
    return found


def route_violations(metrics):
    """Violations left by detailed routing, from the flow's metrics of that step."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    return int(metrics[key])


def figures(report, metrics):
    late = report["late_derate"]
    early = report["early_derate"]
    if not (late > 1 and early < 1):
        raise FlowError(f"derate reads late {late}, early {early}")
    return {
        "route_violations": route_violations(metrics),
        "derate_pct": 100 * min(late - 1, 1 - early),
        "setup_slack_slow_ns": report["setup_slack_slow_ns"],
        "hold_slack_slow_ns": report["hold_slack_slow_ns"],
        "setup_slack_fast_ns": report["setup_slack_fast_ns"],
        "hold_slack_fast_ns": report["hold_slack_fast_ns"],
        "logic_power_mw": 1e3 * report["power_w"],
        "logic_area_um2": report["logic_area_um2"],
        "die_width_um": report["die_width_um"],
        "die_height_um": report["die_height_um"],
    }


def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                               f"WORK_HOME={work}", "NUM_CORES=1"], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))

    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ, FLOW_RESULTS=str(results),
                       PLATFORM_DIR=str(Path(flow_home) / "platforms" / PLATFORM))
    report = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                            env=environment, capture_output=True, text=True)
    (work / "report.txt").write_text(report.stdout + report.stderr)
    if report.returncode:
        raise FlowError(f"report.tcl exited {report.returncode}")
    metrics = json.loads((work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json").read_text())
    return figures(parse_report(report.stdout), metrics)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    for name, value in run(work).items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
