#!/usr/bin/env python3
"""loop bench: block measurements at the corner, then the closed loop at N = 16."""

import argparse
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
from spicerun import ROOT, Run, SimulationError, measured  # noqa: E402

N = 16
F_TARGET = N * deck.F_REF
PHASE_STEP = 300e-12     # feedback late by this much at the first reference edge
START = 100e-9           # ring settled before any measurement: its frequency creeps by 0.2%
                         # over the first 60 ns after enable
WINDOW = 40e-9           # one band or code setting in a tuning run
SETTLE = 15e-9           # edges skipped after each step of a tuning run
RELEASE = 100e-9         # the counter leaves reset, once the ring has settled
CYCLES = 40              # reference cycles in the closed-loop run
STOPPED = 2              # reference cycles with the ring stopped in the restart run
SETTLED = 16             # reference cycles at the end that the figures use
MID_CODE = 128 << 4
PRESET_STEP = 5          # two fine codes: the preset is read off the tuning runs, so little
                         # frequency error is left for the integral path to take out
REFINE_CODES = 24
COMPARED = 12            # cycles of each step that the model is held to
FREQUENCY_STEP = 0.002   # reference frequency step of the comparison run


# Block measurements

def tuning_run(run, name, band_code_pairs):
    """Frequency of ph0 for each (band, code) setting, one window each, in one transient.

    The pump is enabled with the PFD cleared and the counter held in reset, so that vcm carries
    the pump's dump currents as it will in the closed loop, and vp sits where the loop starts it.
    """
    vdd = run.vdd
    windows = [START] + [WINDOW] * (len(band_code_pairs) - 1)
    lines = [deck.supplies(vdd), deck.enables(vdd, pump=True), deck.pfd_clear(vdd), "Vref ref 0 0",
             "Vrstb rstb 0 0", deck.divider_select(N, vdd), deck.core_instance()]
    lines += deck.setting_sources(band_code_pairs, windows, vdd)
    lines += [".save v(ph0)", deck.transient(sum(windows) + 1e-9), ".control", "set wr_singlescale", "run",
              f"wrdata {name}.txt v(ph0)", ".endc"]
    run.simulate(name, "\n".join(lines))
    t, v = measure.read_wrdata(run.folder / f"{name}.txt", ["ph0"], single_scale=True)["ph0"]
    edges = measure.edge_times(t, v, vdd / 2)
    found = []
    for (band, code), end in zip(band_code_pairs, np.cumsum(windows)):
        chosen = edges[(edges > end - WINDOW + SETTLE) & (edges < end)]
        if len(chosen) < 10:
            raise SimulationError(f"{name}: {len(chosen)} ring edges at band {band}, code {code}")
        found.append(measure.mean_frequency(chosen))
    return found


def preset_codes(run):
    """The band whose mid code lies nearest the target, read off four bands, then the integral
    code by interpolation within that band."""
    sampled = [0, 5, 10, 15]
    at_mid = tuning_run(run, "tuning_bands", [(band, MID_CODE) for band in sampled])
    fit = np.polyfit(np.array(at_mid) / 1e6, sampled, 2)
    band = int(np.clip(round(float(np.polyval(fit, F_TARGET / 1e6))), 0, 15))
    codes = [64 << 4, 128 << 4, 192 << 4]
    for attempt in range(3):
        frequencies = tuning_run(run, f"tuning_codes_{band}", [(band, code) for code in codes])
        fit = np.polyfit(np.array(frequencies) / 1e6, codes, 2)
        code = int(round(np.polyval(fit, F_TARGET / 1e6)))
        if 0 <= code <= 0xFFF:
            break
        band = int(np.clip(band + (1 if code > 0xFFF else -1), 0, 15))
    else:
        raise SimulationError(f"no band reaches {F_TARGET / 1e6:.0f} MHz: " + ", ".join(
            f"{f / 1e6:.1f}" for f in frequencies) + f" MHz at main codes 64, 128, 192 of band {band}")
    gain = (frequencies[2] - frequencies[0]) / (codes[2] - codes[0]) * 16

    # The DAC's steps are not equal across its main carries, so the code is read again from two
    # codes 1.5 main steps either side of the first estimate.
    near = [int(np.clip(code + offset, 0, 0xFFF)) for offset in (-REFINE_CODES, REFINE_CODES)]
    low, high = tuning_run(run, f"tuning_near_{band}", [(band, one) for one in near])
    per_code = (high - low) / (near[1] - near[0])
    code = int(np.clip(round(near[0] + (F_TARGET - low) / per_code), 0, 0xFFF))
    return band, code, gain, {"hz_per_code": per_code, "ring_hz": low + (code - near[0]) * per_code}


