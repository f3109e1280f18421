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
START = 50e-9           # ring settled
WINDOW = 50e-9          # one setting of the range pass
SETTLE = 15e-9          # edges skipped after each step
DIVIDERS = (10, 12, 14, 16)
PERIODS = 2             # feedback periods counted at each setting
RESTART_N = 16
STOP = 60e-9            # ring stopped after running from 1 ns
RESTART = 100e-9        # ring and divider restarted together
RESTART_PERIODS = 10    # feedback periods after the restart
FIT_FROM = 3            # feedback edges from here on set the settled line


def rig(run):
    vdd = run.vdd
    return [deck.supplies(vdd), deck.enables(vdd, pump=False),
            f"Vrstb rstb 0 pwl(0 0 {START / 2:.4g} 0 {START / 2 + 100e-12:.4g} {vdd:g})", *blocks()]


def blocks():
    return ["Xbias en_bias ibias vcm vdd 0 bias",
            "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
            "Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk "
            + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
            "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider",
            # the pump's diode stands in as the load of the ring's pump current
            "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Cw_fb fb 0 12f", "Cw_fbb fbb 0 12f"]


def transient_with(run, name, lines, windows, settings, stop):
    vdd = run.vdd
    lines += deck.setting_sources(settings, windows, vdd)
    for index, port in enumerate(["sel1", "sel0"]):
        values = [int(deck.SEL[n][index]) for _, _, n in settings]
        lines.append(f"V{port} {port} 0 {deck.stepped(values, windows, vdd)}")
    lines += [".save v(ph0) v(fb)", deck.transient(stop), ".control", "set wr_singlescale", "run",
              f"wrdata {name}.txt v(ph0) v(fb)", ".endc"]
    run.simulate(name, "\n".join(lines))
    return measure.read_wrdata(run.folder / f"{name}.txt", ["ph0", "fb"], single_scale=True)


def range_pass(run):
    """Frequency of every band at code 0 and at the top code."""
    settings = [(band, code, 16) for band in BANDS for code in (0, TOP_CODE)]
    windows = [START] + [WINDOW] * (len(settings) - 1)
    waves = transient_with(run, "range", rig(run), windows, settings, sum(windows) + WINDOW)
    t, v = waves["ph0"]
    edges = measure.edge_times(t, v, run.vdd / 2)
    ends = np.cumsum(windows)
    table = {}
    for (band, code, _), end in zip(settings, ends):
        chosen = edges[(edges > end - WINDOW + SETTLE) & (edges < end)]
        if len(chosen) < 8:
            raise SimulationError(f"range pass: {len(chosen)} ring edges in the window of band {band}, code {code}")
        table[band, code] = 1 / np.mean(np.diff(chosen))
    return table


def divider_settings(table, n):
    """Both ends of the range, and the top code of every band that holds n times the reference."""
    target = n * deck.F_REF
    holding = [band for band in BANDS if table[band, 0] <= target <= table[band, TOP_CODE]]
    # A target outside the range is range_low's or range_high's miss. The ends of the range still
    # hold the counter's fastest and slowest clocks, so they are checked alone.
    chosen = [(BANDS[0], 0)] + [(band, TOP_CODE) for band in holding] + [(BANDS[-1], TOP_CODE)]
    return [(band, code, n) for band, code in dict.fromkeys(chosen)]


def divider_pass(run, table, n):
    """Feedback periods at a few settings for one N, counting ring cycles in each.

    N stays fixed through a run, because the counter's select may change only in reset.
    """
    settings = divider_settings(table, n)
    windows = [(PERIODS + 1.5) * n / table[band, code] + SETTLE for band, code, _ in settings]
    windows[0] += START
    waves = transient_with(run, f"divider_{n}", rig(run), windows, settings, sum(windows) + 1e-9)
    ring = measure.edge_times(*waves["ph0"], run.vdd / 2)
    feedback = measure.edge_times(*waves["fb"], run.vdd / 2)
    misses = 0
    for (band, code, _), end, length in zip(settings, np.cumsum(windows), windows):
        edges = feedback[(feedback > end - length + SETTLE) & (feedback < end)]
        if len(edges) < 2:
            raise SimulationError(f"divider pass: {len(edges)} feedback edges at band {band}, code {code}, N = {n}")
        misses += int(np.sum(measure.feedback_counts(ring, edges) != n))
    return misses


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
             ".save v(fb)", deck.transient(stop), ".control", "set wr_singlescale", "run",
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
    table = range_pass(run)
    with open(run.folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "code", "f_mhz"])
        for (band, code), frequency in sorted(table.items()):
            writer.writerow([band, code, f"{frequency / 1e6:.3f}"])
    # ngspice runs side by side after the range pass
    with ThreadPoolExecutor(int(os.environ.get("RING_BENCH_JOBS", "2"))) as pool:
        restart = pool.submit(restart_pass, run, table)
        misses = sum(pool.map(lambda n: divider_pass(run, table, n), DIVIDERS))
        error, band, code = restart.result()
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"f_low_mhz = {table[0, 0] / 1e6:.4f}")
    print(f"f_high_mhz = {table[15, TOP_CODE] / 1e6:.4f}")
    print(f"overlap_pct = {overlap(table):.3f}")
    print(f"div_miscounts = {misses}")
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
