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


# Waveforms

def test_crossings_of_a_dead_ring_fail():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(SimulationError, match="ph0"):
        preset.crossings({"ph0": (t, np.full(t.size, 0.2))}, "ph0", 1.8)
    edges = preset.crossings({"ph0": (t, 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t))}, "ph0", 1.8)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 * NS), rel=1e-3)


def test_missing_waveform_file_fails(tmp_path):
    class Folder:
        folder = tmp_path

    with pytest.raises(SimulationError, match="absent"):
        preset.waves_of(Folder(), "absent", ["ph0"])


# The model's line and the first code

SPAN = 0.165


def test_line_code_inverts_line_hz():
    for code in (0, 700, 2048, 4000):
        hz = preset.line_hz(800e6, code, SPAN)
        assert preset.line_code(2048, 800e6, hz, SPAN) == pytest.approx(code, abs=1e-6)
    assert preset.line_hz(800e6, preset.MID_CODE, SPAN) == pytest.approx(800e6)


@pytest.mark.parametrize("hz", [math.nan, 0.0, -1.0, "800e6"])
def test_line_code_refuses_garbled_input(hz):
    with pytest.raises(SimulationError):
        preset.line_code(2048, hz, 800e6, SPAN)


def map_of(mid_hz):
    return {band: mid_hz(band) for band in preset.MAP_BANDS}


def test_first_code_puts_the_mapped_band_on_the_target():
    map_hz = map_of(lambda band: 600e6 + 15e6 * band)
    code = preset.first_code(map_hz, 13, 800e6, SPAN)
    assert preset.line_hz(795e6, code, SPAN) == pytest.approx(800e6, rel=2e-5)
    # a map that reads 2% low is taken out by the scale of a read
    low = map_of(lambda band: (600e6 + 15e6 * band) / 1.02)
    assert preset.first_code(low, 13, 800e6, SPAN, 1.02) == code


def test_first_code_stays_on_the_dac():
    map_hz = map_of(lambda band: 600e6 + 15e6 * band)
    assert preset.first_code(map_hz, 0, 800e6, SPAN) == preset.TOP_CODE
    assert preset.first_code(map_hz, 15, 500e6, SPAN) == 0


def test_map_scale_of_a_read_on_the_map_is_one():
    map_hz = map_of(lambda band: 600e6 + 15e6 * band)
    hz = preset.line_hz(795e6, 1500, SPAN)
    assert preset.map_scale(map_hz, preset.Reading(13, 1500, hz, 0.0, {}), SPAN) == pytest.approx(1.0)
    assert preset.map_scale(map_hz, preset.Reading(13, 1500, 1.02 * hz, 0.0, {}), SPAN) == pytest.approx(1.02)


def test_estimate_from_one_read_follows_the_line():
    hz = preset.line_hz(780e6, 1000, SPAN)
    found, error = preset.estimate([(1000, hz)], preset.line_hz(780e6, 1200, SPAN), SPAN)
    assert found == pytest.approx(1200, abs=1e-6)
    assert error == pytest.approx(preset.PLANT_SHARE * 200 + 1)


def test_estimate_from_two_reads_takes_the_secant():
    found, error = preset.estimate([(1000, 790e6), (1100, 800e6), (1400, 830e6)], 795e6, SPAN)
    assert found == pytest.approx(1050)
    assert error == pytest.approx(preset.SECANT_SHARE * 50 + 1)


def test_crossing_may_leave_the_dac():
    assert preset.crossing([(3900, 790e6), (4000, 791e6)], 800e6) == pytest.approx(4900)
    assert preset.next_code([(3900, 790e6), (4000, 791e6)], 800e6) == preset.TOP_CODE


# Band decisions

@pytest.mark.parametrize("band, code, settled, left, expected", [
    (14, 1300, True, 0, False),      # inside the window
    (15, 700, True, 0, True),        # below it, one band down
    (0, 700, True, 0, False),        # no band below
    (14, 3500, True, 0, True),       # above it, one band up
    (14, 3500, True, -1, False),     # above it just after a hop down: kept, as the logic does
    (14, 4095, False, -1, True),     # held at the DAC's top just after a hop down: up again
    (15, 4095, False, 0, False),     # held at the top of the top band: the search ends there
    (14, 1300, False, 0, True),      # not settled is never inside
])
def test_leaves_follows_the_logic(band, code, settled, left, expected):
    assert preset.leaves(band, code, settled, left) is expected


def test_only_a_full_run_within_one_lsb_accepts():
    assert preset.Reading(14, 1300, 800e6, 39 * PS, {}, 8).accepted
    assert not preset.Reading(14, 1300, 800e6, 41 * PS, {}, 8).accepted
    assert not preset.Reading(14, 1300, 800e6, 1 * PS, {}, 2).accepted


# The whole search on a stand-in ring

class Ring:
    """A ring on the model's line in every band, read without a simulator."""

    def __init__(self, f0, pump_hz=-1.6e6):
        self.f0, self.pump_hz, self.log = f0, pump_hz, []

    def hz(self, band, code):
        return self.f0(band) * (1 + SPAN * code / 4096)

    def frequency_run(self, run, name, band, code, n=16, pump=False, periods=8, margin=1.5, **_):
        self.log.append((name, band, code, pump, periods, margin))
        hz = self.hz(band, code) + (self.pump_hz if pump else 0.0)
        return preset.Reading(band, code, hz, periods * (n / hz - PERIOD), {}, periods)


