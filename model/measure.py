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
from model import noise  # noqa: E402
from model import ring as ring_model  # noqa: E402
from sentry import spice, waves  # noqa: E402
from sentry.waves import MeasureError  # noqa: E402

# project-relative, found through the sourcepath of signoff's .spiceinit
RING = "benches/model/ring.sp"
DETECTOR = "benches/model/detector.sp"
STAGES = "benches/model/stages.sp"
RETIMER = "benches/model/retimer.sp"

STEPS_A_CYCLE = 50

# ring table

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

# detector skew sweep, clocked by the divider from a 3.1 GHz tap
# The divider runs at N = 16 and the reference at the divided rate, which halves the sweep
# against N = 31. The divided pulse stays two input periods (0.65 ns) at every ratio.
DETECTOR_RATIO = 16
DETECTOR_TAP_HZ = 3.1e9
REF_PERIOD = DETECTOR_RATIO / DETECTOR_TAP_HZ
SKEW_STEP = 1e-12
SKEW_SPAN = 5e-12
SETTLED_SHARE = 0.1
FIRST_REFERENCE = 2.8e-9
FIRST_TAIL = 1.5e-9

NOISE_BAND = (1e3, 2e11)

# current step into the tails' bias line, about 20 mV at tt
BIAS_STEP_A = 20e-6
BIAS_WINDOW_CYCLES = 8
BIAS_WAIT_CYCLES = 20
BIAS_MIN_STEP_V = 2e-3


# ring table

def codes(band, fine, units=0):
    return dco.codes_for(band, fine, 1 if units else 0, units)


def ring_tag(band, fine, units):
    return f"b{band}_f{fine}_p{units}"


def table_runs():
    return ring_model.table_codes()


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
    return 1e12 * min(1 / (steps * frequency), spice.EDGE_STEP)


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
    step = float(np.median(np.diff(skews)))
    if np.max(np.diff(skews)) > 2.5 * step:
        raise MeasureError(f"the skews jump by {np.max(np.diff(skews)) * 1e12:.3g} ps in a sweep of "
                           f"{step * 1e12:.3g} ps steps")
    if not np.any(unsettled):
        return offset, 0.0
    spots = skews[unsettled]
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
                  "v(xpd.mp)", "v(xpd.mn)", "v(xc2c.c1)", "v(xc2c.c2)", "v(ckp)", "v(ckn)"]


def detector_tap_hz():
    """Divider input at which each divided period is SKEW_STEP longer than the reference period."""
    return DETECTOR_RATIO / (REF_PERIOD + SKEW_STEP)


def detector_body(bias, reference_delay, stop, name):
    tap = detector_tap_hz()
    return f"""
.param fclk={tap:.9e} tref={REF_PERIOD:.6e} ref_delay={reference_delay:.6e}
.include {DETECTOR}
{bias}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(DETECTOR_SAVED)}
tran 1p {stop:.6e} 0 {spice.max_step(tap):.3e}
wrdata {name}.txt {" ".join(DETECTOR_SAVED)}
.endc
.end
"""


