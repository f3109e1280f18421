import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import isf  # noqa: E402
from model.isf import WaveformError  # noqa: E402

TOLERANCES = dict(method="DOP853", rtol=1e-11, atol=1e-13)
KICK = 1e-3          # injected charge as a fraction of q_max
SETTLE_CYCLES = 15


# LC tank with a nonlinear conductance, C = L = 1

def tank(epsilon, quadratic):
    """C dv/dt = -i + epsilon (v - quadratic v^2 - v^3 / 3), L di/dt = v."""
    def field(_, state):
        v, i = state
        return [-i + epsilon * (v - quadratic * v ** 2 - v ** 3 / 3), v]
    return field


@lru_cache(maxsize=None)
def settled(epsilon, quadratic):
    field = tank(epsilon, quadratic)
    start = solve_ivp(field, (0, 400), [0.5, 0.0], **TOLERANCES).y[:, -1]
    time = np.linspace(0, 40, 8001)
    record = solve_ivp(field, (0, 40), start, t_eval=time, dense_output=True, **TOLERANCES)
    return field, record


def rising_crossing(record, level):
    v = record.y[0]
    k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))[0]
    low, high = record.t[k], record.t[k + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if record.sol(middle)[0] < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def injected_gamma(epsilon, quadratic, phases):
    """Gamma from charge kicks at the given phases, the phase shift read after settling.

    Kicks of both signs are averaged to cancel the second-order part."""
    field, record = settled(epsilon, quadratic)
    orbit = isf.orbit(record.t, record.y)
    period = orbit.period
    level = 0.5 * (record.y[0].max() + record.y[0].min())
    start = rising_crossing(record, level)
    q_max = 0.5 * np.ptp(orbit.states[0])

    def last_crossing(state):
        def event(_, y):
            return y[0] - level
        event.direction = 1
        run = solve_ivp(field, (0, SETTLE_CYCLES * period), state, events=event, **TOLERANCES)
        return run.t_events[0][-1]

    gamma = []
    for phase in phases:
        state = record.sol(start + phase / (2 * np.pi) * period)
        reference = last_crossing(state)
        shifts = []
        for sign in (1, -1):
            delay = (last_crossing(state + [sign * KICK * q_max, 0.0]) - reference) / period
            shifts.append(-2 * np.pi * (delay - np.round(delay)))
        gamma.append((shifts[0] - shifts[1]) / 2 / KICK)
    return orbit, np.array(gamma)


def error_pct(estimate, reference):
    return 100 * np.sqrt(np.mean((estimate - reference) ** 2) / np.mean(reference ** 2))


# Weakly cubic LC oscillator

def test_cubic_tank_is_a_sine():
    _, record = settled(0.1, 0.0)
    orbit = isf.orbit(record.t, record.y)
    gamma = isf.tangential_isf(orbit, [1.0, 1.0])
    assert isf.gamma_rms(gamma)[0] == pytest.approx(1 / np.sqrt(2), rel=0.05)
    assert abs(isf.gamma_dc(gamma)[0]) < 0.01
    assert orbit.period == pytest.approx(2 * np.pi, rel=0.01)

    # advance at the rising crossing, delay at the falling one
    assert np.interp(0.0, orbit.phase, gamma[0]) == pytest.approx(1.0, abs=0.05)
    assert np.interp(np.pi, orbit.phase, gamma[0]) == pytest.approx(-1.0, abs=0.05)


def test_gamma_does_not_depend_on_scale():
    _, record = settled(0.1, 0.0)
    orbit = isf.orbit(record.t, record.y)
    base = isf.tangential_isf(orbit, [1.0, 1.0])
    scaled = isf.orbit(record.t * 1e-9, record.y * [[0.9], [0.9 * 1e-12 / 1e-9]])
    tank_pf = isf.tangential_isf(scaled, [1e-12, 1e-9 ** 2 / 1e-12])
    assert tank_pf[0] == pytest.approx(base[0], abs=1e-3)
    assert scaled.period == pytest.approx(orbit.period * 1e-9)


# Added quadratic term against direct injection

def test_quadratic_tank_matches_injection():
    phases = 2 * np.pi * np.arange(12) / 12
    orbit, direct = injected_gamma(0.1, 0.3, phases)
    gamma = isf.tangential_isf(orbit, [1.0, 1.0])[0]
    tangential = np.interp(phases, orbit.phase, gamma)
    assert error_pct(tangential, direct) < 10

    # a factor of 2 or a sign swap is caught
    assert error_pct(2 * tangential, direct) > 50
    assert error_pct(-tangential, direct) > 150
    assert error_pct(np.roll(tangential, 3), direct) > 50


def test_quadratic_tank_has_a_dc_term():
    _, record = settled(0.1, 0.3)
    orbit = isf.orbit(record.t, record.y)
    gamma = isf.tangential_isf(orbit, [1.0, 1.0])
    assert isf.gamma_dc(gamma)[0] < -0.01


# Phase noise from the ISF

def test_white_noise_of_a_sine():
    samples = 256
    phase = 2 * np.pi * np.arange(samples) / samples
    gamma = -np.sin(phase)[None, :]
    psd = 4e-24
    q_max = 1e-13
    noise = isf.phase_noise(gamma, [q_max], np.full((1, 16), psd), np.zeros((1, 16, 2)), [1e3, 1e9])
    expected = 10 * np.log10(0.5 * psd / (2 * q_max ** 2 * (2 * np.pi * 1e6) ** 2))
    assert noise.dbc_hz([1e6])[0] == pytest.approx(expected, abs=0.01)
    assert noise.dbc_hz([1e5])[0] == pytest.approx(expected + 20, abs=0.01)
    assert noise.dbc_hz([1e6], "flicker")[0] == -np.inf


def test_flicker_noise_goes_through_gamma_dc():
    samples = 256
    phase = 2 * np.pi * np.arange(samples) / samples
    gamma = np.array([0.2 - np.sin(phase), -np.sin(phase)])
    corner = 1e6
    white = np.full((2, 16), 1e-23)
    frequencies = np.array([1e3, 1e5, 1e7])
    flicker_psd = white[:, :, None] * corner / frequencies
    noise = isf.phase_noise(gamma, [1e-13, 1e-13], white, flicker_psd, frequencies)
    for offset in (1e4, 3e5, 1e8):
        flicker = noise.dbc_hz([offset], "flicker")[0]
        expected = 10 * np.log10(0.2 ** 2 * 1e-23 * corner / offset / (2 * 1e-26 * (2 * np.pi * offset) ** 2))
        assert flicker == pytest.approx(expected, abs=0.01)
    assert np.all(noise.flicker[1] < 1e-12 * noise.flicker[0])


def test_noise_weighted_by_the_cycle():
    samples = 256
    phase = 2 * np.pi * np.arange(samples) / samples
    gamma = np.cos(phase)[None, :]

    # noise only near the rising crossing, where Gamma peaks, or only near the top
    points = 2 * np.pi * np.arange(16) / 16
    at_crossing = np.where(np.cos(points) > 0.9, 1e-23, 0.0)[None, :]
    at_top = np.where(np.cos(points - np.pi / 2) > 0.9, 1e-23, 0.0)[None, :]
    quiet = np.zeros((1, 16, 2))
    crossing = isf.phase_noise(gamma, [1e-13], at_crossing, quiet, [1e3, 1e9]).white[0]
    top = isf.phase_noise(gamma, [1e-13], at_top, quiet, [1e3, 1e9]).white[0]
    assert crossing > 3 * top


# Missing or garbled input

def good_record():
    _, record = settled(0.1, 0.0)
    return record.t, record.y


@pytest.mark.parametrize("case", ["none", "empty", "nan", "text", "short", "backwards", "flat", "ragged"])
def test_garbled_waveform_raises(case):
    time, states = good_record()
    time, states = time.copy(), states.copy()
    if case == "none":
        states = None
    elif case == "empty":
        states = []
    elif case == "nan":
        states[0, 4000] = np.nan
    elif case == "text":
        states = [["1.0"] * (time.size - 1) + ["garbled"], states[1]]
    elif case == "short":
        time, states = time[:6], states[:, :6]
    elif case == "backwards":
        time[100], time[101] = time[101], time[100]
    elif case == "flat":
        states[1] = 0.5
    elif case == "ragged":
        states = [states[0], states[1][:-10]]
    with pytest.raises(WaveformError):
        isf.orbit(time, states)


def test_not_periodic_raises():
    time, states = good_record()
    chirp = np.array([np.cos(time * (1 + 0.01 * time)), np.sin(time * (1 + 0.01 * time))])
    with pytest.raises(WaveformError, match="periodic"):
        isf.orbit(time, chirp)
    growing = states * (1 + 0.05 * time)
    with pytest.raises(WaveformError, match="periodic"):
        isf.orbit(time, growing)


def test_too_few_cycles_raises():
    time, states = good_record()
    keep = time < 15
    with pytest.raises(WaveformError, match="crossings"):
        isf.orbit(time[keep], states[:, keep])


def test_bad_capacitance_raises():
    time, states = good_record()
    orbit = isf.orbit(time, states)
    for capacitance in ([1.0], [1.0, -1.0], [1.0, np.nan], [[1.0, 2.0], [0.0, 1.0]], [[1.0, 2.0], [2.0, 1.0]]):
        with pytest.raises(WaveformError):
            isf.tangential_isf(orbit, capacitance)


def test_bad_noise_raises():
    gamma = np.ones((2, 64))
    q_max = [1e-13, 1e-13]
    frequencies = [1e3, 1e6]
    flicker = np.ones((2, 16, 2))
    with pytest.raises(WaveformError):
        isf.phase_noise(gamma, q_max, np.ones((1, 16)), flicker, frequencies)
    with pytest.raises(WaveformError):
        isf.phase_noise(gamma, q_max, np.full((2, 16), np.nan), flicker, frequencies)
    with pytest.raises(WaveformError):
        isf.phase_noise(gamma, q_max, -np.ones((2, 16)), flicker, frequencies)
    with pytest.raises(WaveformError):
        isf.phase_noise(gamma, q_max, np.ones((2, 16)), flicker, [1e6, 1e3])
    with pytest.raises(WaveformError):
        isf.phase_noise(gamma, q_max, np.ones((2, 16)), flicker[:, :, :1], frequencies[:1])


# Sampled ISF and node lags

def test_sampled_isf_and_lags():
    samples = 512
    phase = 2 * np.pi * np.arange(samples) / samples
    kicks = np.linspace(0, 2 * np.pi, 40, endpoint=False) + 0.05
    measured = isf.sampled_isf(kicks + 2 * np.pi, np.cos(kicks), phase)
    assert measured == pytest.approx(np.cos(phase), abs=0.01)

    # the second state lags the first by 45 degrees, the third leads it by 90
    states = np.array([np.sin(phase), np.sin(phase - np.pi / 4), np.sin(phase + np.pi / 2)])
    orbit = isf.Orbit(phase, states, 1e-9, 0.0)
    found = np.degrees(isf.lags(orbit))
    assert found == pytest.approx([0, 45, 270], abs=1)
    later = isf.shifted(np.cos(phase), np.pi / 4, phase)
    assert later == pytest.approx(np.cos(phase - np.pi / 4), abs=1e-3)


def test_sampled_isf_with_a_gap_raises():
    phase = 2 * np.pi * np.arange(256) / 256
    kicks = np.linspace(0, np.pi, 20)
    with pytest.raises(WaveformError, match="gap"):
        isf.sampled_isf(kicks, np.cos(kicks), phase)
    with pytest.raises(WaveformError):
        isf.sampled_isf(kicks[:4], np.cos(kicks[:4]), phase)
    with pytest.raises(WaveformError):
        isf.sampled_isf(np.linspace(0, 6, 20), np.full(20, np.nan), phase)
