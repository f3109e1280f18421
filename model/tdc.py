"""Pulse quantiser: raw bits of the cell, the decoder's word and the measured transfer."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STAGES = 5
STEPS_PER_LAP = 2 * STAGES
LAP_BITS = 6
TAPS = STAGES
TRIM_BITS = 6
WORD_LIMIT = 127
CAL_LIMIT = 511
CAL_TARGET = 200
T_REF = 20e-9
LSB_NOMINAL = T_REF / CAL_TARGET

# Reference rising edges from the one on which the logic sets tdc_cal or a new trim to the one on
# which cal_count holds a period measured at that trim. The cell measures every other period in
# calibration, from the rise on which the trim changes, and the decoder captures the count at the
# fall after the period's close. The logic's clock-to-output delay at the old trim moves it by less
# than one count (cal_latency in the tdc bench).
CAL_LATENCY_CYCLES = 2


@dataclass(frozen=True)
class Raw:
    """The cell's outputs as the decoder samples them at a reference falling edge."""

    seen: int           # a feedback edge came in the window (normal mode)
    first: int          # feedback before reference (normal), second reference edge (calibration)
    lapn: int           # inverted lap count, LAP_BITS wide
    tap: int            # tap[0] is s0, tap[i] is s_i inverted for i >= 1

    def bits(self):
        """As the decoder's raw input: {seen, first, lapn[5:0], tap[4:0]}."""
        return (self.seen << (1 + LAP_BITS + TAPS)) | (self.first << (LAP_BITS + TAPS)) \
            | (self.lapn << TAPS) | self.tap

    @classmethod
    def from_bits(cls, value):
        return cls(seen=(value >> (1 + LAP_BITS + TAPS)) & 1, first=(value >> (LAP_BITS + TAPS)) & 1,
                   lapn=(value >> TAPS) & ((1 << LAP_BITS) - 1), tap=value & ((1 << TAPS) - 1))


def ring_state(steps):
    """Node levels s_0..s_4 after a number of steps from the reset state (0, 1, 0, 1, 0)."""
    phase = steps % STEPS_PER_LAP
    if phase <= STAGES:
        unfolded = [1 if i < phase else 0 for i in range(STAGES)]
    else:
        unfolded = [1 if i >= phase - STAGES else 0 for i in range(STAGES)]
    return [level ^ (i & 1) for i, level in enumerate(unfolded)]


def encode_steps(steps, seen=1, first=0):
    steps = int(steps)
    if steps < 0:
        raise ValueError("a step count is never negative")
    laps = (steps + STEPS_PER_LAP - 1) // STEPS_PER_LAP
    state = ring_state(steps)
    tap = state[0] | sum((1 - level) << i for i, level in enumerate(state) if i)
    return Raw(seen=seen, first=first, lapn=~laps & ((1 << LAP_BITS) - 1), tap=tap)


def encode(delay, lsb=LSB_NOMINAL, offset=0.0):
    """Raw bits for a feedback edge delay seconds after the reference edge (None: no feedback edge)."""
    if delay is None:
        return encode_steps(round(T_REF / 2 / lsb), seen=0, first=0)
    steps = math.floor(abs(delay - offset) / lsb + 0.5)
    return encode_steps(steps, seen=1, first=int(delay - offset < 0))


def encode_cal(period=T_REF, lsb=LSB_NOMINAL):
    return encode_steps(math.floor(period / lsb + 0.5), seen=0, first=1)


def steps_of(raw):
    """Ring steps from the lap count and the tap pattern, as rtl/tdc_decode.sv forms them."""
    levels = [(raw.tap >> i) & 1 for i in range(TAPS)]
    unfolded = [levels[0]] + [(1 - levels[i]) ^ (i & 1) for i in range(1, TAPS)]
    ones = sum(unfolded)
    if unfolded[0]:
        phase = ones
    else:
        phase = 0 if ones == 0 else STEPS_PER_LAP - ones
    laps = ~raw.lapn & ((1 << LAP_BITS) - 1)
    if phase == 0:
        return STEPS_PER_LAP * laps
    if laps == 0:
        return phase
    return STEPS_PER_LAP * (laps - 1) + phase


def decode(raw):
    """The signed word of one window in normal mode."""
    if not raw.seen:
        return WORD_LIMIT
    steps = min(steps_of(raw), WORD_LIMIT)
    return -steps if raw.first else steps


def decode_cal(raw):
    """cal_count as the decoder gives it: a period that has not closed reads as full scale."""
    if not raw.first:
        return CAL_LIMIT
    return min(steps_of(raw), CAL_LIMIT)


class Transfer:
    """Word against delay at one corner, as the tdc bench measured it."""

    def __init__(self, delays, words, lsb, offset=0.0, trim=None):
        order = np.argsort(delays)
        self.delays = np.asarray(delays, dtype=float)[order]
        self.words = np.asarray(words, dtype=int)[order]
        self.lsb = float(lsb)
        self.offset = float(offset)
        self.trim = trim
        if self.delays.size < 2 or not np.all(np.isfinite(self.delays)) or self.lsb <= 0:
            raise ValueError("a transfer needs two or more finite points and a positive LSB")

    @classmethod
    def ideal(cls, lsb=LSB_NOMINAL, offset=0.0):
        delays = np.arange(-WORD_LIMIT - 1, WORD_LIMIT + 2) * lsb + offset
        return cls(delays, [decode(encode(delay, lsb, offset)) for delay in delays], lsb, offset)

    @classmethod
    def from_bench(cls, result):
        """From the dict that scripts/tdc_bench.py's transfer() returns (or its JSON)."""
        if isinstance(result, (str, Path)):
            result = json.loads(Path(result).read_text())
        codes = result["codes"]
        return cls([delay for delay, _ in codes], [word for _, word in codes], result["lsb_s"],
                   result.get("offset_s", 0.0), result.get("trim"))

    def __call__(self, delay):
        """The word for one delay: the measured codes inside their span, the fitted line outside."""
        if delay is None:
            return WORD_LIMIT
        if self.delays[0] <= delay <= self.delays[-1]:
            index = int(np.searchsorted(self.delays, delay))
            if index == 0:
                return int(self.words[0])
            before, after = self.delays[index - 1], self.delays[index]
            return int(self.words[index - 1] if delay - before < after - delay else self.words[index])
        steps = math.floor(abs(delay - self.offset) / self.lsb + 0.5)
        return int(math.copysign(min(steps, WORD_LIMIT), delay - self.offset)) if steps else 0


def load_transfer(result):
    """The model bench's quantiser from the tdc bench's transfer dict."""
    return Transfer.from_bench(result)
