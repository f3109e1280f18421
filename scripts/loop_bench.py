#!/usr/bin/env python3
"""loop bench: block measurements at the corner, then the closed loop on transistors at N = 16."""

import argparse
import subprocess
import sys

import numpy as np

import loop_deck as deck
import measure
from spicerun import ROOT, Run, SimulationError

N = 16
F_TARGET = N * deck.F_REF
PHASE_STEP = 300e-12
START = 150e-9           # bias and ring settled before any measurement
WINDOW = 60e-9           # one band or code setting in a tuning run
SETTLE = 20e-9           # edges skipped after each step of a tuning run
CYCLES = 40              # reference cycles in the closed-loop run
SETTLED = 16             # reference cycles at the end that the figures use
MID_CODE = 128 << 4


def tuning_run(run, name, settings):
    """Frequency of ph0 for each (band, code) setting, one window each, in one transient."""
    vdd = run.vdd
    lines = [deck.SOURCE_INVERTER, deck.supplies(vdd), deck.enables(vdd, pump=False),
             "Vref_in ref 0 0", "Vrstb rstb 0 " + f"pwl(0 0 {START / 2:.4g} 0 {START / 2 + 100e-12:.4g} {vdd:g})",
             deck.divider_select(N, vdd), deck.core_instance()]
    windows = [START] + [WINDOW] * (len(settings) - 1)
    for index, name_bit in enumerate(["band3", "band2", "band1", "band0"]):
        values = [deck.band_bits(band)[index] for band, _ in settings]
        lines.append(f"V{name_bit} {name_bit} 0 {deck.stepped(values, windows, vdd)}")
    for index, port in enumerate(deck.CODE_PORTS):
        values = [deck.code_bits(code)[index] for _, code in settings]
        lines.append(f"V{port} {port} 0 {deck.stepped(values, windows, vdd)}")
    stop = sum(windows) + WINDOW
    lines += [deck.transient(stop), ".control", "set wr_singlescale", "run",
              f"wrdata {name}.txt v(ph0) v(fb)", ".endc"]
    run.simulate(name, "\n".join(lines))
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["ph0", "fb"], single_scale=True)
    t, v = waves["ph0"]
    edges = measure.edge_times(t, v, vdd / 2)
    starts = np.cumsum([0.0] + windows)
    found = []
    for start, end in zip(starts[:-1] + np.array(windows) * 0 + 0, starts[1:]):
        begin = max(start + SETTLE, end - WINDOW + SETTLE)
        chosen = edges[(edges > begin) & (edges < end)]
        if len(chosen) < 10:
            raise SimulationError(f"{name}: the ring gave {len(chosen)} edges between {begin * 1e9:.0f} and {end * 1e9:.0f} ns")
        found.append(1 / np.mean(np.diff(chosen)))
    return found


def preset_codes(run):
    """Band by bisection at mid code, then the integral code by interpolation within that band."""
    bands = list(range(16))
    at_mid = dict(zip(bands, tuning_run(run, "tuning_bands", [(band, MID_CODE) for band in bands])))
    band = min(bands, key=lambda one: abs(at_mid[one] - F_TARGET))
    codes = [64 << 4, 128 << 4, 192 << 4]
    frequencies = tuning_run(run, "tuning_codes", [(band, code) for code in codes])
    fit = np.polyfit(np.array(frequencies) / 1e6, codes, 2)
    code = int(round(np.polyval(fit, F_TARGET / 1e6)))
    if not 0 <= code <= 0xFFF:
        raise SimulationError(f"band {band} can't reach {F_TARGET / 1e6:.0f} MHz: "
                              f"{', '.join(f'{f / 1e6:.1f}' for f in frequencies)} MHz at main codes 64, 128, 192")
    gain = (frequencies[2] - frequencies[0]) / (codes[2] - codes[0]) * 16
    return band, code, at_mid, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "behavioural"])
    arguments = parser.parse_args()
    run = Run()
    band, code, at_mid, gain = preset_codes(run)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"dac_gain_mhz_per_main_code = {gain / 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
