import argparse
import math
import os
import re
import struct
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
DRAWN_CELL = "div23_first"

# kit rules (um), libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc
RULE = {
    "Cnt.a": 0.16,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.f": 0.11,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "NW.c": 0.31,
    "NW.c1": 0.62,
    "TGO.a": 0.27,
    "TGO.c": 0.34,
    "Sal.c": 0.20,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rhi.c": 0.18,
    "Rhi.d": 0.20,
    "Rsil.b": 0.12,
    "Rsil.e": 0.18,
    "MIM.c": 0.60,
}

# emitter step of the kit's npn13G2 pcell (stepX in its npn13G2_code.py)
NPN_STEP = 1.85

# mos: well or thick oxide around the activ, and the gate's reach past it
MOS = {
    "sg13_lv_nmos": (0.0, RULE["Gat.c"]),
    "sg13_lv_pmos": (RULE["NW.c"], RULE["Gat.c"]),
    "sg13_hv_nmos": (RULE["TGO.a"], RULE["Gat.c"] + RULE["TGO.c"]),
    "sg13_hv_pmos": (RULE["NW.c1"], RULE["Gat.c"] + RULE["TGO.c"]),
}

# resistors: salicide block or extension block at the sides, and one contact head
RESISTOR = {
    "rppd": (RULE["Sal.c"], RULE["Rppd.c"] + RULE["Cnt.a"] + RULE["Cnt.d"] + RULE["Rppd.b"]),
    "rhigh": (RULE["Sal.c"], RULE["Rhi.d"] + RULE["Cnt.a"] + RULE["Cnt.d"] + RULE["Rhi.c"]),
    "rsil": (RULE["Rsil.e"], RULE["Rsil.b"] + RULE["Cnt.a"] + RULE["Cnt.d"] + RULE["Rsil.e"]),
}

# kit devices: terminals and the parameters each takes
DEVICES = {
    **{model: (4, {"w", "l", "ng", "m"}) for model in MOS},
    **{model: (3, {"w", "l", "b", "m"}) for model in RESISTOR},
    "cap_cmim": (2, {"w", "l", "m"}),
    "npn13g2": (4, {"nx", "selft", "dtemp", "m"}),
    "cparasitic": (2, {"c"}),
}
REQUIRED = {"cparasitic": {"c"}, "npn13g2": {"nx"}}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<scale>meg|[tgkmunpf])?"
                   r"(?![a-z0-9_.])|(?P<name>[a-z_][a-z0-9_]*)|(?P<symbol>[-+*/()]))")
NAME = re.compile(r"[a-z_][a-z0-9_]*")
WORD = re.compile(r"[^\s{}=]+=\{[^{}]*\}|\S+")


class AreaError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports, defaults, where):
        self.name, self.ports, self.defaults, self.where = name, ports, defaults, where
        self.instances = []


class Instance:
    def __init__(self, name, nodes, model, values, where):
        self.name, self.nodes, self.model, self.values, self.where = name, nodes, model, values, where


# expressions

def evaluate(text, scope, where):
    """Value of a parameter expression: numbers with spice scales, names of scope, + - * / ( )."""
    tokens = []
    position = 0
    source = text.lower().strip()
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match or match.end() == position:
            raise AreaError(f"{where}: cannot read {text!r}")
        position = match.end()
        if match.group("number"):
            tokens.append(("value", float(match.group("number")) * SCALE.get(match.group("scale"), 1.0)))
        elif match.group("name"):
            name = match.group("name")
            if name not in scope:
                raise AreaError(f"{where}: {name!r} in {text!r} is not a parameter")
            tokens.append(("value", scope[name]))
        elif match.group("symbol"):
            tokens.append(("symbol", match.group("symbol")))
    if not tokens:
        raise AreaError(f"{where}: empty value")

    def peek():
        return tokens[0] if tokens else ("end", None)

    def atom():
        kind, value = tokens.pop(0) if tokens else ("end", None)
        if kind == "value":
            return value
        if (kind, value) == ("symbol", "+"):
            return atom()
        if (kind, value) == ("symbol", "-"):
            return -atom()
        if (kind, value) == ("symbol", "("):
            inner = sum_of()
            if peek() != ("symbol", ")"):
                raise AreaError(f"{where}: unbalanced parentheses in {text!r}")
            tokens.pop(0)
            return inner
        raise AreaError(f"{where}: cannot read {text!r}")

    def product():
        value = atom()
        while peek() in (("symbol", "*"), ("symbol", "/")):
            operator = tokens.pop(0)[1]
            right = atom()
            if operator == "/" and right == 0:
                raise AreaError(f"{where}: division by zero in {text!r}")
            value = value * right if operator == "*" else value / right
        return value

    def sum_of():
        value = product()
        while peek() in (("symbol", "+"), ("symbol", "-")):
            operator = tokens.pop(0)[1]
            value = value + product() if operator == "+" else value - product()
        return value

    result = sum_of()
    if tokens:
        raise AreaError(f"{where}: cannot read {text!r}")
    return result


