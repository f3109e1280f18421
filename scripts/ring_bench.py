#!/usr/bin/env python3
"""ring bench: the ring with its buffers, strobe loads and divider, each band at both ends of the DAC."""

import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loop_deck as deck
import measure
from spicerun import Run, SimulationError

BANDS = range(16)
TOP_CODE = 0xFFF
RELEASE = 5e-9          # divider out of reset, ring running
DIVIDERS = (10, 12, 14, 16)
PERIODS = 2             # feedback periods counted at each end of the range
SPARE_CLOCKS = 5        # ring clocks after the last counted period, before the reset
RESET_HOLD = 2e-9       # counter held in reset between two N
STOP = 60e-9            # ring stopped after running from 1 ns
RESTART = 100e-9        # ring and divider restarted together
FIT_FROM = 3            # feedback edges from here on set the settled line

# From the held start (loop_deck.HELD_START) band 0 at code 0 (ss), the slowest setting at the
# sign-off corners, is within 0.05% of its settled frequency from 8 ns on. It runs near 296 MHz, so
# a window of 14 ns holds four rising edges at any phase.
SETTLED = 20e-9
WINDOW = 14e-9
# A slower setting (band 0 at code 0 runs near 164 MHz at the slow-cold crossing) runs once more
# with its settle and window stretched together, until the window holds RANGE_EDGES of the periods
# that its first run ended with, and a tenth more. A setting that would need more than MAX_STRETCH
# is refused.
STRETCH_MARGIN = 1.1
MAX_STRETCH = 4.0
# The deck's 24 ps step reads the ring up to 0.15% slow, and near 900 MHz a 12 ns window wanders
# by 0.04% with the step grid. At 12 ps a reading is within 0.035% of one at 6 ps.
RANGE_STEP = 12e-12
RANGE_EDGES = 4         # fewest ring edges in a window
DRIFT_LIMIT = 0.002     # largest change from the window before, as a share
# The divider runs count edges. At the fast end a feedback edge comes within 30 to 50 ps of a
# ring edge, and the run keeps the decks' truncation tolerance. At the slow end it lies some 0.8 ns
# ahead of the next ring edge, and a tolerance of 20 takes a fifth to a quarter off that run's
# iterations while moving a feedback edge against the ring's by a few ps. A longer step than 24 ps
# there cost more iterations than it saved.
SLOW_TRTOL = 20


def transient(stop, step):
    """The decks' transient with the KLU solver, which takes some 10% to 20% off a ring run and
    gave the same range readings to nine digits."""
    return deck.transient(stop, step, klu=True).splitlines()


def jobs():
    return int(os.environ.get("RING_BENCH_JOBS", "3"))


def side_by_side(calls):
    """Run (function, arguments) pairs at most jobs() at a time; the first failure cancels the rest."""
    with ThreadPoolExecutor(jobs()) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def blocks(divider=True):
    """The ring's blocks, with the feedback divider or with its input stage alone."""
    lines = ["Xbias en_bias ibias vcm vdd 0 bias",
             "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
             "Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk "
             + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
             # the pump's diode stands in as the load of the ring's pump current
             "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    if divider:
        return lines + ["Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider",
                        "Cw_fb fb 0 12f", "Cw_fbb fbb 0 12f"]
    return [deck.DIVIDER_INPUT, *lines, "Xdivider clk vdd 0 divider_input"]


def running_sources(vdd, band, code, controls, divider=True):
    """Bias and ring on from the operating point, band and code static, and the counter's controls."""
    return [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_ring en_ring 0 {vdd:g}", "Ven_pump en_pump 0 0",
            *controls,
            deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
            deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
            *blocks(divider), deck.HELD_START]


def range_batch(run, name, settings, stretches=None):
    """The ph0 rising edges of each (band, code) setting, each from its own operating point.

    All settings go through one ngspice process, which alters the band and code sources between
    transients, so the kit's models and the netlist are read once. The divider's input stage
    stands in for the divider. A setting in stretches runs that many times SETTLED + WINDOW.
    """
    vdd = run.vdd
    stretches = stretches or {}
    option, _ = transient(SETTLED + WINDOW, RANGE_STEP)
    lines = [*running_sources(vdd, *settings[0], [], divider=False), ".save v(ph0)", option,
             ".control", "set num_threads=1", "set wr_singlescale"]
    for band, code in settings:
        _, tran = transient((SETTLED + WINDOW) * stretches.get((band, code), 1.0), RANGE_STEP)
        for port, bit in zip(deck.BAND_PORTS + deck.CODE_PORTS, deck.band_bits(band) + deck.code_bits(code)):
            lines.append(f"alter v{port} dc = {deck.level(bit, vdd)}")
        lines += [f"echo range run of band {band}, code {code}", tran.lstrip("."),
                  "rusage tranpoints traniter", f"wrdata {name}_{band}_{code}.txt v(ph0)", "destroy all"]
    lines.append(".endc")
    run.simulate(name, "\n".join(lines))
    edges = {}
    for band, code in settings:
        try:
            waves = measure.read_wrdata(run.folder / f"{name}_{band}_{code}.txt", ["ph0"], single_scale=True)
            edges[band, code] = measure.edge_times(*waves["ph0"], vdd / 2)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"range run of band {band}, code {code}: {error}") from None
    return edges


