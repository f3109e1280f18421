"""Cycle plant: the analog loop advanced one reference cycle per call."""

from collections import deque
from dataclasses import dataclass, field, replace

import numpy as np

CODE_FULL_SCALE = 4096

# Ring at fixed codes against temperature, over its 27 C frequency (drift deck, schematic, tt)
MEASURED_DRIFT = ((-40.0, 0.9224), (0.0, 0.9803), (27.0, 1.0), (65.0, 1.0126), (105.0, 1.0130))

# DAC full scale over code 0 of a band, from the model bench's code steps (schematic, tt, ss, ff)
DAC_SPAN = {"tt": 0.165, "ss": 0.137, "ff": 0.174}
PULSE_CODE_LIMIT = 127

# Skew of the PFD's steep region near zero, where the model bench measures its slope
PFD_SKEW_S = 20e-12


def pfd_phase(error_s, gain, skew_s=PFD_SKEW_S):
    """The error that the PFD and pump deliver as charge, in seconds of Ip.

    Within skew_s of zero the measured slope is gain. Beyond it each further second counts once,
    so the extra charge near zero stays a fixed offset of (gain - 1) skew_s.
    """
    if abs(error_s) <= skew_s:
        return gain * error_s
    return error_s + np.sign(error_s) * (gain - 1) * skew_s


def typical_band_f0_hz() -> np.ndarray:
    """Band frequencies at code 0, equal ratios from 457 MHz.

    f0[b] = f0[0] * r**b, with r chosen so that the top band at full scale
    reaches 905 MHz (the schematic's tt range, ring bench).
    """
    low_hz = 457e6
    high_hz = 905e6
    span = DAC_SPAN["tt"]
    ratio = (high_hz / (1 + span) / low_hz) ** (1 / 15)
    return low_hz * ratio ** np.arange(16)


def planned_band_f0_hz() -> np.ndarray:
    """Band frequencies at code 0 at tt for the resized ring, equal ratios.

    The ring is being resized to reach 1 GHz at ss and 400 MHz at ff, and the
    corners scale the bands by 0.8 and 1.2, so at tt the bands run from 333 MHz
    at code 0 of band 0 to 1250 MHz at full scale of band 15.
    """
    low_hz = 400e6 / 1.2
    high_hz = 1000e6 / 0.8
    span = DAC_SPAN["tt"]
    ratio = (high_hz / (1 + span) / low_hz) ** (1 / 15)
    return low_hz * ratio ** np.arange(16)


@dataclass
class LoopParameters:
    f_ref: float = 50e6
    beta: float = 0.22
    pfd_gain: float = 1.0
    pfd_skew_s: float = PFD_SKEW_S
    band_f0_hz: np.ndarray = field(default_factory=typical_band_f0_hz)
    band_span: float = DAC_SPAN["tt"]
    tempco_per_c: float = -2e-4
    drift: tuple = ()
    pulse_lsb_s: float = 100e-12
    # measured tdc transfer (time -> word), in place of rounding at pulse_lsb_s
    quantiser: object = None
    # lock comparator: wide is raised beyond this skew at the PFD's inputs. The model bench gives the
    # lower sign of its own corner's lock_cmp run; this is tt's (schematic, commit e507b5a).
    lock_threshold_s: float = 42.81e-12
    sampler_offset_s: float = 0.0
    restart_error_s: float = 0.0
    latency_cycles: int = 1
    feedback_high_ring_cycles: float = 2.0
    proportional_range: float = 0.10

    @classmethod
    def typical(cls) -> "LoopParameters":
        return cls()

    @classmethod
    def corner(cls, name: str) -> "LoopParameters":
        """tt, ss and ff of the resized ring: beta 0.22, 0.17, 0.29, bands scaled by 1, 0.8, 1.2,
        and the DAC's span at each corner."""
        settings = {"tt": (0.22, 1.0), "ss": (0.17, 0.8), "ff": (0.29, 1.2)}
        if name not in settings:
            raise ValueError(f"unknown corner {name!r}")
        beta, scale = settings[name]
        return cls(beta=beta, band_f0_hz=planned_band_f0_hz() * scale, band_span=DAC_SPAN[name])

    def with_changes(self, **changes) -> "LoopParameters":
        return replace(self, **changes)

    def ring_hz(self, band: int, code: int, temperature_c: float) -> float:
        """f = f0[band] * (1 + span * code / 4096) * (1 + tempco * (T - 27)).

        A drift table of (temperature, frequency over its 27 C value) pairs, when given, replaces
        the straight line in temperature.
        """
        if self.drift:
            temperatures, ratios = zip(*self.drift)
            factor = float(np.interp(temperature_c, temperatures, ratios))
        else:
            factor = 1 + self.tempco_per_c * (temperature_c - 27.0)
        return self.band_f0_hz[band] * (1 + self.band_span * code / CODE_FULL_SCALE) * factor


