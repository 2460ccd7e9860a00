import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import ring as model_ring  # noqa: E402
from sentry import bands, spice, waves  # noqa: E402

DCO = os.path.join(ROOT, "analog", "dco.sp")
BANK = os.path.join(ROOT, "analog", "dco_bank.sp")
DRIVERS = os.path.join(ROOT, "analog", "dco_drivers.sp")
DECKS = os.path.join(ROOT, "benches", "dco")

# project-relative, found through the sourcepath of signoff's .spiceinit
TESTBENCH = "benches/dco/testbench.sp"
KICK = "benches/dco/kick.sp"

BAND_BITS = [f"band{k}" for k in range(6)]
FINE_BITS = [f"fine{k}" for k in range(8)]
PROP_BITS = [f"prop_seg{k}" for k in range(4)]
CODE_PORTS = BAND_BITS + FINE_BITS + ["prop"] + PROP_BITS
VDD_SOURCES = ["vdd_dco", "vdd_bias", "vdd_load"]

# Every sweep run restarts from its own operating point. A code change inside a run
# leaves the off drains and the fine DAC's node recharging through 100k for 60 to 90 ns
# (band_settle_ns), while a run from its operating point settles in 3 cycles.

# cycles of the estimated frequency
SETTLE_CYCLES = 3
WINDOW_CYCLES = 3.5

# the supply step moves f by tens of ppm, so its two runs measure over more cycles
KVDD_WINDOW_CYCLES = 12
STEPS_A_CYCLE = 50

PROP_BANDS = [*range(0, 64, 8), 63]
# segment codes of the proportional runs; the eight-unit segment alone gives the unit
PROP_CODES = (4, 8, 15)
LSB_BANDS = [0, 31, 63]
SUPPLY_STEP = 0.05
RAMP_NS = 500.0
RAMP_STEP_NS = 1.0

# the bias cell's outputs, whose nodes start gmin stepping
BIAS_NETS = ("nbias", "nb_div", "nb_pd", "nb_buf")

# The fine code's frequency bows below the line between its rails by up to 0.3 % at mid-scale,
# so a preset read off the rails alone starts the ring that far off. Each preset is measured
# at its first guess and PRESET_SPAN codes below, and read off those points. The bow puts the
# target below the guess, so the code PRESET_SPAN above is measured only when it lies past it.
PRESET_TARGETS = (("n31", 3.1e9), ("n23", 2.3e9), ("n16", 1.6e9))
PRESET_SPAN = 24

# band hop that releases the largest coarse switch
HOP = {"from": 32, "to": 31, "fine": 128, "at_ns": 4.0, "edge_ns": 0.08, "after_ns": 115.0}
HOP_STEP_MARGIN = 1.02
HOP_PPM = 100.0
HOP_CYCLES = 8
HOP_FIT_FROM_NS = 25.0
HOP_FIT_PPM = 20.0
HOP_MIN_STEP = 1e-3
HOP_END_SHARE = 0.7

SPEED = {"ss": 0.78, "tt": 1.0, "ff": 1.28}


def estimate_ghz(band, fine, process):
    # rough curve that sets the time step, with 10 % in hand
    return 1.05 * SPEED.get(process, 1.3) * 4.3 / (1 + 0.041 * (band + 1.5 * fine / 255))


def read_subckts(path):
    lines = []
    for raw in open(path):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    subckts = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            subckts[name]["lines"].append(words)
    return subckts


