import os

import klayout.db as db

OUT = globals().get("out", "build/layout/div23_first.gds")
PNG = globals().get("png", "")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("div23_first")

# the kit's own bipolar cell, since its generator draws what the deck refuses
kit = db.Layout()
kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(level, x, y):
    # pads 0.39 square, but the risers' metal3 stays 0.29 wide so that three fit one bipolar
    cut = {1: "v1", 2: "v2", 3: "v3"}[level]
    below, above = {1: ("m1", "m2"), 2: ("m2", "m3"), 3: ("m3", "m4")}[level]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (below, above):
        half = 0.145 if metal == "m3" else 0.195
        rect(metal, x - half, y - 0.195, x + half, y + 0.195)


def riser(x, y1, y2):
    rect("m3", x - 0.145, min(y1, y2) - 0.195, x + 0.145, max(y1, y2) + 0.195)


def label(name, text, x, y):
    number, _ = LAYERS[name]
    shapes = top.shapes(layout.layer(number, 2))
    shapes.insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, x, y, **values):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


# rows, bottom to top
VSS = (0.0, 1.2)
TAIL = 2.5
ROW3, ROW2, ROW1 = 17.1, 24.21, 31.32
LOAD = 36.5
VDD = (49.3, 50.5)

# metal4 tracks, each net on its own height where spans overlap; the two clock lines
# lie 2.6 um apart and the outputs 0.9 um, since their coupling counts twice
TRACKS = {
    "nbias": 12.0, "ckl": 13.6, "ckh": 16.2,
    "ebh": 20.3, "ebr": 27.5, "vref": 28.6,
    "out": 33.8, "outp": 34.7, "outbar": 35.6, "s": 36.5,
}

# columns: the latches in the order of the loop, the clock followers between b and m
COLUMN = {"a": 0.0, "b": 21.0, "f": 42.0, "m": 56.5, "s": 80.675}

# slot centres inside a latch column; each row is offset so that the metal3 risers of one
# device (base, emitter, collector) never share an x with another row's
READ = (3.35, 10.05, 16.75)
HOLD = (6.7, 13.4)
CLOCK = (5.025, 15.075)

# (column, slot, row, collector, base, emitter)
DEVICES = [
    # latch a, open while ck is low, d = not q and not s
    ("a", READ[0], ROW1, "a", "s", "ear"),
    ("a", READ[1], ROW1, "a", "outp", "ear"),
    ("a", READ[2], ROW1, "ab", "vref", "ear"),
    ("a", HOLD[0], ROW2, "a", "ab", "eah"),
    ("a", HOLD[1], ROW2, "ab", "a", "eah"),
    ("a", CLOCK[0], ROW3, "ear", "ckl", "eat"),
    ("a", CLOCK[1], ROW3, "eah", "ckh", "eat"),
    # latch b, the cell output
    ("b", READ[0], ROW1, "outn", "a", "ebr"),
    ("b", READ[2], ROW1, "outp", "ab", "ebr"),
    ("b", HOLD[0], ROW2, "outn", "outp", "ebh"),
    ("b", HOLD[1], ROW2, "outp", "outn", "ebh"),
    ("b", CLOCK[0], ROW3, "ebr", "ckh", "ebt"),
    ("b", CLOCK[1], ROW3, "ebh", "ckl", "ebt"),
    # clock followers
    ("f", 3.35, ROW3, "vdd", "ckp", "ckh"),
    ("f", 10.05, ROW3, "vdd", "ckn", "ckl"),
    # latch m, d = modin and q
    ("m", READ[0], ROW1, "modoutp", "outn", "emr"),
    ("m", READ[1], ROW1, "modoutp", "modinn", "emr"),
    ("m", READ[2], ROW1, "modoutn", "vref", "emr"),
    ("m", HOLD[0], ROW2, "modoutp", "modoutn", "emh"),
    ("m", HOLD[1], ROW2, "modoutn", "modoutp", "emh"),
    ("m", CLOCK[0], ROW3, "emr", "ckl", "emt"),
    ("m", CLOCK[1], ROW3, "emh", "ckh", "emt"),
    # latch s, d = m; the reset device shares the clock pair's tail
    ("s", READ[0], ROW1, "s", "modoutn", "esr"),
    ("s", READ[2], ROW1, "sb", "modoutp", "esr"),
    ("s", HOLD[0], ROW2, "s", "sb", "esh"),
    ("s", HOLD[1], ROW2, "sb", "s", "esh"),
    ("s", 1.675, ROW3, "s", "rst", "est"),
    ("s", 8.375, ROW3, "esr", "ckh", "est"),
    ("s", CLOCK[1], ROW3, "esh", "ckl", "est"),
]

# (column, left edge, width, net at the bottom terminal)
LOADS = [
    ("a", 1.37, 5, "a"), ("a", 13.73, 5, "ab"),
    ("b", 1.37, 5, "outn"), ("b", 13.73, 5, "outp"),
    ("m", 2.37, 3, "modoutp"), ("m", 14.73, 3, "modoutn"),
    ("s", 2.37, 3, "s"), ("s", 14.73, 3, "sb"),
]

# (column, left edge, width, fingers, drain, finger of the gate via)
TAILS = [
    ("a", 6.45, 50, 5, "eat", 0), ("b", 6.45, 50, 5, "ebt", 0),
    ("f", 1.82, 20, 2, "ckh", 1), ("f", 8.52, 20, 2, "ckl", 1),
    ("m", 7.83, 30, 3, "emt", 0), ("s", 7.83, 30, 3, "est", 1),
]

