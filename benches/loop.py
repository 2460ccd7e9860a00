import csv
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from sentry import spice, waves  # noqa: E402

RATIO = 31
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
CYCLES = 60
SETTLED = 20
START_ERROR = 80e-12
FIRST_COMPARISON = 120e-9
OSC_RAMP = 0.5e-9
STEP = 1 / (RATIO * REFERENCE_HZ) / 50

# presets and the last acquisition gear are the reset values of this build (rtl/cosim.mk)
LIBRARY = "build/cosim/loop_{corner}/pll_cosim.so"

CODES = ([f"p{bit}" for bit in range(3, -1, -1)] + ["prop_seg1", "prop_seg0"]
         + [f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(7, -1, -1)])
UNUSED_OUTPUTS = ["lock", "alarm_freq", "alarm_ref", "bias_en"] + [f"rdata{bit}" for bit in range(7, -1, -1)]

SAVED = ["v(xpll.refp)", "v(xpll.refn)", "v(xpll.divp)", "v(xpll.divn)", "v(clk_outp)", "v(clk_outn)",
         "i(vvdd)", "i(vvddosc)", "i(vvddl)", "v(decision)"]


def logic(library, reset_release):
    # the divided clock serves the band search and the monitor, which this build lacks; its
    # bridge events stopped the run with a collapsed time step
    inputs = ["d_ref", "d_zero", "d_decision", "d_rst_n"] + ["d_zero"] * 13
    outputs = UNUSED_OUTPUTS[:4] + CODES + UNUSED_OUTPUTS[4:]
    return f"""
* co-simulated logic; the bridges stand for kit standard cells at 1.2 v
.model to_logic adc_bridge in_low={{vddl/2}} in_high={{vddl/2}} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={{vddl}} t_rise=80p t_fall=80p
.model logic d_cosim simulation="{library}" delay=100p
vzero zero 0 0
vrst rst_n 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + 50e-12:.6e} {{vddl}})
abridge_in [ref_in decision rst_n zero] [d_ref d_decision d_rst_n d_zero] to_logic
alogic [{" ".join(inputs)}] [{" ".join("d_" + name for name in outputs)}] logic
abridge_out [{" ".join("d_" + name for name in CODES)}] [{" ".join(CODES)}] from_logic
"""


def deck(library, reference_delay, reset_release, stop, saved):
    root = os.getcwd()
    pins = " ".join([f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(8)]
                    + ["prop_seg0", "prop_seg1"] + [f"p{bit}" for bit in range(4)])
    return f"""
.include "{root}/analog/pll.sp"

vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}

* The ring and divider rail rises after the operating point, which stalls with the divider's
* latches powered, and a kick then starts the ring.
vvddosc vdd_osc 0 pwl(0 0 {OSC_RAMP:.3e} {{vdd}})
ikickp xpll.xdco.ring1p 0 pulse(0 0.4m {OSC_RAMP:.3e} 10p 10p 40p 1)
ikickn 0 xpll.xdco.ring1n pulse(0 0.4m {OSC_RAMP:.3e} 10p 10p 40p 1)

* reference: 1.2 v cmos source with 150 ps edges through 50 ohm
vrefsrc refsrc 0 pulse(0 {{vddl}} {reference_delay:.6e} 150p 150p 4.85n 10n)
rref refsrc ref_in 50

* bias enabled before the run, as after the start-up sequence
xpll vdd vdd_osc vddl 0 ref_in vddl {pins} decision div_clk clk_outp clk_outn pll

* 50 fF each side
xcload1 clk_outp 0 cap_cmim w=5.72u l=5.72u
xcload2 clk_outn 0 cap_cmim w=5.72u l=5.72u
{logic(library, reset_release)}
* XSPICE cuts trtol to 1, which costs time and gained no accuracy here
.option xtrtol=7

.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1p {stop:.6e} 0 {STEP:.3e}
wrdata waves.txt {" ".join(saved)}
.endc
"""


def edges(data, positive, negative):
    return waves.differential_edges(data["time"], data[positive], data[negative], "rise")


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


def main():
    corner = spice.corner()
    folder = os.environ["SIGNOFF_DIR"]
    library = os.path.abspath(LIBRARY.format(corner=corner["name"]))
    if not os.path.isfile(library):
        raise spice.SimulationError(f"{library} is missing; run make cosim")

    # The logic holds the preset codes in reset, so a run in reset finds the divided clock's
    # phase. It keeps the main run's step: at twice the step the oscillator's rail ramp stopped
    # the run with a collapsed time step.
    spice.run("loop_phase", deck(library, 0.0, 2 * FIRST_COMPARISON, FIRST_COMPARISON + PERIOD, SAVED[:4]))
    data = waves.read(os.path.join(folder, "waves.txt"))
    divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    first = divided[divided > FIRST_COMPARISON]
    if len(first) == 0:
        raise waves.MeasureError("no divided edge in the phase run")

    # Reference edge early, so the divided clock starts late by START_ERROR. The synchroniser
    # lets the logic out of reset two reference edges after its release, at the first comparison.
    delay = (first[0] - START_ERROR) % PERIOD
    release = first[0] - 1.5 * PERIOD
    stop = first[0] + (CYCLES - 0.5) * PERIOD
    spice.run("loop", deck(library, delay, release, stop, SAVED))
    data = waves.read(os.path.join(folder, "waves.txt"))

    divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = edges(data, "v(xpll.refp)", "v(xpll.refn)")
    output = edges(data, "v(clk_outp)", "v(clk_outn)")
    found, compared, error, window = figures(divided, reference, output, first[0])

    with open(os.path.join(folder, "phase.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "time_s", "phase_error_s"])
        writer.writerows([index, f"{t:.6e}", f"{e:.6e}"] for index, (t, e) in enumerate(zip(compared, error)))

    power = waves.mean_power(data["time"], [(corner["vdd"], -data["i(vvdd)"]), (corner["vdd"], -data["i(vvddosc)"]),
                                               (corner["vddl"], -data["i(vvddl)"])],
                             *window)

    for name, value in found.items():
        spice.figure(name, value)
    spice.figure("power_mw", power * 1e3)
    spice.figure("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)


if __name__ == "__main__":
    main()