def window_frequency(edges, start, stop, least=RANGE_EDGES):
    """Mean frequency of the rising edges from start to stop."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("ring edges must be finite and increasing")
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < least:
        raise measure.MeasureError(f"{chosen.size} ring edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                                   f"at least {least} needed")
    return float((chosen.size - 1) / (chosen[-1] - chosen[0]))


def settled_frequency(edges, settled=SETTLED, window=WINDOW, limit=DRIFT_LIMIT):
    """Frequency over the window after settled, and over the window before it.

    A ring that still drifts from the window before to the measured one is refused.
    """
    frequency = window_frequency(edges, settled, settled + window)
    before = window_frequency(edges, settled - window, settled)
    if abs(before / frequency - 1) > limit:
        raise measure.MeasureError(f"ring still drifting: {before / 1e6:.3f} MHz in the window before, "
                                   f"{frequency / 1e6:.3f} MHz in the measured one")
    return frequency, before


def window_stretch(edges, window=WINDOW, least=RANGE_EDGES, margin=STRETCH_MARGIN, largest=MAX_STRETCH):
    """How many times longer than SETTLED + WINDOW a setting must run, from its first run's edges.

    The period is the mean of the last least - 1 periods of the first run. A window that holds
    least of those periods needs no stretch. Otherwise settle and window grow together until the
    window holds them with the margin.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("ring edges must be finite and increasing")
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} ring edges in the first run, at least 2 needed to size the window")
    period = float(np.mean(np.diff(edges[-least:])))
    if least * period <= window:
        return 1.0
    stretch = least * period * margin / window
    if stretch > largest:
        raise measure.MeasureError(f"ring period {period * 1e9:.2f} ns needs the window stretched {stretch:.1f} times, "
                                   f"at most {largest:g}")
    return stretch


def range_runs(run, name, settings, stretches=None):
    """Edges of every setting, the settings shared out over jobs() processes."""
    batches = [settings[index::jobs()] for index in range(jobs())]
    found = {}
    calls = [(range_batch, run, f"{name}_{index}", batch, stretches) for index, batch in enumerate(batches) if batch]
    for edges in side_by_side(calls):
        found.update(edges)
    return found


def range_table(run):
    """Frequency of every band at code 0 and at the top code, of the window before each reading, and
    the stretch of each setting's settle and window."""
    settings = [(band, code) for band in BANDS for code in (0, TOP_CODE)]
    found = range_runs(run, "range", settings)
    stretches = {}
    for band, code in settings:
        try:
            stretch = window_stretch(found[band, code])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"range run of band {band}, code {code}: {error}") from None
        if stretch > 1:
            stretches[band, code] = stretch
    if stretches:
        found.update(range_runs(run, "stretched", list(stretches), stretches))

    table, before = {}, {}
    for band, code in settings:
        stretch = stretches.get((band, code), 1.0)
        try:
            table[band, code], before[band, code] = settled_frequency(found[band, code], SETTLED * stretch,
                                                                      WINDOW * stretch)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"range run of band {band}, code {code}: {error}") from None
    return table, before, stretches


def range_ends(table):
    """The settings of the slowest and the fastest ring clock."""
    return min(table, key=table.get), max(table, key=table.get)


def divider_ends(table):
    """The counter's slowest and fastest clocks, where every N is checked.

    A target outside the range is range_low's or range_high's miss, and the ends of the range
    still hold the counter's extreme clocks, so every N is checked at both ends alone.
    """
    return list(dict.fromkeys(range_ends(table)))


def divider_schedule(frequency, dividers=DIVIDERS, release=RELEASE):
    """(N, release, reset) for each N in turn, at a ring clock of the given frequency.

    The counter's first edge comes up to about two ring clocks after its release, and PERIODS + 1
    whole periods follow it before the reset.
    """
    schedule = []
    for n in dividers:
        reset = release + ((PERIODS + 1) * n + SPARE_CLOCKS) / frequency
        schedule.append((n, release, reset))
        release = reset + RESET_HOLD
    return schedule