def assignment(word, where):
    key, _, value = word.partition("=")
    key = key.lower()
    if not NAME.fullmatch(key):
        raise AreaError(f"{where}: bad parameter name in {word!r}")
    if value.startswith("{"):
        if not value.endswith("}"):
            raise AreaError(f"{where}: unbalanced braces in {word!r}")
        value = value[1:-1]
    elif "{" in value or "}" in value:
        raise AreaError(f"{where}: unbalanced braces in {word!r}")
    if not value.strip():
        raise AreaError(f"{where}: {key} has no value")
    return key, value


def whole(value, key, where):
    if abs(value - round(value)) > 1e-9 or round(value) < 1:
        raise AreaError(f"{where}: {key}={value:g} is not a whole number of at least 1")
    return round(value)


# netlists

def statements(path):
    """(line number, words) of each statement, joined over '+' and without comments."""
    joined = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise AreaError(f"{path.name}:{number}: continuation without a statement")
                joined[-1][1].append(line[1:])
            else:
                joined.append((number, [line]))
    return [(number, WORD.findall(" ".join(parts))) for number, parts in joined]


def read_netlist(path, subckts, done):
    path = path.resolve()
    if path in done:
        return
    done.add(path)
    current = None
    for number, words in statements(path):
        where = f"{path.name}:{number}"
        head = words[0].lower()
        if head == ".include":
            if current or len(words) != 2:
                raise AreaError(f"{where}: .include takes one file, outside a subcircuit")
            included = path.parent / words[1].strip("'\"")
            if not included.is_file():
                raise AreaError(f"{where}: no file {included}")
            read_netlist(included, subckts, done)
        elif head == ".subckt":
            if current:
                raise AreaError(f"{where}: .subckt inside {current.name} (no .ends before it)")
            if len(words) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            name = words[1].lower()
            if name in subckts:
                raise AreaError(f"{where}: {name} is defined twice (first at {subckts[name].where})")
            plain = [word for word in words[2:] if "=" not in word]
            settings = [word for word in words[2:] if "=" in word]
            if words[2:] != plain + settings:
                raise AreaError(f"{where}: a port of {name} follows its parameters")
            current = Subckt(name, plain, dict(assignment(word, where) for word in settings), where)
            subckts[name] = current
        elif head == ".ends":
            if not current:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name):
                raise AreaError(f"{where}: {' '.join(words)} does not close {current.name}")
            current = None
        elif head.startswith("x"):
            if not current:
                raise AreaError(f"{where}: {words[0]} outside a subcircuit")
            plain = [word for word in words if "=" not in word]
            settings = [word for word in words if "=" in word]
            if words != plain + settings or len(plain) < 2:
                raise AreaError(f"{where}: cannot read {words[0]}")
            values = {}
            for word in settings:
                key, value = assignment(word, where)
                if key in values:
                    raise AreaError(f"{where}: {key} given twice")
                values[key] = value
            if any(instance.name.lower() == words[0].lower() for instance in current.instances):
                raise AreaError(f"{where}: {words[0]} appears twice in {current.name}")
            current.instances.append(Instance(words[0], plain[1:-1], plain[-1].lower(), values, where))
        else:
            raise AreaError(f"{where}: {words[0]} is not understood (only subcircuits and x calls)")
    if current:
        raise AreaError(f"{path.name}: {current.name} has no .ends")