def lv_devices(top_map):
    """Each sg13_lv device of the banks and their drivers as (kind, d, g, s, b) with bench-level node names."""
    dco = read_subckts(DCO)["dco"]
    files = {"dco_bank": BANK, "dco_drivers": DRIVERS}
    blocks = {}
    devices = []
    for words in dco["lines"]:
        kind = words[-1]
        if kind not in files:
            continue
        if kind not in blocks:
            blocks[kind] = read_subckts(files[kind])[kind]
        block = blocks[kind]
        instance = words[0]
        nets = words[1:-1]
        if len(nets) != len(block["ports"]):
            raise spice.SimulationError(f"{instance} has {len(nets)} nets for {len(block['ports'])} {kind} ports")
        port_map = {}
        for port, net in zip(block["ports"], nets):
            port_map[port] = top_map.get(net, f"xdco.{net}")
        for line in block["lines"]:
            if len(line) < 6 or not line[5].startswith("sg13_lv_"):
                continue
            terminals = [port_map.get(net, f"xdco.{instance}.{net}") for net in line[1:5]]
            devices.append((line[5], *terminals))
    if not devices:
        raise spice.SimulationError("no sg13_lv device found in the banks")
    return devices


def stress_pairs(devices):
    pairs = set()
    for _, *terminals in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = sorted((terminals[i], terminals[j]))
                if a != b:
                    pairs.add((a, b))
    return sorted(pairs)


def junctions(devices):
    # diffusion to bulk, positive when reverse-biased
    found = set()
    for kind, d, g, s, b in devices:
        for diffusion in (d, s):
            if diffusion == b:
                continue
            found.add((diffusion, b) if kind == "sg13_lv_nmos" else (b, diffusion))
    return sorted(found)


def stress_nodes(pairs, junction_list):
    nodes = {node for pair in list(pairs) + list(junction_list) for node in pair}
    nodes.discard("0")
    return sorted(nodes)


def stress(data, pairs, junction_list):
    """Largest voltage across any pair and least reverse bias of any junction, from a wave file's columns."""
    length = len(data["time"])

    def node(name):
        if name == "0":
            return np.zeros(length)
        column = f"v({name})"
        if column not in data:
            raise waves.MeasureError(f"no column {column} for the stress figures")
        return data[column]

    if not pairs or not junction_list:
        raise waves.MeasureError("no device terminals to judge")
    peak = max(float(np.max(np.abs(node(a) - node(b)))) for a, b in pairs)
    low = min(float(np.min(node(high) - node(low))) for high, low in junction_list)
    return peak, low


def code_lines(codes, previous):
    lines = []
    for port, value in codes.items():
        if previous.get(port) != value:
            lines.append(f"alter vc_{port} dc = $&{'vl' if value else 'zero'}")
    previous.update(codes)
    return lines


def codes_for(band, fine, prop=0, segments=0):
    codes = {}
    for k in range(6):
        codes[f"band{k}"] = (band >> k) & 1
    for k in range(8):
        codes[f"fine{k}"] = (fine >> k) & 1
    codes["prop"] = prop
    for k in range(4):
        codes[f"prop_seg{k}"] = (segments >> k) & 1
    return codes


def step_ps(band, fine, process):
    return 1000 / (STEPS_A_CYCLE * estimate_ghz(band, fine, process))


def tran_line(band, fine, process, window=WINDOW_CYCLES, share=1.0):
    frequency = estimate_ghz(band, fine, process)
    step = share * step_ps(band, fine, process)
    settle = SETTLE_CYCLES / frequency
    stop = settle + window / frequency
    return f"tran {step:.4f}p {stop:.3f}n {settle:.3f}n {step:.4f}p"


def run_lines(tag, band, fine, codes, process, previous, nodes, window=WINDOW_CYCLES, share=1.0):
    lines = code_lines(codes, previous)
    lines.append(tran_line(band, fine, process, window, share))
    lines.append(f"wrdata run_{tag}.txt v(clkp) v(clkn)")
    if nodes:
        lines.append(f"wrdata stress_{tag}.txt " + " ".join(f"v({node})" for node in nodes))
    lines.append(f"meas tran idco_{tag} avg i(vdd_dco)")
    lines.append(f"meas tran ivddl_{tag} avg i(vvddl)")
    lines.append("destroy all")
    return lines


