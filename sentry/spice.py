import math
import os
import re
import resource
import subprocess


class SimulationError(Exception):
    pass


# The divider's and detector's cml edges take 23 to 26 ps whatever the ring's frequency, so
# no transient step may exceed a quarter of one. chgtol=1e-17 (sentry.toml) lets truncation
# control bind on their femtofarad nodes below that.
EDGE_STEP = 6.45e-12
STEPS_A_CYCLE = 50


def max_step(frequency):
    """Largest transient step for a run whose ring runs at frequency (Hz)."""
    if not frequency > 0:
        raise SimulationError(f"ring frequency {frequency!r} is not positive")
    return min(1 / (STEPS_A_CYCLE * frequency), EDGE_STEP)


INCLUDES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# ngspice exits 0 after most of these, so the log decides
FAILURES = [
    re.compile(pattern)
    for pattern in (
        r"\bError\b",
        r"\bERROR\b",
        r"\berror:",
        r"Timestep too small",
        r"simulation\(s\) aborted",
        r"no such vector",
        r"Undefined parameter",
        r"Unable to open",
        r"^\s*\.?meas\b.*\bfailed",
    )
]

CORNER = {
    "name": "SIGNOFF_CORNER",
    "process": "SIGNOFF_PROCESS",
    "vdd": "SIGNOFF_VDD",
    "vddl": "SIGNOFF_VDDL",
    "temp": "SIGNOFF_TEMP",
}


def _include(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set")
    path = os.path.abspath(value)
    if not os.path.isfile(path):
        raise SimulationError(f"{variable} names {path}, which does not exist")
    return path


def deck(name, body):
    lines = [f"* {name}"]
    lines += [f'.include "{_include(variable)}"' for variable in INCLUDES]

    # set num_threads in a control block of its own so that a body without one also runs
    # on one thread. Analyses and control blocks of the body still run after it.
    lines += [".control", "set num_threads=1", ".endc"]

    lines.append(body.rstrip("\n"))
    statements = [line.strip().lower() for line in body.splitlines() if line.strip()]
    if not statements or statements[-1] != ".end":
        lines.append(".end")
    return "\n".join(lines) + "\n"


def failures(log):
    return [line for line in log.splitlines() if any(p.search(line) for p in FAILURES)]


def run(name, body, folder=None):
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise SimulationError(f"deck name {name!r} is not a plain file stem")
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise SimulationError(f"folder {folder} does not exist")

    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as stream:
        stream.write(deck(name, body))

    with open(log_path, "w") as stream:
        try:
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
            )
        except OSError as error:
            raise SimulationError(f"cannot start ngspice: {error}") from None
    with open(log_path, errors="replace") as stream:
        log = stream.read()

    found = failures(log)
    shown = "".join(f"\n{line}" for line in found[:5])
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}{shown}")
    if found:
        raise SimulationError(f"ngspice reported errors, see {log_path}{shown}")
    return log


def corner():
    values = {}
    for key, variable in CORNER.items():
        value = os.environ.get(variable)
        if value is None or value == "":
            raise SimulationError(f"{variable} is not set")
        values[key] = value
    for key in ("vdd", "vddl", "temp"):
        try:
            values[key] = float(values[key])
        except ValueError:
            raise SimulationError(f"{CORNER[key]} is {values[key]!r}, not a number") from None
    return values


def figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    """CPU minutes of the finished child processes (the ngspice runs) of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
