import math

import numpy as np

from model import segments

REF_HZ = 100e6
LOCK_LIMIT = 2500
SETTLED_PS = 15.0
READ_LIMIT_PCT = 0.5
LOST_REF_LIMIT = 16
OFF_FREQ_LIMIT = 1100
MONITOR_TOLERANCE = 9 / 512
DROP_LIMIT = 2100
LOST_REF_WAIT = 60

EXPECTED = (
    ["cold_n16_ff", "cold_n23_tt", "cold_n31_ss", "cold_n31_tt", "monitor_reads",
     "least_span_wide_residual", "least_span_narrow_residual", "band_edge_fast", "band_edge_slow",
     "impossible_slow_ring", "impossible_fast_ring", "off_fast_2pct", "off_slow_2pct",
     "off_slow_1p5pct", "slipping_0p5pct", "supply_step", "polarity"]
    + [f"lost_ref_search_{corner}_step{step}" for corner in ("ss", "ff") for step in range(6)]
    + [f"stand_in_{f_band0}mhz" for f_band0 in (3950, 3975, 4000, 4025, 4050, 4075)]
    + [f"fast_start_{divided}mhz" for divided in (150, 175, 200)]
    + ["dead_reference_ss", "dead_reference_ff", "relock_fast_3pct_tt", "relock_slow_3pct_ss"]
    + [f"ctrl_write_step{step}" for step in range(6)])

COLUMNS = ("cycle", "lock", "band", "fine", "tracking", "returned", "cal_fail", "alarm_freq",
           "alarm_ref", "error", "prop_seg", "ratio")


class MeasureError(RuntimeError):
    pass


class Case:
    """One scenario's records as arrays indexed by reference cycle."""

    def __init__(self, name, result):
        self.name = name
        self.result = result
        columns = result.get("columns")
        if not isinstance(columns, dict):
            raise MeasureError(f"{name}: no records")
        lengths = set()
        for key in COLUMNS:
            if key not in columns:
                raise MeasureError(f"{name}: no column {key}")
            lengths.add(len(columns[key]))
        if len(lengths) != 1 or lengths == {0}:
            raise MeasureError(f"{name}: columns are empty or of unequal length")
        self.cycle = np.asarray(columns["cycle"], dtype=int)
        if np.any(np.diff(self.cycle) != 1):
            raise MeasureError(f"{name}: reference cycles are not consecutive")
        for key in COLUMNS[1:]:
            setattr(self, key, np.asarray(columns[key], dtype=float))

    def get(self, key):
        if key not in self.result:
            raise MeasureError(f"{self.name}: no {key}")
        return self.result[key]

    def at(self, cycle):
        """Index of a reference cycle, clipped to the record."""
        return int(min(max(cycle - self.cycle[0], 0), len(self.cycle) - 1))

    def span(self, start, stop):
        return slice(self.at(start), self.at(stop) + 1)


class Outcome:
    def __init__(self):
        self.checks = []
        self.reads = []
        self.lost_ref = []
        self.off_freq = []
        self.false_alarms = 0
        self.cal_fail_cases = []
        self.tracking = []

    def check(self, case, name, passed, detail=""):
        self.checks.append((case, name, bool(passed), detail))
        return passed

    @property
    def failures(self):
        return [item for item in self.checks if not item[2]]


def alarm_rises_in_lock(case, stop, start=None):
    """Alarm assertions seen while the loop was locked, from the cycle start to the cycle stop."""
    rises = 0
    begin = 0 if start is None else case.at(start)
    end = case.at(stop)
    for pin in (case.alarm_freq, case.alarm_ref):
        for index in range(begin, end + 1):
            if case.lock[index] != 1 or pin[index] != 1:
                continue
            if index == 0 or pin[index - 1] == 0 or case.lock[index - 1] == 0:
                rises += 1
    return rises


