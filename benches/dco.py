import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sentry import bands, spice, waves  # noqa: E402

DCO = os.path.join(ROOT, "analog", "dco.sp")
BANK = os.path.join(ROOT, "analog", "dco_bank.sp")
DRIVERS = os.path.join(ROOT, "analog", "dco_drivers.sp")

BAND_BITS = [f"band{k}" for k in range(6)]
FINE_BITS = [f"fine{k}" for k in range(8)]
CODE_PORTS = BAND_BITS + FINE_BITS + ["prop", "prop_seg0", "prop_seg1"]

# every run restarts from its own operating point, so a band hop never leaves an
# off drain recharging through its 100k bias resistor during the window

# a run settles for 1 ns or 3 cycles and then measures for 1.5 ns or 4 cycles,
# whichever is longer
SETTLE = (1.0, 3)
WINDOW = (1.5, 4)
STEPS_A_CYCLE = 50
PROP_BANDS = [0, 16, 32, 48, 63]
LSB_BANDS = [0, 31, 63]
SUPPLY_STEP = 0.05
RAMP_NS = 500.0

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


def voltage(node):
    return "0" if node == "0" else f"v({node})"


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


def stress_lines(pairs, junction_list, tag):
    lines = [f"let lvall = vector({len(pairs)})"]
    for k, (a, b) in enumerate(pairs):
        expression = voltage(a) if b == "0" else (f"-{voltage(b)}" if a == "0" else f"{voltage(a)}-{voltage(b)}")
        lines.append(f"let lvall[{k}] = vecmax(abs({expression}))")
    lines.append(f"let jall = vector({len(junction_list)})")
    for k, (high, low) in enumerate(junction_list):
        expression = voltage(high) if low == "0" else (f"-{voltage(low)}" if high == "0" else f"{voltage(high)}-{voltage(low)}")
        lines.append(f"let jall[{k}] = vecmin({expression})")
    lines.append("let lvpk = vecmax(lvall)")
    lines.append("let jmin = vecmin(jall)")
    lines.append(f'echo "stress {tag} $&lvpk $&jmin"')
    return lines


def header(bias_line, supplies):
    lines = [
        f'.include "{DCO}"',
        ".param vdd_step=0",
        f"vdd_dco vdd_dco 0 {supplies['vdd']}",
        f"vdd_bias vdd_bias 0 {supplies['vdd']}",
        f"vdd_load vdd_load 0 {supplies['vdd']}",
        f"vvddl vddl 0 {supplies['vddl']}",
        "",
        "* bias",
        bias_line,
        "",
        "* codes through 1k, the logic's output resistance",
    ]
    for port in CODE_PORTS:
        lines.append(f"vc_{port} {port}_drive 0 dc 0")
        lines.append(f"rc_{port} {port}_drive {port} 1k")
    lines += [
        "",
        "xdco vdd_dco vddl 0 nbias " + " ".join(CODE_PORTS) + " clkp clkn divp divn dco",
    ]
    lines += load_lines()
    lines.append("")
    return lines


def load_lines():
    # outbuf's input follower on clk, and on div the followers of the first 2/3 cell
    # and of the divider's retimer, with the top level's wires
    lines = ["", "* next stages"]
    loads = [("clkp", 1), ("clkn", 1), ("divp", 2), ("divn", 2)]
    for net, count in loads:
        lines.append(f"xcwire_{net} {net} 0 cparasitic c=10f")
        for k in range(count):
            emitter = f"{net}_follower{k}"
            lines.append(f"xqload_{net}{k} vdd_load {net} {emitter} 0 npn13G2 Nx=1")
            lines.append(f"xmload_{net}{k} {emitter} nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2")
            lines.append(f"xcload_{net}{k} {emitter} 0 cparasitic c=4f")
    return lines


def bias_line():
    return "xbias vdd_bias 0 vddl nbias nb_div nb_pd nb_buf bias"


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
    codes["prop_seg0"] = segments & 1
    codes["prop_seg1"] = (segments >> 1) & 1
    return codes


def tran_line(band, fine, process, window):
    frequency = estimate_ghz(band, fine, process)
    step_ps = 1000 / (STEPS_A_CYCLE * frequency)
    settle = max(SETTLE[0], SETTLE[1] / frequency)
    stop = settle + max(window[0], window[1] / frequency)
    return f"tran {step_ps:.3f}p {stop:.3f}n {settle:.3f}n {step_ps:.3f}p"


