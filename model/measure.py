import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from benches import dco, divider  # noqa: E402
from sentry import spice, waves  # noqa: E402
from sentry.waves import MeasureError  # noqa: E402

# project-relative, found through the sourcepath of signoff's .spiceinit
RING = "benches/model/ring.sp"
DETECTOR = "benches/model/detector.sp"
STAGES = "benches/model/stages.sp"
CONVERTER = "benches/model/converter.sp"

STEPS_A_CYCLE = 50

# ring table
TABLE_BANDS = [0, 16, 32, 48, 63]
MID_BANDS = [0, 63]
PROP_BANDS = [0, 32, 63]
PROP_UNITS = [1, 2, 3]

# supply step and band hop
TOP_HZ = 3.1e9
SUPPLY_STEP = 0.05
SUPPLY_EDGE = 100e-12
SUPPLY_WAIT_CYCLES = 4
SUPPLY_WINDOW_CYCLES = 8
HOP_FROM, HOP_TO, HOP_FINE = 32, 31, 128
HOP_AT = 4e-9
HOP_AFTER = 72e-9
HOP_EDGE = 80e-12
HOP_CYCLES = 32
HOP_FIT_FROM = 8e-9

# The hop run reads a time constant, not a frequency, so the constant error of a coarser step
# drops out, and half the usual steps a cycle buy twice the run.
HOP_STEPS_A_CYCLE = 25

# charge kicks into ring1p
KICKS = 20
KICK_SPACING_CYCLES = 2.5
KICK_LEAD_CYCLES = 7
KICK_CHARGE = 3e-15
KICK_WIDTH = 4e-12
KICK_SETTLE_CYCLES = 1.5
KICK_REACH_CYCLES = 2
KICK_STEPS_A_CYCLE = 50
BIAS_POINTS = 8
AC_MULTIPLE = 4

# ring noise groups by instance inside dco_cell
GROUPS = {"pair": ".xq", "load": ".xr", "tail": ".xm"}
RING_NODES = 6
OFFSET_HZ = 1e6

# divider
DIVIDER_ANCHOR_HZ = 3.1e9
DIVIDER_CEILING_HZ = 12.5e9
DIVIDER_TRIALS = 3
DIVIDER_RATIOS = (16, 31)

# input cycles after the divided edge that closes the checked periods, and the room left for a late first edge
CHECKED_PERIODS = 2
SHORT_TAIL = 2
FIRST_EDGE_SLACK = 2

# detector skew sweep
REF_PERIOD = 10e-9
SKEW_STEP = 1e-12
SKEW_SPAN = 6e-12
SETTLED_SHARE = 0.1
SWEEP_STEP = 25e-12

NOISE_BAND = (1e3, 2e11)


# ring table

def codes(band, fine, units=0):
    return dco.codes_for(band, fine, 1 if units else 0, units)


def ring_tag(band, fine, units):
    return f"b{band}_f{fine}_p{units}"


def table_runs():
    runs = [(band, fine, 0) for band in TABLE_BANDS for fine in (0, 255)]
    runs += [(band, 128, 0) for band in MID_BANDS]
    runs += [(band, 0, units) for band in PROP_BANDS for units in PROP_UNITS]
    return runs


def control(lines, saved):
    head = [".control", "set wr_singlescale", "set wr_vecnames", "let vl = @vvddl[dc]", "let zero = 0"]
    head.append("save " + " ".join(saved))
    return "\n".join(head + lines + [".endc", ".end"]) + "\n"


def ring_body(nodesets, lines, saved):
    return "\n".join([f".include {RING}", *nodesets, ""]) + control(lines, saved)


def table_body(nodesets, process):
    lines, previous = [], {}
    for band, fine, units in table_runs():
        lines += dco.code_lines(codes(band, fine, units), previous)

        # the proportional runs share the fine 0 run's time grid, so its numerical error cancels
        lines.append(dco.tran_line(band, fine, process))
        lines.append(f"wrdata run_{ring_tag(band, fine, units)}.txt v(clkp) v(clkn)")
        lines.append("destroy all")
    return ring_body(nodesets, lines, ["v(clkp)", "v(clkn)"])


def ring_nodesets(folder):
    body = f".include {RING}\n\n.control\nop\nprint all\n.endc\n.end\n"
    log = spice.run("model_ring_op", body, folder)
    nodesets = []
    for name, value in re.findall(r"^([a-z0-9_.]+) = (\S+)$", log, re.MULTILINE):
        if "xbank" in name or name.endswith("_drive") or name in dco.CODE_PORTS:
            continue
        nodesets.append(f".nodeset v({name})={value}")
    if not nodesets:
        raise spice.SimulationError("the ring's operating point printed no node")
    return nodesets