# Closed loop

def compile_logic(run, code):
    vvp = run.folder / "loop_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ploop_cosim.PRESET_CODE=12'd{code}",
                    f"-Ploop_cosim.PRESET_STEP={PRESET_STEP}", "-o", str(vvp),
                    str(ROOT / "tb/loop_cosim.sv"), str(ROOT / "rtl/integ_path.sv")],
                   check=True, capture_output=True, text=True)
    return vvp


OUTPUTS = ["ref", "fb", "ph0", "supply", "vp", "code4", "code3"]


def control_source(name, vdd, high_at_start, toggles, edge=100e-12):
    """A logic-level PWL source that starts high or low and toggles at each time in toggles."""
    level = vdd if high_at_start else 0.0
    if not toggles:
        return f"V{name} {name} 0 {level:g}"
    points = [(0.0, level)]
    for time in toggles:
        points += [(time, level), (time + edge, vdd - level)]
        level = vdd - level
    return f"V{name} {name} 0 pwl(" + " ".join(f"{at:.6g} {volts:g}" for at, volts in points) + ")"


def closed_loop_deck(run, plant, vvp, reference_delay, stop, outputs, restart=None, period=1 / deck.F_REF):
    """plant is the core on transistors, or the behavioural oscillator with its fitted figures.

    restart holds the halt, restart and resume times of a restart run that follows the loop.
    """
    vdd = run.vdd
    halt, start, resume = (restart["halt"], restart["start"], restart["resume"]) if restart else (None,) * 3
    ring_times = [1e-9] + ([halt, start] if restart else [])
    clear_times = [RELEASE] + ([halt, resume] if restart else [])
    counter_times = [RELEASE] + ([halt, start] if restart else [])
    return "\n".join([
        deck.SOURCE_INVERTER, deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}",
        control_source("en_ring", vdd, False, ring_times),
        control_source("pfd_clr", vdd, True, clear_times),
        control_source("rstb", vdd, False, counter_times),
        control_source("rst_n", vdd, False, [RELEASE]),
        control_source("integ_run", vdd, True, [halt] if restart else []),
        deck.reference_source(vdd, reference_delay, period), plant, deck.cosim(vvp, vdd),
        ".save v(ref) v(fb) v(ph0) i(vsupply) v(vp) v(code4) v(code3)",
        deck.transient(stop), ".control", "set wr_singlescale", "run",
        f"wrdata {outputs} v(ref) v(fb) v(ph0) i(vsupply) v(vp) v(code4) v(code3)", ".endc"])


def transistor_plant(run, band):
    vdd = run.vdd
    return "\n".join([deck.divider_select(N, vdd),
                      deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
                      deck.core_instance()])


def first_feedback_edge(run, plant, vvp):
    """Where the first feedback edge lands after the counter's release, with no reference yet."""
    stop = RELEASE + 2 / deck.F_REF
    run.simulate("loop_first_edge", closed_loop_deck(run, plant, vvp, 1.0, stop, "first_edge.txt"))
    t, v = measure.read_wrdata(run.folder / "first_edge.txt", OUTPUTS, single_scale=True)["fb"]
    edges = measure.edge_times(t, v, run.vdd / 2)
    return float(edges[edges > RELEASE][0])


def reference_delay_of(run):
    """Delay of the reference buffer, from the source's 50% point to the PFD input."""
    vdd = run.vdd
    body = "\n".join([deck.SOURCE_INVERTER, deck.supplies(vdd), deck.reference_source(vdd, 1e-9),
                      # the PFD's and the sampler's input inverters load the node as in the loop
                      "Xpfd ref 0 0 up upb dn dnb vdd 0 pfd", "Xbbpd ref 0 vdd early vdd 0 bbpd",
                      deck.transient(6e-9), ".control", "run",
                      f"meas tran buffer_delay trig v(ref_in) val={vdd / 2:g} rise=1 targ v(ref) val={vdd / 2:g} rise=1",
                      ".endc"])
    return measured(run.simulate("reference_buffer", body), "buffer_delay")


