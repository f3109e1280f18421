"""Cycle-accurate mirror of poiseclk_ctrl, closed around the cycle plant."""

from collections import deque
from dataclasses import dataclass

import numpy as np

from model.plant import LoopParameters, Plant
from model.tdc import CAL_LATENCY_CYCLES, CAL_START_CYCLES  # noqa: F401

N_OF_SELECT = (10, 12, 14, 16)
SELECT_OF_N = {n: index for index, n in enumerate(N_OF_SELECT)}

# Sequencer timing, in reference cycles
BIAS_CYCLES = 24
SEARCH_SETTLE = 4
SEARCH_WINDOW = 32
COUNT_LIMIT = 33
RESTART_CYCLES = 2
MEASURE_LEVELS = 3
MEASURE_BASELINE = 2
MEASURE_PERIODS = (2, 4, 8)
SATURATION_CYCLES = 16
LOCK_CYCLES = 64

# Codes and steps (accumulator LSB = 1/16 fine code)
CODE_MID = 0x800
MAIN_LOW = 64
MAIN_HIGH = 192
BAND_STEP_CODES = 2000       # bands about 6.5% apart over a DAC span of 11 to 14%
MEASURE_SHIFT = 10
TRACK_STEP = 3

# PFD word: two's complement, saturating at either end
PULSE_LIMIT = 127
# step of a run whose count aliased or whose word left the range, in LSB at level 0
ALIAS_STEP = 13
# a run goes on without a restart while the last word is within this
CONTINUE_LIMIT = 38
# a run with a step of at most this many LSB moves to the next level
LEVEL_UP_LSB = 6
# the last level hands over to tracking when its step is at most this many LSB
SETTLED_LSB = 2
# tracking holds the integral path until the word is within this many LSB, or this many cycles
PULL_IN_LSB = 1
PULL_IN_CYCLES = 32

# Quantiser trim search: edges from a trim to the count it gives, and the count of one period
CAL_TARGET = 200
CAL_COUNT_LIMIT = 511
TRIM_BITS = 6
TRIM_MID = 1 << (TRIM_BITS - 1)

# The PFD's clear falls on the reference's falling edge after tracking starts, plus the
# flop's and the route's delay, as the handover bench sees it
PFD_RELEASE_S = 10.34e-9

# Lock comparator threshold, skew at the PFD's inputs: the lower sign at tt (lock_cmp deck,
# schematic, commit e507b5a), where no corner's measured one is given
LOCK_THRESHOLD_S = 42.81e-12

# Sequencer states, numbered as in startup_seq
BIAS, SEARCH, RESTART, MEASURE, TRACK, SLEEP, FAIL = range(7)
STATE_NAMES = ("BIAS", "SEARCH", "RESTART", "MEASURE", "TRACK", "SLEEP", "FAIL")

# Lock window of the specification, and the tail that must stay inside it
LOCK_WINDOW_S = 50e-12
SETTLED_TAIL_CYCLES = 100

# Run lengths of the lock and relock figures
LOCK_RUN_CYCLES = 1000
RELOCK_RUN_CYCLES = 300
SLEEP_CYCLES = 10
DRIFT_CYCLES = 2000


class NoLock(RuntimeError):
    """The loop never settled inside the lock window in the cycles given."""


class IntegPath:
    """integ_path: bang-bang accumulator with halving and doubling steps."""

    STEP_MAX = 11
    RUN_LENGTH = 24

    def __init__(self):
        self.reset()

    def reset(self):
        self.early_q = False
        self.acc = 0x8000
        self.step_log = 8
        self.last_early = False
        self.have_last = False
        self.run = 0

    @property
    def code(self) -> int:
        return self.acc >> 4

    @property
    def saturated(self) -> bool:
        return self.acc in (0, 0xFFFF)

    def clock(self, enable: bool, load: bool, load_code: int, load_step: int, early: bool):
        if load:
            self.acc = load_code << 4
            self.step_log = min(load_step, self.STEP_MAX)
            self.last_early = False
            self.have_last = False
            self.run = 0
        elif enable:
            step = self.step_log
            if not self.have_last or self.early_q != self.last_early:
                if self.have_last and step != 0:
                    step -= 1
                run = 1
            elif self.run >= self.RUN_LENGTH:
                if step != self.STEP_MAX:
                    step += 1
                run = 1
            else:
                run = self.run + 1
            size = 1 << step
            if self.early_q:
                self.acc = max(self.acc - size, 0)
            else:
                self.acc = min(self.acc + size, 0xFFFF)
            self.step_log = step
            self.last_early = self.early_q
            self.have_last = True
            self.run = run
        self.early_q = early


