"""Tangential impulse sensitivity function (ISF) of an oscillator from its steady-state waveforms.

The tangential form takes a kick's phase shift as its component along the orbit's tangent, in the
metric of the stored energy. It neglects amplitude-to-phase coupling, and every phase noise figure
made from it is an estimate from simulated sensitivities and device noise.
"""

from dataclasses import dataclass

import numpy as np

CAVEAT = ("tangential ISF, amplitude-to-phase coupling neglected; phase noise is an estimate "
          "from simulated sensitivities and device noise")


class WaveformError(ValueError):
    pass


@dataclass
class Orbit:
    """One cycle of the limit cycle on a uniform phase grid, phase 0 at a rising mid-crossing of
    the first state."""

    phase: np.ndarray
    states: np.ndarray
    period: float
    mismatch: float

    @property
    def frequency(self):
        return 1.0 / self.period

    def slope(self, harmonics=64):
        """d(state)/d(phase), taken in the frequency domain with the harmonics above `harmonics` cut."""
        samples = self.phase.size
        spectrum = np.fft.rfft(self.states, axis=1)
        order = np.arange(spectrum.shape[1])
        spectrum = spectrum * (1j * order) * (order <= harmonics)
        return np.fft.irfft(spectrum, n=samples, axis=1)


# Input checks