def divider_controls(schedule, vdd):
    """rstb for the schedule, and the select lines, which change in the middle of each reset."""
    toggles = [time for _, release, reset in schedule for time in (release, reset)][:-1]
    changes = [(reset + following[1]) / 2 for (_, _, reset), following in zip(schedule, schedule[1:])]
    lines = [deck.control_source("rstb", vdd, False, toggles)]
    for index, port in enumerate(["sel1", "sel0"]):
        bits = [int(deck.SEL[n][index]) for n, _, _ in schedule]
        flips = [time for time, before, after in zip(changes, bits, bits[1:]) if before != after]
        lines.append(deck.control_source(port, vdd, bits[0], flips))
    return lines


def divider_transient(stop, slow):
    option, tran = transient(stop, 24e-12)
    return (f"{option} trtol={SLOW_TRTOL}" if slow else option), tran


def divider_run(run, band, code, frequency, slow=False):
    """Miscounts at one setting, from one run that releases and resets the counter once for each N."""
    vdd = run.vdd
    name = f"divider_{band}_{code}"
    schedule = divider_schedule(frequency)
    lines = [*running_sources(vdd, band, code, divider_controls(schedule, vdd)), ".save v(ph0) v(fb)",
             *divider_transient(schedule[-1][2], slow), ".control", "set num_threads=1", "set wr_singlescale", "run",
             "rusage tranpoints traniter", f"wrdata {name}.txt v(ph0) v(fb)", ".endc"]
    run.simulate(name, "\n".join(lines))
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["ph0", "fb"], single_scale=True)
    ring = measure.edge_times(*waves["ph0"], vdd / 2)
    feedback = measure.edge_times(*waves["fb"], vdd / 2)
    misses = 0
    for n, release, reset in schedule:
        try:
            misses += divider_misses(ring, feedback, n, release, reset)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"divider run at band {band}, code {code}, N = {n}: {error}") from None
    return misses


def divider_misses(ring, feedback, n, release=RELEASE, reset=np.inf, periods=PERIODS):
    """Feedback periods that hold other than n ring edges, from the second feedback edge after the
    release to the last one before the reset.

    The first edge after the release comes up to about 0.3 ns later than the settled ones (the
    restart figure holds that latency), so a ring edge next to it can fall outside the first
    period. The count therefore starts at the second edge.
    """
    feedback = np.asarray(feedback, dtype=float)
    if not np.all(np.isfinite(feedback)):
        raise measure.MeasureError("feedback edges must be finite")
    counted = feedback[(feedback > release) & (feedback < reset)][1:]
    if counted.size < periods + 1:
        raise measure.MeasureError(f"{counted.size} feedback edges after the counter's first one, at least {periods + 1} needed")
    return int(np.sum(measure.feedback_counts(ring, counted) != n))


def restart_error(edges, fit_from=FIT_FROM):
    """First feedback edge minus its place on the line through the later, settled edges."""
    _, offset = settled_line(edges, fit_from)
    return float(np.asarray(edges, dtype=float)[0] - offset)


def settled_line(edges, fit_from=FIT_FROM):
    """Period and offset of the line through the settled feedback edges after a restart."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < fit_from + 3:
        raise measure.MeasureError(f"{edges.size} feedback edges after the restart, at least {fit_from + 3} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("feedback edges after the restart must be finite and increasing")
    index = np.arange(edges.size)
    period, offset = np.polyfit(index[fit_from:], edges[fit_from:], 1)
    return float(period), float(offset)


def overlap(table):
    """The least overlap of adjacent bands, as a share of the lower band's span."""
    shares = []
    for band in list(BANDS)[:-1]:
        low, high = table[band, 0], table[band, TOP_CODE]
        shares.append((high - table[band + 1, 0]) / (high - low) * 100)
    return min(shares)


def main():
    run = Run()
    table, before, stretches = range_table(run)
    with open(run.folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "code", "f_mhz", "f_window_before_mhz", "window_ns"])
        for band, code in sorted(table):
            window = WINDOW * stretches.get((band, code), 1.0)
            writer.writerow([band, code, f"{table[band, code] / 1e6:.3f}", f"{before[band, code] / 1e6:.3f}",
                             f"{window * 1e9:.2f}"])

    ends = divider_ends(table)
    misses = side_by_side([(divider_run, run, band, code, table[band, code], len(ends) == 2 and index == 0)
                           for index, (band, code) in enumerate(ends)])

    with open(run.folder / "runs.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["run", "cpu_s"])
        for name, seconds in sorted(run.cpu_seconds.items()):
            writer.writerow([name, f"{seconds:.1f}"])

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"f_low_mhz = {table[0, 0] / 1e6:.4f}")
    print(f"f_high_mhz = {table[15, TOP_CODE] / 1e6:.4f}")
    print(f"overlap_pct = {overlap(table):.3f}")
    print(f"div_miscounts = {sum(misses)}")
    print(f"ring_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