def wave_frequency(data, start=None, stop=None):
    edges = waves.differential_edges(data["time"], data["v(clkp)"], data["v(clkn)"], "rise")
    if start is not None:
        edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges, the ring did not run")
    return waves.frequency(edges)


def top_codes(points, target):
    """Band and fine code nearest target, from the table's fine 0 and 255 periods.

    The period is taken as linear in band and in fine code between the measured points, since
    it follows the node capacitance. Returns the code with target nearest the middle of its band.
    """
    ends = {}
    for point in points:
        if point["prop_units"] == 0 and point["fine"] in (0, 255):
            ends.setdefault(point["band"], {})[point["fine"]] = 1 / point["freq_hz"]
    bands = sorted(band for band, pair in ends.items() if len(pair) == 2)
    if len(bands) < 2:
        raise MeasureError("the ring table needs two bands at fine 0 and 255")
    every = np.arange(bands[0], bands[-1] + 1)
    low = np.interp(every, bands, [ends[band][0] for band in bands])
    high = np.interp(every, bands, [ends[band][255] for band in bands])
    wanted = 1 / target
    best = None
    for band, first, last in zip(every, low, high):
        if first <= wanted <= last:
            share = (wanted - first) / (last - first)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (int(band), share)
    if best is None:
        raise MeasureError(f"no band of the table reaches {target / 1e9:g} GHz")
    return best[0], int(round(255 * best[1]))


# supply step, band hop, kicks

def step_ps(frequency, steps=STEPS_A_CYCLE):
    return 1e12 / (steps * frequency)


def supply_lines(band, fine, frequency, previous):
    period = 1 / frequency
    step_at = (dco.SETTLE_CYCLES + SUPPLY_WINDOW_CYCLES) * period
    stop = step_at + (SUPPLY_WAIT_CYCLES + SUPPLY_WINDOW_CYCLES) * period
    lines = dco.code_lines(codes(band, fine), previous)
    lines += ["let vd = @vdd_dco[dc]", f"let vd_high = vd + {SUPPLY_STEP}",
              f"let step_at = {step_at:.6e}", f"let step_end = {step_at + SUPPLY_EDGE:.6e}"]
    for source in dco.VDD_SOURCES:
        lines.append(f"alter @{source}[pwl] = [ 0 $&vd $&step_at $&vd $&step_end $&vd_high ]")
    step = step_ps(frequency)
    lines.append(f"tran {step:.3f}p {stop * 1e9:.4f}n 0 {step:.3f}p")
    lines.append("wrdata run_supply.txt v(clkp) v(clkn)")
    lines.append("destroy all")
    for source in dco.VDD_SOURCES:
        lines.append(f"alter @{source}[pwl] = [ 0 $&vd 1 $&vd ]")
    return lines, step_at


def hop_lines(frequency, previous):
    before, after = codes(HOP_FROM, HOP_FINE), codes(HOP_TO, HOP_FINE)
    lines = dco.code_lines(before, previous)
    lines += [f"let hop_start = {HOP_AT:.4e}", f"let hop_end = {HOP_AT + HOP_EDGE:.4e}"]
    for port in dco.CODE_PORTS:
        if before[port] != after[port]:
            old = "$&vl" if before[port] else "$&zero"
            new = "$&vl" if after[port] else "$&zero"
            lines.append(f"alter @vc_{port}[pwl] = [ 0 {old} $&hop_start {old} $&hop_end {new} ]")
    step = step_ps(frequency, HOP_STEPS_A_CYCLE)
    lines.append(f"tran {step:.3f}p {(HOP_AT + HOP_AFTER) * 1e9:.4f}n 0 {step:.3f}p")
    lines.append("wrdata run_hop.txt v(clkp) v(clkn)")
    lines.append("destroy all")
    return lines


def kick_times(frequency):
    period = 1 / frequency
    spacing = (KICK_SPACING_CYCLES + 1 / KICKS) * period
    first = KICK_LEAD_CYCLES * period
    return first + spacing * np.arange(KICKS), first + spacing * KICKS + 2 * period