def hop_lines(frequency, previous):
    """A run that starts on one band and hops to the next at HOP['at_ns'], as the logic would.

    The time step is set from the measured frequency of the band hopped to.
    """
    before = codes_for(HOP["from"], HOP["fine"])
    after = codes_for(HOP["to"], HOP["fine"])
    lines = code_lines(before, previous)
    lines.append(f"let hop_start = {HOP['at_ns']}e-9")
    lines.append(f"let hop_end = {HOP['at_ns'] + HOP['edge_ns']}e-9")
    for port in CODE_PORTS:
        if before[port] != after[port]:
            old = "$&vl" if before[port] else "$&zero"
            new = "$&vl" if after[port] else "$&zero"
            lines.append(f"alter @vc_{port}[pwl] = [ 0 {old} $&hop_start {old} $&hop_end {new} ]")
    step = 1e12 / (STEPS_A_CYCLE * HOP_STEP_MARGIN * frequency)
    lines.append(f"tran {step:.3f}p {HOP['at_ns'] + HOP['after_ns']:.3f}n 0 {step:.3f}p")
    lines.append("wrdata run_hop.txt v(clkp) v(clkn)")
    lines.append("destroy all")
    return lines


def control(lines, saved):
    head = [".control", "set wr_singlescale", "set wr_vecnames", "let vl = @vvddl[dc]", "let zero = 0"]
    head.append("save " + " ".join(saved))
    return "\n".join(head + lines + [".endc", ".end"]) + "\n"


def ring_saved(nodes=()):
    return ["v(clkp)", "v(clkn)", "i(vdd_dco)", "i(vvddl)"] + [f"v({node})" for node in nodes]


def sweep_body(runs, nodes, start, process):
    lines = []
    previous = {}
    for tag, band, fine, codes, judged in runs:
        lines += run_lines(tag, band, fine, codes, process, previous, nodes if judged else [])
    return "\n".join([f".include {TESTBENCH}", f".include {KICK}", *start, ""]) + control(lines, ring_saved(nodes))


def steps_body(kvdd_codes, checks, hop_frequency, start, process):
    """Supply sensitivity at kvdd_codes, the presets' check runs, the first of them again at
    half its step, then the band hop."""
    band, fine = kvdd_codes

    # every 2.5 V source moves together
    lines = ["let vd = @vdd_dco[dc]"]
    previous = {}
    for tag, sign in (("low", "-"), ("high", "+")):
        lines.append(f"let vd_{tag} = vd {sign} {SUPPLY_STEP}")
        for source in VDD_SOURCES:
            lines.append(f"alter {source} dc = $&vd_{tag}")
        codes = codes_for(band, fine)
        lines += run_lines(f"kvdd_{tag}", band, fine, codes, process, previous, [], KVDD_WINDOW_CYCLES)
    for source in VDD_SOURCES:
        lines.append(f"alter {source} dc = $&vd")
    if not checks:
        raise spice.SimulationError("no check run for the step check")
    for tag, band, fine in checks:
        lines += preset_lines(tag, band, fine, process, previous)
    tag, band, fine = checks[0]
    lines += preset_lines(half_tag(tag), band, fine, process, previous, 0.5)
    lines += hop_lines(hop_frequency, previous)
    return "\n".join([f".include {TESTBENCH}", f".include {KICK}", *start, ""]) + control(lines, ring_saved())


def half_tag(tag):
    return f"half_{tag}"