@dataclass
class Outputs:
    en_bias: bool = False
    en_ring: bool = False
    en_pump: bool = False
    pfd_clr: bool = True
    # pfd_clr once the following falling edge has passed
    pfd_clr_late: bool = True
    div_rstb: bool = False
    sel: int = 0
    band: int = 0
    code: int = CODE_MID
    locked: bool = False
    cal_fail: bool = False
    ref_lost: bool = True
    tdc_cal: bool = False
    tdc_trim: int = TRIM_MID


class Controller:
    """poiseclk_ctrl in the reference domain, one call per rising edge.

    The inputs are those the flops see at that edge: the sampler and PFD words
    of the previous reference edge, the comparator's level and the feedback count
    as the falling-edge capture flops hold them, the quantiser's calibration count,
    and a write of the store's load port as (select, band, code).
    """

    def __init__(self):
        self.state = BIAS
        self.timer = 0
        self.active_select = 0
        self.band = 0
        self.search_bit = 3
        self.search_result = 0
        self.search_start = 0
        self.search_phase = 0
        self.linear_acc = CODE_MID << 4
        self.level = 0
        self.calibrating = False
        self.window_hop = 0
        self.pulse_first = 0
        self.pull_in = False
        self.saturation = 0
        self.integ = IntegPath()
        self.count_q = 0
        self.count_fast = False
        self.count_slow = False
        self.slip = 0
        self.lock_count = 0
        self.locked_q = False
        self.stored_valid = [False] * 4
        self.stored_band = [0] * 4
        self.stored_code = [CODE_MID] * 4
        self.started = False
        self.release_edges = 0
        self.clear_hold = True
        self.cal_running = False
        self.cal_done = False
        self.cal_bit = TRIM_BITS - 1
        self.cal_timer = 0
        self.cal_wait = 0
        self.trim = TRIM_MID
        self.outputs = self.make_outputs()

    def clock(self, n_select: int, sr_req: bool, early: bool, pulse_code: int,
              feedback_total: int, cal_count: int = CAL_TARGET, lock_wide: bool = False,
              store_write: tuple | None = None) -> Outputs:
        if not 0 <= n_select <= 3:
            raise ValueError(f"n_select {n_select} out of range")
        if not -PULSE_LIMIT <= pulse_code <= PULSE_LIMIT:
            raise ValueError(f"pulse_code {pulse_code} out of range")
        if not 0 <= feedback_total <= 0xFF:
            raise ValueError(f"feedback_total {feedback_total} out of range")
        if not 0 <= cal_count <= CAL_COUNT_LIMIT:
            raise ValueError(f"cal_count {cal_count} out of range")
        if store_write is not None:
            select, band, code = store_write
            if not (0 <= select <= 3 and 0 <= band <= 15 and 0 <= code <= 4095):
                raise ValueError(f"store write {store_write} out of range")

        integ_enable = False
        integ_load = False
        state = self.state
        timer = min(self.timer + 1, 63)

        # the PFD's clear flop took the state at the falling edge before this one
        self.clear_hold = self.state != TRACK

        # lock detect, with the count's running slip against one edge per cycle
        count_delta = (feedback_total - self.count_q) & 0xFF
        if self.state == TRACK:
            slip = min(max(self.slip + count_delta - 1, -3), 3)
        else:
            slip = 0
        good = not lock_wide and abs(pulse_code) <= 1 and abs(slip) <= 1
        if self.state == TRACK:
            lock_count = min(self.lock_count + 1, LOCK_CYCLES) if good else 0
            locked = good and (self.locked_q or lock_count >= LOCK_CYCLES)
        else:
            lock_count = 0
            locked = False

        # the store is written at the end of the edge, so a relock reads its old contents
        store_locked = self.locked_q
        store_select = self.active_select
        store_band = self.band
        store_code = self.integ.code

        # a feedback count off by a whole edge means the PFD word has aliased
        counting = self.state == MEASURE and self.timer >= 2
        fast_seen = self.count_fast or (counting and count_delta >= 2)
        slow_seen = self.count_slow or (counting and count_delta == 0)

        running = self.state in (SEARCH, RESTART, MEASURE, TRACK)
        if self.state == BIAS:
            self.active_select = n_select
            # with sr_req held through the bias wait, the ring first starts from written codes
            if self.timer >= BIAS_CYCLES - 1:
                state, timer = (SLEEP, 0) if sr_req else self.start_search()
        elif self.state == FAIL:
            timer = 0
        elif sr_req and self.state != SLEEP:
            state, timer = SLEEP, 0
        elif self.state == SLEEP:
            timer = 0
            if not sr_req:
                self.active_select = n_select
                state, timer = self.start_relock()
        elif running and n_select != self.active_select:
            self.active_select = n_select
            state, timer = self.start_relock()
        elif self.state == SEARCH:
            state, timer = self.search_step(feedback_total)
        elif self.state == RESTART:
            if self.timer >= RESTART_CYCLES - 1 and self.cal_done:
                state, timer = MEASURE, 0
        elif self.state == MEASURE:
            if self.timer == MEASURE_BASELINE:
                self.pulse_first = pulse_code
            if self.timer >= MEASURE_BASELINE + MEASURE_PERIODS[self.level]:
                state, timer = self.measure_step(pulse_code, fast_seen, slow_seen)
                integ_load = state == TRACK
                self.pull_in = True
        elif self.state == TRACK:
            # the integral path waits while the proportional path takes the restart's phase in
            if self.pull_in and (abs(pulse_code) <= PULL_IN_LSB or self.timer >= PULL_IN_CYCLES - 1):
                self.pull_in = False
            integ_enable = not self.pull_in
            timer = min(self.timer + 1, 63) if self.pull_in else 0
            if self.integ.saturated:
                self.saturation += 1
                if self.saturation >= SATURATION_CYCLES:
                    self.linear_acc = self.integ.code << 4
                    state, timer = self.hop()
            else:
                self.saturation = 0

        self.integ.clock(integ_enable, integ_load, self.linear_acc >> 4, TRACK_STEP, early)
        if store_locked:
            self.store_active(store_select, store_band, store_code)
        # the load port wins over the locked write and the drift for its entry
        if store_write is not None:
            select, band, code = store_write
            self.stored_valid[select] = True
            self.stored_band[select] = band
            self.stored_code[select] = code
        cal_start = self.state == BIAS and state != BIAS
        self.calibrate(cal_start, cal_count)
        # reset sets the watchdog's hold, which lets go on the second edge
        self.started = True
        self.release_edges = min(self.release_edges + 1, 2)
        self.count_q = feedback_total
        self.count_fast = fast_seen and self.state == MEASURE
        self.count_slow = slow_seen and self.state == MEASURE
        self.slip = slip
        self.state = state
        self.timer = timer
        self.lock_count = lock_count
        self.locked_q = locked and state == TRACK
        self.outputs = self.make_outputs()
        return self.outputs

    def calibrate(self, start: bool, cal_count: int):
        """tdc_calibrate: one trim bit per CAL_LATENCY_CYCLES edges, MSB first, once after reset."""
        if self.cal_running:
            if self.cal_wait:
                self.cal_wait -= 1
            elif self.cal_timer >= CAL_LATENCY_CYCLES - 1:
                self.cal_timer = 0
                # a count at or below the target leaves the LSB at least nominal, so the bit stays
                kept = self.trim if cal_count <= CAL_TARGET else self.trim & ~(1 << self.cal_bit)
                if self.cal_bit == 0:
                    self.trim = kept
                    self.cal_running = False
                    self.cal_done = True
                else:
                    self.cal_bit -= 1
                    self.trim = kept | (1 << self.cal_bit)
            else:
                self.cal_timer += 1
        elif not self.cal_done and start:
            self.cal_running = True
            self.trim = TRIM_MID
            self.cal_bit = TRIM_BITS - 1
            self.cal_timer = 0
            self.cal_wait = CAL_START_CYCLES

    def view(self, select: int):
        """The store's entry for one N as the read side of the load port shows it."""
        return self.stored_valid[select], self.stored_band[select], self.stored_code[select]

    def start_search(self):
        self.search_bit = 3
        self.search_result = 0
        self.search_phase = 0
        self.band = 1 << 3
        self.linear_acc = CODE_MID << 4
        self.level = 0
        self.saturation = 0
        self.calibrating = True
        self.window_hop = 0
        return SEARCH, 0

    def search_step(self, feedback_total):
        timer = self.timer + 1
        if self.search_phase == 0 and self.timer >= SEARCH_SETTLE - 1:
            self.search_start = feedback_total
            self.search_phase = 1
            timer = 0
        elif self.search_phase == 1 and self.timer >= SEARCH_WINDOW - 1:
            count = (feedback_total - self.search_start) & 0xFF
            bit = 1 << self.search_bit
            if count < COUNT_LIMIT:
                self.search_result |= bit
            self.search_phase = 0
            timer = 0
            if self.search_bit == 0:
                self.band = self.search_result
                return RESTART, 0
            self.search_bit -= 1
            self.band = self.search_result | (1 << self.search_bit)
        return SEARCH, timer

    def start_relock(self):
        select = self.active_select
        if not self.stored_valid[select]:
            return self.start_search()
        self.band = self.stored_band[select]
        self.linear_acc = self.stored_code[select] << 4
        self.level = 0
        self.saturation = 0
        return RESTART, 0

    def measure_step(self, pulse, fast_seen, slow_seen):
        """One frequency run's word against its baseline: step the code, then go on, restart or track."""
        # the ring ran free with the pump behind the cleared PFD, so the word moved by the
        # frequency error alone
        estimate = pulse - self.pulse_first
        out_of_range = abs(pulse) >= PULSE_LIMIT or abs(self.pulse_first) >= PULSE_LIMIT
        if fast_seen or slow_seen:
            self.level = 0
            estimate = -ALIAS_STEP if fast_seen else ALIAS_STEP
        elif out_of_range and abs(estimate) < ALIAS_STEP:
            # A word at either end makes the difference a lower bound of the error. Both at the
            # same end after a restart means the first edge was already out of range, so the
            # ring is that far off in the first word's direction.
            if estimate == 0:
                estimate = -ALIAS_STEP if self.pulse_first < 0 else ALIAS_STEP
            else:
                estimate = -ALIAS_STEP if estimate < 0 else ALIAS_STEP
        trusted = not (fast_seen or slow_seen or out_of_range)
        if not trusted:
            self.level = 0
        self.linear_acc = min(max(self.linear_acc + estimate * (1 << (MEASURE_SHIFT - self.level)), 0), 0xFFFF)
        settled = trusted and abs(estimate) <= SETTLED_LSB

        if self.linear_acc in (0, 0xFFFF) and not settled:
            self.saturation += 1
            if self.saturation >= 2:
                return self.hop()
        else:
            self.saturation = 0

        # the code window is checked only after a search, so a relock never hops
        if settled and self.level == MEASURE_LEVELS - 1:
            main = self.linear_acc >> 8
            direction = (-1 if main < MAIN_LOW and self.band > 0
                         else 1 if main >= MAIN_HIGH and self.band < 15 else 0)
            # a target between two bands' windows would hop back and forth, so a code that
            # asks to go back to the band just left is accepted where it is
            if self.calibrating and direction and direction != -self.window_hop:
                self.window_hop = direction
                return self.hop()
            self.calibrating = False
            return TRACK, 0
        if trusted and abs(estimate) <= LEVEL_UP_LSB and self.level < MEASURE_LEVELS - 1:
            self.level += 1
        # while the phase stays well inside the word's range the next run needs no restart
        if trusted and abs(estimate) <= LEVEL_UP_LSB and abs(pulse) <= CONTINUE_LIMIT:
            return MEASURE, MEASURE_BASELINE - 1
        return RESTART, 0

    def hop(self):
        # one band towards the code's side, keeping the frequency
        code = self.linear_acc >> 4
        self.saturation = 0
        self.level = 0
        high = code >= CODE_MID
        if high and self.band < 15:
            self.band += 1
            code = max(code - BAND_STEP_CODES, 0)
        elif not high and self.band > 0:
            self.band -= 1
            code = min(code + BAND_STEP_CODES, 4095)
        else:
            return FAIL, 0
        self.linear_acc = code << 4
        return RESTART, 0

    def store_active(self, select, band, code):
        if self.stored_valid[select] and self.stored_band[select] == band:
            delta = code - self.stored_code[select]
            for other in range(4):
                if other != select and self.stored_valid[other]:
                    self.stored_band[other], self.stored_code[other] = shifted(
                        self.stored_band[other], self.stored_code[other] + delta)
        self.stored_valid[select] = True
        self.stored_band[select] = band
        self.stored_code[select] = code

    def make_outputs(self) -> Outputs:
        s = self.state
        failed = s == FAIL
        return Outputs(
            en_bias=self.started and not failed,
            en_ring=s in (SEARCH, RESTART, MEASURE, TRACK),
            # behind the cleared PFD the pump only holds vcm where tracking will find it
            en_pump=s in (SEARCH, RESTART, MEASURE, SLEEP, TRACK),
            pfd_clr=s != TRACK or self.clear_hold,
            pfd_clr_late=s != TRACK,
            div_rstb=s in (SEARCH, MEASURE, TRACK),
            sel=self.active_select,
            band=0 if failed else self.band,
            code=0 if failed else (self.integ.code if s == TRACK else self.linear_acc >> 4),
            locked=self.locked_q,
            cal_fail=failed,
            ref_lost=self.release_edges < 2,
            tdc_cal=self.cal_running,
            tdc_trim=self.trim,
        )