@dataclass
class Observation:
    early: bool
    pulse_code: int
    feedback_count: int
    phase_error_s: float
    ring_hz: float
    feedback_edges: tuple = ()
    feedback_high_s: float = 0.0
    wide: bool = True
    # feedback minus reference as the PFD pairs them, which is phase_error_s unless given
    pfd_error_s: float | None = None

    def __post_init__(self):
        if self.pfd_error_s is None:
            self.pfd_error_s = self.phase_error_s


class Plant:
    """Feedback edges in continuous time around a 50 MHz reference grid.

    Every feedback period is N / f, and the period that follows a PFD pulse
    is shortened by beta * P(e), which gives e[k+1] = e[k] - beta P(e[k]) + (N / f - T).
    P is the PFD and pump's measured transfer (pfd_phase): slope pfd_gain within
    pfd_skew_s of zero and 1 beyond, so a pull-in error of a few ns is corrected
    at beta and a settled one at beta times the slope near zero.
    Edges are counted in a window that trails each reference edge by half a
    period, so a locked loop counts exactly one edge per cycle. The sampler
    reads the level of fb at the reference edge, and fb stays high for a few
    ring cycles only, so a feedback edge far ahead of the reference reads late.

    The PFD pairs edges in turn from its release: the first feedback edge after
    the clear is let go goes with the first reference edge after it. A feedback
    edge late on a reference edge that passed just before the release is paired
    with the next one, a period off, and the PFD drives the pump that way until
    the ring has slipped a whole period. The proportional path moves the ring by
    at most proportional_range, so such a slip takes many cycles. Until a release
    is given the PFD pairs as the window does.
    """

    def __init__(self, parameters: LoopParameters, n: int = 16,
                 temperature_c: float = 27.0, seed: int = 0):
        if n not in (10, 12, 14, 16):
            raise ValueError(f"N = {n} is not one of 10, 12, 14, 16")
        self.parameters = parameters
        self.temperature_c = temperature_c
        self.reference_running = True
        self.random = np.random.default_rng(seed)
        self.period_ref = 1.0 / parameters.f_ref
        self.n = n
        self.time_ref = 0.0
        self.error = 0.0
        self.pfd_error = 0.0
        self.pending_codes = deque()
        self.restart_pending = False
        self.last_edge = -np.inf
        self.stopped = False
        self.edge_index = 0
        self.reference_index = 0
        self.pfd_release_s = None
        self.pfd_offset = None
        # whether the PFD was running at the last compared edge, so that its pulse drives the pump
        self.pfd_seen = True

        # ring starts at an arbitrary phase until the first restart
        self.next_edge = self.random.uniform(0.0, self.period_ref)

    def restart(self, n: int, at_s: float | None = None) -> None:
        """Restart ring and divider on a reference edge (by default the one just passed)."""
        if n not in (10, 12, 14, 16):
            raise ValueError(f"N = {n} is not one of 10, 12, 14, 16")
        self.n = n
        self.error = 0.0
        self.pfd_error = 0.0
        start = self.time_ref if at_s is None else at_s
        self.next_edge = start + self.parameters.restart_error_s
        self.restart_pending = True
        self.stopped = False

    def release_pfd(self, at_s: float) -> None:
        """The PFD's clear let go at at_s, after the last compared edge and before the next."""
        if not self.time_ref < at_s <= self.time_ref + self.period_ref:
            raise ValueError(f"a release at {at_s:.4g} s is outside the cycle after {self.time_ref:.4g} s")
        self.pfd_release_s = at_s
        self.pfd_offset = None

    def hold_pfd(self, released: bool, release_s: float) -> None:
        """The PFD's clear for the next cycle: a newly released PFD is let go release_s after the
        last compared edge."""
        if not released:
            self.clear_pfd()
        elif self.pfd_release_s is None:
            self.release_pfd(self.time_ref + release_s)

    def clear_pfd(self) -> None:
        self.pfd_release_s = None
        self.pfd_offset = None
        self.pfd_seen = False

    def stop(self) -> None:
        """Ring or divider held: no feedback edges until the next restart."""
        self.stopped = True
        self.error = 0.0
        self.pfd_error = 0.0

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

        # with no reference the PFD sees only feedback edges and pulls the ring down
        if pump_enable and not self.reference_running:
            ring_hz *= 1 - p.proportional_range
        period_fb = self.n / ring_hz
        high_s = p.feedback_high_ring_cycles / ring_hz
        # the edge before a release came under the clear and gave the pump no pulse
        gain = p.beta if (pump_enable and self.reference_running and self.pfd_seen) else 0.0

        window_start = self.time_ref - self.period_ref / 2
        window_end = window_start + self.period_ref
        self.time_ref += self.period_ref
        self.reference_index += 1
        if self.stopped:
            return Observation(False, 0, 0, float("nan"), ring_hz, (), high_s)

        # a restart puts the divider's first edge one period after the reference edge
        if self.restart_pending:
            self.next_edge += period_fb
            self.restart_pending = False

        # proportional path shortens the period after the last paired edge, by at most its range
        correction = gain * pfd_phase(self.pfd_error, p.pfd_gain, p.pfd_skew_s)
        correction = float(np.clip(correction, -p.proportional_range * period_fb, p.proportional_range * period_fb))

        count = 0
        edges = []
        passed = []
        step = period_fb - correction
        if self.next_edge > window_end:
            self.next_edge -= correction
        while self.next_edge <= window_end:
            if self.next_edge > window_start:
                count += 1
                edges.append(self.next_edge)
            passed.append((self.edge_index, self.next_edge))
            self.last_edge = self.next_edge
            self.next_edge += step
            self.edge_index += 1
            step = period_fb

        # the edge paired with this reference edge is the first after the window
        effective_hz = self.n / (period_fb - correction) if period_fb > correction else np.inf
        if not self.reference_running:
            # the PFD sees feedback edges alone, so the pairing of its release is lost
            self.pfd_release_s = None
            self.pfd_offset = None
            self.error = 0.0
            self.pfd_error = 0.0
            return Observation(False, 0, count, float("nan"), effective_hz, tuple(edges), high_s)

        self.error = self.next_edge - self.time_ref
        self.pair_pfd(passed, period_fb)
        if self.pfd_release_s is not None:
            self.pfd_seen = self.pfd_release_s < self.time_ref
        if p.quantiser is None:
            pulse_code = int(np.clip(np.round(self.error / p.pulse_lsb_s),
                                     -PULSE_CODE_LIMIT, PULSE_CODE_LIMIT))
        else:
            pulse_code = int(p.quantiser(self.error))
        early = self.feedback_high_at(self.time_ref - p.sampler_offset_s, period_fb, high_s)
        wide = bool(abs(self.pfd_error) > p.lock_threshold_s)
        return Observation(early, pulse_code, count, self.error, effective_hz, tuple(edges), high_s, wide,
                           self.pfd_error)

    def pair_pfd(self, passed, period_fb):
        """The PFD's own error at this reference edge, from the pairing that its release set.

        The window pairs this reference edge with next_edge. The PFD pairs it with the edge
        pfd_offset places after the reference edge's own count. Once the paired edges would be a
        whole period apart, a second edge of the leading input comes while the PFD's pulse is
        already high and is swallowed, so the pairing returns to the window's. The edge after
        next_edge is taken at the present period, before the correction that it will get.
        """
        if self.pfd_release_s is not None and self.pfd_offset is None:
            following = [*passed, (self.edge_index, self.next_edge)]
            first = next((index for index, time in following if time > self.pfd_release_s), self.edge_index + 1)
            self.pfd_offset = first - self.reference_index
        if self.pfd_offset is None:
            self.pfd_error = self.error
            return
        lag = self.edge_index - (self.reference_index + self.pfd_offset)
        if lag >= 1:
            error = self.last_edge - self.time_ref
        elif lag <= -1:
            error = self.next_edge + period_fb - self.time_ref
        else:
            error = self.error
        if abs(lag) > 1 or abs(error) >= self.period_ref:
            self.pfd_offset += lag
            error = self.error
        self.pfd_error = error

    def feedback_high_at(self, instant: float, period_fb: float, high_s: float) -> bool:
        """Level of fb at an instant, from the last rising edge at or before it."""
        rising = self.last_edge
        edge = self.next_edge
        while edge <= instant:
            rising = edge
            edge += period_fb
        return bool(instant - rising < high_s) if rising <= instant else False