def ramp_body(nodes, band, fine):
    """Both supply orders, each rail ramped in RAMP_NS, codes following the logic rail."""
    lines = ["let vd = @vdd_dco[dc]", f"let ramp_first = {RAMP_NS}e-9", f"let ramp_second = {2 * RAMP_NS}e-9"]
    codes = codes_for(band, fine)
    for order in ("vdd_first", "vddl_first"):
        early, late = ("vd", "vl") if order == "vdd_first" else ("vl", "vd")
        ramps = {
            early: f"[ 0 0 $&ramp_first $&{early} ]",
            late: f"[ 0 0 $&ramp_first 0 $&ramp_second $&{late} ]",
        }
        for source in VDD_SOURCES:
            lines.append(f"alter @{source}[pwl] = {ramps['vd']}")
        lines.append(f"alter @vvddl[pwl] = {ramps['vl']}")
        for port in CODE_PORTS:
            if codes[port]:
                lines.append(f"alter @vc_{port}[pwl] = {ramps['vl']}")

        # The ring is not kicked here and only follows the rails, so the step is left to the
        # truncation control under a bound of a five-hundredth of a ramp.
        lines.append(f"tran 50p {2 * RAMP_NS + 5:.0f}n 0 {RAMP_STEP_NS:g}n uic")
        lines.append(f"wrdata ramp_{order}.txt " + " ".join(f"v({node})" for node in nodes))
        lines.append("destroy all")
    return f".include {TESTBENCH}\n\n" + control(lines, [f"v({node})" for node in nodes])


def deck_text(name):
    path = os.path.join(DECKS, f"{name}.sp")
    if not os.path.isfile(path):
        raise spice.SimulationError(f"{path} does not exist")
    with open(path) as stream:
        return stream.read()


def operating_nodesets(folder):
    """Nodesets for the ring, taps and bias, taken from the operating point with every rail up."""
    log = spice.run("dco_op", deck_text("operating_point"), folder)
    nodesets = []
    for name, value in re.findall(r"^([a-z0-9_.]+) = (\S+)$", log, re.MULTILINE):
        if "xbank" in name or name.endswith("_drive") or name in CODE_PORTS:
            continue
        nodesets.append(f".nodeset v({name})={value}")
    if not nodesets:
        raise spice.SimulationError("the operating point printed no node")
    return nodesets


def bias_node(name):
    return name.startswith("xbias.") or name in BIAS_NETS


def operating_start(folder, nodesets):
    """Lines that start the operating point of the runs at the nominal supply, and of the runs
    that move the supply.

    Where direct Newton converges from the nodesets, every run takes it, with ngspice's gmin
    stepping behind it. Where it does not, as at the slow corner, the runs go straight to gmin
    stepping, which starts from zero and takes nodesets only in its first step. The bias cell's
    operating point does not depend on the codes, so at the nominal supply an .ic holds it at the
    operating point deck's values, which halves the iterations, and a run that moves the supply
    takes the same values as nodesets. Each nodeset or .ic costs ngspice a pass over the matrix at
    every iteration, so only the bias cell's nodes are given.
    """
    body = "\n".join([f".include {TESTBENCH}", *nodesets, ".control", "op", ".endc", ".end"]) + "\n"
    log = spice.run("dco_op_direct", body, folder)
    if not re.search(r"gmin stepping|source stepping", log):
        return list(nodesets), list(nodesets)
    bias = [line for line in nodesets if bias_node(line.split("(", 1)[1].split(")", 1)[0])]
    if not bias:
        raise spice.SimulationError("no nodeset on the bias cell")
    held = [".options noopiter", *(line.replace(".nodeset ", ".ic ", 1) for line in bias)]
    return held, [".options noopiter", *bias]


def ring_frequency(folder, tag):
    data = waves.read(os.path.join(folder, f"run_{tag}.txt"))
    edges = waves.differential_edges(data["time"], data["v(clkp)"], data["v(clkn)"], "rise")
    if len(edges) < 3:
        raise waves.MeasureError(f"run {tag}: {len(edges)} rising edges, the ring did not start")
    return waves.frequency(edges)


