"""The first 2/3 cell alone: the highest input frequency at which it divides by 2 and by 3.

The cell (div23_first) comes only from $SIGNOFF_NETLIST. benches/first_cell/first_cell_tb.sp
feeds it like the ring's divider tap and loads it with the second cell's input. One run holds
both ratios, each in a half of its own: x2 divides by 2 (p = 0 lifts rst to vdd) and x3 by 3
(p = 1, rst low, modin active every cycle). A trial is one run at one input frequency; the
search tries three frequencies at once, each in its own ngspice on one thread, and narrows
the bracket in which both ratios stop passing.

Bias: as in the divider bench, each half has the real bias cell, whose operating point is
solved alone once a run and given as .ic lines (the whole deck's operating point goes to nan
from a cold start). No source is random, and the header fixes the seed.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import combinations

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sentry import spice, waves  # noqa: E402

DECK = "benches/first_cell/first_cell_tb.sp"
HALVES = {2: "x2", 3: "x3"}

# search grid: multiples of 0.5 GHz from 3 to 16 GHz, which three rounds of three trials
# resolve (27 points: gaps of 28, 7, 2, 1)
LOW_HZ = 3.0e9
HIGH_HZ = 16.0e9
GRID_HZ = 0.5e9
POINTS = int(round((HIGH_HZ - LOW_HZ) / GRID_HZ)) + 1
PARALLEL = 3
ROUNDS = 3

# judge: input cycles let go before judging, then judged output periods of each ratio
SETTLE_CYCLES = 8
PERIODS = {2: 6, 3: 4}
# every rising (and every falling) output edge lies the same time after its input edge,
# within this share of an input period
LOCK_SHARE = 0.1
# every output level between two edges reaches this differential voltage, which steers a
# cml pair of the next cell to 98 % (4 kT/q)
MIN_SWING = 0.1
# the input clock of a run must run at the asked frequency within this share
CLOCK_SHARE = 0.02
# input cycles of a run: the settling cycles, up to a whole period before the opening edge,
# the judged periods, and two cycles for the closing edge
CYCLES = SETTLE_CYCLES + max(r * (PERIODS[r] + 1) for r in PERIODS) + 2

# the converter's levels: rst within this of vdd for p = 0, and under this for p = 1
RST_HIGH_MARGIN = 0.2
RST_LOW = 0.3


def grid_hz(index):
    return LOW_HZ + index * GRID_HZ


# bias

BIAS_BODY = """.include analog/bias.sp
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias
.control
op
print all
.endc
"""

BIAS_LINE = re.compile(r"^(?:v\()?(nb_[a-z]+|xbias\.[a-z0-9_]+)\)? = (\S+)$", re.MULTILINE)


def bias_lines(log):
    """.ic lines for both halves from the bias cell's operating point printed in log."""
    found = BIAS_LINE.findall(log)
    nodes = dict(found)
    if "nb_div" not in nodes:
        raise spice.SimulationError("the bias cell's operating point printed no nb_div")
    try:
        level = float(nodes["nb_div"])
    except ValueError:
        raise spice.SimulationError(f"nb_div is {nodes['nb_div']!r}") from None
    # the core's zero-current state leaves the line near ground
    if not 0.3 < level < 2.0:
        raise spice.SimulationError(f"nb_div sits at {level:.3g} V, out of the bias cell's working state")
    return [f".ic v({half}.{node})={value}" for half in HALVES.values() for node, value in found]


def solve_bias():
    return bias_lines(spice.run("first_cell_bias", BIAS_BODY))


# one trial

def saved():
    return [f"v({half}.{node})" for half in HALVES.values()
            for node in ("ckp", "ckn", "ck2p", "ck2n", "rst0")]


def body(frequency, data, bias, step_share=1.0):
    step = spice.max_step(frequency) * step_share
    stop = CYCLES / frequency
    vectors = " ".join(saved())
    return f"""
.param fclk={frequency:.6g}
.include {DECK}
{chr(10).join(bias)}

.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran 1p {stop:.5e} 0 {step:.4e}
wrdata {data} {vectors}
.endc
"""


@dataclass
class Verdict:
    good: bool
    why: str

    def __bool__(self):
        return self.good


def _edges_after(edges, start):
    return edges[edges > start]


