import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sentry import spice, waves  # noqa: E402

# project-relative, found through the sourcepath of signoff's .spiceinit
TESTBENCH = "benches/outbuf/testbench.sp"

TARGET_HZ = 3.1e9
RETUNE_SHARE = 0.003
RETUNES = 2
BAND_CODES = 170
TARGET_TOLERANCE = 0.01
STEPS_A_CYCLE = 50
SETTLE_CYCLES = 4
MEASURED_CYCLES = 8
SAVED = ["v(clkp)", "v(clkn)", "v(outp)", "v(outn)", "i(vdd_buf)"]

# Band and fine code nearest 3.1 GHz from the oscillator bench's preset_band_n31 and
# preset_fine_n31 at each corner (schematic, no mismatch), and the fine step there in ppm
# from its band table. Mismatch moves the ring by up to about 2 %, so a sample that
# lands more than RETUNE_SHARE off is run again with the fine code moved by the error, at
# most RETUNES times, since a band hop lands only roughly.
PRESET = {
    "tt": (8, 144, 214.7),
    "ss": (0, 181, 232.9),
    "ff": (18, 69, 188.2),
}


def code_lines(band, fine):
    levels = {f"band{k}": (band >> k) & 1 for k in range(6)}
    levels.update({f"fine{k}": (fine >> k) & 1 for k in range(8)})
    levels.update({"prop": 0, "prop_seg0": 0, "prop_seg1": 0, "prop_seg2": 0, "prop_seg3": 0})
    return [f"vc_{port} {port} 0 {'{vddl}' if level else '0'}" for port, level in levels.items()]


def body(band, fine, data):
    step = 1e12 / (STEPS_A_CYCLE * TARGET_HZ)
    stop = 1e9 * (SETTLE_CYCLES + MEASURED_CYCLES + 0.5) / TARGET_HZ
    lines = [f".include {TESTBENCH}", "", "* codes", *code_lines(band, fine), ""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        f"tran {step:.4f}p {stop:.4f}n 0 {step:.4f}p",
        f"wrdata {data} " + " ".join(SAVED),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def duty_cycle(t, vp, vn, cycles):
    """Share of the last `cycles` periods with vp above vn, in %, and the mean period.

    Every period must run from a rising differential crossing to the next and hold
    exactly one falling crossing.
    """
    rises = waves.differential_edges(t, vp, vn, "rise")
    falls = waves.differential_edges(t, vp, vn, "fall")
    if len(rises) < cycles + 1:
        raise waves.MeasureError(f"{len(rises)} rising crossings, need {cycles + 1}")
    rises = rises[-(cycles + 1):]
    periods = np.diff(rises)
    mean_period = float(np.mean(periods))
    if np.any(np.abs(periods - mean_period) > 0.1 * mean_period):
        raise waves.MeasureError("periods differ by more than 10 %, the output is not a steady clock")
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise waves.MeasureError(f"{len(inside)} falling crossings in the period from {start:.4e} s")
        high += inside[0] - start
    return 100 * high / (rises[-1] - rises[0]), mean_period


def retuned(band, fine, frequency, step_ppm):
    """Codes that move frequency to TARGET_HZ; a higher code lowers f.

    A fine code beyond the DAC moves one band, which spans about BAND_CODES fine codes.
    """
    moved = fine + round(1e6 * np.log(frequency / TARGET_HZ) / step_ppm)
    if moved < 0 and band > 0:
        band, moved = band - 1, moved + BAND_CODES
    elif moved > 255 and band < 63:
        band, moved = band + 1, moved - BAND_CODES
    return band, int(min(max(moved, 0), 255))


def swing(t, v, start):
    window = v[t >= start]
    if len(window) < 2:
        raise waves.MeasureError("no samples in the swing window")
    return float(np.max(window) - np.min(window))


def time_mean(t, v, start):
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise waves.MeasureError("no samples in the current window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def simulate(folder, name, band, fine):
    spice.run(name, body(band, fine, f"{name}.txt"), folder)
    data = waves.read(os.path.join(folder, f"{name}.txt"))
    missing = [column for column in SAVED if column not in data]
    if missing:
        raise waves.MeasureError(f"{name}.txt lacks " + " ".join(missing))
    _, tap_period = duty_cycle(data["time"], data["v(clkp)"], data["v(clkn)"], MEASURED_CYCLES)
    return data, 1 / tap_period


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    if corner["process"] not in PRESET:
        raise spice.SimulationError(f"no oscillator codes for process {corner['process']!r}")
    band, fine, step_ppm = PRESET[corner["process"]]

    data, frequency = simulate(folder, "outbuf", band, fine)
    for attempt in range(1, RETUNES + 1):
        if abs(frequency / TARGET_HZ - 1) <= RETUNE_SHARE:
            break
        band, fine = retuned(band, fine, frequency, step_ppm)
        data, frequency = simulate(folder, f"outbuf_retune{attempt}", band, fine)
    t = data["time"]

    duty, period = duty_cycle(t, data["v(outp)"], data["v(outn)"], MEASURED_CYCLES)
    tap_duty, _ = duty_cycle(t, data["v(clkp)"], data["v(clkn)"], MEASURED_CYCLES)
    if abs(frequency / TARGET_HZ - 1) > TARGET_TOLERANCE:
        raise waves.MeasureError(f"the ring runs at {frequency / 1e9:.4f} GHz, not within "
                                 f"{100 * TARGET_TOLERANCE:.0f} % of {TARGET_HZ / 1e9} GHz")
    settled = t[-1] - MEASURED_CYCLES * period

    spice.figure("duty_pct", duty)
    spice.figure("tap_duty_pct", tap_duty)
    spice.figure("ring_ghz", frequency / 1e9)
    spice.figure("out_ghz", 1e-9 / period)
    spice.figure("swing_p_mv", 1e3 * swing(t, data["v(outp)"], settled))
    spice.figure("swing_n_mv", 1e3 * swing(t, data["v(outn)"], settled))
    spice.figure("current_ma", -1e3 * time_mean(t, data["i(vdd_buf)"], settled))
    spice.figure("band", band)
    spice.figure("fine", fine)
    cpu = time.process_time() - started + children_cpu()
    spice.figure("cpu_minutes", cpu / 60)
    return 0


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