def shifted(band, code):
    """A stored code moved by drift, changing band where it leaves the DAC's range."""
    if code > 4095:
        if band < 15:
            return band + 1, max(code - BAND_STEP_CODES, 0)
        return band, 4095
    if code < 0:
        if band > 0:
            return band - 1, min(code + BAND_STEP_CODES, 4095)
        return band, 0
    return band, code


def trimmed_lsb_s(trim: int, lsb_at_mid_s: float = 100e-12) -> float:
    """Stand-in trim law of the quantiser: stage current in proportion to 32 + trim."""
    if not 0 <= trim < 1 << TRIM_BITS:
        raise ValueError(f"trim {trim} out of range")
    return lsb_at_mid_s * (32 + TRIM_MID) / (32 + trim)


def stand_in_cal_count(trim: int, lsb_at_mid_s: float = 100e-12, period_s: float = 20e-9) -> int:
    """Whole LSBs in one reference period at a trim, saturating as the decoder does."""
    return min(int(period_s / trimmed_lsb_s(trim, lsb_at_mid_s)), CAL_COUNT_LIMIT)


class CalibrationSource:
    """cal_count at each edge: the count of the trim that the logic gave CAL_LATENCY_CYCLES edges before."""

    def __init__(self, count_of_trim=stand_in_cal_count, latency: int = CAL_LATENCY_CYCLES):
        self.count_of_trim = count_of_trim
        self.trims = deque([TRIM_MID] * latency, maxlen=latency)

    def count(self) -> int:
        return int(self.count_of_trim(self.trims[0]))

    def applied(self, trim: int):
        self.trims.append(trim)


