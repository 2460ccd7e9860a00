import math

import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

REF_PERIOD = 10e-9
FS = 1e-15


class GeometricRing:
    """Stand-in ring: a fixed ratio a band and a fine code, and a fixed proportional unit."""

    def __init__(self, f_band0=4.0e9, band_ratio=1.03, codes_a_band=170.0, prop_ppm=30.0):
        self.f_band0 = f_band0
        self.band_ratio = band_ratio
        self.codes_a_band = codes_a_band
        self.prop_ppm = prop_ppm

    def frequency(self, band, fine, prop_units):
        steps = band + fine / self.codes_a_band
        return self.f_band0 / self.band_ratio ** steps * (1.0 - self.prop_ppm * 1e-6 * prop_units)


def ring_from_dict(spec):
    if spec.get("kind") == "geometric":
        return GeometricRing(**{key: value for key, value in spec.items() if key != "kind"})
    from model import ring
    return ring.from_dict(spec)


class Plant:
    """Ring, divider and detector in continuous time, for the RTL in the loop.

    The ring's phase is integrated between events at the frequency that the codes, the
    proportional state, the bank's settling and the supply give. The divided edge reaches the
    detector a fixed delay after the ring finishes N cycles; the detector compares it with the
    nearest reference edge, less its offset and its noise.
    """

    def __init__(self, ring, seed=1, band_tau_s=0.0, supply_hz_per_v=0.0, divider_delay_s=0.0,
                 detector_offset_s=0.0, detector_window_s=0.0, detector_noise_s=0.0,
                 divider_noise_s=0.0, ref_noise_s=0.0, ring_noise_s=0.0, ring_frequency_noise=None,
                 start_cycles=0.0, **unused):
        self.ring = ring
        self.rng = np.random.default_rng(seed)
        self.band_tau_s = band_tau_s
        self.supply_hz_per_v = supply_hz_per_v
        self.divider_delay_s = divider_delay_s
        self.detector_offset_s = detector_offset_s
        self.detector_window_s = detector_window_s
        self.detector_noise_s = detector_noise_s
        self.divider_noise_s = divider_noise_s
        self.ref_noise_s = ref_noise_s
        # ring_noise_s: rms jitter the free ring gathers over one reference period (white FM)
        self.ring_noise_s = ring_noise_s
        # relative frequency error a reference cycle (flicker FM), held over each cycle
        self.ring_frequency_noise = np.asarray(ring_frequency_noise or [], dtype=float)
        # ring cycles already counted toward the first divided edge at t = 0
        self.start_cycles = start_cycles

        self.supply_steps = []      # (time_s, volts)
        self.supply_sines = []      # (start_s, amplitude_v, frequency_hz)
        self.drifts = []            # (start_s, relative frequency change a second)
        self.frequency_scale = 1.0  # a ring that runs off its table
        self.fixed_frequency = None  # a ring that ignores its codes
        self.running = True

        self.band = None
        self.band_lag = 0.0
        self.band_time = 0.0

    def supply(self, t):
        volts = sum(v for start, v in self.supply_steps if t >= start)
        volts += sum(a * math.sin(2 * math.pi * f * (t - start))
                     for start, a, f in self.supply_sines if t >= start)
        return volts

    def frequency(self, t, band, fine, prop_units):
        if not self.running:
            return 0.0
        if self.fixed_frequency is not None:
            return self.fixed_frequency
        f = self.ring.frequency(band, fine, prop_units)
        if self.band is not None and band != self.band and self.band_tau_s > 0:
            previous = self.ring.frequency(self.band, fine, prop_units)
            self.band_lag = (1 + self.current_lag(t)) * previous / f - 1
            self.band_time = t
        self.band = band
        f *= 1 + self.current_lag(t)
        f += self.supply_hz_per_v * self.supply(t)
        f *= 1 + self.frequency_error(t)
        return f * self.frequency_scale

    def frequency_error(self, t):
        error = sum(rate * (t - start) for start, rate in self.drifts if t >= start)
        if len(self.ring_frequency_noise):
            index = min(int(t / REF_PERIOD), len(self.ring_frequency_noise) - 1)
            error += self.ring_frequency_noise[index]
        return error

    def current_lag(self, t):
        if self.band_tau_s <= 0:
            return 0.0
        return self.band_lag * math.exp(-(t - self.band_time) / self.band_tau_s)


