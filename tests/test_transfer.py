import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import transfer  # noqa: E402
from model.transfer import TransferError  # noqa: E402

F_REF = 50e6
FAR = 1e12       # a pole this far out leaves the first-order loop


def first_order_bandwidth(beta, f_ref=F_REF):
    """e[k+1] = (1 - beta) e[k]: |beta / (z - 1 + beta)|^2 = 1/2 solved for the angle of z."""
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    return math.acos(cosine) * f_ref / (2 * math.pi)


# First-order closed form

@pytest.mark.parametrize("beta", [0.1, 0.22, 0.3, 0.5])
def test_bandwidth_matches_first_order_closed_form(beta):
    expected = first_order_bandwidth(beta)
    assert transfer.bandwidth_hz(beta, FAR) == pytest.approx(expected, rel=0.01)
    assert transfer.bandwidth_hz(beta, None) == pytest.approx(expected, rel=1e-4)


def test_first_order_step_decays_by_one_minus_beta():
    errors = transfer.step_errors(0.25, 6, None, step=300e-12)
    assert errors == pytest.approx(300e-12 * 0.75 ** np.arange(6), rel=1e-12)


def test_doubling_beta_moves_bandwidth():
    low = transfer.bandwidth_hz(0.15, 20e6)
    high = transfer.bandwidth_hz(0.30, 20e6)
    assert 2.0 < high / low < 2.5


def test_transfer_is_unity_at_dc_and_low_pass():
    response = np.abs(transfer.closed_loop([0.0, 100e3, 10e6], 0.22, 20e6))
    assert response[0] == pytest.approx(1.0, abs=1e-12)
    assert response[1] == pytest.approx(1.0, abs=3e-3)
    assert response[2] < 0.5


def test_error_transfer_is_high_pass():
    response = np.abs(transfer.error_transfer([1e3, 20e6], 0.22, 20e6))
    assert response[0] < 1e-3
    assert response[1] > 0.9


# Rp·Cp pole

def test_pole_splits_correction_over_cycles():
    a = transfer.pole_factor(20e6)
    assert a == pytest.approx(math.exp(-2 * math.pi * 20e6 / F_REF))
    assert transfer.first_cycle_correction(0.3, 20e6) == pytest.approx(0.3 * (1 - a))
    errors = transfer.step_errors(0.3, 3, 20e6)
    assert errors[1] == pytest.approx(1 - 0.3 * (1 - a))
    assert errors[2] == pytest.approx(errors[1] - 0.3 * (a * (1 - a) + (1 - a) * errors[1]))


def test_step_errors_agree_with_transfer():
    # the step response's z-transform is R/(1 - z^-1) times the error transfer
    errors = transfer.step_errors(0.22, 400, 20e6)
    frequency = 1.3e6
    z = np.exp(2j * np.pi * frequency / F_REF)
    from_sequence = np.sum(errors * z ** -np.arange(errors.size)) * (1 - 1 / z)
    assert from_sequence == pytest.approx(transfer.error_transfer([frequency], 0.22, 20e6)[0], rel=1e-6)


# Figures from the design review

def test_review_beta_030_with_pole():
    assert 2.9e6 <= transfer.bandwidth_hz(0.30, 20e6) <= 3.1e6


def test_plan_beta_022():
    # The plan rounds this case to about 2.3 MHz; the exact sampled transfer gives 2.03 MHz.
    assert transfer.bandwidth_hz(0.22, 20e6) == pytest.approx(2.03e6, rel=0.01)


@pytest.mark.xfail(strict=True, reason="the plan's 2.3 MHz at beta 0.22 is 12% above the exact transfer")
def test_plan_beta_022_against_plan_figure():
    assert transfer.bandwidth_hz(0.22, 20e6) == pytest.approx(2.3e6, rel=0.05)


# Bad input

@pytest.mark.parametrize("beta", [0.0, -0.2, float("nan"), float("inf"), "garbled", None])
def test_bad_beta_fails(beta):
    with pytest.raises(TransferError):
        transfer.bandwidth_hz(beta, 20e6)


@pytest.mark.parametrize("pole", [0.0, -20e6, float("nan"), "x"])
def test_bad_pole_fails(pole):
    with pytest.raises(TransferError):
        transfer.bandwidth_hz(0.22, pole)


def test_unstable_loop_fails():
    with pytest.raises(TransferError):
        transfer.bandwidth_hz(2.5, None)


def test_bad_frequencies_fail():
    with pytest.raises(TransferError):
        transfer.closed_loop([1e6, float("nan")], 0.22, 20e6)
    with pytest.raises(TransferError):
        transfer.step_errors(0.22, 0, 20e6)


# Measured kernel

def test_geometric_kernel_matches_pole():
    a = transfer.pole_factor(20e6)
    kernel = (1 - a) * a ** np.arange(40)
    assert transfer.bandwidth_hz(0.22, kernel=kernel) == pytest.approx(transfer.bandwidth_hz(0.22, 20e6), rel=1e-4)
    assert transfer.step_errors(0.22, 30, kernel=kernel) == pytest.approx(
        transfer.step_errors(0.22, 30, 20e6), abs=1e-9)


def test_delayed_kernel_widens_bandwidth():
    assert transfer.bandwidth_hz(0.22, kernel=[0.5, 0.5]) > transfer.bandwidth_hz(0.22, kernel=[1.0])


@pytest.mark.parametrize("kernel", [[], [0.0, 1.0], [-0.5, 1.0], [0.5, float("nan")], "x"])
def test_bad_kernel_fails(kernel):
    with pytest.raises(TransferError):
        transfer.bandwidth_hz(0.22, kernel=kernel)