def detector_figures(folder):
    bias = divider.bias_lines()

    # one comparison with the reference well ahead of the first divided edge, for the paths'
    # delays and slews; the divider's power-up state puts that edge after input edge FIRST_EDGE.
    # The reference buffer's first edge from its operating point arrives up to 47 ps late (ss),
    # so the lag is taken from its second edge, and the sweep's first comparison is dropped.
    stop = FIRST_REFERENCE + REF_PERIOD + FIRST_TAIL
    spice.run("model_pd_first", detector_body(bias, FIRST_REFERENCE, stop, "pd_first"), folder)
    first = waves.read(os.path.join(folder, "pd_first.txt"))
    t = first["time"]
    ref = waves.differential_edges(t, first["v(refp)"], first["v(refn)"], "rise")
    div = waves.differential_edges(t, first["v(divp)"], first["v(divn)"], "rise")
    if len(ref) != 2 or len(div) < 1 or not ref[0] < div[0] < ref[1]:
        raise MeasureError(f"first run: {len(ref)} reference and {len(div)} divided edges, expected a "
                           "reference edge, a divided edge and a second reference edge")
    rail = float(np.median(first["v(vddl)"]))
    slews = {
        "sa": slew(t, first["v(xref.sa)"], rail / 2, "fall"),
        "master": slew(t, first["v(xpd.mp)"] - first["v(xpd.mn)"], 0.0, "both"),
        "converter": slew(t, first["v(xc2c.c1)"] - first["v(xc2c.c2)"], 0.0, "both"),
    }

    # sweep: every divided period is SKEW_STEP longer than the reference's, so the divided edge
    # slides past the reference, from -SKEW_SPAN at the second divided edge
    count = int(round(2 * SKEW_SPAN / SKEW_STEP)) + 1
    lag = ref[1] - FIRST_REFERENCE - REF_PERIOD
    name = "pd_sweep"
    stop = div[0] + count * (REF_PERIOD + SKEW_STEP) + REF_PERIOD / 2
    reference = div[0] + SKEW_SPAN + SKEW_STEP - lag
    spice.run("model_pd_sweep", detector_body(bias, reference, stop, name), folder)
    sweep = waves.read(os.path.join(folder, f"{name}.txt"))
    skews, levels = comparisons(sweep, REF_PERIOD)
    if len(skews) != count + 1:
        raise MeasureError(f"{len(skews)} comparisons in the sweep, expected {count + 1}")
    skews, levels = skews[1:], levels[1:]
    offset, window = offset_and_window(skews, levels)
    found = {"detector_offset_s": offset, "detector_window_s": window,
             "divider_delay_s": loaded_delay(sweep, DETECTOR_RATIO)}
    return found, slews


def loaded_delay(data, ratio):
    """Mean delay from the input edge before each divided edge to that edge, after the first
    divided edge, in a run whose divider is loaded as in the loop. Every period must hold ratio
    input cycles."""
    t = data["time"]
    clock = waves.differential_edges(t, data["v(ckp)"], data["v(ckn)"], "rise")
    divided = waves.differential_edges(t, data["v(divp)"], data["v(divn)"], "rise")
    if len(divided) < 2 or len(clock) == 0 or clock[0] > divided[0]:
        raise MeasureError(f"{len(divided)} divided edges, need two after an input edge for the divider's delay")
    counts = divider.counts(clock, divided)
    if np.any(counts != ratio):
        raise MeasureError(f"the divider counts {counts.tolist()}, not {ratio}")
    later = divided[1:]
    return float(np.mean(later - clock[np.searchsorted(clock, later) - 1]))