def check_ref_alarms(outcome, case, reference_from=None):
    """alarm_ref on its pin, watched between edges, rises only once the reference has stopped or
    before it first arrives."""
    stop = case.result.get("ref_stop")
    false = [time for time in case.get("ref_alarms")
             if (reference_from is None or time >= reference_from) and (stop is None or time < stop)]
    outcome.check(case.name, "no alarm_ref with the reference running", not false,
                  ", ".join(f"{time:.2f}" for time in false) + (" periods" if false else ""))


def first_rise(values, start):
    """Index of the first cycle at or after start where the pin is high, or None."""
    hits = np.nonzero(values[start:] == 1)[0]
    return None if len(hits) == 0 else start + int(hits[0])


def read_error_pct(count, ratio, true_hz):
    if count <= 0:
        return math.inf
    read_hz = ratio * REF_HZ * 512 / count
    return 100 * abs(read_hz - true_hz) / true_hz


def check_reads(outcome, case, true_hz):
    for read in case.result.get("reads", []):
        error = read_error_pct(read["count"], case.result["ratio"], true_hz)
        outcome.reads.append(error)
        outcome.check(case.name, f"read {read['order']} delay {read['delay']}",
                      error <= READ_LIMIT_PCT, f"count {read['count']}, {error:.3f} %")


def check_lock(outcome, case, first, stop):
    locked = outcome.check(case.name, "locks within 25 us", first is not None and first <= LOCK_LIMIT,
                           f"first lock at cycle {first}")
    if not locked:
        return False
    held = case.lock[case.span(first, stop)]
    outcome.check(case.name, "holds lock", np.all(held == 1),
                  f"{int(np.sum(held == 0))} unlocked cycles after the first lock")
    tail = case.error[case.span(stop - 64, stop)] * 1e12
    worst = float(np.nanmax(np.abs(tail))) if np.any(np.isfinite(tail)) else math.inf
    outcome.check(case.name, "settled phase", worst <= SETTLED_PS, f"{worst:.1f} ps over the last 64 cycles")
    failed = case.cal_fail[case.span(first, stop)]
    outcome.check(case.name, "no cal_fail", np.all(failed == 0))
    return True


def tracking_after_lock(case, first, stop):
    window = case.span(first, stop)
    tracking = case.tracking[window]
    returned = case.returned[window]
    returns = int(np.sum((tracking[:-1] == 1) & (returned[1:] == 1)))
    index = case.at(first)
    return {"cycles": len(tracking), "tracking": int(np.sum(tracking == 1)), "returns": returns,
            "lock_in_returned": int(case.returned[index] == 1)}


def check_lost_reference(outcome, case):
    periods = case.get("lost_ref_periods")
    if case.get("alarm_before_stop"):
        outcome.check(case.name, "alarm_ref low before the stop", False)
    outcome.lost_ref.append(LOST_REF_WAIT if periods is None else periods)
    outcome.check(case.name, "lost reference alarm", periods is not None and periods <= LOST_REF_LIMIT,
                  "no alarm" if periods is None else f"{periods:.2f} periods")


def cold_start(outcome, case):
    first = case.get("first_lock")
    stop = case.get("quiet_until")
    if check_lock(outcome, case, first, stop):
        outcome.tracking.append(tracking_after_lock(case, first, stop))
    check_reads(outcome, case, case.result["ratio"] * REF_HZ)
    if "lost_ref_periods" in case.result:
        check_lost_reference(outcome, case)


def monitor_reads(outcome, case):
    reads = case.get("reads")
    outcome.check(case.name, "reads in both byte orders",
                  {read["order"] for read in reads} == {"low_first", "high_first"})
    check_reads(outcome, case, case.get("frequency"))


def band_edge(outcome, case):
    check_lock(outcome, case, case.get("first_lock"), case.get("quiet_until"))


def impossible(outcome, case):
    failed = case.get("cal_fail_cycle")
    flagged = outcome.check(case.name, "cal_fail set", failed is not None, f"at cycle {failed}")
    outcome.cal_fail_cases.append(bool(flagged))
    if flagged:
        alarm = first_rise(case.alarm_freq, case.at(failed))
        outcome.check(case.name, "alarm_freq after cal_fail", alarm is not None,
                      "none" if alarm is None else f"{int(case.cycle[alarm]) - failed} cycles after cal_fail")


