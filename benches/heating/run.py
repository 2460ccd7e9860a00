import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from benches import outbuf  # noqa: E402
from sentry import spice  # noqa: E402

OUT = os.path.join(ROOT, "build", "heating")
ANALOG = os.path.join(ROOT, "analog")
PERIPHERY = os.path.join(ROOT, "benches", "periphery")
HEATING = os.path.join(ROOT, "benches", "heating")
SPICEINIT = ".spiceinit"

CORNERS = {
    "tt": {"sections": ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
           "vdd": 2.5, "vddl": 1.2, "temp": 27},
    "ss": {"sections": ("mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
           "vdd": 2.375, "vddl": 1.14, "temp": 125},
    "ff": {"sections": ("mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"),
           "vdd": 2.625, "vddl": 1.26, "temp": -40},
}
LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
             "cornerHBT.lib", "cornerDIO.lib")
MODES = ("off", "on")
DECKS = ("ring", "divider", "outbuf", "ref_buf", "bbpd", "cml2cmos", "bias")
DIVIDER_TESTBENCH = os.path.join(ROOT, "benches", "divider", "divider_tb.sp")

HBT = re.compile(r"\bselft=0(\s+)dtemp=(\{[^}]*\}|\S+)", re.IGNORECASE)
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+\S+\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+vdd=\S+\s+vddl=\S+\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(?:\.\./\.\./)?analog/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z_][a-z0-9_.]*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class HeatingError(Exception):
    pass


def self_heating(text, mode):
    """Netlist text with every HBT's thermal network on (mode on) or as written (mode off)."""
    if mode not in MODES:
        raise HeatingError(f"mode must be one of {MODES}, not {mode!r}")
    if mode == "off":
        return text
    return HBT.sub(r"selft=1\1dtemp=0", text)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HeatingError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def header(corner, models):
    if corner not in CORNERS:
        raise HeatingError(f"no corner {corner!r}")
    values = CORNERS[corner]
    lines = [f".lib {os.path.join(models, library)} {section}"
             for library, section in zip(LIBRARIES, values["sections"])]
    lines.append(f".temp {values['temp']}")
    lines.append(f".param vdd={values['vdd']} vddl={values['vddl']}")
    return lines


def periphery_deck(text, corner, mode, models):
    """A periphery deck moved to the corner: its .lib and supply lines give way to the
    corner's, and its analog includes point at the run folder's copies."""
    lines = text.splitlines()
    if not lines:
        raise HeatingError("empty deck")
    out = [lines[0]]
    placed = False
    libraries = 0
    for line in lines[1:]:
        if LIB_LINE.match(line):
            libraries += 1
            if not placed:
                out += header(corner, models)
                placed = True
            continue
        if PARAM_LINE.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            out.append(f".include analog/{include.group(1)}")
            continue
        out.append(line)
    if libraries != len(LIBRARIES) - 1:
        raise HeatingError(f"deck has {libraries} .lib lines, expected {len(LIBRARIES) - 1}")
    if not any(line.strip().lower() == ".control" for line in out):
        raise HeatingError("deck has no .control block")
    return self_heating("\n".join(out) + "\n", mode)


def operating_point_first(text):
    """Insert op and print all ahead of the first tran of the control block."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower().startswith("tran "):
            return "\n".join(lines[:number] + ["op", "print all"] + lines[number:]) + "\n"
    raise HeatingError("deck has no tran")


def ring_files(corner, mode, models):
    band, fine, _ = outbuf.PRESET[corner]
    with open(os.path.join(HEATING, "ring.sp")) as stream:
        lines = stream.read().splitlines()
    deck = [lines[0], *header(corner, models), *lines[1:]]
    with open(os.path.join(ROOT, outbuf.TESTBENCH)) as stream:
        fixture = stream.read().replace(".include analog/dco.sp", "")
    codes = "\n".join(outbuf.code_lines(band, fine)) + "\n"
    return {"ring.sp": "\n".join(deck) + "\n", "fixture.sp": self_heating(fixture, mode), "codes.sp": codes}


def printed_names(deck):
    """Names in the control block's print lines, print all aside."""
    names = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == "print" and words[1].lower() != "all":
            names += [word.lower() for word in words[1:]]
    return names