def kick_pwl(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
    return " ".join(points)


KICK_SAVED = ["v(clkp)", "v(clkn)", "v(xdco.ring1p)", "v(xdco.ring1n)", "v(xdco.ring3p)", "v(xdco.ring3n)",
              "v(nbias)"]


def kick_lines(band, fine, frequency, previous):
    times, stop = kick_times(frequency)
    lines = dco.code_lines(codes(band, fine), previous)
    lines.append(f"alter @ikick[pwl] = [ {kick_pwl(times)} ]")
    step = step_ps(frequency, KICK_STEPS_A_CYCLE)
    lines.append(f"tran {step:.3f}p {stop * 1e9:.4f}n 0 {step:.3f}p")
    lines.append("wrdata run_kicks.txt " + " ".join(KICK_SAVED))
    lines.append("destroy all")

    # node capacitance of ring1p from its admittance well above the ring's frequency
    lines.append("alter @ikick[pwl] = [ 0 0 1 0 ]")
    lines.append(f"ac lin 1 {AC_MULTIPLE * frequency:.6e} {AC_MULTIPLE * frequency:.6e}")
    lines.append("let yr = real(1/v(xdco.ring1p))")
    lines.append("let yi = imag(1/v(xdco.ring1p))")
    lines.append("print yr yi")
    return lines, times


def supply_body(nodesets, top, top_hz):
    lines, step_at = supply_lines(*top, top_hz, {})
    return ring_body(nodesets, lines, ["v(clkp)", "v(clkn)"]), step_at


def kicks_body(nodesets, top, top_hz, hop_hz):
    previous = {}
    lines, times = kick_lines(*top, top_hz, previous)

    # the hop leaves its code sources as pwl, so it runs last
    lines += hop_lines(hop_hz, previous)
    return ring_body(nodesets, lines, KICK_SAVED), times


def supply_sensitivity(data, frequency, step_at):
    period = 1 / frequency
    before = wave_frequency(data, step_at - SUPPLY_WINDOW_CYCLES * period, step_at)
    start = step_at + SUPPLY_EDGE + SUPPLY_WAIT_CYCLES * period
    after = wave_frequency(data, start, start + (SUPPLY_WINDOW_CYCLES + 0.5) * period)
    return (after - before) / SUPPLY_STEP


def hop_tau(edges, hop_at):
    """Time constant of the running frequency after a band hop, from an exponential fitted to it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("band hop: edges missing or not increasing")
    after = edges[edges > hop_at]
    if len(after) < 2 * HOP_CYCLES:
        raise MeasureError(f"band hop: {len(after)} edges after the hop")
    running = HOP_CYCLES / (after[HOP_CYCLES:] - after[:-HOP_CYCLES])
    stamps = (after[HOP_CYCLES:] + after[:-HOP_CYCLES]) / 2 - hop_at
    tail = after[:-HOP_CYCLES] - hop_at >= HOP_FIT_FROM
    if np.count_nonzero(tail) < HOP_CYCLES:
        raise MeasureError("band hop: run too short for a fit")
    final, amplitude, tau, rms = dco.exponential_tail(stamps[tail], running[tail])
    if 1e6 * rms / final > dco.HOP_FIT_PPM:
        raise MeasureError(f"band hop: the tail is no exponential ({1e6 * rms / final:.0f} ppm rms)")
    if tau >= 0.999e-6 or tau <= 1.001e-9:
        raise MeasureError(f"band hop: the fitted time constant {tau:.3g} s lies on the fit's bound")
    return tau


def kick_shifts(crossings, kicks, period, settle=KICK_SETTLE_CYCLES, reach=KICK_REACH_CYCLES):
    """Edge-time step that each kick leaves, from the crossings about it.

    crossings: alternating rising and falling crossings of one node pair, the first one rising.
    About each kick, the settled crossings of up to reach periods before it and after it are
    fitted as a + n * half + d (falling only) + step (after the kick). Crossings within settle
    periods after any kick are left out. A local fit leaves the ring's slow drift out of the steps.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or len(kicks) == 0:
        raise MeasureError("no crossings or no kicks")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings are not finite and increasing")
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kicks are not increasing")
    n = np.arange(len(crossings), dtype=float)
    keep = np.ones(len(crossings), dtype=bool)
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings <= kick + settle * period))
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    steps, halves = [], []
    for k, kick in enumerate(kicks):
        before = keep & (crossings > max(bounds[k], kick - reach * period)) & (crossings < kick)
        if k > 0:
            before &= crossings > bounds[k] + settle * period
        after = keep & (crossings > kick) & (crossings < min(bounds[k + 2], kick + (settle + reach) * period))
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise MeasureError(f"kick {k} has fewer than 2 settled crossings on a side")
        chosen = before | after
        matrix = np.column_stack([np.ones(len(n)), n - n[chosen][0], (n % 2 == 1).astype(float),
                                  after.astype(float)])[chosen]
        if np.linalg.matrix_rank(matrix) < 4:
            raise MeasureError(f"kick {k}: crossings about it fix no step")
        solution, *_ = np.linalg.lstsq(matrix, crossings[chosen], rcond=None)
        steps.append(solution[3])
        halves.append(solution[1])
    fitted = 2 * float(np.median(halves))
    if not abs(fitted / period - 1) < 0.05:
        raise MeasureError(f"fitted period {fitted:.4g} s is not the ring's {period:.4g} s")
    return np.array(steps), fitted