def stages_body(level, shift_drive, shift_y, band=NOISE_BAND):
    analyses = [("ref", "v(xref.sa)", "vref"), ("shift", "v(xshift.x)", "vshift_sb"),
                ("master", "v(xpd.mp, xpd.mn)", "vrefd"), ("clock", "v(xpdc.ckp, xpdc.ckn)", "vclkd"),
                ("bias", "v(nb_dco)", "vref")]
    lines = [f".param ref_level={level:.6f} shift_drive={shift_drive:.6f} shift_y={shift_y:.6f}",
             f".include {STAGES}", "", ".control", "set filetype=ascii"]
    for k, (stage, output, source) in enumerate(analyses):
        lines += [f"noise {output} {source} dec 10 {band[0]:.3e} {band[1]:.3e}", f"setplot noise{2 * k + 1}",
                  f"write stage_{stage}.raw onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


STAGE_EDGE_SAVED = ["v(xedge.sa)", "v(xedge.x)", "v(xedge.y)", "v(vddl)"]


def threshold_body(vddl):
    return f"""
.param ref_level=0 shift_drive=0 shift_y=0
.include {STAGES}

.control
set wr_singlescale
set wr_vecnames
dc vref 0 {vddl:.4f} 2m
meas dc ref_threshold when v(xref.sa)={vddl / 2:.4f} fall=1
tran 1p 2n 0 1p
wrdata stage_edge.txt {" ".join(STAGE_EDGE_SAVED)}
.endc
.end
"""


def shift_body(level, shift_y, vdd, vddl):
    return f"""
.param ref_level={level:.6f} shift_drive=0 shift_y={shift_y:.6f}
.include {STAGES}

.control
dc vshift_sb 0 {vddl:.4f} 1m
meas dc shift_drive when v(xshift.x)={vdd / 2:.4f} fall=1
.endc
.end
"""


def retimer_body(band=NOISE_BAND):
    lines = [f".include {RETIMER}", "", ".control", "set filetype=ascii"]
    for k, (stage, output) in enumerate((("output", "v(divp, divn)"), ("followers", "v(xdiv.rckh, xdiv.rckl)"))):
        lines += [f"noise {output} vr dec 10 {band[0]:.3e} {band[1]:.3e}", f"setplot noise{2 * k + 1}",
                  f"write retimer_{stage}.raw onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def spectrum(path):
    vectors = read_raw(path)
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasureError(f"{os.path.basename(path)} has no noise spectrum")
    return vectors["frequency"], vectors["onoise_spectrum"]


def crossing_state(data, vdd):
    """Slew of the level shifter's x through mid-rail as it falls, and y at that instant."""
    t = data["time"]
    times = waves.crossings(t, data["v(xedge.x)"], vdd / 2, "fall")
    if len(times) == 0:
        raise MeasureError("the level shifter's x never falls through mid-rail")
    return slew(t, data["v(xedge.x)"], vdd / 2, "fall"), float(np.interp(times[0], t, data["v(xedge.y)"]))


def divided_slews(folder, name="model_div16_anchor"):
    """Slews of the divided clock and of the ring clock at their rising crossings, from a divider run."""
    data = waves.read(os.path.join(folder, f"{name}.txt"))
    t = data["time"]
    return {"divided": slew(t, data["v(divp)"] - data["v(divn)"], 0.0, "rise"),
            "ring_clock": slew(t, data["v(ckp)"] - data["v(ckn)"], 0.0, "rise")}


def stage_noise(folder, slews, corner):
    """Timing noise of each stage in the phase path, and the bias line's noise into the ring's tails."""
    vdd, vddl = corner["vdd"], corner["vddl"]
    log = spice.run("model_stage_threshold", threshold_body(vddl), folder)
    level = float(dco.measured(log, "ref_threshold"))
    shift_slew, shift_y = crossing_state(waves.read(os.path.join(folder, "stage_edge.txt")), vdd)
    log = spice.run("model_stage_shift", shift_body(level, shift_y, vdd, vddl), folder)
    drive = float(dco.measured(log, "shift_drive"))
    spice.run("model_stages", stages_body(level, drive, shift_y), folder)
    spice.run("model_retimer", retimer_body(), folder)

    rms = {}
    for stage in ("ref", "shift", "master", "clock"):
        rms[stage] = integrated_rms(*spectrum(os.path.join(folder, f"stage_{stage}.raw")))
    for stage in ("output", "followers"):
        rms[stage] = integrated_rms(*spectrum(os.path.join(folder, f"retimer_{stage}.raw")))
    clocks = divided_slews(folder)
    timing = {
        "detector_s": math.hypot(noise.timing_jitter(rms["master"], slews["master"]),
                                 noise.timing_jitter(rms["clock"], clocks["divided"])),
        "reference_buffer_s": math.hypot(noise.timing_jitter(rms["ref"], slews["sa"]),
                                         noise.timing_jitter(rms["shift"], shift_slew)),
        "divider_s": math.hypot(noise.timing_jitter(rms["output"], clocks["divided"]),
                                noise.timing_jitter(rms["followers"], clocks["ring_clock"])),
    }

    # the bias line's density fitted as white plus flicker over the jitter band
    frequency, density = spectrum(os.path.join(folder, "stage_bias.raw"))
    inside = (frequency >= noise.BAND[0]) & (frequency <= noise.BAND[1])
    white, flicker = white_and_flicker(frequency[inside], density[inside] ** 2)
    return {
        "detector_noise_s": math.hypot(timing["detector_s"], timing["reference_buffer_s"]),
        "divider_noise_s": timing["divider_s"],
        "phase_path_noise": dict(timing, **{f"{stage}_v": value for stage, value in rms.items()}),
        "bias_line_noise": {"white_v2_hz": white, "flicker_v2": flicker},
    }


# tail current sensitivity

def bias_step_body(nodesets, top, frequency):
    period = 1 / frequency
    step_at = (dco.SETTLE_CYCLES + BIAS_WINDOW_CYCLES) * period
    stop = step_at + SUPPLY_EDGE + (BIAS_WAIT_CYCLES + BIAS_WINDOW_CYCLES + 0.5) * period
    source = f"ibias_step 0 nbias pwl(0 0 {step_at:.6e} 0 {step_at + SUPPLY_EDGE:.6e} {BIAS_STEP_A:.3e})"
    step = spice.max_step(frequency)
    lines = dco.code_lines(codes(*top), {})
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata run_bias.txt v(clkp) v(clkn) v(nbias)")
    saved = ["v(clkp)", "v(clkn)", "v(nbias)"]
    return "\n".join([f".include {RING}", source, *nodesets, ""]) + control(lines, saved), step_at


def tail_sensitivity(data, frequency, step_at):
    """Ring frequency against the tails' bias line (Hz/V), from windows before and after a current step."""
    period = 1 / frequency
    t = data["time"]
    before = (step_at - BIAS_WINDOW_CYCLES * period, step_at)
    start = step_at + SUPPLY_EDGE + BIAS_WAIT_CYCLES * period
    after = (start, start + BIAS_WINDOW_CYCLES * period)
    shift = [wave_frequency(data, *window) for window in (before, after)]
    level = [float(np.mean(data["v(nbias)"][(t >= low) & (t <= high)])) for low, high in (before, after)]
    if not abs(level[1] - level[0]) > BIAS_MIN_STEP_V:
        raise MeasureError(f"the bias step moved nbias by {1e3 * (level[1] - level[0]):.3g} mV")
    return (shift[1] - shift[0]) / (level[1] - level[0]), level[1] - level[0]


def bias_figures(folder, nodesets, top, frequency):
    body, step_at = bias_step_body(nodesets, top, frequency)
    spice.run("model_ring_bias", body, folder)
    hz_per_v, step_v = tail_sensitivity(waves.read(os.path.join(folder, "run_bias.txt")), frequency, step_at)
    return {"tail_hz_per_v": hz_per_v, "tail_step_v": step_v, "carrier_hz": frequency}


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

    figures["tail_sensitivity"] = bias_figures(folder, nodesets, top, top_hz)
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
            found.update(divider_figures())
            found.update(stage_noise(workdir, slews, corner))
            return found

        rest = pool.submit(periphery)
        result = {"corner": corner["name"]}
        result.update(ring.result())
        result.update(rest.result())
    level, flicker_corner = noise.bias_phase_noise(result["bias_line_noise"]["white_v2_hz"],
                                                   result["bias_line_noise"]["flicker_v2"],
                                                   result["tail_sensitivity"]["tail_hz_per_v"])
    result["ring_noise"] = noise.with_source(result["ring_noise"], "bias", level, flicker_corner)
    result["cpu_minutes"] = cpu_seconds(started) / 60
    return result


def loop_blocks(workdir):
    """The ring table, the detector's offset and the divider's delay, which the whole loop's
    comparison with the model needs; the noise and supply runs are left out."""
    started = time.process_time()
    corner = spice.corner()
    if not os.path.isdir(workdir):
        raise spice.SimulationError(f"{workdir} does not exist")
    # the detector's sweep runs the divider near 3.1 GHz, loaded as in the loop, and gives its delay
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(lambda: ring_table(workdir, corner["process"], ring_nodesets(workdir)))
        detector = pool.submit(detector_figures, workdir)
        result = {"corner": corner["name"], "ring_points": table.result()}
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
