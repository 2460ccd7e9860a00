import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sentry.spice import cpu_minutes  # noqa: E402
from sentry import spice, waves  # noqa: E402

DECK = "benches/divider/divider_tb.sp"

SWEEP_HZ = 3.4e9
DELAY_HZ = 3.1e9
DELAY_PERIODS = 1
FMAX_PERIODS = 2

# p bits come from 1.2 V logic
P_EDGE = 100e-12

# A cleared bit lifts rst through the converter's 60 kohm pull-up, so the first cell can still
# swallow for a cycle or two after the change. A divided edge within this many input cycles
# after a change does not open a judged period.
P_SETTLE = 4

# Each ratio is judged on the one divided period that follows its change. The bits move on to
# the next ratio this many input cycles after that period opens, when every cell has taken its
# bit for the period, and the next period still has at least 10 cycles to settle.
LAG = 6

# input cycles after the last planned divided edge, which hold that edge
TAIL = 2

# The power-up state of the testbench deck puts the first divided edge right after this input
# edge, at every corner and code. The plan places every change from it.
FIRST_EDGE = 14

SAVED = ["v(ckp)", "v(ckn)", "v(divp)", "v(divn)", "i(vdiv)"]


def bits_pwl(changes, bit):
    """changes: list of (time, ratio); the level is written as {vddl} or 0."""
    points = []
    level = None
    for t, ratio in changes:
        new = "{vddl}" if (ratio - 16) >> bit & 1 else "0"
        if level is None:
            points.append(f"0 {new}")
        elif new != level:
            points.append(f"{t:.5e} {level} {t + P_EDGE:.5e} {new}")
        level = new
    return " ".join(points)


_bias = {}
_bias_lock = threading.Lock()


def bias_lines():
    """The bias cell's operating point, solved alone once a run, as .ic lines."""
    # imported here, since the settle bench imports the model through the loop bench
    from benches import settle

    with _bias_lock:
        if "lines" not in _bias:
            _bias["lines"] = "\n".join(settle.bias_state())
        return _bias["lines"]


def body(frequency, changes, stop, data, bias):
    step = spice.max_step(frequency)
    bits = "\n".join(f"vp{bit} ps{bit} 0 pwl({bits_pwl(changes, bit)})" for bit in range(4))
    return f"""
.param fclk={frequency:.6g}
.include {DECK}
{bias}

* quiet reference, held at its cml levels
xrhp vdd refp 0 rppd w=2u l=5.6u b=0
xrhn vdd refn 0 rppd w=2u l=5.6u b=0
xrhd refn 0 0 rppd w=0.5u l=10.6u b=0

* ratio bits
{bits}

.control
set wr_singlescale
set wr_vecnames
save {" ".join(SAVED)}
tran 1p {stop:.5e} 0 {step:.4e}
wrdata {data} {" ".join(SAVED)}
.endc
"""


def simulate(name, frequency, changes, cycles):
    data = f"{name}.txt"
    spice.run(name, body(frequency, changes, cycles / frequency, data, bias_lines()))
    return waves.read(os.path.join(os.environ["SIGNOFF_DIR"], data))


def edges(wave):
    t = wave["time"]
    clock = waves.differential_edges(t, wave["v(ckp)"], wave["v(ckn)"], "rise")
    divided = waves.differential_edges(t, wave["v(divp)"], wave["v(divn)"], "rise")
    return clock, divided


def counts(clock, divided):
    """Input cycles in each divided period, from the input edges between divided edges."""
    return np.diff(np.searchsorted(clock, divided))


def judged(clock, divided, ratio, after, before):
    """Whether the first divided period that opens after `after` opens by `before` and holds
    exactly ratio input cycles. A missing opening or closing edge fails."""
    opening = int(np.searchsorted(divided, after, side="right"))
    if opening + 1 >= len(divided) or divided[opening] > before:
        return False
    return bool(counts(clock, divided[opening:opening + 2])[0] == ratio)