class Corner:
    corner = "tt"


def search(monkeypatch, f0, map_scale=1.0, pump_hz=-1.6e6):
    ring = Ring(f0, pump_hz)
    map_hz = {band: ring.hz(band, preset.MID_CODE) / map_scale for band in preset.MAP_BANDS}
    monkeypatch.setattr(preset, "frequency_run", ring.frequency_run)
    monkeypatch.setattr(preset, "band_map", lambda run: map_hz)
    return ring


def test_search_hops_and_accepts_a_full_run(monkeypatch):
    # band 15 needs code 784, below the window, and band 14 code 1512; the map reads 3% low
    ring = search(monkeypatch, lambda band: 450e6 + 22e6 * band - 2e4 * band ** 2, map_scale=1.03)
    found = preset.read_preset(Corner(), 16)
    assert found.band == 14
    # accepted with the pump on, as the logic reads
    assert abs((ring.hz(found.band, found.code) + ring.pump_hz) / 800e6 - 1) * 8 * PERIOD <= preset.LSB
    assert found.shift_fine_codes == pytest.approx(-1.6e6 / found.hz_per_code, rel=1e-3)
    names = [one[0] for one in ring.log]
    assert len(names) == len(set(names))
    assert [one[1] for one in ring.log][0] == 15
    # far reads are short, the accepting, pump-off and slope reads full
    assert ring.log[0][4] == 2
    assert ring.log[0][5] == preset.STOP_MARGIN
    assert all(one[3] for one in ring.log[:-2])
    assert [one[4] for one in ring.log if one[1:4] == (14, found.code, True)][-1] == 8
    assert [one[4] for one in ring.log if not one[3]] == [8]
    assert sum(1 for one in ring.log if one[4] == 8 and one[3]) >= 2


def test_search_without_the_pump_off_read_accepts_the_same_code(monkeypatch):
    f0 = lambda band: 450e6 + 22e6 * band - 2e4 * band ** 2
    ring = search(monkeypatch, f0, map_scale=1.03)
    whole = preset.read_preset(Corner(), 16)
    ring.log.clear()
    found = preset.read_preset(Corner(), 16, pump_off=False)
    assert (found.band, found.code, found.hz_per_code) == (whole.band, whole.code, whole.hz_per_code)
    assert all(one[3] for one in ring.log)
    assert math.isnan(found.ring_hz) and math.isnan(found.shift_fine_codes)


def test_each_full_read_is_announced_before_it_runs(monkeypatch):
    ring = search(monkeypatch, lambda band: 450e6 + 22e6 * band - 2e4 * band ** 2, map_scale=1.03)
    announced = []
    found = preset.read_preset(Corner(), 16, on_final=lambda band, code: announced.append((band, code, len(ring.log))))
    full = [(one[1], one[2], at) for at, one in enumerate(ring.log) if one[3] and one[4] == 8]
    assert announced
    assert announced[-1][:2] == (found.band, found.code)
    for band, code, before in announced:
        assert any(read[:2] == (band, code) and read[2] >= before for read in full)


def test_search_reads_a_full_run_where_a_short_one_is_on_target(monkeypatch):
    # band 14 runs 805.5 MHz at mid code, and 800 MHz at code 1866
    ring = search(monkeypatch, lambda band: 440e6 + 22e6 * band - 2e4 * band ** 2, pump_hz=0.0)
    found = preset.read_preset(Corner(), 16)
    assert (found.band, found.code) == (14, 1866)
    assert [one[4] for one in ring.log if one[1:4] == (14, 1866, True)] == [2, 8]
    assert len(ring.log) == 4


def test_search_fails_where_no_band_reaches(monkeypatch):
    ring = search(monkeypatch, lambda band: 400e6 + 15e6 * band)
    with pytest.raises(SimulationError, match="no band reaches 800.0 MHz"):
        preset.read_preset(Corner(), 16)
    assert [one[1:3] for one in ring.log] == [(15, preset.TOP_CODE)]


def test_a_failed_read_fails_the_search(monkeypatch):
    search(monkeypatch, lambda band: 440e6 + 22e6 * band)

    def broken(*arguments, **keywords):
        raise SimulationError("ngspice run preset failed")

    monkeypatch.setattr(preset, "frequency_run", broken)
    with pytest.raises(SimulationError, match="ngspice run preset failed"):
        preset.read_preset(Corner(), 16)


class Capture:
    corner, vdd = "tt", 1.8

    def __init__(self):
        self.decks = {}

    def simulate(self, name, body):
        self.decks[name] = body
        raise SimulationError("captured")


@pytest.mark.parametrize("periods, margin, stop", [(8, 1.5, 260e-9), (2, 1.5, 140e-9), (8, 0.5, 240e-9),
                                                   (2, 0.5, 120e-9)])
def test_frequency_run_stops_after_its_last_edge(periods, margin, stop):
    run = Capture()
    with pytest.raises(SimulationError, match="captured"):
        preset.frequency_run(run, "one", 14, 1300, periods=periods, margin=margin)
    line = next(one for one in run.decks["one"].splitlines() if one.startswith(".tran"))
    assert float(line.split()[2]) == pytest.approx(stop)