def closed_loop(run, plant, vvp, first, buffer, restart):
    """The loop from a 300 ps step, and when restart is set, a restart run from its settled state.

    The restart follows the sequencer: at a falling reference edge the PFD is cleared, the ring and
    the integral path are stopped and the counter is held in reset. Ring and counter are released
    together on a reference edge STOPPED cycles later, as that edge reaches the PFD, and the PFD
    half a cycle after. The pump stays on behind the cleared PFD, so that vcm is not disturbed.
    """
    period = 1 / deck.F_REF
    delay = first - PHASE_STEP - buffer - 50e-12
    end = first + CYCLES * period
    times, stop = None, end
    if restart:
        halt = delay + 50e-12 + (np.ceil((end - delay) / period) + 0.5) * period
        start = halt + (STOPPED + 0.5) * period + buffer - 50e-12
        times = {"halt": halt, "start": start, "resume": start + period / 2, "edge": start + 50e-12}
        stop = start + 1.25 * period
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run.simulate("loop", closed_loop_deck(run, plant, vvp, delay, stop, "loop.txt", times))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = measure.read_wrdata(run.folder / "loop.txt", OUTPUTS, single_scale=True)
    return until(waves, end), seconds, (restart_errors(run, waves, times) if restart else None)


def frequency_step(run, plant, vvp, first, buffer):
    """Phase errors from lock after the reference steps up by FREQUENCY_STEP at the first compared edge."""
    period = 1 / (deck.F_REF * (1 + FREQUENCY_STEP))
    delay = first - buffer - 50e-12
    stop = first + (COMPARED + 1.5) * period
    run.simulate("frequency_step", closed_loop_deck(run, plant, vvp, delay, stop, "frequency_step.txt",
                                                    period=period))
    waves = measure.read_wrdata(run.folder / "frequency_step.txt", OUTPUTS, single_scale=True)
    ref = measure.edge_times(*waves["ref"], run.vdd / 2)
    fb = measure.edge_times(*waves["fb"], run.vdd / 2)
    ref = ref[ref > RELEASE][:COMPARED + 1]
    if ref.size < COMPARED + 1:
        raise SimulationError(f"frequency step run: {ref.size} reference edges after the release")
    return measure.phase_errors(ref, fb, period), period


def model_loop(run):
    """beta, the PFD's slope near zero and the filter's kernel at N = 16, from the model's block runs."""
    map_hz = blocks.band_map(run)
    point = next(one for one in blocks.operating_points(run, map_hz) if one.n == N)
    ip = blocks.pump_currents(run, [point])[0]
    loop_filter = blocks.filter_response(run, point.ipump)
    parameters = blocks.loop_parameters(point, ip, loop_filter.rp)
    gain = blocks.pump_gain(run, parameters.ip, point.ipump)
    return {"beta": parameters.beta, "pfd_gain": gain, "kernel": loop_filter.kernel}


def step_comparison(model, preset, code, errors, reference_period):
    predicted = step.response(model["beta"], model["kernel"], preset["ring_hz"], N, preset["hz_per_code"],
                              code, PRESET_STEP, errors[0], reference_period, COMPARED,
                              pfd_gain=model["pfd_gain"], skew_s=blocks.SKEW)
    return predicted, step.error_pct(predicted, errors[:COMPARED + 1])


def until(waves, end):
    return {name: (t[t <= end], v[t <= end]) for name, (t, v) in waves.items()}


def restart_errors(run, waves, times):
    """The counter's release edge against the restart edge, and the first compared edge's error.

    The counter gives its first fb edge about one ring clock after its release, while the PFD is
    still cleared. The first edge that the PFD compares comes N ring cycles later, so its error is
    taken against the reference edge one period after the restart edge.
    """
    period = 1 / deck.F_REF
    ref = measure.edge_times(*waves["ref"], run.vdd / 2)
    fb = measure.edge_times(*waves["fb"], run.vdd / 2)
    fb = fb[fb > times["start"]]
    target = ref[(ref > times["edge"] + period / 2) & (ref < times["edge"] + 1.5 * period)]
    if fb.size < 2 or target.size == 0:
        raise SimulationError(f"restart run: {fb.size} feedback and {target.size} reference edges "
                              "after the restart")
    return float(fb[0] - times["edge"]), float(measure.phase_errors(target[:1], fb, period)[0])


