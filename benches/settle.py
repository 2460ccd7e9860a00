import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from sentry import fit, spice, waves  # noqa: E402

ROOT = os.getcwd()
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 31
TARGET_HZ = RATIO * REFERENCE_HZ
STEP = 1 / TARGET_HZ / 50
CYCLES = 100
SETTLED = 20
START_ERROR = 75e-12

# ring runs; the band search only steers, so its runs are shorter
RING_STOP = 10e-9
SEARCH_STOP = 5e-9
RING_SETTLE = 3e-9
SEARCH_BANDS = 4
FIT_OFFSET = 16
PROP_UNITS = 3
ROUNDS = 3

# first band guess from the architecture's ring: 4.3 GHz at band 0, period up 4.3 % a band,
# and 1.5 bands of fine span
RING_TOP_HZ = 4.3e9
BAND_SHARE = 0.043
FINE_SPAN_BANDS = 1.5
SPEED = {"ss": 0.78, "tt": 1.0, "ff": 1.28}

# divider run: the dco's divider tap as a thevenin source, flat-topped by its odd harmonics
TAP_OHMS = 760
TAP_SWING = 0.3
HARMONICS = {1: 1.0, 3: 0.2, 5: 0.04}
FLAT = 0.84
DIVIDED_PERIODS = 4

# loop run
# the ring is a phase integral here, so the step only has to resolve the detector's edges;
# half the ring's 50 steps a cycle moved no phase error by more than 0.2 ps in 10 cycles
LOOP_STEP = 2 * STEP
REFERENCE_START = 2e-9
REFERENCE_EDGE = 150e-12
RESET_RELEASE = 1e-9
CODES_VALID = 0.3e-9
DIVIDER_OHMS = 750
DIVIDER_SWING = 0.3
DIVIDER_EDGE = 20e-12
PROP_LOADS = 6

BAND_PORTS = [f"band{bit}" for bit in range(6)]
FINE_PORTS = [f"fine{bit}" for bit in range(8)]
CODE_PORTS = BAND_PORTS + FINE_PORTS + ["prop", "prop_seg0", "prop_seg1"]

# the logic's ports in the order of pll_cosim's vectors, most significant first
# the divided clock serves the band search and the monitor, which this build lacks; its
# bridge events stopped the run with a collapsed time step
LOGIC_INPUTS = ["d_ref", "d_zero", "d_decision", "d_rst_n"] + ["d_zero"] * 13
LOGIC_CODES = ([f"p{bit}" for bit in range(3, -1, -1)] + ["prop_seg1", "prop_seg0"]
               + [f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(7, -1, -1)])
LOGIC_OUTPUTS = (["lock", "alarm_freq", "alarm_ref", "bias_en"] + LOGIC_CODES
                 + [f"rdata{bit}" for bit in range(7, -1, -1)])


def code_levels(band, fine, prop):
    levels = {f"band{bit}": band >> bit & 1 for bit in range(6)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(8)})
    levels["prop"] = int(prop > 0)
    levels["prop_seg0"] = prop & 1
    levels["prop_seg1"] = prop >> 1 & 1
    return levels


def weighted(ports):
    return " + ".join(f"{1 << bit}*v({port})" for bit, port in enumerate(ports))


# ring