def plan(codes):
    """Ratio changes in input cycles, the opening bounds of each ratio's judged period, and the
    run's length.

    Divided edges are counted in input edges. The first comes at FIRST_EDGE, and every ratio
    then takes one period. The bits of the next ratio change LAG cycles after a period opens,
    so each period is decided between two changes, which flip different bits in a Gray code.
    A period opens at most LAG / 2 cycles late, as after a ratio that miscounts by one or two,
    and never within P_SETTLE cycles of its change.
    """
    changes, windows = [], []
    edge, change = FIRST_EDGE, 0
    for index, code in enumerate(codes):
        ratio = 16 + code
        changes.append((change, ratio))
        windows.append((ratio, change + P_SETTLE if index else 0, edge + LAG // 2))
        change = edge + LAG
        edge += ratio
    return changes, windows, edge + TAIL


def first_edge(clock, divided):
    """Input edges before the first divided edge, or None without one."""
    return int(np.searchsorted(clock, divided[0])) if len(divided) else None


def sweep(codes, name):
    """The ratios of codes in one run at SWEEP_HZ.

    The codes follow a Gray code, so one bit changes at a time.
    """
    changes, windows, cycles = plan(codes)
    changes = [(start / SWEEP_HZ, ratio) for start, ratio in changes]
    clock, divided = edges(simulate(name, SWEEP_HZ, changes, cycles))
    # without the first edge in place no window of the plan can be judged, so none is correct
    if first_edge(clock, divided) != FIRST_EDGE:
        print(f"{name}: first divided edge after input edge {first_edge(clock, divided)}, "
              f"the plan expects {FIRST_EDGE}", flush=True)
        return {ratio: False for ratio, _, _ in windows}
    return {ratio: judged(clock, divided, ratio, after / SWEEP_HZ, before / SWEEP_HZ)
            for ratio, after, before in windows}


def fixed(ratio, frequency, name, periods):
    """One ratio at one frequency from the power-up state: the first divided edge in place, then
    periods whole periods, and no other divided edge."""
    cycles = FIRST_EDGE + periods * ratio + TAIL
    wave = simulate(name, frequency, [(0.0, ratio)], cycles)
    clock, divided = edges(wave)
    good = (first_edge(clock, divided) == FIRST_EDGE
            and np.array_equal(counts(clock, divided), np.full(periods, ratio)))
    return wave, clock, divided, good


def delay_and_current():
    ratio = 31
    wave, clock, divided, good = fixed(ratio, DELAY_HZ, "divider_delay", DELAY_PERIODS)
    if not good:
        raise waves.MeasureError(f"ratio {ratio} miscounts at {DELAY_HZ / 1e9:g} GHz, or its first divided "
                                 f"edge is not after input edge {FIRST_EDGE}")

    # each divided edge after the first against the input edge just before it
    later = divided[1:]
    launch = clock[np.searchsorted(clock, later) - 1]
    delay = np.mean(later - launch)

    t = wave["time"]
    window = (t >= divided[0]) & (t <= divided[-1])
    current = -np.trapezoid(wave["i(vdiv)"][window], t[window]) / (t[window][-1] - t[window][0])
    return delay, current


def fmax(ratio, low=4.0e9, high=10.0e9, trials=4):
    """Geometric bisection between a passing and a failing frequency; returns the last pass."""
    if not fixed(ratio, low, f"divider_fmax{ratio}_low", FMAX_PERIODS)[3]:
        raise waves.MeasureError(f"ratio {ratio} already fails at {low / 1e9:g} GHz")
    for trial in range(trials):
        middle = np.sqrt(low * high)
        if fixed(ratio, middle, f"divider_fmax{ratio}_{trial}", FMAX_PERIODS)[3]:
            low = middle
        else:
            high = middle
    return low


def main():
    spice.corner()
    gray = [code ^ code >> 1 for code in range(16)]

    # two ngspice runs at a time: the two halves of the sweep, then the delay run
    with ThreadPoolExecutor(max_workers=2) as pool:
        # Each half keeps p3 fixed, since the last cell's swallow latch holds until about 10
        # input cycles after the divided edge, past LAG.
        halves = [pool.submit(sweep, gray[8:], "divider_sweep_high"),
                  pool.submit(sweep, gray[:8], "divider_sweep_low")]
        timing = pool.submit(delay_and_current)
        results = {}
        for half in halves:
            results.update(half.result())
        delay, current = timing.result()

    for ratio in sorted(results):
        print(f"ratio {ratio}: {'correct' if results[ratio] else 'wrong'}")
    spice.figure("ratios_correct", sum(results.values()))
    spice.figure("div_delay_ps", delay * 1e12)
    spice.figure("div_current_ma", current * 1e3)

    if "--fmax" in sys.argv:
        with ThreadPoolExecutor(max_workers=2) as pool:
            highest = {ratio: pool.submit(fmax, ratio) for ratio in (16, 31)}
            for ratio, frequency in highest.items():
                spice.figure(f"fmax_n{ratio}_ghz", frequency.result() / 1e9)

    spice.figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
