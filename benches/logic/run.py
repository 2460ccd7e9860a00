import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import checks  # noqa: E402
from model import rtl  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scenarios", nargs="*", help="run only these cases")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    arguments = parser.parse_args()

    unknown = set(arguments.scenarios or []) - set(checks.EXPECTED)
    if unknown:
        raise checks.MeasureError(f"no such case: {', '.join(sorted(unknown))}")
    out = Path(arguments.out).resolve()
    build = rtl.build(out / "build")
    case = {"scenarios": arguments.scenarios} if arguments.scenarios else {}
    results = rtl.run(build, case, out / "run", test_module="benches.logic.scenarios",
                      testcase=None)
    (out / "results.json").write_text(json.dumps(results))

    outcome = checks.evaluate(results, complete=not arguments.scenarios)
    missing = set(arguments.scenarios or []) - set(results)
    if missing:
        raise checks.MeasureError(f"cases left no result: {', '.join(sorted(missing))}")
    for line in checks.report(outcome):
        print(line)
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rtl.SimulationError, checks.MeasureError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