class LockComparator:
    """lock_cmp: wide when the skew at the PFD exceeds the threshold, held until the next PFD event.

    The PFD makes no event while it is cleared or either clock is missing, so the level holds.
    It starts wide, as the logic's capture flop does.
    """

    def __init__(self, threshold_s: float = LOCK_THRESHOLD_S):
        self.threshold_s = threshold_s
        self.wide = True

    def update(self, observation, pfd_released: bool) -> bool:
        error = observation.pfd_error_s
        if pfd_released and np.isfinite(error):
            self.wide = bool(abs(error) > self.threshold_s)
        return self.wide


class Loop:
    """Controller and plant in the order the logic bench drives them.

    Each step is one reference cycle. The plant runs on the outputs that the
    previous rising edge left, the sampler and PFD words and the comparator's level
    of a reference edge reach the flops one edge later, and the falling-edge capture
    of the feedback count trails the plant by two calls. A write set in store_write
    reaches the store at the next edge.
    """

    def __init__(self, parameters: LoopParameters, n: int = 16,
                 temperature_c: float = 27.0, seed: int = 0,
                 lock_threshold_s: float | None = None, count_of_trim=stand_in_cal_count):
        if n not in SELECT_OF_N:
            raise ValueError(f"N = {n} is not one of 10, 12, 14, 16")
        self.parameters = parameters
        self.plant = Plant(parameters, n, temperature_c, seed)
        self.plant.stop()
        self.controller = Controller()
        self.select = SELECT_OF_N[n]
        self.sr_req = False
        self.cycle_index = 0
        self.running = False
        self.total = 0
        self.totals = [0, 0]
        self.observations = [None, None]
        self.wide_levels = [True, True]
        self.phase_errors = []
        # a threshold given here wins over the parameters' measured one
        if lock_threshold_s is None:
            lock_threshold_s = (LOCK_THRESHOLD_S if parameters.lock_threshold_s is None
                                else parameters.lock_threshold_s)
        self.comparator = LockComparator(lock_threshold_s)
        self.calibration = CalibrationSource(count_of_trim)
        self.store_write = None
        self.pfd_release_s = PFD_RELEASE_S

    def step(self):
        out = self.controller.outputs
        plant = self.plant
        plant.n = N_OF_SELECT[out.sel]
        running = out.en_ring and out.div_rstb
        if running and not self.running:
            plant.restart(plant.n, plant.time_ref - plant.period_ref)
        elif not running and self.running:
            plant.stop()
        self.running = running

        # The PFD is let go pfd_release_s after the rising edge whose outputs this cycle runs on,
        # and a cleared PFD leaves the pump nothing to steer.
        released = not out.pfd_clr_late
        plant.hold_pfd(released, self.pfd_release_s)
        observation = plant.cycle(out.band, out.code, out.en_pump and released)
        self.phase_errors.append(observation.phase_error_s)
        self.total = (self.total + observation.feedback_count) & 0xFF

        wide = self.comparator.update(observation, released and plant.reference_running)

        previous = self.observations[0]
        early = previous.early if previous else False
        pulse = previous.pulse_code if previous else 0
        self.controller.clock(self.select, self.sr_req, early, pulse, self.totals[0],
                              self.calibration.count(), self.wide_levels[0], self.store_write)
        self.calibration.applied(self.controller.outputs.tdc_trim)
        self.store_write = None
        self.observations = [self.observations[1], observation]
        self.wide_levels = [self.wide_levels[1], wide]
        self.totals = [self.totals[1], self.total]
        self.cycle_index += 1
        return observation

    def run(self, cycles: int):
        for _ in range(cycles):
            self.step()


