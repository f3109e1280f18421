"""Phase error after a phase or reference frequency step, cycle by cycle, for the comparison with
the closed loop on transistors."""

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from model.plant import pfd_phase
from model.sequence import PULL_IN_CYCLES, PULL_IN_LSB, PULSE_LIMIT, IntegPath

PULSE_LSB_S = 40e-12


class StepError(ValueError):
    pass


@dataclass
class History:
    """A transistor run from its load edge up to the edge that the model starts from.

    errors holds the phase error at each edge before the start. early and stepped hold, for each
    edge up to and including the start, the sampler's decision that the logic read there and
    whether the integral path moved there.
    """
    errors: Sequence[float]
    early: Sequence[bool]
    stepped: Sequence[bool]


@dataclass
class Record:
    errors: np.ndarray
    early: np.ndarray
    stepped: np.ndarray
    codes: np.ndarray


class PullIn:
    """rtl/pull_in.sv: after the load the integral path waits until the PFD word is within lsb,
    or for at most `limit` cycles."""

    def __init__(self, lsb, limit):
        self.lsb = lsb
        self.limit = limit
        self.waiting = False
        self.cycles = 0

    def clock(self, arm, track, word):
        """One reference edge; returns the integral path's enable there."""
        done = abs(word) <= self.lsb or self.cycles >= self.limit - 1
        enable = not (self.waiting and not done)
        waiting = arm or (self.waiting and not (track and done))
        if arm:
            self.cycles = 0
        elif track:
            self.cycles = min(self.cycles + 1, 63) if waiting else 0
        self.waiting = waiting
        return enable

    def replay(self, arm, enabled):
        """One edge of a run whose enable is known."""
        if arm:
            self.waiting, self.cycles = True, 0
        elif enabled:
            self.waiting, self.cycles = False, 0
        elif self.waiting:
            self.cycles = min(self.cycles + 1, 63)


def pulse_word(error_s, lsb_s=PULSE_LSB_S):
    """The PFD word of an error: rounded to the nearest LSB, halves away from zero, saturating."""
    steps = error_s / lsb_s
    word = int(math.copysign(math.floor(abs(steps) + 0.5), steps))
    return max(-PULSE_LIMIT, min(PULSE_LIMIT, word))


