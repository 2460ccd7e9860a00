import re
from pathlib import Path

import numpy as np
import pytest

from benches import dco, divider, settle
from sentry import spice
from sentry.waves import MeasureError


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def grid(stop, frequency, start=0.0):
    return np.arange(start, stop, 1 / (50 * frequency))


def sine_pair(t, frequency, first_rise, common=2.35, swing=0.3):
    """Differential sine whose p minus n rises through zero at first_rise + k / frequency."""
    wave = swing / 2 * np.sin(2 * np.pi * frequency * (t - first_rise))
    return common + wave, common - wave


def square_pair(t, rises, falls, common=2.35, swing=0.3):
    """Differential square wave, p minus n rising through zero exactly at each rise."""
    ramp = 2 * (t[1] - t[0])
    points = [(r - ramp, -1.0) for r in rises] + [(r + ramp, 1.0) for r in rises]
    points += [(f - ramp, 1.0) for f in falls] + [(f + ramp, -1.0) for f in falls]
    points = sorted(points) or [(t[0], -1.0)]
    shape = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    return common + swing / 4 * shape, common - swing / 4 * shape


def divided_edges(clock, ratio_at, delay, start_index=0):
    """Rising and falling edges of an ideal divider whose period is the ratio in force at its start."""
    rises, falls = [], []
    index = start_index
    while index < len(clock):
        ratio = ratio_at(clock[index])
        rises.append(clock[index] + delay)
        if index + ratio // 2 < len(clock):
            falls.append(clock[index + ratio // 2] + delay)
        index += ratio
    return np.array(rises), np.array(falls)


# dco: codes

def test_codes_for_bits():
    codes = dco.codes_for(37, 200, 1, 11)
    assert [codes[f"band{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [codes[f"fine{k}"] for k in range(8)] == [0, 0, 0, 1, 0, 0, 1, 1]
    assert codes["prop"] == 1
    assert [codes[f"prop_seg{k}"] for k in range(4)] == [1, 1, 0, 1]
    assert set(codes) == set(dco.CODE_PORTS)


def test_code_lines_alter_only_changes():
    previous = {}
    first = dco.code_lines({"band0": 1, "band1": 0}, previous)
    assert first == ["alter vc_band0 dc = $&vl", "alter vc_band1 dc = $&zero"]
    second = dco.code_lines({"band0": 1, "band1": 1}, previous)
    assert second == ["alter vc_band1 dc = $&vl"]


# dco: bank devices

DCO_NETLIST = """\
.subckt dco vdd vddl vss nbias band0
+ clkp clkn
* ring node banks
xbank1 vddl vss ring1p band0 dco_bank $ first node
xbank2 vddl vss ring1n
+ band0 dco_bank
xm_tail ring1p nbias vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends
"""

DRIVERS_NETLIST = """\
.subckt dco_drivers vddl vss band0 on0
xmdn0 on0 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmdp0 on0 band0 vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends
"""

BANK_NETLIST = """\
.subckt bank_other a b
xm1 a b a a sg13_lv_nmos w=1u l=0.13u
.ends
.subckt dco_bank vddl vss node band0
xcc0 node drain0 cap_cmim w=2u l=2u
xms0 drain0 on0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch
xmp0 on0 band0
+ vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmh0 node band0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xrs0 drain0 vddl vss rhigh w=0.5u l=28u b=0
* xmx0 node node vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

TOP_MAP = {"vddl": "vddl", "vss": "0", "nbias": "nbias", "band0": "band0"}


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    def install(dco_text=DCO_NETLIST, bank_text=BANK_NETLIST):
        (tmp_path / "dco.sp").write_text(dco_text)
        (tmp_path / "dco_bank.sp").write_text(bank_text)
        monkeypatch.setattr(dco, "DCO", str(tmp_path / "dco.sp"))
        monkeypatch.setattr(dco, "BANK", str(tmp_path / "dco_bank.sp"))
        (tmp_path / "dco_drivers.sp").write_text(DRIVERS_NETLIST)
        monkeypatch.setattr(dco, "DRIVERS", str(tmp_path / "dco_drivers.sp"))
    return install


def test_lv_devices_map_nets(netlists):
    netlists()
    assert dco.lv_devices(TOP_MAP) == [
        ("sg13_lv_nmos", "xdco.xbank1.drain0", "xdco.xbank1.on0", "0", "0"),
        ("sg13_lv_pmos", "xdco.xbank1.on0", "band0", "vddl", "vddl"),
        ("sg13_lv_nmos", "xdco.xbank2.drain0", "xdco.xbank2.on0", "0", "0"),
        ("sg13_lv_pmos", "xdco.xbank2.on0", "band0", "vddl", "vddl"),
    ]


def test_lv_devices_unmapped_port_is_a_dco_net(netlists):
    netlists(bank_text=BANK_NETLIST.replace("xms0 drain0 on0", "xms0 node on0"))
    devices = dco.lv_devices(TOP_MAP)
    assert devices[0][1] == "xdco.ring1p"
    assert devices[2][1] == "xdco.ring1n"


def test_lv_devices_none_raises(netlists):
    netlists(bank_text=BANK_NETLIST.replace("sg13_lv_", "sg13_hv_"))
    with pytest.raises(spice.SimulationError):
        dco.lv_devices(TOP_MAP)


def test_lv_devices_missing_file_raises(netlists, tmp_path):
    netlists()
    (tmp_path / "dco_bank.sp").unlink()
    with pytest.raises(OSError):
        dco.lv_devices(TOP_MAP)


def test_lv_devices_short_instance_raises(netlists):
    netlists(dco_text=DCO_NETLIST.replace("xbank1 vddl vss ring1p band0", "xbank1 vddl vss ring1p"))
    with pytest.raises(spice.SimulationError):
        dco.lv_devices(TOP_MAP)


def test_lv_devices_include_shared_drivers(netlists):
    netlists(dco_text=DCO_NETLIST.replace("xm_tail", "xdrv vddl vss band0 bank_on dco_drivers\nxm_tail"))
    devices = dco.lv_devices(TOP_MAP)
    assert ("sg13_lv_nmos", "xdco.bank_on", "band0", "0", "0") in devices
    assert ("sg13_lv_pmos", "xdco.bank_on", "band0", "vddl", "vddl") in devices
    assert len(devices) == 6


def test_lv_devices_short_driver_instance_raises(netlists):
    netlists(dco_text=DCO_NETLIST.replace("xm_tail", "xdrv vddl vss band0 dco_drivers\nxm_tail"))
    with pytest.raises(spice.SimulationError):
        dco.lv_devices(TOP_MAP)


def test_lv_devices_of_the_design():
    top_map = {"vddl": "vddl", "vss": "0", "nbias": "nbias"}
    top_map.update({port: port for port in dco.CODE_PORTS})
    devices = dco.lv_devices(top_map)
    bank = dco.read_subckts(dco.BANK)["dco_bank"]
    per_bank = sum(1 for line in bank["lines"] if len(line) >= 6 and line[5].startswith("sg13_lv_"))
    drivers = dco.read_subckts(dco.DRIVERS)["dco_drivers"]
    shared = sum(1 for line in drivers["lines"] if len(line) >= 6 and line[5].startswith("sg13_lv_"))
    lines = dco.read_subckts(dco.DCO)["dco"]["lines"]
    instances = [w for w in lines if w[-1] == "dco_bank"]
    assert per_bank > 0 and len(instances) == 6 and shared > 0
    assert sum(1 for w in lines if w[-1] == "dco_drivers") == 1
    assert len(devices) == per_bank * len(instances) + shared
    known = {"0", "vddl", "nbias"} | set(dco.CODE_PORTS)
    for _, *terminals in devices:
        assert all(net in known or net.startswith("xdco.") for net in terminals)


# dco: stress pairs and junctions

DEVICES = [
    ("sg13_lv_nmos", "x.d", "x.g", "0", "0"),
    ("sg13_lv_pmos", "x.g", "band0", "vddl", "vddl"),
    ("sg13_lv_nmos", "x.d", "x.g", "0", "0"),
]


def test_stress_pairs():
    assert dco.stress_pairs(DEVICES) == [
        ("0", "x.d"), ("0", "x.g"), ("band0", "vddl"), ("band0", "x.g"), ("vddl", "x.g"), ("x.d", "x.g"),
    ]


def test_junctions_sign_by_kind():
    devices = [
        ("sg13_lv_nmos", "nd", "g", "ns", "0"),
        ("sg13_lv_pmos", "pd", "g", "vddl", "vddl"),
        ("sg13_lv_pmos", "pd2", "g", "ps", "nwell"),
    ]
    assert dco.junctions(devices) == [
        ("nd", "0"), ("ns", "0"), ("nwell", "pd2"), ("nwell", "ps"), ("vddl", "pd"),
    ]


def stress_data(columns):
    length = len(next(iter(columns.values())))
    data = {"time": np.arange(length) * 1e-12}
    data.update({f"v({name})": np.asarray(values, dtype=float) for name, values in columns.items()})
    return data


def stress_case(peak_first):
    large = np.array([0.0, 0.6, 1.3, 0.6, 0.0])
    small = np.array([0.0, 0.2, 0.9, 0.2, 0.0])
    return stress_data({
        "vddl": np.full(5, 1.2),
        "nd": large if peak_first else small,
        "pd": 1.2 - (small if peak_first else large),
    })


@pytest.mark.parametrize("peak_first", [True, False])
def test_stress_picks_peak(peak_first):
    devices = [("sg13_lv_nmos", "nd", "vddl", "0", "0"), ("sg13_lv_pmos", "pd", "0", "vddl", "vddl")]
    peak, low = dco.stress(stress_case(peak_first), dco.stress_pairs(devices), dco.junctions(devices))

    # the large swing is 1.3 V from ground on the nmos or from vddl on the pmos, above vddl itself
    assert peak == pytest.approx(1.3)
    assert low == pytest.approx(0.0)


@pytest.mark.parametrize("forward_on_nmos", [True, False])
def test_stress_forward_junction_is_negative(forward_on_nmos):
    devices = [("sg13_lv_nmos", "nd", "0", "0", "0"), ("sg13_lv_pmos", "pd", "vddl", "vddl", "vddl")]
    if forward_on_nmos:
        columns = {"nd": [0.6, -0.3, 0.6], "pd": [0.6, 1.0, 0.6]}
    else:
        columns = {"nd": [0.6, 0.4, 0.6], "pd": [0.6, 1.5, 0.6]}
    columns["vddl"] = [1.2, 1.2, 1.2]
    peak, low = dco.stress(stress_data(columns), dco.stress_pairs(devices), dco.junctions(devices))
    assert low == pytest.approx(-0.3)
    assert peak == pytest.approx(0.6)


def test_stress_missing_column_raises():
    devices = [("sg13_lv_nmos", "nd", "g", "0", "0")]
    data = stress_data({"nd": [0.1, 0.2]})
    with pytest.raises(MeasureError):
        dco.stress(data, dco.stress_pairs(devices), dco.junctions(devices))
    with pytest.raises(MeasureError):
        dco.stress(data, [], [])


def test_stress_nodes_are_the_measured_nets():
    devices = [("sg13_lv_nmos", "x.d", "x.g", "0", "0"), ("sg13_lv_pmos", "x.g", "band0", "vddl", "vddl")]
    nodes = dco.stress_nodes(dco.stress_pairs(devices), dco.junctions(devices))
    assert nodes == ["band0", "vddl", "x.d", "x.g"]


def test_stress_file_is_read_once(tmp_path):
    devices = [("sg13_lv_nmos", "a", "b", "0", "0")]
    pairs, junction_list = dco.stress_pairs(devices), dco.junctions(devices)
    t = np.arange(3) * 1e-12
    write_wave(tmp_path / "stress_b1_f0.txt", {"time": t, "v(a)": [0.3, 1.25, 0.3], "v(b)": [0.0, 0.1, 0.0]})
    assert dco.stress_file(str(tmp_path), "stress_b1_f0.txt", pairs, junction_list) == pytest.approx((1.25, 0.3))
    assert not (tmp_path / "stress_b1_f0.txt").exists()
    with pytest.raises(MeasureError):
        dco.stress_file(str(tmp_path), "stress_b1_f0.txt", pairs, junction_list)


LOG = """\
Note: some preamble
idco_b21_f0         =  -9.000000e-03 from=  1.000e-09 to=  2.500e-09
idco_b2_f0          =  -1.200000e-02 from=  1.000e-09 to=  2.500e-09
ivddl_b2_f0 = -3.0e-05
"""


def test_measured_picks_exact_name():
    assert dco.measured(LOG, "idco_b2_f0") == -1.2e-2
    assert dco.measured(LOG, "idco_b21_f0") == -9e-3
    assert dco.measured(LOG, "ivddl_b2_f0") == -3e-5


def test_measured_missing_or_failed_raises():
    with pytest.raises(spice.SimulationError):
        dco.measured(LOG, "idco_b3_f0")
    with pytest.raises(spice.SimulationError):
        dco.measured(LOG, "ivddl_b21_f0")
    with pytest.raises(ValueError):
        dco.measured("idco_b2_f0 = failed\n", "idco_b2_f0")


# dco: preset

def test_preset_middle_of_the_fine_span():
    # target 3.0 GHz: band 0 at share 0.8, band 1 at share 0.4
    f0 = np.array([3.2e9, 3.1e9, 2.5e9])
    f255 = np.array([2.95e9, 2.85e9, 2.3e9])
    assert dco.preset(f0, f255, 3.0e9) == (1, 102)


def test_preset_earlier_band_when_nearer_the_middle():
    f0 = np.array([3.1e9, 3.01e9, 2.5e9])
    f255 = np.array([2.85e9, 2.76e9, 2.3e9])
    assert dco.preset(f0, f255, 3.0e9) == (0, 102)


def test_preset_fine_direction():
    f0 = np.array([3.0e9])
    f255 = np.array([2.5e9])
    assert dco.preset(f0, f255, 3.0e9) == (0, 0)
    assert dco.preset(f0, f255, 2.5e9) == (0, 255)
    assert dco.preset(f0, f255, 2.9e9) == (0, 51)


def test_preset_out_of_reach_or_swapped_is_none():
    f0 = np.array([3.0e9, 2.8e9])
    f255 = np.array([2.7e9, 2.5e9])
    assert dco.preset(f0, f255, 3.2e9) is None
    assert dco.preset(f0, f255, 2.4e9) is None
    assert dco.preset(f255, f0, 2.75e9) is None


def test_preset_points_about_the_guess():
    assert dco.preset_points(148) == [124, 148]
    assert dco.preset_points(240) == [216, 240]
    assert dco.preset_points(10) == [0, 10]


def test_preset_point_above_only_past_the_guess():
    points = [(0, 3.2e9), (124, 3.105e9), (148, 3.09e9), (255, 3.0e9)]
    assert dco.preset_point_above(148, 3.1e9, points) is None
    assert dco.preset_point_above(148, 3.09e9, points) is None
    assert dco.preset_point_above(148, 3.08e9, points) == 172
    # above the guess lies the rail, which is measured already
    assert dco.preset_point_above(240, 3.0e9, [(0, 3.2e9), (216, 3.02e9), (240, 3.01e9), (255, 3.0e9)]) is None
    with pytest.raises(MeasureError):
        dco.preset_point_above(150, 3.08e9, points)


def preset_ring(kind):
    """Band 5's frequency from 3.2 GHz at fine 0 to 3.0 GHz at fine 255, bowed below its line
    (the ring's own bow) or above it."""
    def frequency(fine):
        line = 3.2e9 - 0.2e9 * fine / 255
        bow = 0.003 * 3.1e9 * 4 * fine * (255 - fine) / 255 ** 2
        return line - bow if kind == "below" else line + bow
    return frequency


@pytest.mark.parametrize("kind", ["below", "above"])
def test_read_presets_measures_above_the_guess_only_when_needed(tmp_path, monkeypatch, kind):
    frequency = preset_ring(kind)
    decks = {}

    def run(name, body, folder=None):
        tags = re.findall(r"wrdata run_(\S+)\.txt", body)
        decks[name] = tags
        for tag in tags:
            ring_file(tmp_path, tag, frequency(int(tag.rsplit("_f", 1)[1])))
        return ""

    monkeypatch.setattr(dco.spice, "run", run)
    monkeypatch.setattr(dco, "PRESET_TARGETS", (("n31", 3.1e9),))
    f0, f255 = np.full(64, frequency(0)), np.full(64, frequency(255))
    guess = dco.preset(f0, f255, 3.1e9)
    assert guess == (0, 128)
    presets = dco.read_presets(str(tmp_path), f0, f255, {"n31": (5, 128)}, [], "tt")

    measured = {code: frequency(code) for code in (0, 104, 128, 152, 255)}
    codes = sorted(measured)
    expected = round(float(np.interp(3.1e9, [measured[c] for c in codes][::-1], codes[::-1])))
    if kind == "below":
        assert decks == {"dco_presets": ["n31_b5_f104", "n31_b5_f128"]}
        assert expected < 128
    else:
        assert decks == {"dco_presets": ["n31_b5_f104", "n31_b5_f128"], "dco_presets_above": ["n31_b5_f152"]}
        assert expected > 128
    assert presets == {"n31": (5, expected)}


def test_refined_fine_follows_the_bow():
    # rails at 3.2 and 3.0 GHz put 3.1 GHz at fine 128 on the line; the bowed curve is 0.3 % low there
    points = [(0, 3.2e9), (104, 3.1e9), (128, 3.1e9 * 0.997), (152, 3.07e9), (255, 3.0e9)]
    assert dco.refined_fine(points, 3.1e9) == 104
    # a quarter of the way from fine 104 to 128
    assert dco.refined_fine(points, 3.1e9 - 0.25 * 0.003 * 3.1e9) == 110
    # between 128 and 152, the measured points count over the rails' line
    assert dco.refined_fine(points, (3.1e9 * 0.997 + 3.07e9) / 2) == 140


def test_refined_fine_order_of_points_does_not_matter():
    points = [(255, 3.0e9), (128, 3.09e9), (0, 3.2e9)]
    assert dco.refined_fine(points, 3.09e9) == 128
    assert dco.refined_fine(points[::-1], 3.145e9) == 64


def test_refined_fine_outside_the_points_is_none():
    points = [(0, 3.2e9), (128, 3.09e9), (255, 3.0e9)]
    assert dco.refined_fine(points, 3.3e9) is None
    assert dco.refined_fine(points, 2.9e9) is None


def test_preset_runs_take_the_step_rule_at_the_estimate():
    body = dco.preset_body([("n31_b8_f148", 8, 148), ("n16_b40_f154", 40, 154)], [".nodeset v(a)=1"], "tt")
    steps = re.findall(r"^tran (\S+)p (\S+)n (\S+)n (\S+)p$", body, re.MULTILINE)
    assert len(steps) == 2
    for (step, stop, settle, limit), (band, fine) in zip(steps, [(8, 148), (40, 154)]):
        frequency = 1e9 * dco.estimate_ghz(band, fine, "tt")
        assert float(step) == pytest.approx(1e12 * spice.max_step(frequency), abs=1e-3) and float(limit) == float(step)
        assert float(settle) == pytest.approx(3e9 / frequency, abs=1e-3)
        assert float(stop) == pytest.approx(15e9 / frequency, abs=1e-3)
    assert float(steps[0][0]) == pytest.approx(6.04, abs=0.01)
    assert float(steps[1][0]) == pytest.approx(6.45, abs=1e-3)
    assert "wrdata run_n31_b8_f148.txt" in body and "wrdata run_n16_b40_f154.txt" in body
    assert body.index(".nodeset v(a)=1") < body.index(".control")


@pytest.mark.parametrize("points", [[(0, 3.2e9)], [(0, 3.0e9), (255, 3.2e9)], [(0, 3.2e9), (128, 3.25e9), (255, 3.0e9)],
                                    [(0, 3.2e9), (0, 3.1e9), (255, 3.0e9)]])
def test_refined_fine_of_bad_points_fails(points):
    with pytest.raises(MeasureError):
        dco.refined_fine(points, 3.1e9)


# dco: ring frequency

def ring_file(folder, tag, frequency, start=1e-9, stop=None, swap=False):
    if stop is None:
        stop = start + max(1.5e-9, 4 / frequency)
    t = grid(stop, frequency, start)
    p, n = sine_pair(t, frequency, start + 0.3 / frequency)
    if swap:
        p, n = n, p
    return write_wave(folder / f"run_{tag}.txt", {"time": t, "v(clkp)": p, "v(clkn)": n})


@pytest.mark.parametrize("swap", [False, True])
def test_ring_frequency(tmp_path, swap):
    ring_file(tmp_path, "b3_f0", 3.7e9, swap=swap)
    assert dco.ring_frequency(str(tmp_path), "b3_f0") == pytest.approx(3.7e9, rel=1e-6)


def test_ring_frequency_not_started_raises(tmp_path):
    ring_file(tmp_path, "b3_f0", 1.0e9, start=1e-9, stop=2.6e-9)
    with pytest.raises(MeasureError):
        dco.ring_frequency(str(tmp_path), "b3_f0")


def test_ring_frequency_missing_raises(tmp_path):
    with pytest.raises(MeasureError):
        dco.ring_frequency(str(tmp_path), "b3_f0")
    t = grid(2e-9, 3e9)
    write_wave(tmp_path / "run_b4_f0.txt", {"time": t, "v(clkp)": np.sin(2 * np.pi * 3e9 * t)})
    with pytest.raises((MeasureError, KeyError)):
        dco.ring_frequency(str(tmp_path), "b4_f0")


# dco: band hop

def hop_edges(f_before, f_after, tau, overshoot, hop=4e-9, stop=119e-9, late_step=0.0):
    """Rising edges of a ring at f_before that hops to f_after and settles from f_after * (1 + overshoot)."""
    edges = [0.3e-9]
    while edges[-1] < stop:
        t = edges[-1]
        if t < hop:
            frequency = f_before
        else:
            frequency = f_after * (1 + overshoot * np.exp(-(t - hop) / tau) + late_step * (t > 80e-9))
        edges.append(t + 1 / frequency)
    return np.array(edges[:-1])


def expected_settle(tau, overshoot):
    return tau * np.log(abs(overshoot) / (dco.HOP_PPM * 1e-6))


@pytest.mark.parametrize("tau,overshoot", [(10e-9, -0.01), (20e-9, -0.01), (15e-9, 0.004)])
def test_band_settle_known_tail(tau, overshoot):
    edges = hop_edges(1.80e9, 1.85e9, tau, overshoot)
    settle, before, final = dco.band_settle(edges, 4e-9)

    # the running mean over 8 cycles shifts the crossing by well under a window
    assert settle == pytest.approx(expected_settle(tau, overshoot), abs=1.5e-9)
    assert before == pytest.approx(1.80e9, rel=1e-9)
    assert final == pytest.approx(1.85e9, rel=1e-5)


@pytest.mark.parametrize("amplitude", [-2e6, 5e5])
def test_exponential_tail(amplitude):
    t = np.linspace(25e-9, 115e-9, 200)
    f = 1.85e9 + amplitude * np.exp(-t / 31e-9)
    final, fitted, tau, rms = dco.exponential_tail(t, f)
    assert final == pytest.approx(1.85e9, rel=1e-6)
    assert tau == pytest.approx(31e-9, rel=0.02)
    assert fitted == pytest.approx(amplitude, rel=0.05)
    assert rms / final < 1e-6


def test_band_settle_doubles_with_tau():
    short, _, _ = dco.band_settle(hop_edges(1.8e9, 1.85e9, 10e-9, -0.01), 4e-9)
    long, _, _ = dco.band_settle(hop_edges(1.8e9, 1.85e9, 20e-9, -0.01), 4e-9)
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_band_settle_at_once_is_zero():
    settle, _, _ = dco.band_settle(hop_edges(1.8e9, 1.85e9, 1e-12, -0.01), 4e-9)
    assert settle == 0.0


def test_band_settle_wrong_direction_raises():
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.85e9, 1.80e9, 10e-9, 0.01), 4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.85e9, 1.85e9, 10e-9, 0.0), 4e-9)


def test_band_settle_unsettled_or_short_raises():
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.8e9, 1.85e9, 60e-9, -0.01), 4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.8e9, 1.85e9, 10e-9, -0.01, late_step=300e-6), 4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.8e9, 1.85e9, 5e-9, -0.01, stop=30e-9), 4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle(hop_edges(1.8e9, 1.85e9, 5e-9, -0.01)[5:], 4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle([], 4e-9)
    edges = hop_edges(1.8e9, 1.85e9, 5e-9, -0.01)
    with pytest.raises(MeasureError):
        dco.band_settle(edges[::-1], 4e-9)


# dco: run schedules

def control_lines(body):
    return body[body.index(".control"):].splitlines()


def test_hop_moves_every_band_bit_once():
    lines = dco.hop_lines(2.0e9, {})
    pwl = [line for line in lines if "[pwl]" in line]
    assert len(pwl) == 6
    for k in range(5):
        assert f"alter @vc_band{k}[pwl] = [ 0 $&zero $&hop_start $&zero $&hop_end $&vl ]" in pwl
    assert "alter @vc_band5[pwl] = [ 0 $&vl $&hop_start $&vl $&hop_end $&zero ]" in pwl

    # the run starts on the upper band with the hop's fine code held
    assert "alter vc_band5 dc = $&vl" in lines
    assert "alter vc_fine7 dc = $&vl" in lines
    assert "alter vc_band0 dc = $&zero" in lines
    tran = next(line for line in lines if line.startswith("tran")).split()
    assert tran[2] == f"{dco.HOP['at_ns'] + dco.HOP['after_ns']:.3f}n"

    # 50 steps a cycle of the measured frequency, with a little in hand
    assert float(tran[1][:-1]) == pytest.approx(1e12 / (50 * dco.HOP_STEP_MARGIN * 2.0e9), abs=1e-3)
    assert tran[1] == tran[4]


def test_sweep_body_runs():
    runs = [("b0_f0", 0, 0, dco.codes_for(0, 0), True), ("b0_p1", 0, 0, dco.codes_for(0, 0, 1, 1), False)]
    body = dco.sweep_body(runs, ["a", "b"], [".nodeset v(nbias)=1"], "tt")
    assert body.startswith(f".include {dco.TESTBENCH}\n.include {dco.KICK}\n.nodeset v(nbias)=1\n")
    lines = control_lines(body)
    assert "wrdata stress_b0_f0.txt v(a) v(b)" in lines
    assert "save v(clkp) v(clkn) i(vdd_dco) i(vvddl) v(a) v(b)" in lines
    assert "run_hop" not in body
    assert not any(line.startswith("wrdata stress_b0_p1") for line in lines)

    # both runs share one time grid, and the second alters only what changed
    trans = [index for index, line in enumerate(lines) if line.startswith("tran")]
    assert lines[trans[0]] == lines[trans[1]] == dco.tran_line(0, 0, "tt")
    second = lines[trans[0] + 1:trans[1]]
    assert [line for line in second if line.startswith("alter")] == [
        "alter vc_prop dc = $&vl", "alter vc_prop_seg0 dc = $&vl"]
    assert lines[-2:] == [".endc", ".end"]


def test_steps_body_moves_every_vdd_source_then_hops():
    checks = [("check_n31_b8_f173", 8, 173), ("check_n16_b40_f150", 40, 150)]
    lines = control_lines(dco.steps_body((8, 173), checks, 2.0e9, [], "tt"))
    trans = [line for line in lines if line.startswith("tran")]
    assert trans[:2] == [dco.tran_line(8, 173, "tt", dco.KVDD_WINDOW_CYCLES)] * 2
    assert trans[0] != dco.tran_line(8, 173, "tt")
    low, high = lines.index("let vd_low = vd - 0.05"), lines.index("let vd_high = vd + 0.05")
    assert low < high
    for source in ("vdd_dco", "vdd_bias", "vdd_load"):
        assert lines.index(f"alter {source} dc = $&vd_low") < lines.index("wrdata run_kvdd_low.txt v(clkp) v(clkn)")
        assert high < lines.index(f"alter {source} dc = $&vd_high") < lines.index(
            "wrdata run_kvdd_high.txt v(clkp) v(clkn)")

        # the hop runs at the nominal supply
        assert lines.index("wrdata run_kvdd_high.txt v(clkp) v(clkn)") < lines.index(
            f"alter {source} dc = $&vd") < lines.index("wrdata run_hop.txt v(clkp) v(clkn)")

    # the check runs at the nominal supply, then the first again at half its step, before the hop
    full, other, half = trans[2:5]
    preset = [line for line in control_lines(dco.preset_body(checks, [], "tt")) if line.startswith("tran")]
    assert [full, other] == preset
    assert float(half.split()[1][:-1]) == pytest.approx(float(full.split()[1][:-1]) / 2, rel=1e-3)
    assert half.split()[2:4] == full.split()[2:4]
    assert lines.index("alter vdd_dco dc = $&vd") < lines.index("wrdata run_check_n31_b8_f173.txt v(clkp) v(clkn)") < \
        lines.index("wrdata run_check_n16_b40_f150.txt v(clkp) v(clkn)") < \
        lines.index("wrdata run_half_check_n31_b8_f173.txt v(clkp) v(clkn)") < lines.index("wrdata run_hop.txt v(clkp) v(clkn)")

    # the half-step run alters no code, since it repeats the first check's
    between = lines[lines.index("wrdata run_check_n16_b40_f150.txt v(clkp) v(clkn)"):lines.index(half)]
    assert sorted(line for line in between if line.startswith("alter")) == sorted(
        dco.code_lines(dco.codes_for(8, 173), dco.codes_for(40, 150)))
    with pytest.raises(spice.SimulationError):
        dco.steps_body((8, 173), [], 2.0e9, [], "tt")


def test_ramp_body_orders():
    body = dco.ramp_body(["a"], 21, 128)
    assert dco.KICK not in body
    lines = control_lines(body)
    assert "save v(a)" in lines
    first = lines[:lines.index("wrdata ramp_vdd_first.txt v(a)")]
    second = lines[len(first):lines.index("wrdata ramp_vddl_first.txt v(a)")]
    early_vdd = "alter @vdd_dco[pwl] = [ 0 0 $&ramp_first $&vd ]"
    late_vddl = "alter @vvddl[pwl] = [ 0 0 $&ramp_first 0 $&ramp_second $&vl ]"
    assert early_vdd in first and late_vddl in first
    assert "alter @vdd_dco[pwl] = [ 0 0 $&ramp_first 0 $&ramp_second $&vd ]" in second
    assert "alter @vvddl[pwl] = [ 0 0 $&ramp_first $&vl ]" in second

    # band 21 and fine 128 set band0, band2, band4 and fine7, which follow the logic rail
    raised = sorted(line.split("[")[0][len("alter @vc_"):] for line in first if line.startswith("alter @vc_"))
    assert raised == ["band0", "band2", "band4", "fine7"]
    assert all(line.endswith("$&ramp_second $&vl ]") for line in first if line.startswith("alter @vc_"))
    assert sum(line.endswith(" uic") for line in lines) == 2
    assert sum(line == "tran 50p 1005n 0 1n uic" for line in lines) == 2


def test_decks_exist_and_include_the_testbench():
    assert dco.deck_text("operating_point").count(f".include {dco.TESTBENCH}") == 1
    with pytest.raises(spice.SimulationError):
        dco.deck_text("no_such_deck")


# dco: operating point and whole bench

def test_operating_nodesets(tmp_path, monkeypatch):
    log = "\n".join([
        "xdco.ring1p = 2.100000e+00",
        "nbias = 9.1e-01",
        "xdco.xbank1.drain0 = 6.0e-01",
        "band0_drive = 0.0e+00",
        "band0 = 0.0e+00",
        "vdd_dco#branch = -1.2e-02",
        "",
    ])
    bodies = []

    def run(name, body, folder=None):
        bodies.append(body)
        return log

    monkeypatch.setattr(dco.spice, "run", run)
    nodesets = dco.operating_nodesets(str(tmp_path))
    assert nodesets == [".nodeset v(xdco.ring1p)=2.100000e+00", ".nodeset v(nbias)=9.1e-01"]
    assert bodies == [dco.deck_text("operating_point")]
    monkeypatch.setattr(dco.spice, "run", lambda name, body, folder=None: "band0 = 0\n")
    with pytest.raises(spice.SimulationError):
        dco.operating_nodesets(str(tmp_path))


@pytest.mark.parametrize("log,direct", [("", True), ("Note: Starting dynamic gmin stepping\n", False)])
def test_operating_start_follows_the_direct_solve(tmp_path, monkeypatch, log, direct):
    nodesets = [".nodeset v(xdco.ring1p)=2.1", ".nodeset v(xbias.b1)=0.62", ".nodeset v(nbias)=1.1",
                ".nodeset v(nb_div)=1.1", ".nodeset v(xdco.xdrv.band0_n)=1.2", ".nodeset v(clkp)=2.2"]
    bodies = []

    def run(name, body, folder=None):
        bodies.append((name, body))
        return log

    monkeypatch.setattr(dco.spice, "run", run)
    held, free = dco.operating_start(str(tmp_path), nodesets)
    if direct:
        assert held == free == nodesets
    else:
        assert held == [".options noopiter", ".ic v(xbias.b1)=0.62", ".ic v(nbias)=1.1", ".ic v(nb_div)=1.1"]
        assert free == [".options noopiter", ".nodeset v(xbias.b1)=0.62", ".nodeset v(nbias)=1.1",
                        ".nodeset v(nb_div)=1.1"]

    # the probe solves from every nodeset, without noopiter
    assert [name for name, _ in bodies] == ["dco_op_direct"]
    body = bodies[0][1]
    assert "noopiter" not in body and all(line in body.splitlines() for line in nodesets)
    assert "noopiter" not in dco.deck_text("testbench") and "noopiter" in dco.deck_text("operating_point")


def test_operating_start_without_a_bias_nodeset_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.spice, "run", lambda name, body, folder=None: "Note: Starting dynamic gmin stepping\n")
    with pytest.raises(spice.SimulationError):
        dco.operating_start(str(tmp_path), [".nodeset v(xdco.ring1p)=2.1"])


