import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

from sentry import spice, waves  # noqa: E402

REFERENCE_HZ = 100e6
RATIO = 31

# ring model until the oscillator's band table exists
RING_TOP_HZ = 4.3e9
NODE_F = 230e-15
BAND_STEP_F = 9e-15
FINE_STEP_F = 50e-18
PROP_UNIT_F = 7e-18

DIVIDER_DELAY = 150e-12
DETECTOR_DELAY = 40e-12
REFERENCE_START = 2e-9
REFERENCE_EDGE = 50e-12
REFERENCE_OHMS = 50.0
REFERENCE_LOAD_F = 10e-15
STEPS_PER_RING_CYCLE = 50

# the codes are zero at the operating point and reach the presets 0.18 ns later,
# so the ring is held at its nominal frequency until then
CODES_VALID = 0.3e-9
WINDOW_CYCLES = 20

CASES = {
    "acquire": {"config": "behavioural_acquire", "cycles": 60},
    "track": {"config": "behavioural_track", "cycles": 100},
}

BANK_BITS = [("band", 6, BAND_STEP_F), ("fine", 8, FINE_STEP_F)]


def code_sum(name, bits):
    return " + ".join(f"{1 << i}*v({name}{i})" for i in range(bits))


def deck_body(library, cycles, initial_error):
    target = REFERENCE_HZ * RATIO
    stop = REFERENCE_START + cycles / REFERENCE_HZ
    step = 1.0 / (STEPS_PER_RING_CYCLE * target)

    # the 50 % point of a reference edge lags the source by half its ramp and the RC
    reference_lag = REFERENCE_EDGE / 2 + REFERENCE_OHMS * REFERENCE_LOAD_F
    first_reference = REFERENCE_START + reference_lag

    # starting ring phase, in cycles, that puts the first divided edge initial_error late
    start_phase = target * (DIVIDER_DELAY - first_reference - initial_error)

    # the detector samples the sign of the phase difference, not the reference waveform,
    # so its resolution does not depend on the timestep
    offset = REFERENCE_HZ * (DIVIDER_DELAY - first_reference) - start_phase / RATIO

    outputs = ["lock", "alarm_freq", "alarm_ref", "bias_en"]
    outputs += [f"p{i}" for i in range(3, -1, -1)]
    outputs += [f"prop_seg{i}" for i in range(3, -1, -1)]
    outputs += [f"band{i}" for i in range(5, -1, -1)]
    outputs += [f"fine{i}" for i in range(7, -1, -1)]
    outputs += [f"rdata{i}" for i in range(7, -1, -1)]
    inputs = ["d_ref", "d_div", "d_decision", "d_rst_n"] + ["d_zero"] * 13

    lines = []
    add = lines.append

    add(f".param fnom={target:.9g} ratio={RATIO}")
    add("vddl vddl 0 {vddl}")
    add("vzero zero 0 0")

    # reference through its source impedance
    period = 1.0 / REFERENCE_HZ
    add(f"vref ref_source 0 pulse(0 {{vddl}} {REFERENCE_START} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{period / 2 - REFERENCE_EDGE:.6g} {period:.6g})")
    add(f"rref ref_source ref {REFERENCE_OHMS}")
    add(f"cref ref 0 {REFERENCE_LOAD_F}")
    add("vrst rst_n 0 pwl(0 0 1n 0 1.05n {vddl})")

    # logic
    add(".model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p")
    add(".model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=80p t_fall=80p")
    add(f'.model logic d_cosim simulation="{library}" delay=100p')
    add("abridge_in [ref div decision rst_n zero] [d_ref d_div d_decision d_rst_n d_zero] to_logic")
    add(f"alogic [{' '.join(inputs)}] [{' '.join('d_' + name for name in outputs)}] logic")
    add(f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] from_logic")

    # ring: capacitance in fF from the codes, deviation from nominal integrated in cycles
    terms = [f"{NODE_F * 1e15:.6g}"]
    for name, bits, weight in BANK_BITS:
        terms.append(f"{weight * 1e15:.6g}*({code_sum(name, bits)})/{{vddl}}")
    terms.append(f"{PROP_UNIT_F * 1e15:.6g}*({code_sum('prop_seg', 4)})*v(prop)/({{vddl}}*{{vddl}})")
    add(f"bnode node_ff 0 v={' + '.join(terms)}")
    add(f"bdeviation 0 deviation i=(time > {CODES_VALID:.6g}) * 1e-9 * ({RING_TOP_HZ * NODE_F * 1e15:.9g}/v(node_ff) - fnom)")
    add("cdeviation deviation 0 1n")
    add("rdeviation deviation 0 1e12")

    # integrating the whole phase in a capacitor loses picoseconds to the solver's tolerances,
    # so only the deviation is integrated and the nominal ramp is added through time
    add(f"bring ring 0 v={{vddl/2}}*(1 + sin(2*pi*(fnom*time + v(deviation) + {start_phase:.12g})))")
    # the divider delay shifts the nominal ramp only, which is within 0.1 fs at these offsets
    add(f"bdiv div 0 v={{vddl/2}}*(1 + tanh(60*sin(2*pi*(fnom*(time - {DIVIDER_DELAY:.6g}) "
        f"+ v(deviation) + {start_phase:.12g})/ratio)))")

    # bang-bang detector: the sign of the phase error, sampled by the divided clock
    add(f"bphase phase 0 v=tanh(1e4*sin(2*pi*({offset:.12g} - v(deviation)/ratio)))")
    add(".model to_detector adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p")
    add(".model divided_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p")
    add("aphase [phase] [d_phase] to_detector")
    add("adiv [div] [d_div_detector] divided_in")
    add(f".model sampler d_dff clk_delay={DETECTOR_DELAY:.6g} rise_delay=1p fall_delay=1p")
    add("asampler d_phase d_div_detector d_zero d_zero d_late d_early sampler")
    add(".model detector_out dac_bridge out_low=0 out_high={vddl} t_rise=40p t_fall=40p")
    add("adetector [d_late d_early] [decision prop] detector_out")

    add(".control")
    add("set wr_singlescale")
    add("set wr_vecnames")
    add("set numdgt=12")
    add(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")
    add("let fine_code = (" + code_sum("fine", 8) + ")/v(vddl)")
    add("let band_code = (" + code_sum("band", 6) + ")/v(vddl)")
    add("wrdata loop.txt v(ref) v(div) v(ring) v(decision) fine_code band_code")
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n"


def measure(path, cycles, prefix):
    data = waves.read(path)
    t = data["time"]
    vddl = float(spice.corner()["vddl"])
    reference = waves.crossings(t, data["v(ref)"], vddl / 2, "rise")
    divided = waves.crossings(t, data["v(div)"], vddl / 2, "rise")
    ring = waves.crossings(t, data["v(ring)"], vddl / 2, "rise")
    if len(reference) < cycles or len(divided) < cycles:
        raise waves.MeasureError(f"{len(reference)} reference and {len(divided)} divided edges, "
                                 f"expected {cycles}")

    # a divided edge past the last reference edge has nothing to be compared with
    half_period = 0.5 / REFERENCE_HZ
    divided = divided[(divided > reference[0] - half_period) & (divided < reference[-1] + half_period)]
    errors = waves.phase_errors(divided, reference)
    window_start = reference[-WINDOW_CYCLES - 1]
    window_end = reference[-1]
    in_window = (ring >= window_start) & (ring <= window_end)
    ring_hz = waves.frequency(ring[in_window])
    reference_hz = waves.frequency(reference[-WINDOW_CYCLES - 1:])

    spice.figure(f"{prefix}initial_phase_ps", errors[0] * 1e12)
    spice.figure(f"{prefix}final_phase_ps", np.max(np.abs(errors[-WINDOW_CYCLES:])) * 1e12)
    spice.figure(f"{prefix}freq_error_ppm", (ring_hz / (RATIO * reference_hz) - 1) * 1e6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=sorted(CASES), action="append")
    parser.add_argument("--initial-ps", type=float, default=60.0)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--config", help="co-simulation build to use in place of the case's own")
    parser.add_argument("--library-root", default=os.path.join(ROOT, "build", "cosim"))
    options = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    for name in options.case or ["acquire", "track"]:
        case = CASES[name]
        cycles = options.cycles or case["cycles"]
        library = os.path.join(options.library_root, options.config or case["config"], "pll_cosim.so")
        if not os.path.isfile(library):
            raise SystemExit(f"{library} is missing: run make cosim first")

        case_folder = os.path.join(folder, name)
        os.makedirs(case_folder, exist_ok=True)
        started = time.process_time()
        before = os.times()
        spice.run("loop", deck_body(library, cycles, options.initial_ps * 1e-12), case_folder)
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user - before.children_system
        spice.figure(f"{name}_cpu_s", cpu + time.process_time() - started)
        measure(os.path.join(case_folder, "loop.txt"), cycles, f"{name}_")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