def isf(crossings, rises, kicks, period, charge):
    """Phase of each kick in the cycle, from the last rising crossing before it, and the phase step
    that it leaves per unit charge (rad/C, positive for an advance)."""
    if not charge > 0:
        raise MeasureError("kick charge must be positive")
    shifts, fitted = kick_shifts(crossings, kicks, period)
    rises = np.asarray(rises, dtype=float)
    centre = np.asarray(kicks, dtype=float) + KICK_WIDTH / 2
    index = np.searchsorted(rises, centre) - 1
    if np.any(index < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    phase = ((centre - rises[index]) / fitted) % 1.0
    return phase, -2 * np.pi * shifts / (fitted * charge)


def periodic(phases, values, at):
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % 1.0, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def bias_points(data, frequency):
    """Cell 1's node voltages at BIAS_POINTS phases of the cycle before the first kick."""
    t = data["time"]
    rises = waves.differential_edges(t, data["v(xdco.ring1p)"], data["v(xdco.ring1n)"], "rise")
    lead = rises[rises < (KICK_LEAD_CYCLES - 1) / frequency]
    if len(lead) < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = lead[-2], lead[-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    for phase in phases:
        at = start + phase * (stop - start)
        points.append({name: float(np.interp(at, t, data[f"v({net})"])) for name, net in
                       (("inp", "xdco.ring3n"), ("inn", "xdco.ring3p"), ("outp", "xdco.ring1p"),
                        ("outn", "xdco.ring1n"), ("nbias", "nbias"))})
    window = (t >= start) & (t <= stop)
    amplitude = float(np.ptp(data["v(xdco.ring1p)"][window]) / 2)
    return phases, points, amplitude


# noise

def read_raw(path):
    """Vectors of an ngspice ascii raw file with one real plot, as {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as stream:
        text = stream.read()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise MeasureError(f"{path}: no Values section")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not count or not points:
        raise MeasureError(f"{path}: no variable or point count")
    if re.search(r"^Flags:.*complex", head, re.MULTILINE):
        raise MeasureError(f"{path}: complex data")
    count, points = int(count.group(1)), int(points.group(1))
    listing = head.split("Variables:\n", 1)
    if len(listing) != 2:
        raise MeasureError(f"{path}: no Variables section")
    names = []
    for line in listing[1].splitlines():
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) < 3 or not fields[0].strip().isdigit():
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: nan or inf in data")
    return {name: table[:, column + 1].copy() for column, name in enumerate(names)}


def integrated_rms(frequency, density):
    """Root of the integral of density^2 over frequency (trapezoids in log f)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("noise spectrum missing or of unequal lengths")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density negative or not finite")
    power = density ** 2 * frequency
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(np.log(frequency)))))