# which track a local net takes
TRACK_OF = {
    "a": "out", "outn": "out", "modoutp": "out",
    "ab": "outbar", "modoutn": "outbar", "sb": "outbar",
    "outp": "outp", "s": "s", "vref": "vref",
    "ear": "ebr", "ebr": "ebr", "emr": "ebr", "esr": "ebr",
    "eah": "ebh", "ebh": "ebh", "emh": "ebh", "esh": "ebh",
    "ckh": "ckh", "ckl": "ckl", "nbias": "nbias",
}

pins = {}


def bipolar(x, y, collector, base, emitter):
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(x, y))))

    # base and collector strips led out beyond the emitter's metal2
    rect("m1", x - 0.715, y - 1.945, x - 0.325, y - 1.02)
    rect("m1", x + 0.325, y + 1.01, x + 0.715, y + 1.945)
    for dx, dy, net in ((-0.52, -1.75, base), (0.52, 1.75, collector)):
        via(1, x + dx, y + dy)
        via(2, x + dx, y + dy)
        pins.setdefault(net, []).append((x + dx, y + dy))
    via(2, x, y)
    pins.setdefault(emitter, []).append((x, y))


for column, slot, row, collector, base, emitter in DEVICES:
    bipolar(COLUMN[column] + slot, row, collector, base, emitter)

# loads from vdd; each bottom terminal lands on its collector riser
for column, left, width, net in LOADS:
    x = COLUMN[column] + left
    pcell("rppd", x, LOAD, w=f"{width}u", l="12u", b="0")
    rect("m1", x + 0.02, LOAD + 12.13, x + width - 0.02, VDD[0] + 0.2)
    tap = [point for point in pins[net] if x < point[0] < x + width and point[1] > ROW1]
    assert len(tap) == 1, (net, tap)
    via(1, tap[0][0], LOAD - 0.28)
    via(2, tap[0][0], LOAD - 0.28)
    pins[net].append((tap[0][0], LOAD - 0.28))

# tails under their clock pairs
drain_y = TAIL + 5.0
for column, left, width, fingers, drain, gate_finger in TAILS:
    x = COLUMN[column] + left
    pcell("nmosHV", x, TAIL, w=f"{width}u", l="1u", ng=fingers)
    pitch = 1.38
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]

    # sources down to vss, drains on a metal2 bar
    for k, centre in enumerate(strips):
        if k % 2 == 0:
            rect("m1", centre - 0.08, VSS[1] - 0.1, centre + 0.08, TAIL + 0.1)
        else:
            via(1, centre, drain_y)
    risers = [point[0] for point in pins[drain] if abs(point[1] - ROW3) < 0.01]
    span = [*strips[1::2], *risers]
    rect("m2", min(span) - 0.195, drain_y - 0.2, max(span) + 0.195, drain_y + 0.2)
    for riser_x in risers:
        via(2, riser_x, drain_y)
        if drain not in TRACK_OF:
            riser(riser_x, ROW3, drain_y)
        pins[drain].append((riser_x, drain_y))

    # gates joined above the fingers
    poly_left, poly_right = x + 0.34, x + 0.34 + pitch * (fingers - 1) + 1.0
    rect("poly", poly_left, TAIL + 10.15, poly_right, TAIL + 10.62)
    rect("tgo", x - 0.27, TAIL + 9.0, x + pitch * fingers + 0.57, TAIL + 10.95)
    for k in range(fingers):
        centre = x + 0.84 + pitch * k
        rect("cont", centre - 0.08, TAIL + 10.32, centre + 0.08, TAIL + 10.48)
    rect("m1", x + 0.84 - 0.2, TAIL + 10.25, x + 0.84 + pitch * (fingers - 1) + 0.2, TAIL + 10.55)
    gate_x = x + 0.84 + pitch * gate_finger
    via(1, gate_x, TAIL + 10.4)
    via(2, gate_x, TAIL + 10.4)
    pins.setdefault("nbias", []).append((gate_x, TAIL + 10.4))

# risers and tracks
for net, track in TRACK_OF.items():
    if net not in pins:
        continue
    y = TRACKS[track]
    xs = []
    for x, pin_y in pins[net]:
        riser(x, pin_y, y)
        via(3, x, y)
        xs.append(x)
    if len(xs) > 1:
        rect("m4", min(xs) - 0.195, y - 0.15, max(xs) + 0.195, y + 0.15)

# follower collectors up to vdd
for x, y in pins["vdd"]:
    rail_y = (VDD[0] + VDD[1]) / 2
    riser(x, y, rail_y)
    via(2, x, rail_y)
    via(1, x, rail_y)

# ports reached on their own risers
for net, down in (("ckp", 1.2), ("ckn", 1.2), ("rst", 1.2), ("modinn", 0.8)):
    (x, y), = pins[net]
    riser(x, y, y - down)
    label("m3", net, x, y - down)

# rails, with substrate ties under vss
left = min(box.left for box in [top.dbbox()]) - 0.5
right = top.dbbox().right + 0.5
rect("m1", left, VSS[0], right, VSS[1])
rect("m1", left, VDD[0], right, VDD[1])
for k in range(int((right - left - 1.0) // 4.0) + 1):
    pcell("ptap1", left + 0.3 + 4.0 * k, VSS[0] + 0.1, w="1u", l="1u")

label("m1", "vss", left + 0.5, sum(VSS) / 2)
label("m1", "vdd", left + 0.5, sum(VDD) / 2)
for net in ("vref", "nbias", "outp", "outn", "modoutp", "modoutn"):
    x = max(point[0] for point in pins[net])
    label("m4", net, x, TRACKS[TRACK_OF[net]])

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# picture for the datasheet, drawn from the file just written
if PNG:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for properties in view.each_layer():
        if properties.source_layer == 63:
            properties.visible = False
    view.zoom_fit()
    view.save_image_with_options(PNG, 1400, 720, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG}")