def model_ring_hz(band, fine, segments=0):
    return 4.3e9 / (1 + 0.043 * (band + 1.5 * fine / 255)) * (1 - 50e-6 * segments)


def hop_wave(path, tau):
    edges = hop_edges(model_ring_hz(32, 128), model_ring_hz(31, 128), tau, -0.01)
    t = np.arange(0, edges[-1], 1 / (40 * 2.0e9))
    phase = np.interp(t, edges, np.arange(len(edges)))
    wave = 0.15 * np.sin(2 * np.pi * phase)
    write_wave(path, {"time": t, "v(clkp)": 2.35 + wave, "v(clkn)": 2.35 - wave})


def stress_wave(path, peak, low):
    t = np.arange(3) * 1e-12
    write_wave(path, {"time": t, "v(a)": [low, peak, low], "v(b)": [0.0, 0.0, 0.0]})


def fake_dco_run(worst_band, ramp_worse):
    def run(name, body, folder=None):
        folder = Path(folder)
        if name == "dco_op":
            return "xdco.ring1p = 2.1\nnbias = 1.1\n"
        if name == "dco_op_direct":
            return ""
        for order in re.findall(r"wrdata ramp_(\w+)\.txt", body):
            peak = 1.4 if ramp_worse and order == "vddl_first" else 1.0
            low = -0.1 if ramp_worse and order == "vdd_first" else 0.35
            stress_wave(folder / f"ramp_{order}.txt", peak, low)
        for tag in re.findall(r"wrdata stress_(\S+)\.txt", body):
            peak, low = (1.2, 0.3) if tag != f"b{worst_band}_f255" else (1.31, 0.05)
            stress_wave(folder / f"stress_{tag}.txt", peak, low)
        lines = []
        for tag in re.findall(r"wrdata run_(\S+)\.txt", body):
            if tag == "hop":
                hop_wave(folder / "run_hop.txt", 12e-9)
                continue
            if tag.startswith("kvdd"):
                frequency = 3.1e9 + (0.5e6 if tag == "kvdd_high" else -0.5e6)
            else:
                half, band, rest = re.fullmatch(r"(half_)?(?:check_)?(?:n\d+_)?b(\d+)_(\w+)", tag).groups()
                kind, value = rest[0], int(rest[1:])
                frequency = model_ring_hz(int(band), value if kind == "f" else 0, value if kind == "p" else 0)
                frequency *= 1 + (300e-6 if half else 0)
            ring_file(folder, tag, frequency)
            lines.append(f"idco_{tag} = -1.2e-02 from= 1e-09 to= 2.5e-09")
            lines.append(f"ivddl_{tag} = -4.0e-05 from= 1e-09 to= 2.5e-09")
        return "\n".join(lines) + "\n"
    return run