def settle_cycles(phase_errors, start: int, tail: int = SETTLED_TAIL_CYCLES) -> int:
    """Cycles from start until the phase error stays inside the lock window."""
    errors = np.asarray(phase_errors[start:], dtype=float)
    if len(errors) < tail:
        raise ValueError("fewer cycles than the settled tail")
    outside = ~(np.abs(errors) <= LOCK_WINDOW_S)
    if outside[-tail:].any():
        raise NoLock(f"phase error still outside {LOCK_WINDOW_S * 1e12:.0f} ps at the end of the run")
    late = np.flatnonzero(outside)
    return int(late[-1]) + 1 if len(late) else 0


def lock_and_settle(loop: Loop, cycles: int) -> int:
    loop.run(cycles)
    if loop.controller.state == FAIL:
        raise NoLock("calibration failed")
    if not loop.controller.outputs.locked:
        raise NoLock("lock flag not raised")
    return settle_cycles(loop.phase_errors, 0)


def lock_time_us(parameters: LoopParameters, n: int, temperature_c: float = 27.0,
                 seed: int = 0) -> float:
    """Lock from reset: reference cycles until the phase error stays within 50 ps."""
    loop = Loop(parameters, n, temperature_c, seed)
    cycles = lock_and_settle(loop, LOCK_RUN_CYCLES)
    return cycles / parameters.f_ref * 1e6