def white_and_flicker(frequency, power):
    """A and B of power = A + B / f, by least squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequency) < 3 or frequency.shape != power.shape:
        raise MeasureError("noise spectrum too short for a flicker fit")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("noise power not positive")
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def device_groups(vectors):
    """Noise power of each group of cell devices against frequency, from a noise1 plot.

    Only per-device totals count; a vector whose name extends another's is one of its parts.
    """
    if "frequency" not in vectors:
        raise MeasureError("noise plot has no frequency")
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for device in names:
        if any(device != other and device.startswith(other) and device[len(other)] in "_ " for other in names):
            continue
        parts = device.split(".")
        if len(parts) < 4:
            raise MeasureError(f"noise device {device} is not inside the cell")

        # the kit's thermal network resistor carries no electrical noise with selft=0
        if parts[-1] == "rt":
            continue
        group = next((name for name, mark in GROUPS.items() if parts[2].startswith(mark[1:])), None)
        if group is None:
            raise MeasureError(f"noise device {device} belongs to no group")
        totals.setdefault(group, np.zeros(len(vectors["frequency"])))
        totals[group] += vectors["onoise_" + device] ** 2
    missing = [group for group in GROUPS if group not in totals]
    if missing:
        raise MeasureError(f"no noise from {', '.join(missing)}")
    return vectors["frequency"], totals


def ring_phase_noise(phases, gamma, noise_points, bias_phases, nodes=RING_NODES, offset=OFFSET_HZ):
    """Phase noise of each group at offset (dBc/Hz), and the 1/f^3 corner of their sum.

    gamma: phase step per charge (rad/C) at the kicks' phases; noise_points: for each bias phase,
    {group: (white A2/Hz, flicker A2)} of the short-circuit current into the kicked node.
    """
    if len(noise_points) != len(bias_phases) or not noise_points:
        raise MeasureError("one noise point is needed for each bias phase")
    at = periodic(phases, gamma, bias_phases)
    sources, white_sum, flicker_sum = {}, 0.0, 0.0
    omega = 2 * np.pi * offset
    for group in noise_points[0]:
        white = nodes * np.mean([at[j] ** 2 * point[group][0] for j, point in enumerate(noise_points)])
        flicker = nodes * np.mean([at[j] * math.sqrt(point[group][1]) for j, point in enumerate(noise_points)]) ** 2
        level = (white + flicker / offset) / (2 * omega ** 2)
        if not level > 0:
            raise MeasureError(f"no phase noise from {group}")
        sources[group] = 10 * math.log10(level)
        white_sum += white
        flicker_sum += flicker
    if not white_sum > 0:
        raise MeasureError("no white phase noise")
    return sources, flicker_sum / white_sum


def cell_noise_body(points, frequency):
    lines = [".include benches/model/cell_noise.sp", ".control", "set filetype=ascii"]
    for k, point in enumerate(points):
        for name in ("inp", "inn", "outp", "outn", "nbias"):
            lines.append(f"alter v{name} dc = {point[name]:.6f}")
        lines.append(f"noise v(sense) vinp dec 5 1e4 {10 * frequency:.4e} 1")
        lines.append(f"setplot noise{2 * k + 1}")
        lines.append(f"write cell_noise_{k}.raw all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# divider

def search(passes, low, high, trials):
    """Geometric bisection between low, known to pass, and high: the highest frequency found to pass,
    and the lowest found to fail (high if none failed).

    passes(f) is true where the divider counts correctly. Neither bound is run, so a search whose
    every trial passes gives its last trial, below the true limit.
    """
    if not (0 < low < high):
        raise MeasureError(f"search bounds {low} and {high} are not increasing and positive")
    for _ in range(trials):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


def short_run(ratio, frequency, name):
    """Whether the divider closes CHECKED_PERIODS whole periods of ratio input cycles after its
    first divided edge, and the delay from the input edge before the last of them to that edge.

    The first edge follows input edge 14 from the testbench's power-up state at 3.4 GHz, and one
    edge later at some corners near 9 GHz, so its place is no part of the check.
    """
    cycles = divider.FIRST_EDGE + FIRST_EDGE_SLACK + CHECKED_PERIODS * ratio + SHORT_TAIL
    wave = divider.simulate(name, frequency, [(0.0, ratio)], cycles)
    clock, divided = divider.edges(wave)
    if len(divided) < CHECKED_PERIODS + 1:
        return False, None
    periods = divider.counts(clock, divided[:CHECKED_PERIODS + 1])
    last = divided[CHECKED_PERIODS]
    delay = float(last - clock[np.searchsorted(clock, last) - 1])
    return bool(np.all(periods == ratio)), delay


def divider_figures():
    good, delay = short_run(16, DIVIDER_ANCHOR_HZ, "model_div16_anchor")
    if not good:
        raise MeasureError(f"ratio 16 miscounts at {DIVIDER_ANCHOR_HZ / 1e9:g} GHz")

    def passes(ratios):
        return lambda frequency: all(short_run(ratio, frequency, f"model_div{ratio}_{frequency / 1e6:.0f}")[0]
                                     for ratio in ratios)

    # the search runs the shorter ratio 16 alone, and ratio 31 must then pass at its result
    highest, failed = search(passes([16]), DIVIDER_ANCHOR_HZ, DIVIDER_CEILING_HZ, DIVIDER_TRIALS)
    if highest > DIVIDER_ANCHOR_HZ and not passes([31])(highest):
        highest, failed = search(passes(DIVIDER_RATIOS), DIVIDER_ANCHOR_HZ, highest, DIVIDER_TRIALS)
    if highest == DIVIDER_ANCHOR_HZ and not passes([31])(DIVIDER_ANCHOR_HZ):
        raise MeasureError(f"ratio 31 miscounts at {DIVIDER_ANCHOR_HZ / 1e9:g} GHz")
    return {"divider_fmax_hz": highest, "divider_fail_hz": failed, "divider_delay_s": delay}


# detector

def comparisons(data, ref_period):
    """Skew (divided minus reference crossing at the detector's inputs) and decision level half a
    reference period later, for each divided edge that has a reference edge within a quarter period."""
    t = data["time"]
    ref = waves.differential_edges(t, data["v(refp)"], data["v(refn)"], "rise")
    div = waves.differential_edges(t, data["v(divp)"], data["v(divn)"], "rise")
    if len(ref) == 0 or len(div) == 0:
        raise MeasureError("no reference or no divided edges")
    rail = float(np.median(data["v(vddl)"]))
    skews, levels = [], []
    for edge in div:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        sample = edge + ref_period / 2 - 20e-12
        if abs(edge - nearest) > ref_period / 4 or sample > t[-1]:
            continue
        skews.append(edge - nearest)
        levels.append(float(np.interp(sample, t, data["v(decision)"])) / rail)
    if len(skews) < 2:
        raise MeasureError(f"{len(skews)} comparisons in the sweep")
    return np.array(skews), np.array(levels)


def offset_and_window(skews, levels, settled=SETTLED_SHARE):
    """Skew at which the decision turns from early to late, and the skew range of unsettled decisions.

    A decision is settled when within settled of a rail. The skews must rise and the settled
    decisions must turn exactly once, from low (divided clock early) to high. The offset lies
    midway between the last early and the first late settled decision.
    """
    skews = np.asarray(skews, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if skews.ndim != 1 or skews.shape != levels.shape or len(skews) < 2:
        raise MeasureError("skews and decisions missing or of unequal lengths")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(levels))):
        raise MeasureError("nan or inf in the sweep")
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("skews do not rise through the sweep")
    early = levels <= settled
    late = levels >= 1 - settled
    unsettled = ~(early | late)
    decided = late[~unsettled]
    turns = np.count_nonzero(decided[1:] != decided[:-1])
    if turns != 1 or decided[0] or not decided[-1]:
        raise MeasureError(f"the settled decisions turn {turns} times, or not from early to late")
    offset = float((skews[early].max() + skews[late].min()) / 2)
    if not np.any(unsettled):
        return offset, 0.0
    spots = skews[unsettled]
    step = float(np.median(np.diff(skews)))
    return offset, float(spots.max() - spots.min() + step)


def slew(t, v, level, edge):
    """Slope of v at its first crossing of level, from the samples about it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = waves.crossings(t, v, level, edge)
    if len(times) == 0:
        raise MeasureError("no crossing for a slew rate")
    i = int(np.searchsorted(t, times[0]))
    low, high = max(i - 2, 0), min(i + 2, len(t) - 1)
    rate = (v[high] - v[low]) / (t[high] - t[low])
    if rate == 0 or not np.isfinite(rate):
        raise MeasureError("flat crossing")
    return abs(float(rate))


DETECTOR_SAVED = ["v(refp)", "v(refn)", "v(divp)", "v(divn)", "v(decision)", "v(vddl)", "v(xref.sa)",
                  "v(xpd.mp)", "v(xpd.mn)"]
CONVERTER_SAVED = ["v(xc2c.c1)", "v(xc2c.c2)"]


def divided_sources(edges, period, stop):
    """The stand-in's differential sources, rising at each of edges, 40 ps edges, high for half a period."""
    high, low = "{vdd}", "{vdd-0.4}"
    points = {"p": [f"0 {low}"], "n": [f"0 {high}"]}
    for edge in edges:
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            points[side].append(f"{edge:.6e} {first} {edge + 40e-12:.6e} {second}")
            fall = edge + period / 2
            if fall + 40e-12 < stop:
                points[side].append(f"{fall:.6e} {second} {fall + 40e-12:.6e} {first}")
    return (f"vdp sdp 0 pwl({' '.join(points['p'])})\n"
            f"vdn sdn 0 pwl({' '.join(points['n'])})\n")


def detector_body(edges, stop, step, name, arrival):
    # Newton fails now and then where the reference and divided edges meet in the sampler, so
    # the shared fragment restarts the integration every 5 ps about each divided edge.
    return f"""
.param tref={REF_PERIOD:.6e}
.param bp_rise={arrival % REF_PERIOD:.6e} bp_fall={(arrival + REF_PERIOD / 2) % REF_PERIOD:.6e}
.include {DETECTOR}
.include benches/common/breakpoints.sp
{divided_sources(edges, REF_PERIOD, stop)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(DETECTOR_SAVED)}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {name}.txt {" ".join(DETECTOR_SAVED)}
.endc
.end
"""


def converter_body():
    return f"""
.include {CONVERTER}
{divided_sources([1e-9], REF_PERIOD, 2e-9)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(CONVERTER_SAVED)}
tran 2e-12 2e-9 0 2e-12
wrdata converter.txt {" ".join(CONVERTER_SAVED)}
.endc
.end
"""


def detector_figures(folder):
    # one comparison with the divided clock 1.2 ns after the reference, for the paths' delays and slews
    spice.run("model_pd_first", detector_body([3.2e-9], 5e-9, 5e-12, "pd_first", 3.24e-9), folder)
    first = waves.read(os.path.join(folder, "pd_first.txt"))
    t = first["time"]
    ref = waves.differential_edges(t, first["v(refp)"], first["v(refn)"], "rise")
    div = waves.differential_edges(t, first["v(divp)"], first["v(divn)"], "rise")
    if len(ref) != 1 or len(div) != 1:
        raise MeasureError(f"first run: {len(ref)} reference and {len(div)} divided edges, expected one each")
    rail = float(np.median(first["v(vddl)"]))
    slews = {
        "sa": slew(t, first["v(xref.sa)"], rail / 2, "fall"),
        "master": slew(t, first["v(xpd.mp)"] - first["v(xpd.mn)"], 0.0, "both"),
    }

    # cml2cmos runs in a deck of its own, since with it the detector deck's operating point fails at ss
    spice.run("model_converter", converter_body(), folder)
    edge = waves.read(os.path.join(folder, "converter.txt"))
    slews["converter"] = slew(edge["time"], edge["v(xc2c.c1)"] - edge["v(xc2c.c2)"], 0.0, "both")

    # sweep: the divided clock slides SKEW_STEP a period past the reference
    count = int(round(2 * SKEW_SPAN / SKEW_STEP)) + 1
    stand_in = div[0] - 3.2e-9
    first = ref[0] - stand_in - SKEW_SPAN
    edges = first + np.arange(count) * (REF_PERIOD + SKEW_STEP)
    name = "pd_sweep"
    stop = edges[-1] + REF_PERIOD * 0.75
    spice.run("model_pd_sweep", detector_body(edges, stop, SWEEP_STEP, name, ref[0] - SKEW_SPAN), folder)
    skews, levels = comparisons(waves.read(os.path.join(folder, f"{name}.txt")), REF_PERIOD)
    offset, window = offset_and_window(skews, levels)
    return {"detector_offset_s": offset, "detector_window_s": window}, slews


def stages_body(level):
    return f"""
.param ref_level={level:.6f}
.include {STAGES}

.control
set filetype=ascii
noise v(xref.sa) vref dec 10 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}
setplot noise1
write stage_ref.raw onoise_spectrum
noise v(xpd.mp, xpd.mn) vrefd dec 10 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}
setplot noise3
write stage_master.raw onoise_spectrum
noise v(xc2c.c1, xc2c.c2) vdin dec 10 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}
setplot noise5
write stage_converter.raw onoise_spectrum
.endc
.end
"""


def threshold_body(vddl):
    return f"""
.param ref_level=0
.include {STAGES}

.control
dc vref 0 {vddl:.4f} 2m
meas dc ref_threshold when v(xref.sa)={vddl / 2:.4f} fall=1
.endc
.end
"""


def stage_noise(folder, slews, vddl):
    log = spice.run("model_stage_threshold", threshold_body(vddl), folder)
    level = float(dco.measured(log, "ref_threshold"))
    spice.run("model_stages", stages_body(level), folder)
    timing = {}
    for stage in ("ref", "master", "converter"):
        vectors = read_raw(os.path.join(folder, f"stage_{stage}.raw"))
        if "onoise_spectrum" not in vectors:
            raise MeasureError(f"stage_{stage}.raw has no onoise_spectrum")
        timing[stage] = integrated_rms(vectors["frequency"], vectors["onoise_spectrum"])
    return {
        "detector_noise_s": math.hypot(timing["ref"] / slews["sa"], timing["master"] / slews["master"]),
        "divider_noise_s": timing["converter"] / slews["converter"],
    }


# ring

def ring_table(folder, process, nodesets):
    spice.run("model_ring_table", table_body(nodesets, process), folder)
    points = []
    for band, fine, units in table_runs():
        data = waves.read(os.path.join(folder, f"run_{ring_tag(band, fine, units)}.txt"))
        points.append({"band": band, "fine": fine, "prop_units": units, "freq_hz": wave_frequency(data)})
    return points


def ring_figures(folder, process):
    nodesets = ring_nodesets(folder)
    points = ring_table(folder, process, nodesets)

    top = top_codes(points, TOP_HZ)
    by_code = {(p["band"], p["fine"], p["prop_units"]): p["freq_hz"] for p in points}
    body, step_at = supply_body(nodesets, top, TOP_HZ)
    spice.run("model_ring_supply", body, folder)
    supply = waves.read(os.path.join(folder, "run_supply.txt"))
    top_hz = wave_frequency(supply, dco.SETTLE_CYCLES / TOP_HZ, step_at)

    # kicks placed from the measured frequency, so that they step evenly through the cycle
    ends = [1 / by_code[(HOP_FROM, fine, 0)] for fine in (0, 255)]
    hop_hz = 1.02 / np.interp(HOP_FINE, [0, 255], ends)
    body, times = kicks_body(nodesets, top, top_hz, hop_hz)
    log = spice.run("model_ring_kicks", body, folder)

    hop = waves.read(os.path.join(folder, "run_hop.txt"))
    hop_edges = waves.differential_edges(hop["time"], hop["v(clkp)"], hop["v(clkn)"], "rise")
    figures = {
        "ring_points": points,
        "supply_hz_per_v": supply_sensitivity(supply, top_hz, step_at),
        "band_settle_tau_s": hop_tau(hop_edges, HOP_AT),
        "top_codes": top,
        "top_hz": top_hz,
    }

    kicks = waves.read(os.path.join(folder, "run_kicks.txt"))
    t = kicks["time"]
    node = kicks["v(xdco.ring1p)"] - kicks["v(xdco.ring1n)"]
    crossings = waves.crossings(t, node, 0.0, "both")
    rises = waves.crossings(t, node, 0.0, "rise")
    if len(crossings) == 0 or len(rises) == 0 or crossings[0] != rises[0]:
        crossings = crossings[1:]
    period = 1 / wave_frequency(kicks, 0, times[0])
    phases, gamma = isf(crossings, rises, times, period, KICK_CHARGE)
    bias_phases, bias, amplitude = bias_points(kicks, 1 / period)
    admittance = re.search(r"^yi\s*=\s*(\S+)", log, re.MULTILINE)
    if not admittance:
        raise spice.SimulationError("no node admittance in the log")
    capacitance = float(admittance.group(1)) / (2 * np.pi * AC_MULTIPLE * top_hz)
    if not capacitance > 0:
        raise MeasureError(f"ring node capacitance {capacitance} is not positive")
    qmax = capacitance * amplitude

    spice.run("model_cell_noise", cell_noise_body(bias, 1 / period), folder)
    noise_points = []
    for k in range(len(bias)):
        frequency, groups = device_groups(read_raw(os.path.join(folder, f"cell_noise_{k}.raw")))
        noise_points.append({group: white_and_flicker(frequency, power) for group, power in groups.items()})
    sources, corner = ring_phase_noise(phases, gamma, noise_points, bias_phases)
    figures["ring_noise"] = {
        "sources": sources,
        "flicker_corner_hz": corner,
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2)) * qmax),
        "qmax_c": qmax,
    }
    figures["isf"] = {"phase": phases.tolist(), "rad_per_c": gamma.tolist()}
    return figures


