import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import preset  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 20 * NS
RELEASE = 30.2 * NS


def reference(count=14, start=10 * NS):
    return start + PERIOD * np.arange(count)


def feedback(ratio, count=14, first=32 * NS, compared_late=1.5 * NS):
    """The counter's first edge, then compared edges every PERIOD / ratio from the first one's offset."""
    compared = 30 * NS + PERIOD + compared_late + PERIOD / ratio * np.arange(count - 1)
    return np.concatenate([[first], compared])


# Drift of one run

@pytest.mark.parametrize("ratio", [1.001, 0.998, 1.0])
def test_drift_known_answer(ratio):
    drift, period = preset.drift_of(reference(), feedback(ratio), RELEASE)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert drift == pytest.approx(8 * (PERIOD / ratio - PERIOD), abs=0.01 * PS)


def test_drift_sign_follows_the_ring():
    fast, _ = preset.drift_of(reference(), feedback(1.001), RELEASE)
    slow, _ = preset.drift_of(reference(), feedback(0.999), RELEASE)
    assert fast == pytest.approx(-159.84 * PS, abs=0.01 * PS)
    assert slow == pytest.approx(160.16 * PS, abs=0.01 * PS)


def test_drift_ignores_the_restart_offset():
    late, _ = preset.drift_of(reference(), feedback(1.001, compared_late=2.6 * NS), RELEASE)
    early, _ = preset.drift_of(reference(), feedback(1.001, compared_late=-0.4 * NS), RELEASE)
    assert late == pytest.approx(early, abs=0.01 * PS)


def test_drift_starts_at_the_baseline_edge():
    edges = feedback(1.0)
    edges[1] += 300 * PS
    assert preset.drift_of(reference(), edges, RELEASE)[0] == pytest.approx(0, abs=0.01 * PS)
    edges[2] += 300 * PS
    assert preset.drift_of(reference(), edges, RELEASE)[0] == pytest.approx(-300 * PS, abs=0.01 * PS)
    edges = feedback(1.0)
    edges[10] += 300 * PS
    assert preset.drift_of(reference(), edges, RELEASE)[0] == pytest.approx(300 * PS, abs=0.01 * PS)


def test_drift_swapped_edges_fail():
    with pytest.raises(SimulationError):
        preset.drift_of(feedback(1.001), reference(), RELEASE)


def test_drift_needs_every_edge():
    with pytest.raises(SimulationError, match="needed"):
        preset.drift_of(reference(10), feedback(1.0), RELEASE)
    with pytest.raises(SimulationError, match="needed"):
        preset.drift_of(reference(), feedback(1.0, count=10), RELEASE)


def test_drift_missing_feedback_edge_fails():
    edges = np.delete(feedback(1.0), 6)
    with pytest.raises(SimulationError, match="one to a reference period"):
        preset.drift_of(reference(), edges, RELEASE)


@pytest.mark.parametrize("garble", ["nan", "order", "text", "release"])
def test_drift_garbled_input_fails(garble):
    ref, fb, release = reference(), feedback(1.0), RELEASE
    if garble == "nan":
        fb[4] = math.nan
    elif garble == "order":
        ref = ref[::-1]
    elif garble == "text":
        fb = ["edge"] * fb.size
    else:
        release = math.inf
    with pytest.raises(SimulationError):
        preset.drift_of(ref, fb, release)


# Drift to frequency

def test_ring_frequency_known_answer():
    assert preset.ring_frequency(0.0, 8, 16, PERIOD) == pytest.approx(800e6, rel=1e-12)
    assert preset.ring_frequency(-160 * PS, 8, 16, PERIOD) == pytest.approx(800.8008e6, rel=1e-6)
    assert preset.ring_frequency(160 * PS, 8, 16, PERIOD) == pytest.approx(799.2008e6, rel=1e-6)
    assert preset.ring_frequency(160 * PS, 4, 16, PERIOD) == pytest.approx(798.4032e6, rel=1e-6)


def test_ring_frequency_round_trip():
    drift, period = preset.drift_of(reference(), feedback(1.0016), RELEASE)
    assert preset.ring_frequency(drift, 8, 16, period) == pytest.approx(16 * 50e6 * 1.0016, rel=1e-9)


@pytest.mark.parametrize("arguments", [(math.nan, 8, 16, PERIOD), (0.0, 0, 16, PERIOD), (0.0, 8, -16, PERIOD),
                                       (0.0, 8, 16, 0.0), (-200 * NS, 8, 16, PERIOD), ("0", 8, 16, PERIOD)])
def test_ring_frequency_garbled_input_fails(arguments):
    with pytest.raises(SimulationError):
        preset.ring_frequency(*arguments)


# Interpolation of the code

def test_next_code_known_answer():
    points = [(2048, 790e6), (2448, 800e6)]
    assert preset.next_code(points, 795e6) == 2248
    assert preset.next_code(points, 805e6) == 2648
    assert preset.next_code(list(reversed(points)), 795e6) == 2248


def test_next_code_takes_the_reads_around_the_target():
    # the slope changes at a main carry, so the bracketing pair must be used, whatever the order
    points = [(1000, 780e6), (2000, 790e6), (2100, 800e6), (3000, 830e6)]
    assert preset.next_code(points, 795e6) == 2050
    assert preset.next_code(points[::-1], 795e6) == 2050
    assert preset.next_code([points[2], points[0], points[3], points[1]], 795e6) == 2050


def test_next_code_extrapolates_from_the_nearest_pair():
    points = [(1000, 780e6), (2000, 790e6), (2100, 792e6)]
    assert preset.next_code(points, 794e6) == 2200
    assert preset.next_code(points[::-1], 794e6) == 2200


def test_next_code_clips_to_the_dac():
    points = [(3900, 790e6), (4000, 791e6)]
    assert preset.next_code(points, 800e6) == 0xFFF
    assert preset.next_code(points, 700e6) == 0


@pytest.mark.parametrize("points", [[(2048, 790e6)], [(2048, 790e6), (2048, 791e6)], [(2048, 790e6), (2100, 790e6)],
                                    [(2048, math.nan), (2100, 791e6)], [(2048, 795e6), (2100, 791e6)]])
def test_next_code_garbled_input_fails(points):
    with pytest.raises(SimulationError):
        preset.next_code(points, 800e6)


def test_slope_near_uses_the_closest_reads():
    points = [(1000, 780e6), (2000, 790e6), (2024, 790.6e6), (3000, 830e6)]
    assert preset.slope_near(points, 2000) == pytest.approx(25e3)
    assert preset.slope_near(points[::-1], 2024) == pytest.approx(25e3)
    assert preset.slope_near(points, 3000) == pytest.approx(39.4e6 / 976)


# Band choice

def test_search_band_keeps_the_highest_band_below_the_count_limit():
    map_hz = {band: 500e6 + 25e6 * band for band in (0, 5, 10, 15)}
    assert preset.search_band(map_hz, 800e6) == 13
    assert preset.search_band(map_hz, 775e6) == 11
    assert preset.search_band(map_hz, 400e6) == 0
    assert preset.search_band(map_hz, 2e9) == 15


def test_search_band_needs_three_bands():
    with pytest.raises(SimulationError):
        preset.search_band({0: 500e6, 15: 900e6}, 800e6)