def simulate(beta, kernel, ring_hz, n, hz_per_code, preset_code, load_step, initial_error_s,
             reference_period_s, cycles, pfd_gain=1.0, skew_s=20e-12, history=None,
             pull_in_lsb=PULL_IN_LSB, pull_in_cycles=PULL_IN_CYCLES):
    """The loop from its start edge for `cycles` reference cycles, as a Record from the start edge on.

    The ring runs at ring_hz at the preset code, each code away from it moves it by hz_per_code,
    and the reference edges come every reference_period_s. A correction measured on edge k moves
    edge k+1+m by beta h[m] of it. The integral path is integ_path: its decision of edge k is
    captured at edge k+1 and reaches the DAC at edge k+2.

    Without a history the start edge is the first compared edge of a restart. The path loads the
    preset there at load_step, and the pull-in rule holds it until the PFD word (the error of the
    edge before, in 40 ps steps) is within pull_in_lsb, or for at most pull_in_cycles. With a
    history, the path, the rule and the filter's memory are replayed from its edges first.
    """
    kernel = np.asarray(kernel, dtype=float)
    if kernel.ndim != 1 or kernel.size == 0 or not np.all(np.isfinite(kernel)) or kernel.sum() <= 0:
        raise StepError("the kernel must be a non-empty list of finite numbers with a positive sum")
    kernel = kernel / kernel.sum()
    for name, value in (("beta", beta), ("ring_hz", ring_hz), ("reference_period_s", reference_period_s)):
        if not np.isfinite(value) or value <= 0:
            raise StepError(f"{name} must be positive and finite, got {value!r}")
    if cycles < 1:
        raise StepError(f"cycles must be at least 1, got {cycles}")

    path = IntegPath()
    rule = PullIn(pull_in_lsb, pull_in_cycles)
    if history is None:
        past, early, stepped = [], [False], [False]
    else:
        past = [float(one) for one in history.errors]
        early = [bool(one) for one in history.early]
        stepped = [bool(one) for one in history.stepped]
        if len(early) != len(past) + 1 or len(stepped) != len(past) + 1:
            raise StepError(f"a history of {len(past)} errors needs {len(past) + 1} decisions and "
                            f"steps, got {len(early)} and {len(stepped)}")
        if not all(np.isfinite(past)):
            raise StepError("a phase error of the history is not finite")
    for index in range(len(past) + 1):
        load = index == 0
        path.clock(stepped[index] and not load, load, preset_code, load_step, early[index])
        rule.replay(load, stepped[index])

    errors = past + [float(initial_error_s)]
    delivered = [pfd_phase(one, pfd_gain, skew_s) for one in errors]
    codes = [path.code]
    start = len(past)
    for k in range(start, start + cycles):
        # ring period over this cycle, from the code that the DAC holds after edge k
        frequency = ring_hz + hz_per_code * (path.code - preset_code)
        correction = beta * sum(share * delivered[k - index]
                                for index, share in enumerate(kernel) if k - index >= 0)
        next_error = errors[k] + n / frequency - reference_period_s - correction
        enable = rule.clock(False, True, pulse_word(errors[k]))
        path.clock(enable, False, 0, 0, errors[k] < 0)
        errors.append(next_error)
        delivered.append(pfd_phase(next_error, pfd_gain, skew_s))
        early.append(errors[k] < 0)
        stepped.append(enable)
        codes.append(path.code)
    return Record(np.array(errors[start:]), np.array(early[start:]), np.array(stepped[start:]),
                  np.array(codes))


def ring_frequency(beta, kernel, n, hz_per_code, preset_code, load_step, reference_period_s, history,
                   pfd_gain=1.0, skew_s=20e-12):
    """The ring's frequency at the preset code over a history's cycles, as simulate would need it
    to repeat them: the mean over its cycles of what each cycle's error change leaves once the
    model's own correction and the integral path's codes are taken out."""
    kernel = np.asarray(kernel, dtype=float)
    kernel = kernel / kernel.sum()
    errors = [float(one) for one in history.errors]
    if len(errors) < 2 or not all(np.isfinite(errors)):
        raise StepError(f"a history of {len(errors)} errors holds no whole cycle")
    delivered = [pfd_phase(one, pfd_gain, skew_s) for one in errors]
    path = IntegPath()
    readings = []
    for k in range(len(errors) - 1):
        path.clock(bool(history.stepped[k]) and k > 0, k == 0, preset_code, load_step, bool(history.early[k]))
        correction = beta * sum(share * delivered[k - index]
                                for index, share in enumerate(kernel) if k - index >= 0)
        period = reference_period_s + errors[k + 1] - errors[k] + correction
        readings.append(n / period - hz_per_code * (path.code - preset_code))
    return float(np.mean(readings))


def response(*args, **settings):
    """Phase errors e[0] .. e[cycles] from the start edge on (see simulate)."""
    return simulate(*args, **settings).errors


def error_pct(model_errors, transistor_errors):
    """rms difference of the two sequences after their shared first error, as a share of the
    transistors' rms over the same cycles."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.shape != transistor_errors.shape or model_errors.size < 2:
        raise StepError(f"sequences of {model_errors.size} and {transistor_errors.size} errors can't be compared")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise StepError("a phase error is not finite")
    reference = np.sqrt(np.mean(transistor_errors[1:] ** 2))
    if reference <= 0:
        raise StepError("the transistors' phase errors are all zero")
    return float(100 * np.sqrt(np.mean((model_errors[1:] - transistor_errors[1:]) ** 2)) / reference)
