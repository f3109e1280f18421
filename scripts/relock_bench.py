#!/usr/bin/env python3
"""relock bench: a self-refresh exit through poiseclk_ctrl on transistors at N = 16, from stored codes 1% off."""

import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from model import blocks, sequence  # noqa: E402
from model.plant import LoopParameters  # noqa: E402
from preset import Preset, read_preset  # noqa: E402
from spicerun import ROOT, Run, SimulationError  # noqa: E402

N = 16
SELECT = deck.SEL[N]
PERIOD = 1 / deck.F_REF
FREQUENCY_ERROR = 0.01   # the stored code puts the ring this much fast
RESET_RELEASE = 5e-9
REFERENCE_DELAY = 10e-9  # first reference edge at the buffer's input, the first after reset
EXIT_EDGE = 16           # reference edges from the first: the container's two of the bias wait, then the
                         # trim search (6 bits of 2 edges) inside the sleep, so the ring starts at the exit
BIAS_CYCLES = 2          # as tb/relock_cosim.sv sets it
RELOCK_CYCLES = 60       # reference cycles from the exit that the run covers: 1 us and the settled tail
SETTLED_TAIL = 10        # cycles at the end that must stay inside the window
WINDOW = sequence.LOCK_WINDOW_S
# At the loop decks' 24 ps, d_cosim stops this deck with 'timestep too small' on the reference's
# falling edge at 280 ns, in the trim search. Trap's reading of the ring moves by about 0.02%
# between 24 and 25 ps, against the 1% that the stored code puts it off.
TIME_STEP = 25e-12

STATE_BITS = [f"state{bit}" for bit in range(2, -1, -1)]
LOGIC_OUT = (["en_bias", "en_ring", "en_pump", "pfd_clr", "rstb", "sel1", "sel0", *deck.BAND_PORTS, *deck.CODE_PORTS,
              "cal", *deck.TRIM_PORTS, "locked", *STATE_BITS, *deck.WORD_PORTS])
LOGIC_IN = ["ref", "rst_n", "sr_req", "fb", "early", "wide", *deck.RAW_PORTS]
SAVED = ["ref", "fb", "locked", "pfd_clr", "cal", *STATE_BITS, *deck.TRIM_PORTS, *deck.WORD_PORTS]


def stored_code(preset):
    """The code that puts the ring FREQUENCY_ERROR fast at the preset's band, by the preset's slope."""
    code = round(preset.code + FREQUENCY_ERROR * preset.ring_hz_pump_on / preset.hz_per_code)
    if not 0 <= code <= 4095:
        raise SimulationError(f"a ring {FREQUENCY_ERROR:.0%} fast needs code {code}, outside the DAC")
    return code