def lost_reference(outcome, case):
    check_lost_reference(outcome, case)


def off_frequency(outcome, case):
    first = case.get("first_lock")
    step = case.get("step_cycle")
    offset = case.get("offset")
    if not outcome.check(case.name, "locks before the step", first is not None and step is not None,
                         f"first lock at cycle {first}"):
        if abs(offset) >= 0.02:
            outcome.off_freq.append(OFF_FREQ_LIMIT + 1)
        return
    start = case.at(step) + 1
    alarm = first_rise(case.alarm_freq, start)
    periods = None if alarm is None else int(case.cycle[alarm]) - step
    if abs(offset) >= 0.02:
        outcome.off_freq.append(OFF_FREQ_LIMIT + 1 if periods is None else periods)
        outcome.check(case.name, "alarm_freq", periods is not None and periods <= OFF_FREQ_LIMIT,
                      "none" if periods is None else f"{periods} periods after the step")
        check_reads(outcome, case, case.result["ratio"] * REF_HZ * (1 + offset))
    else:
        drop = np.nonzero(case.lock[start:] == 0)[0]
        cycles = None if len(drop) == 0 else int(drop[0]) + 1
        outcome.check(case.name, "drops lock", cycles is not None and cycles <= DROP_LIMIT,
                      "lock kept" if cycles is None else f"{cycles} cycles after the step")
        if abs(offset) < MONITOR_TOLERANCE:
            outcome.check(case.name, "no alarm_freq within the monitor's tolerance", alarm is None,
                          "" if alarm is None else f"{periods} periods after the step")


def supply_step(outcome, case):
    first = case.get("first_lock")
    stop = case.get("quiet_until")
    steps = case.get("steps")
    if not check_lock(outcome, case, first, stop):
        return
    outcome.check(case.name, "both steps applied", len(steps) == 2, f"{len(steps)} steps")
    for number, step in enumerate(steps):
        tail = case.error[case.span(step + 100, min(step + 700, stop))] * 1e12
        worst = float(np.nanmax(np.abs(tail)))
        outcome.check(case.name, f"step {number + 1} removed", worst <= SETTLED_PS,
                      f"{worst:.1f} ps from 100 cycles after the step")
    outcome.tracking.append(tracking_after_lock(case, first, stop))


def polarity(outcome, case):
    first = case.get("first_lock")
    marks = case.get("marks")
    if not outcome.check(case.name, "locks", first is not None and "end" in marks):
        return
    band = int(case.band[case.at(marks["locked"])])
    outcome.check(case.name, "holds lock through both drifts",
                  np.all(case.lock[case.span(marks["locked"], marks["preset"] - 1)] == 1))

    # a faster ring raises the code to the guard, then the band goes up and the code down
    up = case.span(marks["locked"], marks["up"])
    hops = np.nonzero(np.diff(case.band[up]) != 0)[0]
    if outcome.check(case.name, "one hop as the ring speeds up", len(hops) == 1, f"{len(hops)} hops"):
        index = up.start + int(hops[0])
        outcome.check(case.name, "hop up from the high guard",
                      case.band[index + 1] == band + 1 and case.fine[index] > 239,
                      f"band {band} to {int(case.band[index + 1])} at fine {int(case.fine[index])}")
        outcome.check(case.name, "code re-centred down", 100 < case.fine[index] - case.fine[index + 1] < 240,
                      f"fine {int(case.fine[index])} to {int(case.fine[index + 1])}")

    down = case.span(marks["up"], marks["down"])
    hops = np.nonzero(np.diff(case.band[down]) != 0)[0]
    if outcome.check(case.name, "one hop as the ring slows", len(hops) == 1, f"{len(hops)} hops"):
        index = down.start + int(hops[0])
        outcome.check(case.name, "hop down from the low guard",
                      case.band[index + 1] == band and case.fine[index] < 16,
                      f"band {band + 1} to {int(case.band[index + 1])} at fine {int(case.fine[index])}")
        outcome.check(case.name, "code re-centred up", 100 < case.fine[index + 1] - case.fine[index] < 240,
                      f"fine {int(case.fine[index])} to {int(case.fine[index + 1])}")

    # a start from two bands too slow must hop down in acquisition
    preset = case.span(marks["preset"], marks["end"])
    bands = case.band[preset]
    outcome.check(case.name, "preset start two bands slow hops down and locks",
                  marks["preset_band"] in bands and bands[-1] < marks["preset_band"]
                  and case.lock[preset][-1] == 1,
                  f"bands {sorted(set(int(value) for value in bands))}, lock {int(case.lock[preset][-1])}")

    check_segments(outcome, case, segment_table())


