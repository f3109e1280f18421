import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases"
PS = 1e-12
NS = 1e-9


def pm_edges(f_out, f_ref, amplitude, cycles, phase=0.3, harmonic=0.0):
    """Rising edges of a clock whose phase is amplitude*sin(2 pi f_ref t + phase)."""
    k = np.arange(cycles, dtype=float)
    t = k / f_out
    for _ in range(20):
        deviation = amplitude * np.sin(2 * np.pi * f_ref * t + phase)
        deviation += harmonic * np.sin(4 * np.pi * f_ref * t)
        t = (k - deviation / (2 * np.pi)) / f_out
    return t + 3 * NS


# wrdata reader

def test_pairs_file_from_ngspice():
    data = measure.read_wrdata(CASES / "clocks_pairs.txt", ["ref", "fb"])
    t, v = data["ref"]
    assert t[0] == 0 and t[-1] == pytest.approx(3 * NS)
    assert v.max() == pytest.approx(1.8)
    ref = measure.edge_times(*data["ref"], 0.9)
    fb = measure.edge_times(*data["fb"], 0.9)
    assert ref == pytest.approx([0.55 * NS, 2.55 * NS], abs=1e-16)
    assert fb == pytest.approx([0.587 * NS, 2.587 * NS], abs=1e-16)


def test_single_scale_file_with_names_matches_pairs():
    pairs = measure.read_wrdata(CASES / "clocks_pairs.txt", ["ref", "fb"])
    single = measure.read_wrdata(CASES / "clocks_single.txt", ["ref", "fb"])
    forced = measure.read_wrdata(CASES / "clocks_single.txt", ["ref", "fb"], single_scale=True)
    for name in ("ref", "fb"):
        for mine, other in zip(single[name], pairs[name]):
            assert np.array_equal(mine, other)
        assert np.array_equal(forced[name][1], single[name][1])


def test_file_feedback_is_37_ps_late():
    data = measure.read_wrdata(CASES / "clocks_single.txt", ["ref", "fb"])
    ref = measure.edge_times(*data["ref"], 0.9)
    fb = measure.edge_times(*data["fb"], 0.9)
    errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx([37 * PS, 37 * PS], abs=1e-16)


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(CASES / "not_written.txt", ["ref"])


def test_empty_file():
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(CASES / "empty.txt", ["ref"])


def test_text_in_number_column():
    with pytest.raises(MeasureError, match=r"line 6 column 3: '0\.0000O000e\+00' is not a number"):
        measure.read_wrdata(CASES / "clocks_garbled.txt", ["ref", "fb"])


def test_nan_in_file():
    with pytest.raises(MeasureError, match="line 4 column 3: 'nan' is not finite"):
        measure.read_wrdata(CASES / "clocks_nan.txt", ["ref", "fb"])


def test_short_row():
    with pytest.raises(MeasureError, match="line 5: 3 fields where earlier lines have 4"):
        measure.read_wrdata(CASES / "clocks_ragged.txt", ["ref", "fb"])


def test_time_not_increasing():
    with pytest.raises(MeasureError, match=r"line 6: time of ref is not increasing \(4\.8e-12 then 2\.4e-12\)"):
        measure.read_wrdata(CASES / "clocks_backwards.txt", ["ref", "fb"])


@pytest.mark.parametrize("names", [["ref"], ["ref", "fb", "vdd"]])
def test_column_count_does_not_fit_names(names):
    with pytest.raises(MeasureError, match=r"4 columns do not fit \d vectors \(the file holds 2 as time/value pairs\)"):
        measure.read_wrdata(CASES / "clocks_pairs.txt", names)


def test_three_single_scale_vectors_are_not_two_pairs():
    data = measure.read_wrdata(CASES / "clocks_three.txt", ["ref", "fb", "rail"])
    assert data["rail"][1] == pytest.approx([1.8, 1.79, 1.78, 1.77])
    with pytest.raises(MeasureError, match=r"4 columns do not fit 2 vectors \(the file holds 3 as one time column\)"):
        measure.read_wrdata(CASES / "clocks_three.txt", ["ref", "fb"])