class MeasuredQuantiser:
    """The tdc's word from its measured transfer.

    A time within one LSB of a measured delay takes the word of the nearest one. Elsewhere, which
    includes the gaps between the bench's range points, the word comes from the fitted line
    (lsb_s and offset_s), saturating at +-127. The codes are (delay_s, word) pairs from the tdc
    bench at this corner.
    """

    def __init__(self, lsb_s: float, offset_s: float, codes):
        pairs = sorted((float(delay), int(word)) for delay, word in codes)
        if not np.isfinite(lsb_s) or lsb_s <= 0 or not np.isfinite(offset_s):
            raise ValueError(f"a tdc transfer needs a positive LSB and a finite offset, got {lsb_s!r}, {offset_s!r}")
        if len(pairs) < 2:
            raise ValueError("a tdc transfer needs at least two measured codes")
        self.lsb_s = float(lsb_s)
        self.offset_s = float(offset_s)
        self.delays = np.array([delay for delay, _ in pairs])
        # a word out of order is kept as measured, because the loop reads it so
        self.words = np.array([word for _, word in pairs])

    def __call__(self, error_s: float | None) -> int:
        # no feedback edge in the window
        if error_s is None:
            return PULSE_CODE_LIMIT
        index = int(np.clip(np.searchsorted(self.delays, error_s), 1, len(self.delays) - 1))
        nearer = index if self.delays[index] - error_s < error_s - self.delays[index - 1] else index - 1
        if abs(self.delays[nearer] - error_s) <= self.lsb_s:
            word = self.words[nearer]
        else:
            word = np.round((error_s - self.offset_s) / self.lsb_s)
        return int(np.clip(word, -PULSE_CODE_LIMIT, PULSE_CODE_LIMIT))
