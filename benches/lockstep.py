import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from benches import settle  # noqa: E402
from model import measure, ring as model_ring, runs as model_runs  # noqa: E402
from sentry import fit, spice, waves  # noqa: E402

RATIO = 31
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = RATIO * REFERENCE_HZ
STEP = spice.max_step(TARGET_HZ)
# five held cycles each way make the specification's ten reference cycles on transistors; the
# step comes from the first cycle, before any code moves, so more cycles add only cost
CYCLES = 5

# The phase moves by at most about 1.5 ps a cycle in tracking (preset error and half a
# proportional step), so 35 ps keeps every decision on one side.
HELD_ERROR = 35e-12
DIRECTIONS = {"late": 1, "early": -1}

# The first comparison is the second divided edge. Every divided edge meets the held
# reference, so the decision holds from the first, and the ring's start-up after its kick
# is common to both runs.
FIRST_AFTER = 8e-9
PHASE_STOP = 26e-9
SETTLED_AFTER = 11e-9
# runs that release the logic after the reference's first edge (ripple) compare first at the
# third divided edge, after the ring's start-up
RELEASE = 0.5e-9
THIRD_EDGE_AFTER = 18e-9
# the reset's release takes a 50 ps ramp
MIN_RELEASE = 0.2e-9
# the ring kick's time in the loop deck
KICK = 0.1e-9

# ring edges after the first divided edge, once the decision has switched the proportional capacitor
PROPORTIONAL_SETTLE = 0.5e-9
CODE_MARGIN = 0.1e-9

# tracking gear (CTRL 69), so the run starts as the loop runs in lock
CONTROL = 69
DECK = "benches/loop/pll_loop.sp"

SEGMENTS = 4
SAVED = ["v(xpll.refp)", "v(xpll.refn)", "v(xpll.divp)", "v(xpll.divn)", "v(xpll.ckp)", "v(xpll.ckn)",
         "v(decision)", "v(prop_seg0)", "v(prop_seg1)", "v(prop_seg2)", "v(prop_seg3)"]


# the phase-domain model's ring

def fitted_codes(fitted, ratio=RATIO, offset=settle.FIT_OFFSET):
    """Lock codes of the model's fitted ring, with the local period polynomial the fine correction uses."""
    band, fine = model_runs.preset(fitted, ratio)
    codes = [max(fine - offset, 0), fine, min(fine + offset, 255)]
    polynomial = fit.period_polynomial(codes, [fitted.frequency(band, code, 0) for code in codes], fine)
    return {"band": band, "fine": fine, "origin": fine, "polynomial": polynomial,
            "prop_unit": fitted.prop_step_ppm(band, 1, fine) * 1e-6}


def proportional_states(t, decision, segments, vddl):
    """Segment code that switches the proportional capacitor in at each sample: the enabled
    segments while the decision is early (decision_n high), else none."""
    levels = [np.asarray(wave, dtype=float) for wave in (decision, *segments)]
    if len(segments) != SEGMENTS or any(level.shape != np.shape(t) for level in levels):
        raise waves.MeasureError("the decision and segment waves do not match the time axis")
    early = levels[0] < vddl / 2
    code = sum((level > vddl / 2).astype(int) << bit for bit, level in enumerate(levels[1:]))
    return np.where(early, code, 0).astype(int)


def model_frequency(fitted, band, fine, t, states, start, stop):
    """The model ring's mean frequency from start to stop at these codes, with the proportional
    states weighted by the time each holds."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise waves.MeasureError("no samples in the window of the ring's frequency")
    times = t[inside]
    held = np.diff(times)
    frequencies = np.array([fitted.frequency(band, fine, int(state)) for state in np.asarray(states)[inside][:-1]])
    return float(np.sum(frequencies * held) / np.sum(held))


def ring_offset_ppm(measured_hz, model_hz):
    """The whole deck's ring against the model's ring at the same codes."""
    if not (np.isfinite(measured_hz) and np.isfinite(model_hz)) or model_hz <= 0:
        raise waves.MeasureError(f"ring frequencies {measured_hz} and {model_hz} Hz can't be compared")
    return (measured_hz / model_hz - 1) * 1e6


def report_model_error(measured_ppm, predicted_ppm):
    """Prints model_error_pct of the measured proportional step against the model's."""
    if not np.isfinite(predicted_ppm) or predicted_ppm == 0:
        raise waves.MeasureError(f"predicted step {predicted_ppm} ppm can't be compared")
    error = abs(measured_ppm - predicted_ppm) / abs(predicted_ppm) * 100
    spice.figure("model_error_pct", error)
    return error


