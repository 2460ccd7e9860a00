import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sentry import spice, waves  # noqa: E402

SWEEP_HZ = 3.4e9
DELAY_HZ = 3.1e9
CHECKED = 2
STEPS_PER_CYCLE = 50

# the dco's divider tap: 760 ohm rppd loads, 300 mV swing
TAP_OHMS = 760
SWING = 0.3

# The tap is fed as its first three odd harmonics, flat at the top and 29 ps from 20 to 80 %
# at 3.4 GHz. A sum of sines sets no breakpoints, which would add a dozen steps a cycle.
# It starts at the top of a cycle, where a tap at rest would sit.
HARMONICS = {1: 1.0, 3: 0.2, 5: 0.04}
FLAT = 0.84

# p bits come from 1.2 V logic
P_OHMS = 2e3
P_EDGE = 100e-12

# A cleared bit lifts rst through the converter's 60 kohm pull-up, so the first cell can still
# swallow for a cycle or two after the change. Divided edges that close within this many input
# cycles of a change are not taken as the start of a clean period.
P_SETTLE = 4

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


# The operating point of the bias cell and the divider together is fragile, and which deck
# fails changes with the start code, the corner and the clock source. A run that fails there is
# repeated with the next of these starts: the divider's rail ramped up after the operating
# point, a hint on the bias lines with shunts of 0.1 nS and 10 nS, and the clock started at
# the bottom of its cycle. Each is (divider rail, extra lines, clock phase in degrees).
HINT = ".nodeset v(nb_div)=1.0 v(nb_pd)=1.0 v(nb_dco)=1.0 v(nb_buf)=1.0"
STARTS = {
    "plain": ("{vdd}", "", 0),
    "ramp": ("pwl(0 0 0.5n {vdd})", "", 0),
    "hint": ("{vdd}", f"{HINT}\n.option gmin=1e-10", 0),
    "shunt": ("{vdd}", f"{HINT}\n.option gmin=1e-10 rshunt=1e8", 0),
    "shunt_ramp": ("pwl(0 0 0.5n {vdd})", f"{HINT}\n.option gmin=1e-10 rshunt=1e8", 0),
    "low": ("{vdd}", "", 180),
    "low_ramp": ("pwl(0 0 0.5n {vdd})", "", 180),
}
START_FAILURES = ("Timestep too small", "operating point")


