import pytest

from benches.logic import checks


def columns(cycles, **overrides):
    """Records of a locked, quiet loop from cycle 1, with some columns replaced."""
    base = {"cycle": list(range(1, cycles + 1)), "lock": [1] * cycles, "band": [18] * cycles,
            "fine": [128] * cycles, "tracking": [1] * cycles, "returned": [0] * cycles,
            "cal_fail": [0] * cycles, "alarm_freq": [0] * cycles, "alarm_ref": [0] * cycles,
            "error": [2e-12] * cycles, "prop_seg": [5] * cycles, "ratio": [31] * cycles}
    base.update(overrides)
    return base


def cold(cycles=3000, first=1800, **overrides):
    return {"kind": "cold_start", "ratio": 31, "first_lock": first, "quiet_until": cycles,
            "columns": columns(cycles, lock=[0] * (first - 1) + [1] * (cycles - first + 1), **overrides)}


def failed(outcome):
    return {(case, name) for case, name, _, _ in outcome.failures}


# records

def test_missing_column_fails():
    result = cold()
    del result["columns"]["alarm_ref"]
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"cold": result}, complete=False)


def test_unequal_columns_fail():
    result = cold()
    result["columns"]["fine"] = result["columns"]["fine"][:-1]
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"cold": result}, complete=False)


def test_skipped_cycle_fails():
    result = cold()
    result["columns"]["cycle"][100] = 5000
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"cold": result}, complete=False)


def test_unknown_kind_fails():
    result = cold()
    result["kind"] = "nonesuch"
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"cold": result}, complete=False)


def test_missing_case_is_a_failure_and_no_reads_stop_the_bench():
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"cold_n31_tt": cold()}, complete=True)


# lock

def test_clean_cold_start_passes():
    outcome = checks.evaluate({"cold": cold()}, complete=False)
    assert not outcome.failures and outcome.false_alarms == 0


@pytest.mark.parametrize("first, passes", [(2500, True), (2501, False)])
def test_lock_time_limit(first, passes):
    outcome = checks.evaluate({"cold": cold(first=first)}, complete=False)
    assert (("cold", "locks within 25 us") not in failed(outcome)) == passes


def test_no_lock_fails():
    result = cold()
    result["first_lock"] = None
    outcome = checks.evaluate({"cold": result}, complete=False)
    assert ("cold", "locks within 25 us") in failed(outcome)


def test_lost_lock_after_first_lock_fails():
    result = cold()
    result["columns"]["lock"][2500] = 0
    assert ("cold", "holds lock") in failed(checks.evaluate({"cold": result}, complete=False))


@pytest.mark.parametrize("error, passes", [(14e-12, True), (-16e-12, False), (30e-12, False)])
def test_settled_phase(error, passes):
    result = cold()
    result["columns"]["error"][-10] = error
    outcome = checks.evaluate({"cold": result}, complete=False)
    assert (("cold", "settled phase") not in failed(outcome)) == passes


# alarms in lock

def test_alarm_rises_counted_only_in_lock():
    cycles = 200
    lock = [0] * 50 + [1] * 150
    alarm_freq = [0] * cycles
    alarm_freq[20:30] = [1] * 10          # unlocked: not counted
    alarm_freq[100:110] = [1] * 10        # one rise in lock
    alarm_ref = [0] * cycles
    alarm_ref[49:60] = [1] * 11           # high as lock comes: counted once
    case = checks.Case("case", {"columns": columns(cycles, lock=lock, alarm_freq=alarm_freq,
                                                   alarm_ref=alarm_ref)})
    assert checks.alarm_rises_in_lock(case, cycles) == 2
    assert checks.alarm_rises_in_lock(case, 99) == 1


# monitor reads

@pytest.mark.parametrize("count, error", [(512, 0.0), (256, 100.0), (767, 100 * (1 - 512 / 767)),
                                          (511, 100 * (512 / 511 - 1))])
def test_read_error(count, error):
    assert checks.read_error_pct(count, 31, 3.1e9) == pytest.approx(error, abs=1e-9)


def test_read_error_against_an_off_frequency():
    # a ring 2 % fast reads 502 counts
    assert checks.read_error_pct(502, 31, 3.1e9 * 1.02) == pytest.approx(100 * abs(512 / 502 / 1.02 - 1))


