"""Cycle plant: the analog loop advanced one reference cycle per call."""

from collections import deque
from dataclasses import dataclass, field

import numpy as np

CODE_FULL_SCALE = 4096
PULSE_CODE_LIMIT = 7


def typical_band_f0_hz() -> np.ndarray:
    """Band frequencies at code 0, equal ratios from 457 MHz.

    f0[b] = f0[0] * r**b, with r chosen so that the top band at full scale
    reaches 905 MHz (the schematic's tt range, ring bench).
    """
    low_hz = 457e6
    high_hz = 905e6
    span = 0.30
    ratio = (high_hz / (1 + span) / low_hz) ** (1 / 15)
    return low_hz * ratio ** np.arange(16)


@dataclass
class LoopParameters:
    f_ref: float = 50e6
    beta: float = 0.22
    band_f0_hz: np.ndarray = field(default_factory=typical_band_f0_hz)
    band_span: float = 0.30
    tempco_per_c: float = -2e-4
    pulse_lsb_s: float = 40e-12
    sampler_offset_s: float = 0.0
    restart_error_s: float = 0.0
    latency_cycles: int = 1

    @classmethod
    def typical(cls) -> "LoopParameters":
        return cls()

    def ring_hz(self, band: int, code: int, temperature_c: float) -> float:
        """f = f0[band] * (1 + span * code / 4096) * (1 + tempco * (T - 27))."""
        return (
            self.band_f0_hz[band]
            * (1 + self.band_span * code / CODE_FULL_SCALE)
            * (1 + self.tempco_per_c * (temperature_c - 27.0))
        )


@dataclass
class Observation:
    early: bool
    pulse_code: int
    feedback_count: int
    phase_error_s: float
    ring_hz: float


class Plant:
    """Feedback edges in continuous time around a 50 MHz reference grid.

    Every feedback period is N / f, and the period that follows a PFD pulse
    is shortened by beta * e, which gives e[k+1] = e[k] (1 - beta) + (N / f - T).
    Edges are counted in a window that trails each reference edge by half a
    period, so a locked loop counts exactly one edge per cycle.
    """

    def __init__(self, parameters: LoopParameters, n: int = 16,
                 temperature_c: float = 27.0, seed: int = 0):
        self.parameters = parameters
        self.temperature_c = temperature_c
        self.reference_running = True
        self.random = np.random.default_rng(seed)
        self.period_ref = 1.0 / parameters.f_ref
        self.n = n
        self.time_ref = 0.0
        self.error = 0.0
        self.pending_codes = deque()
        self.restart_pending = False

        # ring starts at an arbitrary phase until the first restart
        self.next_edge = self.random.uniform(0.0, self.period_ref)

    def restart(self, n: int) -> None:
        """Restart ring and divider on the reference edge just passed."""
        self.n = n
        self.error = 0.0
        self.next_edge = self.time_ref + self.parameters.restart_error_s
        self.restart_pending = True

    def cycle(self, band: int, code: int, pump_enable: bool) -> Observation:
        p = self.parameters
        if not 0 <= band < len(p.band_f0_hz):
            raise ValueError(f"band {band} out of range")
        if not 0 <= code < CODE_FULL_SCALE:
            raise ValueError(f"code {code} out of range")

        # code pipeline beyond the decision's own cycle
        self.pending_codes.append((band, code))
        while len(self.pending_codes) > max(p.latency_cycles, 1):
            self.pending_codes.popleft()
        band, code = self.pending_codes[0]

        ring_hz = p.ring_hz(band, code, self.temperature_c)
        period_fb = self.n / ring_hz
        gain = p.beta if (pump_enable and self.reference_running) else 0.0

        # a restart puts the divider's first edge one period after the reference edge
        if self.restart_pending:
            self.next_edge += period_fb
            self.restart_pending = False

        # proportional path shortens the period after the last paired edge
        correction = gain * self.error

        window_start = self.time_ref - self.period_ref / 2
        window_end = window_start + self.period_ref
        self.time_ref += self.period_ref
        count = 0
        step = period_fb - correction
        if self.next_edge > window_end:
            self.next_edge -= correction
        while self.next_edge <= window_end:
            if self.next_edge > window_start:
                count += 1
            self.next_edge += step
            step = period_fb

        # the edge paired with this reference edge is the first after the window
        effective_hz = self.n / (period_fb - correction) if period_fb > correction else np.inf
        if not self.reference_running:
            self.error = 0.0
            return Observation(False, 0, count, float("nan"), effective_hz)

        self.error = self.next_edge - self.time_ref
        pulse_code = int(np.clip(np.round(self.error / p.pulse_lsb_s),
                                 -PULSE_CODE_LIMIT, PULSE_CODE_LIMIT))
        early = self.error + p.sampler_offset_s < 0
        return Observation(bool(early), pulse_code, count, self.error, effective_hz)
