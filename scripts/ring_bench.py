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
RANGE_N = 16
RELEASE = 5e-9          # divider out of reset, ring running
DIVIDERS = (10, 12, 14, 16)
PERIODS = 2             # feedback periods counted at each end of the range
RESTART_N = 16
STOP = 60e-9            # ring stopped after running from 1 ns
RESTART = 100e-9        # ring and divider restarted together
RESTART_PERIODS = 10    # feedback periods after the restart
FIT_FROM = 3            # feedback edges from here on set the settled line

# The enable kicks idac down, and the ring comes back with a time constant of 7 to 11 ns, slowest
# at band 0 and code 0. From 60 ns on that setting is within 0.04% of its frequency at 150 ns.
SETTLED = 60e-9
WINDOW = 12e-9
RANGE_EDGES = 4         # fewest ring edges in a window
DRIFT_LIMIT = 0.002     # largest change from the window before, as a share


def jobs():
    return int(os.environ.get("RING_BENCH_JOBS", "2"))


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


def blocks():
    return ["Xbias en_bias ibias vcm vdd 0 bias",
            "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
            "Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk "
            + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
            "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider",
            # the pump's diode stands in as the load of the ring's pump current
            "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Cw_fb fb 0 12f", "Cw_fbb fbb 0 12f"]


def setting_run(run, name, band, code, n, stop, vectors):
    """Band, code and N static from the operating point, the ring enabled at 1 ns."""
    vdd = run.vdd
    saved = " ".join(f"v({vector})" for vector in vectors)
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=False),
             f"Vrstb rstb 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
             deck.divider_select(n, vdd),
             *blocks(),
             f".save {saved}", deck.transient(stop), ".control", "set num_threads=1", "set wr_singlescale", "run",
             f"wrdata {name}.txt {saved}", ".endc"]
    run.simulate(name, "\n".join(lines))
    waves = measure.read_wrdata(run.folder / f"{name}.txt", vectors, single_scale=True)
    return {vector: measure.edge_times(*waves[vector], vdd / 2) for vector in vectors}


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
    """Frequency over the window after settled, refused while the ring still drifts from the window before."""
    frequency = window_frequency(edges, settled, settled + window)
    before = window_frequency(edges, settled - window, settled)
    if abs(before / frequency - 1) > limit:
        raise measure.MeasureError(f"ring still drifting: {before / 1e6:.3f} MHz in the window before, "
                                   f"{frequency / 1e6:.3f} MHz in the measured one")
    return frequency


def range_point(run, band, code):
    try:
        edges = setting_run(run, f"range_{band}_{code}", band, code, RANGE_N, SETTLED + WINDOW, ["ph0"])
        return settled_frequency(edges["ph0"])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"range run of band {band}, code {code}: {error}") from None


def range_table(run):
    """Frequency of every band at code 0 and at the top code, each from its own run."""
    settings = [(band, code) for band in BANDS for code in (0, TOP_CODE)]
    frequencies = side_by_side([(range_point, run, band, code) for band, code in settings])
    return dict(zip(settings, frequencies))


def range_ends(table):
    """The settings of the slowest and the fastest ring clock."""
    return min(table, key=table.get), max(table, key=table.get)


def divider_settings(table, n):
    """The counter's slowest and fastest clocks for one N.

    A target outside the range is range_low's or range_high's miss, and the ends of the range
    still hold the counter's extreme clocks, so every N is checked at both ends alone.
    """
    return [(band, code, n) for band, code in dict.fromkeys(range_ends(table))]


def divider_stop(n, frequency):
    """Long enough for the counter's first edge and PERIODS + 1 whole periods after it."""
    return RELEASE + (PERIODS + 1.5) * n / frequency