def read_library(folder):
    """Every subcircuit of the folder, and the block of each file (the subcircuit of its name)."""
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise AreaError(f"no .sp files in {folder}")
    subckts, done = {}, set()
    for path in files:
        read_netlist(path, subckts, done)
    blocks = []
    for path in files:
        if path.stem.lower() not in subckts:
            raise AreaError(f"{path.name} defines no subcircuit {path.stem}")
        blocks.append(path.stem.lower())
    for subckt in subckts.values():
        for instance in subckt.instances:
            if instance.model not in subckts and instance.model not in DEVICES:
                raise AreaError(f"{instance.where}: {instance.name} calls unknown model {instance.model!r}")
    return subckts, blocks


# footprints

def mos_footprint(model, w, l, ng):
    finger = w / ng
    contact = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]
    # fingers narrower than a contact get dogbone heads, spaced Gat.d from the gates
    if finger < contact - 1e-6:
        strip = contact + 2 * RULE["Gat.d"]
    else:
        strip = RULE["Cnt.a"] + 2 * RULE["Cnt.f"]
    enclosure, gate_reach = MOS[model]
    along = ng * (l + strip) + contact + 2 * enclosure
    across = max(finger + 2 * gate_reach, max(finger, contact) + 2 * enclosure)
    return along * across


def device_footprint(instance, values, npn_cell):
    """Footprint (um2) of one kit device with its parameters evaluated (SI units)."""
    model, where = instance.model, instance.where
    um = {key: value * 1e6 for key, value in values.items()}
    count = whole(values.get("m", 1), "m", where)
    for key in ("w", "l", "c"):
        if key in values and values[key] <= 0:
            raise AreaError(f"{where}: {instance.name} has {key}={values[key]:g}")
    if model == "cparasitic":
        return 0.0
    if model == "npn13g2":
        width, height = npn_cell
        return count * (width + NPN_STEP * (whole(values["nx"], "Nx", where) - 1)) * height
    missing = {"w", "l"} - set(values)
    if missing:
        raise AreaError(f"{where}: {instance.name} has no {' or '.join(sorted(missing))}")
    if model in MOS:
        ng = whole(values.get("ng", 1), "ng", where)
        return count * mos_footprint(model, um["w"], um["l"], ng)
    if model in RESISTOR:
        if values.get("b", 0) != 0:
            raise AreaError(f"{where}: {instance.name} is bent (b={values['b']:g}), only b=0 is estimated")
        side, head = RESISTOR[model]
        return count * (um["w"] + 2 * side) * (um["l"] + 2 * head)
    if model == "cap_cmim":
        return count * (um["w"] + 2 * RULE["MIM.c"]) * (um["l"] + 2 * RULE["MIM.c"])
    raise AreaError(f"{where}: no footprint for {model}")


