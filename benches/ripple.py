import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from benches import lockstep  # noqa: E402
from sentry import spice, waves  # noqa: E402

RATIO = lockstep.RATIO
REFERENCE_HZ = lockstep.REFERENCE_HZ
PERIOD = lockstep.PERIOD
TARGET_HZ = lockstep.TARGET_HZ
# 200 steps a ring cycle for jitter
STEP = 1 / TARGET_HZ / 200

RIPPLE_VPP = 10e-3
RIPPLE_HZ = 20e6
RIPPLE_PERIODS = 2

SUPPLY_LINES = ("vvdd vdd 0 {vdd}", "vvddosc vdd_osc 0 {vdd}")

SAVED = ["v(xpll.refp)", "v(xpll.refn)", "v(xpll.divp)", "v(xpll.divn)", "v(clk_outp)", "v(clk_outn)",
         "v(decision)", "v(vdd)"]


def rippled_deck(text, start):
    """The loop deck with both 2.5 V pins moved onto one sinusoid that starts at start."""
    lines = text.splitlines()
    for supply in SUPPLY_LINES:
        found = [index for index, line in enumerate(lines) if line.strip() == supply]
        if len(found) != 1:
            raise spice.SimulationError(f"the loop deck holds {len(found)} lines {supply!r}, expected one")
        name, positive, negative = supply.split()[:3]
        lines[found[0]] = (f"{name} {positive} {negative} dc {{vdd}} "
                           f"sin({{vdd}} {RIPPLE_VPP / 2:.6g} {RIPPLE_HZ:.6g} {start:.6e} 0 0)")
    return "\n".join(lines) + "\n"


def tie(edges, nominal_hz):
    """Time-interval error of each edge against an ideal clock at nominal_hz, in s, about its mean."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise waves.MeasureError(f"{len(edges)} edges, need at least 3 for a time-interval error")
    if not np.all(np.isfinite(edges)):
        raise waves.MeasureError("nan or inf in the edges")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise waves.MeasureError("edges are not strictly increasing")

    # a missed or doubled edge shows as a period far from the nominal one
    nominal = 1 / nominal_hz
    if np.any(np.abs(periods / nominal - 1) > 0.25):
        raise waves.MeasureError("a period is more than 25 % off the nominal one, an edge is missing or doubled")
    error = edges - edges[0] - np.arange(len(edges)) * nominal
    return error - np.mean(error)


def main():
    corner = spice.corner()
    folder = os.environ["SIGNOFF_DIR"]

    ring, pin_masks, start, first, lag = lockstep.lock_codes(corner, folder, "ripple", STEP)
    delay = (first - lag) % PERIOD

    # ripple from the first comparison, before the loop is in lock
    with open(lockstep.DECK) as stream:
        deck = rippled_deck(stream.read(), first)
    rippled = os.path.join(folder, "pll_ripple.sp")
    with open(rippled, "w") as stream:
        stream.write(deck)
    stop = first + RIPPLE_PERIODS / RIPPLE_HZ + 0.3e-9
    spice.run("ripple", lockstep.body(delay, delay + lockstep.RELEASE, stop, SAVED, pin_masks, start, STEP, rippled))
    data = waves.read(os.path.join(folder, "waves.txt"))

    supply = data["v(vdd)"][data["time"] > first]
    spice.figure("ripple_vpp_mv", (np.max(supply) - np.min(supply)) * 1e3)
    output = lockstep.differential(data, "v(clk_outp)", "v(clk_outn)")
    output = output[(output >= first) & (output <= first + RIPPLE_PERIODS / RIPPLE_HZ)]
    error = tie(output, TARGET_HZ)
    divided = lockstep.differential(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = lockstep.differential(data, "v(xpll.refp)", "v(xpll.refn)")
    phase = waves.phase_errors(divided[divided >= first - PERIOD / 2], reference)

    spice.figure("tie_pp_ps", (np.max(error) - np.min(error)) * 1e12)
    spice.figure("tie_rms_ps", np.std(error) * 1e12)
    spice.figure("freq_error_ppm", (waves.frequency(output) / TARGET_HZ - 1) * 1e6)
    spice.figure("phase_max_ps", np.max(np.abs(phase)) * 1e12)
    spice.figure("reference_lag_ps", lag * 1e12)
    times = os.times()
    spice.figure("cpu_minutes", (times.user + times.system + times.children_user + times.children_system) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
