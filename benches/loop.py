import csv
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import agreement, rtl  # noqa: E402
from sentry import spice, waves  # noqa: E402

RATIO = 31
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
# The last SETTLED comparisons are judged. The phase error first crosses zero 19 to 21 cycles
# after the start and overshoots by up to 16 ps, which the judged window leaves out.
CYCLES = 42
SETTLED = 20
START_ERROR = 62e-12
STEP = spice.max_step(RATIO * REFERENCE_HZ)

# The first divided period after the ring starts is already whole, so the second divided
# edge is the first comparison.
FIRST_AFTER = 8e-9
PHASE_STOP = 16e-9
# the ring runs up to 1,800 ppm fast for about 10 ns after its kick, so the preset's own
# frequency is taken from the output after that
PRESET_AFTER = 11e-9
RELEASE = 0.5e-9

DECK = "benches/loop/pll_loop.sp"
MODEL_CORNERS = ("tt",)

# presets and the last acquisition gear are the reset values of this build (rtl/cosim.mk)
LIBRARY = "build/cosim/loop_{corner}/pll_cosim.so"

SAVED = ["v(xpll.refp)", "v(xpll.refn)", "v(xpll.divp)", "v(xpll.divn)", "v(clk_outp)", "v(clk_outn)",
         "i(vvdd)", "i(vvddosc)", "i(vvddl)", "v(decision)"]


def masks(text):
    """Reset value of each ratio and code pin, from the cosim build's parameter line."""
    values = {name: int(value, 0) for name, value in build_parameters(text).items()}
    if values.get("CODES_FROM_RESET") != 1:
        raise spice.SimulationError("the cosim build does not send its codes from their reset values")
    fields = [("p", 4, "RESET_RATIO"), ("band", 6, "RESET_PRESET_BAND"), ("fine", 8, "RESET_PRESET_FINE")]
    found = {}
    for pin, width, name in fields:
        if name not in values:
            raise spice.SimulationError(f"the cosim build does not set {name}")
        for bit in range(width):
            found[f"mask_{pin}{bit}"] = values[name] >> bit & 1
    return found


def body(reference_delay, release, stop, saved, pin_masks):
    return f"""
.param {" ".join(f"{name}={value}" for name, value in sorted(pin_masks.items()))}
.param ref_delay={reference_delay:.6e} release={release:.6e}
.include {DECK}
.option klu

.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1p {stop:.6e} 0 {STEP:.3e}
rusage all
wrdata waves.txt {" ".join(saved)}
.endc
"""


def edges(data, positive, negative):
    return waves.differential_edges(data["time"], data[positive], data[negative], "rise")


def placement(divided, reference, reference_delay):
    """Source delay that puts the reference START_ERROR ahead of the first compared divided edge.

    Both edge lists are taken at the detector's inputs in a run whose source had reference_delay.
    """
    divided = np.asarray(divided)
    first = divided[divided > FIRST_AFTER]
    if len(first) == 0:
        raise waves.MeasureError(f"no divided edge after {FIRST_AFTER * 1e9:g} ns")
    reference = np.asarray(reference)
    if len(reference) == 0:
        raise waves.MeasureError("no reference edge at the detector")
    lag = float(np.median((reference - reference_delay) % PERIOD))
    delay = (first[0] - START_ERROR - lag) % PERIOD
    return delay, first[0], lag


def figures(divided, reference, output, first):
    """Phase and frequency figures of the CYCLES comparisons that start at the divided edge first."""
    divided = np.asarray(divided)[np.asarray(divided) > first - PERIOD / 2]
    if len(divided) < CYCLES:
        raise waves.MeasureError(f"{len(divided)} divided edges, expected {CYCLES}")
    divided = divided[:CYCLES]
    error = waves.phase_errors(divided, reference)

    window = divided[-SETTLED - 1], divided[-1]
    output = np.asarray(output)
    frequency = waves.frequency(output[(output >= window[0]) & (output <= window[1])])
    found = {
        "initial_phase_ps": abs(error[0]) * 1e12,
        "final_phase_ps": np.max(np.abs(error[-SETTLED:])) * 1e12,
        "freq_error_ppm": abs(frequency / (RATIO * REFERENCE_HZ) - 1) * 1e6,
    }
    return found, divided, error, window