def relock(loop: Loop, change) -> float:
    """Self-refresh entry, a change while asleep, then exit; time from the exit."""
    loop.sr_req = True
    loop.run(SLEEP_CYCLES)
    change()
    loop.sr_req = False
    start = loop.cycle_index
    loop.run(RELOCK_RUN_CYCLES)
    if not loop.controller.outputs.locked:
        raise NoLock("lock flag not raised after relock")
    return settle_cycles(loop.phase_errors, start) / loop.parameters.f_ref * 1e6


def relock_reachable(parameters: LoopParameters, n: int, frequency_error: float = 0.01,
                     temperature_c: float = 27.0) -> bool:
    """Whether some band and code put the ring at N x f_ref once it has drifted by frequency_error."""
    drifted = temperature_c + frequency_error / parameters.tempco_per_c
    target = n * parameters.f_ref
    return any(parameters.ring_hz(band, 0, drifted) <= target <= parameters.ring_hz(band, 4095, drifted)
               for band in range(len(parameters.band_f0_hz)))


def relock_time_us(parameters: LoopParameters, n: int, frequency_error: float = 0.01,
                   seed: int = 0) -> float:
    """Relock from stored codes that are off by frequency_error (0.01 = ring 1% fast)."""
    loop = Loop(parameters, n, seed=seed)
    lock_and_settle(loop, LOCK_RUN_CYCLES)

    # move the ring by the error at fixed codes, as a temperature change in self-refresh would
    def drift():
        loop.plant.temperature_c += frequency_error / parameters.tempco_per_c

    return relock(loop, drift)


def relock_after_n_change_us(parameters: LoopParameters, seed: int = 0) -> float:
    """Lock at N = 10 and 25 C, change to N = 16, drift to 60 C, return to N = 10."""
    loop = Loop(parameters, 10, temperature_c=25.0, seed=seed)
    lock_and_settle(loop, LOCK_RUN_CYCLES)
    loop.select = SELECT_OF_N[16]
    loop.run(LOCK_RUN_CYCLES)
    if not loop.controller.outputs.locked:
        raise NoLock("no lock at N = 16")
    for temperature in np.linspace(25.0, 60.0, DRIFT_CYCLES):
        loop.plant.temperature_c = float(temperature)
        loop.step()
    loop.select = SELECT_OF_N[10]
    start = loop.cycle_index
    loop.run(RELOCK_RUN_CYCLES)
    if not loop.controller.outputs.locked:
        raise NoLock("lock flag not raised after the return to N = 10")
    return settle_cycles(loop.phase_errors, start) / parameters.f_ref * 1e6