def ring_deck(runs, stop):
    lines = [
        f'.include "{ROOT}/analog/dco.sp"',
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "xbias vdd 0 vddl nbias nb_div nb_pd nb_buf bias",
        "",
        "* codes through 1k, the logic's output resistance",
    ]
    for port in CODE_PORTS:
        lines.append(f"vc_{port} {port}_drive 0 0")
        lines.append(f"rc_{port} {port}_drive {port} 1k")
    lines += [
        "",
        f"xdco vdd vddl 0 nbias {' '.join(CODE_PORTS)} clkp clkn divp divn dco",
        "",
        "* next stages: followers of the output buffer and the first divider cell",
    ]
    for index, net in enumerate(["clkp", "clkn", "divp", "divn"]):
        lines.append(f"xqload{index} vdd {net} follower{index} 0 npn13G2 Nx=1 selft=0 dtemp=2.5")
        lines.append(f"xmload{index} follower{index} nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2")
        lines.append(f"xcload{index} {net} 0 cparasitic c=10f")
    lines += [
        "",
        "* start-up kick",
        "ikickp xdco.ring1p 0 pulse(0 0.4m 0 10p 10p 40p 1)",
        "ikickn 0 xdco.ring1n pulse(0 0.4m 0 10p 10p 40p 1)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let high = @vvddl[dc]",
        "let low = 0",
    ]

    # every run starts again from the operating point, so a band change leaves no
    # bank drain recharging through its bias resistor while the frequency is measured
    for tag, band, fine, prop in runs:
        for port, level in code_levels(band, fine, prop).items():
            lines.append(f"alter vc_{port} dc = $&{'high' if level else 'low'}")
        lines.append("save v(clkp) v(clkn)")
        lines.append(f"tran {STEP:.4e} {stop:.4e} {RING_SETTLE - 1e-9:.4e} {STEP:.4e}")
        lines.append(f"wrdata ring_{tag}.txt v(clkp) v(clkn)")
        lines.append("destroy all")
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def ring_runs(name, runs, stop=RING_STOP):
    folder = os.environ["SIGNOFF_DIR"]
    spice.run(name, ring_deck(runs, stop))
    measured = {}
    for tag, band, fine, prop in runs:
        data = waves.read(os.path.join(folder, f"ring_{tag}.txt"))
        edges = waves.differential_edges(data["time"], data["v(clkp)"], data["v(clkn)"], "rise")
        edges = edges[edges >= RING_SETTLE]
        if len(edges) < 5:
            raise waves.MeasureError(f"ring run {tag}: {len(edges)} edges, the ring did not start")
        measured[(band, fine, prop)] = waves.frequency(edges)
    return measured


