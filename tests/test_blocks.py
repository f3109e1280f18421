import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.blocks import BlockError, OperatingPoint  # noqa: E402

T_REF = 20e-9


def point(**changes):
    values = dict(n=16, band=12, code=2048, f_hz=800e6, f_code_hz=808.8e6, f_injected_hz=816.888e6,
                  ipump=100e-6, ipump_code=101.9e-6, ipump_injected=101.9e-6, vp_code=0.9, vp_injected=0.95)
    values.update(changes)
    return OperatingPoint(**values)


# beta, alpha and the leg

def test_beta_from_kv_pump_and_rp():
    # vp up 50 mV moves 808.8 MHz by 1%: Kv about 161 MHz/V, beta = Kv Ip Rp / f
    parameters = blocks.loop_parameters(point(), 400e-6, 2000.0)
    kv = 808.8e6 * math.log(1.01) / 0.05
    assert parameters.kv_hz_per_v == pytest.approx(kv, rel=1e-6)
    assert parameters.beta == pytest.approx(kv * 400e-6 * 2000 / 800e6, rel=1e-6)
    assert parameters.alpha == pytest.approx(math.log(1.011) / math.log(1.019), rel=1e-9)
    assert parameters.k == pytest.approx(400e-6 / (20 * 100e-6))
    assert parameters.rs_equivalent == pytest.approx(parameters.alpha * 0.2 * 2000 / parameters.beta)


def test_creep_of_the_dac_is_taken_out():
    # the ring current crept 0.5% during the vp window, which alone moves f by alpha x 0.5%
    alpha = math.log(1.011) / math.log(1.019)
    crept = point(ipump_injected=101.9e-6 * 1.005, f_injected_hz=816.888e6 * 1.005 ** alpha)
    assert blocks.loop_parameters(crept, 400e-6, 2000.0).kv_hz_per_v == pytest.approx(
        blocks.loop_parameters(point(), 400e-6, 2000.0).kv_hz_per_v, rel=1e-6)


def test_beta_doubles_with_pump_current_and_rp():
    base = blocks.loop_parameters(point(), 200e-6, 2000.0).beta
    assert blocks.loop_parameters(point(), 400e-6, 2000.0).beta == pytest.approx(2 * base)
    assert blocks.loop_parameters(point(), 200e-6, 4000.0).beta == pytest.approx(2 * base)


@pytest.mark.parametrize("changes", [
    dict(f_injected_hz=800e6),                         # vp current moved the ring down
    dict(vp_injected=0.85),                            # vp fell
    dict(f_code_hz=795e6),                             # code step moved the ring down
    dict(ipump_code=99e-6),
    dict(f_hz=float("nan")),
    dict(vp_code="garbled"),
])
def test_wrong_sign_or_garbled_point_fails(changes):
    with pytest.raises(BlockError):
        blocks.loop_parameters(point(**changes), 400e-6, 2000.0)


def test_pump_current_takes_mean_and_checks_sign():
    assert blocks.pump_current(410e-6, -390e-6) == pytest.approx(400e-6)
    assert blocks.pump_current(390e-6, -410e-6) == pytest.approx(400e-6)
    with pytest.raises(BlockError):
        blocks.pump_current(-410e-6, 390e-6)
    with pytest.raises(BlockError):
        blocks.pump_current(float("nan"), -390e-6)


# Filter kernel

def rc_response(rp, cp, charge, stop, before=0.9):
    t = np.arange(0, stop, 10e-12)
    middle = blocks.KERNEL_DELAY + blocks.KERNEL_EDGE / 2 + blocks.KERNEL_PULSE / 2
    v = np.full_like(t, before)
    after = t >= middle
    v[after] += charge / cp * np.exp(-(t[after] - middle) / (rp * cp))
    return t, v


def test_kernel_of_single_pole():
    rp, cp = 2000.0, 4e-12
    t, v = rc_response(rp, cp, 100e-15, 320e-9)
    found = blocks.kernel_from_response(t, v, 100e-15)
    a = math.exp(-T_REF / (rp * cp))
    assert found.rp == pytest.approx(rp, rel=0.01)
    assert found.kernel[0] == pytest.approx(1 - a, rel=0.01)
    assert found.kernel[1] == pytest.approx((1 - a) * a, rel=0.02)
    assert found.pole_hz == pytest.approx(1 / (2 * math.pi * rp * cp), rel=0.01)
    assert found.cp == pytest.approx(cp, rel=0.02)


def test_kernel_tells_rp_apart():
    t, v = rc_response(1000.0, 4e-12, 100e-15, 320e-9)
    assert blocks.kernel_from_response(t, v, 100e-15).rp == pytest.approx(1000.0, rel=0.01)


