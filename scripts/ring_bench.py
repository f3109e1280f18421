#!/usr/bin/env python3
"""ring bench: the ring with its buffers, strobe loads and divider, each band at both ends of the DAC."""

import csv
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
PERIODS = 2             # feedback periods counted at each band


def rig(run, select_sources):
    vdd = run.vdd
    return [deck.supplies(vdd), deck.enables(vdd, pump=False),
            f"Vrstb rstb 0 pwl(0 0 {START / 2:.4g} 0 {START / 2 + 100e-12:.4g} {vdd:g})",
            *select_sources,
            "Xbias en_bias ibias vcm vdd 0 bias",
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
    waves = transient_with(run, "range", rig(run, []), windows, settings, sum(windows) + WINDOW)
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


def divider_pass(run, table, n):
    """Feedback periods at the top of each band for one N, counting ring cycles in each.

    N stays fixed through a run, because the counter's select may change only in reset.
    """
    settings = [(band, TOP_CODE, n) for band in BANDS]
    windows = [(PERIODS + 1.5) * n / table[band, TOP_CODE] + SETTLE for band in BANDS]
    windows[0] += START
    waves = transient_with(run, f"divider_{n}", rig(run, []), windows, settings, sum(windows) + 1e-9)
    ring = measure.edge_times(*waves["ph0"], run.vdd / 2)
    feedback = measure.edge_times(*waves["fb"], run.vdd / 2)
    misses = 0
    for (band, _, _), end, length in zip(settings, np.cumsum(windows), windows):
        edges = feedback[(feedback > end - length + SETTLE) & (feedback < end)]
        if len(edges) < 2:
            raise SimulationError(f"divider pass: {len(edges)} feedback edges at band {band}, N = {n}")
        misses += int(np.sum(measure.feedback_counts(ring, edges) != n))
    return misses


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
    # one ngspice process for each N, side by side
    with ThreadPoolExecutor(len(DIVIDERS)) as pool:
        misses = sum(pool.map(lambda n: divider_pass(run, table, n), DIVIDERS))
    print(f"f_low_mhz = {table[0, 0] / 1e6:.4f}")
    print(f"f_high_mhz = {table[15, TOP_CODE] / 1e6:.4f}")
    print(f"overlap_pct = {overlap(table):.3f}")
    print(f"div_miscounts = {misses}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
