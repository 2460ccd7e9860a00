import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("edge_counter", "band_search", "lock_detect", "freq_monitor", "loop_filter", "prop_table", "pll_ctrl")]
BLOCKS = [path for path in RTL if path.name not in ("prop_table.sv", "pll_ctrl.sv")]
PROBED = [path for path in RTL if path.name != "prop_table.sv"] + [CASES / "rtl_prop_table_probe.sv"]
REF_PS = 10000

def simulate(tmp_path, bench, plusargs=(), parameters=None, timeout=300, rtl=RTL):
    """Compiles a testbench from tests/cases with the RTL in Icarus and returns its printed lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    top = bench.removesuffix(".sv")
    binary = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(CASES), "-o", str(binary), "-s", top]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(path) for path in rtl] + [str(CASES / bench)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         timeout=timeout, cwd=tmp_path)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "done" not in lines:
        pytest.fail(f"simulation failed ({run.returncode}):\n{run.stdout[-3000:]}\n{run.stderr[-2000:]}")
    return lines


def fields(lines, keyword):
    """Rows that start with keyword, as dictionaries of their name-value pairs; the keyword may
    carry a value of its own."""
    rows = []
    for line in lines:
        words = line.split()
        if words and words[0] == keyword:
            pairs = words[len(words) % 2:]
            rows.append({name: int(value) for name, value in zip(pairs[::2], pairs[1::2])})
    return rows


# band search

SEARCH_CYCLES = 4 * (4 + 128) + 2 * (4 + 256)


def run_search(tmp_path, ratios, no_clock=False):
    """Runs the search on a ring whose divided clock is ratios[band] times the reference."""
    path = tmp_path / "periods.txt"
    path.write_text("".join(f"{REF_PS / ratio:.6f}\n" for ratio in ratios))
    plusargs = [f"+periods={path}"] + (["+no_clock"] if no_clock else [])
    lines = simulate(tmp_path, "rtl_band_search_tb.sv", plusargs, rtl=BLOCKS)
    steps = fields(lines, "step")
    results = fields(lines, "result")
    assert len(results) == 1
    return steps, results[0]


def geometric(top_band, step=1.03):
    """Divided clock at the reference exactly at top_band, 3 % slower every band above it."""
    return [step ** (top_band - band) for band in range(64)]


def expected_steps(ratios):
    """The binary search done by hand: a count at or above the target keeps the tested band."""
    kept, steps = 0, []
    for step in range(6):
        trial = kept | (32 >> step)
        window = 256 if step >= 4 else 128
        steps.append((trial, window * ratios[trial]))
        if window * ratios[trial] >= window:
            kept = trial
    return kept, steps


def check_steps(steps, ratios):
    result, expected = expected_steps(ratios)
    assert [step["band"] for step in steps] == [trial for trial, _ in expected]
    for step, (_, count) in zip(steps, expected):
        assert abs(step["count"] - count) <= 1.0
    return result


def test_search_ends_between_bands(tmp_path):
    ratios = geometric(37.5)
    steps, result = run_search(tmp_path, ratios)
    assert check_steps(steps, ratios) == 37
    assert result["result"] == 37 and result["fail"] == 0


def test_search_count_equal_to_target_keeps_band(tmp_path):
    # band 20 runs exactly at the target and band 19 3 % fast: equal must keep band 20
    ratios = geometric(20)
    steps, result = run_search(tmp_path, ratios)
    assert check_steps(steps, ratios) == 20
    at_edge = [step for step in steps if step["band"] == 20]
    assert len(at_edge) == 1 and at_edge[0]["count"] == 128
    assert result["result"] == 20 and result["fail"] == 0


def test_search_slightly_fast_band_is_kept(tmp_path):
    # band 20 0.33 % fast, band 21 2.7 % slow
    ratios = [1.0033 * 1.027 ** (20 - band) for band in range(64)]
    steps, result = run_search(tmp_path, ratios)
    assert check_steps(steps, ratios) == 20
    assert result["result"] == 20 and result["fail"] == 0


def test_search_timing(tmp_path):
    # done is seen one edge after it is set
    _, result = run_search(tmp_path, geometric(37.5))
    assert result["cycles"] == SEARCH_CYCLES + 1


def test_search_fast_at_slowest_band_fails(tmp_path):
    steps, result = run_search(tmp_path, [1.05] * 64)
    assert [step["band"] for step in steps] == [32, 48, 56, 60, 62, 63]
    assert result["result"] == 63 and result["fail"] == 1


def test_search_slowest_band_within_fine_reach_passes(tmp_path):
    # 0.4 % fast at band 63, one count of 256, which the fine code takes up
    steps, result = run_search(tmp_path, [1.004] * 64)
    assert steps[-1]["band"] == 63 and steps[-1]["count"] in (256, 257, 258)
    assert result["result"] == 63 and result["fail"] == 0


def test_search_slow_at_every_band_ends_at_band_0(tmp_path):
    # band 0 itself is never counted, so the search leaves it to acquisition
    steps, result = run_search(tmp_path, [0.95] * 64)
    assert [step["band"] for step in steps] == [32, 16, 8, 4, 2, 1]
    assert result["result"] == 0 and result["fail"] == 0


def test_search_without_divided_clock_fails(tmp_path):
    steps, result = run_search(tmp_path, [1.0] * 64, no_clock=True)
    assert all(step["count"] == 0 for step in steps)
    assert result["fail"] == 1


# lock detector

def spread(highs, length=64):
    """A window of length decisions with the given number of highs, spread out."""
    return [int((index + 1) * highs // length > index * highs // length) for index in range(length)]


def alternating(length, first=1):
    return [(index + first) % 2 for index in range(length)]


def run_lock_detect(tmp_path, decisions, **columns):
    """Drives lock_detect one cycle a decision; other inputs are constants or per-cycle lists."""
    defaults = {"tracking": 1, "returned": 0, "gear": 4, "band": 30, "fine": 128, "edges": 1}
    defaults.update(columns)
    rows = []
    for cycle, late in enumerate(decisions):
        values = [defaults[name][cycle] if isinstance(defaults[name], list) else defaults[name]
                  for name in ("tracking", "returned", "gear", "band", "fine", "edges")]
        rows.append(" ".join(str(value) for value in [late] + values))
    path = tmp_path / "stimulus.txt"
    path.write_text("\n".join(rows) + "\n")
    lines = simulate(tmp_path, "rtl_lock_detect_tb.sv", [f"+stimulus={path}"], rtl=BLOCKS)
    events = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("lock", "drop", "lost", "equal_run"):
            events.setdefault(words[0], []).append(int(words[1]))
    assert fields(lines, "cycles")[0]["cycles"] == len(decisions)
    return events


def test_lock_after_64_balanced_cycles(tmp_path):
    events = run_lock_detect(tmp_path, alternating(3000))
    assert events.get("lock") == [63]
    assert "lost" not in events and "drop" not in events


@pytest.mark.parametrize("highs, locks", [(40, True), (41, False), (24, True), (23, False)])
def test_lock_balance_limit(tmp_path, highs, locks):
    events = run_lock_detect(tmp_path, spread(highs) * 4)
    assert events.get("lock") == ([63] if locks else None)


def test_no_lock_outside_tracking(tmp_path):
    events = run_lock_detect(tmp_path, alternating(300), tracking=0, gear=3)
    assert "lock" not in events


@pytest.mark.parametrize("fine, locks", [(255, False), (0, False), (254, True), (1, True)])
def test_no_lock_on_a_railed_code(tmp_path, fine, locks):
    events = run_lock_detect(tmp_path, alternating(300), fine=fine)
    assert ("lock" in events) == locks


def test_run_of_17_restarts_the_lock_window(tmp_path):
    decisions = alternating(20) + [1] * 17 + alternating(200, first=0)
    events = run_lock_detect(tmp_path, decisions)
    assert events["lock"] == [36 + 64]
    assert events["equal_run"] == [35, 36]


def test_run_of_16_keeps_the_lock_window(tmp_path):
    decisions = alternating(20) + [1] * 16 + alternating(200, first=0)
    events = run_lock_detect(tmp_path, decisions)
    assert events["lock"] == [63]
    assert events["equal_run"] == [35]


def locked_edges(changes, length=1500):
    """One divided edge a cycle, with some cycles changed."""
    edges = [1] * length
    for cycle, value in changes.items():
        edges[cycle] = value
    return edges


@pytest.mark.parametrize("changes, lost", [
    ({300: 0, 700: 0}, True),
    ({300: 0}, False),
    ({300: 2, 900: 2}, True),
    ({300: 2}, False),
])
def test_locked_edge_count(tmp_path, changes, lost):
    # the first window after lock runs from cycle 64 to 1087
    events = run_lock_detect(tmp_path, alternating(1500), edges=locked_edges(changes))
    assert events.get("lost") == ([1087] if lost else None)

    # balanced decisions lock again 64 cycles later
    assert events["lock"] == ([63, 1087 + 64] if lost else [63])


def test_no_divided_clock_for_8_cycles(tmp_path):
    changes = {cycle: 0 for cycle in range(200, 208)}
    events = run_lock_detect(tmp_path, alternating(600), edges=locked_edges(changes, 600))
    assert events["lost"] == [207] and events["drop"] == [207]


def test_divided_clock_gap_of_7_cycles_keeps_lock(tmp_path):
    changes = {cycle: 0 for cycle in range(200, 207)}
    changes.update({cycle: 2 for cycle in range(400, 407)})
    events = run_lock_detect(tmp_path, alternating(1500), edges=locked_edges(changes))
    assert "lost" not in events


@pytest.mark.parametrize("band, fine, lost", [(63, 255, True), (0, 0, True), (63, 0, True), (30, 255, False)])
def test_railed_code_drops_lock_only_at_end_bands(tmp_path, band, fine, lost):
    bands = [30] * 300 + [band] * 300
    fines = [128] * 300 + [fine] * 300
    events = run_lock_detect(tmp_path, alternating(600), band=bands, fine=fines)
    assert events.get("lost") == ([300] if lost else None)


def test_long_run_in_returned_gear_after_hold_off(tmp_path):
    # the run starts at 190 and the gear returns at 200; the hold-off ends after cycle 456
    decisions = alternating(190) + [1] * 410
    returned = [0] * 200 + [1] * 400
    gears = [4] * 200 + [3] * 400
    tracking = [1] * 200 + [0] * 400
    events = run_lock_detect(tmp_path, decisions, returned=returned, gear=gears, tracking=tracking)
    assert events["lock"] == [63]
    assert events["lost"] == [457]


def test_long_run_in_tracking_keeps_lock(tmp_path):
    events = run_lock_detect(tmp_path, alternating(190) + [1] * 410)
    assert "lost" not in events


# loop filter after acquisition

def run_filter(tmp_path, decisions, start_gear, band, fine):
    path = tmp_path / "decisions.txt"
    path.write_text("".join(f"{late}\n" for late in decisions))
    lines = simulate(tmp_path, "rtl_loop_filter_tb.sv",
                     [f"+stimulus={path}", f"+start_gear={start_gear}", f"+band={band}", f"+fine={fine}"], rtl=BLOCKS)
    rows = fields(lines, "cycle")
    assert [row["cycle"] for row in rows] == list(range(len(decisions)))
    return rows


def test_run_of_16_returns_to_last_acquisition_gear(tmp_path):
    decisions = alternating(40) + [1] * 16 + alternating(100, first=0)
    rows = run_filter(tmp_path, decisions, start_gear=4, band=30, fine=128)
    assert all(row["tracking"] == 1 for row in rows[:55])
    assert rows[55]["gear"] == 3 and rows[55]["returned"] == 1 and rows[55]["tracking"] == 0

    # 64 quiet cycles from cycle 56, then tracking with the mean code of those cycles
    assert all(row["returned"] == 1 for row in rows[55:119])
    assert rows[119]["tracking"] == 1 and rows[119]["gear"] == 4 and rows[119]["returned"] == 0

    # the changing cycle still takes the returned gear's proportional step
    mean = sum(row["fine"] for row in rows[55:119]) / 64
    assert abs(rows[120]["fine"] - mean) <= 1
    assert all(row["band"] == 30 and row["hops"] == 0 for row in rows)


def test_returned_gear_steps_eight_times_its_integral(tmp_path):
    # proportional step of 2 codes in the returned gear, none in tracking
    decisions = alternating(40) + [1] * 16 + alternating(100, first=0)
    rows = run_filter(tmp_path, decisions, start_gear=4, band=30, fine=128)
    returned = [row["fine"] for row in rows[70:118]]
    tracking = [row["fine"] for row in rows[0:40] + rows[125:]]
    assert 4 <= max(returned) - min(returned) <= 6
    assert max(tracking) - min(tracking) <= 2


def test_run_in_returned_gear_restarts_quiet_count(tmp_path):
    decisions = alternating(40) + [1] * 16 + alternating(30, first=0) + [1] * 20 + alternating(100, first=0)
    rows = run_filter(tmp_path, decisions, start_gear=4, band=30, fine=128)
    # the second run ends at cycle 105, so tracking resumes after 106 + 63
    assert all(row["returned"] == 1 for row in rows[55:169])
    assert rows[169]["tracking"] == 1


@pytest.mark.parametrize("band, fine, new_band, new_fine", [
    (30, 15, 29, 15 + 171),
    (30, 241, 31, 241 - 171),
    (0, 10, 0, 10),
    (63, 250, 63, 250),
])
def test_tracking_band_hop(tmp_path, band, fine, new_band, new_fine):
    rows = run_filter(tmp_path, alternating(40), start_gear=4, band=band, fine=fine)
    assert rows[0]["band"] == new_band
    assert abs(rows[0]["fine"] - new_fine) <= 1
    assert all(row["band"] == new_band for row in rows)
    assert all(row["hops"] == 0 and row["cal_fail"] == 0 for row in rows)

    # a hop goes back to the second acquisition gear; at the end bands no hop is made
    hopped = new_band != band
    assert all(row["tracking"] == (0 if hopped else 1) for row in rows)
    assert all(row["gear"] == (1 if hopped else 4) and row["returned"] == 0 for row in rows)


def test_no_tracking_hop_in_acquisition(tmp_path):
    rows = run_filter(tmp_path, alternating(40), start_gear=3, band=30, fine=15)
    assert all(row["band"] == 30 for row in rows)


# acquisition held on a rail

RAIL_CYCLES = 256


def first_hop(rows, band):
    return next((index for index, row in enumerate(rows) if row["band"] != band), None)


@pytest.mark.parametrize("late, fine, new_band, landing", [(1, 24, 29, 171 - 16), (0, 232, 31, 84 + 16)])
def test_integral_held_on_a_rail_hops_the_band(tmp_path, late, fine, new_band, landing):
    # gear 0 steps 2 codes a cycle, so the integral reaches its rail within 12 cycles
    rows = run_filter(tmp_path, [late] * 330, start_gear=0, band=30, fine=fine)
    hop = first_hop(rows, 30)
    assert hop is not None and 10 + RAIL_CYCLES <= hop <= 13 + RAIL_CYCLES
    assert all(row["band"] == new_band for row in rows[hop:])
    assert abs(rows[hop]["fine"] - landing) <= 2
    assert rows[hop]["hops"] == 1 and rows[hop]["gear"] == 0 and rows[hop]["cal_fail"] == 0


def test_integral_that_leaves_its_rail_restarts_the_count(tmp_path):
    decisions = ([1] * 199 + [0]) * 4
    rows = run_filter(tmp_path, decisions, start_gear=0, band=30, fine=24)
    assert all(row["band"] == 30 and row["hops"] == 0 for row in rows)
    assert min(row["fine"] for row in rows[20:]) == 0


def test_integral_on_the_rail_of_band_0_fails_calibration(tmp_path):
    rows = run_filter(tmp_path, [1] * 300, start_gear=0, band=0, fine=24)
    assert all(row["band"] == 0 for row in rows)
    assert rows[-1]["cal_fail"] == 1 and rows[200]["cal_fail"] == 0


# proportional segments

SWEPT = [(ratio, band) for ratio in range(16) for band in range(64)]
TABLES = {"generated": RTL, "probe": PROBED}


def run_segments(tmp_path, gain=0x09, rtl=RTL):
    return simulate(tmp_path, "rtl_prop_segments_tb.sv", parameters={"RESET_GAIN": gain}, rtl=rtl)


def probe_code(ratio, band):
    return ratio ^ band >> 2


def test_prop_segments_follow_the_table(tmp_path):
    lines = run_segments(tmp_path)
    rows = fields(lines, "ratio_sweep")
    assert [(row["ratio"], row["band"]) for row in rows] == SWEPT
    assert all(row["segments"] == row["table"] for row in rows)
    assert fields(lines, "reset")[0]["gain"] == 0x09


def test_prop_table_takes_the_ratio_and_the_band_group(tmp_path):
    rows = fields(run_segments(tmp_path, rtl=PROBED), "ratio_sweep")
    assert [(row["ratio"], row["band"]) for row in rows] == SWEPT
    segments = {(row["ratio"], row["band"]): row["segments"] for row in rows}

    # the ratio alone at band 0, the band alone at ratio 0, then both
    assert [segments[(ratio, 0)] for ratio in range(16)] == list(range(16))
    assert [segments[(0, band)] for band in range(64)] == [band >> 2 for band in range(64)]
    assert all(code == probe_code(ratio, band) for (ratio, band), code in segments.items())


@pytest.mark.parametrize("table", sorted(TABLES))
def test_prop_override_drives_the_segments(tmp_path, table):
    # the sweep runs at ratio 9; override 0 leaves the table's code
    lines = run_segments(tmp_path, rtl=TABLES[table])
    rows = fields(lines, "gain_sweep")
    assert [(row["gain_sweep"], row["band"]) for row in rows] == [(gain, band) for gain in range(256) for band in range(64)]
    assert all(row["ratio"] == 9 for row in rows)
    for row in rows:
        override = row["gain_sweep"] >> 4
        assert row["segments"] == (override or row["table"])
        if table == "probe":
            assert row["table"] == probe_code(9, row["band"])


def test_gain_register_reads_back(tmp_path):
    rows = fields(run_segments(tmp_path, rtl=PROBED), "written")
    assert [(row["written"], row["gain"]) for row in rows] == [(value, value) for value in range(256)]


@pytest.mark.parametrize("override", [1, 2, 4, 8, 15])
def test_prop_override_from_reset(tmp_path, override):
    gain = override << 4 | 0x09
    lines = run_segments(tmp_path, gain, rtl=PROBED)
    assert fields(lines, "reset")[0]["gain"] == gain
    assert {row["segments"] for row in fields(lines, "ratio_sweep")} == {override}


# frequency monitor

def run_monitor(tmp_path, div_ps, stop_ns, **options):
    plusargs = [f"+ref_ps={REF_PS}", f"+div_ps={div_ps}", f"+stop_ns={stop_ns}"]
    plusargs += [f"+{name}={value}" for name, value in options.items()]
    lines = simulate(tmp_path, "rtl_freq_monitor_tb.sv", plusargs, rtl=BLOCKS)
    return {name: fields(lines, name) for name in ("arm", "restart", "window", "word", "alarm_freq", "alarm_ref")}


def test_monitor_counts_512_in_lock(tmp_path):
    events = run_monitor(tmp_path, 10000, 20000, arm_ns=3000)
    counts = [window["count"] for window in events["window"]]
    assert len(counts) == 3 and all(511 <= count <= 513 for count in counts)
    assert [word["count"] for word in events["word"]] == counts
    assert not events["alarm_freq"] and not events["alarm_ref"]


@pytest.mark.parametrize("expected, alarm", [(504.5, False), (502.5, True), (519.5, False), (521.5, True)])
def test_monitor_alarm_limits(tmp_path, expected, alarm):
    # the divided clock set so that a window holds the expected reference edges
    events = run_monitor(tmp_path, REF_PS * expected / 512, 12000, arm_ns=1000)
    counts = [window["count"] for window in events["window"]]
    assert counts and all(abs(count - expected) <= 1 for count in counts)
    assert bool(events["alarm_freq"]) == alarm


def test_monitor_alarm_at_window_end_after_arming(tmp_path):
    # 2 % fast; arming starts a new window, whose end raises the alarm
    events = run_monitor(tmp_path, 9800, 12000, arm_ns=3000)
    armed = events["arm"][0]["time"]
    first = events["window"][0]
    assert abs(first["time"] - (armed + 512 * 9.8)) < 60
    assert first["count"] in (501, 502)
    assert events["alarm_freq"] == [{"time": first["time"], "value": 1}]


@pytest.mark.parametrize("expected", [2000, 2560])
def test_monitor_counts_up_to_its_top(tmp_path, expected):
    # a slow divided clock: 2,000 edges read as such, 2,560 saturate at the word's top; the
    # first window starts at reset, before the first counted edge
    events = run_monitor(tmp_path, REF_PS * expected / 512, int(2 * REF_PS * expected / 1000) + 2000)
    counts = [window["count"] for window in events["window"]]
    assert len(counts) == 2 and abs(counts[1] - min(expected, 2047)) <= 1
    assert [word["count"] for word in events["word"]] == counts


def test_monitor_restart_while_armed_clears_the_alarm(tmp_path):
    # 2 % fast: the first window after arming raises the alarm, a second restart clears it
    # through the three synchronising flops, and the new window raises it again at its end
    events = run_monitor(tmp_path, 9800, 16000, arm_ns=3000, restart_ns=9000)
    restarted = events["restart"][0]["time"]
    alarms = events["alarm_freq"]
    assert [alarm["value"] for alarm in alarms] == [1, 0, 1]
    assert alarms[0]["time"] < restarted
    assert restarted < alarms[1]["time"] <= restarted + 4 * 9.8
    assert abs(alarms[2]["time"] - (restarted + 512 * 9.8)) < 60


def test_monitor_not_armed_stays_quiet(tmp_path):
    events = run_monitor(tmp_path, 9800, 12000)
    assert events["window"] and not events["alarm_freq"]


def test_monitor_alarm_as_running_count_passes_521(tmp_path):
    # 5 % slow: 521 reference edges after the restart, well before the window's end
    events = run_monitor(tmp_path, 10500, 12000, arm_ns=3000)
    armed = events["arm"][0]["time"]
    raised = events["alarm_freq"][0]["time"]
    assert armed + 5210 <= raised <= armed + 5210 + 60
    assert raised < events["window"][0]["time"]


@pytest.mark.parametrize("div_ps", [5882, 10000, 22222])
def test_lost_reference(tmp_path, div_ps):
    # the reference stops at 2 us and starts again at 2.5 us
    events = run_monitor(tmp_path, div_ps, 3000, ref_stop_ns=2000, ref_resume_ns=2500)
    rises = [event["time"] for event in events["alarm_ref"] if event["value"] == 1]
    falls = [event["time"] for event in events["alarm_ref"] if event["value"] == 0]
    assert len(rises) == 1 and len(falls) == 1
    assert 2000 + 3 * div_ps / 1000 <= rises[0] <= 2000 + 8 * div_ps / 1000
    assert rises[0] < 2000 + 16 * REF_PS / 1000
    assert 2500 < falls[0] < 2500 + 4 * div_ps / 1000


@pytest.mark.parametrize("div_ps", [5882, 22222])
def test_running_reference_raises_no_lost_alarm(tmp_path, div_ps):
    events = run_monitor(tmp_path, div_ps, 3000)
    assert not events["alarm_ref"]


# start-up, relock and registers, around a ring model in tests/cases/rtl_pll_ctrl_tb.sv

def run_pll(tmp_path, scenario, *plusargs, parameters=None):
    lines = simulate(tmp_path, "rtl_pll_ctrl_tb.sv", [f"+scenario={scenario}", *plusargs],
                     parameters=parameters)
    if "timeout" in lines:
        pytest.fail(f"{scenario} timed out:\n" + "\n".join(lines[-20:]))
    return lines


# reset for three cycles, its synchroniser and the bias wait; lock needs four acquisition gears
# and a window
START = 3 + 2 + 100
FIRST_LOCK = START + SEARCH_CYCLES + 4 * 128 + 64


def test_startup_searches_and_locks(tmp_path):
    lines = run_pll(tmp_path, "startup")
    assert fields(lines, "search") == [{"cycle": START + SEARCH_CYCLES + 1, "band": 20, "fail": 0}]
    locks = fields(lines, "lock")
    assert locks[0]["value"] == 1 and locks[0]["band"] == 20
    assert FIRST_LOCK <= locks[0]["cycle"] <= 2500

    # the monitor is armed as the detector locks, the lock pin waits for its window restart, and
    # it then reads one window of a locked loop
    armed = fields(lines, "armed")
    assert len(armed) == 1 and armed[0]["value"] == 1
    assert armed[0]["cycle"] < locks[0]["cycle"] <= armed[0]["cycle"] + 8
    assert 511 <= fields(lines, "moncount")[0]["value"] <= 513
    assert fields(lines, "status")[0]["value"] == 1
    assert not fields(lines, "alarm_freq") and not fields(lines, "alarm_ref")

    # lock holds for 1,200 cycles, in tracking or the gear that it returns to
    assert len(locks) == 1
    gears = fields(lines, "gears")[0]
    assert gears["tracking"] + gears["returned"] == 1200


def test_loss_of_lock_relocks(tmp_path):
    lines = run_pll(tmp_path, "relock")
    stop = fields(lines, "stop")[0]["cycle"]
    locks = fields(lines, "lock")
    drops = [lock["cycle"] for lock in locks if lock["value"] == 0]
    assert 8 <= drops[0] - stop <= 12

    # the relock searches again and locks, and only the register calibration disarms
    searches = fields(lines, "search")
    assert len(searches) == 2 and searches[1]["band"] == 20 and searches[1]["cycle"] > drops[0]
    assert sum(lock["value"] for lock in locks) == 2
    assert [event["value"] for event in fields(lines, "armed")] == [1, 0]
    status = [row["value"] for row in fields(lines, "status")]
    assert status[0] == 1 and status[1] & 0b00011 == 0b00011 and status[2] == 1


def test_loss_of_lock_without_auto_relock(tmp_path):
    # the loop runs on, and lock returns without a second search
    lines = run_pll(tmp_path, "no_relock")
    stop = fields(lines, "stop")[0]["cycle"]
    assert len(fields(lines, "search")) == 1
    locks = fields(lines, "lock")
    assert [lock["value"] for lock in locks] == [1, 0, 1]
    assert 8 <= locks[1]["cycle"] - stop <= 12
    assert locks[2]["cycle"] >= locks[1]["cycle"] + 64

    # the missing divided cycles also stretched a monitor window past the alarm limit
    assert fields(lines, "status")[0]["value"] == 0b01011


def test_monitor_snapshot_read_in_both_byte_orders(tmp_path):
    # windows of 511.5 reference edges read 511 (0x1ff) and 512 (0x200) in turn
    lines = run_pll(tmp_path, "snapshot", f"+div_ps={REF_PS * 511.5 / 512}")
    pairs = fields(lines, "pair")
    assert [pair["order"] for pair in pairs] == [0, 1] * 3
    assert all(pair["snapshot"] in (511, 512) and pair["latest"] in (511, 512) for pair in pairs)
    assert all(pair["read"] == pair["snapshot"] for pair in pairs)

    # in each order the count moved on between the two reads at least once
    for order in (0, 1):
        assert any(pair["latest"] != pair["snapshot"] for pair in pairs if pair["order"] == order)


def test_status_lost_reference_is_sticky(tmp_path):
    lines = run_pll(tmp_path, "lost_reference")
    assert [row["value"] for row in fields(lines, "alarm_ref")] == [1, 0]
    assert [row["value"] for row in fields(lines, "status")] == [0, 16, 0]


@pytest.mark.xfail(strict=True, reason="listed miss: with the segment table's code (about 180 ppm a decision "
                   "on this ring) the hop lands at fine 64, 5 codes under the re-centre of 171 codes")
def test_slow_drift_hops_a_band_and_keeps_lock(tmp_path):
    # 1.5 % of drift moves the code from 181 past 239; the model's band is exactly 170 codes
    lines = run_pll(tmp_path, "drift")
    hops = fields(lines, "hop")
    assert len(hops) == 1 and hops[0]["band"] == 21 and abs(hops[0]["fine"] - (240 - 171)) <= 1
    assert len(fields(lines, "lock")) == 1
    assert fields(lines, "status") == [{"cycle": fields(lines, "final")[0]["cycle"], "value": 1}]
    final = fields(lines, "final")[0]
    assert final["hops"] == 0 and abs(final["fine"] - (181 + 0.015 / 0.03 * 170 - 170)) <= 4
    assert not fields(lines, "alarm_freq")


# a CTRL write in the middle of each search step that clears the search bit (0x05, then
# 0x01, which also toggles auto_relock) must leave the search's band to the loop

SEARCH_STEPS = [4 + 128] * 4 + [4 + 256] * 2


@pytest.mark.parametrize("step", range(6))
def test_ctrl_write_during_search_keeps_its_band(tmp_path, step):
    write_cycle = START + sum(SEARCH_STEPS[:step]) + SEARCH_STEPS[step] // 2
    value = 0x05 if step % 2 == 0 else 0x01
    lines = run_pll(tmp_path, "search_write", f"+write_cycle={write_cycle}", f"+write_value={value}",
                    "+cycles=2200")
    assert fields(lines, "ctrl")[0]["value"] == value
    search = fields(lines, "search")[0]
    assert search["cycle"] > write_cycle and search["band"] == 20 and search["fail"] == 0
    assert fields(lines, "loop") == [{"cycle": search["cycle"] + 1, "band": 20, "fine": 24}]
    locks = fields(lines, "lock")
    assert locks and locks[0]["value"] == 1 and locks[0]["cycle"] <= 2500
    assert fields(lines, "status")[0]["value"] & 0b00100 == 0


def test_alarm_armed_when_lock_is_late(tmp_path):
    # a timeout shorter than the start-up: the alarm is armed before the first lock
    lines = run_pll(tmp_path, "hold", "+cycles=2600", parameters={"LOCK_TIMEOUT": 1500})
    assert fields(lines, "search")[0]["fail"] == 0
    assert fields(lines, "armed") == [{"cycle": START + 1 + 1500, "value": 1}]
    assert fields(lines, "lock")[0]["cycle"] > START + 1 + 1500
    assert not fields(lines, "alarm_freq")


def test_ring_fast_at_the_slowest_code_fails_calibration(tmp_path):
    # a ring that ignores its codes, 0.1 % fast: the search ends at band 63, and the first slip
    # with the code on its high rail asks for a hop that band 63 can't make
    lines = run_pll(tmp_path, "hold", "+cycles=4400", f"+div_ps={REF_PS * 511.5 / 512}")
    search = fields(lines, "search")[0]
    assert search["band"] == 63 and search["fail"] == 0
    assert not fields(lines, "lock")
    armed = fields(lines, "armed")
    assert len(armed) == 1 and armed[0]["cycle"] < START + 1 + 4096
    assert fields(lines, "status")[0]["value"] & 0b00100


def test_alarm_armed_at_failed_calibration(tmp_path):
    # 5 % fast at every band: the search fails, which arms the alarm, and the next window raises it
    lines = run_pll(tmp_path, "hold", "+cycles=2000", f"+div_ps={REF_PS / 1.05}")
    search = fields(lines, "search")[0]
    assert search["band"] == 63 and search["fail"] == 1
    armed = fields(lines, "armed")
    assert len(armed) == 1 and search["cycle"] <= armed[0]["cycle"] <= search["cycle"] + 2
    raised = fields(lines, "alarm_freq")
    assert raised and raised[0]["value"] == 1
    assert armed[0]["cycle"] + 480 <= raised[0]["cycle"] <= armed[0]["cycle"] + 520
    assert fields(lines, "status")[0]["value"] & 0b01100 == 0b01100


# lost reference around reset: the reference side leaves reset two reference cycles after the
# divided side, so a fast divided clock must not time the gap before the first count

@pytest.mark.parametrize("div_ps", [5000, 5714, 6667])
def test_fast_divided_clock_at_reset_raises_no_lost_reference(tmp_path, div_ps):
    lines = run_pll(tmp_path, "hold", "+cycles=300", f"+div_ps={div_ps}")
    assert not fields(lines, "alarm_ref")
    assert fields(lines, "status")[0]["value"] & 0b10000 == 0


@pytest.mark.parametrize("div_ps", [10870, 6897, 5000])
def test_reference_dead_from_reset_raises_lost_reference(tmp_path, div_ps):
    # divided clocks at the reset codes from the slow to past the fast corner; the timeout is
    # armed 8 divided cycles after the monitor's reset, two after the pin's
    lines = run_pll(tmp_path, "dead_reference", "+cycles=40", f"+div_ps={div_ps}")
    released = fields(lines, "reset")[0]["time"]
    alarms = fields(lines, "alarm_ref")
    assert [alarm["value"] for alarm in alarms] == [1]
    delay = alarms[0]["time"] - released
    assert 12 * div_ps / 1000 <= delay <= 16 * REF_PS / 1000


# garbled inputs must stop a testbench

def test_short_periods_file_fails(tmp_path):
    path = tmp_path / "periods.txt"
    path.write_text("10000\n" * 63)
    with pytest.raises(pytest.fail.Exception):
        simulate(tmp_path, "rtl_band_search_tb.sv", [f"+periods={path}"], rtl=BLOCKS)


def test_garbled_lock_stimulus_fails(tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("1 1 0 4 30 128 1\n0 1 0 4 30 twelve 1\n")
    with pytest.raises(pytest.fail.Exception):
        simulate(tmp_path, "rtl_lock_detect_tb.sv", [f"+stimulus={path}"], rtl=BLOCKS)


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        simulate(tmp_path, "rtl_loop_filter_tb.sv", [f"+stimulus={tmp_path / 'absent.txt'}",
                                                      "+start_gear=4", "+band=30", "+fine=128"], rtl=BLOCKS)


def test_garbled_field_fails():
    with pytest.raises(ValueError):
        fields(["step 0 band 32 count x"], "step")
