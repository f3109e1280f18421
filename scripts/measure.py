"""Figures from ngspice transient output for the ring and closed-loop benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# Input checks

def _trace(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} points, at least {min_length} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} holds {array[bad[0]]} at index {bad[0]}")
    return array


def _increasing(name, array):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        k = bad[0]
        raise MeasureError(
            f"{name} is not increasing at index {k + 1} "
            f"({array[k]:.6g} then {array[k + 1]:.6g})")


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _whole(name, value):
    number = _scalar(name, value, positive=True)
    if number != round(number):
        raise MeasureError(f"{name} must be a whole number, got {value!r}")
    return int(number)


# ngspice wrdata files

def read_wrdata(path, names, single_scale=None):
    """Read an ngspice wrdata file into {name: (t, v)}.

    Without `set wr_singlescale` every vector has its own time column (t v t v ...),
    with it there is one time column followed by the vectors. single_scale=None picks
    the layout from the file itself. A header written by `set wr_vecnames` is skipped.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # vecnames header
    if all(not _is_number(field) for field in rows[0][1]):
        rows = rows[1:]
        if not rows:
            raise MeasureError(f"{path}: header only, no data")

    width = len(rows[0][1])
    data = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(
                f"{path} line {number}: {len(fields)} fields where earlier lines have {width}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path} line {number} column {column + 1}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(
                    f"{path} line {number} column {column + 1}: {field!r} is not finite")
            data[row, column] = value
    line_numbers = [number for number, _ in rows]
    if len(data) < 2:
        raise MeasureError(f"{path}: one time point only")

    # Transient pairs repeat one time column, which tells the layouts apart where the
    # column count alone cannot (four columns are two pairs or three single-scale vectors).
    count = len(names)
    looks_paired = width % 2 == 0 and all(
        np.array_equal(data[:, column], data[:, 0]) for column in range(2, width, 2))
    if single_scale is None:
        single_scale = not looks_paired
        held = width - 1 if single_scale else width // 2
        layout = "one time column" if single_scale else "time/value pairs"
        if held != count:
            raise MeasureError(
                f"{path}: {width} columns do not fit {count} vectors "
                f"(the file holds {held} as {layout})")
    expected = count + 1 if single_scale else 2 * count
    if width != expected:
        layout = "one time column" if single_scale else "time/value pairs"
        raise MeasureError(
            f"{path}: {width} columns do not fit {count} vectors "
            f"(expected {expected} as {layout})")

    result = {}
    for index, name in enumerate(names):
        if single_scale:
            t, v = data[:, 0], data[:, index + 1]
        else:
            t, v = data[:, 2 * index], data[:, 2 * index + 1]
        steps = np.flatnonzero(np.diff(t) <= 0)
        if steps.size:
            row = steps[0] + 1
            raise MeasureError(
                f"{path} line {line_numbers[row]}: time of {name} is not increasing "
                f"({t[row - 1]:.6g} then {t[row]:.6g})")
        result[name] = (t.copy(), v.copy())
    return result


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# Edges and periods

