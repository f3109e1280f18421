"""Sampled transfer of the proportional path and its -3 dB bandwidth."""

import math

import numpy as np
from scipy.optimize import brentq

F_REF = 50e6


class TransferError(ValueError):
    pass


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TransferError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise TransferError(f"{name} must be positive and finite, got {value!r}")
    return number


def pole_factor(pole_hz, f_ref=F_REF):
    """Fraction of the Rp·Cp response left after one reference period, exp(-2 pi fp T).

    A pole of None means Cp is taken as zero, so the whole correction lands in the next period.
    """
    if pole_hz is None:
        return 0.0
    return math.exp(-2 * math.pi * _positive("pole_hz", pole_hz) / _positive("f_ref", f_ref))


def open_loop(z, beta, pole_hz=None, f_ref=F_REF):
    """Loop gain L(z) = beta (1 - a) z / ((z - 1)(z - a)).

    A PFD pulse at reference edge k charges Cp through Rp. The ring integrates vp, so edge k+1
    moves by beta (1 - a) of the error and every later edge by a further fraction a^m of it.
    The error sampled at edge k reaches the feedback edge one reference period later.
    """
    beta = _positive("beta", beta)
    a = pole_factor(pole_hz, f_ref)
    z = np.asarray(z, dtype=complex)
    return beta * (1 - a) * z / ((z - 1) * (z - a))


def closed_loop(frequencies_hz, beta, pole_hz=None, f_ref=F_REF):
    """Reference phase to output phase, sampled at the reference edges."""
    f_ref = _positive("f_ref", f_ref)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise TransferError("frequencies must be finite and not negative")
    check_stable(beta, pole_hz, f_ref)
    z = np.exp(2j * np.pi * frequencies / f_ref)

    # L/(1 + L) written out, so that z = 1 gives exactly 1
    a = pole_factor(pole_hz, f_ref)
    gain = beta * (1 - a) * z
    return gain / ((z - 1) * (z - a) + gain)


def error_transfer(frequencies_hz, beta, pole_hz=None, f_ref=F_REF):
    """Ring phase to output phase: the high-pass 1 - closed_loop."""
    return 1 - closed_loop(frequencies_hz, beta, pole_hz, f_ref)


def poles(beta, pole_hz=None, f_ref=F_REF):
    """Roots of z^2 - (1 + a - beta (1 - a)) z + a."""
    beta = _positive("beta", beta)
    a = pole_factor(pole_hz, f_ref)
    return np.roots([1.0, -(1 + a - beta * (1 - a)), a])


def check_stable(beta, pole_hz=None, f_ref=F_REF):
    roots = poles(beta, pole_hz, f_ref)
    if np.max(np.abs(roots)) >= 1:
        raise TransferError(f"the loop is unstable at beta {beta:g} (pole radius {np.max(np.abs(roots)):.4f})")


def bandwidth_hz(beta, pole_hz=None, f_ref=F_REF):
    """The lowest frequency at which |closed_loop| falls to 1/sqrt(2), found numerically.

    The response is scanned on a fine grid up to the Nyquist frequency and the first crossing is
    refined by root finding. A loop that never falls that far below Nyquist raises.
    """
    f_ref = _positive("f_ref", f_ref)
    level = 1 / math.sqrt(2)

    def excess(frequency):
        return abs(closed_loop([frequency], beta, pole_hz, f_ref)[0]) - level

    grid = np.linspace(0.0, f_ref / 2, 4001)
    values = np.abs(closed_loop(grid, beta, pole_hz, f_ref)) - level
    below = np.flatnonzero(values < 0)
    if below.size == 0:
        raise TransferError(f"the closed loop at beta {beta:g} stays above -3 dB up to {f_ref / 2:g} Hz")
    index = below[0]
    return float(brentq(excess, grid[index - 1], grid[index], xtol=1e-6 * f_ref))


def first_cycle_correction(beta, pole_hz=None, f_ref=F_REF):
    """Fraction of a phase step taken out at the first feedback edge after it."""
    return _positive("beta", beta) * (1 - pole_factor(pole_hz, f_ref))


def step_errors(beta, cycles, pole_hz=None, f_ref=F_REF, step=1.0):
    """Phase error at each reference edge after a reference phase step, from the difference equation."""
    beta = _positive("beta", beta)
    if int(cycles) != cycles or cycles < 1:
        raise TransferError(f"cycles must be a positive whole number, got {cycles!r}")
    a = pole_factor(pole_hz, f_ref)
    errors = np.empty(int(cycles))
    error, pending = float(step), 0.0
    for index in range(int(cycles)):
        errors[index] = error

        # pending is the part of earlier corrections that Cp still holds
        pending = a * pending + beta * (1 - a) * error
        error -= pending
    return errors
