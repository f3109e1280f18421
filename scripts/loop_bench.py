#!/usr/bin/env python3
"""loop bench: block measurements at the corner, then the closed loop at N = 16."""

import argparse
import os
import resource
import subprocess
import sys

import numpy as np

import loop_deck as deck
import measure
from spicerun import ROOT, Run, SimulationError

N = 16
F_TARGET = N * deck.F_REF
PHASE_STEP = 300e-12     # feedback late by this much at the first reference edge
START = 150e-9           # bias and ring settled before any measurement
WINDOW = 60e-9           # one band or code setting in a tuning run
SETTLE = 20e-9           # edges skipped after each step of a tuning run
RELEASE = 140e-9         # the counter leaves reset
CYCLES = 40              # reference cycles in the closed-loop run
SETTLED = 16             # reference cycles at the end that the figures use
MID_CODE = 128 << 4
PRESET_STEP = 8          # one main code, as after a relock


# Block measurements

def tuning_run(run, name, settings):
    """Frequency of ph0 for each (band, code) setting, one window each, in one transient."""
    vdd = run.vdd
    windows = [START] + [WINDOW] * (len(settings) - 1)
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=False), "Vref ref 0 0",
             f"Vrstb rstb 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
             deck.divider_select(N, vdd), deck.core_instance()]
    for index, port in enumerate(["band3", "band2", "band1", "band0"]):
        values = [deck.band_bits(band)[index] for band, _ in settings]
        lines.append(f"V{port} {port} 0 {deck.stepped(values, windows, vdd)}")
    for index, port in enumerate(deck.CODE_PORTS):
        values = [deck.code_bits(code)[index] for _, code in settings]
        lines.append(f"V{port} {port} 0 {deck.stepped(values, windows, vdd)}")
    lines += [deck.transient(sum(windows) + 1e-9), ".control", "set wr_singlescale", "run",
              f"wrdata {name}.txt v(ph0)", ".endc"]
    run.simulate(name, "\n".join(lines))
    t, v = measure.read_wrdata(run.folder / f"{name}.txt", ["ph0"], single_scale=True)["ph0"]
    edges = measure.edge_times(t, v, vdd / 2)
    found = []
    ends = np.cumsum(windows)
    for (band, code), end in zip(settings, ends):
        chosen = edges[(edges > end - WINDOW + SETTLE) & (edges < end)]
        if len(chosen) < 10:
            raise SimulationError(f"{name}: {len(chosen)} ring edges at band {band}, code {code}")
        found.append(measure.mean_frequency(chosen))
    return found


def preset_codes(run):
    """The band nearest the target at mid code, then the integral code by interpolation in it."""
    bands = list(range(16))
    at_mid = dict(zip(bands, tuning_run(run, "tuning_bands", [(band, MID_CODE) for band in bands])))
    band = min(bands, key=lambda one: abs(at_mid[one] - F_TARGET))
    codes = [64 << 4, 128 << 4, 192 << 4]
    frequencies = tuning_run(run, "tuning_codes", [(band, code) for code in codes])
    fit = np.polyfit(np.array(frequencies) / 1e6, codes, 2)
    code = int(round(np.polyval(fit, F_TARGET / 1e6)))
    if not 0 <= code <= 0xFFF:
        raise SimulationError(f"band {band} can't reach {F_TARGET / 1e6:.0f} MHz: "
                              + ", ".join(f"{f / 1e6:.1f}" for f in frequencies) + " MHz at main codes 64, 128, 192")
    gain = (frequencies[2] - frequencies[0]) / (codes[2] - codes[0]) * 16
    return band, code, gain


# Closed loop

def compile_logic(run, code):
    vvp = run.folder / "loop_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ploop_cosim.PRESET_CODE=12'd{code}",
                    f"-Ploop_cosim.PRESET_STEP={PRESET_STEP}", "-o", str(vvp),
                    str(ROOT / "tb/loop_cosim.sv"), str(ROOT / "rtl/integ_path.sv")],
                   check=True, capture_output=True, text=True)
    return vvp