def test_forced_layout_that_does_not_fit():
    with pytest.raises(MeasureError, match="3 columns do not fit"):
        measure.read_wrdata(CASES / "clocks_single.txt", ["ref", "fb"], single_scale=False)


@pytest.mark.parametrize("names", [[], ["ref", "ref"]])
def test_bad_names(names):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "clocks_pairs.txt", names)


# Edges

def test_edges_rising_and_falling():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.edge_times(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.edge_times(t, v, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_edge_on_a_sample_is_counted_once():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.5, 1.0, 1.0]
    assert measure.edge_times(t, v, 0.5) == pytest.approx([1.0])


def test_edge_length_mismatch():
    with pytest.raises(MeasureError, match="time has 3 points but signal has 2"):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)


def test_edge_nan():
    with pytest.raises(MeasureError, match="signal holds nan at index 1"):
        measure.edge_times([0, 1, 2], [0, math.nan, 1], 0.5)


def test_never_crosses():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="never crosses 0.9 V rising"):
        measure.edge_times(t, np.full(11, 0.4), 0.9)
    with pytest.raises(MeasureError, match="never crosses 0.9 V falling"):
        measure.edge_times(t, np.linspace(0, 1.8, 11), 0.9, rising=False)


def test_period_and_frequency():
    edges = 0.2 * NS + 1.25 * NS * np.arange(9)
    assert measure.mean_period(edges) == pytest.approx(1.25 * NS)
    assert measure.mean_frequency(edges) == pytest.approx(800e6)


def test_period_needs_ordered_edges():
    with pytest.raises(MeasureError, match="not increasing"):
        measure.mean_period([2e-9, 1e-9, 3e-9])
    with pytest.raises(MeasureError, match="at least 2"):
        measure.mean_period([1e-9])


# Phase error

def test_phase_error_sign():
    ref = 20 * NS * np.arange(6)
    assert measure.phase_errors(ref, ref + 37 * PS) == pytest.approx(np.full(6, 37 * PS))
    assert measure.phase_errors(ref, ref - 37 * PS) == pytest.approx(np.full(6, -37 * PS))


def test_phase_error_picks_nearest_feedback_edge():
    ref = 20 * NS * np.arange(1, 5)
    fb = np.sort(np.concatenate([ref + 3 * NS, ref - 1 * NS]))
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(4, -1 * NS))


def test_phase_error_half_period_limit():
    ref = 20 * NS * np.arange(4)
    assert measure.phase_errors(ref, ref + 9.9 * NS) == pytest.approx(np.full(4, 9.9 * NS))
    with pytest.raises(MeasureError, match="reference edge 0 at 0.0000 ns has no feedback edge"):
        measure.phase_errors(ref, ref + 10.1 * NS)


def test_reference_edge_without_feedback_edge():
    ref = 20 * NS * np.arange(5)
    fb = np.delete(ref + 37 * PS, 3)
    with pytest.raises(MeasureError, match=r"reference edge 3 at 60\.0000 ns has no feedback edge"):
        measure.phase_errors(ref, fb)


def test_single_reference_edge_needs_period():
    with pytest.raises(MeasureError, match="period must be given"):
        measure.phase_errors([1e-9], [1.1e-9])
    assert measure.phase_errors([1e-9], [1.1e-9], period=20e-9) == pytest.approx([0.1e-9])


# Divide ratio

def test_feedback_counts():
    osc = 1.25 * NS * np.arange(80)
    fb = osc[[0, 16, 31, 47, 63]] + 80 * PS
    assert list(measure.feedback_counts(osc, fb)) == [16, 15, 16, 16]


def test_feedback_counts_edge_on_edge():
    osc = 1.25 * NS * np.arange(40)
    fb = osc[[2, 14, 26]]
    assert list(measure.feedback_counts(osc, fb)) == [12, 12]