def cpu_seconds(started):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + usage.ru_utime + usage.ru_stime


def measure_blocks(workdir):
    """Block measurements of the phase-domain model at the corner that signoff gives (SI units)."""
    started = time.process_time()
    corner = spice.corner()
    if not os.path.isdir(workdir):
        raise spice.SimulationError(f"{workdir} does not exist")
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ring_figures, workdir, corner["process"])

        def periphery():
            found, slews = detector_figures(workdir)
            found.update(stage_noise(workdir, slews, corner["vddl"]))
            found.update(divider_figures())
            return found

        rest = pool.submit(periphery)
        result = {"corner": corner["name"]}
        result.update(ring.result())
        result.update(rest.result())
    result["cpu_minutes"] = cpu_seconds(started) / 60
    return result


def loop_blocks(workdir, ratio=31, frequency=3.1e9):
    """The ring table, the detector's offset and the divider's delay, which the whole loop's
    comparison with the model needs; the noise and supply runs are left out."""
    started = time.process_time()
    corner = spice.corner()
    if not os.path.isdir(workdir):
        raise spice.SimulationError(f"{workdir} does not exist")
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(lambda: ring_table(workdir, corner["process"], ring_nodesets(workdir)))
        detector = pool.submit(detector_figures, workdir)
        good, delay = short_run(ratio, frequency, f"model_div{ratio}_loop")
        if not good:
            raise MeasureError(f"ratio {ratio} miscounts at {frequency / 1e9:g} GHz")
        result = {"corner": corner["name"], "ring_points": table.result(), "divider_delay_s": delay}
        result.update(detector.result()[0])
    result["cpu_minutes"] = cpu_seconds(started) / 60
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    result = measure_blocks(folder)
    with open(os.path.join(folder, "blocks.json"), "w") as stream:
        json.dump(result, stream, indent=1)
    print(json.dumps(result, indent=1))
    spice.figure("cpu_minutes", result["cpu_minutes"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print(f"block measurements failed: {error}", file=sys.stderr)
        sys.exit(1)
