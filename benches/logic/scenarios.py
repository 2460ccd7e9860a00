import json
import os

import cocotb
from cocotb.triggers import First, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches.logic import ring_table
from model.harness import FS, REF_PERIOD, GeometricRing, Loop, Plant

COLUMNS = ("cycle", "lock", "band", "fine", "gear", "tracking", "returned", "cal_fail",
           "alarm_freq", "alarm_ref", "error", "prop_seg", "ratio")

# typical plant: bank settling, divider delay and detector from the block benches at tt
PLANT_TT = {"band_tau_s": 75e-9, "divider_delay_s": 26e-12, "detector_offset_s": 3e-12,
            "detector_noise_s": 1e-12}

# corner rings as the typical table scaled by the dco bench's ends at ss and ff
SCALE = {"tt": 1.0, "ss": 0.80, "ff": 1.26}

ADDR_CTRL, ADDR_RATIO, ADDR_PRESET_BAND, ADDR_PRESET_FINE = 0, 1, 2, 3
ADDR_MONCOUNT_LOW, ADDR_MONCOUNT_HIGH = 8, 9
CTRL_RUN = 0x85            # enable, auto relock, band search
LOCK_LIMIT = 2500          # cold start within 25 us

RESULTS = {}


class CaseLoop(Loop):
    """The harness loop on a clock of its own that starts at zero, so cases can follow each other."""

    def __init__(self, dut, plant, ratio):
        super().__init__(dut, plant, ratio)
        self.origin = get_sim_time("fs") * FS

    def now(self):
        return get_sim_time("fs") * FS - self.origin

    def _record(self, t):
        super()._record(t)
        self.records[-1]["ratio"] = int(self.dut.p.value) + 16

    async def start_without_reference(self, periods):
        """Reset by time with the reference's first edge periods late; the ring runs from the start."""
        dut = self.dut
        self.origin += periods * REF_PERIOD
        for name in ("ref_clk", "div_clk", "decision", "rst_n", "reg_we", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        self.task = cocotb.start_soon(self._run())
        await self.periods(3)
        dut.rst_n.value = 1


async def watch_alarm_ref(loop):
    while True:
        await RisingEdge(loop.dut.alarm_ref)
        loop.ref_alarms.append(loop.now() / REF_PERIOD)


def table_ring():
    return ring_table.TableRing(ring_table.load())


async def begin(dut, ratio, ring=None, corner="tt", plant=None, seed=1, bare=False, scale=None,
                dead_periods=0, settled=False):
    # the plant reads the codes once before reset reaches them, so the bank would start by
    # settling from the last case's band
    if settled:
        dut.rst_n.value = 0
        await Timer(1, "ns")
    ring = ring or table_ring()
    settings = dict({} if bare else PLANT_TT, **(plant or {}))
    model = Plant(ring, seed=seed, **settings)
    model.frequency_scale = scale or SCALE[corner]
    loop = CaseLoop(dut, model, ratio)
    if dead_periods:
        await loop.start_without_reference(dead_periods)
    else:
        await loop.start()
    loop.reset_time = loop.now() / REF_PERIOD
    loop.ref_alarms = []
    loop.ref_stop = None
    loop.watch = cocotb.start_soon(watch_alarm_ref(loop))

    # the ratio is written during the bias wait, once the reset synchroniser has let go
    await loop.cycles(4)
    await loop.write(ADDR_RATIO, ratio - 16)
    if int(dut.p.value) != ratio - 16:
        raise RuntimeError(f"ratio {ratio} was not taken")
    return loop


def finish(loop, name, kind, **details):
    loop.task.cancel()
    loop.watch.cancel()
    columns = {key: [record[key] for record in loop.records] for key in COLUMNS}
    RESULTS[name] = dict(kind=kind, ratio=loop.ratio, columns=columns, ref_alarms=loop.ref_alarms,
                         ref_stop=loop.ref_stop, **details)
    with open(os.environ["MODEL_RESULT"], "w") as handle:
        json.dump(RESULTS, handle)


async def run_until(loop, last_cycle, condition=None):
    while loop.cycle < last_cycle:
        await loop.periods(1)
        if condition and loop.records and condition(loop.records[-1]):
            return loop.cycle
    return None


async def lock_first(loop):
    return await run_until(loop, LOCK_LIMIT + 1500, lambda record: record["lock"] == 1)


def selected(name):
    chosen = json.loads(open(os.environ["MODEL_CASE"]).read()).get("scenarios")
    return chosen is None or name in chosen


async def wait_for_pin(signal, limit_s):
    """Time of the pin's next rise within the limit, or None."""
    if int(signal.value):
        return get_sim_time("fs") * FS
    await First(RisingEdge(signal), Timer(int(round(limit_s / 1e-12)), "ps"))
    return get_sim_time("fs") * FS if int(signal.value) else None


async def stop_reference(loop, name, kind, **details):
    """Stops the reference and times alarm_ref from the last reference edge."""
    dut = loop.dut
    was_high = int(dut.alarm_ref.value)
    loop.reference_running = False
    loop.ref_stop = loop.now() / REF_PERIOD
    last_edge = loop.reference_edges[-1] + loop.origin
    await loop.periods(1)
    alarm = await wait_for_pin(dut.alarm_ref, 60 * REF_PERIOD)
    periods = None if alarm is None else (alarm - last_edge) / REF_PERIOD
    finish(loop, name, kind, lost_ref_periods=periods, alarm_before_stop=was_high, **details)


# cold start, then reads of the monitor, then the reference stopped in lock

async def cold_start(dut, name, ratio, corner, ring=None, reads=0, extra=600, stop=True, bare=False,
                     scale=None, settled=False):
    loop = await begin(dut, ratio, ring=ring, corner=corner, bare=bare, scale=scale, settled=settled)
    first = await lock_first(loop)
    read_log = []
    if first is not None:
        await run_until(loop, first + extra)
        for index in range(reads):
            read_log.append(await monitor_read(loop, index))
    quiet_until = loop.cycle
    details = dict(first_lock=first, quiet_until=quiet_until, reads=read_log, corner=corner)
    if stop:
        await stop_reference(loop, name, "cold_start", **details)
    else:
        finish(loop, name, "cold_start", **details)


async def monitor_read(loop, index):
    """Snapshot and two reads around the end of a monitor window, in either byte order."""
    dut = loop.dut
    await dut.monitor.request.value_change
    delay = index % 6
    for _ in range(delay):
        await FallingEdge(dut.ref_clk)
    high_first = index % 2 == 1
    await loop.write(ADDR_MONCOUNT_LOW, 0)
    first = await loop.read(ADDR_MONCOUNT_HIGH if high_first else ADDR_MONCOUNT_LOW)

    # the second byte is read after the next count has crossed into the reference domain
    await dut.monitor.request.value_change
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    second = await loop.read(ADDR_MONCOUNT_LOW if high_first else ADDR_MONCOUNT_HIGH)
    high, low = (first, second) if high_first else (second, first)
    return {"count": high * 256 + low, "order": "high_first" if high_first else "low_first",
            "delay": delay, "cycle": loop.cycle}


@cocotb.test()
async def cold_n16_ff(dut):
    if selected("cold_n16_ff"):
        await cold_start(dut, "cold_n16_ff", 16, "ff")


@cocotb.test()
async def cold_n23_tt(dut):
    if selected("cold_n23_tt"):
        await cold_start(dut, "cold_n23_tt", 23, "tt")


@cocotb.test()
async def cold_n31_ss(dut):
    if selected("cold_n31_ss"):
        await cold_start(dut, "cold_n31_ss", 31, "ss")


@cocotb.test()
async def cold_n31_tt(dut):
    if selected("cold_n31_tt"):
        await cold_start(dut, "cold_n31_tt", 31, "tt", reads=4, extra=1500)


@cocotb.test()
async def monitor_reads(dut):
    # windows of 511.5 reference periods read 511 (0x1ff) and 512 (0x200) in turn, so a byte
    # taken from the wrong window shows as 256 or 767
    if not selected("monitor_reads"):
        return
    frequency = 31 * 1e8 * 512 / 511.5
    loop = await begin(dut, 31)
    loop.plant.fixed_frequency = frequency
    await run_until(loop, 1100)
    reads = [await monitor_read(loop, index) for index in range(12)]
    finish(loop, "monitor_reads", "monitor_reads", reads=reads, frequency=frequency, quiet_until=0)


# the stand-in ring, with the harness's plant defaults, whose search left fine 128 out of reach at
# f_band0 = 4.0 GHz; the sweep moves the target across one band of 3 %

STAND_IN_SWEEP = [3.95e9, 3.975e9, 4.0e9, 4.025e9, 4.05e9, 4.075e9]


@cocotb.test()
async def stand_in_residual(dut):
    for f_band0 in STAND_IN_SWEEP:
        name = f"stand_in_{f_band0 / 1e6:.0f}mhz"
        if selected(name):
            await cold_start(dut, name, 31, "tt", ring=GeometricRing(f_band0=f_band0), extra=100,
                             stop=False, bare=True)


@cocotb.test()
async def least_span_wide_residual(dut):
    # 1.2 bands of fine span; band 7 needs fine 250 of 212 a band, just short of a whole band
    if selected("least_span_wide_residual"):
        ring = GeometricRing(f_band0=3.1e9 * 1.03 ** (7 + 250 / 212), codes_a_band=212)
        await cold_start(dut, "least_span_wide_residual", 31, "tt", ring=ring, extra=300,
                         stop=False)


@cocotb.test()
async def least_span_narrow_residual(dut):
    if selected("least_span_narrow_residual"):
        ring = GeometricRing(f_band0=3.1e9 * 1.03 ** (7 + 140 / 212), codes_a_band=212)
        await cold_start(dut, "least_span_narrow_residual", 31, "tt", ring=ring, extra=300,
                         stop=False)


# searches that end at a band edge: the tested band a hair fast or a hair slow at fine 128

async def band_edge(dut, name, offset):
    ring = table_ring()
    ratio, band = 23, 18
    scale = ratio * 1e8 * (1 + offset) / ring.frequency(band, 128, 0)
    loop = await begin(dut, ratio, ring=ring)
    loop.plant.frequency_scale = scale
    first = await lock_first(loop)
    if first is not None:
        await run_until(loop, first + 300)
    finish(loop, name, "band_edge", first_lock=first, quiet_until=loop.cycle, edge_band=band,
           offset=offset)


@cocotb.test()
async def band_edge_fast(dut):
    if selected("band_edge_fast"):
        await band_edge(dut, "band_edge_fast", 0.0005)


@cocotb.test()
async def band_edge_slow(dut):
    if selected("band_edge_slow"):
        await band_edge(dut, "band_edge_slow", -0.0005)


# calibrations that can't succeed

async def impossible(dut, name, ratio, scale):
    loop = await begin(dut, ratio)
    loop.plant.frequency_scale = scale
    failed = await run_until(loop, 3500, lambda record: record["cal_fail"] == 1)
    if failed is not None:
        await run_until(loop, failed + 1300, lambda record: record["alarm_freq"] == 1)
    finish(loop, name, "impossible", cal_fail_cycle=failed, quiet_until=0)


@cocotb.test()
async def impossible_slow_ring(dut):
    # band 0 at fine 0 reaches 2.83 GHz against 3.1
    if selected("impossible_slow_ring"):
        await impossible(dut, "impossible_slow_ring", 31, 0.70)


@cocotb.test()
async def impossible_fast_ring(dut):
    # band 63 at fine 255 stays at 1.72 GHz against 1.6
    if selected("impossible_fast_ring"):
        await impossible(dut, "impossible_fast_ring", 16, 1.50)


# the reference stopped in each step of the band search, on the slowest and fastest rings

SEARCH_START = 3 + 100 + 2            # reset, bias wait, start
STEP_CYCLES = [132, 132, 132, 132, 260, 260]


async def lost_in_search(dut, corner, ratio, step):
    name = f"lost_ref_search_{corner}_step{step}"
    loop = await begin(dut, ratio, corner=corner)
    middle = SEARCH_START + sum(STEP_CYCLES[:step]) + STEP_CYCLES[step] // 2
    await run_until(loop, middle)
    band = loop.records[-1]["band"]
    await stop_reference(loop, name, "lost_reference", step=step, band=band, corner=corner,
                         quiet_until=0)


@cocotb.test()
async def lost_reference_in_search(dut):
    for corner, ratio in (("ss", 31), ("ff", 16)):
        for step in range(6):
            if selected(f"lost_ref_search_{corner}_step{step}"):
                await lost_in_search(dut, corner, ratio, step)


# outputs off frequency in lock, by a ring that ignores its codes

async def off_frequency(dut, name, offset, ratio=31):
    loop = await begin(dut, ratio)
    first = await lock_first(loop)
    step_cycle = reads = None
    read_log = []
    if first is not None:
        await run_until(loop, first + 300)
        step_cycle = loop.cycle
        loop.plant.fixed_frequency = ratio * 1e8 * (1 + offset)
        limit = step_cycle + (2300 if abs(offset) < 0.0176 else 1400)
        await run_until(loop, limit)
        if abs(offset) >= 0.02:
            for index in range(2):
                read_log.append(await monitor_read(loop, index))
    finish(loop, name, "off_frequency", first_lock=first, quiet_until=step_cycle or loop.cycle,
           step_cycle=step_cycle, offset=offset, reads=read_log, fixed=True)


@cocotb.test()
async def off_fast_2pct(dut):
    if selected("off_fast_2pct"):
        await off_frequency(dut, "off_fast_2pct", 0.02)


@cocotb.test()
async def off_slow_2pct(dut):
    if selected("off_slow_2pct"):
        await off_frequency(dut, "off_slow_2pct", -0.02)


@cocotb.test()
async def off_slow_1p5pct(dut):
    if selected("off_slow_1p5pct"):
        await off_frequency(dut, "off_slow_1p5pct", -0.015)


@cocotb.test()
async def slipping_0p5pct(dut):
    if selected("slipping_0p5pct"):
        await off_frequency(dut, "slipping_0p5pct", 0.005)


# a 2 mV supply step each way in tracking, at the architecture's bound of 320 ppm for 2 mV

@cocotb.test()
async def supply_step(dut):
    if not selected("supply_step"):
        return
    loop = await begin(dut, 31, plant={"supply_hz_per_v": 320e-6 * 3.1e9 / 2e-3})
    first = await lock_first(loop)
    steps = []
    if first is not None:
        await run_until(loop, first + 200, lambda record: record["tracking"] == 1)
        for volts in (2e-3, -2e-3):
            await run_until(loop, loop.cycle + 50, lambda record: record["tracking"] == 1)
            steps.append(loop.cycle)
            loop.plant.supply_steps.append((loop.now(), volts))
            await run_until(loop, loop.cycle + 700)
    finish(loop, "supply_step", "supply_step", first_lock=first, quiet_until=loop.cycle,
           steps=steps)


# polarity: drifts that move the fine code to each rail in tracking, and a start a band too slow

async def drift_to(loop, band, fine, cycles):
    ring = loop.plant.ring
    start = loop.plant.frequency_scale
    target = loop.ratio * 1e8 / ring.frequency(band, fine, 0)
    for index in range(1, cycles + 1):
        loop.plant.frequency_scale = start + (target - start) * index / cycles
        await loop.periods(1)


@cocotb.test()
async def polarity(dut):
    if not selected("polarity"):
        return
    loop = await begin(dut, 23)
    first = await lock_first(loop)
    marks = {}
    if first is not None:
        await run_until(loop, first + 200)
        band = loop.records[-1]["band"]
        marks["locked"] = loop.cycle

        # a faster ring asks for a higher code, then a hop to the slower band
        await drift_to(loop, band, 250, 1200)
        await loop.periods(300)
        marks["up"] = loop.cycle

        # and back past the low rail of the band above
        await drift_to(loop, band + 1, 5, 1200)
        await loop.periods(300)
        marks["down"] = loop.cycle

        # a register calibration without search from two bands too slow and fine 0
        await loop.write(ADDR_PRESET_BAND, band + 2)
        await loop.write(ADDR_PRESET_FINE, 0)
        here = loop.records[-1]["band"]
        await loop.write(ADDR_CTRL, 0x07)
        marks["preset"] = loop.cycle
        marks["preset_band"] = band + 2
        marks["here_band"] = here
        await run_until(loop, loop.cycle + 1800, lambda record: record["lock"] == 1)
        await loop.periods(100)
        marks["end"] = loop.cycle
    finish(loop, "polarity", "polarity", first_lock=first, quiet_until=marks.get("preset", 0),
           start_band=loop.records[0]["band"] if loop.records else None, marks=marks)


# starts with the ring settled at the reset codes (N = 16, band 32, fine 128) and the divided clock
# already fast, where the monitor's divided side leaves reset ahead of its reference side

FAST_STARTS_MHZ = [150, 175, 200]


@cocotb.test()
async def fast_start(dut):
    at_reset = table_ring().frequency(32, 128, 0) / 16
    for divided in FAST_STARTS_MHZ:
        name = f"fast_start_{divided}mhz"
        if selected(name):
            await cold_start(dut, name, 31, "ff", scale=divided * 1e6 / at_reset, extra=300,
                             settled=True)


# a reference dead from reset that arrives 40 periods later, at ss, where the divided clock is
# slowest at the reset codes, and at ff

@cocotb.test()
async def dead_reference(dut):
    for corner in ("ss", "ff"):
        name = f"dead_reference_{corner}"
        if not selected(name):
            continue
        loop = await begin(dut, 31, corner=corner, dead_periods=40, settled=True)
        first = await lock_first(loop)
        if first is not None:
            await run_until(loop, first + 300)
        finish(loop, name, "dead_reference", first_lock=first, quiet_until=loop.cycle,
               reset_time=loop.reset_time, corner=corner)


# a 3 % upset in lock, which drops lock and raises alarm_freq, and lock returns by a new search

async def relock_after_upset(dut, name, offset, corner, ratio=31):
    loop = await begin(dut, ratio, corner=corner, settled=True)
    first = await lock_first(loop)
    marks = {}
    if first is not None:
        await run_until(loop, first + 300)
        marks["upset"] = loop.cycle
        loop.plant.frequency_scale *= 1 + offset
        drop = await run_until(loop, loop.cycle + 2500, lambda record: record["lock"] == 0)
        if drop is not None:
            marks["drop"] = drop
            relock = await run_until(loop, drop + LOCK_LIMIT + 500, lambda record: record["lock"] == 1)
            if relock is not None:
                marks["relock"] = relock
                await run_until(loop, relock + 1200)
    marks["end"] = loop.cycle
    finish(loop, name, "relock", first_lock=first, quiet_until=marks.get("upset", loop.cycle),
           marks=marks, offset=offset)


@cocotb.test()
async def relock_fast_3pct_tt(dut):
    if selected("relock_fast_3pct_tt"):
        await relock_after_upset(dut, "relock_fast_3pct_tt", 0.03, "tt")


@cocotb.test()
async def relock_slow_3pct_ss(dut):
    # the search ends at band 0, and lock returns about 50 cycles before the monitor's window
    # would end
    if selected("relock_slow_3pct_ss"):
        await relock_after_upset(dut, "relock_slow_3pct_ss", -0.03, "ss")


# CTRL written in the middle of each search step, clearing the search bit that the running
# calibration no longer needs (0x05, then 0x01, which also toggles auto_relock)

@cocotb.test()
async def ctrl_write_in_search(dut):
    for step in range(6):
        name = f"ctrl_write_step{step}"
        if not selected(name):
            continue
        loop = await begin(dut, 31, settled=True)
        middle = SEARCH_START + sum(STEP_CYCLES[:step]) + STEP_CYCLES[step] // 2
        await run_until(loop, middle)
        searching = int(dut.search_busy.value)
        value = 0x05 if step % 2 == 0 else 0x01
        await loop.write(ADDR_CTRL, value)
        control = await loop.read(ADDR_CTRL)
        first = await lock_first(loop)
        if first is not None:
            await run_until(loop, first + 300)
        finish(loop, name, "ctrl_write", first_lock=first, quiet_until=loop.cycle, step=step,
               written=value, read_back=control, searching=searching)