def compile_logic(run, band, code):
    vvp = run.folder / "relock_cosim.vvp"
    sources = [ROOT / "tb/relock_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", f"-Prelock_cosim.N_SELECT=2'b{SELECT}", f"-Prelock_cosim.STORE_BAND=4'd{band}",
                    f"-Prelock_cosim.STORE_CODE=12'd{code}", "-o", str(vvp), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return vvp


def cosim(vvp, vdd):
    """poiseclk_ctrl drives every control of the core. d_cosim starts its outputs at zero at the
    operating point, which is the state that reset gives them, except pfd_clr and the DAC's mid
    code, which come on the first picoseconds with the ring still stopped."""
    digital_in = [f"{name}_d" for name in LOGIC_IN]
    digital_out = [f"{name}_q" for name in LOGIC_OUT]
    return "\n".join([
        f"Alogic_in [{' '.join(LOGIC_IN)}] [{' '.join(digital_in)}] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctrl_logic",
        f'.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=300p)',
        f"Alogic_out [{' '.join(digital_out)}] [{' '.join(LOGIC_OUT)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1f t_rise=50p t_fall=50p)",
    ])


def exit_time():
    """sr_req falls half a period before the exit edge, so that edge is the first to see it low."""
    return REFERENCE_DELAY + (EXIT_EDGE - 0.5) * PERIOD


def relock_deck(run, vvp):
    vdd = run.vdd
    stop = REFERENCE_DELAY + (EXIT_EDGE + RELOCK_CYCLES + 0.3) * PERIOD
    outputs = " ".join(f"v({name})" for name in SAVED)
    return "\n".join([
        deck.SOURCE_INVERTER, deck.supplies(vdd), deck.reference_source(vdd, REFERENCE_DELAY),
        deck.control_source("rst_n", vdd, False, [RESET_RELEASE]),
        deck.control_source("sr_req", vdd, True, [exit_time()]),
        f"Ven_bias_held en_bias_held 0 {vdd:g}",
        deck.core_instance(trim=None).replace("Xcore ref en_bias ", "Xcore ref en_bias_held "), cosim(vvp, vdd),
        f".save {outputs}", deck.transient(stop, TIME_STEP), ".control", "set num_threads=1", "set wr_singlescale",
        "run", f"wrdata relock.txt {outputs}", ".endc"])


def edge_errors(ref, fb):
    """Feedback minus reference at each reference edge, nan where no feedback edge lies within
    half a period (the ring stopped or far off)."""
    errors = np.full(ref.size, np.nan)
    if fb.size:
        after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
        before = np.clip(after - 1, 0, fb.size - 1)
        late, early = fb[after] - ref, fb[before] - ref
        nearest = np.where(np.abs(early) < np.abs(late), early, late)
        errors = np.where(np.abs(nearest) <= PERIOD / 2, nearest, np.nan)
    return errors


def settle_cycles(errors, tail=SETTLED_TAIL, window=WINDOW):
    """Cycles until the error stays inside the window, with the last tail cycles inside it; None
    when the run ends outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < tail:
        raise SimulationError(f"{errors.size} cycles after the exit, fewer than the {tail} of the tail")
    outside = ~(np.abs(errors) <= window)
    if outside[-tail:].any():
        return None
    late = np.flatnonzero(outside)
    return int(late[-1]) + 1 if late.size else 0


def bus_value(waves, names, times, vdd):
    levels = [measure.levels_at(*waves[name], times, vdd / 2).astype(int) for name in names]
    return sum(level << (len(names) - 1 - index) for index, level in enumerate(levels))


def transistor_relock(run, vvp):
    run.simulate("relock", relock_deck(run, vvp))
    waves = measure.read_wrdata(run.folder / "relock.txt", SAVED, single_scale=True)
    vdd = run.vdd
    ref = measure.edge_times(*waves["ref"], vdd / 2)
    fb = measure.edge_times(*waves["fb"], vdd / 2)
    exit_at = exit_time()
    ref = ref[ref > exit_at]
    if ref.size < RELOCK_CYCLES:
        raise SimulationError(f"{ref.size} reference edges after the exit, {RELOCK_CYCLES} placed")
    ref = ref[:RELOCK_CYCLES]
    errors = edge_errors(ref, fb)
    reads = ref + PERIOD / 2
    states = bus_value(waves, STATE_BITS, reads, vdd)
    # the word of an edge is decoded at its falling edge and read before the next rising one
    words = bus_value(waves, deck.WORD_PORTS, ref + 0.9 * PERIOD, vdd)
    words = np.where(words >= 128, words - 256, words)
    locked = measure.levels_at(*waves["locked"], reads, vdd / 2)
    trim = int(bus_value(waves, deck.TRIM_PORTS, np.array([exit_at]), vdd)[0])
    cal = measure.edge_times(*waves["cal"], vdd / 2)
    np.savez(run.folder / "relock.npz", ref=ref, errors=errors, states=states, words=words, locked=locked)
    return {"errors": errors, "states": states, "words": words, "locked": locked, "trim": trim,
            "cal_edges": cal}


def model_parameters(inputs):
    """The sequence model's loop at N = 16 from a model bench folder's sequence_inputs.json, with a
    rounding 100 ps quantiser and a 40 ps comparator threshold."""
    found = json.loads(Path(inputs).read_text())
    map_hz = {int(band): hz for band, hz in found["map_hz"].items()}
    span = found["span"]
    return LoopParameters(band_f0_hz=blocks.band_f0_hz(map_hz, span), band_span=span,
                          restart_error_s=found["restart_error_s"], pfd_gain=found["pfd_gain"],
                          pfd_skew_s=blocks.SKEW, beta=found["beta"][str(N)])


def model_relock(parameters, band):
    """The same start in the sequence model: the store loaded on the first edge with a code that
    puts the model's ring FREQUENCY_ERROR fast at the same band, sr_req held to EXIT_EDGE."""
    target = N * parameters.f_ref * (1 + FREQUENCY_ERROR)
    code = round((target / parameters.ring_hz(band, 0, 27.0) - 1) * 4096 / parameters.band_span)
    if not 0 <= code <= 4095:
        raise SimulationError(f"the model needs code {code} at band {band}, outside the DAC")
    loop = sequence.Loop(parameters, N)
    loop.sr_req = True
    loop.store_write = (sequence.SELECT_OF_N[N], band, code)
    # the container's bias wait
    product_wait = sequence.BIAS_CYCLES
    sequence.BIAS_CYCLES = BIAS_CYCLES
    try:
        loop.run(EXIT_EDGE)
    finally:
        sequence.BIAS_CYCLES = product_wait
    loop.sr_req = False
    start = loop.cycle_index
    loop.run(sequence.RELOCK_RUN_CYCLES)
    errors = np.asarray(loop.phase_errors[start:], dtype=float)
    return code, settle_cycles(errors, tail=sequence.SETTLED_TAIL_CYCLES), \
        settle_cycles(errors[:RELOCK_CYCLES]), loop.controller.outputs.locked


def main():
    run = Run()
    inputs = os.environ.get("RELOCK_MODEL_INPUTS")
    if not inputs or not Path(inputs).is_file():
        raise SimulationError(f"RELOCK_MODEL_INPUTS must name a model bench's sequence_inputs.json, got {inputs!r}")
    # A loop bench folder's preset.json at the same corner and commit saves its reads
    given = os.environ.get("RELOCK_PRESET")
    if given:
        preset = Preset(**json.loads(Path(given).read_text()))
        print(f"note: the preset comes from {given}, not read in this run")
    else:
        with ThreadPoolExecutor(max_workers=int(os.environ.get("LOOP_BENCH_JOBS", "3"))) as pool:
            preset = read_preset(run, N, pool)
    code = stored_code(preset)
    vvp = compile_logic(run, preset.band, code)
    found = transistor_relock(run, vvp)

    print(f"preset_band = {preset.band}")
    print(f"preset_code = {preset.code}")
    print(f"stored_code = {code}")
    print(f"tdc_trim = {found['trim']}")
    print(f"tdc_cal_periods = {found['cal_edges'].size // 2}")
    names = dict(enumerate(sequence.STATE_NAMES))
    path = []
    for state in found["states"]:
        if not path or path[-1] != names[int(state)]:
            path.append(names[int(state)])
    print(f"states_after_exit = {' '.join(path)}")
    tracking = np.flatnonzero(found["states"] == sequence.TRACK)
    if tracking.size:
        print(f"track_from_cycle = {tracking[0]}")
    errors = found["errors"]
    for index, (error, word) in enumerate(zip(errors, found["words"])):
        print(f"cycle {index:3d} state {names[int(found['states'][index])]:8s} error_ps {error * 1e12:9.1f} word {word:4d}")
    cycles = settle_cycles(errors)
    if cycles is None:
        print(f"note: the phase is still outside {WINDOW * 1e12:.0f} ps within the last {SETTLED_TAIL} of "
              f"{RELOCK_CYCLES} cycles after the exit, so no relock time is given")
    else:
        print(f"relock_us = {cycles * PERIOD * 1e6:.3f}")
    print(f"settled_error_max_ps = {np.nanmax(np.abs(errors[-SETTLED_TAIL:])) * 1e12:.1f}")
    print(f"locked_cycles = {int(np.count_nonzero(found['locked']))}")

    model_code, model_cycles, model_short, model_locked = model_relock(model_parameters(inputs), preset.band)
    print(f"model_stored_code = {model_code}")
    if model_cycles is None:
        print("note: the model's phase is still outside the window at the end of its run")
    else:
        print(f"model_relock_us = {model_cycles * PERIOD * 1e6:.3f}")
    if model_short is not None:
        print(f"model_relock_us_{SETTLED_TAIL}_cycle_tail = {model_short * PERIOD * 1e6:.3f}")
    print(f"model_locked = {int(model_locked)}")
    print(f"relock_cpu_s = {run.cpu_seconds['relock']:.1f}")
    print(f"preset_cpu_s = {sum(s for name, s in run.cpu_seconds.items() if name.startswith('preset')):.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError, blocks.BlockError) as error:
        print(f"relock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
