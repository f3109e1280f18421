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


def _kernel(kernel):
    """A measured correction kernel, scaled to a sum of 1."""
    try:
        values = np.asarray(kernel, dtype=float)
    except (TypeError, ValueError):
        raise TransferError(f"kernel is not numeric: {kernel!r}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise TransferError("kernel must be a non-empty list of finite numbers")
    total = values.sum()
    if total <= 0 or values[0] <= 0:
        raise TransferError(f"kernel must start positive and sum above zero (sum {total:g})")
    return values / total


def correction(z, pole_hz=None, f_ref=F_REF, kernel=None):
    """H(z), the share of one cycle's correction that lands on each later feedback edge.

    With a single Rp·Cp pole, edge k+1 takes 1 - a of it and every later edge a further a^m,
    so H(z) = (1 - a) z / (z - a). A kernel measured on the pump's filter replaces the pole.
    """
    z = np.asarray(z, dtype=complex)
    if kernel is not None:
        values = _kernel(kernel)
        return sum(value * z ** -index for index, value in enumerate(values))
    a = pole_factor(pole_hz, f_ref)
    return (1 - a) * z / (z - a)


def open_loop(z, beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """Loop gain L(z) = beta H(z) / (z - 1).

    A PFD pulse at reference edge k charges Cp through Rp. The ring integrates vp, so the
    error sampled at edge k reaches the feedback edges from edge k+1 on.
    """
    beta = _positive("beta", beta)
    z = np.asarray(z, dtype=complex)
    return beta * correction(z, pole_hz, f_ref, kernel) / (z - 1)


def closed_loop(frequencies_hz, beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """Reference phase to output phase, sampled at the reference edges."""
    f_ref = _positive("f_ref", f_ref)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise TransferError("frequencies must be finite and not negative")
    check_stable(beta, pole_hz, f_ref, kernel)
    z = np.exp(2j * np.pi * frequencies / f_ref)

    # L/(1 + L) written out, so that z = 1 gives exactly 1
    gain = beta * correction(z, pole_hz, f_ref, kernel)
    return gain / (z - 1 + gain)


def error_transfer(frequencies_hz, beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """Ring phase to output phase: the high-pass 1 - closed_loop."""
    return 1 - closed_loop(frequencies_hz, beta, pole_hz, f_ref, kernel)


def poles(beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """Roots of the characteristic polynomial of the closed loop."""
    beta = _positive("beta", beta)
    if kernel is not None:
        values = _kernel(kernel)

        # (z - 1) z^(M-1) + beta sum h[m] z^(M-1-m)
        polynomial = np.zeros(values.size + 1)
        polynomial[0], polynomial[1] = 1.0, -1.0
        polynomial[1:] += beta * values
        return np.roots(polynomial)
    a = pole_factor(pole_hz, f_ref)
    return np.roots([1.0, -(1 + a - beta * (1 - a)), a])


def check_stable(beta, pole_hz=None, f_ref=F_REF, kernel=None):
    radius = np.max(np.abs(poles(beta, pole_hz, f_ref, kernel)))
    if radius >= 1:
        raise TransferError(f"the loop is unstable at beta {beta:g} (pole radius {radius:.4f})")


def bandwidth_hz(beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """The lowest frequency at which |closed_loop| falls to 1/sqrt(2), found numerically.

    The response is scanned on a fine grid up to the Nyquist frequency and the first crossing is
    refined by root finding. A loop that never falls that far below Nyquist raises.
    """
    f_ref = _positive("f_ref", f_ref)
    level = 1 / math.sqrt(2)

    def excess(frequency):
        return abs(closed_loop([frequency], beta, pole_hz, f_ref, kernel)[0]) - level

    grid = np.linspace(0.0, f_ref / 2, 4001)
    values = np.abs(closed_loop(grid, beta, pole_hz, f_ref, kernel)) - level
    below = np.flatnonzero(values < 0)
    if below.size == 0:
        raise TransferError(f"the closed loop at beta {beta:g} stays above -3 dB up to {f_ref / 2:g} Hz")
    index = below[0]
    return float(brentq(excess, grid[index - 1], grid[index], xtol=1e-6 * f_ref))


def first_cycle_correction(beta, pole_hz=None, f_ref=F_REF, kernel=None):
    """Fraction of a phase step taken out at the first feedback edge after it."""
    beta = _positive("beta", beta)
    if kernel is not None:
        return beta * _kernel(kernel)[0]
    return beta * (1 - pole_factor(pole_hz, f_ref))


def step_errors(beta, cycles, pole_hz=None, f_ref=F_REF, step=1.0, kernel=None):
    """Phase error at each reference edge after a reference phase step, from the difference equation."""
    beta = _positive("beta", beta)
    if int(cycles) != cycles or cycles < 1:
        raise TransferError(f"cycles must be a positive whole number, got {cycles!r}")
    errors = np.empty(int(cycles))
    if kernel is not None:
        values = _kernel(kernel)
        error = float(step)
        for index in range(int(cycles)):
            errors[index] = error
            past = errors[max(0, index - values.size + 1):index + 1][::-1]
            error -= beta * float(np.dot(values[:past.size], past))
        return errors

    a = pole_factor(pole_hz, f_ref)
    error, pending = float(step), 0.0
    for index in range(int(cycles)):
        errors[index] = error

        # pending is the part of earlier corrections that Cp still holds
        pending = a * pending + beta * (1 - a) * error
        error -= pending
    return errors