def segment_table():
    """Segment code by ratio and band group, as model/segments.py makes it from its committed figures."""
    try:
        table, _ = segments.stored_table()
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"no segment table: {error}") from None
    return {(ratio, group): int(table[i, group]) for i, ratio in enumerate(segments.RATIOS)
            for group in range(table.shape[1])}


def check_segments(outcome, case, table):
    # code of the ratio and band[5:2] in every cycle, more units on slower bands
    keys = [(int(ratio), int(band) >> 2) for ratio, band in zip(case.ratio, case.band)]
    unknown = sorted(set(key for key in keys if key not in table))
    if unknown:
        raise MeasureError(f"{case.name}: ratio and band group outside the table: {unknown}")
    codes = [int(code) for code in case.prop_seg]
    wrong = [index for index, (key, code) in enumerate(zip(keys, codes)) if code != table[key]]
    detail = ""
    if wrong:
        index = wrong[0]
        detail = (f"{len(wrong)} cycles, first at cycle {int(case.cycle[index])}: code {codes[index]} at N = "
                  f"{keys[index][0]}, band {int(case.band[index])}, against {table[keys[index]]}")
    outcome.check(case.name, "proportional code from the table", not wrong, detail)

    seen = {}
    for key, code in zip(keys, codes):
        seen.setdefault(key, set()).add(int(code))
    pairs = {key: sorted(found) for key, found in sorted(seen.items())}
    detail = "; ".join(f"N = {ratio}, group {group}: {found}" for (ratio, group), found in pairs.items())
    outcome.check(case.name, "one proportional code a ratio and band group",
                  all(len(found) == 1 for found in pairs.values()), detail)
    rising = True
    for ratio in sorted(set(ratio for ratio, _ in pairs)):
        units = [code for (each, _), found in pairs.items() if each == ratio for code in found]
        rising = rising and min(units) >= 1 and units == sorted(units)
    outcome.check(case.name, "proportional units rise with the band", rising, detail)


def dead_reference(outcome, case):
    reset = case.get("reset_time")
    alarms = [time for time in case.get("ref_alarms") if time < 0]
    periods = alarms[0] - reset if alarms else None
    outcome.check(case.name, "lost reference alarm from reset", periods is not None and periods <= LOST_REF_LIMIT,
                  "no alarm" if periods is None else f"{periods:.2f} periods after reset")

    # the reference's own reset synchroniser and the crossing take a few cycles
    late = case.alarm_ref[case.at(8):]
    outcome.check(case.name, "alarm_ref clears once the reference runs", np.all(late == 0),
                  f"{int(np.sum(late == 1))} cycles high from cycle 8")
    check_ref_alarms(outcome, case, reference_from=0.0)
    first = case.get("first_lock")
    stop = case.get("quiet_until")
    if check_lock(outcome, case, first, stop):
        outcome.tracking.append(tracking_after_lock(case, first, stop))


