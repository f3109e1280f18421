"""Preset band and integral code of the closed loop, read as the logic's frequency runs read them."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from model.plant import CODE_FULL_SCALE, DAC_SPAN  # noqa: E402
from spicerun import SimulationError  # noqa: E402

LSB = 40e-12             # PFD word
BASELINE = 2             # compared edge that a run starts from, as the logic's MEASURE_BASELINE
PERIODS = 8              # the longest frequency run, the only one that accepts a code
SHORT_PERIODS = 2        # the shortest, for reads while the code is still far off
STOP_MARGIN = 0.75       # periods after the last compared edge on a far read: a ring 10% slow still gives it
NEAR_MARGIN = 0.35       # the same on later reads, whose ring runs within about 1% of the target. The
                         # feedback edge trails its reference edge by 3.1 to 3.8 ns after a restart,
                         # and 1% over ten periods adds 2 ns
REFERENCE_DELAY = 10e-9  # first reference edge
RESTART_EDGE = 1         # reference edge that ring and counter restart on
FLOP_DELAY = 200e-12     # release after the reference source's edge: buffer and the sequencer's flops
# Trap reads the ring about 0.2% slow at ff at a 24 ps step. The closed loop runs at the same
# step (xtrtol keeps its XSPICE devices from cutting it), so the preset must be read there too.
TIME_STEP = 24e-12
TOP_CODE = 0xFFF
MID_CODE = 128 << 4
MAIN_LOW, MAIN_HIGH = 64, 192
BAND_STEP = 2000         # codes that a hop shifts the other way, as the logic's BAND_STEP
SEARCH_COUNT = 33 / 32   # a band's trial bit is kept below this share of the target at mid code
MAP_BANDS = (0, 5, 10, 15)
MAP_START = 60e-9
MAP_WINDOW = 30e-9
MAP_SETTLE = 12e-9
READS = 8                # code reads in one band before we give up
HOPS = 3
SLOPE_NEAR = 48          # an 8-period read this close to the preset gives its slope
SLOPE_STEP = 24          # otherwise one more read, 1.5 main codes off
PLANT_SHARE = 0.10       # error of a step along the model's line through one read, as a share of the step
SECANT_SHARE = 0.05      # the same along the line through two reads
FINAL_CODES = 3          # a code expected this close is read over the full 8 periods, with the pump-off read beside it
HOP_MARGIN = 16          # codes kept from the window's edge and the DAC's ends before leaving a band unsettled
MARGIN_CODES = 256       # a read expected this close to the target (about 1%) stops NEAR_MARGIN after its last edge


@dataclass
class Preset:
    band: int
    code: int                 # 12-bit integral code (8 main, 4 fine), accepted with the pump on
    ring_hz: float            # N x the feedback frequency at band and code, pump off, after the restart
                              # (nan where the pump-off read was left out)
    hz_per_code: float        # slope of ring_hz_pump_on per fine code near code
    ring_hz_pump_on: float    # the accepted read: pump enabled behind the cleared PFD, as the logic reads
    shift_fine_codes: float   # (ring_hz_pump_on - ring_hz) / hz_per_code
    drift_lsb: float          # the preset's drift over the longest run (8 periods), in 40 ps LSB


@dataclass
class Reading:
    band: int
    code: int
    ring_hz: float            # from the feedback edges, or from ph0 where the run has none
    drift_s: float            # feedback against reference over the run, nan without both
    probes: dict              # mean of each probed node over the run, and its value at the release
    periods: int = PERIODS

    @property
    def accepted(self):
        return self.periods == PERIODS and abs(self.drift_s) <= LSB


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


def crossing(points, target):
    """The code, unrounded and maybe off the DAC, where the line through the two reads around
    target (or nearest it) meets it."""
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
    return code_a + (target - hz_a) / slope


def next_code(points, target):
    """The code where the line through the two reads around target (or nearest it) meets it."""
    return int(np.clip(round(crossing(points, target)), 0, TOP_CODE))


def line_hz(mid_hz, code, span):
    """The model's line of one band, f = f0 (1 + span code / 4096), through mid_hz at mid code."""
    return mid_hz * (1 + span * code / CODE_FULL_SCALE) / (1 + span * MID_CODE / CODE_FULL_SCALE)