# measurements

def ring_counts(divided, ring):
    """Ring edges in each divided period (d[k], d[k+1]]."""
    divided = np.asarray(divided, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if len(divided) < 2:
        raise waves.MeasureError(f"{len(divided)} divided edges, need at least 2 to count a period")
    if len(ring) == 0 or ring[0] > divided[0] or ring[-1] < divided[-1]:
        raise waves.MeasureError("the ring's edges do not cover the divided periods")
    return np.diff(np.searchsorted(ring, divided, side="right"))


def count_errors(divided, ring, ratio=RATIO):
    return int(np.count_nonzero(ring_counts(divided, ring) != ratio))


def period_frequencies(divided, ratio=RATIO):
    """Mean ring frequency over each divided period, which holds ratio ring periods.

    Edges inside a period would miss the ring's pull at the divided edges themselves.
    """
    periods = np.diff(np.asarray(divided, dtype=float))
    if len(periods) == 0:
        raise waves.MeasureError("no divided period")
    if np.any(periods <= 0):
        raise waves.MeasureError("divided edges are not strictly increasing")
    return ratio / periods


def corrections(frequencies, neutral_hz):
    """Sign of each cycle's frequency correction: +1 faster, -1 slower, 0 none."""
    return np.sign(np.asarray(frequencies, dtype=float) - neutral_hz).astype(int)


def wrong_corrections(decisions, signs):
    """Cycles whose correction is absent or opposes the decision (+1 late: the ring must speed up)."""
    decisions = np.asarray(decisions, dtype=int)
    signs = np.asarray(signs, dtype=int)
    if decisions.shape != signs.shape or decisions.size == 0:
        raise waves.MeasureError(f"{decisions.size} decisions against {signs.size} corrections")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise waves.MeasureError("a decision is neither late nor early")
    return int(np.count_nonzero(signs != decisions))


def decisions_at(times, t, decision, vddl):
    """Detector decisions a quarter period after each divided edge, +1 late and -1 early."""
    level = np.interp(times, t, decision)
    undecided = np.abs(level - vddl / 2) < 0.25 * vddl
    if np.any(undecided):
        raise waves.MeasureError(f"the decision sits between its levels at {np.count_nonzero(undecided)} edges")
    return np.where(level > vddl / 2, 1, -1)


def step_ppm(late_hz, early_hz, target_hz=TARGET_HZ):
    """Frequency step between a late and an early decision, positive when late speeds the ring up."""
    return (late_hz - early_hz) / target_hz * 1e6


def segment_waves(data):
    return [data[f"v(prop_seg{bit})"] for bit in range(SEGMENTS)]


def segments_at(time, t, segments, vddl):
    if len(segments) != SEGMENTS:
        raise waves.MeasureError(f"{len(segments)} segment waves, {SEGMENTS} expected")
    levels = [np.interp(time, t, seg) for seg in segments]
    if any(abs(level - vddl / 2) < 0.25 * vddl for level in levels):
        raise waves.MeasureError("a proportional segment enable sits between its levels")
    return sum(int(level > vddl / 2) << bit for bit, level in enumerate(levels))


# runs

def cosim_parameters(ring):
    return (f"RESET_CTRL={CONTROL} RESET_RATIO={RATIO - 16} RESET_PRESET_BAND={ring['band']} "
            f"RESET_PRESET_FINE={ring['fine']} BIAS_WAIT=0 CODES_FROM_RESET=1")


def build_logic(ring, folder):
    """Builds the logic with the corner's lock codes as reset values and links it into the run folder."""
    return settle.link_logic(cosim_parameters(ring), "lockstep", folder)


def body(reference_delay, release, stop, saved, pin_masks, start, step=STEP, deck=DECK):
    return f"""
.param {" ".join(f"{name}={value}" for name, value in sorted(pin_masks.items()))}
.param ref_delay={reference_delay:.6e} release={release:.6e}
.include {deck}
.option klu
{start}

.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1p {stop:.6e} 0 {step:.3e}
wrdata waves.txt {" ".join(saved)}
.endc
"""


def initial_conditions(log):
    """.ic lines for every circuit node printed in an operating point's log."""
    found = re.findall(r"^([a-z][a-z0-9_.]*) = (\S+)$", log, re.MULTILINE)
    lines = []
    for node, value in found:
        try:
            number = float(value)
        except ValueError:
            raise waves.MeasureError(f"operating point of {node} reads {value!r}") from None
        if not np.isfinite(number):
            raise waves.MeasureError(f"operating point of {node} is {value}")
        lines.append(f".ic v({node})={value}")
    if not any(line.startswith(".ic v(xpll.nb_dco)=") for line in lines):
        raise waves.MeasureError("the operating point printed no bias line")
    return "\n".join(lines)


def seeded_start(name, pin_masks):
    """Every node of the loop deck at these codes, solved with the deck's own options, for the
    runs to start from. A gmin of 1e-11 S on top of the deck's rshunt of 1e10 leaves the operating
    point unsolved at ss at the model's start codes."""
    log = spice.run(name, f"""
.param {" ".join(f"{pin}={value}" for pin, value in sorted(pin_masks.items()))}
.param ref_delay=0 release={2 * PHASE_STOP:.6e}
.include {DECK}
.option klu

.control
op
print all
.endc
""")
    return initial_conditions(log)


def differential(data, positive, negative):
    return waves.differential_edges(data["time"], data[positive], data[negative], "rise")


def placement(divided, reference, reference_delay, error, first_after=FIRST_AFTER):
    """Source delay that puts the divided edge error after the reference at the first comparison.

    Both edge lists are taken at the detector's inputs in a run whose source had reference_delay.
    """
    divided = np.asarray(divided, dtype=float)
    first = divided[divided > first_after]
    if len(first) == 0:
        raise waves.MeasureError(f"no divided edge after {first_after * 1e9:g} ns")
    reference = np.asarray(reference, dtype=float)
    if len(reference) == 0:
        raise waves.MeasureError("no reference edge at the detector")
    lag = float(np.median((reference - reference_delay) % PERIOD))
    return (first[0] - error - lag) % PERIOD, first[0], lag


def held_timing(first, direction, lag):
    """Reference source delay and reset release that make the divided edge at first the first
    comparison, direction * HELD_ERROR after the reference.

    The synchroniser lets the logic out of reset at the second reference edge after the release,
    so the release comes before the first edge of the source, which must compare the first
    divided edge.
    """
    launch = first - direction * HELD_ERROR - lag
    if not PERIOD < launch < 2 * PERIOD:
        raise waves.MeasureError(f"the first comparison at {first * 1e9:.3f} ns is not the second divided edge "
                                 "after the reference's first")
    delay = launch - PERIOD
    if delay < MIN_RELEASE:
        raise waves.MeasureError(f"the reference's first edge at {delay * 1e9:.3f} ns leaves no time for the release")
    return delay, delay / 2


def held_run(name, direction, pin_masks, start, first, lag, corner):
    folder = os.environ["SIGNOFF_DIR"]
    delay, release = held_timing(first, direction, lag)
    stop = first + (CYCLES + 0.05) * PERIOD
    spice.run(name, body(delay, release, stop, SAVED, pin_masks, start))
    data = waves.read(os.path.join(folder, "waves.txt"))
    os.replace(os.path.join(folder, "waves.txt"), os.path.join(folder, f"{name}.txt"))

    t = data["time"]
    divided = differential(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = differential(data, "v(xpll.refp)", "v(xpll.refn)")
    ring = differential(data, "v(xpll.ckp)", "v(xpll.ckn)")

    # the comparisons and the period after the last
    start = divided[divided > first - PERIOD / 2]
    if len(start) < CYCLES + 1:
        raise waves.MeasureError(f"{name}: {len(start)} divided edges from the first comparison, expected {CYCLES + 1}")
    compared = start[:CYCLES + 1]
    before = divided[divided < first - PERIOD / 2]
    if len(before) != 1:
        raise waves.MeasureError(f"{name}: {len(before)} divided edges before the first comparison, expected 1")
    periods = np.concatenate((before, compared))

    # codes first move at the reference edge of the second comparison, which reaches the
    # logic one buffer lag before the detector
    preset = ring[(ring > before[-1] + PROPORTIONAL_SETTLE) & (ring < compared[1] - lag - HELD_ERROR - CODE_MARGIN)]

    return {
        "count_errors": count_errors(periods, ring),
        "preset_hz": waves.frequency(preset),
        "frequencies": period_frequencies(compared),
        "decisions": decisions_at(compared[:CYCLES] + PERIOD / 4, t, data["v(decision)"], corner["vddl"]),
        "phase": waves.phase_errors(compared[:CYCLES], reference),
        "segments": segments_at(compared[0], t, segment_waves(data), corner["vddl"]),
        "lag": lag,
    }


def settled_ring(divided, ring):
    """Ring edges after the start-up, up to the last divided edge of a phase run."""
    divided = np.asarray(divided, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if len(divided) == 0:
        raise waves.MeasureError("no divided edge in the phase run")
    return ring[(ring > SETTLED_AFTER) & (ring < divided[-1])]


def preset_frequency(divided, ring):
    """Ring frequency after the start-up, up to the last divided edge of a phase run."""
    return waves.frequency(settled_ring(divided, ring))


def relative_period(ring, fine):
    """Period at fine against the period at the ring fit's own fine code, less one."""
    polynomial, origin = ring["polynomial"], ring["origin"]
    return fit.period(polynomial, fine - origin) / fit.period(polynomial, ring["fine"] - origin) - 1


def corrected_fine(ring, error):
    """Fine code that removes a relative frequency error measured at the ring fit's fine code."""
    lsb = relative_period(ring, ring["fine"] + 1)
    if lsb <= 0:
        raise waves.MeasureError(f"the ring fit's period falls with the fine code ({lsb:.3g} a code)")
    fine = ring["fine"] + int(round(error / lsb))
    if not 0 <= fine <= 255:
        raise waves.MeasureError(f"the lock code moves to fine {fine}, outside the fine span")
    return fine


PHASE_SAVED = SAVED[:6] + ["v(decision)"] + [f"v(prop_seg{bit})" for bit in range(SEGMENTS)]


def phase_run(name, pin_masks, start, step, first_after):
    folder = os.environ["SIGNOFF_DIR"]
    spice.run(name, body(0.0, 2 * PHASE_STOP, PHASE_STOP, PHASE_SAVED, pin_masks, start, step))
    data = waves.read(os.path.join(folder, "waves.txt"))
    os.replace(os.path.join(folder, "waves.txt"), os.path.join(folder, f"{name}.txt"))
    divided = differential(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = differential(data, "v(xpll.refp)", "v(xpll.refn)")
    ring = differential(data, "v(xpll.ckp)", "v(xpll.ckn)")
    _, first, lag = placement(divided, reference, 0.0, 0.0, first_after)
    return first, lag, preset_frequency(divided, ring), (data, settled_ring(divided, ring))


def phase_ring_offset(fitted, ring, phase, vddl):
    """ring_offset_ppm of a phase run at the ring's codes."""
    data, edges = phase
    states = proportional_states(data["time"], data["v(decision)"], segment_waves(data), vddl)
    model_hz = model_frequency(fitted, ring["band"], ring["fine"], data["time"], states, edges[0], edges[-1])
    return ring_offset_ppm(waves.frequency(edges), model_hz)


def lock_codes(corner, folder, name, step=STEP, fitted=None, first_after=THIRD_EDGE_AFTER):
    """The corner's lock codes for N = 31, the logic built with them, and the first comparison.

    Short runs of the ring alone give the codes, and one phase run of the whole deck in reset
    corrects the fine code, since the ring alone runs some 500 ppm off the loop's ring. The
    phase run takes the time step of the runs that follow, because trap integration moves the
    ring's frequency with it (about 1,450 ppm from 50 to 200 steps a cycle). With the model's
    fitted ring, the phase run also gives ring_offset_ppm.
    """
    ring = settle.fit_ring(corner["process"]) if fitted is None else fitted_codes(fitted)
    spice.figure("ring_fit_fine", ring["fine"])
    pin_masks = build_logic(ring, folder)
    start = seeded_start(f"{name}_fitted_op", pin_masks)
    first, lag, preset_hz, phase = phase_run(f"{name}_phase", pin_masks, start, step, first_after)
    fitted_error = preset_hz / TARGET_HZ - 1
    spice.figure("ring_fit_error_ppm", fitted_error * 1e6)
    if fitted is not None:
        spice.figure("ring_offset_ppm", phase_ring_offset(fitted, ring, phase, corner["vddl"]))

    # The divided edges of the corrected codes are predicted from the change of period rather
    # than run again. They start with the ring's kick.
    fine = corrected_fine(ring, fitted_error)
    if fine != ring["fine"]:
        first += relative_period(ring, fine) * (first - KICK)
        ring = dict(ring, fine=fine)
        pin_masks = build_logic(ring, folder)
        start = seeded_start(f"{name}_op", pin_masks)
    spice.figure("preset_band", ring["band"])
    spice.figure("preset_fine", ring["fine"])
    return ring, pin_masks, start, first, lag


def main():
    corner = spice.corner()
    folder = os.environ["SIGNOFF_DIR"]

    # the model's block measurements, whose ring gives the start codes and the predicted step
    measured = measure.loop_blocks(folder)
    fitted = model_ring.fit(measured["ring_points"])
    spice.figure("ring_fit_residual_ppm", fitted.residual_ppm)
    spice.figure("detector_offset_ps", measured["detector_offset_s"] * 1e12)
    spice.figure("detector_window_ps", measured["detector_window_s"] * 1e12)
    ring, pin_masks, start, first, lag = lock_codes(corner, folder, "lockstep", fitted=fitted, first_after=FIRST_AFTER)

    runs = {name: held_run(f"lockstep_{name}", direction, pin_masks, start, first, lag, corner)
            for name, direction in DIRECTIONS.items()}

    for name, direction in DIRECTIONS.items():
        run = runs[name]
        if np.any(run["decisions"] != direction):
            raise waves.MeasureError(f"the {name} run's decisions are not all {name}: {run['decisions'].tolist()}")

    # each cycle's correction is taken about the mean of both runs in that cycle, so the
    # ring's own drift and the divided edges' kicks, common to both, cancel
    neutral = (runs["late"]["frequencies"][:CYCLES] + runs["early"]["frequencies"][:CYCLES]) / 2
    wrong = sum(wrong_corrections(run["decisions"], corrections(run["frequencies"][:CYCLES], neutral))
                for run in runs.values())
    wrong_decisions = sum(int(np.count_nonzero(np.sign(run["phase"]) != run["decisions"])) for run in runs.values())
    measured = step_ppm(runs["late"]["preset_hz"], runs["early"]["preset_hz"])
    segments = runs["late"]["segments"]
    if runs["early"]["segments"] != segments:
        raise waves.MeasureError("the two runs enable different proportional segments")

    spice.figure("count_errors", sum(run["count_errors"] for run in runs.values()))
    spice.figure("wrong_corrections", wrong)
    spice.figure("wrong_decisions", wrong_decisions)
    spice.figure("step_ppm", measured)
    spice.figure("prop_segments", segments)
    preset = (runs["late"]["preset_hz"] + runs["early"]["preset_hz"]) / 2
    spice.figure("preset_error_ppm", (preset / TARGET_HZ - 1) * 1e6)
    for name, run in runs.items():
        spice.figure(f"{name}_first_phase_ps", run["phase"][0] * 1e12)
        spice.figure(f"{name}_last_phase_ps", run["phase"][-1] * 1e12)
    spice.figure("reference_lag_ps", lag * 1e12)

    predicted = fitted.prop_step_ppm(ring["band"], segments, ring["fine"])
    spice.figure("model_step_ppm", predicted)
    report_model_error(measured, predicted)

    times = os.times()
    spice.figure("cpu_minutes", (times.user + times.system + times.children_user + times.children_system) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError, model_ring.FitError) as error:
        print(f"lockstep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
