import csv
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from sentry import spice, waves  # noqa: E402
from benches import cosim  # noqa: E402

RATIO = 31
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
CYCLES = 60
SETTLED = 20
START_ERROR = 80e-12
RESET_RELEASE = 6e-9
STEP = 1 / (RATIO * REFERENCE_HZ) / 50

# codes at 3.1 GHz from the dco bench at typical; the loop starts here in the last acquisition gear
PRESET = {"tt": {"band": 0, "fine": 128}}
START_GEAR = 4


def analog(corner, reference_delay, stop, saved):
    root = os.getcwd()
    codes = cosim.code_nodes()
    return f"""
.include "{root}/analog/pll.sp"

vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}

* reference: 1.2 v cmos source, 150 ps edges, 50 ohm
vrefsrc refsrc 0 pulse(0 {{vddl}} {reference_delay:.4e} 150p 150p 4.85n 10n)
rref refsrc ref_in 50

xpll vdd vddl 0 ref_in en {codes} decision div_clk clk_outp clk_outn pll

* 50 fF each side
xcload1 clk_outp 0 cap_cmim w=5.72u l=5.72u
xcload2 clk_outn 0 cap_cmim w=5.72u l=5.72u

{cosim.instance(RESET_RELEASE)}

.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1p {stop:.4e} 0 {STEP:.3e}
wrdata waves.txt {" ".join(saved)}
.endc
"""


SAVED = ["v(xpll.refp)", "v(xpll.refn)", "v(xpll.divp)", "v(xpll.divn)", "v(clk_outp)", "v(clk_outn)",
         "i(vvdd)", "i(vvddl)", "v(decision)"]


def edges(data, positive, negative):
    return waves.differential_edges(data["time"], data[positive], data[negative], "rise")


def main():
    corner = spice.corner()
    folder = os.environ["SIGNOFF_DIR"]
    preset = PRESET[corner["name"]]
    cosim.build(folder, ratio=RATIO - 16, band=preset["band"], fine=preset["fine"], gear=START_GEAR)

    # short run in reset finds the divided clock's phase
    spice.run("loop_phase", analog(corner, 0.0, 30e-9, SAVED[:4]))
    data = waves.read(os.path.join(folder, "waves.txt"))
    divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    first = divided[divided > RESET_RELEASE + 2 * PERIOD / 3]
    if len(first) == 0:
        raise waves.MeasureError("no divided edge in the phase run")

    # reference edge early, so the divided clock starts late by START_ERROR
    delay = (first[0] - START_ERROR) % PERIOD
    stop = first[0] + (CYCLES - 0.5) * PERIOD
    spice.run("loop", analog(corner, delay, stop, SAVED))
    data = waves.read(os.path.join(folder, "waves.txt"))

    divided = edges(data, "v(xpll.divp)", "v(xpll.divn)")
    reference = edges(data, "v(xpll.refp)", "v(xpll.refn)")
    divided = divided[divided > first[0] - PERIOD / 2]
    if len(divided) < CYCLES:
        raise waves.MeasureError(f"{len(divided)} divided edges, expected {CYCLES}")
    divided = divided[:CYCLES]
    error = waves.phase_errors(divided, reference)

    with open(os.path.join(folder, "phase.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "time_s", "phase_error_s"])
        writer.writerows([index, f"{t:.6e}", f"{e:.6e}"] for index, (t, e) in enumerate(zip(divided, error)))

    window = divided[-SETTLED - 1], divided[-1]
    output = edges(data, "v(clk_outp)", "v(clk_outn)")
    output = output[(output >= window[0]) & (output <= window[1])]
    frequency = waves.frequency(output)
    power = waves.mean_power(data["time"], [(corner["vdd"], -data["i(vvdd)"]), (corner["vddl"], -data["i(vvddl)"])],
                             *window)

    spice.figure("initial_phase_ps", abs(error[0]) * 1e12)
    spice.figure("final_phase_ps", np.max(np.abs(error[-SETTLED:])) * 1e12)
    spice.figure("freq_error_ppm", abs(frequency / (RATIO * REFERENCE_HZ) - 1) * 1e6)
    spice.figure("power_mw", power * 1e3)
    spice.figure("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)


if __name__ == "__main__":
    main()