@pytest.mark.parametrize("worst_band,ramp_worse", [(2, False), (61, False), (30, True)])
def test_dco_main_figures(tmp_path, monkeypatch, capsys, worst_band, ramp_worse):
    for variable, value in (("DIR", str(tmp_path)), ("CORNER", "tt"), ("PROCESS", "tt"),
                            ("VDD", "2.5"), ("VDDL", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{variable}", value)
    monkeypatch.setattr(dco.spice, "run", fake_dco_run(worst_band, ramp_worse))
    monkeypatch.setattr(dco, "lv_devices", lambda top_map: [("sg13_lv_nmos", "a", "b", "0", "0")])
    assert dco.main() == 0
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))

    assert figures["fmax_ghz"] == pytest.approx(4.3, rel=1e-5)
    assert figures["fmin_ghz"] == pytest.approx(model_ring_hz(63, 255) / 1e9, rel=1e-5)
    assert figures["lv_peak_bands_v"] == pytest.approx(1.31)
    assert figures["lv_junction_min_v"] == pytest.approx(0.05)
    assert figures["lv_peak_v"] == pytest.approx(1.4 if ramp_worse else 1.31)
    assert figures["lv_junction_ramp_min_v"] == pytest.approx(-0.1 if ramp_worse else 0.35)
    assert figures["lv_peak_ramp_vdd_first_v"] == pytest.approx(1.0)
    assert figures["lv_peak_ramp_vddl_first_v"] == pytest.approx(1.4 if ramp_worse else 1.0)

    # a fine step of 1.5 bands at 4.3 % a band, spread over 255 codes
    for band in dco.LSB_BANDS:
        ratio = model_ring_hz(band, 0) / model_ring_hz(band, 255)
        assert figures[f"fine_lsb_ppm_b{band}"] == pytest.approx(1e6 * np.log(ratio) / 255, rel=2e-3)
    assert figures["fine_lsb_ppm_min"] < figures["fine_lsb_ppm_max"]
    for band in dco.PROP_BANDS:
        for code in dco.PROP_CODES:
            assert figures[f"prop_step_ppm_b{band}_c{code}"] == pytest.approx(50 * code, rel=1e-3)
        assert figures[f"prop_unit_ppm_b{band}"] == pytest.approx(50, rel=1e-3)

    assert figures["ring_step_ppm"] == pytest.approx(300, rel=1e-6)

    # the period is linear in band and fine code, which both the model's fit and binary weights follow
    assert figures["model_ring_error_ppm"] < 1
    assert figures["bank_binary_error_ppm"] < 1

    assert figures["band_settle_ns"] == pytest.approx(1e9 * expected_settle(12e-9, -0.01), abs=1.5)
    assert figures["kvdd_mhz_per_v"] == pytest.approx(10.0, rel=1e-4)
    assert figures["kvdd_f_ghz"] == pytest.approx(3.1, rel=1e-6)
    assert figures["dco_current_ma"] == pytest.approx(12.0)
    assert figures["dco_vddl_current_ua"] == pytest.approx(40.0)
    # the rails' line puts 3.1 GHz at fine 173 and the ring's own curve at 170.4
    assert (figures["preset_band_n31"], figures["preset_guess_fine_n31"]) == (8, 173)
    assert figures["preset_fine_n31"] == 170
    assert figures["preset_error_ppm_n31"] == pytest.approx(1e6 * (model_ring_hz(8, 170) / 3.1e9 - 1), abs=0.5)
    assert abs(figures["preset_error_ppm_n31"]) < 100
    assert (figures["preset_band_n16"], figures["preset_guess_fine_n16"]) == (38, 212)
    for label, target in dco.PRESET_TARGETS:
        band, fine = figures[f"preset_band_{label}"], figures[f"preset_fine_{label}"]
        assert figures[f"preset_error_ppm_{label}"] == pytest.approx(1e6 * (model_ring_hz(band, fine) / target - 1), abs=0.5)
    assert figures["cpu_minutes"] == pytest.approx(figures["bench_cpu_s"] / 60, rel=1e-3)
    assert not list(tmp_path.glob("stress_*.txt"))