def line_code(code, hz, target, span):
    """The code, unrounded, where the model's line through a read of hz at code meets target."""
    for name, value in (("frequency", hz), ("target", target), ("span", span)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{name} must be finite and positive, got {value!r}")
    return (target / hz * (1 + span * code / CODE_FULL_SCALE) - 1) * CODE_FULL_SCALE / span


def estimate(points, target, span):
    """The code that reads target in one band, unrounded, and how many codes it may be off.

    One read takes the model's line through it, two or more the line through the reads around
    the target. The error grows with the step from the nearest read, plus one for the rounding.
    """
    if len(points) == 1:
        (code, hz), = points
        found, share = line_code(int(code), float(hz), target, span), PLANT_SHARE
    else:
        found, share = crossing(points, target), SECANT_SHARE
    nearest = min(abs(found - code) for code, _ in points)
    return float(found), share * nearest + 1


def slope_near(points, code):
    """Hz per fine code between the read at code (or nearest it) and the next nearest read."""
    table = _points(points)
    nearest = sorted(table, key=lambda one: (abs(one[0] - code), one[0]))
    (code_a, hz_a), (code_b, hz_b) = nearest[:2]
    return (hz_b - hz_a) / (code_b - code_a)


def map_fit(map_hz):
    bands = sorted(map_hz)
    if len(bands) < 3:
        raise SimulationError(f"{len(bands)} bands mapped, at least three needed")
    return np.polyfit(bands, [map_hz[band] for band in bands], 2)


def search_band(map_hz, target):
    """The band that the logic's search keeps: the highest whose mid code runs below
    SEARCH_COUNT times the target, from a quadratic through the mapped bands."""
    fit = map_fit(map_hz)
    kept = [band for band in range(16) if np.polyval(fit, band) < SEARCH_COUNT * target]
    return max(kept) if kept else 0


def first_code(map_hz, band, target, span, scale=1.0):
    """The first code read in band: the map's quadratic at mid code, times scale, on the model's line.

    The map runs each band for 30 ns after a band change, while the DAC's reference still creeps,
    and reads some 2% below a restarted ring at tt. The scale of the band read last takes most
    of that out.
    """
    mid_hz = float(np.polyval(map_fit(map_hz), band)) * scale
    return int(np.clip(round(line_code(MID_CODE, mid_hz, target, span)), 0, TOP_CODE))


def map_scale(map_hz, reading, span):
    """A read's frequency over the map's line at the same band and code."""
    return reading.ring_hz / line_hz(float(np.polyval(map_fit(map_hz), reading.band)), reading.code, span)


def leaves(band, code, settled, left):
    """Whether the search hops on from band, settled at code or held at the DAC's end there.

    left is the direction of the hop that reached band, or 0. A code that asks to go back to the
    band just left is kept where it is, as in the logic.
    """
    up = code >= 0x800
    inside = settled and MAIN_LOW <= code >> 4 < MAIN_HIGH
    possible = band < 15 if up else band > 0
    back = left == (-1 if up else 1)
    return not (inside or not possible or (settled and back))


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
             "Vrstb rstb 0 0", deck.divider_select(16, vdd), deck.core_instance(vdd=vdd),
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
                  restart=True, pump_from=None, probes=(), periods=PERIODS, margin=STOP_MARGIN):
    """One frequency run of periods from the baseline edge at static band and code.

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
    stop = edge + (BASELINE + periods + margin) * period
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
             deck.core_instance(vdd=vdd),
             ".save " + " ".join(f"v({node})" for node in nodes), deck.transient(stop, TIME_STEP), ".control",
             "set wr_singlescale", "run", f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes), ".endc"]
    run.simulate(name, "\n".join(lines))
    waves = waves_of(run, name, nodes)

    begin, end = edge + BASELINE * period, edge + (BASELINE + periods) * period
    drift = math.nan
    if reference and counter:
        drift, measured = drift_of(crossings(waves, "ref", vdd), crossings(waves, "fb", vdd), release,
                                   periods=periods)
        ring_hz = ring_frequency(drift, periods, n, measured)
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
    return Reading(band, code, float(ring_hz), float(drift), found, periods)


class Search:
    """The preset's frequency runs, each made once, side by side through pool."""

    def __init__(self, run, n, pool, on_final=None, pump_off=True):
        self.run, self.n, self.pool, self.on_final, self.pump_off = run, n, pool, on_final, pump_off
        self.target = n * deck.F_REF
        self.span = DAC_SPAN.get(run.corner, DAC_SPAN["tt"])
        self.reads = {}      # (band, code): the longest read with the pump on, as the logic reads
        self.unpumped = {}   # (band, code): the read with the pump off, for the pump's shift

    def make(self, wanted):
        """Run the reads in wanted, (pump_off, band, code, periods, margin) each, side by side."""
        jobs = []
        for pump_off, band, code, periods, margin in wanted:
            store = self.unpumped if pump_off else self.reads
            if (band, code) in store and store[band, code].periods >= periods:
                continue
            name = f"preset_{'off_' if pump_off else ''}{band}_{code}" + ("" if periods == PERIODS else f"_{periods}p")
            jobs.append((store, (band, code), self.pool.submit(frequency_run, self.run, name, band, code, self.n,
                                                               not pump_off, periods=periods, margin=margin)))
        for store, key, job in jobs:
            store[key] = job.result()

    def points(self, band, periods=SHORT_PERIODS):
        return [(one.code, one.ring_hz) for one in self.reads.values() if one.band == band and one.periods >= periods]

    def unpumped_read(self, band, code):
        return [(True, band, code, PERIODS, NEAR_MARGIN)] if self.pump_off else []

    def slope_read(self, band, code):
        """A read beside code for its slope, unless an 8-period read near it gives the slope already."""
        if any(0 < abs(other - code) <= SLOPE_NEAR for other, _ in self.points(band, PERIODS)):
            return []
        other = code + SLOPE_STEP if code + SLOPE_STEP <= TOP_CODE else code - SLOPE_STEP
        return [(False, band, other, PERIODS, NEAR_MARGIN)]