def build_parameters(text):
    found = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if not value:
            raise spice.SimulationError(f"cosim parameter {word!r} has no value")
        found[name] = value
    return found


def link_library(folder, corner):
    """Links the corner's cosim build into folder; returns its pin masks and parameters."""
    library = os.path.abspath(LIBRARY.format(corner=corner))
    if not os.path.isfile(library):
        raise spice.SimulationError(f"{library} is missing; run make cosim")
    target = os.path.join(folder, "pll_cosim.so")
    if os.path.lexists(target):
        os.remove(target)
    os.symlink(library, target)
    with open(os.path.join(os.path.dirname(library), "params")) as stream:
        text = stream.read()
    return masks(text), build_parameters(text)


def main():
    corner = spice.corner()
    folder = os.environ["SIGNOFF_DIR"]
    pin_masks, build = link_library(folder, corner["name"])

    # The logic holds the preset codes in reset, so a short run finds the divided clock's
    # phase and the reference buffer's delay, both at the detector's inputs.
    spice.run("loop_phase", body(0.0, 2 * PHASE_STOP, PHASE_STOP, SAVED[:6], pin_masks))
    data = waves.read(os.path.join(folder, "waves.txt"))
    phase_divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    delay, first, lag = placement(phase_divided, edges(data, "v(xpll.refp)", "v(xpll.refn)"), 0.0)
    ring = edges(data, "v(clk_outp)", "v(clk_outn)")
    preset_hz = waves.frequency(ring[ring > PRESET_AFTER])

    # The synchroniser lets the logic out of reset at the second reference edge after the
    # release, which is the first comparison.
    stop = first + (CYCLES - 0.5) * PERIOD
    spice.run("loop", body(delay, min(RELEASE, delay / 2), stop, SAVED, pin_masks))
    data = waves.read(os.path.join(folder, "waves.txt"))

    divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = edges(data, "v(xpll.refp)", "v(xpll.refn)")
    output = edges(data, "v(clk_outp)", "v(clk_outn)")
    found, compared, error, window = figures(divided, reference, output, first)

    with open(os.path.join(folder, "phase.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "time_s", "phase_error_s"])
        writer.writerows([index, f"{t:.6e}", f"{e:.6e}"] for index, (t, e) in enumerate(zip(compared, error)))

    power = waves.mean_power(data["time"], [(corner["vdd"], -data["i(vvdd)"]), (corner["vdd"], -data["i(vvddosc)"]),
                                               (corner["vddl"], -data["i(vvddl)"])],
                             *window)

    for name, value in found.items():
        spice.figure(name, value)
    spice.figure("start_offset_ps", abs(abs(error[0]) - START_ERROR) * 1e12)
    spice.figure("reference_lag_ps", lag * 1e12)
    spice.figure("preset_error_ppm", (preset_hz / (RATIO * REFERENCE_HZ) - 1) * 1e6)
    spice.figure("power_mw", power * 1e3)

    # the model from the same start, noiseless, with its own ring table at the build's presets;
    # it is judged at typical alone
    if corner["name"] in MODEL_CORNERS:
        try:
            model_error, model_cycles, transistor_cycles = agreement.model_error_pct(error, build, folder)
        except (agreement.AgreementError, rtl.SimulationError) as failure:
            print(f"model comparison failed: {failure}", file=sys.stderr)
        else:
            spice.figure("model_error_pct", model_error)
            spice.figure("model_quarter_cycles", model_cycles)
            spice.figure("quarter_cycles", transistor_cycles)
    spice.figure("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)


if __name__ == "__main__":
    main()