def test_dco_main_holds_the_bias_only_at_the_nominal_supply(tmp_path, monkeypatch, capsys):
    for variable, value in (("DIR", str(tmp_path)), ("CORNER", "ss"), ("PROCESS", "ss"),
                            ("VDD", "2.375"), ("VDDL", "1.14"), ("TEMP", "125")):
        monkeypatch.setenv(f"SIGNOFF_{variable}", value)
    fake = fake_dco_run(2, False)
    bodies = {}

    def run(name, body, folder=None):
        bodies[name] = body
        if name == "dco_op_direct":
            return "Note: Starting dynamic gmin stepping\n"
        return fake(name, body, folder)

    monkeypatch.setattr(dco.spice, "run", run)
    monkeypatch.setattr(dco, "lv_devices", lambda top_map: [("sg13_lv_nmos", "a", "b", "0", "0")])
    assert dco.main() == 0
    assert "ring_step_ppm = 300" in capsys.readouterr().out
    for name in ("dco_sweep", "dco_presets"):
        assert ".options noopiter\n.ic v(nbias)=1.1\n" in bodies[name]
        assert ".nodeset" not in bodies[name] and "xdco.ring1p" not in bodies[name]
    assert ".options noopiter\n.nodeset v(nbias)=1.1\n" in bodies["dco_steps"] and ".ic " not in bodies["dco_steps"]
    assert ".ic " not in bodies["dco_ramp"] and ".nodeset" not in bodies["dco_ramp"]


