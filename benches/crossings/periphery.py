import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from sentry.spice import cpu_minutes  # noqa: E402
from sentry import spice  # noqa: E402

SUPPLIES = ("vdd", "vddl")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DeckError(Exception):
    pass


def body(text):
    """The deck without its title line, model libraries, cell includes and supply parameters.

    The header and netlist from signoff take their place, so the corner's models, temperature
    and supplies hold.
    """
    lines = text.splitlines()
    if not lines:
        raise DeckError("the deck is empty")
    kept = []
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            target = line.split(None, 1)[1].strip().strip("\"'") if len(words) > 1 else ""
            if re.search(r"(^|/)analog/[^/]+\.sp$", target):
                continue
            raise DeckError(f"the deck includes {target!r}, which is not a cell of the netlist")
        if keyword == ".param":
            assignments = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(None, 1)[1] if len(words) > 1 else "")
            others = [f"{name}={value}" for name, value in assignments if name.lower() not in SUPPLIES]
            if others:
                kept.append(".param " + " ".join(others))
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def printed_names(text):
    """Names that the deck's print statements write, in order and once each."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "print":
            for name in words[1:]:
                if name not in names:
                    names.append(name)
    if not names:
        raise DeckError("the deck prints nothing")
    return names


def values(log, names):
    """The last value printed under each name, as 'name = number'."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not matches:
            raise DeckError(f"{name} is not printed in the log")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise DeckError(f"{name} is printed as {matches[-1]!r}, not a number")
        found[name] = float(matches[-1])
    return found


def main():
    if len(sys.argv) != 2:
        raise DeckError("usage: periphery.py DECK")
    path = sys.argv[1]
    spice.corner()
    with open(os.path.join(ROOT, path)) as stream:
        text = stream.read()
    name = os.path.splitext(os.path.basename(path))[0]
    log = spice.run(name, body(text))
    for key, value in values(log, printed_names(text)).items():
        spice.figure(key, value)
    spice.figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (OSError, DeckError, spice.SimulationError) as error:
        print(f"periphery bench failed: {error}", file=sys.stderr)
        sys.exit(1)
