"""Jitter budget at 800 MHz, 10 kHz to 25 MHz, by source."""

import math

import numpy as np

from model import transfer
from model.plant import CODE_FULL_SCALE, LoopParameters, Plant

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 25e6
CARRIER_HZ = 800e6
N_CARRIER = 16

CAVEAT = ("The tangential ISF neglects amplitude-to-phase coupling, and the jitter figures are estimates "
          "from simulated sensitivities and device noise, not a noise simulation of the running loop.")


class NoiseError(ValueError):
    pass


def offsets(points=400):
    return np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), points)


def _spectrum(name, frequencies, values):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != values.shape:
        raise NoiseError(f"{name}: frequencies and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and increasing")
    return frequencies, values


def integrated_jitter_s(frequencies, l_dbc, carrier_hz=CARRIER_HZ, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter of a single-sideband phase noise L(f), sqrt(2 int L df) / (2 pi f0).

    L is integrated in linear units over log-spaced points between low and high.
    """
    frequencies, l_dbc = _spectrum("phase noise", frequencies, l_dbc)
    if frequencies[0] > low * 1.0001 or frequencies[-1] < high * 0.9999:
        raise NoiseError(f"phase noise covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    linear = np.exp(np.interp(np.log(grid), np.log(frequencies), l_dbc * math.log(10) / 10))
    power = float(np.sum(np.diff(grid) * (linear[1:] + linear[:-1]) / 2))
    return math.sqrt(2 * power) / (2 * math.pi * carrier_hz)


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    return 10 * np.log10(np.maximum(linear, 1e-300))


# Sources before the loop's shaping

def reference_dbc(frequencies, at_10k=-135.0, floor=-150.0):
    """A 50 MHz crystal oscillator: 1/f^2 through -135 dBc/Hz at 10 kHz, down to a -150 dBc/Hz floor."""
    frequencies = np.asarray(frequencies, dtype=float)
    return dbc(10 ** (at_10k / 10) * (10e3 / frequencies) ** 2 + 10 ** (floor / 10))


def frequency_noise_dbc(frequencies, frequency_psd):
    """Free-running L(f) of a ring whose frequency deviation has the one-sided PSD S_df (Hz^2/Hz)."""
    frequencies, frequency_psd = _spectrum("frequency noise", frequencies, frequency_psd)
    if np.any(frequency_psd < 0):
        raise NoiseError("a noise density is negative")
    return dbc(frequency_psd / (2 * frequencies ** 2))


def resistor_psd(frequencies, resistance, temperature_c=27.0, pole_hz=None):
    """Thermal noise 4kTR in V^2/Hz, low-passed by a pole where one is given."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not resistance > 0:
        raise NoiseError(f"resistance must be positive, got {resistance!r}")
    density = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance * np.ones_like(frequencies)
    if pole_hz is not None:
        density = density / (1 + (frequencies / pole_hz) ** 2)
    return density


# Shaping by the sampled loop

def shaped(frequencies, l_dbc, beta, kernel, inside=True, n=N_CARRIER):
    """A source inside the loop (ring, Rp, Rs, bias) is high-passed; the reference is low-passed times N^2."""
    frequencies, l_dbc = _spectrum("phase noise", frequencies, l_dbc)
    if inside:
        gain = np.abs(transfer.error_transfer(frequencies, beta, kernel=kernel)) ** 2
    else:
        gain = n ** 2 * np.abs(transfer.closed_loop(frequencies, beta, kernel=kernel)) ** 2
    return l_dbc + dbc(gain)


# Integral path's limit cycle

def band_rms_s(errors, f_ref=transfer.F_REF, low=LOW_HZ, high=HIGH_HZ):
    """rms of a sampled time-error sequence over the band low to high, from its periodogram."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise NoiseError("the error sequence is missing, short or not finite")
    spectrum = np.fft.rfft(errors - errors.mean())
    power = np.abs(spectrum) ** 2 / errors.size ** 2
    power[1:] *= 2
    if errors.size % 2 == 0:
        power[-1] /= 2
    frequencies = np.fft.rfftfreq(errors.size, 1 / f_ref)
    chosen = (frequencies >= low) & (frequencies <= high)
    return math.sqrt(float(power[chosen].sum()))


def limit_cycle_errors(beta, cycles=16384, settle=4096, target_hz=CARRIER_HZ, n=N_CARRIER,
                       run_length=12, step_max=11):
    """Phase errors of the plant locked at target_hz under the integral path's bang-bang rule.

    The accumulator has 4 fraction bits below the 12-bit code. Its step halves at each sign
    change and doubles after run_length equal decisions, and a decision reaches the DAC one
    cycle after its capture. The target lies between two fine codes, so the path must dither.
    """
    parameters = LoopParameters(beta=beta)
    per_code = [parameters.ring_hz(band, CODE_FULL_SCALE // 2, 27.0) for band in range(16)]
    band = int(np.argmin(np.abs(np.array(per_code) - target_hz)))
    exact = (target_hz / parameters.band_f0_hz[band] - 1) * CODE_FULL_SCALE / parameters.band_span
    code = int(np.floor(exact))
    if not 0 <= code < CODE_FULL_SCALE - 1:
        raise NoiseError(f"no band of the plant holds {target_hz / 1e6:.0f} MHz")
    plant = Plant(parameters, n=n, seed=0)
    plant.restart(n)
    accumulator = code << 4
    step_log, last, run, captured = 0, None, 0, None
    errors = []
    for index in range(settle + cycles):
        observation = plant.cycle(band, accumulator >> 4, True)
        if captured is not None:
            early = captured
            if last is not None and early != last:
                step_log, run = max(step_log - 1, 0), 0
            else:
                run += 1
                if run >= run_length:
                    step_log, run = min(step_log + 1, step_max), 0
            last = early
            accumulator += -(1 << step_log) if early else (1 << step_log)
            accumulator = int(np.clip(accumulator, 0, (CODE_FULL_SCALE << 4) - 1))
        captured = observation.early
        if index >= settle:
            errors.append(observation.phase_error_s)
    return np.array(errors)


# Budget

def budget(beta, kernel, rp, pole_hz, rs_equivalent, kv_vp_hz_per_v, bias_noise=None, ring_dbc=None,
           temperature_c=27.0, frequencies=None):
    """L(f) after the loop and rms jitter of each source, at 800 MHz.

    bias_noise is (frequencies, V^2/Hz at the header's gate, Hz/V of the ring at that gate).
    ring_dbc is the free-running ring's L(f) on the same frequencies, or None where it is not
    known yet, and then the total is left out.
    """
    frequencies = offsets() if frequencies is None else np.asarray(frequencies, dtype=float)
    sources = {}
    sources["reference"] = shaped(frequencies, reference_dbc(frequencies), beta, kernel, inside=False)
    rp_free = frequency_noise_dbc(frequencies, kv_vp_hz_per_v ** 2 * resistor_psd(frequencies, rp, temperature_c,
                                                                                  pole_hz))
    sources["rp"] = shaped(frequencies, rp_free, beta, kernel)
    rs_free = frequency_noise_dbc(frequencies, kv_vp_hz_per_v ** 2 * resistor_psd(frequencies, rs_equivalent,
                                                                                  temperature_c))
    sources["rs"] = shaped(frequencies, rs_free, beta, kernel)
    if bias_noise is not None:
        noise_hz, density, gain = bias_noise
        noise_hz, density = _spectrum("bias noise", noise_hz, density)
        on_grid = np.exp(np.interp(np.log(frequencies), np.log(noise_hz), np.log(np.maximum(density, 1e-300))))
        sources["bias"] = shaped(frequencies, frequency_noise_dbc(frequencies, gain ** 2 * on_grid), beta, kernel)
    if ring_dbc is not None:
        sources["ring"] = shaped(frequencies, np.asarray(ring_dbc, dtype=float), beta, kernel)
    jitter = {name: integrated_jitter_s(frequencies, values) for name, values in sources.items()}
    return frequencies, sources, jitter


def total_s(contributions):
    """Sources taken as uncorrelated: the root of the sum of squares."""
    values = [float(value) for value in contributions]
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError("a jitter contribution is missing or not a finite positive number")
    return math.sqrt(sum(value ** 2 for value in values))