def _trace(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise WaveformError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 8:
        raise WaveformError(f"{name} has {array.size} points")
    if length is not None and array.size != length:
        raise WaveformError(f"{name} has {array.size} points, the time axis {length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise WaveformError(f"{name} holds {array[bad[0]]} at index {bad[0]}")
    return array


def _rising(time, values, level):
    below, above = values[:-1], values[1:]
    hits = np.flatnonzero((below < level) & (above >= level))
    fraction = (level - below[hits]) / (above[hits] - below[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


# Steady-state orbit

def orbit(time, waves, cycles=4, samples=1024, tolerance=0.02):
    """Fold the last `cycles` cycles of a settled record onto one cycle.

    waves holds one trace per state (node voltages, or a branch current of an inductor). Each
    cycle is resampled on the phase grid, and the cycles must agree within `tolerance` of each
    state's peak-to-peak swing, otherwise the record is not periodic.
    """
    if waves is None or len(waves) == 0:
        raise WaveformError("no waveform given")
    time = _trace("time", time)
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not increasing")
    states = np.array([_trace(f"state {index}", wave, time.size) for index, wave in enumerate(waves)])

    # phase reference on the first state
    reference = states[0]
    swing = np.ptp(states, axis=1)
    if np.any(swing <= 0):
        raise WaveformError(f"state {int(np.argmin(swing))} is flat")
    tail = reference[time >= time[-1] - 0.5 * (time[-1] - time[0])]
    level = 0.5 * (tail.max() + tail.min())
    crossings = _rising(time, reference, level)
    if crossings.size < cycles + 1:
        raise WaveformError(f"{crossings.size} rising crossings of state 0, {cycles + 1} needed")
    crossings = crossings[-(cycles + 1):]
    periods = np.diff(crossings)
    period = float(np.mean(periods))
    if np.ptp(periods) > tolerance * period:
        raise WaveformError(f"not periodic: cycle lengths spread {np.ptp(periods) / period:.2%}")
    if np.median(np.diff(time[time >= crossings[0]])) > period / 50:
        raise WaveformError("fewer than 50 samples per cycle")

    # resample every cycle and compare
    phase = 2 * np.pi * np.arange(samples) / samples
    folded = np.empty((cycles, states.shape[0], samples))
    for k in range(cycles):
        at = crossings[k] + phase / (2 * np.pi) * periods[k]
        folded[k] = [np.interp(at, time, state) for state in states]
    mean = folded.mean(axis=0)
    spread = np.max(np.sqrt(np.mean((folded - mean) ** 2, axis=2)), axis=0) / swing
    if np.max(spread) > tolerance:
        raise WaveformError(f"not periodic: cycles differ by {np.max(spread):.2%} of the swing")
    return Orbit(phase, mean, period, float(np.max(spread)))


# Tangential ISF

def _capacitance(weights, count):
    matrix = np.asarray(weights, dtype=float)
    if matrix.ndim == 1:
        matrix = np.diag(matrix)
    if matrix.shape != (count, count):
        raise WaveformError(f"capacitance has shape {matrix.shape}, {count} states")
    if not np.all(np.isfinite(matrix)) or np.any(np.diag(matrix) <= 0):
        raise WaveformError("capacitance must be finite with a positive diagonal")
    if not np.allclose(matrix, matrix.T, rtol=1e-6, atol=0):
        raise WaveformError("capacitance matrix is not symmetric")
    if np.min(np.linalg.eigvalsh(matrix)) <= 0:
        raise WaveformError("capacitance matrix is not positive definite")
    return matrix


def charge_amplitude(orbit, capacitance):
    """q_max of each state: its own capacitance times half its peak-to-peak swing."""
    matrix = _capacitance(capacitance, orbit.states.shape[0])
    return np.diag(matrix) * 0.5 * np.ptp(orbit.states, axis=1)


def tangential_isf(orbit, capacitance, harmonics=64):
    """Gamma of each state over the phase grid, shape (states, samples).

    A charge q into node i moves the state by dx = q C^-1 e_i. Its part along the tangent
    s' = ds/dphase in the metric <a, b> = a^T C b is a phase shift of

        dphi = <dx, s'> / <s', s'> = q s_i' / (s'^T C s')

    so Gamma_i = q_max,i s_i' / (s'^T C s'). C is the capacitance matrix (a vector for a
    diagonal one). An inductor's branch current enters as a state whose weight is its inductance.
    """
    matrix = _capacitance(capacitance, orbit.states.shape[0])
    slope = orbit.slope(harmonics)
    energy = np.einsum("im,ij,jm->m", slope, matrix, slope)
    if np.min(energy) <= 1e-9 * np.max(energy):
        raise WaveformError("the orbit stops: the tangent vanishes somewhere on the cycle")
    return charge_amplitude(orbit, matrix)[:, None] * slope / energy


def gamma_rms(gamma):
    return np.sqrt(np.mean(np.asarray(gamma) ** 2, axis=-1))


def gamma_dc(gamma):
    return np.mean(np.asarray(gamma), axis=-1)


# ISF sampled by charge kicks

def sampled_isf(phases, values, grid):
    """A measured ISF (Gamma at scattered phases, rad) interpolated periodically onto `grid`."""
    phases = _trace("kick phases", phases)
    values = _trace("kick Gamma", values, phases.size)
    wrapped = np.mod(phases, 2 * np.pi)
    order = np.argsort(wrapped)
    largest_gap = np.max(np.diff(np.concatenate([wrapped[order], wrapped[order][:1] + 2 * np.pi])))
    if largest_gap > np.pi / 4:
        raise WaveformError(f"the kicks leave a gap of {np.degrees(largest_gap):.0f} degrees in the cycle")
    return np.interp(grid, wrapped[order], values[order], period=2 * np.pi)


def lags(orbit):
    """Phase (rad) by which each state lags the first, from the peak of their circular correlation."""
    centred = orbit.states - orbit.states.mean(axis=1, keepdims=True)
    spectra = np.fft.rfft(centred, axis=1)
    correlation = np.fft.irfft(spectra * np.conj(spectra[0]), n=orbit.phase.size, axis=1)
    return orbit.phase[np.argmax(correlation, axis=1)]


def shifted(gamma, lag, phase):
    """Gamma(x - lag) on the same phase grid, for a node that repeats the first one `lag` later."""
    return np.interp(np.mod(phase - lag, 2 * np.pi), phase, gamma, period=2 * np.pi)


# Phase noise from the ISF and the node noise currents

def _on_grid(values, phase):
    """Periodic linear interpolation of K samples, taken at phases 2 pi k / K, onto `phase`."""
    values = np.asarray(values, dtype=float)
    count = values.shape[-1]
    points = 2 * np.pi * np.arange(count + 1) / count
    closed = np.concatenate([values, values[..., :1]], axis=-1)
    if closed.ndim == 1:
        return np.interp(phase, points, closed)
    return np.array([np.interp(phase, points, row) for row in closed])


@dataclass
class PhaseNoise:
    """Single-sideband phase noise of a free-running oscillator, white and flicker parts."""

    white: np.ndarray             # per node, 1/s^2/Hz: mean of (Gamma/q_max)^2 S_white over the cycle
    flicker: np.ndarray           # per node and frequency, 1/s^2/Hz: (mean of (Gamma/q_max) sqrt(S_flicker))^2
    frequencies: np.ndarray
    caveat: str = CAVEAT

    def flicker_density(self, offsets):
        """Flicker part at the offsets, log-log interpolated; beyond the table the end slopes go on."""
        total = np.sum(self.flicker, axis=0)
        if np.all(total <= 0):
            return np.zeros_like(offsets)
        floor = 1e-30 * np.max(total)
        logs = np.log(np.maximum(total, floor))
        x = np.log(self.frequencies)
        at = np.log(offsets)
        inside = np.interp(at, x, logs)
        low = logs[0] + (at - x[0]) * (logs[1] - logs[0]) / (x[1] - x[0])
        high = logs[-1] + (at - x[-1]) * (logs[-1] - logs[-2]) / (x[-1] - x[-2])
        result = np.where(at < x[0], low, np.where(at > x[-1], high, inside))
        return np.exp(result)

    def dbc_hz(self, offsets_hz, part="total"):
        offsets = np.asarray(offsets_hz, dtype=float)
        if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
            raise WaveformError("offsets must be positive")
        white = np.sum(self.white) * np.ones_like(offsets)
        flicker = self.flicker_density(offsets)
        density = {"total": white + flicker, "white": white, "flicker": flicker}[part]
        with np.errstate(divide="ignore"):
            return 10 * np.log10(density / (2 * (2 * np.pi * offsets) ** 2))


def phase_noise(gamma, q_max, white_psd, flicker_psd, frequencies):
    """Phase noise from each node's noise current, white and flicker.

    white_psd (A^2/Hz) has shape (nodes, K) and flicker_psd (A^2/Hz, the part above the white
    level) has shape (nodes, K, F) at the given F frequencies, both at K bias points evenly spread
    over the cycle. They are interpolated onto the ISF's phase grid. With spectra that do not
    change over the cycle this is

        L(df) = sum_i (Gamma_rms,i^2 S_white,i + Gamma_dc,i^2 S_flicker,i(df)) / (2 q_max,i^2 (2 pi df)^2)

    and for S_flicker = S_white f_corner / f it is the familiar 1/f^3 region. Nodes are taken as
    uncorrelated.
    """
    gamma = np.asarray(gamma, dtype=float)
    q_max = np.asarray(q_max, dtype=float)
    white_psd = np.asarray(white_psd, dtype=float)
    flicker_psd = np.asarray(flicker_psd, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    nodes = gamma.shape[0]
    if white_psd.ndim != 2 or white_psd.shape[0] != nodes:
        raise WaveformError(f"white noise has shape {white_psd.shape}, one row per node needed")
    if flicker_psd.shape != white_psd.shape + frequencies.shape or frequencies.ndim != 1 or frequencies.size < 2:
        raise WaveformError(f"flicker noise has shape {flicker_psd.shape}, "
                            f"{white_psd.shape + frequencies.shape} needed")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise WaveformError("frequencies must be positive and increasing")
    for name, values in (("white noise", white_psd), ("flicker noise", flicker_psd)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise WaveformError(f"{name} must be finite and not negative")
    phase = 2 * np.pi * np.arange(gamma.shape[1]) / gamma.shape[1]
    weight = gamma / q_max[:, None]
    white = np.mean(weight ** 2 * _on_grid(white_psd, phase), axis=1)
    flicker = np.empty((nodes, frequencies.size))
    for column in range(frequencies.size):
        root = np.sqrt(_on_grid(flicker_psd[:, :, column], phase))
        flicker[:, column] = np.mean(weight * root, axis=1) ** 2
    return PhaseNoise(white, flicker, frequencies)