def sweep_deck(runs, pairs, junction_list, supplies, nodesets, process):
    lines = header(bias_line(), supplies)
    lines += nodesets
    lines += [
        "",
        "* start-up kick",
        "* An .ic on the ring defeats the operating point of the bias cell's start-up loop,",
        "* so the ring is started by a 40 ps differential current pulse instead.",
        "ikickp xdco.ring1p 0 pulse(0 0.4m 0 10p 10p 40p 1)",
        "ikickn 0 xdco.ring1n pulse(0 0.4m 0 10p 10p 40p 1)",
    ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "let vl = @vvddl[dc]", "let zero = 0"]
    previous = {}
    for tag, band, fine, codes, extra, window in runs:
        if extra:
            # a reset rebuilds the circuit, which drops every earlier alter
            lines += extra
            previous = {}
        lines += code_lines(codes, previous)
        lines.append(tran_line(band, fine, process, window))
        lines.append(f"wrdata run_{tag}.txt v(clkp) v(clkn)")
        lines.append(f"meas tran idco_{tag} avg i(vdd_dco)")
        lines.append(f"meas tran ivddl_{tag} avg i(vvddl)")
        if pairs:
            lines += stress_lines(pairs, junction_list, tag)
        lines.append("destroy all")
        lines.append("")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(order, pairs, junction_list, supplies, band, fine):
    first, second = ("vdd", "vddl") if order == "vdd_first" else ("vddl", "vdd")
    ramps = {first: (0, RAMP_NS), second: (RAMP_NS, 2 * RAMP_NS)}

    def pwl(value, rail):
        start, stop = ramps[rail]
        return f"pwl(0 0 {start}n 0 {stop}n {value})"

    lines = [
        f'.include "{DCO}"',
        f"vdd_dco vdd_dco 0 {pwl(supplies['vdd'], 'vdd')}",
        f"vdd_bias vdd_bias 0 {pwl(supplies['vdd'], 'vdd')}",
        f"vdd_load vdd_load 0 {pwl(supplies['vdd'], 'vdd')}",
        f"vvddl vddl 0 {pwl(supplies['vddl'], 'vddl')}",
        "",
        "* bias",
        bias_line(),
        "",
        "* codes follow the logic rail",
    ]
    codes = codes_for(band, fine)
    for port in CODE_PORTS:
        value = supplies["vddl"] if codes[port] else "0"
        source = pwl(value, "vddl") if codes[port] else "dc 0"
        lines.append(f"vc_{port} {port}_drive 0 {source}")
        lines.append(f"rc_{port} {port}_drive {port} 1k")
    lines += ["", "xdco vdd_dco vddl 0 nbias " + " ".join(CODE_PORTS) + " clkp clkn divp divn dco", ""]
    lines += load_lines()
    # the time step is left to the truncation control here, since only peak voltages are read
    lines += [".control", f"tran 50p {2 * RAMP_NS + 5}n 0 200p uic"]
    lines += stress_lines(pairs, junction_list, order)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_nodesets(folder, supplies):
    """Nodesets for the ring, taps and bias, taken from a plain operating point."""
    lines = header(bias_line(), supplies)
    lines += [".control", "op", "print all", ".endc", ".end"]
    log = spice.run("dco_op", "\n".join(lines) + "\n", folder)
    nodesets = []
    for name, value in re.findall(r"^([a-z0-9_.]+) = (\S+)$", log, re.MULTILINE):
        if "xbank" in name or name.endswith("_drive") or name in CODE_PORTS:
            continue
        nodesets.append(f".nodeset v({name})={value}")
    if not nodesets:
        raise spice.SimulationError("the operating point printed no node")
    return nodesets


def ring_frequency(folder, tag):
    data = waves.read(os.path.join(folder, f"run_{tag}.txt"))
    edges = waves.differential_edges(data["time"], data["v(clkp)"], data["v(clkn)"], "rise")
    if len(edges) < 3:
        raise waves.MeasureError(f"run {tag}: {len(edges)} rising edges, the ring did not start")
    return waves.frequency(edges)


def logged(log, pattern, tag):
    match = re.search(pattern, log, re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"no {tag} in the log")
    return match