def edge_times(t, v, threshold, rising=True):
    """Threshold crossing times, interpolated linearly between samples."""
    t = _trace("time", t, 2)
    v = _trace("signal", v, 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    _increasing("time", t)
    threshold = _scalar("threshold", threshold)

    before, after = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        hits = np.flatnonzero((before > threshold) & (after <= threshold))
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(
            f"signal never crosses {threshold:g} V {direction} "
            f"(it spans {v.min():g} to {v.max():g} V)")

    fraction = (threshold - before[hits]) / (after[hits] - before[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def mean_period(edges):
    edges = _trace("edge list", edges, 2)
    _increasing("edge list", edges)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def mean_frequency(edges):
    return 1.0 / mean_period(edges)


# Loop figures

def phase_errors(ref_edges, fb_edges, period=None):
    """Feedback edge minus reference edge for every reference edge (positive = feedback late).

    The nearest feedback edge is taken, and it must lie within half a reference period.
    The period defaults to the mean spacing of the reference edges.
    """
    ref = _trace("reference edges", ref_edges, 1)
    fb = _trace("feedback edges", fb_edges, 1)
    _increasing("reference edges", ref)
    _increasing("feedback edges", fb)
    if period is None:
        if ref.size < 2:
            raise MeasureError("one reference edge only, so the period must be given")
        period = mean_period(ref)
    half = _scalar("period", period, positive=True) / 2

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    missing = np.flatnonzero(np.abs(errors) > half)
    if missing.size:
        k = missing[0]
        raise MeasureError(
            f"reference edge {k} at {ref[k] * 1e9:.4f} ns has no feedback edge within "
            f"half a period ({half * 1e12:.1f} ps); the nearest is {errors[k] * 1e12:+.1f} ps away")
    return errors


def first_cycle_correction(errors, least=50e-12):
    """beta of the proportional path, 1 - e1/e0, from the first two phase errors after a step.

    The step e0 must be at least `least` so that the ratio is not noise, and e1 must keep its
    sign: a loop that overshoots in one cycle has no meaningful beta of this form.
    """
    errors = _trace("phase errors", errors, 2)
    least = _scalar("least step", least, positive=True)
    step, next_error = errors[0], errors[1]
    if abs(step) < least:
        raise MeasureError(f"the first phase error {step * 1e12:+.1f} ps is under {least * 1e12:.0f} ps, "
                           "so it is no step")
    if next_error * step < 0:
        raise MeasureError(f"the error changed sign in one cycle ({step * 1e12:+.1f} then "
                           f"{next_error * 1e12:+.1f} ps)")
    return float(1 - next_error / step)


def drift_corrected_correction(errors, reference, least=50e-12):
    """beta as in first_cycle_correction, from a step run less a reference run without the step.

    The reference run starts from the same preset on time, so its first two errors hold the drift
    of the ring's restart, which the step run carries too.
    """
    errors = _trace("phase errors", errors, 2)
    reference = _trace("reference phase errors", reference, 2)
    return first_cycle_correction(errors[:2] - reference[:2], least)


def levels_at(t, v, times, threshold):
    """Whether the signal is above threshold at each of the given times, by linear interpolation."""
    t = _trace("time", t, 2)
    v = _trace("signal", v, 2)
    times = _trace("sample times", times, 1)
    threshold = _scalar("threshold", threshold)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and the signal {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not sorted")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times from {times.min():.6g} to {times.max():.6g} s lie outside "
                           f"the wave ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, v) > threshold


def feedback_counts(osc_edges, fb_edges):
    """Oscillator rising edges between consecutive feedback rising edges."""
    osc = _trace("oscillator edges", osc_edges, 1)
    fb = _trace("feedback edges", fb_edges, 2)
    _increasing("oscillator edges", osc)
    _increasing("feedback edges", fb)
    if osc[0] > fb[0] or osc[-1] < fb[-1]:
        raise MeasureError(
            f"oscillator edges ({osc[0] * 1e9:.4f} to {osc[-1] * 1e9:.4f} ns) do not cover "
            f"the feedback edges ({fb[0] * 1e9:.4f} to {fb[-1] * 1e9:.4f} ns)")

    # Each interval is closed at its start, so an oscillator edge that lands exactly on a
    # feedback edge is counted once.
    return np.diff(np.searchsorted(osc, fb, side="left"))


def lock_cycles(errors, counts, n, window=50e-12):
    """Consecutive reference cycles at the end of the run with count n and |error| <= window.

    errors and counts are aligned at their last entries, so the run's last feedback edge
    closes both the last count and the last error.
    """
    errors = _trace("phase errors", errors, 1)
    counts = _trace("feedback counts", counts, 1)
    if np.any(counts != np.round(counts)):
        raise MeasureError("feedback counts must be whole numbers")
    n = _whole("divide ratio", n)
    window = _scalar("lock window", window, positive=True)

    length = min(errors.size, counts.size)
    good = (counts[-length:] == n) & (np.abs(errors[-length:]) <= window)
    failed = np.flatnonzero(~good)
    return int(length if failed.size == 0 else length - 1 - failed[-1])


def static_phase(errors, settled=None):
    """Mean of the last `settled` phase errors (all of them when settled is None)."""
    errors = _trace("phase errors", errors, 1)
    if settled is not None:
        settled = _whole("settled", settled)
        if settled > errors.size:
            raise MeasureError(f"{settled} settled cycles asked for but only {errors.size} errors given")
        errors = errors[-settled:]
    return float(errors.mean())


def trend(errors, settled):
    """Slope of the least-squares line through the last `settled` phase errors, per cycle."""
    errors = _trace("phase errors", errors, 2)
    settled = _whole("settled", settled)
    if settled < 2:
        raise MeasureError(f"a trend needs at least 2 cycles, {settled} asked for")
    if settled > errors.size:
        raise MeasureError(f"{settled} settled cycles asked for but only {errors.size} errors given")
    return float(np.polyfit(np.arange(settled, dtype=float), errors[-settled:], 1)[0])


def step_correction(errors, at, size, base=6):
    """Share of a phase step of `size` at edge `at` that the loop takes back by the next edge.

    The loop's own course is the line through the `base` errors before the step, carried on to
    the two edges after it, so a loop still drifting slowly is not read as a correction.
    Returns the correction and the step as it landed (the error at `at` above that line).
    """
    errors = _trace("phase errors", errors)
    size = _scalar("step", size)
    base = _whole("base cycles", base)
    if base < 2:
        raise MeasureError(f"the course before the step needs at least 2 cycles, {base} asked for")
    if abs(size) <= 0:
        raise MeasureError("the step is zero")
    if not base <= at < errors.size - 1:
        raise MeasureError(f"a step at edge {at} needs {base} edges before it and one after it, "
                           f"{errors.size} errors given")
    slope, intercept = np.polyfit(np.arange(base, dtype=float), errors[at - base:at], 1)
    course = intercept + slope * np.array([base, base + 1])
    return float((course[1] + size - errors[at + 1]) / size), float(errors[at] - course[0])


def spur_dbc(edges, f_ref):
    """Reference spur of a clock in dBc, from its rising edge times.

    The edge times are fitted over a whole number of reference periods with a straight line
    (start time and mean period) and the harmonics of f_ref that the edge rate can resolve.
    The peak phase deviation A of the f_ref term gives the narrow-band PM sideband
    20*log10(A/2).
    """
    edges = _trace("edge list", edges, 3)
    _increasing("edge list", edges)
    f_ref = _scalar("reference frequency", f_ref, positive=True)
    period = mean_period(edges)
    if f_ref >= 0.5 / period:
        raise MeasureError(
            f"reference {f_ref / 1e6:g} MHz is not below half the clock's {1e-6 / period:g} MHz")

    span = edges[-1] - edges[0]
    whole = math.floor(span * f_ref * (1 + 1e-9))
    if whole < 2:
        raise MeasureError(
            f"edges cover {span * f_ref:.2f} reference periods, at least 2 needed")

    # Keep the edges of exactly `whole` periods: the edge that starts period whole+1 repeats
    # the phase of the first one and would bias the fit.
    elapsed = edges - edges[0]
    elapsed = elapsed[elapsed < whole / f_ref - period / 2]
    index = np.arange(elapsed.size, dtype=float)

    # The higher harmonics are fitted as well because over a short record they leak into
    # the slope, and through it into the f_ref term.
    harmonics = max(1, math.floor((1 / (period * f_ref) - 1) / 2))
    columns = [np.ones_like(index), index]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * f_ref * elapsed
        columns += [np.cos(angle), np.sin(angle)]

    # Fit in clock periods to keep the system well conditioned
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), elapsed / period, rcond=None)
    amplitude = 2 * math.pi * math.hypot(coefficients[2], coefficients[3]) / coefficients[1]
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean of vdd*|i| over [t_from, t_to] in W, trapezoidal in time."""
    t = _trace("time", t, 2)
    current = _trace("supply current", i_supply, 2)
    if t.size != current.size:
        raise MeasureError(f"time has {t.size} points but supply current has {current.size}")
    _increasing("time", t)
    vdd = _scalar("vdd", vdd, positive=True)
    t_from = _scalar("window start", t_from)
    t_to = _scalar("window end", t_to)
    if t_to <= t_from:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s is empty")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(
            f"window {t_from * 1e9:g} to {t_to * 1e9:g} ns lies outside the data "
            f"({t[0] * 1e9:g} to {t[-1] * 1e9:g} ns)")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    ends = np.interp([t_from, t_to], t, current)
    magnitude = np.abs(np.concatenate([[ends[0]], current[inside], [ends[1]]]))
    area = np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(times))
    return vdd * area / (t_to - t_from)


# Corner summaries

def worst(values, key):
    """The worst entry of a mapping or sequence as (label, value).

    key is "max" when a higher figure is worse (spur, power) and "min" when a lower one is
    (lock cycles). A sequence is labelled by position.
    """
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst from")
    labels = [label for label, _ in items]
    figures = _trace("values", [figure for _, figure in items], 1)
    index = int(np.argmax(figures) if key == "max" else np.argmin(figures))
    return labels[index], float(figures[index])