def test_torn_read_fails_in_either_order():
    reads = [{"count": 512, "order": "low_first", "delay": 0},
             {"count": 767, "order": "high_first", "delay": 1}]
    result = {"kind": "monitor_reads", "ratio": 31, "frequency": 3.1e9, "quiet_until": 0,
              "reads": reads, "columns": columns(10)}
    outcome = checks.evaluate({"reads": result}, complete=False)
    assert failed(outcome) == {("reads", "read high_first delay 1")}
    assert max(outcome.reads) == pytest.approx(100 * (1 - 512 / 767))

    result["reads"] = reads[::-1]
    reads[0]["order"], reads[1]["order"] = "high_first", "low_first"
    outcome = checks.evaluate({"reads": result}, complete=False)
    assert failed(outcome) == {("reads", "read low_first delay 1")}


def test_reads_in_one_order_only_fail():
    result = {"kind": "monitor_reads", "ratio": 31, "frequency": 3.1e9, "quiet_until": 0,
              "reads": [{"count": 512, "order": "low_first", "delay": 0}], "columns": columns(10)}
    assert ("reads", "reads in both byte orders") in failed(checks.evaluate({"reads": result}, complete=False))


# lost reference

@pytest.mark.parametrize("periods, passes", [(6.0, True), (16.0, True), (16.5, False), (None, False)])
def test_lost_reference_limit(periods, passes):
    result = {"kind": "lost_reference", "ratio": 31, "quiet_until": 0, "lost_ref_periods": periods,
              "alarm_before_stop": 0, "columns": columns(10)}
    outcome = checks.evaluate({"lost": result}, complete=False)
    assert (not outcome.failures) == passes
    assert outcome.lost_ref == [checks.LOST_REF_WAIT if periods is None else periods]


def test_alarm_ref_already_high_fails():
    result = {"kind": "lost_reference", "ratio": 31, "quiet_until": 0, "lost_ref_periods": 5.0,
              "alarm_before_stop": 1, "columns": columns(10)}
    assert ("lost", "alarm_ref low before the stop") in failed(checks.evaluate({"lost": result}, complete=False))


# alarm_ref on its pin, around reset

@pytest.mark.parametrize("alarms, stop, passes", [([], None, True), ([6.2], None, False),
                                                  ([6.2], 3000.0, False), ([3012.5], 3000.0, True)])
def test_alarm_ref_only_once_the_reference_stops(alarms, stop, passes):
    result = dict(cold(), ref_alarms=alarms, ref_stop=stop)
    outcome = checks.evaluate({"cold": result}, complete=False)
    assert (("cold", "no alarm_ref with the reference running") not in failed(outcome)) == passes


def dead(alarms, reset=-37.0, cycles=2500, **overrides):
    result = cold(cycles=cycles)
    result.update(kind="dead_reference", reset_time=reset, ref_alarms=alarms, ref_stop=None)
    result["columns"].update(overrides)
    return result


@pytest.mark.parametrize("alarms, passes", [([-22.7], True), ([-20.9], False), ([], False), ([5.0], False)])
def test_dead_reference_alarm_within_16_periods_of_reset(alarms, passes):
    outcome = checks.evaluate({"dead": dead(alarms)}, complete=False)
    assert (("dead", "lost reference alarm from reset") not in failed(outcome)) == passes


def test_dead_reference_alarm_must_clear():
    outcome = checks.evaluate({"dead": dead([-22.7], alarm_ref=[1] * 20 + [0] * 2480)}, complete=False)
    assert failed(outcome) == {("dead", "alarm_ref clears once the reference runs")}


# relock after an upset

def relock_case(stale=0, cycles=6000):
    lock = [0] * 1799 + [1] * 1201 + [0] * 1500 + [1] * 1500
    alarm = [0] * 2400 + [1] * (2100 + stale) + [0] * (1500 - stale)
    marks = {"upset": 2300, "drop": 3001, "relock": 4501, "end": cycles}
    return {"kind": "relock", "ratio": 31, "first_lock": 1800, "quiet_until": 2300, "marks": marks,
            "columns": columns(cycles, lock=lock, alarm_freq=alarm)}


def test_relock_with_the_alarm_cleared_passes():
    outcome = checks.evaluate({"relock": relock_case()}, complete=False)
    assert not outcome.failures and outcome.false_alarms == 0


def test_stale_alarm_after_the_relock_fails():
    outcome = checks.evaluate({"relock": relock_case(stale=50)}, complete=False)
    assert failed(outcome) == {("relock", "no alarm_freq in lock after the relock"), ("all", "no alarm in lock")}
    assert outcome.false_alarms == 1


