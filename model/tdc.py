"""Pulse quantiser: raw bits of the cell, the decoder's word and the measured transfer."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from model.plant import MeasuredQuantiser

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

# Reference rising edges from the one on which the logic sets a new trim to the one on which
# cal_count holds a period measured at that trim. The cell measures every other period in
# calibration, from the rise on which the trim changes, and the decoder captures the count at the
# fall after the period's close. The logic's clock-to-output delay at the old trim moves it by
# about one count (cal_latency in the tdc bench). The first period starts only at the rise after
# the one that set cal, so the first count comes CAL_START_CYCLES edges later still.
CAL_LATENCY_CYCLES = 2
CAL_START_CYCLES = 1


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


def load_transfer(result):
    """The sequence model's quantiser from the dict that the tdc bench's transfer() returns (or its JSON)."""
    if isinstance(result, (str, Path)):
        result = json.loads(Path(result).read_text())
    return MeasuredQuantiser(result["lsb_s"], result.get("offset_s", 0.0), result["codes"])