def test_feedback_counts_need_covering_oscillator():
    osc = 1.25 * NS * np.arange(10, 40)
    with pytest.raises(MeasureError, match="do not cover"):
        measure.feedback_counts(osc, 1.25 * NS * np.array([0, 16]))


# Lock

def test_lock_cycles_counts_from_the_end():
    errors = np.full(20, 10 * PS)
    counts = np.full(20, 16)
    assert measure.lock_cycles(errors, counts, 16) == 20

    errors[-5] = 60 * PS
    assert measure.lock_cycles(errors, counts, 16) == 4
    errors[-5] = -60 * PS
    assert measure.lock_cycles(errors, counts, 16) == 4

    counts[-3] = 15
    assert measure.lock_cycles(errors, counts, 16) == 2
    assert measure.lock_cycles(errors, counts, 14) == 0


def test_lock_window_edge():
    counts = np.full(3, 10)
    assert measure.lock_cycles(np.array([70, 50, -50]) * PS, counts, 10) == 2
    assert measure.lock_cycles(np.array([70, 50.5, -50]) * PS, counts, 10) == 1


def test_lock_cycles_align_at_the_end():
    errors = np.array([200, 10, 10, 10, 10]) * PS
    counts = np.array([13, 16, 16])
    assert measure.lock_cycles(errors, counts, 16) == 2
    assert measure.lock_cycles(errors[1:], np.array([16, 16, 16, 16, 16, 16]), 16) == 4


def test_lock_cycles_bad_counts():
    with pytest.raises(MeasureError, match="whole numbers"):
        measure.lock_cycles([0.0], [15.5], 16)
    with pytest.raises(MeasureError, match="divide ratio must be a whole number"):
        measure.lock_cycles([0.0], [16], 15.5)


def test_static_phase():
    errors = np.array([300, 100, 20, 24]) * PS
    assert measure.static_phase(errors, settled=2) == pytest.approx(22 * PS)
    assert measure.static_phase(-errors, settled=2) == pytest.approx(-22 * PS)
    assert measure.static_phase(errors) == pytest.approx(111 * PS)
    with pytest.raises(MeasureError, match="only 4 errors"):
        measure.static_phase(errors, settled=5)
    with pytest.raises(MeasureError, match="at least 1"):
        measure.static_phase([])
    with pytest.raises(MeasureError, match="whole number"):
        measure.static_phase(errors, settled=2.5)


def test_trend_of_a_line_and_of_a_settled_tail():
    errors = np.concatenate([np.array([300, 200, 120, 80]), -10 - 0.5 * np.arange(10)]) * PS
    assert measure.trend(errors, 10) == pytest.approx(-0.5 * PS)
    settled = np.concatenate([errors, np.tile([-12, -14], 5) * PS])
    assert abs(measure.trend(settled, 10)) < 0.3 * PS
    with pytest.raises(MeasureError, match="only 14 errors"):
        measure.trend(errors, 15)
    with pytest.raises(MeasureError, match="at least 2 cycles"):
        measure.trend(errors, 1)


def test_step_correction_on_a_drifting_course():
    # the loop drifts 1 ps a cycle, and takes back 0.25 of a 25 ps step in the cycle after it
    course = -10 + 1.0 * np.arange(12)
    errors = course.copy()
    errors[8] += 25
    errors[9] += 25 * 0.75
    errors[10:] += 25 * 0.6
    correction, landed = measure.step_correction(errors * PS, 8, 25 * PS)
    assert correction == pytest.approx(0.25)
    assert landed == pytest.approx(25 * PS)


def test_step_correction_bad_input():
    errors = np.zeros(10)
    with pytest.raises(MeasureError, match="one after it"):
        measure.step_correction(errors, 9, 25 * PS)
    with pytest.raises(MeasureError, match="6 edges before"):
        measure.step_correction(errors, 4, 25 * PS)
    with pytest.raises(MeasureError, match="zero"):
        measure.step_correction(errors, 7, 0.0)


# Reference spur

