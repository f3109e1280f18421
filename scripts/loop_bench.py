#!/usr/bin/env python3
"""loop bench: block measurements at the corner, then the closed loop at N = 16."""

import argparse
import contextlib
import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from model import blocks, step  # noqa: E402
from preset import read_preset  # noqa: E402
import tdc_bench  # noqa: E402
from spicerun import ROOT, Run, SimulationError, measured  # noqa: E402

N = 16
PERIOD = 1 / deck.F_REF
# Runs after the preset's accepting read that take simulator slots first, in each mode
LATE_PATH = ("loop_first_edge", "loop_late")
FALLBACK_PATH = ("loop_first_edge", "loop_on_time", "loop_frequency_step", "loop_in_lock", "fit_oscillator",
                 "loop_settling_first_edge", "loop_settling")
PATHS = {"transistor": LATE_PATH, "fallback": FALLBACK_PATH}
# every run that starts with an accepting read, and is stopped when the search reads on
AHEAD = (*FALLBACK_PATH, "loop_late", "operating", "pump", "kernel", "skew")


def urgent_runs(mode):
    return ("cal_", "preset_", *PATHS[mode])
PHASE_STEP = 300e-12     # first compared feedback edge this much late after the late restart
RELEASE = 5e-9           # ring and counter leave their stopped state at the operating point
LATE_CYCLES = 60         # reference cycles after the late restart's first compared edge, enough for
                         # its limit cycle at every corner
SETTLED = 10             # reference cycles at the end that the figures use, and the in-lock run's cycles
SETTLED_TREND = 0.3e-12  # most that the error may still move a cycle over those cycles
STEADY = 6               # cycles from the on-time restart to its phase or frequency step
COMPARED = 12            # cycles of each step that the model is held to
FREQUENCY_STEP = 0.002   # reference frequency step of the comparison run
SMALL_STEP = 25e-12      # phase step from lock, inside the PFD's slope near zero
SMALL_AT = SETTLED + 1   # its edge on the in-lock run, after the cycles in lock
SMALL_BASE = 4           # cycles before it that give the loop's own course
TAIL = 0.1               # periods after the last reference edge: room for its feedback edge up to 2 ns late
WORD_LSB = 100e-12       # the quantiser's nominal LSB, a 200th of the reference period
WORD_READ = 0.9          # periods after a reference edge at which its word is read, past the decoder's
                         # falling-edge flop and the container's delay


def loaded_code(preset):
    """The code that tracking starts from, and the ring's frequency there with the pump on.

    The logic's frequency runs read with the pump on behind the cleared PFD, and so does the
    preset reading, so the accepted code is handed over as it is, with its own measured frequency.
    """
    return preset.code, preset.ring_hz_pump_on


# Closed loop

def rtl_parameter(path, name):
    """The whole-number value of parameter or localparam NAME in an RTL file."""
    text = Path(path).read_text()
    found = re.findall(rf"\b(?:parameter|localparam)\b[^;]*?\b{re.escape(name)}\s*=\s*"
                       rf"(?:\d*'[sS]?[dDhH])?([0-9A-Fa-f_]+)\s*[,;)\n]", text)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} definitions of {name} where one is needed")
    based = re.search(rf"\b{re.escape(name)}\s*=\s*\d*'[sS]?[hH]", text)
    return int(found[0].replace("_", ""), 16 if based else 10)


def tracking_schedule():
    """The tracking step and the pull-in limits, read from the product's RTL."""
    return {"TRACK_STEP": rtl_parameter(ROOT / "rtl/poiseclk_ctrl.sv", "TRACK_STEP"),
            "PULL_IN_LSB": rtl_parameter(ROOT / "rtl/startup_seq.sv", "PULL_IN_LSB"),
            "PULL_IN_CYCLES": rtl_parameter(ROOT / "rtl/startup_seq.sv", "PULL_IN_CYCLES")}


def compile_logic(run, code, schedule, stem="loop_cosim"):
    vvp = run.folder / f"{stem}.vvp"
    overrides = [f"-Ploop_cosim.PRESET_CODE=12'd{code}"]
    overrides += [f"-Ploop_cosim.{name}={value}" for name, value in schedule.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(vvp), str(ROOT / "tb/loop_cosim.sv"),
                    str(ROOT / "rtl/tdc_decode.sv"), str(ROOT / "rtl/pull_in.sv"), str(ROOT / "rtl/integ_path.sv")],
                   check=True, capture_output=True, text=True)
    return vvp