def divider_files(corner, mode, models):
    with open(os.path.join(HEATING, "divider.sp")) as stream:
        lines = stream.read().splitlines()
    with open(DIVIDER_TESTBENCH) as stream:
        testbench = stream.read()
    if ".include analog/divider.sp" not in testbench:
        raise HeatingError("the divider testbench no longer includes analog/divider.sp")
    return {"divider.sp": "\n".join([lines[0], *header(corner, models), *lines[1:]]) + "\n",
            "divider_tb.sp": self_heating(testbench, mode)}


def figures(log, names):
    """The named scalars that the deck printed, and the thermal node rises of op's print all.

    A name printed twice keeps its last value, which is the transient's.
    """
    found = {}
    rises = {}
    for name, value in FIGURE.findall(log):
        name = name.lower()
        if not (name.endswith(".t") or name in names):
            continue
        try:
            number = float(value)
        except ValueError:
            raise HeatingError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise HeatingError(f"{name} = {value} is not finite")
        if name.endswith(".t"):
            rises[name] = number
        elif name in names:
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise HeatingError("not printed: " + " ".join(missing))
    return found, rises


def prepare(corner, mode, deck, spiceinit):
    folder = os.path.join(OUT, f"{corner}_{mode}", deck)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(os.path.join(folder, "analog"))
    for name in os.listdir(ANALOG):
        if name.endswith(".sp"):
            with open(os.path.join(ANALOG, name)) as stream:
                text = self_heating(stream.read(), mode)
            with open(os.path.join(folder, "analog", name), "w") as stream:
                stream.write(text)
    shutil.copy(spiceinit, os.path.join(folder, SPICEINIT))
    models = kit_models()
    if deck == "ring":
        files = ring_files(corner, mode, models)
    elif deck == "divider":
        files = divider_files(corner, mode, models)
    else:
        with open(os.path.join(PERIPHERY, f"{deck}.sp")) as stream:
            text = periphery_deck(stream.read(), corner, mode, models)

        # the bias deck ramps its rails from zero, where op says nothing
        if deck != "bias":
            text = operating_point_first(text)
        files = {f"{deck}.sp": text}
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as stream:
            stream.write(text)
    return folder


def run(corner, mode, deck, spiceinit):
    folder = prepare(corner, mode, deck, spiceinit)
    started = time.time()
    log_path = os.path.join(folder, f"{deck}.log")
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    with open(log_path, errors="replace") as stream:
        log = stream.read()
    problems = spice.failures(log)
    if code != 0 or problems:
        shown = "; ".join(problems[:3])
        raise HeatingError(f"{corner} {mode} {deck}: ngspice exit {code}, see {log_path} {shown}")
    with open(os.path.join(folder, f"{deck}.sp")) as stream:
        names = printed_names(stream.read())
    if not names:
        raise HeatingError(f"{corner} {mode} {deck}: the deck prints no figure")
    try:
        found, rises = figures(log, names)
    except HeatingError as error:
        raise HeatingError(f"{corner} {mode} {deck}: {error}, see {log_path}") from None
    return {"corner": corner, "mode": mode, "deck": deck, "figures": found, "rises": rises,
            "wall_s": time.time() - started, "cpu_min": (usage.ru_utime + usage.ru_stime) / 60}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--mode", default="off,on")
    parser.add_argument("--deck", default=",".join(DECKS))
    parser.add_argument("--spiceinit", required=True, help="the .spiceinit that signoff writes")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    if not os.path.isfile(args.spiceinit):
        raise HeatingError(f"{args.spiceinit} does not exist")
    jobs = [(c, m, d) for c in args.corner.split(",") for m in args.mode.split(",")
            for d in args.deck.split(",")]
    failed = 0
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(run, c, m, d, os.path.abspath(args.spiceinit)) for c, m, d in jobs]
        for future in futures:
            try:
                result = future.result()
            except HeatingError as error:
                print(f"failed: {error}", flush=True)
                failed += 1
                continue
            line = " ".join(f"{k}={v:.6g}" for k, v in sorted(result["figures"].items()))
            print(f"{result['corner']} {result['mode']} {result['deck']}: {line} "
                  f"cpu_minutes={result['cpu_min']:.3f}", flush=True)
            if result["rises"]:
                top = sorted(result["rises"].items(), key=lambda item: -abs(item[1]))
                print(f"{result['corner']} {result['mode']} {result['deck']} rises: "
                      + " ".join(f"{k}={v:.3g}" for k, v in top), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except HeatingError as error:
        print(f"heating runs failed: {error}", file=sys.stderr)
        sys.exit(1)