def settle(search, band, code, left):
    """Reads in band from code on, until an 8-period read drifts by at most one LSB, the DAC's end
    holds the ring off the target, or the code is sure to lie where the search leaves the band.

    Returns the code and "settled", "end" or "leave". The reads are 2 periods long, as the logic's
    first runs are, until the code is expected within FINAL_CODES. That read is over the full 8
    periods, so that it accepts near the middle of its LSB rather than at either edge, and the
    pump-off and slope reads go beside it where the band is to be kept.
    """
    target, span = search.target, search.span
    periods, margin, final = SHORT_PERIODS, STOP_MARGIN, False
    for _ in range(READS):
        wanted = [(False, band, code, periods, margin)]
        if final:
            wanted += [*search.unpumped_read(band, code), *search.slope_read(band, code)]
        if periods == PERIODS and search.on_final:
            search.on_final(band, code)
        search.make(wanted)
        reading = search.reads[band, code]
        if reading.accepted:
            return code, "settled"

        found, error = estimate(search.points(band), target, span)
        low, high = found - error - HOP_MARGIN, found + error + HOP_MARGIN
        if high < 0 or low > TOP_CODE:
            end = 0 if high < 0 else TOP_CODE
            if code == end or leaves(band, end, False, left):
                return end, "end"
        elif low >= 0 and high <= TOP_CODE and (high < MAIN_LOW << 4 or low >= MAIN_HIGH << 4):
            if leaves(band, round(found), True, left):
                return round(found), "leave"

        following = int(np.clip(round(found), 0, TOP_CODE))
        periods = PERIODS if abs(found - following) + error <= FINAL_CODES else SHORT_PERIODS
        if following == code:
            if reading.periods < PERIODS:
                periods = PERIODS
            elif code in (0, TOP_CODE):
                return code, "end"
            else:
                # the line lands back here when the DAC's step is uneven, so we take one fine code
                following = code + (1 if reading.drift_s > 0 else -1)
        margin = NEAR_MARGIN if abs(found - following) + error <= MARGIN_CODES else STOP_MARGIN
        final = periods == PERIODS and not leaves(band, following, True, left)
        code = following
    raise SimulationError(f"band {band}: the drift is still {search.reads[band, code].drift_s * 1e12:.0f} ps "
                          f"after {READS} reads")


def read_preset(run, n=16, pool=None, on_final=None, pump_off=True):
    """Band and code that put N times the feedback frequency on N x f_ref, read after a restart with
    the pump enabled behind the cleared PFD, as the logic's frequency runs read them, and the same
    codes read with the pump off for the pump's shift, unless pump_off is False.

    The runs go through pool, which may run other work beside them. Without one, a pool of two
    is made here. on_final(band, code) is called as each 8-period read that may accept starts.
    """
    if pool is None:
        with ThreadPoolExecutor(2) as own:
            return read_preset(run, n, own, on_final, pump_off)
    search = Search(run, n, pool, on_final, pump_off)
    target, span = search.target, search.span
    map_hz = pool.submit(band_map, run).result()
    band = search_band(map_hz, target)
    code, left = first_code(map_hz, band, target, span), 0
    for _ in range(HOPS + 1):
        code, outcome = settle(search, band, code, left)
        settled = outcome == "settled"
        if not leaves(band, code, settled, left):
            break

        # one band towards the code's side, from the map scaled to the read nearest the target
        nearest = min((one for one in search.reads.values() if one.band == band),
                      key=lambda one: abs(one.ring_hz - target))
        left = 1 if code >= 0x800 else -1
        band += left
        code = first_code(map_hz, band, target, span, map_scale(map_hz, nearest, span))
    else:
        raise SimulationError(f"the search still leaves band {band - left} after {HOPS} hops")
    if not settled:
        reached = search.reads[band, code].ring_hz
        raise SimulationError(f"no band reaches {target / 1e6:.1f} MHz: {reached / 1e6:.2f} MHz at band {band}, "
                              f"code {code}")

    search.make([*search.unpumped_read(band, code), *search.slope_read(band, code)])
    slope = slope_near(search.points(band, PERIODS), code)
    if slope <= 0:
        raise SimulationError(f"band {band}: the ring slows with the code near {code}")
    chosen = search.reads[band, code]
    unpumped = search.unpumped[band, code].ring_hz if pump_off else math.nan
    return Preset(band=band, code=code, ring_hz=unpumped, hz_per_code=slope, ring_hz_pump_on=chosen.ring_hz,
                  shift_fine_codes=(chosen.ring_hz - unpumped) / slope, drift_lsb=chosen.drift_s / LSB)
