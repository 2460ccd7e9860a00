"""Magic's extraction of a cell, with its devices in the forms that the kit's models take.

- npn13G2: the schematic's selft and dtemp, matched by name. Extraction leaves the kit's
  default selft=1, whose thermal nodes drove the divider deck's operating point to nan at ss;
  every other cell runs with selft=0 and a fixed rise.
- MOS: the layout draws each as one PCell with ng fingers, which Magic writes as ng devices.
  They go back to one device of the schematic's name, w and ng, with Magic's junction areas
  summed. Split fingers left the whole loop deck's operating point unsolved at every corner.

    python layout/extracted.py EXTRACTED SCHEMATIC > OUT
"""
import re
import sys

NPN = "npn13g2"
KEPT = ("selft", "dtemp")
JUNCTIONS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# widths agree within this share, as in the sign-off's match
WIDTH_SHARE = 0.01


class NetlistError(Exception):
    pass


def statements(text):
    """Lines joined over '+' continuations, with '$' comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    """(name, nets, model, {parameter: text}) of an X line, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    return words[0], plain[1:-1], plain[-1].lower(), values


def is_mos(model):
    return re.fullmatch(r"sg13_(lv|hv)_[np]mos", model) is not None


def schematic_devices(text):
    npns, mos = {}, []
    for line in statements(text):
        found = device(line)
        if not found:
            continue
        name, nets, model, values = found
        if model == NPN:
            missing = [key for key in KEPT if key not in values]
            if missing:
                raise NetlistError(f"{name} in the schematic has no {', '.join(missing)}")
            if name.lower() in npns:
                raise NetlistError(f"{name} appears twice in the schematic")
            npns[name.lower()] = " ".join(f"{key}={values[key]}" for key in KEPT)
        elif is_mos(model):
            mos.append((name, nets, model, values))
    if not npns:
        raise NetlistError(f"the schematic holds no {NPN}")
    return npns, mos


def with_npn_settings(line, found, npns, done):
    name = found[0]
    if name.lower() not in npns:
        raise NetlistError(f"{name} of the extraction is not in the schematic")
    if name.lower() in done:
        raise NetlistError(f"{name} appears twice in the extraction")
    if any(key in found[3] for key in KEPT):
        raise NetlistError(f"{name} of the extraction already sets {' or '.join(KEPT)}")
    done.add(name.lower())
    return f"{line} {npns[name.lower()]}"


def merged(fingers, mos):
    """One line for the schematic device whose fingers these are."""
    _, nets, model, values = fingers[0]
    drain, gate, source, bulk = nets
    length = number(values["l"])
    matches = [one for one in mos
               if one[2] == model and one[1][1] == gate and one[1][3] == bulk
               and {one[1][0], one[1][2]} == {drain, source}
               and abs(number(one[3]["l"]) - length) <= 1e-3 * length]
    label = f"{model} fingers on {drain} {gate} {source} {bulk}"
    if len(matches) != 1:
        raise NetlistError(f"{label} match {len(matches)} devices of the schematic")
    name, (d, g, s, b), _, wanted = matches[0]
    width = sum(number(finger[3]["w"]) for finger in fingers)
    ng = int(number(wanted.get("ng", "1")))
    if len(fingers) != ng:
        raise NetlistError(f"{label}: {len(fingers)} fingers against {name}'s ng={ng}")
    if abs(width - number(wanted["w"])) > WIDTH_SHARE * number(wanted["w"]):
        raise NetlistError(f"{label}: w {width * 1e6:.4g}u against {name}'s {wanted['w']}")

    areas = dict.fromkeys(JUNCTIONS, 0.0)
    for _, (finger_d, *_), _, finger in fingers:
        missing = [key for key in JUNCTIONS if key not in finger]
        if missing:
            raise NetlistError(f"{label}: a finger has no {', '.join(missing)}")
        # a finger drawn the other way round has its drain on the schematic's source
        turned = finger_d != d
        areas["as"] += number(finger["ad" if turned else "as"])
        areas["ad"] += number(finger["as" if turned else "ad"])
        areas["ps"] += number(finger["pd" if turned else "ps"])
        areas["pd"] += number(finger["ps" if turned else "pd"])
    return (f"{name} {d} {g} {s} {b} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u ng={ng} "
            f"as={areas['as'] * 1e12:.6g}p ad={areas['ad'] * 1e12:.6g}p "
            f"ps={areas['ps'] * 1e6:.6g}u pd={areas['pd'] * 1e6:.6g}u pre_layout=0")


def rewrite(extracted, schematic):
    npns, mos = schematic_devices(schematic)
    done = set()
    lines = []
    groups = {}
    for line in statements(extracted):
        found = device(line)
        if found and found[2] == NPN:
            line = with_npn_settings(line, found, npns, done)
        elif found and is_mos(found[2]):
            name, nets, model, values = found
            if len(nets) != 4:
                raise NetlistError(f"{name} of the extraction has {len(nets)} terminals")
            key = (model, nets[1], nets[3], frozenset((nets[0], nets[2])), values.get("l"))
            groups.setdefault(key, []).append(found)
            continue
        lines.append(line)
    left = sorted(set(npns) - done)
    if left:
        raise NetlistError(f"not in the extraction: {', '.join(left)}")
    devices = [merged(fingers, mos) for fingers in groups.values()]
    names = [line.split()[0] for line in devices]
    unused = [one[0] for one in mos if one[0] not in names]
    if unused:
        raise NetlistError(f"no fingers in the extraction for {', '.join(unused)}")
    ends = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("the extraction has no .ends")
    return "\n".join(lines[:ends] + devices + lines[ends:]) + "\n"


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: extracted.py EXTRACTED SCHEMATIC")
    with open(argv[1]) as stream:
        extracted = stream.read()
    with open(argv[2]) as stream:
        schematic = stream.read()
    text = rewrite(extracted, schematic)
    sys.stdout.write(f"* generated by layout/extracted.py from {argv[1]} and {argv[2]}\n" + text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        sys.exit(1)