@pytest.mark.parametrize("level", [-30.0, -40.0, -55.0])
def test_spur_of_known_pm(level):
    amplitude = 2 * 10 ** (level / 20)
    edges = pm_edges(800e6, 50e6, amplitude, 16 * 20 + 1)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(level, abs=0.2)


def test_spur_from_time_deviation():
    # 2 ps peak of edge wander at 800 MHz is 2*pi*800e6*2e-12 rad of phase
    k = np.arange(16 * 10 + 1)
    edges = k * 1.25 * NS + 2 * PS * np.cos(2 * np.pi * 50e6 * k * 1.25 * NS)
    expected = 20 * math.log10(2 * math.pi * 800e6 * 2 * PS / 2)
    assert expected == pytest.approx(-45.97, abs=0.01)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("f_out, cycles", [(800e6, 33), (800e6, 46), (790e6, 400)])
def test_spur_beside_a_strong_harmonic(f_out, cycles):
    edges = pm_edges(f_out, 50e6, 0.02, cycles, harmonic=0.2)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-40.0, abs=0.2)


def test_spur_of_sawtooth_phase():
    # A kick of 0.05 rad every reference cycle that bleeds off linearly: the sawtooth's
    # fundamental has a peak of 0.05/pi rad.
    k = np.arange(16 * 12 + 1, dtype=float)
    t = k * 1.25 * NS
    for _ in range(30):
        phase = 0.05 * ((50e6 * t) % 1 - 0.5)
        t = (k - phase / (2 * np.pi)) * 1.25 * NS
    expected = 20 * math.log10(0.05 / math.pi / 2)
    assert measure.spur_dbc(t, 50e6) == pytest.approx(expected, abs=0.2)


def test_spur_of_doubled_deviation_is_6_db_up():
    low = measure.spur_dbc(pm_edges(800e6, 50e6, 0.01, 161), 50e6)
    high = measure.spur_dbc(pm_edges(800e6, 50e6, 0.02, 161), 50e6)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_needs_two_reference_periods():
    with pytest.raises(MeasureError, match="1.94 reference periods, at least 2 needed"):
        measure.spur_dbc(1.25 * NS * np.arange(32), 50e6)

    t = 1.25 * NS * np.arange(33)
    edges = t + 1 * PS * np.sin(2 * np.pi * 50e6 * t)
    expected = 20 * math.log10(2 * math.pi * 800e6 * PS / 2)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(expected, abs=0.2)


def test_spur_reference_above_half_clock():
    with pytest.raises(MeasureError, match="not below half"):
        measure.spur_dbc(1.25 * NS * np.arange(100), 500e6)


# Power

def test_power_of_constant_current():
    t = np.linspace(0, 100 * NS, 57)
    current = np.full(t.size, -2e-3)
    assert measure.average_power(t, current, 1.8, 13.3 * NS, 71.9 * NS) == pytest.approx(3.6e-3, rel=1e-12)


def test_power_of_ramp():
    t = np.linspace(0, 10 * NS, 11)
    current = 1e-3 * t / (10 * NS)
    # mean of a ramp over 2.5 to 7.5 ns is its value at 5 ns
    assert measure.average_power(t, current, 1.71, 2.5 * NS, 7.5 * NS) == pytest.approx(1.71 * 0.5e-3, rel=1e-12)