def judge_edges(clock, rises, falls, vd_peaks, ratio, frequency, periods=None, settle=SETTLE_CYCLES):
    """Whether the output divides by ratio with every edge in place.

    clock: rising input edges; rises, falls: output edges; vd_peaks(t0, t1): the largest
    |outp - outn| between two times. After settle input cycles, the next periods + 1 rising
    output edges must each come exactly ratio input edges after the one before, with one
    falling edge between each two, at the same input edge of every period and neither level
    shorter than an input period, every rising (falling) edge the same time after its input edge
    within LOCK_SHARE of a period, and every level reaching MIN_SWING.
    """
    periods = PERIODS[ratio] if periods is None else periods
    period = 1 / frequency
    if len(clock) <= settle:
        return Verdict(False, "too few input edges")
    start = clock[settle]
    rises = _edges_after(rises, start)
    falls = _edges_after(falls, start)
    if len(rises) < periods + 1:
        return Verdict(False, f"{len(rises)} rising output edges after settling, {periods + 1} needed")
    rises = rises[:periods + 1]
    falls = falls[falls < rises[-1]]

    # the input edge that launched each output edge: the last one before it
    k_rise = np.searchsorted(clock, rises) - 1
    counts = np.diff(k_rise)
    if np.any(counts != ratio):
        return Verdict(False, f"periods of {counts.tolist()} input cycles")

    # exactly one falling edge in each period, after the same input edge
    between = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1])
    if np.any(between != 1):
        return Verdict(False, f"falling edges in each period: {between.tolist()}")
    falls = falls[falls > rises[0]]
    k_fall = np.searchsorted(clock, falls) - 1
    offsets = k_fall - k_rise[:-1]
    if np.any(offsets != offsets[0]) or not 1 <= offsets[0] <= ratio - 1:
        return Verdict(False, f"falling edges after input edges {offsets.tolist()} of their periods")

    for name, edges, launch in (("rising", rises, k_rise), ("falling", falls, k_fall)):
        delays = edges - clock[launch]
        if np.ptp(delays) > LOCK_SHARE * period:
            return Verdict(False, f"{name} output edges wander by {np.ptp(delays) * 1e12:.1f} ps")

    levels = np.sort(np.concatenate([rises, falls]))
    smallest = min(vd_peaks(a, b) for a, b in zip(levels[:-1], levels[1:]))
    if smallest < MIN_SWING:
        return Verdict(False, f"an output level reaches only {smallest * 1e3:.0f} mV")
    return Verdict(True, f"divides by {ratio}, delay {np.mean(rises - clock[k_rise]) * 1e12:.1f} ps")


def clock_edges(t, vp, vn, frequency, cycles):
    """Rising input edges, checked against the asked frequency and the run's length."""
    clock = waves.differential_edges(t, vp, vn, "rise")
    if len(clock) < cycles - 1:
        raise waves.MeasureError(f"{len(clock)} input edges in the data, {cycles - 1} expected")
    spacing = np.diff(clock)
    if np.any(np.abs(spacing * frequency - 1) > CLOCK_SHARE):
        raise waves.MeasureError(f"input edges {np.min(spacing) * 1e12:.2f} to {np.max(spacing) * 1e12:.2f} ps "
                                 f"apart, not {1e12 / frequency:.2f} ps")
    return clock


def judge(wave, ratio, frequency, cycles=CYCLES, periods=None):
    """Judges one half of a run's data (a dict from waves.read)."""
    half = HALVES[ratio]
    names = [f"v({half}.{node})" for node in ("ckp", "ckn", "ck2p", "ck2n")]
    missing = [name for name in ["time"] + names if name not in wave]
    if missing:
        raise waves.MeasureError(f"no {', '.join(missing)} in the data")
    t = wave["time"]
    if t[-1] < (cycles - 0.5) / frequency:
        raise waves.MeasureError(f"the data ends at {t[-1] * 1e9:.4g} ns, the run at {cycles / frequency * 1e9:.4g} ns")
    clock = clock_edges(t, wave[names[0]], wave[names[1]], frequency, cycles)
    vd = wave[names[2]] - wave[names[3]]
    rises = waves.crossings(t, vd, 0.0, "rise")
    falls = waves.crossings(t, vd, 0.0, "fall")

    def peaks(a, b):
        inside = (t > a) & (t < b)
        return float(np.max(np.abs(vd[inside]))) if np.any(inside) else 0.0

    return judge_edges(clock, rises, falls, peaks, ratio, frequency, periods)