OUTPUTS = ["ref", "fb", "ph0", "supply", "vp", "early", "wide", "integ_hold", "integ_stepped"] + deck.WORD_PORTS \
    + deck.CODE_PORTS


def restart_deck(run, plant, vvp, code, reference, stop, outputs):
    """The loop from a restart: plant is the core on transistors, or the behavioural oscillator.

    Bias and pump are on from the operating point, with the PFD cleared. Ring and counter are
    stopped there and released together at RELEASE, and the PFD half a reference cycle later, as
    the sequencer does. reference holds the rising edges at the reference buffer's input, or is
    empty for a run without a reference.
    """
    vdd = run.vdd
    source = deck.reference_edges(vdd, reference) if len(reference) else "\n".join(
        ["Vref_in ref_in 0 0", *deck.REFERENCE_BUFFER])
    saved = " ".join(f"v({name})" for name in OUTPUTS if name != "supply") + " i(vsupply)"
    return "\n".join([
        deck.SOURCE_INVERTER, deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}",
        deck.control_source("en_ring", vdd, False, [RELEASE]),
        deck.control_source("rstb", vdd, False, [RELEASE]),
        deck.control_source("rst_n", vdd, False, [RELEASE]),
        deck.control_source("pfd_clr", vdd, True, [RELEASE + PERIOD / 2]),
        source, plant, deck.cosim(vvp, vdd, code),
        # KLU takes about 15% off the core's closed loops, whose time goes mostly to the devices
        f".save {saved}", deck.transient(stop, klu=True), ".control", "set num_threads=1", "set wr_singlescale", "run",
        f"wrdata {outputs} " + " ".join(f"v({name})" if name != "supply" else "i(vsupply)" for name in OUTPUTS),
        ".endc"])


def transistor_plant(run, band, trim):
    vdd = run.vdd
    return "\n".join([deck.divider_select(N, vdd),
                      deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
                      deck.core_instance(trim, vdd)])


def calibrated_trim(run):
    """The quantiser's trim, from the logic's search run on the cell alone at this corner.

    The closed loops start as tracking does, after the trim search, so they take its result as a
    static trim. Running the search inside every loop would add its twelve or more reference
    cycles with the core's ring running to each of them. LOOP_TDC_TRIM presets a trim for working
    runs, and the bench then says so.
    """
    given = os.environ.get("LOOP_TDC_TRIM")
    if given is None:
        return tdc_bench.calibrate(run)
    if not given.isdigit() or not 0 <= int(given) < 64:
        raise SimulationError(f"LOOP_TDC_TRIM must be a trim from 0 to 63, got {given!r}")
    print(f"note: the quantiser's trim {given} was given in LOOP_TDC_TRIM, not found by its search")
    return int(given), {}


def read_waves(run, outputs):
    return measure.read_wrdata(run.folder / outputs, OUTPUTS, single_scale=True)