def first_band(process):
    position = (SPEED.get(process, 1.0) * RING_TOP_HZ / TARGET_HZ - 1) / BAND_SHARE
    return int(np.clip(round(position) - SEARCH_BANDS // 2, 0, 63 - SEARCH_BANDS))


def fit_ring(process):
    """Preset codes for the target and the ring's local model at the preset band."""
    low = first_band(process)
    high = low + SEARCH_BANDS
    search = ring_runs("ring_search", [(f"b{band}", band, 128, 0) for band in (low, high)], SEARCH_STOP)

    # band from a line through the two periods, fine from the design's span
    position = fit.code_for(fit.period_polynomial([low, high], [search[(low, 128, 0)], search[(high, 128, 0)]], low),
                            low, TARGET_HZ, -2, 65)
    band = int(np.clip(round(position), 0, 63))
    centre = 128 + (position - band) * 255 / FINE_SPAN_BANDS
    band_period = (1 / search[(high, 128, 0)] - 1 / search[(low, 128, 0)]) / SEARCH_BANDS
    count = len(search)

    for attempt in range(ROUNDS):
        centre = int(np.clip(round(centre), FIT_OFFSET, 255 - FIT_OFFSET))
        codes = [centre - FIT_OFFSET, centre, centre + FIT_OFFSET]
        runs = [(f"r{attempt}_f{code}", band, code, 0) for code in codes]
        runs.append((f"r{attempt}_f{centre}_prop", band, centre, PROP_UNITS))
        local = ring_runs(f"ring_fit{attempt}", runs)
        count += len(runs)
        frequencies = [local[(band, code, 0)] for code in codes]
        polynomial = fit.period_polynomial(codes, frequencies, centre)

        # a target beyond the fine span moves one band, which is worth band_period
        try:
            preset = fit.code_for(polynomial, centre, TARGET_HZ, -FIT_OFFSET, 255 + FIT_OFFSET)
        except waves.MeasureError:
            preset = centre + (1 / TARGET_HZ - polynomial[0]) / polynomial[1]
        if preset < 0 or preset > 255:
            step = 1 if preset > 255 else -1
            if not 0 <= band + step <= 63:
                raise waves.MeasureError(f"no band reaches {TARGET_HZ / 1e9:g} GHz")
            band += step
            centre = preset - step * band_period / polynomial[1]
            continue
        if abs(preset - centre) > FIT_OFFSET:
            centre = preset
            continue

        prop_step = 1 - local[(band, centre, PROP_UNITS)] / local[(band, centre, 0)]
        return {
            "band": band,
            "fine": int(round(preset)),
            "origin": centre,
            "polynomial": polynomial,
            "prop_unit": prop_step / PROP_UNITS,
            "runs": count,
        }
    raise waves.MeasureError(f"no preset found for {TARGET_HZ / 1e9:g} GHz in {ROUNDS} rounds")


# detector side of the phase and loop runs

def bias_state():
    """The bias cell's operating point at the corner, solved alone."""
    lines = [
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias",
        ".control",
        "op",
        "print all",
        ".endc",
    ]
    log = spice.run("bias_op", "\n".join(lines) + "\n")
    found = re.findall(r"^(?:v\()?(nb_[a-z]+|xbias\.[a-z0-9_]+)\)? = (\S+)$", log, re.MULTILINE)
    if len({node for node, _ in found if node.startswith("nb_")}) < 4:
        raise spice.SimulationError("the bias cell's operating point printed no bias line")
    return [f".ic v({node})={value}" for node, value in found]


def operating_point(bias):
    # the bias core's zero-current state and the latches' metastable points trap the operating
    # point of a deck with the divider or the detector, even with nodesets on the bias lines, so
    # the bias cell starts from its own solution; gmin leaks under 1 nA and 100 Mohm holds
    # every node to ground
    return bias + [".option gmin=1e-10 rshunt=1e8"]


def detector_side(bias, reference_delay):
    lines = operating_point(bias) + [
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias",
        "",
        f"* reference: 1.2 V cmos with {REFERENCE_EDGE * 1e12:.0f} ps edges through 50 ohm",
        f"vrefsrc refsrc 0 pulse(0 {{vddl}} {reference_delay:.6e} {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} "
        f"{PERIOD / 2 - REFERENCE_EDGE:.6e} {PERIOD:.6e})",
        "rref refsrc ref_in 50",
        "xref vdd vddl 0 ref_in refp refn nb_pd ref_buf",
        "xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd",
        "xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos",
        "",
        "* wire loads as at the top level",
        "xw1 refp 0 cparasitic c=8f",
        "xw2 refn 0 cparasitic c=8f",
        "xw3 divp 0 cparasitic c=12f",
        "xw4 divn 0 cparasitic c=12f",
        "xw9 decision_n 0 cparasitic c=15f",
        "xw10 decision 0 cparasitic c=10f",
        "xw11 div_clk 0 cparasitic c=10f",
        "",
        "* proportional gates of the six banks on decision_n",
    ]
    for index in range(PROP_LOADS):
        lines.append(f"xmpropn{index} propload{index} decision_n propstack{index} 0 sg13_lv_nmos w=0.6u l=0.13u ng=2")
        lines.append(f"xmpropp{index} propload{index} decision_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=2")
        lines.append(f"xmpropt{index} propstack{index} vddl 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2")
    return lines


# divider

def divider_deck(bias):
    lines = operating_point(bias) + [
        f'.include "{ROOT}/analog/divider.sp"',
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias",
        "",
        "* divider tap at the target",
        f"vtap tap_mid 0 {{vdd-{TAP_SWING / 2:g}}}",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        node = "tap_mid"
        for k, share in HARMONICS.items():
            following = f"sw{side}" if k == max(HARMONICS) else f"sw{side}{k}"
            amplitude = sign * share * TAP_SWING / 2 / FLAT
            lines.append(f"vh{k}{side} {following} {node} sin(0 {amplitude:.5g} {k * TARGET_HZ:.6g} 0 0 {90 * k})")
            node = following
    lines += [
        f"rtapp swp ckp {TAP_OHMS}",
        f"rtapn swn ckn {TAP_OHMS}",
        "xwckp ckp 0 cparasitic c=10f",
        "xwckn ckn 0 cparasitic c=10f",
        "",
        "* ratio 31 from the logic through 2k",
    ]
    for bit in range(4):
        lines.append(f"vp{bit} ps{bit} 0 {{vddl}}")
        lines.append(f"rp{bit} ps{bit} p{bit} 2k")
    stop = DIVIDED_PERIODS * RATIO / TARGET_HZ
    lines += [
        "xdiv vdd vddl 0 ckp ckn p0 p1 p2 p3 divp divn nb_div divider",
        "",
        "* the detector's clock followers and the wire to it",
        "xqlp vdd divp followp 0 npn13G2 Nx=1 selft=0 dtemp=1",
        "xqln vdd divn follown 0 npn13G2 Nx=1 selft=0 dtemp=1",
        "xmlp followp nb_pd 0 0 sg13_hv_nmos w=20u l=1u ng=2",
        "xmln follown nb_pd 0 0 sg13_hv_nmos w=20u l=1u ng=2",
        "xw3 divp 0 cparasitic c=12f",
        "xw4 divn 0 cparasitic c=12f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ckp) v(ckn) v(divp) v(divn)",
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        "wrdata divider.txt v(ckp) v(ckn) v(divp) v(divn)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def fit_divider(bias):
    spice.run("divider", divider_deck(bias))
    data = waves.read(os.path.join(os.environ["SIGNOFF_DIR"], "divider.txt"))
    clock = waves.differential_edges(data["time"], data["v(ckp)"], data["v(ckn)"], "rise")
    divided = waves.differential_edges(data["time"], data["v(divp)"], data["v(divn)"], "rise")
    if len(divided) < 3:
        raise waves.MeasureError(f"{len(divided)} divided edges in the divider run")
    counts = np.diff(np.searchsorted(clock, divided[-3:]))
    if np.any(counts != RATIO):
        raise waves.MeasureError(f"the divider counts {counts.tolist()}, not {RATIO}")
    return fit.edge_delay(clock, divided[-2:])


# co-simulated logic

def build_logic(ring):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "cosim")
    parameters = (f"RESET_CTRL=53 RESET_RATIO={RATIO - 16} RESET_PRESET_BAND={ring['band']} "
                  f"RESET_PRESET_FINE={ring['fine']} BIAS_WAIT=0")
    library = os.path.join(folder, "settle", "pll_cosim.so")
    result = subprocess.run(["make", "--no-print-directory", "-f", "rtl/cosim.mk", f"COSIM_DIR={folder}",
                             f"COSIM_PARAMS={parameters}", library],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(library):
        raise spice.SimulationError(f"co-simulation build failed:\n{result.stdout[-2000:]}")
    return library


def logic_lines(library):
    return [
        ".model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p",
        ".model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=80p t_fall=80p",
        f'.model logic d_cosim simulation="{library}" delay=100p',
        "vzero zero 0 0",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.3e} {{vddl}})",
        "abridge_in [ref_in decision rst_n zero] [d_ref d_decision d_rst_n d_zero] to_logic",
        "* XSPICE cuts trtol to 1, which costs time and gained no accuracy here",
        ".option xtrtol=7",
        f"alogic [{' '.join(LOGIC_INPUTS)}] [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] logic",
        f"abridge_out [{' '.join('d_' + name for name in LOGIC_CODES)}] [{' '.join(LOGIC_CODES)}] from_logic",
    ]


# loop

def loop_deck(library, bias, ring, divider_delay, start_phase, stop, step):
    c0, c1, c2 = (c * 1e12 for c in ring["polynomial"])
    offset = f"(v(fine_code) - {ring['origin']})"
    sharpness = 2 * np.pi * DIVIDER_EDGE * REFERENCE_HZ
    lines = ["* logic"] + logic_lines(library) + [""] + detector_side(bias, REFERENCE_START) + [
        "",
        "* behavioural ring, fitted at the preset band",
        f"bfine fine_code 0 v=({weighted(FINE_PORTS)})/{{vddl}}",
        f"bband band_code 0 v=({weighted(BAND_PORTS)})/{{vddl}}",
        "bunits prop_units 0 v=(v(prop_seg0) + 2*v(prop_seg1))/{vddl}",
        f"bfrequency ring_hz 0 v=1e12*(1 - {ring['prop_unit']:.6e}*v(prop_units)*v(decision_n)/{{vddl}})"
        f"/({c0:.9g} + {c1:.9g}*{offset} + {c2:.9g}*{offset}*{offset})",
        "",
        "* integrating the whole phase loses picoseconds to the solver's tolerances,",
        "* so only the deviation from nominal is integrated, in cycles",
        f"bdeviation 0 deviation i=(time > {CODES_VALID:.3e})*1e-9*(v(ring_hz) - {TARGET_HZ:.9g})",
        "cdeviation deviation 0 1n",
        "rdeviation deviation 0 1e12",
        f"bring ring 0 v=sin(2*pi*({TARGET_HZ:.9g}*time + v(deviation) + {start_phase:.12g}))",
        "",
        "* behavioural divider with the fitted delay, a cml output through its load resistors",
        f"bphase divided_phase 0 v=sin(2*pi*({TARGET_HZ:.9g}*(time - {divider_delay:.6e}) + v(deviation) "
        f"+ {start_phase:.12g})/{RATIO})",
        f"bdivp divp_source 0 v={{vdd}} - {DIVIDER_SWING / 2:g}*(1 - tanh(v(divided_phase)/{sharpness:.6g}))",
        f"bdivn divn_source 0 v={{vdd}} - {DIVIDER_SWING / 2:g}*(1 + tanh(v(divided_phase)/{sharpness:.6g}))",
        f"rdivp divp_source divp {DIVIDER_OHMS}",
        f"rdivn divn_source divn {DIVIDER_OHMS}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(refp) v(refn) v(divp) v(divn) v(ring) v(decision) v(fine_code) v(band_code)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata loop.txt v(refp) v(refn) v(divp) v(divn) v(ring) v(decision) v(fine_code) v(band_code)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def comparisons(data):
    t = data["time"]
    divided = waves.differential_edges(t, data["v(divp)"], data["v(divn)"], "rise")
    reference = waves.differential_edges(t, data["v(refp)"], data["v(refn)"], "rise")
    divided = divided[divided > REFERENCE_START]
    if len(divided) == 0 or len(reference) == 0:
        raise waves.MeasureError("no divided or no reference edge at the detector")
    return divided, reference


def run_loop(library, bias, ring, divider_delay):
    folder = os.environ["SIGNOFF_DIR"]

    # first divided edge START_ERROR late, from the estimate and then from a short run
    first_reference = REFERENCE_START + REFERENCE_EDGE
    start_phase = RATIO - TARGET_HZ * (first_reference + START_ERROR - divider_delay)
    phase_stop = first_reference + START_ERROR + 0.5e-9
    spice.run("settle_phase", loop_deck(library, bias, ring, divider_delay, start_phase, phase_stop, LOOP_STEP))
    divided, reference = comparisons(waves.read(os.path.join(folder, "loop.txt")))
    start_phase -= TARGET_HZ * (START_ERROR - waves.phase_errors(divided[:1], reference)[0])

    stop = REFERENCE_START + (CYCLES - 0.5) * PERIOD
    spice.run("settle", loop_deck(library, bias, ring, divider_delay, start_phase, stop, LOOP_STEP))
    data = waves.read(os.path.join(folder, "loop.txt"))
    divided, reference = comparisons(data)
    if len(divided) < CYCLES:
        raise waves.MeasureError(f"{len(divided)} divided edges, expected {CYCLES}")
    output = waves.crossings(data["time"], data["v(ring)"], 0.0, "rise")
    result = fit.settling(divided[:CYCLES], reference, output, TARGET_HZ, SETTLED)

    # the ring model holds only at the preset band
    vddl = spice.corner()["vddl"]
    band = data["v(band_code)"][data["time"] > 2 * CODES_VALID]
    if np.any(np.abs(band - ring["band"]) > 0.5):
        raise waves.MeasureError(f"the band code left the preset band {ring['band']}")
    fine = data["v(fine_code)"][data["time"] > 2 * CODES_VALID]

    with open(os.path.join(folder, "settle_phase.csv"), "w") as stream:
        stream.write("cycle,time_s,phase_error_s\n")
        for cycle, (time, error) in enumerate(zip(divided[:CYCLES], result["errors"])):
            stream.write(f"{cycle},{time:.6e},{error:.6e}\n")
    result["fine_range"] = (float(np.min(fine)), float(np.max(fine)))

    # each decision a quarter period after its divided edge, well before the logic samples it
    sampled = np.interp(divided[:CYCLES] + PERIOD / 4, data["time"], data["v(decision)"])
    result["detector_offset"] = fit.decision_threshold(result["errors"], sampled > vddl / 2)
    return result


def main():
    corner = spice.corner()

    # fitted numbers first, so that a failed loop run still leaves them in the log
    ring = fit_ring(corner["process"])
    c0, c1, _ = ring["polynomial"]
    spice.figure("preset_band", ring["band"])
    spice.figure("preset_fine", ring["fine"])
    spice.figure("preset_ghz", 1e-9 / fit.period(ring["polynomial"], ring["fine"] - ring["origin"]))
    spice.figure("fine_lsb_ppm", 1e6 * c1 / c0)
    spice.figure("prop_unit_ppm", 1e6 * ring["prop_unit"])
    spice.figure("ring_runs", ring["runs"])
    bias = bias_state()
    divider_delay = fit_divider(bias)
    spice.figure("divider_delay_ps", divider_delay * 1e12)

    library = build_logic(ring)
    result = run_loop(library, bias, ring, divider_delay)
    spice.figure("initial_phase_ps", result["initial_phase"] * 1e12)
    spice.figure("final_phase_ps", result["final_phase"] * 1e12)
    spice.figure("freq_error_ppm", result["freq_error_ppm"])
    spice.figure("final_spread_ps", result["final_spread"] * 1e12)
    spice.figure("detector_offset_ps", result["detector_offset"] * 1e12)
    spice.figure("fine_min", result["fine_range"][0])
    spice.figure("fine_max", result["fine_range"][1])
    times = os.times()
    spice.figure("cpu_minutes", (times.user + times.system + times.children_user + times.children_system) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