def closed_loop_deck(run, band, vvp, reference_delay, stop, outputs):
    vdd = run.vdd
    return "\n".join([
        deck.SOURCE_INVERTER, deck.supplies(vdd), deck.enables(vdd, pump=True),
        f"Vrstb rstb 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
        f"Vrst_n rst_n 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
        deck.divider_select(N, vdd), deck.static_sources(["band3", "band2", "band1", "band0"], deck.band_bits(band), vdd),
        deck.reference_source(vdd, reference_delay), deck.core_instance(), deck.cosim(vvp, vdd),
        deck.transient(stop), ".control", "set wr_singlescale", "run",
        f"wrdata {outputs} v(ref) v(fb) v(ph0) i(vsupply) v(xcore.vp) v(code4) v(code3)", ".endc"])


def first_feedback_edge(run, band, vvp):
    """Where the first feedback edge lands after the counter's release, with no reference yet."""
    stop = RELEASE + 2 / deck.F_REF
    run.simulate("loop_first_edge", closed_loop_deck(run, band, vvp, 1.0, stop, "first_edge.txt"))
    t, v = measure.read_wrdata(run.folder / "first_edge.txt", ["ref", "fb", "ph0", "supply", "vp", "c4", "c3"],
                               single_scale=True)["fb"]
    edges = measure.edge_times(t, v, run.vdd / 2)
    return float(edges[edges > RELEASE][0])


def reference_delay_of(run):
    """Delay of the reference buffer, from the source's 50% point to the PFD input."""
    vdd = run.vdd
    body = "\n".join([deck.SOURCE_INVERTER, deck.supplies(vdd), deck.reference_source(vdd, 1e-9),
                      # the PFD's and the sampler's input inverters load the node as in the loop
                      "Xpfd ref 0 up upb dn dnb vdd 0 pfd", "Xbbpd ref 0 vdd early vdd 0 bbpd",
                      deck.transient(6e-9), ".control", "run",
                      f"meas tran buffer_delay trig v(ref_in) val={vdd / 2:g} rise=1 targ v(ref) val={vdd / 2:g} rise=1",
                      ".endc"])
    from spicerun import measured
    return measured(run.simulate("reference_buffer", body), "buffer_delay")


def closed_loop(run, band, code):
    vvp = compile_logic(run, code)
    first = first_feedback_edge(run, band, vvp)
    delay = first - PHASE_STEP - reference_delay_of(run) - 50e-12
    stop = first + CYCLES / deck.F_REF
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run.simulate("loop", closed_loop_deck(run, band, vvp, delay, stop, "loop.txt"))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    names = ["ref", "fb", "ph0", "supply", "vp", "code4", "code3"]
    return measure.read_wrdata(run.folder / "loop.txt", names, single_scale=True), seconds


def loop_figures(run, waves, begin):
    vdd = run.vdd
    ref = measure.edge_times(*waves["ref"], vdd / 2)
    fb = measure.edge_times(*waves["fb"], vdd / 2)
    ring = measure.edge_times(*waves["ph0"], vdd / 2)
    ref = ref[(ref > begin) & (ref < fb[-1] + 1 / (2 * deck.F_REF))]
    errors = measure.phase_errors(ref, fb, 1 / deck.F_REF)
    counts = measure.feedback_counts(ring, fb[fb > begin - 1 / (2 * deck.F_REF)])
    window_from, window_to = ref[-SETTLED - 1], ref[-1]
    settled_ring = ring[(ring >= window_from) & (ring < window_to)]
    t, current = waves["supply"]
    np.savez(run.folder / "lock.npz", ref=ref, errors=errors, counts=counts,
             t=waves["vp"][0], vp=waves["vp"][1])
    return {
        "lock_cycles": measure.lock_cycles(errors, counts, N),
        "static_phase_ps": measure.static_phase(errors, SETTLED) * 1e12,
        "spur_dbc": measure.spur_dbc(settled_ring, deck.F_REF),
        "power_mw": measure.average_power(t, current, vdd, window_from, window_to) * 1e3,
        "initial_phase_ps": errors[0] * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop"])
    parser.parse_args()
    run = Run()
    band, code, gain = preset_codes(run)
    waves, seconds = closed_loop(run, band, code)
    figures = loop_figures(run, waves, RELEASE)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"dac_gain_mhz_per_main_code = {gain / 1e6:.5g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