def judge_file(path, ratio, frequency, cycles=CYCLES, periods=None):
    return judge(waves.read(path), ratio, frequency, cycles, periods)


def check_converters(wave, vdd):
    """The p-bit converters' rst levels: high for the divide-by-2 half, low for the other."""
    high = wave[f"v({HALVES[2]}.rst0)"]
    low = wave[f"v({HALVES[3]}.rst0)"]
    if np.min(high) < vdd - RST_HIGH_MARGIN or np.max(low) > RST_LOW:
        raise waves.MeasureError(f"rst sits at {np.min(high):.3f} V for p = 0 and {np.max(low):.3f} V "
                                 f"for p = 1")


def trial(frequency, bias, vdd, step_share=1.0):
    """Both ratios at one input frequency: {ratio: Verdict}."""
    name = f"first_cell_{frequency / 1e9:.2f}".replace(".", "p")
    data = f"{name}.txt"
    spice.run(name, body(frequency, data, bias, step_share))
    wave = waves.read(os.path.join(os.environ["SIGNOFF_DIR"], data))
    check_converters(wave, vdd)
    return {ratio: judge(wave, ratio, frequency) for ratio in HALVES}


# search

def bracket(results, ratios=tuple(HALVES)):
    """(lo, hi) grid indices: lo the highest tried with every tried index up to it passing
    every ratio (-1 if none), hi the lowest tried failing one (POINTS if none)."""
    failing = [index for index, verdicts in results.items()
               if not all(verdicts[ratio] for ratio in ratios)]
    hi = min(failing, default=POINTS)
    lo = max((index for index in results if index < hi), default=-1)
    return lo, hi


def next_trials(results, count=PARALLEL):
    """Up to count untried indices that shrink the bracket of both ratios most."""
    brackets = {bracket(results)}
    inside = sorted({index for lo, hi in brackets for index in range(lo + 1, hi)} - set(results))
    if not inside:
        return []

    def widest(chosen):
        gaps = []
        for lo, hi in brackets:
            marks = [lo] + [index for index in chosen if lo < index < hi] + [hi]
            gaps.append(max(np.diff(marks)))
        return max(gaps), sum(gaps)

    count = min(count, len(inside))
    return sorted(min(combinations(inside, count), key=lambda chosen: (widest(chosen), chosen)))


def search(run, rounds=ROUNDS, parallel=PARALLEL, log=print):
    """results {index: {ratio: Verdict}} from run(frequency), at most rounds x parallel trials."""
    results = {}
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        for _ in range(rounds):
            chosen = next_trials(results, parallel)
            if not chosen:
                break
            futures = {index: pool.submit(run, grid_hz(index)) for index in chosen}
            for index in chosen:
                results[index] = futures[index].result()
                verdicts = results[index]
                log(f"trial {grid_hz(index) / 1e9:.2f} GHz: "
                    + "; ".join(f"/{ratio} {'pass' if verdicts[ratio] else 'FAIL'} ({verdicts[ratio].why})"
                                for ratio in sorted(verdicts)))
    return results


def fmax_index(results, ratios):
    """Highest tried index at which every ratio passes, with every lower tried index passing."""
    best = -1
    for index in sorted(results):
        if not all(results[index][ratio] for ratio in ratios):
            break
        best = index
    return best


def figure_ghz(index):
    return 0.0 if index < 0 else grid_hz(index) / 1e9


def main():
    corner = spice.corner()
    # --half-step halves every transient step, to show the figure stable against the step
    step_share = 0.5 if "--half-step" in sys.argv[1:] else 1.0
    bias = solve_bias()
    results = search(lambda frequency: trial(frequency, bias, corner["vdd"], step_share))

    both = fmax_index(results, list(HALVES))
    for label, index in (("fmax_ghz", both), ("fmax_div2_ghz", fmax_index(results, [2])),
                         ("fmax_div3_ghz", fmax_index(results, [3]))):
        if index == POINTS - 1:
            # the top of the range passes: the figure is a lower bound
            print(f"{label}: the top of the range passes, so the figure is a lower bound")
        if index < 0:
            print(f"{label}: no tried frequency passes")
        spice.figure(label, figure_ghz(index))
    # the search resolves only the lower ratio's limit; the other's figure is the highest
    # frequency tried at which it still passed
    print("fmax_div2_ghz and fmax_div3_ghz: the same trials, which resolve only the lower of the two")
    spice.figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"first_cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