def test_relock_without_an_alarm_or_a_relock_fails():
    case = relock_case()
    case["columns"]["alarm_freq"] = [0] * 6000
    assert failed(checks.evaluate({"relock": case}, complete=False)) == {("relock", "alarm_freq raised by the upset")}
    case = relock_case()
    case["marks"]["relock"] = None
    assert ("relock", "relocks within 25 us") in failed(checks.evaluate({"relock": case}, complete=False))


# CTRL written during the search

def test_ctrl_write_must_land_in_the_search_and_read_back():
    result = dict(cold(), kind="ctrl_write", step=2, written=0x05, read_back=0x05, searching=1)
    assert not checks.evaluate({"write": result}, complete=False).failures
    result.update(read_back=0x85, searching=0)
    assert failed(checks.evaluate({"write": result}, complete=False)) == {
        ("write", "CTRL reads back the write"), ("write", "write in the search step")}


# off frequency

def off(offset, alarm_cycle=None, drop_cycle=None, cycles=4000, step=2100):
    alarm = [0] * cycles
    if alarm_cycle:
        alarm[alarm_cycle - 1:] = [1] * (cycles - alarm_cycle + 1)
    lock = [0] * 1799 + [1] * (cycles - 1799)
    if drop_cycle:
        lock[drop_cycle - 1:] = [0] * (cycles - drop_cycle + 1)
    return {"kind": "off_frequency", "ratio": 31, "first_lock": 1800, "quiet_until": step,
            "step_cycle": step, "offset": offset, "reads": [], "columns": columns(cycles, lock=lock, alarm_freq=alarm)}


@pytest.mark.parametrize("order", [(0.02, -0.02), (-0.02, 0.02)])
def test_off_frequency_takes_the_worst_sign(order):
    results = {"a": off(order[0], alarm_cycle=2100 + 700, drop_cycle=3000),
               "b": off(order[1], alarm_cycle=2100 + 1050, drop_cycle=3000)}
    outcome = checks.evaluate(results, complete=False)
    assert sorted(outcome.off_freq) == [700, 1050] and not outcome.failures


def test_late_or_missing_frequency_alarm_fails():
    outcome = checks.evaluate({"late": off(0.02, alarm_cycle=2100 + 1101), "none": off(-0.02)},
                              complete=False)
    assert failed(outcome) == {("late", "alarm_freq"), ("none", "alarm_freq")}
    assert max(outcome.off_freq) > checks.OFF_FREQ_LIMIT


def test_slipping_loop_must_drop_lock_without_alarm():
    outcome = checks.evaluate({"kept": off(0.005), "alarm": off(0.015, alarm_cycle=2600, drop_cycle=2900),
                               "good": off(-0.015, drop_cycle=3100)}, complete=False)
    assert failed(outcome) == {("kept", "drops lock"),
                               ("alarm", "no alarm_freq within the monitor's tolerance")}


# calibration that can't succeed

def test_impossible_calibration_flags():
    cycles = 3000
    alarm = [0] * 2000 + [1] * 1000
    flagged = {"kind": "impossible", "ratio": 31, "quiet_until": 0, "cal_fail_cycle": 1500,
               "columns": columns(cycles, lock=[0] * cycles, alarm_freq=alarm)}
    silent = dict(flagged, cal_fail_cycle=None)
    outcome = checks.evaluate({"flagged": flagged}, complete=False)
    assert not outcome.failures and outcome.cal_fail_cases == [True]
    outcome = checks.evaluate({"flagged": flagged, "silent": silent}, complete=False)
    assert outcome.cal_fail_cases == [True, False]
    assert "cal_fail_flagged = 0" in checks.report(outcome)
    quiet = dict(flagged, columns=columns(cycles, lock=[0] * cycles))
    assert ("quiet", "alarm_freq after cal_fail") in failed(checks.evaluate({"quiet": quiet}, complete=False))


# polarity

TABLE = checks.segment_table()