def stress(log, tag):
    match = logged(log, rf"^stress {re.escape(tag)} (\S+) (\S+)", f"stress figures of {tag}")
    values = float(match.group(1)), float(match.group(2))

    # a nan would drop out of the max over the runs
    if not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"stress figures of {tag} are not finite")
    return values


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


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    supplies = {"vdd": "{vdd}", "vddl": "{vddl}"}
    top_map = {"vddl": "vddl", "vss": "0", "nbias": "nbias"}
    top_map.update({port: port for port in CODE_PORTS})
    devices = lv_devices(top_map)
    pairs = stress_pairs(devices)
    junction_list = junctions(devices)
    process = corner["process"]
    nodesets = operating_nodesets(folder, supplies)

    # band sweep and proportional steps
    runs = []
    for band in range(64):
        for fine in (0, 255):
            runs.append((f"b{band}_f{fine}", band, fine, codes_for(band, fine), [], WINDOW))

    # the proportional runs repeat the fine 0 run's time grid, so its numerical error
    # cancels in a step of a few tens of ppm
    for band in PROP_BANDS:
        for segments in (1, 2, 3):
            runs.append((f"b{band}_p{segments}", band, 0, codes_for(band, 0, 1, segments), [], WINDOW))
    log = spice.run("dco_sweep", sweep_deck(runs, pairs, junction_list, supplies, nodesets, process), folder)

    frequency = {tag: ring_frequency(folder, tag) for tag, *_ in runs}
    f0 = np.array([frequency[f"b{band}_f0"] for band in range(64)])
    f255 = np.array([frequency[f"b{band}_f255"] for band in range(64)])
    result = bands.figures(f0, f255)

    with open(os.path.join(folder, "dco_bands.csv"), "w") as stream:
        stream.write("band,f_fine0_hz,f_fine255_hz\n")
        for band in range(64):
            stream.write(f"{band},{f0[band]:.6e},{f255[band]:.6e}\n")

    peaks = [stress(log, f"b{band}_f{fine}") for band in range(64) for fine in (0, 255)]
    lv_peak = max(peak for peak, _ in peaks)
    junction_min = min(low for _, low in peaks)

    # preset codes and supply sensitivity
    presets = {}
    for label, target in (("n31", 3.1e9), ("n16", 1.6e9)):
        presets[label] = preset(f0, f255, target)
    kvdd_band, kvdd_fine = presets["n31"] if presets["n31"] else (0, 0)
    kvdd_runs = []
    for tag, offset in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP)):
        extra = [f"alterparam vdd_step={offset}", "reset"]
        kvdd_runs.append((f"kvdd_{tag}", kvdd_band, kvdd_fine, codes_for(kvdd_band, kvdd_fine), extra, WINDOW))
    supplies_step = {"vdd": "{vdd+vdd_step}", "vddl": "{vddl}"}
    kvdd_body = sweep_deck(kvdd_runs, [], [], supplies_step, nodesets, process)
    spice.run("dco_kvdd", kvdd_body, folder)
    f_low = ring_frequency(folder, "kvdd_low")
    f_high = ring_frequency(folder, "kvdd_high")

    # both supply ramp orders
    ramp = {}
    for order in ("vdd_first", "vddl_first"):
        ramp_log = spice.run(f"dco_ramp_{order}", ramp_deck(order, pairs, junction_list, supplies, 21, 128), folder)
        ramp[order] = stress(ramp_log, order)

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
        for segments in (1, 2, 3):
            reference = frequency[f"b{band}_f0"]
            step = 1e6 * (reference - frequency[f"b{band}_p{segments}"]) / reference
            spice.figure(f"prop_step_ppm_b{band}_s{segments}", step)

    spice.figure("kvdd_mhz_per_v", (f_high - f_low) / (2 * SUPPLY_STEP) / 1e6)
    spice.figure("kvdd_f_ghz", (f_high + f_low) / 2e9)
    reference = f"b{kvdd_band}_f{0 if kvdd_fine < 128 else 255}"
    spice.figure("dco_current_ma", -1e3 * measured(log, f"idco_{reference}"))
    spice.figure("dco_vddl_current_ua", -1e6 * measured(log, f"ivddl_{reference}"))
    for label in ("n31", "n16"):
        if presets[label] is None:
            raise spice.SimulationError(f"no band reaches the {label} target")
        spice.figure(f"preset_band_{label}", presets[label][0])
        spice.figure(f"preset_fine_{label}", presets[label][1])
    spice.figure("bench_cpu_s", time.process_time() - started + children_cpu())
    return 0


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