class Loop:
    """Drives pll_ctrl's clocks and decision from a Plant; one record a reference cycle."""

    def __init__(self, dut, plant, ratio=31):
        self.dut = dut
        self.plant = plant
        self.ratio = ratio
        self.reference_running = True
        self.records = []
        self.comparisons = []
        self.divided_edges = []
        self.reference_edges = []
        self.ring_edges = []
        self.detector_noise = []
        self.divider_noise = []
        self.cycle = 0
        self.decision = 0

    async def start(self, reset_cycles=3):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.decision.value = 0
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        import cocotb
        self.task = cocotb.start_soon(self._run())
        for _ in range(reset_cycles):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

    def now(self):
        return get_sim_time("fs") * FS

    async def _run(self):
        dut = self.dut
        plant = self.plant
        rng = plant.rng
        t = self.now()
        phase = plant.start_cycles  # ring cycles since the last divided edge left the divider
        divider_count = self.ratio  # ring cycles to the next divided edge
        half_done = False
        ref_index = 1
        ref_next = REF_PERIOD / 2 + plant.ref_noise_s * rng.standard_normal()
        ref_level = 0
        last_ref_rise = -REF_PERIOD
        pending = []                # divided edges on their way to the detector: (time, level)

        while True:
            band = int(dut.band.value)
            fine = int(dut.fine.value)
            prop_units = 0 if self.decision else int(dut.prop_seg.value)
            f = plant.frequency(t, band, fine, prop_units)

            # next divider event from the ring's phase
            target = divider_count / 2 if not half_done else divider_count
            divider_time = t + (target - phase) / f if f > 0 else math.inf
            pending_time = pending[0][0] if pending else math.inf
            ref_time = ref_next if self.reference_running else math.inf
            t_next = min(divider_time, pending_time, ref_time)
            if t_next == math.inf:
                t_next = t + REF_PERIOD / 4
            step = max(int(round((t_next - self.now()) / FS)), 1)
            await Timer(step, "fs")
            t_new = self.now()
            if f > 0:
                phase += (t_new - t) * f
                if plant.ring_noise_s > 0:
                    sigma_cycles = plant.ring_noise_s * f * math.sqrt((t_new - t) / REF_PERIOD)
                    phase += sigma_cycles * rng.standard_normal()
            t = t_new

            if t_next == divider_time:
                if not half_done:
                    half_done = True
                    pending.append((t + plant.divider_delay_s, 0))
                else:
                    half_done = False
                    self.ring_edges.append(t - (phase - divider_count) / f if f > 0 else t)
                    phase -= divider_count
                    divider_count = int(dut.p.value) + 16
                    delay = plant.divider_delay_s + plant.divider_noise_s * rng.standard_normal()
                    self.divider_noise.append(delay - plant.divider_delay_s)
                    pending.append((t + delay, 1))
                    pending.sort()
            elif t_next == pending_time:
                _, level = pending.pop(0)
                dut.div_clk.value = level
                if level:
                    self.divided_edges.append(t)
                    self._compare(t, last_ref_rise)
                    dut.decision.value = self.decision
            elif t_next == ref_time:
                ref_level ^= 1
                dut.ref_clk.value = ref_level
                if ref_level:
                    last_ref_rise = t
                    self.reference_edges.append(t)
                ref_index += 1
                ref_next = ref_index * REF_PERIOD / 2 + plant.ref_noise_s * rng.standard_normal()
                if ref_level:
                    await ReadOnly()
                    self._record(t)
                    continue
            await ReadOnly()

    def _compare(self, t, last_ref_rise):
        plant = self.plant
        noise = plant.detector_noise_s * plant.rng.standard_normal()
        self.detector_noise.append(noise)
        sampled = t - plant.detector_offset_s + noise
        # the reference edge nearest the sampling instant, known or predicted
        nearest = last_ref_rise
        if sampled - last_ref_rise > REF_PERIOD / 2:
            nearest = last_ref_rise + REF_PERIOD
        error = sampled - nearest
        if abs(error) < plant.detector_window_s / 2:
            self.decision = int(plant.rng.integers(2))
        else:
            self.decision = int(0 <= error < REF_PERIOD / 2)
        self.comparisons.append((t, t - plant.detector_offset_s - nearest, self.decision))

    def _record(self, t):
        dut = self.dut
        self.cycle += 1
        error = self.comparisons[-1][1] if self.comparisons else math.nan
        self.records.append({
            "cycle": self.cycle,
            "time": t,
            "band": int(dut.band.value),
            "fine": int(dut.fine.value),
            "prop_seg": int(dut.prop_seg.value),
            "decision": self.decision,
            "error": error,
            "lock": int(dut.lock.value),
            "alarm_freq": int(dut.alarm_freq.value),
            "alarm_ref": int(dut.alarm_ref.value),
            "gear": int(dut.gear.value),
            "tracking": int(dut.tracking.value),
            "returned": int(dut.returned.value),
            "cal_fail": int(dut.cal_fail.value),
        })

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def periods(self, count):
        """Waits whole reference periods by time, so it also runs with the reference stopped."""
        await Timer(int(round(count * REF_PERIOD / 1e-12)), "ps")

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(1, "ps")
        return int(dut.reg_rdata.value)
