"""Logic bench: poiseclk_ctrl in Icarus with its loops closed around the cycle plant."""

from functools import partial

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.plant import LoopParameters, Plant
from model.sequence import (BIAS_CYCLES, CAL_LATENCY_CYCLES, CAL_START_CYCLES, CAL_TARGET, LOCK_RUN_CYCLES,
                            LOCK_THRESHOLD_S, LOCK_WINDOW_S, MEASURE, N_OF_SELECT, PFD_RELEASE_S,
                            SELECT_OF_N, TRACK, TRIM_BITS, CalibrationSource, LockComparator, Loop, lock_and_settle,
                            settle_cycles, stand_in_cal_count, trimmed_lsb_s)

PERIOD_PS = 20000
HALF_PS = PERIOD_PS // 2
SAMPLER_DELAY_PS = 1000
OUTPUTS = ("en_bias", "en_ring", "en_pump", "pfd_clr", "div_rstb", "sel", "band", "code",
           "locked", "cal_fail", "ref_lost", "tdc_cal", "tdc_trim")

LOCK_LIMIT_CYCLES = 500
RELOCK_LIMIT_CYCLES = 50
# lock comparator thresholds (ref early, fb early) at tt, ss and ff, from the lock_cmp deck on the
# schematic at commit e507b5a
COMPARATOR_THRESHOLDS_S = {"tt": (42.81e-12, 43.48e-12), "ss": (41.86e-12, 40.99e-12),
                           "ff": (40.28e-12, 40.82e-12)}