def band_settle(edges, hop_time, settled_from=None):
    """Time from the code change until the running frequency stays within HOP_PPM of its final value.

    The running frequency is taken over HOP_CYCLES periods and placed at the middle of them.
    Its final value comes from an exponential fitted to the tail from HOP_FIT_FROM_NS after
    the hop, and the run must end within HOP_END_SHARE * HOP_PPM of it. Returns (settle_s, f_before, f_final).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise waves.MeasureError("band hop: edges missing or not increasing")
    if settled_from is None:
        settled_from = SETTLE_CYCLES / edges_frequency(edges)
    before = edges[(edges >= settled_from) & (edges <= hop_time)]
    if len(before) < 3:
        raise waves.MeasureError(f"band hop: {len(before)} edges before the hop")
    f_before = waves.frequency(before)

    after = edges[edges > hop_time]
    if len(after) < 4 * HOP_CYCLES:
        raise waves.MeasureError(f"band hop: {len(after)} edges after the hop")
    running = HOP_CYCLES / (after[HOP_CYCLES:] - after[:-HOP_CYCLES])
    stamps = (after[HOP_CYCLES:] + after[:-HOP_CYCLES]) / 2 - hop_time

    tail = stamps >= HOP_FIT_FROM_NS * 1e-9
    if np.count_nonzero(tail) < 4 * HOP_CYCLES:
        raise waves.MeasureError("band hop: run too short for its final value")
    f_final, amplitude, tau, rms = exponential_tail(stamps[tail], running[tail])
    if 1e6 * rms / f_final > HOP_FIT_PPM:
        raise waves.MeasureError(f"band hop: the tail is no exponential ({1e6 * rms / f_final:.0f} ppm rms)")
    left = 1e6 * abs(amplitude) * np.exp(-stamps[-1] / tau) / f_final
    if left > HOP_END_SHARE * HOP_PPM:
        raise waves.MeasureError(f"band hop: still {left:.0f} ppm from its final value at the end of the run")

    # hopping to a lower band removes capacitance, so f must rise
    if f_final < f_before * (1 + HOP_MIN_STEP):
        raise waves.MeasureError(f"band hop: f went from {f_before:.6e} to {f_final:.6e} Hz, not up by a band")

    outside = np.nonzero(1e6 * np.abs(running - f_final) / f_final > HOP_PPM)[0]
    settle = stamps[outside[-1]] if len(outside) else 0.0
    return float(max(settle, 0.0)), float(f_before), float(f_final)


def edges_frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def exponential_tail(t, f):
    """Least-squares fit of f = final + amplitude * exp(-t / tau) over a grid of tau."""
    best = None
    for tau in np.geomspace(1e-9, 1e-6, 400):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, f, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ coefficients - f) ** 2)))
        if best is None or rms < best[3]:
            best = (float(coefficients[0]), float(coefficients[1]), float(tau), rms)
    return best


def logged(log, pattern, tag):
    match = re.search(pattern, log, re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"no {tag} in the log")
    return match


def measured(log, name):
    match = logged(log, rf"^{name}\s*=\s*(\S+)", name)
    return float(match.group(1))


def preset(f0, f255, target):
    """Band and fine code for target, with the target nearest the middle of the fine span."""
    best = None
    for band in range(len(f0)):
        if f255[band] <= target <= f0[band]:
            share = (f0[band] - target) / (f0[band] - f255[band])
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        return None
    return best[0], int(round(255 * best[1]))


def preset_points(fine):
    """Fine codes measured first about a guess, inside the code range."""
    return sorted({max(0, fine - PRESET_SPAN), fine})


def preset_point_above(fine, target, points):
    """The code PRESET_SPAN above the guess when target lies past the guess, else None.

    points are the (fine, frequency) points measured so far, rails included.
    """
    above = min(255, fine + PRESET_SPAN)
    at_guess = [value for code, value in points if code == fine]
    if len(at_guess) != 1:
        raise waves.MeasureError(f"no single point at the guess {fine}")
    if target >= at_guess[0] or above in {code for code, _ in points}:
        return None
    return above


def read_presets(folder, f0, f255, guesses, start, process):
    """Band and fine code for each target, read off runs about its guess."""
    points = {label: [(0, f0[band]), (255, f255[band])] for label, (band, _) in guesses.items()}

    def measure(name, codes):
        runs = [(f"{label}_b{band}_f{fine}", band, fine) for label, band, fine in codes]
        if runs:
            spice.run(name, preset_body(runs, start, process), folder)
        for (label, _, fine), (tag, *_) in zip(codes, runs):
            points[label].append((fine, ring_frequency(folder, tag)))

    measure("dco_presets", [(label, band, fine) for label, (band, guess) in guesses.items()
                            for fine in preset_points(guess) if 0 < fine < 255])
    above = []
    for label, target in PRESET_TARGETS:
        band, guess = guesses[label]
        fine = preset_point_above(guess, target, points[label])
        if fine is not None:
            above.append((label, band, fine))
    measure("dco_presets_above", above)

    presets = {}
    for label, target in PRESET_TARGETS:
        fine = refined_fine(points[label], target)
        if fine is None:
            raise waves.MeasureError(f"the {label} target lies outside band {guesses[label][0]}'s measured points")
        presets[label] = guesses[label][0], fine
    return presets


def refined_fine(points, target):
    """Fine code where the band's measured (fine, frequency) points, joined by straight lines, reach target.

    The frequency must fall as the fine code rises. Returns None when target lies outside the points.
    """
    points = sorted(points)
    codes = np.array([code for code, _ in points], dtype=float)
    frequency = np.array([value for _, value in points], dtype=float)
    if len(points) < 2 or len(set(codes)) != len(codes) or not np.all(np.diff(frequency) < 0):
        raise waves.MeasureError("preset points are not falling in frequency with the fine code")
    if not frequency[-1] <= target <= frequency[0]:
        return None
    return int(round(float(np.interp(target, frequency[::-1], codes[::-1]))))


def preset_lines(tag, band, fine, process, previous, share=1.0):
    """A ring run from its own operating point at the step rule (spice.max_step) times share.

    The rule is taken at the bench's frequency estimate, which runs about 10 % high, so at
    3.1 GHz the step is 6.04 ps against the loop's 6.45 ps.
    """
    frequency = 1e9 * estimate_ghz(band, fine, process)
    step = share * 1e12 * spice.max_step(frequency)
    settle = SETTLE_CYCLES / frequency
    stop = settle + KVDD_WINDOW_CYCLES / frequency
    lines = code_lines(codes_for(band, fine), previous)
    lines += [f"tran {step:.4f}p {stop * 1e9:.3f}n {settle * 1e9:.3f}n {step:.4f}p",
              f"wrdata run_{tag}.txt v(clkp) v(clkn)", "destroy all"]
    return lines


def preset_body(runs, start, process):
    """Ring runs at the given (tag, band, fine) codes, each from its own operating point."""
    lines = []
    previous = {}
    for tag, band, fine in runs:
        lines += preset_lines(tag, band, fine, process, previous)
    return "\n".join([f".include {TESTBENCH}", f".include {KICK}", *start, ""]) + control(lines, ring_saved())


def stress_file(folder, name, pairs, junction_list):
    path = os.path.join(folder, name)
    values = stress(waves.read(path), pairs, junction_list)

    # a nan would drop out of the max over the runs
    if not all(math.isfinite(value) for value in values):
        raise waves.MeasureError(f"stress figures of {name} are not finite")

    # the node voltages of every band run take about 70 MB, so each file goes once it is read
    os.remove(path)
    return values


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    top_map = {"vddl": "vddl", "vss": "0", "nbias": "nbias"}
    top_map.update({port: port for port in CODE_PORTS})
    devices = lv_devices(top_map)
    pairs = stress_pairs(devices)
    junction_list = junctions(devices)
    nodes = stress_nodes(pairs, junction_list)
    process = corner["process"]
    start, supply_start = operating_start(folder, operating_nodesets(folder))

    # band sweep and proportional steps
    runs = []
    for band in range(64):
        for fine in (0, 255):
            runs.append((f"b{band}_f{fine}", band, fine, codes_for(band, fine), True))

    # the proportional runs repeat the fine 0 run's time grid, so its numerical error
    # cancels in a step of a few tens of ppm
    for band in PROP_BANDS:
        for segments in PROP_CODES:
            runs.append((f"b{band}_p{segments}", band, 0, codes_for(band, 0, 1, segments), False))

    # the model's other table codes, for its fit
    swept = {(band, fine, 0) for _, band, fine, *_ in runs}
    swept |= {(band, 0, segments) for band in PROP_BANDS for segments in PROP_CODES}
    for band, fine, units in model_ring.table_codes():
        if (band, fine, units) not in swept:
            runs.append((f"b{band}_f{fine}", band, fine, codes_for(band, fine, 1 if units else 0, units), False))
    log = spice.run("dco_sweep", sweep_body(runs, nodes, start, process), folder)

    frequency = {tag: ring_frequency(folder, tag) for tag, *_ in runs}
    by_code = {}
    for tag, band, fine, codes, _ in runs:
        units = sum(codes[port] << k for k, port in enumerate(PROP_BITS)) if codes["prop"] else 0
        by_code[(band, fine, units)] = frequency[tag]
    f0 = np.array([frequency[f"b{band}_f0"] for band in range(64)])
    f255 = np.array([frequency[f"b{band}_f255"] for band in range(64)])
    result = bands.figures(f0, f255)

    with open(os.path.join(folder, "dco_bands.csv"), "w") as stream:
        stream.write("band,f_fine0_hz,f_fine255_hz\n")
        for band in range(64):
            stream.write(f"{band},{f0[band]:.6e},{f255[band]:.6e}\n")

    peaks = [stress_file(folder, f"stress_b{band}_f{fine}.txt", pairs, junction_list)
             for band in range(64) for fine in (0, 255)]
    lv_peak = max(peak for peak, _ in peaks)
    junction_min = min(low for _, low in peaks)

    # preset codes from the rails, then from runs about that guess
    guesses = {}
    for label, target in PRESET_TARGETS:
        guesses[label] = preset(f0, f255, target)
        if guesses[label] is None:
            raise spice.SimulationError(f"no band reaches the {label} target")
    presets = read_presets(folder, f0, f255, guesses, start, process)

    # supply sensitivity, a run at each preset, the step check and the band hop
    kvdd_band, kvdd_fine = presets["n31"]
    checks = [(f"check_{label}_b{band}_f{fine}", band, fine) for label, (band, fine) in presets.items()]
    hop_frequency = f0[HOP["to"]] * (f255[HOP["to"]] / f0[HOP["to"]]) ** (HOP["fine"] / 255)
    spice.run("dco_steps", steps_body((kvdd_band, kvdd_fine), checks, hop_frequency, supply_start, process), folder)
    preset_error = {label: 1e6 * (ring_frequency(folder, tag) / target - 1)
                    for (label, target), (tag, *_) in zip(PRESET_TARGETS, checks)}
    f_low = ring_frequency(folder, "kvdd_low")
    f_high = ring_frequency(folder, "kvdd_high")
    step_change = 1e6 * (ring_frequency(folder, half_tag(checks[0][0])) / ring_frequency(folder, checks[0][0]) - 1)
    hop = waves.read(os.path.join(folder, "run_hop.txt"))
    hop_edges = waves.differential_edges(hop["time"], hop["v(clkp)"], hop["v(clkn)"], "rise")
    settle, _, _ = band_settle(hop_edges, HOP["at_ns"] * 1e-9)

    # both supply ramp orders
    spice.run("dco_ramp", ramp_body(nodes, 21, 128), folder)
    ramp = {order: stress_file(folder, f"ramp_{order}.txt", pairs, junction_list)
            for order in ("vdd_first", "vddl_first")}

    spice.figure("fmax_ghz", result["fmax_ghz"])
    spice.figure("fmin_ghz", result["fmin_ghz"])
    spice.figure("overlap_min_pct", result["overlap_min_pct"])
    spice.figure("fine_span_bands", result["fine_span_bands"])
    spice.figure("nonmonotonic_steps", result["nonmonotonic_steps"])
    spice.figure("lv_peak_v", max(lv_peak, *(peak for peak, _ in ramp.values())))
    spice.figure("lv_peak_bands_v", lv_peak)
    spice.figure("lv_peak_ramp_vdd_first_v", ramp["vdd_first"][0])
    spice.figure("lv_peak_ramp_vddl_first_v", ramp["vddl_first"][0])
    spice.figure("lv_junction_min_v", junction_min)
    spice.figure("lv_junction_ramp_min_v", min(low for _, low in ramp.values()))

    lsb = [1e6 * (f0[b] - f255[b]) / (255 * np.sqrt(f0[b] * f255[b])) for b in LSB_BANDS]
    for band, value in zip(LSB_BANDS, lsb):
        spice.figure(f"fine_lsb_ppm_b{band}", value)
    spice.figure("fine_lsb_ppm_min", min(lsb))
    spice.figure("fine_lsb_ppm_max", max(lsb))

    for band in PROP_BANDS:
        reference = frequency[f"b{band}_f0"]
        for segments in PROP_CODES:
            step = 1e6 * (reference - frequency[f"b{band}_p{segments}"]) / reference
            spice.figure(f"prop_step_ppm_b{band}_c{segments}", step)
        spice.figure(f"prop_unit_ppm_b{band}", 1e6 * (reference - frequency[f"b{band}_p8"]) / reference / 8)

    model_error, bank_error = model_errors(by_code, f0, f255)
    spice.figure("model_ring_error_ppm", model_error)
    spice.figure("bank_binary_error_ppm", bank_error)
    spice.figure("ring_step_ppm", step_change)

    spice.figure("band_settle_ns", 1e9 * settle)
    spice.figure("kvdd_mhz_per_v", (f_high - f_low) / (2 * SUPPLY_STEP) / 1e6)
    spice.figure("kvdd_f_ghz", (f_high + f_low) / 2e9)
    reference = f"b{kvdd_band}_f{0 if kvdd_fine < 128 else 255}"
    spice.figure("dco_current_ma", -1e3 * measured(log, f"idco_{reference}"))
    spice.figure("dco_vddl_current_ua", -1e6 * measured(log, f"ivddl_{reference}"))
    for label, _ in PRESET_TARGETS:
        spice.figure(f"preset_band_{label}", presets[label][0])
        spice.figure(f"preset_fine_{label}", presets[label][1])
        spice.figure(f"preset_guess_fine_{label}", guesses[label][1])
        spice.figure(f"preset_error_ppm_{label}", preset_error[label])
    cpu = time.process_time() - started + children_cpu()
    spice.figure("bench_cpu_s", cpu)
    spice.figure("cpu_minutes", cpu / 60)
    return 0


def model_errors(by_code, f0, f255):
    """Worst distance (ppm) over every band at both fine rails, of the model's fit to its own table
    codes and of six binary weights fitted to the whole table."""
    f0, f255 = np.asarray(f0, dtype=float), np.asarray(f255, dtype=float)
    if f0.shape != (64,) or f255.shape != (64,):
        raise waves.MeasureError("the band table needs 64 bands at fine 0 and 255")
    missing = [code for code in model_ring.table_codes() if code not in by_code]
    if missing:
        raise waves.MeasureError(f"the sweep lacks the model's codes {missing}")
    points = [{"band": band, "fine": fine, "prop_units": units, "freq_hz": by_code[(band, fine, units)]}
              for band, fine, units in model_ring.table_codes()]
    fitted = model_ring.fit(points, tolerance_ppm=math.inf)
    model_error = max(1e6 * abs(fitted.frequency(band, fine) / table[band] - 1)
                      for band in range(64) for fine, table in ((0, f0), (255, f255)))
    return model_error, model_ring.binary_bank_error_ppm(f0, f255)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