def restart_latency(run, plant, vvp, code, name="loop_first_edge"):
    """The counter's first feedback edge and the first compared one, from the release, with no reference.

    The counter gives its first edge about one ring clock after its release, while the PFD is still
    cleared. The edge that the PFD compares first is the next one, N ring cycles later.
    """
    run.simulate(name, restart_deck(run, plant, vvp, code, [], RELEASE + 1.5 * PERIOD, f"{name}.txt"))
    edges = measure.edge_times(*read_waves(run, f"{name}.txt")["fb"], run.vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size < 2:
        raise SimulationError(f"first edge run: {edges.size} feedback edges after the release")
    return float(edges[0] - RELEASE), float(edges[1] - RELEASE)


def reference_delay_of(run):
    """Delay of the reference buffer, from the source's 50% point to the PFD input."""
    vdd = run.vdd
    body = "\n".join([deck.SOURCE_INVERTER, deck.supplies(vdd), deck.reference_source(vdd, 1e-9),
                      # the PFD's and the sampler's input inverters load the node as in the loop
                      "Xpfd ref 0 0 up upb dn dnb vdd 0 pfd", "Xbbpd ref 0 vdd early vdd 0 bbpd",
                      "Xtdc ref 0 " + " ".join(["0"] * 7) + " " + " ".join(deck.RAW_PORTS) + " vdd 0 tdc",
                      deck.quantiser_reset("xtdc"),
                      deck.transient(6e-9), ".control", "set num_threads=1", "run",
                      f"meas tran buffer_delay trig v(ref_in) val={vdd / 2:g} rise=1 targ v(ref) val={vdd / 2:g} rise=1",
                      ".endc"])
    return measured(run.simulate("reference_buffer", body), "buffer_delay")


def reference_edges(latency, late, cycles, step_at=None, phase_step=0.0, frequency_step=0.0, later=()):
    """Rising reference edges at the PFD, numbered from the first compared edge.

    The first compared edge comes `late` before the first compared feedback edge, which lands
    `latency` after the release. Edge -1 is the restart's own edge. From edge step_at on, the edges
    come phase_step earlier, or every period is shorter by frequency_step. later holds further
    phase steps as (edge, step) pairs.
    """
    compared = RELEASE + latency - late
    if not RELEASE + PERIOD / 2 < compared < RELEASE + 1.5 * PERIOD:
        raise SimulationError(f"the first compared edge lands {(compared - RELEASE) * 1e9:.2f} ns after the "
                              "release, so it is not the first edge after the PFD's release")
    index = np.arange(-1, cycles + 1)
    edges = compared + index * PERIOD
    if step_at is not None:
        after = index >= step_at
        short = PERIOD / (1 + frequency_step)
        edges[after] = compared + step_at * PERIOD + (index[after] - step_at) * short - phase_step
    for at, size in later:
        edges[index >= at] -= size
    return edges


def loop_run(run, name, plant, vvp, code, edges, buffer):
    """One closed-loop transient to TAIL past the last edge, and its waves.

    No figure reads the logic's outputs of the last edge, so the run stops before they come.
    """
    outputs = f"{name}.txt"
    stop = edges[-1] + TAIL * PERIOD
    run.simulate(name, restart_deck(run, plant, vvp, code, edges[edges > 0] - buffer, stop, outputs))
    return read_waves(run, outputs)


def edge_record(run, waves, edges):
    """Per reference edge from the first compared one: phase error, the sampler's decision that
    the logic read there, and whether the integral path moved and was held at that edge.

    Every placed edge from the first compared one must be found with its feedback edge. The
    logic's outputs are read half a period after each edge, so the edges near the run's end
    have none.
    """
    vdd = run.vdd
    ref = measure.edge_times(*waves["ref"], vdd / 2)
    fb = measure.edge_times(*waves["fb"], vdd / 2)
    end = waves["integ_stepped"][0][-1]
    ref = ref[(ref > edges[1] - PERIOD / 4) & (ref < fb[-1] + PERIOD / 4)]
    if ref.size != edges.size - 1:
        raise SimulationError(f"{ref.size} reference edges with their feedback edges from the first compared "
                              f"one, {edges.size - 1} placed")
    errors = measure.phase_errors(ref, fb, PERIOD)
    early = measure.levels_at(*waves["early"], ref, vdd / 2)
    read = ref[ref + PERIOD / 2 <= end]
    stepped = measure.levels_at(*waves["integ_stepped"], read + PERIOD / 2, vdd / 2)
    held = measure.levels_at(*waves["integ_hold"], read + PERIOD / 2, vdd / 2)
    worded = ref[ref + WORD_READ * PERIOD <= end]
    bits = [measure.levels_at(*waves[name], worded + WORD_READ * PERIOD, vdd / 2) for name in deck.WORD_PORTS]
    words = sum(bit.astype(int) << (7 - index) for index, bit in enumerate(bits))
    words = np.where(words >= 128, words - 256, words)
    wide = measure.levels_at(*waves["wide"], read + PERIOD / 2, vdd / 2)
    return {"ref": ref, "errors": errors, "early": early, "stepped": stepped, "held": held, "words": words,
            "wide": wide}


def cell_figures(record):
    """The quantiser's words against the measured phase errors, and the lock comparator's level
    over the settled cycles."""
    words = record["words"]
    errors = record["errors"][:words.size]
    inside = np.abs(words) < tdc_bench.tdc.WORD_LIMIT
    if not inside.any():
        raise SimulationError("no quantiser word inside its range")
    deviation = words[inside] - errors[inside] / WORD_LSB
    settled = slice(-SETTLED, None)
    return {"word_deviation_lsb": float(np.max(np.abs(deviation))),
            "word_offset_lsb": float(np.mean(deviation)),
            "settled_word_max": int(np.max(np.abs(words[-SETTLED:]))),
            "settled_wide_cycles": int(np.count_nonzero(record["wide"][settled])),
            "settled_error_max_ps": float(np.max(np.abs(record["errors"][settled]))) * 1e12}


def feedback_counts(run, waves, record):
    """Ring cycles in each feedback period from the first compared edge."""
    vdd = run.vdd
    fb = measure.edge_times(*waves["fb"], vdd / 2)
    ring = measure.edge_times(*waves["ph0"], vdd / 2)
    return measure.feedback_counts(ring, fb[(fb > record["ref"][0] - PERIOD / 2) & (fb <= ring[-1])])


def settling_figures(run, waves, record):
    """Lock, settled phase and pull-in from a restart's run."""
    errors = record["errors"]
    counts = feedback_counts(run, waves, record)
    moved = np.flatnonzero(record["stepped"])
    np.savez(run.folder / "lock.npz", ref=record["ref"], errors=errors, counts=counts,
             t=waves["vp"][0], vp=waves["vp"][1])
    return {
        "lock_cycles": measure.lock_cycles(errors, counts, N),
        "static_phase_ps": measure.static_phase(errors, SETTLED) * 1e12,
        "settled_trend_ps_per_cycle": measure.trend(errors, SETTLED) * 1e12,
        "initial_phase_ps": errors[0] * 1e12,
        "pull_in_cycles": float(moved[0]) if moved.size else float("nan"),
    }


def ring_figures(run, waves, window_from, window_to):
    """Reference spur and supply power between two reference edges of a run on transistors."""
    vdd = run.vdd
    ring = measure.edge_times(*waves["ph0"], vdd / 2)
    t, current = waves["supply"]
    return {"spur_dbc": measure.spur_dbc(ring[(ring >= window_from) & (ring < window_to)], deck.F_REF),
            "power_mw": measure.average_power(t, current, vdd, window_from, window_to) * 1e3}


def loop_figures(run, waves, record):
    """The loop's figures from the late restart's run on transistors."""
    ref = record["ref"]
    return settling_figures(run, waves, record) | ring_figures(run, waves, ref[-SETTLED - 1], ref[-1])


def fallback_lock(settling_cycles, in_lock_cycles, in_lock_size, correction):
    """lock_cycles of the two-run fallback.

    The settling run's count stands where the run on transistors, started in lock, held count N
    and the lock window in every cycle and corrected its phase step the right way. Otherwise
    the transistors' own count stands, or none where the correction had the wrong sign.
    """
    if correction <= 0:
        return 0
    if in_lock_cycles < in_lock_size:
        return min(settling_cycles, in_lock_cycles)
    return settling_cycles


def model_loop(run, band, code):
    """beta, the PFD's slope near zero and the filter's kernel at N = 16, from the model's block runs
    at the band and code that the closed loop runs at."""
    point = blocks.operating_points(run, {}, dividers=(N,), fixed={N: (band, code)})[0]
    ip = blocks.pump_currents(run, [point])[0]
    loop_filter = blocks.filter_response(run, point.ipump)
    parameters = blocks.loop_parameters(point, ip, loop_filter.rp)
    gain = blocks.pump_gain(run, parameters.ip, point.ipump)
    return {"beta": parameters.beta, "pfd_gain": gain, "kernel": np.asarray(loop_filter.kernel, dtype=float)}


def step_comparison(model, hz_per_code, code, schedule, record, reference_period):
    """The model's errors over the COMPARED cycles after edge STEADY, and their difference from
    the transistors'. The model replays the transistors' integral path up to that edge."""
    history = step.History(errors=record["errors"][:STEADY], early=record["early"][:STEADY + 1],
                           stepped=record["stepped"][:STEADY + 1])
    transistors = record["errors"][STEADY:STEADY + COMPARED + 1]
    if transistors.size < COMPARED + 1:
        raise SimulationError(f"{transistors.size} phase errors after the step, {COMPARED + 1} needed")
    # The ring ran 0.015% above the preset's read before the step at tt, and still rising, which
    # moves the error by some 13 points, so its frequency comes from the cycles before the step.
    ring_hz = step.ring_frequency(model["beta"], model["kernel"], N, hz_per_code, code, schedule["TRACK_STEP"],
                                  PERIOD, history, pfd_gain=model["pfd_gain"], skew_s=blocks.SKEW)
    predicted = step.response(model["beta"], model["kernel"], ring_hz, N, hz_per_code,
                              code, schedule["TRACK_STEP"], transistors[0], reference_period, COMPARED,
                              pfd_gain=model["pfd_gain"], skew_s=blocks.SKEW, history=history,
                              pull_in_lsb=schedule["PULL_IN_LSB"], pull_in_cycles=schedule["PULL_IN_CYCLES"])
    return transistors, predicted, step.error_pct(predicted, transistors), ring_hz


# Behavioural oscillator and dividers

START = 100e-9           # ring settled before the fit's first window
SETTLE = 15e-9           # edges skipped after each change of the fit
FIT_WINDOW = 80e-9
FIT_STEP_CODES = 32      # two main codes
FIT_VP_CURRENT = 25e-6   # into vp, about 50 mV across Rp


def fit_oscillator(run, band, code):
    """Frequency against code and vp, and the ring's pump current, at the preset band and code.

    The blocks are joined at the top of this deck, so that ammeters can sit in the ring's pump
    and DAC reference outputs.
    """
    vdd = run.vdd
    windows = [START + FIT_WINDOW, FIT_WINDOW, FIT_WINDOW]
    ends = np.cumsum(windows)
    codes = [code, code + FIT_STEP_CODES, code]
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=False),
             f"Vrstb rstb 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
             deck.divider_select(N, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             "Xbias en_bias ibias vcm vdd 0 bias",
             "Xdac " + " ".join(deck.CODE_PORTS) + " iband_dac idac vdd 0 dac",
             "Viband iband iband_dac 0",
             "Xosc en_ring band3 band2 band1 band0 ibias iband idac vp ipump clk "
             + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
             "Vipump ipump ipump_pump 0",
             "Xpump 0 vdd 0 vdd ipump_pump vp vcm vdd vdd 0 pump",
             "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider",
             f"Ivp 0 vp pwl(0 0 {ends[1]:.6g} 0 {ends[1] + 1e-9:.6g} {FIT_VP_CURRENT:g})",
             "Cw_vp vp 0 8f", "Cw_idac idac 0 12f"]
    for index, port in enumerate(deck.CODE_PORTS):
        values = [deck.code_bits(one)[index] for one in codes]
        lines.append(f"V{port} {port} 0 {deck.stepped(values, windows, vdd)}")
    lines += [".save v(ph0) v(vp) i(vipump)", deck.transient(ends[-1]), ".control", "set num_threads=1",
              "set wr_singlescale", "run",
              "wrdata fit.txt v(ph0) v(vp) i(vipump)", ".endc"]
    run.simulate("fit_oscillator", "\n".join(lines))
    waves = measure.read_wrdata(run.folder / "fit.txt", ["ph0", "vp", "ipump"], single_scale=True)
    edges = measure.edge_times(*waves["ph0"], vdd / 2)
    figures = []
    for end in ends:
        begin = end - FIT_WINDOW + SETTLE
        chosen = edges[(edges > begin) & (edges < end)]
        t, vp = waves["vp"]
        inside = (t > begin) & (t < end)
        figures.append((measure.mean_frequency(chosen), float(np.mean(vp[inside]))))
    t, current = waves["ipump"]
    inside = (t > ends[0] - FIT_WINDOW + SETTLE) & (t < ends[0])
    (f0, vp0), (f1, _), (f2, vp2) = figures
    return {"f0": f0, "vp0": vp0, "code0": code, "per_code": (f1 - f0) / FIT_STEP_CODES,
            "per_volt": (f2 - f0) / (vp2 - vp0), "ipump": float(abs(np.mean(current[inside])))}