def test_dco_main_fails_without_the_hop(tmp_path, monkeypatch):
    for variable, value in (("DIR", str(tmp_path)), ("CORNER", "tt"), ("PROCESS", "tt"),
                            ("VDD", "2.5"), ("VDDL", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{variable}", value)
    fake = fake_dco_run(2, False)

    def run(name, body, folder=None):
        return fake(name, body.replace("wrdata run_hop.txt", "wrdata lost_hop.txt"), folder)

    monkeypatch.setattr(dco.spice, "run", run)
    monkeypatch.setattr(dco, "lv_devices", lambda top_map: [("sg13_lv_nmos", "a", "b", "0", "0")])
    with pytest.raises(MeasureError):
        dco.main()


# divider: counts and correctness

PERIOD = 1 / 3.4e9


def clock_edges(count, first=0.2 * PERIOD):
    return first + PERIOD * np.arange(count)


def test_counts_exact():
    clock = clock_edges(200)
    divided = clock[[3, 34, 65, 96]] + 0.4 * PERIOD
    assert divider.counts(clock, divided).tolist() == [31, 31, 31]


@pytest.mark.parametrize("extra", [0, 1, -1])
def test_judged_exact_ratio_only(extra):
    clock = clock_edges(300)
    divided = clock[[5, 28 + extra, 51 + extra]] + 0.35 * PERIOD
    assert divider.judged(clock, divided, 23, 0, clock[8]) is (extra == 0)


def test_judged_takes_the_first_period_after_its_start():
    clock = clock_edges(300)
    divided = clock[[2, 30, 53, 77]] + 0.35 * PERIOD
    assert divider.judged(clock, divided, 28, 0, clock[4]) is True
    assert divider.judged(clock, divided, 23, clock[10], clock[32]) is True
    assert divider.judged(clock, divided, 23, 0, clock[32]) is False
    assert divider.judged(clock, divided, 24, clock[40], clock[56]) is True


def test_judged_fails_a_late_or_missing_edge():
    clock = clock_edges(300)
    divided = clock[[5, 28, 51]] + 0.35 * PERIOD
    assert divider.judged(clock, divided, 23, 0, clock[8]) is True
    assert divider.judged(clock, divided, 23, 0, clock[4]) is False
    assert divider.judged(clock, divided[:1], 23, 0, clock[8]) is False
    assert divider.judged(clock, divided, 23, clock[52], clock[80]) is False
    assert divider.judged(clock, np.array([]), 23, 0, clock[8]) is False
    assert divider.judged(np.array([]), divided, 23, 0, clock[8]) is False


def divider_wave(frequency, cycles, ratio_at, delay, start_index=2, swap_divided=False):
    t = grid(cycles / frequency, frequency)
    first = 0.2 / frequency
    ckp, ckn = sine_pair(t, frequency, first)
    clock = first + np.arange(int(cycles) + 1) / frequency
    clock = clock[clock < t[-1]]
    rises, falls = divided_edges(clock, ratio_at, delay, start_index)
    divp, divn = square_pair(t, rises, falls)
    if swap_divided:
        divp, divn = divn, divp
    wave = {"time": t, "v(ckp)": ckp, "v(ckn)": ckn, "v(divp)": divp, "v(divn)": divn}
    return wave, clock, rises, falls


@pytest.mark.parametrize("swap", [False, True])
def test_edges_are_rising(swap):
    wave, clock, rises, falls = divider_wave(3.4e9, 140, lambda t: 31, 0.4 * PERIOD, swap_divided=swap)
    found_clock, found_divided = divider.edges(wave)
    assert np.allclose(found_clock, clock, rtol=0, atol=0.05e-12)
    expected = falls if swap else rises
    assert len(found_divided) == len(expected)
    assert np.allclose(found_divided, expected, rtol=0, atol=0.05e-12)


def test_bits_pwl():
    changes = [(0.0, 16), (1e-9, 17), (2e-9, 19), (3e-9, 18)]
    assert divider.bits_pwl(changes, 0) == "0 0 1.00000e-09 0 1.10000e-09 {vddl} 3.00000e-09 {vddl} 3.10000e-09 0"
    assert divider.bits_pwl(changes, 1) == "0 0 2.00000e-09 0 2.10000e-09 {vddl}"
    assert divider.bits_pwl(changes, 3) == "0 0"
    assert divider.bits_pwl([(0.0, 31)], 3) == "0 {vddl}"


# divider: sweep, delay, fmax

def fake_simulate(faulty=None):
    def simulate(name, frequency, changes, cycles):
        # a period that starts within 3 input cycles of a change still counts the old ratio
        def ratio_at(t):
            ratio = [r for start, r in changes if start <= max(t - 3 / frequency, 0)][-1]
            return ratio + 1 if ratio == faulty else ratio
        return divider_wave(frequency, cycles, ratio_at, 0.45 / frequency, divider.FIRST_EDGE - 1)[0]
    return simulate


@pytest.mark.parametrize("faulty", [None, 20, 29])
def test_sweep_windows(monkeypatch, faulty):
    gray = [code ^ code >> 1 for code in range(16)]
    codes = gray[:8] if faulty != 29 else gray[8:]
    monkeypatch.setattr(divider, "simulate", fake_simulate(faulty))
    results = divider.sweep(codes, "sweep")
    assert sorted(results) == sorted(16 + code for code in codes)
    assert {ratio for ratio, good in results.items() if not good} == ({faulty} if faulty else set())


def test_delay_and_current(monkeypatch):
    frequency = divider.DELAY_HZ
    delay = 0.37 / frequency
    wave, clock, rises, _ = divider_wave(frequency, 5 * 31, lambda t: 31, delay)
    t = wave["time"]
    wave["i(vdiv)"] = -4e-3 + 1e-3 * np.sin(2 * np.pi * frequency * t)
    monkeypatch.setattr(divider, "fixed", lambda ratio, f, name, periods: (wave, clock, rises, True))
    found_delay, current = divider.delay_and_current()
    assert found_delay == pytest.approx(delay, abs=0.05e-12)
    assert current == pytest.approx(4e-3, rel=2e-3)


def test_delay_and_current_miscount_raises(monkeypatch):
    monkeypatch.setattr(divider, "fixed", lambda ratio, f, name, periods: (None, None, None, False))
    with pytest.raises(MeasureError):
        divider.delay_and_current()


def test_fmax_bisection(monkeypatch):
    calls = []

    def fixed(ratio, frequency, name, periods):
        calls.append(frequency)
        return None, None, None, frequency < 7e9
    monkeypatch.setattr(divider, "fixed", fixed)
    found = divider.fmax(16)
    assert 7e9 / 2.5 ** (1 / 16) <= found < 7e9
    assert len(calls) == 5
    monkeypatch.setattr(divider, "fixed", lambda ratio, frequency, name, periods: (None, None, None, frequency < 3e9))
    with pytest.raises(MeasureError):
        divider.fmax(16)


# settle: comparisons

def loop_data(divided_rises, divided_falls, reference_rises, reference_falls, swap=False):
    t = grid(12e-9, 3.1e9)
    divp, divn = square_pair(t, divided_rises, divided_falls)
    refp, refn = square_pair(t, reference_rises, reference_falls)
    if swap:
        divp, divn = divn, divp
    return {"time": t, "v(divp)": divp, "v(divn)": divn, "v(refp)": refp, "v(refn)": refn}


def test_comparisons_known_edges():
    data = loop_data([1.5e-9, 2.6e-9, 7.6e-9], [2.1e-9, 5.0e-9, 10.1e-9],
                     [2.15e-9, 7.15e-9], [4.65e-9, 9.65e-9])
    divided, reference = settle.comparisons(data)
    assert np.allclose(divided, [2.6e-9, 7.6e-9], rtol=0, atol=1e-16)
    assert np.allclose(reference, [2.15e-9, 7.15e-9], rtol=0, atol=1e-16)


def test_comparisons_swapped_divided_gives_falls():
    data = loop_data([2.6e-9, 7.6e-9], [5.0e-9, 10.1e-9], [2.15e-9, 7.15e-9], [4.65e-9, 9.65e-9], swap=True)
    divided, _ = settle.comparisons(data)
    assert np.allclose(divided, [5.0e-9, 10.1e-9], rtol=0, atol=1e-16)


def test_comparisons_without_edges_raises():
    with pytest.raises(MeasureError):
        settle.comparisons(loop_data([1.5e-9], [1.9e-9], [2.15e-9], [4.65e-9]))
    with pytest.raises(MeasureError):
        settle.comparisons(loop_data([2.6e-9], [5.0e-9], [], []))
    with pytest.raises(KeyError):
        data = loop_data([2.6e-9], [5.0e-9], [2.15e-9], [4.65e-9])
        del data["v(refn)"]
        settle.comparisons(data)


# settle: codes

def test_code_levels_and_weighted_code():
    levels = settle.code_levels(37, 200, 3)
    assert [levels[port] for port in settle.BAND_PORTS] == [1, 0, 1, 0, 0, 1]
    assert (levels["prop"], levels["prop_seg0"], levels["prop_seg1"]) == (1, 1, 1)
    assert [settle.code_levels(0, 0, prop)["prop_seg0"] for prop in range(4)] == [0, 1, 0, 1]
    assert [settle.code_levels(0, 0, prop)["prop_seg1"] for prop in range(4)] == [0, 0, 1, 1]
    assert settle.code_levels(0, 0, 0)["prop"] == 0

    vddl = 1.2
    for ports, code in ((settle.FINE_PORTS, 200), (settle.BAND_PORTS, 37)):
        expression = settle.weighted(ports)
        voltages = {port: vddl * levels[port] for port in ports}
        value = eval(re.sub(r"v\((\w+)\)", lambda m: repr(voltages[m.group(1)]), expression))
        assert value / vddl == pytest.approx(code)


@pytest.mark.parametrize("process,band", [("tt", 7), ("ss", 0), ("ff", 16)])
def test_first_band(process, band):
    assert settle.first_band(process) == band


# settle: ring runs and fits

def fake_ring_spice(tmp_path, frequencies, start_hz=None):
    def run(name, body, folder=None):
        for tag in re.findall(r"wrdata ring_(\S+)\.txt", body):
            frequency = frequencies[tag]
            t = grid(settle.RING_STOP, frequency, settle.RING_SETTLE - 1e-9)
            p, n = sine_pair(t, frequency, t[0] + 0.25 / frequency)
            if start_hz:
                early = t < settle.RING_SETTLE
                p[early], n[early] = sine_pair(t[early], start_hz, t[0] + 0.25 / start_hz)
            write_wave(tmp_path / f"ring_{tag}.txt", {"time": t, "v(clkp)": p, "v(clkn)": n})
        return ""
    return run


def test_ring_runs_measure_after_settling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(settle.spice, "run", fake_ring_spice(tmp_path, {"a": 3.1e9, "b": 2.9e9}, start_hz=2.0e9))
    measured = settle.ring_runs("ring", [("a", 7, 128, 0), ("b", 11, 128, 0)])
    assert measured[(7, 128, 0)] == pytest.approx(3.1e9, rel=1e-4)
    assert measured[(11, 128, 0)] == pytest.approx(2.9e9, rel=1e-4)


def test_ring_runs_dead_ring_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(settle.spice, "run", fake_ring_spice(tmp_path, {"a": 0.3e9}))
    with pytest.raises(MeasureError):
        settle.ring_runs("ring", [("a", 7, 128, 0)])


def test_fit_ring_finds_target(monkeypatch):
    def ring_runs(name, runs, stop=settle.RING_STOP):
        # the code is the number of units switched in
        return {(band, fine, prop): model_ring_hz(band, fine) * (1 - 20e-6 * prop) for _, band, fine, prop in runs}
    monkeypatch.setattr(settle, "ring_runs", ring_runs)
    ring = settle.fit_ring("tt")
    lsb = model_ring_hz(ring["band"], ring["fine"]) - model_ring_hz(ring["band"], ring["fine"] + 1)
    assert abs(model_ring_hz(ring["band"], ring["fine"]) - settle.TARGET_HZ) <= lsb / 2
    assert ring["prop_unit"] == pytest.approx(20e-6, rel=1e-6)
    assert 0 <= ring["fine"] <= 255


def test_fit_ring_measures_the_step_at_the_tables_code(monkeypatch):
    def ring_runs(name, runs, stop=settle.RING_STOP):
        # a compressive step, 35 ppm a unit less 0.43 ppm times the code
        return {(band, fine, prop): model_ring_hz(band, fine) * (1 - (35e-6 - 0.43e-6 * prop) * prop)
                for _, band, fine, prop in runs}
    monkeypatch.setattr(settle, "ring_runs", ring_runs)
    ring = settle.fit_ring("tt")
    code = settle.table_code(ring["band"])
    assert ring["prop_code"] == code
    assert ring["prop_unit"] * code == pytest.approx((35e-6 - 0.43e-6 * code) * code, rel=1e-6)


def test_fit_ring_out_of_reach_raises(monkeypatch):
    def ring_runs(name, runs, stop=settle.RING_STOP):
        return {(band, fine, prop): 0.5 * model_ring_hz(band, fine) for _, band, fine, prop in runs}
    monkeypatch.setattr(settle, "ring_runs", ring_runs)
    with pytest.raises(MeasureError):
        settle.fit_ring("tt")


def fake_divider_spice(tmp_path, ratio, delay, start_index=2):
    def run(name, body, folder=None):
        frequency = settle.TARGET_HZ
        cycles = settle.DIVIDED_PERIODS * settle.RATIO
        wave = divider_wave(frequency, cycles, lambda t: ratio, delay, start_index)[0]
        write_wave(tmp_path / "divider.txt", wave)
        return ""
    return run


def test_fit_divider_delay(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    delay = 0.3 / settle.TARGET_HZ
    monkeypatch.setattr(settle.spice, "run", fake_divider_spice(tmp_path, 31, delay))
    assert settle.fit_divider([]) == pytest.approx(delay, abs=0.05e-12)


@pytest.mark.parametrize("ratio", [30, 32])
def test_fit_divider_wrong_count_raises(tmp_path, monkeypatch, ratio):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(settle.spice, "run", fake_divider_spice(tmp_path, ratio, 0.3 / settle.TARGET_HZ))
    with pytest.raises(MeasureError):
        settle.fit_divider([])


def test_fit_divider_too_few_edges_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(settle.spice, "run", fake_divider_spice(tmp_path, 31, 0.3 / settle.TARGET_HZ, 70))
    with pytest.raises(MeasureError):
        settle.fit_divider([])


# settle: bias operating point

BIAS_LOG = """\
No. of Data Rows : 1
nb_dco = 9.100000e-01
v(nb_div) = 9.200000e-01
nb_pd = 9.300000e-01
nb_buf = 9.400000e-01
xbias.core = 1.500000e+00
vvdd#branch = -1.000000e-03
"""


def test_bias_state(monkeypatch):
    monkeypatch.setattr(settle.spice, "run", lambda name, body, folder=None: BIAS_LOG)
    assert settle.bias_state() == [
        ".ic v(nb_dco)=9.100000e-01", ".ic v(nb_div)=9.200000e-01", ".ic v(nb_pd)=9.300000e-01",
        ".ic v(nb_buf)=9.400000e-01", ".ic v(xbias.core)=1.500000e+00",
    ]


def test_bias_state_empty_raises(monkeypatch):
    monkeypatch.setattr(settle.spice, "run", lambda name, body, folder=None: "No. of Data Rows : 1\n")
    with pytest.raises(spice.SimulationError):
        settle.bias_state()


def test_bias_state_without_bias_lines_raises(monkeypatch):
    log = "".join(f"xbias.node{k} = 1.0\n" for k in range(4))
    monkeypatch.setattr(settle.spice, "run", lambda name, body, folder=None: log)
    with pytest.raises(spice.SimulationError):
        settle.bias_state()