class Estimator:
    def __init__(self, subckts, npn_cell):
        self.subckts, self.npn_cell = subckts, npn_cell
        self.known = {}

    def scope(self, name, given, where):
        """Parameters of a subcircuit: its defaults, overridden by the values given."""
        subckt = self.subckts[name]
        unknown = sorted(set(given) - set(subckt.defaults))
        if unknown:
            raise AreaError(f"{where}: {name} has no parameter {', '.join(unknown)}")
        scope = {}
        for key, text in subckt.defaults.items():
            scope[key] = given[key] if key in given else evaluate(text, scope, subckt.where)
        return scope

    def children(self, name, scope):
        """(instance, evaluated values) of each line of a subcircuit."""
        for instance in self.subckts[name].instances:
            values = {key: evaluate(text, scope, instance.where) for key, text in instance.values.items()}
            yield instance, values

    def footprint(self, name, scope, stack=()):
        """(footprint um2, kit devices) of a subcircuit with the given parameters."""
        key = (name, tuple(sorted(scope.items())))
        if key in self.known:
            return self.known[key]
        if name in stack:
            raise AreaError(f"{name} instances itself ({' > '.join(stack + (name,))})")
        area, devices = 0.0, 0
        for instance, values in self.children(name, scope):
            if instance.model in self.subckts:
                count = whole(values.pop("m", 1), "m", instance.where)
                ports = len(self.subckts[instance.model].ports)
                if len(instance.nodes) != ports:
                    raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} "
                                    f"nodes, {instance.model} has {ports} ports")
                inner = self.scope(instance.model, values, instance.where)
                child_area, child_devices = self.footprint(instance.model, inner, stack + (name,))
                area += count * child_area
                devices += count * child_devices
                continue
            terminals, allowed = DEVICES[instance.model]
            if len(instance.nodes) != terminals:
                raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} "
                                f"nodes, {instance.model} has {terminals}")
            unknown = sorted(set(values) - allowed)
            if unknown:
                raise AreaError(f"{instance.where}: {instance.name} ({instance.model}) has unknown "
                                f"parameter {', '.join(unknown)}")
            missing = sorted(REQUIRED.get(instance.model, set()) - set(values))
            if missing:
                raise AreaError(f"{instance.where}: {instance.name} has no {', '.join(missing)}")
            area += device_footprint(instance, values, self.npn_cell)
            if instance.model != "cparasitic":
                devices += whole(values.get("m", 1), "m", instance.where)
        self.known[key] = area, devices
        return area, devices

    def rows(self, blocks):
        """(block, parameters) in the order of the hierarchy, each sub-block ahead of its parent."""
        # every block once at its defaults first, which also stops a loop in the hierarchy
        for name in blocks:
            self.footprint(name, self.scope(name, {}, self.subckts[name].where))
        called = {instance.model for subckt in self.subckts.values() for instance in subckt.instances}
        order = []

        def visit(name, scope):
            if name in blocks and (name, scope) in order:
                return
            for instance, values in self.children(name, scope):
                if instance.model in self.subckts:
                    values.pop("m", None)
                    visit(instance.model, self.scope(instance.model, values, instance.where))
            if name in blocks and (name, scope) not in order:
                order.append((name, scope))

        for name in blocks:
            if name not in called:
                visit(name, self.scope(name, {}, self.subckts[name].where))
        for name in blocks:
            if not any(done == name for done, _ in order):
                visit(name, self.scope(name, {}, self.subckts[name].where))
        return order


# gds

# gds record types
UNITS, STRNAME, ENDSTR, ENDLIB = 0x03, 0x06, 0x07, 0x04
BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D
XY, ENDEL, SNAME, COLROW, STRANS, MAG, ANGLE, WIDTH, PATHTYPE = (
    0x10, 0x11, 0x12, 0x13, 0x1A, 0x1B, 0x1C, 0x0F, 0x21)


def gds_real(data):
    if not any(data):
        return 0.0
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2.0 ** 56
    return sign * mantissa * 16.0 ** exponent


