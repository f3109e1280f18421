"""Phase error after a phase or reference frequency step, cycle by cycle, for the comparison with
the closed loop on transistors."""

import numpy as np

from model.sequence import IntegPath


class StepError(ValueError):
    pass


def pfd_phase(error_s, gain, skew_s):
    """The error that the PFD and pump deliver as charge, in seconds of Ip.

    Within skew_s of zero the measured slope is gain. Beyond it each further second counts once,
    so the extra charge near zero stays a fixed offset of (gain - 1) skew_s.
    """
    if abs(error_s) <= skew_s:
        return gain * error_s
    return error_s + np.sign(error_s) * (gain - 1) * skew_s


def response(beta, kernel, ring_hz, n, hz_per_code, preset_code, load_step, initial_error_s,
             reference_period_s, cycles, pfd_gain=1.0, skew_s=20e-12):
    """Phase errors e[0] .. e[cycles] of the loop after its first compared edge.

    The ring runs at ring_hz at the preset code, each code away from it moves it by hz_per_code,
    and the reference edges come every reference_period_s. A correction measured on edge k moves
    edge k+1+m by beta h[m] of it. The integral path is integ_path: its decision of edge k is
    captured at edge k+1 and reaches the DAC at edge k+2, and it loads the preset at edge 0.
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
    path.clock(False, True, preset_code, load_step, False)
    errors = [float(initial_error_s)]
    delivered = [pfd_phase(initial_error_s, pfd_gain, skew_s)]
    for k in range(cycles):
        # ring period over this cycle, from the code that the DAC holds after edge k
        frequency = ring_hz + hz_per_code * (path.code - preset_code)
        correction = beta * sum(share * delivered[k - index]
                                for index, share in enumerate(kernel) if k - index >= 0)
        next_error = errors[k] + n / frequency - reference_period_s - correction
        path.clock(True, False, 0, 0, errors[k] < 0)
        errors.append(next_error)
        delivered.append(pfd_phase(next_error, pfd_gain, skew_s))
    return np.array(errors)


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