def test_kernel_with_slow_tail_fails():
    t, v = rc_response(2000.0, 100e-12, 100e-15, 320e-9)
    with pytest.raises(BlockError):
        blocks.kernel_from_response(t, v, 100e-15)


def test_kernel_of_short_or_garbled_run_fails():
    t, v = rc_response(2000.0, 4e-12, 100e-15, 100e-9)
    with pytest.raises(BlockError):
        blocks.kernel_from_response(t, v, 100e-15)
    t, v = rc_response(2000.0, 4e-12, 100e-15, 320e-9)
    v[500] = float("nan")
    with pytest.raises(BlockError):
        blocks.kernel_from_response(t, v, 100e-15)
    with pytest.raises(BlockError):
        blocks.kernel_from_response(t, -v, 100e-15)


# Band choice

MAP = {0: 450e6, 5: 560e6, 10: 690e6, 15: 850e6}


def test_setting_near_each_target():
    assert blocks.choose_setting(MAP, 10) == (2, blocks.MID_CODE)
    assert blocks.choose_setting(MAP, 14) == (10, blocks.MID_CODE)
    assert blocks.choose_setting(MAP, 16) == (14, blocks.MID_CODE)


def test_setting_past_the_ends():
    high = {band: f * 0.8 for band, f in MAP.items()}
    assert blocks.choose_setting(high, 16) == (15, blocks.TOP_CODE - blocks.CODE_STEP)
    low = {band: f * 1.3 for band, f in MAP.items()}
    assert blocks.choose_setting(low, 10) == (0, 0)


def test_band_map_out_of_order_fails():
    with pytest.raises(BlockError):
        blocks.choose_setting({0: 850e6, 5: 690e6, 10: 560e6, 15: 450e6}, 12)
    with pytest.raises(BlockError):
        blocks.choose_setting({0: 450e6, 5: 560e6}, 12)


# The rig with and without the held counter

def test_rig_keeps_the_counter_unless_told():
    lines = blocks.rig(1.8)
    assert any(line.startswith("Xfeedback clk ") for line in lines)
    assert not any(line.startswith("Xdivider") for line in lines)


def test_rig_without_counter_loads_clk_with_the_divider_input():
    lines = blocks.rig(1.8, counter=False)
    assert not any(line.startswith(("Xfeedback", "Vrstb", "Vsel", "Cw_fb")) for line in lines)
    assert "Xdivider clk vdd 0 divider_input" in lines
    assert any(line.startswith(".subckt divider_input clk vdd vss") for line in lines)
    assert [line for line in lines if line.startswith("Xosc")] == [line for line in blocks.rig(1.8)
                                                                  if line.startswith("Xosc")]


# PFD and pump near zero skew

def test_pfd_gain_is_charge_slope_over_current():
    # 400 uA for 20 ps late plus 4 fC of reset mismatch, and the same early
    late, early = 400e-6 * 20e-12 * 1.5 + 4e-15, -400e-6 * 20e-12 * 1.5 + 4e-15
    assert blocks.pfd_gain(late, early, 400e-6) == pytest.approx(1.5)
    assert blocks.pfd_gain(late, early, 200e-6) == pytest.approx(3.0)


def test_pfd_gain_with_swapped_or_missing_charge_fails():
    with pytest.raises(BlockError):
        blocks.pfd_gain(-12e-15, 12e-15, 400e-6)
    with pytest.raises(BlockError):
        blocks.pfd_gain(float("nan"), 12e-15, 400e-6)


# Bias start

def test_settling_time_of_an_exponential():
    # 100 uA rising with a 50 ns time constant from 1 ns: within 0.5% after ln(200) time constants
    t = np.linspace(0, 2e-6, 2001)
    current = 100e-6 * (1 - np.exp(-np.maximum(t - 1e-9, 0) / 50e-9))
    assert blocks.settling_time(t, current, 1e-9) == pytest.approx(50e-9 * math.log(200), abs=2e-9)


def test_settling_time_of_an_unsettled_or_empty_run_fails():
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(BlockError):
        blocks.settling_time(t, 100e-6 * t / t[-1], 1e-9)
    with pytest.raises(BlockError):
        blocks.settling_time(t, np.zeros_like(t), 1e-9)


def test_gate_noise_on_a_transient_operating_point_fails():
    class Run:
        vdd = 1.8
        folder = Path(".")

        def simulate(self, name, body):
            return "Note: Transient op started\nNote: Transient op finished successfully\n"

    from spicerun import SimulationError
    with pytest.raises(SimulationError):
        blocks.gate_noise(Run(), 13, 2048)