def read_gds(path):
    """Each cell's own extent (database units), its references, and metres per unit."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}")
    cells, metres, cell, element = {}, None, None, None
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise AreaError(f"{path}: broken record at byte {position}")
        body = data[position + 4:position + length]
        position += length
        if kind == UNITS:
            metres = gds_real(body[8:16])
        elif kind == STRNAME:
            name = body.rstrip(b"\0").decode("ascii", "replace")
            cell = cells.setdefault(name, {"points": [], "references": []})
        elif kind == ENDSTR:
            cell = None
        elif kind in (BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX):
            element = {"kind": kind}
        elif kind == ENDEL:
            if cell is not None and element is not None:
                add_element(cell, element)
            element = None
        elif element is not None:
            if kind == XY:
                element["xy"] = struct.unpack(f">{len(body) // 4}i", body)
            elif kind == SNAME:
                element["child"] = body.rstrip(b"\0").decode("ascii", "replace")
            elif kind == COLROW:
                element["colrow"] = struct.unpack(">hh", body)
            elif kind == STRANS:
                element["mirror"] = bool(body[0] & 0x80)
            elif kind == MAG:
                element["magnification"] = gds_real(body)
            elif kind == ANGLE:
                element["angle"] = gds_real(body)
            elif kind == WIDTH:
                element["width"] = abs(struct.unpack(">i", body)[0])
            elif kind == PATHTYPE:
                element["pathtype"] = struct.unpack(">h", body)[0]
        elif kind == ENDLIB:
            break
    if metres is None or not cells:
        raise AreaError(f"{path} is not a gds file")
    return cells, metres


def add_element(cell, element):
    points = element.get("xy", ())
    xy = list(zip(points[0::2], points[1::2]))
    # a text counts as its anchor point, as in klayout's boxes
    if element["kind"] in (BOUNDARY, TEXT, BOX):
        cell["points"] += xy
    elif element["kind"] == PATH:
        half = element.get("width", 0) / 2
        extension = half if element.get("pathtype", 0) in (1, 2) else 0.0
        for (x1, y1), (x2, y2) in zip(xy, xy[1:]):
            size = math.hypot(x2 - x1, y2 - y1) or 1.0
            dx, dy = (x2 - x1) / size, (y2 - y1) / size
            for x, y, sign in ((x1, y1, -1), (x2, y2, 1)):
                x, y = x + sign * dx * extension, y + sign * dy * extension
                cell["points"] += [(x - dy * half, y + dx * half), (x + dy * half, y - dx * half)]
        if len(xy) == 1:
            cell["points"] += xy
    elif element["kind"] in (SREF, AREF):
        cell["references"].append(element)


def cell_box(cells, name, known=None, stack=()):
    """(left, bottom, right, top) of a cell with its references, in database units."""
    known = {} if known is None else known
    if name in known:
        return known[name]
    if name not in cells:
        raise AreaError(f"cell {name} is referenced but not defined")
    if name in stack:
        raise AreaError(f"cell {name} references itself")
    points = list(cells[name]["points"])
    for reference in cells[name]["references"]:
        child = cell_box(cells, reference["child"], known, stack + (name,))
        if child is None:
            continue
        corners = [(x, y) for x in (child[0], child[2]) for y in (child[1], child[3])]
        magnification = reference.get("magnification", 1.0)
        angle = math.radians(reference.get("angle", 0.0))
        placed = []
        for x, y in corners:
            if reference.get("mirror"):
                y = -y
            x, y = x * magnification, y * magnification
            placed.append((x * math.cos(angle) - y * math.sin(angle), x * math.sin(angle) + y * math.cos(angle)))
        xy = reference.get("xy", ())
        origin = xy[0:2]
        offsets = [(0, 0)]
        if reference["kind"] == AREF:
            columns, rows = reference["colrow"]
            column = ((xy[2] - xy[0]) / columns, (xy[3] - xy[1]) / columns)
            row = ((xy[4] - xy[0]) / rows, (xy[5] - xy[1]) / rows)
            offsets = [(i * column[0] + j * row[0], i * column[1] + j * row[1])
                       for i in (0, columns - 1) for j in (0, rows - 1)]
        points += [(origin[0] + dx + x, origin[1] + dy + y) for dx, dy in offsets for x, y in placed]
    box = None
    if points:
        box = (min(x for x, _ in points), min(y for _, y in points),
               max(x for x, _ in points), max(y for _, y in points))
    known[name] = box
    return box


def cell_size(path, name=None):
    """(name, width um, height um) of the named cell, or of the only top cell."""
    cells, metres = read_gds(path)
    if name is None:
        referenced = {reference["child"] for cell in cells.values() for reference in cell["references"]}
        # klayout keeps its pcell context in a top cell of its own
        tops = sorted(set(cells) - referenced - {"$$$CONTEXT_INFO$$$"})
        if len(tops) != 1:
            raise AreaError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), not one")
        name = tops[0]
    elif name not in cells:
        raise AreaError(f"{path} has no cell {name}")
    box = cell_box(cells, name)
    if box is None:
        raise AreaError(f"cell {name} of {path} is empty")
    scale = metres * 1e6
    return name, (box[2] - box[0]) * scale, (box[3] - box[1]) * scale


# report

def row_key(name, scope):
    parts = [name] + [f"{key}{value:g}".replace(".", "p").replace("-", "m") for key, value in scope.items()]
    return "_".join(parts)


def row_label(name, scope):
    return " ".join([name] + [f"{key}={value:g}" for key, value in scope.items()])


def report(analog, drawn_cell, drawn, drawn_source, npn_cell, npn_source):
    subckts, blocks = read_library(analog)
    if drawn_cell not in subckts:
        raise AreaError(f"no subcircuit {drawn_cell} in {analog} to calibrate on")
    estimator = Estimator(subckts, npn_cell)
    drawn_scope = estimator.scope(drawn_cell, {}, subckts[drawn_cell].where)
    drawn_footprint, _ = estimator.footprint(drawn_cell, drawn_scope)
    if drawn_footprint <= 0:
        raise AreaError(f"{drawn_cell} has no device footprint to calibrate on")
    factor = drawn / drawn_footprint

    rows = []
    for name, scope in estimator.rows(blocks):
        footprint, devices = estimator.footprint(name, scope)
        rows.append((name, scope, devices, footprint, footprint * factor))

    lines = [
        "Area estimates of the analog blocks",
        f"Only {drawn_cell} is drawn. Every other area is an estimate, the sum of its device",
        "footprints on the kit's rules times the layout factor measured on the drawn cell.",
        "",
        f"{'block':<36} {'devices':>8} {'footprint um2':>14} {'estimate um2':>14} {'drawn um2':>11}",
    ]
    for name, scope, devices, footprint, estimate in rows:
        drawn_column = f"{drawn:>11,.1f}" if (name, scope) == (drawn_cell, drawn_scope) else ""
        lines.append(f"{row_label(name, scope):<36} {devices:>8} {footprint:>14,.1f} {estimate:>14,.1f} "
                     f"{drawn_column}".rstrip())
    lines += [
        "",
        f"layout factor {factor:.3f}: drawn {drawn:,.1f} um2 ({drawn_source})",
        f"  over the device footprint {drawn_footprint:,.1f} um2 of {drawn_cell}",
        f"npn13G2 cell {npn_cell[0]:.2f} x {npn_cell[1]:.2f} um ({npn_source}), "
        f"{NPN_STEP} um more for each emitter past the first",
        "The estimates cover each block's devices with their wiring and spacing. Pads, the logic",
        "and the routing between blocks are not included.",
        "",
        f"layout_factor = {factor:.4f}",
        f"footprint_{drawn_cell}_um2 = {drawn_footprint:.1f}",
        f"drawn_{drawn_cell}_um2 = {drawn:.1f}",
    ]
    lines += [f"area_{row_key(name, scope)}_um2 = {estimate:.1f}" for name, scope, _, _, estimate in rows]
    return "\n".join(lines) + "\n", factor, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="area estimates of the analog blocks")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--gds", help="layout of the drawn cell, its top cell's box is the drawn area")
    source.add_argument("--drawn-um2", type=float, help="drawn area of the drawn cell")
    parser.add_argument("--analog", default=str(ROOT / "analog"), help="folder of block netlists")
    parser.add_argument("--cell", default=DRAWN_CELL, help="the drawn cell, which sets the layout factor")
    parser.add_argument("--kit-gds", help="gds with the kit's npn13G2 cell (default: the kit's own cells)")
    arguments = parser.parse_args(argv)

    if arguments.gds:
        top, width, height = cell_size(arguments.gds)
        if top.lower() != arguments.cell.lower():
            raise AreaError(f"top cell of {arguments.gds} is {top}, not {arguments.cell}")
        drawn = width * height
        drawn_source = f"{width:.2f} x {height:.2f} um, {arguments.gds}"
    elif arguments.drawn_um2 is not None:
        if arguments.drawn_um2 <= 0:
            raise AreaError(f"drawn area {arguments.drawn_um2:g} um2 is not positive")
        drawn = arguments.drawn_um2
        drawn_source = "given"
    else:
        raise AreaError("the drawn area is needed: pass --gds or --drawn-um2")

    kit_gds = arguments.kit_gds
    if not kit_gds:
        if not os.environ.get("PDK_ROOT"):
            raise AreaError("PDK_ROOT is not set, pass --kit-gds for the npn13G2 cell")
        kit_gds = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    _, npn_width, npn_height = cell_size(kit_gds, "npn13G2")

    text, _, _ = report(arguments.analog, arguments.cell.lower(), drawn, drawn_source,
                        (npn_width, npn_height), kit_gds)
    sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print(f"area_estimate.py: {error}", file=sys.stderr)
        sys.exit(1)