def divider_misses(ring, feedback, n, release=RELEASE, periods=PERIODS):
    """Feedback periods that hold other than n ring edges, from the second feedback edge after the release.

    The first edge after the release comes up to about 0.3 ns later than the settled ones (the
    restart figure holds that latency), so a ring edge next to it can fall outside the first
    period. The count therefore starts at the second edge.
    """
    feedback = np.asarray(feedback, dtype=float)
    if not np.all(np.isfinite(feedback)):
        raise measure.MeasureError("feedback edges must be finite")
    counted = feedback[feedback > release][1:]
    if counted.size < periods + 1:
        raise measure.MeasureError(f"{counted.size} feedback edges after the counter's first one, at least {periods + 1} needed")
    return int(np.sum(measure.feedback_counts(ring, counted) != n))


def divider_point(run, band, code, n, frequency):
    try:
        edges = setting_run(run, f"divider_{n}_{band}_{code}", band, code, n, divider_stop(n, frequency), ["ph0", "fb"])
        return divider_misses(edges["ph0"], edges["fb"], n)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"divider run at band {band}, code {code}, N = {n}: {error}") from None


def restart_setting(table, target):
    """The band whose span is split most evenly by target, with the code read off a straight line."""
    def balance(band):
        low, high = table[band, 0], table[band, TOP_CODE]
        return abs((target - low) / (high - low) - 0.5)
    band = min(BANDS, key=balance)
    low, high = table[band, 0], table[band, TOP_CODE]
    # outside the range the restart runs at the nearest end, which restart_band and restart_code show
    return band, int(np.clip(round((target - low) / (high - low) * TOP_CODE), 0, TOP_CODE))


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


def restart_pass(run, table):
    """The ring runs, stops, and restarts with the divider released at the same instant."""
    band, code = restart_setting(table, RESTART_N * deck.F_REF)
    return restart_error(restart_edges(run, band, code)), band, code


def restart_edges(run, band, code, n=RESTART_N):
    """Feedback edges after the ring and the divider restart together at RESTART."""
    vdd = run.vdd
    stop = RESTART + (RESTART_PERIODS + 0.5) / deck.F_REF
    enable = (f"pwl(0 0 1n 0 1.1n {vdd:g} {STOP:.4g} {vdd:g} {STOP + 100e-12:.4g} 0 "
              f"{RESTART:.4g} 0 {RESTART + 100e-12:.4g} {vdd:g})")
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", "Ven_pump en_pump 0 0", f"Ven_ring en_ring 0 {enable}",
             f"Vrstb rstb 0 pwl(0 0 {RESTART:.4g} 0 {RESTART + 100e-12:.4g} {vdd:g})",
             deck.divider_select(n, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
             *blocks(),
             ".save v(fb)", deck.transient(stop), ".control", "set num_threads=1", "set wr_singlescale", "run",
             "wrdata restart.txt v(fb)", ".endc"]
    run.simulate("restart", "\n".join(lines))
    t, v = measure.read_wrdata(run.folder / "restart.txt", ["fb"], single_scale=True)["fb"]
    edges = measure.edge_times(t, v, vdd / 2)
    return edges[edges > RESTART]


def overlap(table):
    """The least overlap of adjacent bands, as a share of the lower band's span."""
    shares = []
    for band in list(BANDS)[:-1]:
        low, high = table[band, 0], table[band, TOP_CODE]
        shares.append((high - table[band + 1, 0]) / (high - low) * 100)
    return min(shares)


def main():
    run = Run()
    table = range_table(run)
    with open(run.folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "code", "f_mhz"])
        for (band, code), frequency in sorted(table.items()):
            writer.writerow([band, code, f"{frequency / 1e6:.3f}"])

    # the restart is the longest run, so it goes first
    calls = [(restart_pass, run, table)]
    calls += [(divider_point, run, band, code, n, table[band, code])
              for n in DIVIDERS for band, code, _ in divider_settings(table, n)]
    (error, band, code), *misses = side_by_side(calls)

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"f_low_mhz = {table[0, 0] / 1e6:.4f}")
    print(f"f_high_mhz = {table[15, TOP_CODE] / 1e6:.4f}")
    print(f"overlap_pct = {overlap(table):.3f}")
    print(f"div_miscounts = {sum(misses)}")
    print(f"restart_band = {band}")
    print(f"restart_code = {code}")
    print(f"restart_error_ps = {error * 1e12:.2f}")
    print(f"ring_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