def behavioural_plant(run, fit, trim):
    """Transistor PFD, pump, sampler and bias around a fitted oscillator and ideal dividers."""
    vdd = run.vdd
    code = " + ".join(f"{1 << bit}*v({port})" for bit, port in zip(range(11, -1, -1), deck.CODE_PORTS))
    control = (f"({fit['f0']:.8g} + {fit['per_code']:.8g}*(({code})/{vdd:g} - {fit['code0']})"
               f" + {fit['per_volt']:.8g}*(v(vp) - {fit['vp0']:.8g}))/1e9")
    return "\n".join([
        "Xbias en_bias ibias vcm vdd 0 bias",
        "Xpfd ref fb pfd_clr up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb ipump vp vcm en_pump vdd 0 pump",
        "Xbbpd ref fb fbb early vdd 0 bbpd",
        f"Iipump vdd ipump {fit['ipump']:.6g}",
        f"Bcontrol control 0 v = {control}",
        "Aring control ring_d ring_model",
        ".model ring_model d_osc(cntl_array=[0.1 5] freq_array=[1e8 5e9] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1p fall_delay=1p)",
        "Adivide ring_d divided_d divide_model",
        f".model divide_model d_fdiv(div_factor={N} high_cycles={N // 2} i_count=0 rise_delay=1p fall_delay=1p)",
        "Arelease [rstb] [release_d] release_in",
        f".model release_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        "Agate [divided_d release_d] fb_d gate_model",
        ".model gate_model d_and(rise_delay=1p fall_delay=1p)",
        "Ainvert fb_d fbb_d invert_model",
        ".model invert_model d_inverter(rise_delay=1p fall_delay=1p)",
        "Aout [fb_d fbb_d ring_d] [fb fbb ph0] out_bridge",
        f".model out_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1f t_rise=50p t_fall=50p)",
        "Xtdc ref fb cal " + " ".join(deck.TRIM_PORTS) + " " + " ".join(deck.RAW_PORTS) + " vdd 0 tdc",
        deck.quantiser_sources(trim, vdd), deck.quantiser_reset("xtdc"),
        "Xcmp up dn wide vdd 0 lock_cmp",
        "Cw_fb fb 0 6f", "Cw_fbb fbb 0 6f", "Cw_vp vp 0 8f", "Cw_up up 0 2f", "Cw_dn dn 0 2f", "Cw_wide wide 0 4f"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(PATHS))
    mode = parser.parse_args().mode
    run = Run()
    # This bench is the longest of the sign-off run, and the runs that follow one another from its
    # start to its end are its longest path, so they take simulator slots first.
    run.urgent_runs = urgent_runs(mode)
    # Twelve workers let the restart, the closed loops and the model's block runs start beside the
    # preset's accepting, pump-off and slope reads. The simulator slots bound the runs at once.
    with ThreadPoolExecutor(max_workers=int(os.environ.get("LOOP_BENCH_JOBS", "12"))) as pool:
        try:
            return bench(run, mode, pool)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def restart_at(run, calibration, schedule, band, code):
    """The core on transistors and the logic for code, and the restart's two edges from the first-edge run."""
    trim, _ = calibration.result()
    plant = transistor_plant(run, band, trim)
    vvp = compile_logic(run, code, schedule)
    return plant, vvp, restart_latency(run, plant, vvp, code)


# Reference edges of each closed loop on transistors, from the restart's latency. The on-time
# restart carries the 300 ps phase step after STEADY cycles, a second one the frequency step, and a
# third stays in lock for SETTLED cycles before the small step. The late restart settles and locks.
EDGES = {
    "loop_on_time": lambda latency: reference_edges(latency, 0.0, STEADY + COMPARED, STEADY, phase_step=PHASE_STEP),
    "loop_frequency_step": lambda latency: reference_edges(latency, 0.0, STEADY + COMPARED, STEADY,
                                                           frequency_step=FREQUENCY_STEP),
    "loop_in_lock": lambda latency: reference_edges(latency, 0.0, SMALL_AT + 1, later=[(SMALL_AT, SMALL_STEP)]),
    "loop_late": lambda latency: reference_edges(latency, PHASE_STEP, LATE_CYCLES),
}
LOOPS = {"transistor": ("loop_late", "loop_on_time", "loop_frequency_step", "loop_in_lock"),
         "fallback": ("loop_on_time", "loop_frequency_step", "loop_in_lock")}


def closed_loop(run, name, restart, buffer_job, code):
    """One closed loop on transistors from the first-edge run's restart: its edges and waves."""
    plant, vvp, (_, latency) = restart.result()
    edges = EDGES[name](latency)
    return edges, loop_run(run, name, plant, vvp, code, edges, buffer_job.result())


def settling_run(run, calibration, schedule, band, code, buffer_job):
    """The fallback's settling run: the late restart with the oscillator fitted at band and code,
    ideal dividers, and the PFD, pump, sampler, quantiser and lock comparator on transistors."""
    trim, _ = calibration.result()
    fit = fit_oscillator(run, band, code)
    plant = behavioural_plant(run, fit, trim)
    vvp = compile_logic(run, code, schedule, "loop_settling_cosim")
    _, latency = restart_latency(run, plant, vvp, code, "loop_settling_first_edge")
    edges = reference_edges(latency, PHASE_STEP, LATE_CYCLES)
    return fit, edges, loop_run(run, "loop_settling", plant, vvp, code, edges, buffer_job.result())


class LatePath:
    """The runs from each code that the preset may accept to the bench's end.

    When the search reads on to another code, the runs at the last one are stopped, and the
    bench says so.
    """

    def __init__(self, run, restart, late, names=AHEAD):
        self.run, self.restart, self.late, self.names = run, restart, late, names
        self.started = {}

    def start(self, band, code):
        if (band, code) in self.started:
            return
        for (early_band, early_code), (restart, jobs) in self.started.items():
            self.run.stop(self.names)
            for job in [restart, *jobs.values()]:
                with contextlib.suppress(SimulationError, measure.MeasureError, subprocess.CalledProcessError,
                                         blocks.BlockError):
                    job.result()
            self.run.resume(self.names)
            print(f"note: the closed loops at band {early_band}, code {early_code} were stopped, as the preset "
                  f"read on to band {band}, code {code}")
        restart = self.restart(band, code)
        self.started = {(band, code): (restart, self.late(restart, band, code))}


def bench(run, mode, pool):
    calibration = pool.submit(calibrated_trim, run)
    buffer_job = pool.submit(reference_delay_of, run)
    schedule = tracking_schedule()

    # The closed loops and the model's block runs, which need only the band and code, start with
    # each 8-period read of the preset, the only reads that accept, rather than after it and its
    # pump-off and slope reads. Their decks are the same either way.
    def late(restart, band, code):
        jobs = {name: pool.submit(closed_loop, run, name, restart, buffer_job, code) for name in LOOPS[mode]}
        if mode == "fallback":
            jobs["loop_settling"] = pool.submit(settling_run, run, calibration, schedule, band, code, buffer_job)
        jobs["model"] = pool.submit(model_loop, run, band, code)
        return jobs

    ahead = LatePath(run, lambda band, code: pool.submit(restart_at, run, calibration, schedule, band, code), late)
    # The pump's shift is read in the transistor mode alone: no figure of the fallback uses it.
    preset = read_preset(run, N, pool, on_final=ahead.start, pump_off=mode == "transistor")
    band = preset.band
    code, ring_hz = loaded_code(preset)
    trim, cal_counts = calibration.result()
    ahead.start(band, code)

    # In the transistor mode the late restart settles and locks. In the fallback the settling run
    # does that with the fitted oscillator, and the in-lock run gives the count, the ring's spur
    # and the power.
    restart, jobs = ahead.started[band, code]
    plant, vvp, (release_edge, latency) = restart.result()
    runs, waves = {}, {}
    for name in LOOPS[mode]:
        runs[name], waves[name] = jobs[name].result()
    if mode == "fallback":
        fit, runs["loop_settling"], waves["loop_settling"] = jobs["loop_settling"].result()
    model = jobs["model"].result()
    records = {name: edge_record(run, waves[name], edges) for name, edges in runs.items()}
    on_time, in_lock = records["loop_on_time"], records["loop_in_lock"]
    correction, _ = measure.step_correction(on_time["errors"], STEADY, PHASE_STEP, SMALL_BASE)
    if mode == "transistor":
        late = records["loop_late"]
        figures = loop_figures(run, waves["loop_late"], late)
    else:
        late = records["loop_settling"]
        figures = settling_figures(run, waves["loop_settling"], late)
        counts = feedback_counts(run, waves["loop_in_lock"], in_lock)
        in_lock_cycles = measure.lock_cycles(in_lock["errors"][:SETTLED + 1], counts[:SETTLED], N)
        figures["settling_lock_cycles"] = figures["lock_cycles"]
        figures["in_lock_cycles"] = in_lock_cycles
        figures["lock_cycles"] = fallback_lock(figures["lock_cycles"], in_lock_cycles, SETTLED, correction)
        figures.update(ring_figures(run, waves["loop_in_lock"], in_lock["ref"][0], in_lock["ref"][SETTLED]))
    figures.update(cell_figures(late))

    print(f"preset_band = {band}")
    print(f"preset_code = {preset.code}")
    if mode == "transistor":
        print(f"pump_shift_fine_codes = {preset.shift_fine_codes:.4g}")
    print(f"preset_drift_lsb = {preset.drift_lsb:.4g}")
    print(f"loaded_code = {code}")
    print(f"dac_gain_mhz_per_main_code = {preset.hz_per_code * 16 / 1e6:.5g}")
    print(f"restart_release_edge_ps = {release_edge * 1e12:.6g}")
    print(f"restart_latency_ps = {latency * 1e12:.6g}")
    print(f"track_step = {schedule['TRACK_STEP']}")
    print(f"tdc_trim = {trim}")
    for one in sorted(cal_counts):
        print(f"tdc_cal_count_trim{one} = {cal_counts[one]}")
    if mode == "fallback":
        print(f"fit_mhz = {fit['f0'] / 1e6:.5f}")
        print(f"fit_khz_per_code = {fit['per_code'] / 1e3:.5g}")
        print(f"fit_mhz_per_volt = {fit['per_volt'] / 1e6:.5g}")
        print(f"fit_pump_reference_ua = {fit['ipump'] * 1e6:.5g}")
    print(f"beta_raw = {measure.first_cycle_correction(late['errors']):.4f}")
    print(f"on_time_drift_ps = {(on_time['errors'][1] - on_time['errors'][0]) * 1e12:.4g}")
    if mode == "transistor":
        print(f"beta = {measure.drift_corrected_correction(late['errors'], on_time['errors']):.4f}")
    print(f"step_correction = {correction:.4f}")
    phase = step_comparison(model, preset.hz_per_code, code, schedule, on_time, PERIOD)
    frequency = step_comparison(model, preset.hz_per_code, code, schedule,
                                records["loop_frequency_step"], PERIOD / (1 + FREQUENCY_STEP))
    np.savez(run.folder / "step_comparison.npz", phase_transistors=phase[0], phase_model=phase[1],
             frequency_transistors=frequency[0], frequency_model=frequency[1])
    print(f"model_beta = {model['beta']:.4f}")
    print(f"model_ring_mhz = {phase[3] / 1e6:.5f}")
    # The transistors' beta is a first-cycle figure, so the model's is also read over one cycle,
    # which holds only the kernel's first share and the PFD's offset near zero.
    first = step.response(model["beta"], model["kernel"], N * deck.F_REF, N, 0.0, code, schedule["TRACK_STEP"],
                          PHASE_STEP, PERIOD, 1, pfd_gain=model["pfd_gain"], skew_s=blocks.SKEW)
    print(f"model_beta_first_cycle = {measure.first_cycle_correction(first):.4f}")
    print(f"model_pfd_gain = {model['pfd_gain']:.4f}")
    print(f"phase_step_error_pct = {phase[2]:.2f}")
    # The model's first-cycle share of a small step is its loop gain near zero times the
    # kernel's first share. The transistors' is read against the course of the cycles before it.
    small, landed = measure.step_correction(in_lock["errors"], SMALL_AT, SMALL_STEP, SMALL_BASE)
    print(f"small_step_landed_ps = {landed * 1e12:.4g}")
    print(f"small_step_from_ps = {in_lock['errors'][SMALL_AT - 1] * 1e12:.4g}")
    print(f"small_step_correction = {small:.4f}")
    print(f"model_small_step_correction = "
          f"{model['beta'] * model['pfd_gain'] * model['kernel'][0] / model['kernel'].sum():.4f}")
    print(f"freq_step_error_pct = {frequency[2]:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    settling = "loop_late" if mode == "transistor" else "loop_settling"
    if mode == "fallback":
        print("note: two-run fallback: lock_cycles, static_phase_ps, settled_trend_ps_per_cycle, initial_phase_ps, "
              "pull_in_cycles, beta_raw and the word figures come from loop_settling (oscillator fitted at this "
              "corner, ideal dividers, the other blocks on transistors); lock_cycles stands only where loop_in_lock "
              f"(transistors, started in lock) held count N within 50 ps in each of its first {SETTLED} cycles and "
              "step_correction (transistors, loop_on_time) has the right sign; spur_dbc and power_mw come from those "
              "cycles of loop_in_lock, and the small step from its end")
    if abs(figures["settled_trend_ps_per_cycle"]) >= SETTLED_TREND * 1e12:
        held = "static_phase and reference_spur come" if mode == "transistor" else "static_phase comes"
        print(f"note: the error of {settling} still moves {figures['settled_trend_ps_per_cycle']:.3g} ps a cycle "
              f"over the last {SETTLED} of {LATE_CYCLES} cycles, so {held} from no limit cycle")
    print(f"loop_cpu_s = {run.cpu_seconds[settling]:.1f}")
    print(f"closed_loops_cpu_s = "
          f"{sum(run.cpu_seconds.get(name, 0.0) for name in {'loop_first_edge', *PATHS[mode], *runs}):.1f}")
    print(f"preset_cpu_s = {sum(seconds for name, seconds in run.cpu_seconds.items() if name.startswith('preset')):.1f}")
    print(f"tdc_cal_cpu_s = {sum(seconds for name, seconds in run.cpu_seconds.items() if name.startswith('cal_')):.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    (run.folder / "preset.json").write_text(json.dumps(dataclasses.asdict(preset)))
    (run.folder / "cpu_seconds.txt").write_text("".join(f"{name} {seconds:.1f}\n"
                                                        for name, seconds in run.cpu_seconds.items()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError, blocks.BlockError,
            step.StepError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