def relock(outcome, case):
    marks = case.get("marks")
    first = case.get("first_lock")
    if not check_lock(outcome, case, first, case.get("quiet_until")):
        return
    drop, back, end = marks.get("drop"), marks.get("relock"), marks["end"]
    if not outcome.check(case.name, "drops lock after the upset", drop is not None):
        return
    outcome.check(case.name, "alarm_freq raised by the upset",
                  np.any(case.alarm_freq[case.span(marks["upset"], back or end)] == 1))
    if not outcome.check(case.name, "relocks within 25 us", back is not None and back - drop <= LOCK_LIMIT,
                         f"lock again {None if back is None else back - drop} cycles after the drop"):
        return
    after = case.span(back, end)
    outcome.check(case.name, "holds lock after the relock", np.all(case.lock[after] == 1),
                  f"{int(np.sum(case.lock[after] == 0))} unlocked cycles")
    outcome.check(case.name, "no cal_fail after the relock", np.all(case.cal_fail[after] == 0))
    stale = (case.lock[after] == 1) & (case.alarm_freq[after] == 1)
    outcome.check(case.name, "no alarm_freq in lock after the relock", not np.any(stale),
                  f"{int(np.sum(stale))} cycles from the relock at cycle {back}")
    outcome.false_alarms += alarm_rises_in_lock(case, end, start=back)


def ctrl_write(outcome, case):
    outcome.check(case.name, "write in the search step", case.get("searching") == 1)
    outcome.check(case.name, "CTRL reads back the write", case.get("read_back") == case.get("written"),
                  f"wrote {case.get('written'):#04x}, read {case.get('read_back'):#04x}")
    check_lock(outcome, case, case.get("first_lock"), case.get("quiet_until"))


KINDS = {"cold_start": cold_start, "monitor_reads": monitor_reads, "band_edge": band_edge, "impossible": impossible,
         "lost_reference": lost_reference, "off_frequency": off_frequency,
         "supply_step": supply_step, "polarity": polarity, "dead_reference": dead_reference,
         "relock": relock, "ctrl_write": ctrl_write}


def evaluate(results, complete=True):
    outcome = Outcome()
    if complete:
        for name in EXPECTED:
            outcome.check(name, "case ran", name in results)
    for name, result in results.items():
        kind = result.get("kind")
        if kind not in KINDS:
            raise MeasureError(f"{name}: unknown kind {kind}")
        case = Case(name, result)
        quiet = result.get("quiet_until")
        if quiet is None:
            raise MeasureError(f"{name}: no quiet_until")
        outcome.false_alarms += alarm_rises_in_lock(case, quiet)
        KINDS[kind](outcome, case)
        if "ref_alarms" in result and kind != "dead_reference":
            check_ref_alarms(outcome, case)
    outcome.check("all", "no alarm in lock", outcome.false_alarms == 0, f"{outcome.false_alarms} alarms")
    if complete:
        for label, values in (("monitor reads", outcome.reads), ("lost reference cases", outcome.lost_ref),
                              ("off-frequency cases", outcome.off_freq),
                              ("impossible calibrations", outcome.cal_fail_cases)):
            if not values:
                raise MeasureError(f"no {label} to measure")
    return outcome


def report(outcome):
    lines = [f"FAILED {case}: {name} ({detail})" for case, name, _, detail in outcome.failures]
    worst = lambda values: max(values) if values else math.nan  # noqa: E731
    lines += [
        f"checks = {len(outcome.checks)}",
        f"failures = {len(outcome.failures)}",
        f"cal_fail_flagged = {int(bool(outcome.cal_fail_cases) and all(outcome.cal_fail_cases))}",
        f"freq_read_error_pct = {worst(outcome.reads):.4f}",
        f"lost_ref_alarm_periods = {worst(outcome.lost_ref):.2f}",
        f"off_freq_alarm_periods = {worst(outcome.off_freq):.0f}",
        f"false_alarms = {outcome.false_alarms}",
    ]
    if outcome.tracking:
        cycles = sum(item["cycles"] for item in outcome.tracking)
        lines += [
            f"tracking_share_pct = {100 * sum(item['tracking'] for item in outcome.tracking) / cycles:.1f}",
            f"returns_after_lock = {sum(item['returns'] for item in outcome.tracking)}",
            f"locks_in_returned_gear = {sum(item['lock_in_returned'] for item in outcome.tracking)}",
            f"locked_runs = {len(outcome.tracking)}",
        ]
    return lines
