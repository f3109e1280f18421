import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise, transfer  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F0 = 800e6


# Integration of L(f)

def test_flat_noise_integrates_in_closed_form():
    frequencies = noise.offsets()
    found = noise.integrated_jitter_s(frequencies, np.full(frequencies.size, -120.0), F0)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * F0)
    assert found == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_integrates_in_closed_form():
    frequencies = noise.offsets()
    l_dbc = -80.0 - 20 * np.log10(frequencies / 1e4)
    found = noise.integrated_jitter_s(frequencies, l_dbc, F0)
    power = 1e-8 * 1e8 * (1 / 10e3 - 1 / 25e6)
    assert found == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * F0), rel=0.01)


def test_ten_db_more_is_root_ten_more_jitter():
    frequencies = noise.offsets()
    low = noise.integrated_jitter_s(frequencies, np.full(frequencies.size, -130.0))
    high = noise.integrated_jitter_s(frequencies, np.full(frequencies.size, -120.0))
    assert high / low == pytest.approx(math.sqrt(10), rel=1e-6)


def test_short_or_garbled_spectrum_fails():
    frequencies = np.logspace(4, 6, 50)
    with pytest.raises(NoiseError):
        noise.integrated_jitter_s(frequencies, np.full(50, -120.0))
    frequencies = noise.offsets()
    bad = np.full(frequencies.size, -120.0)
    bad[3] = float("nan")
    with pytest.raises(NoiseError):
        noise.integrated_jitter_s(frequencies, bad)
    with pytest.raises(NoiseError):
        noise.integrated_jitter_s(frequencies[::-1], np.full(frequencies.size, -120.0))


# Sources

def test_reference_meets_its_corners():
    l_dbc = noise.reference_dbc(np.array([10e3, 1e6, 25e6]))
    assert l_dbc[0] == pytest.approx(-134.9, abs=0.1)
    assert l_dbc[2] == pytest.approx(-150.0, abs=0.01)


def test_resistor_noise_and_frequency_noise():
    assert noise.resistor_psd(np.array([1e3]), 1000.0, 27.0)[0] == pytest.approx(1.657e-17, rel=1e-3)
    assert noise.resistor_psd(np.array([20e6]), 1000.0, 27.0, 20e6)[0] == pytest.approx(1.657e-17 / 2, rel=1e-3)
    # 1 Hz^2/Hz of frequency noise is L = 1 / (2 f^2)
    assert noise.frequency_noise_dbc(np.array([1e4, 1e6]), np.ones(2)) == pytest.approx(
        [-10 * math.log10(2e8), -10 * math.log10(2e12)])
    with pytest.raises(NoiseError):
        noise.frequency_noise_dbc(np.array([1e4, 1e6]), np.array([1.0, -1.0]))


def test_shaping_high_passes_ring_and_low_passes_reference():
    frequencies = np.array([10e3, 20e6])
    flat = np.full(2, -100.0)
    kernel = [1.0]
    ring = noise.shaped(frequencies, flat, 0.2, kernel)
    reference = noise.shaped(frequencies, flat, 0.2, kernel, inside=False)
    assert ring[0] == pytest.approx(-100 + 20 * math.log10(2 * math.pi * 10e3 / 50e6 / 0.2), abs=0.1)
    assert ring[1] > -102
    assert reference[0] == pytest.approx(-100 + 20 * math.log10(16), abs=0.01)
    assert reference[1] < reference[0] - 10


# Limit cycle

def test_band_rms_of_a_tone():
    k = np.arange(16384)
    tone = 2e-12 * np.sin(2 * np.pi * 256 * k / k.size)          # 781 kHz, in band
    assert noise.band_rms_s(tone) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)
    slow = 2e-12 * np.sin(2 * np.pi * 2 * k / k.size)             # 6.1 kHz, below the band
    assert noise.band_rms_s(slow) < 1e-16


def test_band_rms_of_garbled_sequence_fails():
    with pytest.raises(NoiseError):
        noise.band_rms_s(np.ones(10))
    with pytest.raises(NoiseError):
        noise.band_rms_s(np.array([1.0] * 100 + [float("nan")]))


def test_limit_cycle_is_deterministic_and_small():
    first = noise.limit_cycle_errors(0.2, cycles=2048, settle=2048)
    second = noise.limit_cycle_errors(0.2, cycles=2048, settle=2048)
    assert np.array_equal(first, second)
    assert 0.05e-12 < noise.band_rms_s(first) < 5e-12


# Budget

def test_budget_without_ring_leaves_ring_out():
    frequencies, sources, jitter = noise.budget(0.2, transfer.pole_factor(20e6) ** np.arange(30) * 0.92,
                                                2000.0, 20e6, 1200.0, 300e6)
    assert set(jitter) == {"reference", "rp", "rs"}
    assert all(0 < value < 5e-12 for value in jitter.values())


def test_total_is_root_sum_of_squares():
    assert noise.total_s([3e-12, 4e-12]) == pytest.approx(5e-12)
    assert noise.total_s([4e-12, 3e-12]) == pytest.approx(5e-12)
    with pytest.raises(NoiseError):
        noise.total_s([])
    with pytest.raises(NoiseError):
        noise.total_s([1e-12, float("nan")])