def test_power_window_errors():
    t = np.linspace(0, 10 * NS, 11)
    current = np.ones(11)
    with pytest.raises(MeasureError, match="is empty"):
        measure.average_power(t, current, 1.8, 5 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.average_power(t, current, 1.8, 5 * NS, 11 * NS)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.average_power(t, current, 1.8, -1 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="supply current has 10"):
        measure.average_power(t, current[1:], 1.8, 1 * NS, 5 * NS)


# Worst of corners

@pytest.mark.parametrize("values", [
    {"tt": -45.0, "ss": -38.0, "ff": -50.0},
    {"ff": -50.0, "ss": -38.0, "tt": -45.0},
])
def test_worst_spur_both_orders(values):
    assert measure.worst(values, "max") == ("ss", -38.0)
    assert measure.worst(values, "min") == ("ff", -50.0)


def test_worst_sequence_both_orders():
    assert measure.worst([120, 300], "min") == (0, 120.0)
    assert measure.worst([300, 120], "min") == (1, 120.0)
    assert measure.worst([120, 300], "max") == (1, 300.0)
    assert measure.worst([300, 120], "max") == (0, 300.0)


def test_worst_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst({}, "max")
    with pytest.raises(MeasureError, match="'max' or 'min'"):
        measure.worst([1.0, 2.0], "largest")
    with pytest.raises(MeasureError, match="nan"):
        measure.worst({"tt": 1.0, "ss": math.nan}, "max")


# First-cycle correction

@pytest.mark.parametrize("sign", [1, -1])
def test_first_cycle_correction_known(sign):
    errors = sign * np.array([300, 234, 180, 140]) * PS
    assert measure.first_cycle_correction(errors) == pytest.approx(0.22, abs=1e-12)


def test_first_cycle_correction_order_matters():
    assert measure.first_cycle_correction(np.array([300, 150]) * PS) == pytest.approx(0.5)
    assert measure.first_cycle_correction(np.array([150, 300]) * PS) == pytest.approx(-1.0)


def test_first_cycle_correction_bad_input():
    with pytest.raises(MeasureError, match="no step"):
        measure.first_cycle_correction(np.array([20, 10]) * PS)
    with pytest.raises(MeasureError, match="changed sign"):
        measure.first_cycle_correction(np.array([300, -40]) * PS)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.first_cycle_correction(np.array([300]) * PS)
    with pytest.raises(MeasureError, match="nan"):
        measure.first_cycle_correction(np.array([300 * PS, math.nan]))


# beta less the restart's drift

def test_drift_corrected_correction_known():
    # beta 0.2 with 25 ps of drift a cycle, which the raw figure reads as a weaker correction
    drift = np.array([4, 29]) * PS
    stepped = np.array([304, 304 * 0.8 + 29 - 4 * 0.8]) * PS
    assert measure.drift_corrected_correction(stepped, drift) == pytest.approx(0.2, abs=1e-9)
    assert measure.first_cycle_correction(stepped) == pytest.approx(1 - stepped[1] / stepped[0])


def test_drift_corrected_correction_order_matters():
    stepped = np.array([300, 200]) * PS
    drift = np.array([0, 30]) * PS
    assert measure.drift_corrected_correction(stepped, drift) == pytest.approx(1 - 170 / 300)
    with pytest.raises(MeasureError, match="no step"):
        measure.drift_corrected_correction(drift, drift)


def test_drift_corrected_correction_bad_input():
    with pytest.raises(MeasureError, match="at least 2"):
        measure.drift_corrected_correction(np.array([300, 200]) * PS, np.array([0]) * PS)
    with pytest.raises(MeasureError, match="nan"):
        measure.drift_corrected_correction(np.array([300, 200]) * PS, np.array([0, math.nan]))


# Logic levels at given instants

def test_levels_at_known():
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = np.array([0, 0, 1.8, 1.8, 0])
    found = measure.levels_at(t, v, np.array([0.5, 1.4, 1.6, 3.2, 3.6]) * NS, 0.9)
    assert found.tolist() == [False, False, True, True, False]


@pytest.mark.parametrize("t, v, times", [
    (np.array([0, 1, 2]) * NS, np.array([0, 1.8]), np.array([1]) * NS),
    (np.array([0, 2, 1]) * NS, np.array([0, 1.8, 0]), np.array([1]) * NS),
    (np.array([0, 1, 2]) * NS, np.array([0, 1.8, 0]), np.array([3]) * NS),
    (np.array([0, 1, 2]) * NS, np.array([0, math.nan, 0]), np.array([1]) * NS),
])
def test_levels_at_bad_input(t, v, times):
    with pytest.raises(MeasureError):
        measure.levels_at(t, v, times, 0.9)