def body(frequency, changes, stop, data, start="plain"):
    step = 1 / frequency / STEPS_PER_CYCLE
    rail, extra, phase = STARTS[start]
    tap = []
    for side, sign in (("p", 1), ("n", -1)):
        node = "tap_mid"
        for k, share in HARMONICS.items():
            following = f"sw{side}" if k == max(HARMONICS) else f"sw{side}{k}"
            amplitude = sign * share * SWING / 2 / FLAT
            tap.append(f"vh{k}{side} {following} {node} sin(0 {amplitude:.5g} {k * frequency:.6g} 0 0 {(90 + phase) * k})")
            node = following
    tap = "\n".join(tap)
    bits = "\n".join(f"vp{b} ps{b} 0 pwl({bits_pwl(changes, b)})\nrp{b} ps{b} p{b} {P_OHMS:g}"
                     for b in range(4))
    return f"""
.include "{ROOT}/analog/divider.sp"

vvdd vdd 0 {{vdd}}
vdiv vdd_div 0 {rail}
{extra}
vvddl vddl 0 {{vddl}}

* bias
ven en 0 {{vddl}}
xbias vdd 0 en nb_dco nb_div nb_pd nb_buf bias

* tap: thevenin source of the dco's divider tap
vtap tap_mid 0 {{vdd-{SWING / 2:g}}}
{tap}
rtapp swp ckp {TAP_OHMS}
rtapn swn ckn {TAP_OHMS}

* ratio bits
{bits}

xdiv vdd_div vddl 0 ckp ckn p0 p1 p2 p3 divp divn nb_div divider

* detector input, as the sampler's clock followers, and the wire to it
xqlp vdd divp dlp 0 npn13G2 Nx=1
xqln vdd divn dln 0 npn13G2 Nx=1
xmlp dlp nb_pd 0 0 sg13_hv_nmos w=20u l=1u ng=2
xmln dln nb_pd 0 0 sg13_hv_nmos w=20u l=1u ng=2
xwp divp 0 cparasitic c=12f
xwn divn 0 cparasitic c=12f
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f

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
    for start in STARTS:
        try:
            spice.run(name, body(frequency, changes, cycles / frequency, data, start))
            break
        except spice.SimulationError as error:
            if start == list(STARTS)[-1] or not any(text in str(error) for text in START_FAILURES):
                raise
            print(f"{name}: no start with {start}, trying again", file=sys.stderr)
    return waves.read(os.path.join(os.environ["SIGNOFF_DIR"], data))


def edges(wave):
    t = wave["time"]
    clock = waves.differential_edges(t, wave["v(ckp)"], wave["v(ckn)"], "rise")
    divided = waves.differential_edges(t, wave["v(divp)"], wave["v(divn)"], "rise")
    return clock, divided


def counts(clock, divided):
    """Input cycles in each divided period, from the input edges between divided edges."""
    return np.diff(np.searchsorted(clock, divided))


def correct(clock, divided, ratio, start, stop):
    """At least CHECKED consecutive periods in (start, stop), each exactly ratio input cycles.

    The first divided edge after start closes a period that may mix two ratios, so it only opens the check.
    """
    inside = divided[(divided > start) & (divided < stop)]
    periods = counts(clock, inside)
    return len(periods) >= CHECKED and bool(np.all(periods == ratio))


def sweep(codes, name):
    """The ratios of codes in one run at SWEEP_HZ.

    The codes follow a Gray code, so one bit changes at a time and the period that
    holds the change is either the old ratio or the new one.
    """
    changes, windows = [], []
    cycles = 0
    for code in codes:
        ratio = 16 + code
        if changes:
            length = P_SETTLE + max(ratio, changes[-1][1]) + CHECKED * ratio + 3
            windows.append((ratio, cycles + P_SETTLE, cycles + length))
        else:
            length = (CHECKED + 3) * ratio
            windows.append((ratio, cycles + 2 * ratio, cycles + length))
        changes.append((cycles / SWEEP_HZ, ratio))
        cycles += length

    clock, divided = edges(simulate(name, SWEEP_HZ, changes, cycles))
    return {ratio: correct(clock, divided, ratio, first / SWEEP_HZ, last / SWEEP_HZ)
            for ratio, first, last in windows}


def fixed(ratio, frequency, name):
    """One ratio at one frequency: start-up, then CHECKED periods."""
    cycles = (CHECKED + 3) * ratio
    wave = simulate(name, frequency, [(0.0, ratio)], cycles)
    clock, divided = edges(wave)
    good = correct(clock, divided, ratio, 2 * ratio / frequency, cycles / frequency)
    return wave, clock, divided, good


def delay_and_current():
    ratio = 31
    wave, clock, divided, good = fixed(ratio, DELAY_HZ, "divider_delay")
    if not good:
        raise waves.MeasureError(f"ratio {ratio} miscounts at {DELAY_HZ / 1e9:g} GHz")

    # each divided edge against the input edge just before it
    last = divided[-CHECKED:]
    launch = clock[np.searchsorted(clock, last) - 1]
    delay = np.mean(last - launch)

    t = wave["time"]
    window = (t >= divided[-CHECKED - 1]) & (t <= divided[-1])
    current = -np.trapezoid(wave["i(vdiv)"][window], t[window]) / (t[window][-1] - t[window][0])
    return delay, current


def fmax(ratio, low=4.0e9, high=10.0e9, trials=4):
    """Geometric bisection between a passing and a failing frequency; returns the last pass."""
    if not fixed(ratio, low, f"divider_fmax{ratio}_low")[3]:
        raise waves.MeasureError(f"ratio {ratio} already fails at {low / 1e9:g} GHz")
    for trial in range(trials):
        middle = np.sqrt(low * high)
        if fixed(ratio, middle, f"divider_fmax{ratio}_{trial}")[3]:
            low = middle
        else:
            high = middle
    return low


def main():
    spice.corner()
    gray = [code ^ code >> 1 for code in range(16)]

    # two ngspice runs at a time: the two halves of the sweep, then the delay run
    with ThreadPoolExecutor(max_workers=2) as pool:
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