class Harness:
    """One reference cycle per step: plant first, then the edges it implies."""

    def __init__(self, dut, parameters: LoopParameters, n: int, temperature_c: float = 27.0,
                 seed: int = 0, mirror: bool = False, lock_threshold_s: float = LOCK_THRESHOLD_S,
                 count_of_trim=stand_in_cal_count):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters, n, temperature_c, seed)
        self.plant.stop()
        self.select = SELECT_OF_N[n]
        self.sr_req = False
        self.reference = "run"
        self.forced_offset_ps = None
        self.running = False
        self.previous = None
        self.pending = []
        self.phase_errors = []
        self.ring_hz = []
        self.locked = []
        self.counts = []
        self.cycle_index = 0
        self.clock_high = False
        self.mirror = (Loop(parameters, n, temperature_c, seed, lock_threshold_s, count_of_trim)
                       if mirror else None)
        self.mismatches = 0
        self.comparator = LockComparator(lock_threshold_s)
        self.calibration = CalibrationSource(count_of_trim)
        self.wide_levels = []
        self.previous_wide = True
        self.store_write = None
        # the inputs the DUT holds, written at the end of the last step
        self.applied_select = self.select
        self.applied_sr_req = False
        self.applied_store = None

    def read(self) -> dict:
        return {name: int(getattr(self.dut, name).value) for name in OUTPUTS}

    async def reset(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.n_sel.value = self.select
        dut.sr_req.value = 0
        dut.fb_clk.value = 0
        dut.early.value = 0
        dut.pulse_code.value = 0
        dut.lock_wide.value = 1
        dut.cal_count.value = self.calibration.count()
        dut.store_write.value = 0
        dut.store_select.value = 0
        dut.store_band.value = 0
        dut.store_code.value = 0
        await Timer(HALF_PS, unit="ps")
        now = get_sim_time("ps")
        self.origin = (now // PERIOD_PS + 2) * PERIOD_PS
        await Timer(self.origin - HALF_PS - now, unit="ps")
        dut.rst_n.value = 1

    def to_sim(self, seconds: float) -> int:
        return self.origin + int(round(seconds * 1e12))

    async def step(self):
        dut = self.dut
        plant = self.plant
        k = self.cycle_index
        edge = self.origin + k * PERIOD_PS
        start = edge - HALF_PS
        end = edge + HALF_PS

        # outputs left by the last rising edge drive the plant
        out = self.read()
        if self.mirror is not None:
            expected = self.mirror.controller.outputs
            if any(out[name] != int(getattr(expected, name)) for name in OUTPUTS):
                self.mismatches += 1
                if self.mismatches <= 5:
                    dut._log.info("cycle %d: RTL %s, mirror %s", k, out, expected)
            # the mirror's edge sees the inputs the DUT's edge sees
            self.mirror.select = self.applied_select
            self.mirror.sr_req = self.applied_sr_req
            self.mirror.store_write = self.applied_store
            self.mirror.step()
        dut.cal_count.value = self.calibration.count()

        plant.n = N_OF_SELECT[out["sel"]]
        running = bool(out["en_ring"] and out["div_rstb"])
        if running and not self.running:
            plant.restart(plant.n, plant.time_ref - plant.period_ref)
        elif not running and self.running:
            plant.stop()
        self.running = running
        plant.reference_running = self.reference == "run"
        # pfd_clr falls on the falling edge after tracking starts, and it is read here as that
        # edge is applied, so the PFD's clear for this cycle is taken from the state
        released = int(dut.state.value) == TRACK
        plant.hold_pfd(released, PFD_RELEASE_S)
        observation = plant.cycle(out["band"], out["code"], bool(out["en_pump"] and released))
        self.phase_errors.append(observation.phase_error_s)
        self.ring_hz.append(observation.ring_hz)
        self.locked.append(out["locked"])
        wide = self.comparator.update(observation, released and self.reference == "run")
        self.wide_levels.append(wide)

        # events of this cycle
        events = [event for event in self.pending]
        if self.forced_offset_ps is not None:
            events.append((edge + self.forced_offset_ps, "fb", 1))
            events.append((edge + self.forced_offset_ps + 3000, "fb", 0))
        else:
            for time in observation.feedback_edges:
                events.append((self.to_sim(time), "fb", 1))
                events.append((self.to_sim(time + observation.feedback_high_s), "fb", 0))
        if self.reference == "run":
            if self.clock_high:
                dut.clk_ref.value = 0
            events.append((edge, "clk", 1))
            events.append((end, "clk", 0))
            if self.previous is not None:
                events.append((edge + SAMPLER_DELAY_PS, "sampler", self.previous))
                events.append((edge + SAMPLER_DELAY_PS, "wide", self.previous_wide))
        elif self.reference == "high":
            events.append((edge, "clk", 1))
        else:
            events.append((edge, "clk", 0))
        self.previous = observation if self.reference == "run" else None
        self.previous_wide = wide
        events.sort(key=lambda event: event[0])

        now = start
        self.pending = []
        for time, kind, value in events:
            if time > end or (time == end and kind == "fb"):
                self.pending.append((time, kind, value))
                continue
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if kind == "fb":
                dut.fb_clk.value = value
            elif kind == "clk":
                dut.clk_ref.value = value
                self.clock_high = bool(value)
            elif kind == "wide":
                dut.lock_wide.value = int(value)
            else:
                dut.early.value = int(value.early)
                dut.pulse_code.value = value.pulse_code & 0xFF
        if end > now:
            await Timer(end - now, unit="ps")
        self.counts.append(int(dut.count.value))
        self.calibration.applied(int(dut.tdc_trim.value))
        dut.n_sel.value = self.select
        dut.sr_req.value = int(self.sr_req)
        self.applied_select = self.select
        self.applied_sr_req = self.sr_req
        write = self.store_write
        dut.store_write.value = int(write is not None)
        if write is not None:
            dut.store_select.value, dut.store_band.value, dut.store_code.value = write
        self.applied_store = write
        self.store_write = None
        self.cycle_index += 1

    async def run(self, cycles: int):
        for _ in range(cycles):
            await self.step()

    def settle(self, start: int) -> int:
        return settle_cycles(self.phase_errors, start)


async def lock_from_reset(dut, parameters, n, temperature_c=27.0, mirror=False, **options):
    harness = Harness(dut, parameters, n, temperature_c, mirror=mirror, **options)
    await harness.reset()
    await harness.run(LOCK_LIMIT_CYCLES + 100)
    out = harness.read()
    assert not out["cal_fail"], "calibration failed"
    assert out["locked"], "no lock flag"
    cycles = harness.settle(0)
    dut._log.info("N = %d: settled after %.2f us", n, cycles / 50)
    assert cycles <= LOCK_LIMIT_CYCLES, f"lock took {cycles / 50:.2f} us"
    return harness


def corner_case(corner, n):
    async def case(dut):
        await lock_from_reset(dut, LoopParameters.corner(corner), n)
    case.__name__ = f"lock_{corner}_n{n}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _corner in ("tt", "ss", "ff"):
    for _n in N_OF_SELECT:
        globals()[f"lock_{_corner}_n{_n}"] = corner_case(_corner, _n)


async def relock_after_sleep(dut, frequency_error):
    parameters = LoopParameters.corner("tt")
    harness = await lock_from_reset(dut, parameters, 16)
    harness.sr_req = True
    await harness.run(10)
    assert not harness.read()["en_ring"], "ring still enabled in self-refresh"
    harness.plant.temperature_c += frequency_error / parameters.tempco_per_c
    harness.sr_req = False
    start = harness.cycle_index
    await harness.run(300)
    assert harness.read()["locked"], "no lock flag after self-refresh exit"
    cycles = harness.settle(start)
    dut._log.info("relock after self-refresh, %+.0f%%: %.2f us", frequency_error * 100, cycles / 50)
    assert cycles <= RELOCK_LIMIT_CYCLES, f"relock took {cycles / 50:.2f} us"


@cocotb.test()
async def relock_sleep_fast(dut):
    await relock_after_sleep(dut, 0.01)


@cocotb.test()
async def relock_sleep_slow(dut):
    await relock_after_sleep(dut, -0.01)


async def relock_after_late_restart(dut, late_s):
    """Relock after self-refresh, 1% fast then 1% slow, with every restart's first compared
    feedback edge late by late_s, and the RTL against the cycle mirror on every cycle."""
    parameters = LoopParameters.corner("tt").with_changes(restart_error_s=late_s)
    harness = Harness(dut, parameters, 16, mirror=True)
    await harness.reset()
    await harness.run(LOCK_LIMIT_CYCLES + 100)
    assert harness.read()["locked"], "no lock flag"
    for frequency_error in (0.01, -0.01):
        harness.sr_req = True
        await harness.run(10)
        for plant in (harness.plant, harness.mirror.plant):
            plant.temperature_c += frequency_error / parameters.tempco_per_c
        harness.sr_req = False
        start = harness.cycle_index
        await harness.run(300)
        assert harness.read()["locked"], "no lock flag after self-refresh exit"
        cycles = harness.settle(start)
        dut._log.info("restart %.1f ns late, %+.0f%%: relock in %.2f us", late_s * 1e9,
                      frequency_error * 100, cycles / 50)
        assert cycles <= RELOCK_LIMIT_CYCLES, f"relock took {cycles / 50:.2f} us"
    dut._log.info("%d of %d cycles differ from the mirror", harness.mismatches, harness.cycle_index)
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"


@cocotb.test()
async def relock_late_restart_0p8ns(dut):
    await relock_after_late_restart(dut, 0.8e-9)


@cocotb.test()
async def relock_late_restart_2p6ns(dut):
    await relock_after_late_restart(dut, 2.6e-9)


@cocotb.test()
async def relock_n_change(dut):
    """Lock at 16, then 12 from a full search, back to 16 with the ring 1% off, then 12."""
    parameters = LoopParameters.corner("tt")
    harness = await lock_from_reset(dut, parameters, 16, mirror=True)
    harness.select = SELECT_OF_N[12]
    await harness.run(LOCK_LIMIT_CYCLES + 100)
    assert harness.read()["locked"], "no lock at N = 12"

    for n in (16, 12):
        if n == 16:
            for plant in (harness.plant, harness.mirror.plant):
                plant.temperature_c += -0.01 / parameters.tempco_per_c
        harness.select = SELECT_OF_N[n]
        start = harness.cycle_index
        await harness.run(300)
        assert harness.read()["locked"], f"no lock flag after the change to N = {n}"
        cycles = harness.settle(start)
        dut._log.info("relock at N = %d: %.2f us", n, cycles / 50)
        assert cycles <= RELOCK_LIMIT_CYCLES, f"relock at N = {n} took {cycles / 50:.2f} us"
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"


@cocotb.test()
async def f5_phase_step(dut):
    """A 300 ps phase step of either sign from lock, ss at N = 10."""
    harness = await lock_from_reset(dut, LoopParameters.corner("ss"), 10)
    for step in (300e-12, -300e-12):
        harness.plant.next_edge += step
        start = harness.cycle_index
        await harness.run(200)
        cycles = harness.settle(start)
        dut._log.info("phase step %+.0f ps: settled after %d cycles", step * 1e12, cycles)
        assert cycles <= RELOCK_LIMIT_CYCLES, f"phase step took {cycles} cycles"
        assert harness.read()["locked"], "no lock flag after the phase step"


async def calibration_fails(dut, scale):
    parameters = LoopParameters.corner("tt")
    parameters = parameters.with_changes(band_f0_hz=parameters.band_f0_hz * scale)
    harness = Harness(dut, parameters, 16, mirror=True)
    await harness.reset()
    await harness.run(LOCK_LIMIT_CYCLES)
    out = harness.read()
    assert out["cal_fail"], "cal_fail not raised"
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"
    driven = {name: out[name] for name in ("en_bias", "en_ring", "en_pump", "div_rstb", "band",
                                           "code", "locked")}
    assert not any(driven.values()), f"outputs still driven: {driven}"
    assert out["pfd_clr"], "PFD not held clear"


@cocotb.test()
async def cal_fail_ring_slow(dut):
    await calibration_fails(dut, 0.5)


@cocotb.test()
async def cal_fail_ring_fast(dut):
    await calibration_fails(dut, 3.0)


async def temperature_track(dut, first, last):
    parameters = LoopParameters.corner("tt")
    harness = await lock_from_reset(dut, parameters, 16, temperature_c=first)
    start = harness.cycle_index
    for temperature in np.linspace(first, last, 3000):
        harness.plant.temperature_c = float(temperature)
        await harness.step()
    errors = np.abs(np.asarray(harness.phase_errors[start:]))
    locked = harness.locked[start:]
    dut._log.info("%+.0f C to %+.0f C: worst phase error %.1f ps, lock flag low %d cycles",
                  first, last, errors.max() * 1e12, locked.count(0))
    assert errors.max() <= LOCK_WINDOW_S, f"phase error reached {errors.max() * 1e12:.1f} ps"
    assert all(locked), "lock flag dropped while tracking"


@cocotb.test()
async def r2_1_cold_to_hot(dut):
    await temperature_track(dut, -40.0, 105.0)


@cocotb.test()
async def r2_1_hot_to_cold(dut):
    await temperature_track(dut, 105.0, -40.0)


def worst_search_scales():
    """Band scalings that leave the search furthest below and above the target (tt, N = 16)."""
    errors = []
    scales = np.linspace(0.92, 1.08, 33)
    for scale in scales:
        base = LoopParameters.corner("tt")
        parameters = base.with_changes(band_f0_hz=base.band_f0_hz * scale)
        loop = Loop(parameters, 16)
        while loop.controller.state <= 1:
            loop.step()
        band = loop.controller.band
        ring = parameters.ring_hz(band, 0x800, 27.0)
        errors.append(ring / (16 * parameters.f_ref) - 1)
    errors = np.asarray(errors)
    return scales[int(np.argmin(errors))], scales[int(np.argmax(errors))], errors.min(), errors.max()


async def search_error(dut, side):
    low, high, error_low, error_high = worst_search_scales()
    scale = low if side < 0 else high
    dut._log.info("search error %.1f%% (scale %.3f)",
                  (error_low if side < 0 else error_high) * 100, scale)
    base = LoopParameters.corner("tt")
    parameters = base.with_changes(band_f0_hz=base.band_f0_hz * scale, sampler_offset_s=10e-12,
                                   restart_error_s=50e-12 * side)
    harness = await lock_from_reset(dut, parameters, 16, mirror=True)
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"


@cocotb.test()
async def r2_3_search_slow(dut):
    await search_error(dut, -1)


@cocotb.test()
async def r2_3_search_fast(dut):
    await search_error(dut, 1)


@cocotb.test()
async def r2_4_drift_between_n(dut):
    """Lock at N = 10 and 25 C, N = 16 through 60 C, back to N = 10 within 1 us."""
    parameters = LoopParameters.corner("tt").with_changes(tempco_per_c=-1e-3)
    harness = await lock_from_reset(dut, parameters, 10, temperature_c=25.0)
    harness.select = SELECT_OF_N[16]
    await harness.run(LOCK_LIMIT_CYCLES + 100)
    assert harness.read()["locked"], "no lock at N = 16"
    for temperature in np.linspace(25.0, 60.0, 2000):
        harness.plant.temperature_c = float(temperature)
        await harness.step()
    harness.select = SELECT_OF_N[10]
    start = harness.cycle_index
    await harness.run(300)
    assert harness.read()["locked"], "no lock flag after the return to N = 10"
    cycles = harness.settle(start)
    dut._log.info("relock at N = 10 after 35 C: %.2f us", cycles / 50)
    assert cycles <= RELOCK_LIMIT_CYCLES, f"relock took {cycles / 50:.2f} us"


async def reference_stop(dut, level):
    parameters = LoopParameters.corner("tt")
    harness = await lock_from_reset(dut, parameters, 16)
    ring_before = harness.ring_hz[-1]
    harness.reference = level
    await harness.run(20)
    out = harness.read()
    assert out["ref_lost"], "ref_lost not raised"
    assert not out["en_pump"], "pump still enabled without a reference"
    assert not out["locked"], "lock flag still high without a reference"
    drift = abs(harness.ring_hz[-1] / ring_before - 1)
    assert drift < 1e-3, f"ring moved by {drift * 100:.1f}% without a reference"

    harness.reference = "run"
    start = harness.cycle_index
    await harness.run(300)
    assert harness.read()["locked"], "no lock after the reference returned"
    dut._log.info("reference held %s: relock in %.2f us", level, harness.settle(start) / 50)


@cocotb.test()
async def r2_5_reference_high(dut):
    await reference_stop(dut, "high")


@cocotb.test()
async def r2_5_reference_low(dut):
    await reference_stop(dut, "low")


@cocotb.test()
async def f10_lock_flag(dut):
    """The lock flag against the model's phase error at N = 16, with the comparator's
    threshold of each corner."""
    for corner, thresholds in COMPARATOR_THRESHOLDS_S.items():
        for threshold in thresholds:
            harness = await lock_from_reset(dut, LoopParameters.corner(corner), 16,
                                            lock_threshold_s=threshold)
            errors = np.asarray(harness.phase_errors)
            flags = np.asarray(harness.locked)
            label = f"{corner}, {threshold * 1e12:.1f} ps"
            # the flag shown at step k was set from the comparator and word of step k - 3
            wide = [k for k in range(3, len(flags))
                    if flags[k] and not abs(errors[k - 3]) <= min(threshold, LOCK_WINDOW_S)]
            assert not wide, f"{label}: lock flag high with the phase error at {errors[wide[0] - 3] * 1e12:.0f} ps"
            # The flag can only follow the phase into the comparator's own threshold. The last
            # frequency run before tracking already sits inside it, so the flag may follow the
            # settled phase by that run (10 cycles) plus the detector's 64.
            outside = np.flatnonzero(~(np.abs(errors) <= threshold))
            settled = int(outside[-1]) + 1 if len(outside) else 0
            first = int(np.argmax(flags)) if flags.any() else len(flags)
            dut._log.info("%s: flag %d cycles after the phase settled within the threshold, %d after 50 ps",
                          label, first - settled, first - harness.settle(0))
            assert first <= settled + 80, f"{label}: flag {first - settled} cycles after the phase settled"


@cocotb.test()
async def dr6_edge_sweep(dut):
    """Feedback edge swept 100 ps either side of the reference: count and watchdog hold."""
    harness = await lock_from_reset(dut, LoopParameters.corner("tt"), 16)
    bad = []
    for offset in range(-100, 101, 10):
        harness.forced_offset_ps = offset
        await harness.run(12)
        counts = harness.counts[-8:]
        steps = {(b - a) & 0xFF for a, b in zip(counts, counts[1:])}
        if steps != {1} or harness.read()["ref_lost"]:
            bad.append((offset, sorted(steps)))
    assert not bad, f"count or watchdog wrong at offsets {bad}"


@cocotb.test()
async def mirror_lock_from_reset(dut):
    """RTL against the cycle mirror, every output on every cycle of one lock."""
    harness = Harness(dut, LoopParameters.corner("tt"), 16, mirror=True)
    await harness.reset()
    await harness.run(LOCK_LIMIT_CYCLES + 100)
    dut._log.info("%d of %d cycles differ from the mirror", harness.mismatches, harness.cycle_index)
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"
    assert harness.read()["locked"], "no lock flag"


# Quantiser trim search

def local_cal_count(stage_delay_s):
    """The quantiser's count of one reference period at a trim, for a stage delay at mid trim."""
    return partial(stand_in_cal_count, lsb_at_mid_s=stage_delay_s)


@cocotb.test()
async def tdc_trim_search(dut):
    """Trim search against stage delays from ff to ss and past both ends of the trim's reach:
    one search after the bias wait, done before the first frequency run, kept through
    self-refresh, RTL against the mirror on every cycle."""
    parameters = LoopParameters.corner("tt")
    search_cycles = TRIM_BITS * CAL_LATENCY_CYCLES + CAL_START_CYCLES
    for stage_delay_s in (45e-12, 70e-12, 85e-12, 100e-12, 120e-12, 140e-12, 160e-12):
        count_of_trim = local_cal_count(stage_delay_s)
        harness = Harness(dut, parameters, 16, mirror=True, count_of_trim=count_of_trim)
        await harness.reset()
        cal_cycles = []
        while int(harness.mirror.controller.state) != MEASURE:
            out = harness.read()
            if out["tdc_cal"]:
                cal_cycles.append(harness.cycle_index)
            await harness.step()
        trim = harness.read()["tdc_trim"]
        assert not harness.read()["tdc_cal"], "calibration still running at the first frequency run"
        assert cal_cycles == list(range(BIAS_CYCLES, BIAS_CYCLES + search_cycles)), \
            f"calibration ran in cycles {cal_cycles[:1]} to {cal_cycles[-1:]}"

        # the largest trim whose count is at most the target, or an end of the range
        counts = [count_of_trim(code) for code in range(1 << TRIM_BITS)]
        expected = max((code for code, count in enumerate(counts) if count <= CAL_TARGET), default=0)
        lsb = trimmed_lsb_s(trim, stage_delay_s)
        dut._log.info("stage delay %.0f ps: trim %d, count %d, LSB %.1f ps", stage_delay_s * 1e12,
                      trim, counts[trim], lsb * 1e12)
        assert trim == expected, f"trim {trim}, the search should end at {expected}"
        if 0 < trim < (1 << TRIM_BITS) - 1:
            step = lsb - trimmed_lsb_s(trim + 1, stage_delay_s)
            # a whole count of 200 leaves the LSB within half a count (0.5 ps) of 100 ps
            assert -0.5e-12 <= lsb - 100e-12 <= step + 0.5e-12, f"LSB {lsb * 1e12:.1f} ps at trim {trim}"

        await harness.run(LOCK_LIMIT_CYCLES)
        assert harness.read()["locked"], "no lock flag"
        harness.sr_req = True
        await harness.run(10)
        harness.sr_req = False
        await harness.run(RELOCK_LIMIT_CYCLES + 100)
        out = harness.read()
        assert out["locked"] and out["tdc_trim"] == trim and not out["tdc_cal"], \
            f"after self-refresh: trim {out['tdc_trim']}, cal {out['tdc_cal']}, locked {out['locked']}"
        assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"


# Store load port

def code_off(parameters, band, code, frequency_error):
    """The code that runs the ring frequency_error away from band and code at 27 C."""
    target = parameters.ring_hz(band, code, 27.0) * (1 + frequency_error)
    codes = np.arange(4096)
    return int(np.argmin(np.abs([parameters.ring_hz(band, int(c), 27.0) - target for c in codes])))


def read_entry(dut):
    return int(dut.stored_valid.value), int(dut.stored_band.value), int(dut.stored_code.value)


@cocotb.test()
async def store_load_relock(dut):
    """Codes 1% off written through the load port in self-refresh, then the exit relocks
    from them within 1 us; RTL against the mirror on every cycle."""
    parameters = LoopParameters.corner("tt")
    harness = await lock_from_reset(dut, parameters, 16, mirror=True)
    select = SELECT_OF_N[16]
    for frequency_error in (0.01, -0.01):
        harness.sr_req = True
        await harness.run(10)
        dut.store_select.value = select
        await Timer(1, unit="ps")
        valid, band, code = read_entry(dut)
        assert valid, "no valid entry for N = 16 after lock"
        assert (band, code) == tuple(harness.mirror.controller.view(select)[1:]), "read side differs from the mirror"
        written = code_off(parameters, band, code, frequency_error)
        harness.store_write = (select, band, written)
        await harness.run(2)
        assert read_entry(dut) == (1, band, written), f"entry reads {read_entry(dut)} after the write"
        harness.sr_req = False
        start = harness.cycle_index
        await harness.run(300)
        assert harness.read()["locked"], "no lock flag after self-refresh exit"
        cycles = harness.settle(start)
        dut._log.info("codes written %+.0f%% off (code %d for %d): relock in %.2f us",
                      frequency_error * 100, written, code, cycles / 50)
        assert cycles <= RELOCK_LIMIT_CYCLES, f"relock took {cycles / 50:.2f} us"
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"


@cocotb.test()
async def store_load_from_power_up(dut):
    """sr_req held from reset: the ring stays off after the bias wait, codes 1% off are written,
    and the exit locks from them within 1 us without a search; RTL against the mirror."""
    parameters = LoopParameters.corner("tt")
    reference = Loop(parameters, 16)
    lock_and_settle(reference, LOCK_RUN_CYCLES)
    band = reference.controller.outputs.band
    written = code_off(parameters, band, reference.controller.outputs.code, 0.01)

    harness = Harness(dut, parameters, 16, mirror=True)
    harness.sr_req = True
    harness.applied_sr_req = True
    await harness.reset()
    dut.sr_req.value = 1
    harness.mirror.sr_req = True
    await harness.run(BIAS_CYCLES + 2)
    out = harness.read()
    assert not out["en_ring"] and out["en_bias"], f"ring or bias wrong in self-refresh from reset: {out}"
    harness.store_write = (SELECT_OF_N[16], band, written)
    await harness.step()
    harness.sr_req = False
    start = harness.cycle_index
    await harness.run(300)
    out = harness.read()
    assert out["locked"] and out["band"] == band, f"no lock in band {band} after the exit: {out}"
    cycles = harness.settle(start)
    dut._log.info("exit after a power-up write, band %d code %d: locked in %.2f us", band, written, cycles / 50)
    assert cycles <= RELOCK_LIMIT_CYCLES, f"lock from written codes took {cycles / 50:.2f} us"
    assert harness.mismatches == 0, f"{harness.mismatches} cycles differ from the mirror"
