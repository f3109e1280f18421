"""Preset band and integral code of the closed loop, read as the logic's frequency runs read them."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import loop_deck as deck
import measure
from spicerun import SimulationError

LSB = 40e-12             # PFD word
BASELINE = 2             # compared edge that a run starts from, as the logic's MEASURE_BASELINE
PERIODS = 8              # the longest frequency run
STOP_MARGIN = 1.5        # periods after the last compared edge: a ring 10% slow still gives it
REFERENCE_DELAY = 10e-9  # first reference edge
RESTART_EDGE = 1         # reference edge that ring and counter restart on
FLOP_DELAY = 200e-12     # release after the reference source's edge: buffer and the sequencer's flops
# Trap reads the ring about 0.2% slow at ff at a 24 ps step. The closed loop runs at the same
# step (xtrtol keeps its XSPICE devices from cutting it), so the preset must be read there too.
TIME_STEP = 24e-12
TOP_CODE = 0xFFF
MID_CODE = 128 << 4
MAIN_LOW, MAIN_HIGH = 64, 192
BAND_STEP = 1100         # codes that a hop shifts the other way, as the logic's BAND_STEP
SEARCH_COUNT = 33 / 32   # a band's trial bit is kept below this share of the target at mid code
MAP_BANDS = (0, 5, 10, 15)
MAP_START = 60e-9
MAP_WINDOW = 30e-9
MAP_SETTLE = 12e-9
FIRST_SLOPE = 0.165 / 4096  # the DAC's span per fine code as a share of the frequency, for the first step
READS = 8                # code reads in one band before we give up
HOPS = 3
SLOPE_NEAR = 48          # a read this close to the preset gives its slope
SLOPE_STEP = 24          # otherwise one more read, 1.5 main codes off


@dataclass
class Preset:
    band: int
    code: int                 # 12-bit integral code (8 main, 4 fine)
    ring_hz: float            # N x the feedback frequency at band and code, pump off, after the restart
    hz_per_code: float        # slope of ring_hz per fine code near code
    ring_hz_pump_on: float    # the same codes with the pump enabled behind the cleared PFD
    shift_fine_codes: float   # (ring_hz_pump_on - ring_hz) / hz_per_code
    drift_lsb: float          # the preset's drift over the longest run (8 periods), in 40 ps LSB


@dataclass
class Reading:
    band: int
    code: int
    ring_hz: float            # from the feedback edges, or from ph0 where the run has none
    drift_s: float            # feedback against reference over the run, nan without both
    probes: dict              # mean of each probed node over the run, and its value at the release


# Edges of one run

def _edges(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{name} are not numeric: {error}") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise SimulationError(f"{name} must be a finite list of times")
    if np.any(np.diff(array) <= 0):
        raise SimulationError(f"{name} must be increasing")
    return array


def compared_edges(ref_edges, fb_edges, release, count):
    """The restart's reference edge and the count after it, with the feedback edge of each.

    The reference edge at or before the release is the restart edge. The counter's first edge
    after the release lines up with it, and its k-th edge with the k-th reference edge after it.
    """
    ref = _edges("reference edges", ref_edges)
    fb = _edges("feedback edges", fb_edges)
    if not math.isfinite(release):
        raise SimulationError("the release time must be finite")
    ref = ref[np.searchsorted(ref, release, side="right") - 1:] if np.any(ref <= release) else ref[:0]
    fb = fb[fb > release]
    if ref.size < count + 1 or fb.size < count + 1:
        raise SimulationError(f"{ref.size} reference and {fb.size} feedback edges from the restart, "
                              f"{count + 1} needed")
    ref, fb = ref[:count + 1], fb[:count + 1]
    period = (ref[-1] - ref[0]) / count

    # a feedback period far from the reference's means a miscount or an aliased pairing
    gaps = np.diff(fb[1:]) / period
    if np.any((gaps < 0.5) | (gaps > 1.5)) or fb[0] - ref[0] > period:
        raise SimulationError("feedback edges after the restart are not one to a reference period")
    return ref, fb


def drift_of(ref_edges, fb_edges, release, baseline=BASELINE, periods=PERIODS):
    """Drift of the feedback edge against the reference from the baseline edge to periods later
    (positive when the ring is slow), and the reference period over the same run."""
    ref, fb = compared_edges(ref_edges, fb_edges, release, baseline + periods)
    start, end = baseline, baseline + periods
    reference = ref[end] - ref[start]
    return float((fb[end] - fb[start]) - reference), float(reference / periods)


def ring_frequency(drift, periods, n, period):
    """N times the feedback frequency of a run that drifted by drift over periods."""
    for name, value in (("drift", drift), ("periods", periods), ("n", n), ("period", period)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{name} must be a finite number, got {value!r}")
    if periods <= 0 or n <= 0 or period <= 0:
        raise SimulationError("periods, n and the period must be positive")
    feedback = period + drift / periods
    if feedback <= 0:
        raise SimulationError(f"a drift of {drift:g} s over {periods} periods leaves no feedback period")
    return n / feedback


# Codes

def _points(points):
    table = sorted((int(code), float(hz)) for code, hz in points)
    if len(table) < 2:
        raise SimulationError(f"{len(table)} reads, at least two needed")
    codes = [code for code, _ in table]
    if len(set(codes)) != len(codes):
        raise SimulationError("two reads at the same code")
    if any(not math.isfinite(hz) or hz <= 0 for _, hz in table):
        raise SimulationError("every read frequency must be finite and positive")
    return table


def next_code(points, target):
    """The code where the line through the two reads around target (or nearest it) meets it."""
    table = _points(points)
    if not math.isfinite(target) or target <= 0:
        raise SimulationError(f"target {target!r} must be finite and positive")
    below = [one for one in table if one[1] <= target]
    above = [one for one in table if one[1] > target]
    if below and above:
        pair = [max(below, key=lambda one: one[1]), min(above, key=lambda one: one[1])]
    else:
        pair = sorted(table, key=lambda one: abs(one[1] - target))[:2]
    (code_a, hz_a), (code_b, hz_b) = pair
    if hz_a == hz_b:
        raise SimulationError(f"codes {code_a} and {code_b} read the same frequency")
    slope = (hz_b - hz_a) / (code_b - code_a)
    if slope <= 0:
        raise SimulationError(f"the ring slows from code {min(code_a, code_b)} to {max(code_a, code_b)}")
    return int(np.clip(round(code_a + (target - hz_a) / slope), 0, TOP_CODE))


def slope_near(points, code):
    """Hz per fine code between the read at code (or nearest it) and the next nearest read."""
    table = _points(points)
    nearest = sorted(table, key=lambda one: (abs(one[0] - code), one[0]))
    (code_a, hz_a), (code_b, hz_b) = nearest[:2]
    return (hz_b - hz_a) / (code_b - code_a)


def search_band(map_hz, target):
    """The band that the logic's search keeps: the highest whose mid code runs below
    SEARCH_COUNT times the target, from a quadratic through the mapped bands."""
    bands = sorted(map_hz)
    if len(bands) < 3:
        raise SimulationError(f"{len(bands)} bands mapped, at least three needed")
    fit = np.polyfit(bands, [map_hz[band] for band in bands], 2)
    kept = [band for band in range(16) if np.polyval(fit, band) < SEARCH_COUNT * target]
    return max(kept) if kept else 0


# Runs

def waves_of(run, name, nodes):
    try:
        return measure.read_wrdata(run.folder / f"{name}.txt", nodes, single_scale=True)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def crossings(waves, node, vdd):
    try:
        return measure.edge_times(*waves[node], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"{node}: {error}") from None


def band_map(run, bands=MAP_BANDS):
    """Ring frequency of each band at mid code, one window each, pump off and counter in reset."""
    vdd = run.vdd
    settings = [(band, MID_CODE) for band in bands]
    windows = [MAP_START] + [MAP_WINDOW] * (len(settings) - 1)
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=False), deck.pfd_clear(vdd), "Vref ref 0 0",
             "Vrstb rstb 0 0", deck.divider_select(16, vdd), deck.core_instance(),
             *deck.setting_sources(settings, windows, vdd),
             ".save v(ph0)", deck.transient(sum(windows)), ".control", "set wr_singlescale", "run",
             "wrdata preset_map.txt v(ph0)", ".endc"]
    run.simulate("preset_map", "\n".join(lines))
    waves = waves_of(run, "preset_map", ["ph0"])
    edges = crossings(waves, "ph0", vdd)
    found = {}
    for band, end, length in zip(bands, np.cumsum(windows), windows):
        chosen = edges[(edges > end - length + MAP_SETTLE) & (edges < end)]
        if chosen.size < 8:
            raise SimulationError(f"band map: {chosen.size} ring edges at band {band}")
        found[band] = measure.mean_frequency(chosen)
    return found


def frequency_run(run, name, band, code, n=16, pump=False, clear=True, reference=True, counter=True,
                  restart=True, pump_from=None, probes=()):
    """One frequency run at static band and code.

    By default ring and counter are released together just after a reference edge, the
    reference runs, the pump is off and the PFD is held cleared. clear=False releases the PFD
    one period after the restart, as the logic does; restart=False runs the ring from the
    operating point on; counter=False and reference=False hold the counter in reset and the
    reference low, and the ring's frequency then comes from ph0 over the same span. pump_from
    enables the pump that many reference periods after the restart edge.
    """
    vdd = run.vdd
    period = 1 / deck.F_REF
    edge = REFERENCE_DELAY + RESTART_EDGE * period
    release = edge + FLOP_DELAY
    stop = edge + (BASELINE + PERIODS + STOP_MARGIN) * period
    nodes = ["ref", "fb", "ph0", *probes]
    lines = [deck.SOURCE_INVERTER, deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}",
             f"Ven_pump en_pump 0 {vdd if pump else 0:g}" if pump_from is None
             else deck.control_source("en_pump", vdd, False, [edge + pump_from * period]),
             deck.control_source("en_ring", vdd, False, [release if restart else 1e-9]),
             deck.control_source("pfd_clr", vdd, True, [] if clear else [release + period]),
             deck.control_source("rstb", vdd, False, [release]) if counter else "Vrstb rstb 0 0",
             deck.reference_source(vdd, REFERENCE_DELAY) if reference else "Vref ref 0 0",
             deck.divider_select(n, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
             deck.core_instance(),
             ".save " + " ".join(f"v({node})" for node in nodes), deck.transient(stop, TIME_STEP), ".control",
             "set wr_singlescale", "run", f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes), ".endc"]
    run.simulate(name, "\n".join(lines))
    waves = waves_of(run, name, nodes)

    begin, end = edge + BASELINE * period, edge + (BASELINE + PERIODS) * period
    drift = math.nan
    if reference and counter:
        drift, measured = drift_of(crossings(waves, "ref", vdd), crossings(waves, "fb", vdd), release)
        ring_hz = ring_frequency(drift, PERIODS, n, measured)
    else:
        ring = crossings(waves, "ph0", vdd)
        chosen = ring[(ring >= begin) & (ring < end)]
        if chosen.size < 10:
            raise SimulationError(f"{name}: {chosen.size} ring edges in the run")
        ring_hz = measure.mean_frequency(chosen)
    found = {}
    for node in probes:
        t, v = waves[node]
        inside = (t >= begin) & (t < end)
        found[node] = (float(np.mean(v[inside])), float(np.interp(release, t, v)))
    return Reading(band, code, float(ring_hz), float(drift), found)


def settle(run, band, code, target, n, reads, label, pump=False):
    """Reads in one band from code on until the drift is within one LSB, or the DAC's end holds it.

    reads maps (band, code) to the readings so far, and gains the new ones.
    """
    for _ in range(READS):
        if (band, code) not in reads:
            reads[band, code] = frequency_run(run, f"{label}_{band}_{code}", band, code, n, pump)
        reading = reads[band, code]
        if abs(reading.drift_s) <= LSB:
            return code, True
        points = [(one.code, one.ring_hz) for one in reads.values() if one.band == band]
        if len(points) < 2:
            step = (target - reading.ring_hz) / (reading.ring_hz * FIRST_SLOPE)
            following = int(np.clip(round(code + step), 0, TOP_CODE))
        else:
            following = next_code(points, target)
        if following == code:
            if code in (0, TOP_CODE):
                return code, False
            # the line lands back here when the DAC's step is uneven, so we take one fine code
            following = code + (1 if reading.drift_s > 0 else -1)
        code = following
    raise SimulationError(f"band {band}: the drift is still {reads[band, code].drift_s * 1e12:.0f} ps "
                          f"after {READS} reads")


def read_preset(run, n=16, jobs=1):
    """Band and code that put N times the feedback frequency on N x f_ref, read with the pump off
    after a restart, and the same codes read with the pump on."""
    target = n * deck.F_REF
    band = search_band(band_map(run), target)
    code, reads, left = MID_CODE, {}, 0
    for _ in range(HOPS + 1):
        code, settled = settle(run, band, code, target, n, reads, "preset")
        main = code >> 4
        up = code >= 0x800
        inside = settled and MAIN_LOW <= main < MAIN_HIGH
        possible = band < 15 if up else band > 0
        back = left == (-1 if up else 1)
        if inside or not possible or (settled and back):
            break
        # one band towards the code's side, keeping the frequency
        left = 1 if up else -1
        band, code = band + left, int(np.clip(code - left * BAND_STEP, 0, TOP_CODE))
    if not settled:
        reached = reads[band, code].ring_hz
        raise SimulationError(f"no band reaches {target / 1e6:.1f} MHz: {reached / 1e6:.2f} MHz at band {band}, "
                              f"code {code}")

    near = [one for one in reads.values() if one.band == band and 0 < abs(one.code - code) <= SLOPE_NEAR]
    extra = [] if near else [int(code + (SLOPE_STEP if code + SLOPE_STEP <= TOP_CODE else -SLOPE_STEP))]
    with ThreadPoolExecutor(max(1, min(jobs, 1 + len(extra)))) as pool:
        pumped = pool.submit(frequency_run, run, f"preset_pump_{band}_{code}", band, code, n, True)
        for other in extra:
            reads[band, other] = pool.submit(frequency_run, run, f"preset_{band}_{other}", band, other, n).result()
        pump_on = pumped.result()
    points = [(one.code, one.ring_hz) for one in reads.values() if one.band == band]
    slope = slope_near(points, code)
    if slope <= 0:
        raise SimulationError(f"band {band}: the ring slows with the code near {code}")
    chosen = reads[band, code]
    return Preset(band=band, code=code, ring_hz=chosen.ring_hz, hz_per_code=slope,
                  ring_hz_pump_on=pump_on.ring_hz, shift_fine_codes=(pump_on.ring_hz - chosen.ring_hz) / slope,
                  drift_lsb=chosen.drift_s / LSB)