# Behavioural oscillator and dividers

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
    lines += [".save v(ph0) v(vp) i(vipump)", deck.transient(ends[-1]), ".control", "set wr_singlescale", "run",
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


def behavioural_plant(run, fit):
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
        "Cw_fb fb 0 6f", "Cw_fbb fbb 0 6f", "Cw_vp vp 0 8f"])


def loop_figures(run, waves, begin):
    """The loop's figures, and the phase error at every reference edge from begin on."""
    vdd = run.vdd
    ref = measure.edge_times(*waves["ref"], vdd / 2)
    fb = measure.edge_times(*waves["fb"], vdd / 2)
    ring = measure.edge_times(*waves["ph0"], vdd / 2)
    ref = ref[(ref > begin) & (ref < fb[-1] + 1 / (2 * deck.F_REF))]
    errors = measure.phase_errors(ref, fb, 1 / deck.F_REF)
    counts = measure.feedback_counts(ring, fb[(fb > begin - 1 / (2 * deck.F_REF)) & (fb <= ring[-1])])
    window_from, window_to = ref[-SETTLED - 1], ref[-1]
    settled_ring = ring[(ring >= window_from) & (ring < window_to)]
    t, current = waves["supply"]
    np.savez(run.folder / "lock.npz", ref=ref, errors=errors, counts=counts,
             t=waves["vp"][0], vp=waves["vp"][1])
    figures = {
        "lock_cycles": measure.lock_cycles(errors, counts, N),
        "static_phase_ps": measure.static_phase(errors, SETTLED) * 1e12,
        "spur_dbc": measure.spur_dbc(settled_ring, deck.F_REF),
        "power_mw": measure.average_power(t, current, vdd, window_from, window_to) * 1e3,
        "initial_phase_ps": errors[0] * 1e12,
        "beta": measure.first_cycle_correction(errors),
    }
    return figures, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "behavioural"])
    mode = parser.parse_args().mode
    run = Run()
    band, code, gain, preset = preset_codes(run)
    if mode == "loop":
        plant = transistor_plant(run, band)
    else:
        fit = fit_oscillator(run, band, code)
        plant = behavioural_plant(run, fit)
        print(f"fit_mhz_per_volt = {fit['per_volt'] / 1e6:.5g}")
        print(f"fit_pump_reference_ua = {fit['ipump'] * 1e6:.5g}")
    vvp = compile_logic(run, code)
    first = first_feedback_edge(run, plant, vvp)
    buffer = reference_delay_of(run)

    # On transistors the model's block runs and the frequency step run go beside the long run.
    # The fitted oscillator of the behavioural plant can't be stopped, so it has no restart run.
    with ThreadPoolExecutor(max_workers=2) as pool:
        if mode == "loop":
            model_job = pool.submit(model_loop, run)
            frequency_job = pool.submit(frequency_step, run, plant, vvp, first, buffer)
        waves, seconds, restart = closed_loop(run, plant, vvp, first, buffer, restart=mode == "loop")
        figures, phase_errors = loop_figures(run, waves, RELEASE)
        if mode == "loop":
            model = model_job.result()
            frequency_errors, frequency_period = frequency_job.result()
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"dac_gain_mhz_per_main_code = {gain / 1e6:.5g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    if restart is not None:
        print(f"restart_release_edge_ps = {restart[0] * 1e12:.6g}")
        print(f"first_edge_ps = {restart[1] * 1e12:.6g}")
    if mode == "loop":
        phase_model, phase_pct = step_comparison(model, preset, code, phase_errors, 1 / deck.F_REF)
        frequency_model, frequency_pct = step_comparison(model, preset, code, frequency_errors, frequency_period)
        np.savez(run.folder / "step_comparison.npz", phase_transistors=phase_errors[:COMPARED + 1],
                 phase_model=phase_model, frequency_transistors=frequency_errors, frequency_model=frequency_model)
        print(f"model_beta = {model['beta']:.4f}")
        print(f"model_pfd_gain = {model['pfd_gain']:.4f}")
        print(f"phase_step_error_pct = {phase_pct:.2f}")
        print(f"freq_step_error_pct = {frequency_pct:.2f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError, blocks.BlockError,
            step.StepError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