def polarity_case(up_band=19, down_band=18, preset_end_band=19, codes=None):
    """A polarity run at N = 23 whose first six cycles still run at the reset ratio, N = 16."""
    cycles = 1000
    band = [32] * 6 + [18] * 194 + [up_band] * 300 + [down_band] * 300 + [20] * 50 + [preset_end_band] * 150
    fine = [200] * 199 + [245] + [74] * 299 + [10] + [181] * 300 + [0] * 200
    lock = [1] * 800 + [0] * 150 + [1] * 50
    ratio = [16] * 6 + [23] * (cycles - 6)
    codes = codes or TABLE
    prop = [codes[(each, value >> 2)] for each, value in zip(ratio, band)]
    marks = {"locked": 50, "up": 450, "down": 780, "preset": 801, "preset_band": 20, "end": 1000}
    return {"kind": "polarity", "ratio": 23, "first_lock": 10, "quiet_until": 801, "marks": marks,
            "columns": columns(cycles, band=band, fine=fine, lock=lock, prop_seg=prop, ratio=ratio)}


def test_table_gives_the_bench_two_codes_at_band_group_8():
    # the codes that the polarity case saw at band 32 before and after its ratio was written
    assert TABLE[(16, 8)] == 8 and TABLE[(23, 8)] == 7


def test_polarity_passes_on_right_hops():
    assert not checks.evaluate({"polarity": polarity_case()}, complete=False).failures


def test_polarity_catches_swapped_hops():
    outcome = checks.evaluate({"polarity": polarity_case(up_band=17, down_band=16)}, complete=False)
    assert {("polarity", "hop up from the high guard"), ("polarity", "hop down from the low guard")} <= failed(outcome)


def test_polarity_catches_a_preset_start_that_does_not_hop_down():
    outcome = checks.evaluate({"polarity": polarity_case(preset_end_band=20)}, complete=False)
    assert ("polarity", "preset start two bands slow hops down and locks") in failed(outcome)


def test_polarity_catches_a_code_that_falls_with_the_band():
    # the codes of band groups 4 and 5 swapped
    falling = dict(TABLE)
    falling[(23, 4)], falling[(23, 5)] = TABLE[(23, 5)], TABLE[(23, 4)]
    outcome = checks.evaluate({"polarity": polarity_case(codes=falling)}, complete=False)
    assert ("polarity", "proportional units rise with the band") in failed(outcome)
    assert ("polarity", "proportional code from the table") in failed(outcome)


def test_polarity_catches_two_codes_for_one_ratio_and_band_group():
    case = polarity_case()
    case["columns"]["prop_seg"][250] = TABLE[(23, 4)] + 1
    outcome = checks.evaluate({"polarity": case}, complete=False)
    assert {("polarity", "one proportional code a ratio and band group"),
            ("polarity", "proportional code from the table")} <= failed(outcome)


def test_polarity_catches_a_code_not_from_the_table():
    # one code for each ratio and band group, and rising with the band, but one unit too many
    shifted = {key: code + 1 for key, code in TABLE.items()}
    outcome = checks.evaluate({"polarity": polarity_case(codes=shifted)}, complete=False)
    assert failed(outcome) == {("polarity", "proportional code from the table")}


def test_polarity_catches_a_code_taken_a_cycle_after_the_band():
    case = polarity_case()
    column = case["columns"]["prop_seg"]
    band = case["columns"]["band"]
    hop = next(index for index in range(1, len(band)) if band[index] >> 2 != band[index - 1] >> 2)
    column[hop] = column[hop - 1]
    outcome = checks.evaluate({"polarity": case}, complete=False)
    assert ("polarity", "proportional code from the table") in failed(outcome)


def test_polarity_catches_a_code_that_ignores_the_ratio():
    # every cycle takes the code of the reset ratio, N = 16
    at_reset_ratio = {(ratio, group): TABLE[(16, group)] for ratio, group in TABLE}
    outcome = checks.evaluate({"polarity": polarity_case(codes=at_reset_ratio)}, complete=False)
    assert ("polarity", "proportional code from the table") in failed(outcome)


def test_polarity_without_ratios_or_outside_the_table_fails():
    case = polarity_case()
    del case["columns"]["ratio"]
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"polarity": case}, complete=False)
    case = polarity_case()
    case["columns"]["ratio"][300] = 40
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"polarity": case}, complete=False)


def test_missing_segment_figures_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(checks.segments, "FIGURES", tmp_path / "absent.json")
    with pytest.raises(checks.MeasureError):
        checks.evaluate({"polarity": polarity_case()}, complete=False)


def test_report_figures():
    outcome = checks.evaluate({"cold": cold()}, complete=False)
    lines = checks.report(outcome)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["failures"] == "0" and figures["false_alarms"] == "0"
