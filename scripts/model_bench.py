#!/usr/bin/env python3
"""model bench: block runs at the corner, then the phase-domain model with their parameters."""

import dataclasses
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from model import blocks, noise, sequence, transfer  # noqa: E402
from model.plant import LoopParameters, MeasuredQuantiser  # noqa: E402
import ring_bench  # noqa: E402
import ring_noise  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402

JITTER_CORNER = "tt"

# Feedback periods after the restart, which leaves four edges for the settled line. The ring still
# slows by about 2 ps a period there, so the line depends a little on its length.
RESTART_PERIODS = 6

# A self-refresh exit enables the ring as startup_seq enters RESTART and releases the counter
# RESTART_CYCLES reference edges later, so the restart run does the same after a stop of 40 ns.
RELEASE = ring_bench.RESTART
RING_START = RELEASE - sequence.RESTART_CYCLES / deck.F_REF
RING_STOP = RING_START - 40e-9


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def restart_edges(run, band, code, n):
    """Feedback edges after a self-refresh exit: the ring, stopped at RING_STOP, enabled at RING_START,
    and the counter released at RELEASE."""
    vdd = run.vdd
    stop = RELEASE + (RESTART_PERIODS + 0.5) / deck.F_REF
    enable = (f"pwl(0 0 1n 0 1.1n {vdd:g} {RING_STOP:.4g} {vdd:g} {RING_STOP + 100e-12:.4g} 0 "
              f"{RING_START:.4g} 0 {RING_START + 100e-12:.4g} {vdd:g})")
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", "Ven_pump en_pump 0 0", f"Ven_ring en_ring 0 {enable}",
             f"Vrstb rstb 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 100e-12:.4g} {vdd:g})",
             deck.divider_select(n, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
             *ring_bench.blocks(),
             ".save v(fb)", deck.transient(stop), ".control", "set num_threads=1", "set wr_singlescale", "run",
             "wrdata restart.txt v(fb)", ".endc"]
    run.simulate("restart", "\n".join(lines))
    t, v = measure.read_wrdata(run.folder / "restart.txt", ["fb"], single_scale=True)["fb"]
    edges = measure.edge_times(t, v, vdd / 2)
    return edges[edges > RELEASE]


def restart_error(run, band, code, n):
    """Error of the first feedback edge that the PFD compares after a restart, and the ring's own part.

    The counter gives an edge within one divide-by-2 clock of its release, while the PFD is still
    cleared. The compared edge is the next one, whose place is the release instant plus one
    feedback period (the slope of a line through the settled edges). Its error holds the wait for
    the running ring's clock and the counter's delay. The ring's own part is the first edge
    against that line.
    """
    edges = restart_edges(run, band, code, n)
    period, _ = ring_bench.settled_line(edges)
    if edges[0] - RELEASE > period / 2:
        raise SimulationError(f"restart run: the counter's first edge came {edges[0] - RELEASE:.3g} s "
                              "after its release, not within one ring clock")
    compared = edges[1] - RELEASE - period
    return float(compared), float(ring_bench.restart_error(edges)), float(period)


class CellError(RuntimeError):
    pass


def cell_runs(run):
    """The tdc's transfer and the lock comparator's threshold, run by their own benches at this corner.

    Both functions come from the cells' bench scripts. Where either is missing the bench fails, so
    no lock or relock figure is ever printed from a stand-in.
    """
    try:
        from tdc_bench import transfer
        from lock_cmp_bench import threshold
    except ImportError as error:
        raise CellError(f"the tdc or lock comparator bench is missing ({error}), so the sequence model "
                        "has no measured quantiser or lock threshold") from None
    folders = [run.folder / "tdc", run.folder / "lock_cmp"]
    for folder in folders:
        folder.mkdir(exist_ok=True)
    tdc = transfer(folders[0], run.header, run.netlist, 1)
    comparator = threshold(folders[1], run.header, run.netlist, None)
    return tdc, comparator


def ideal_cells():
    """An ideal 100 ps quantiser and a 40 ps threshold in the form that cell_runs gives.

    For tests of the sequence model's wiring only; the bench never uses it.
    """
    lsb = 100e-12
    codes = [(word * lsb, word) for word in range(-127, 128)]
    return ({"lsb_s": lsb, "offset_s": 0.0, "trim": None, "codes": codes}, {"threshold_s": 40e-12})


def quantiser(tdc):
    """The sequence model's quantiser from the tdc bench's transfer.

    The bench's codes hold a fine sweep near zero and range points 2 ns apart, so between range
    points the fitted line gives the word. Taking the nearest point's word there made every
    frequency run step by some 20 LSB and the relocks cycle without end.
    """
    return MeasuredQuantiser(tdc["lsb_s"], tdc["offset_s"], tdc["codes"])


def lock_figures(map_hz, span, parameters, restart_error_s, figures, cells, pfd_gain):
    """Worst lock and relock time over N, from the sequence model with this corner's loop.

    The model's quantiser is the tdc's measured transfer and its lock flag reads the lock
    comparator's measured threshold (cells, from cell_runs). The proportional path takes the PFD's
    measured slope near zero and 1 beyond the skew run's 20 ps. Every relock starts from the first
    feedback edge's error of this corner's restart run. A lock or relock whose ring cannot reach
    N x f_ref at any band and code is a range failure: lock_us or relock_us is then not given, and
    the worst of the others is printed as lock_reachable_us or relock_reachable_us. The figures go
    into the dict given as they are found, so a relock that does not lock leaves lock_us in place.
    """
    tdc, comparator = cells
    base = LoopParameters(band_f0_hz=blocks.band_f0_hz(map_hz, span), band_span=span,
                          restart_error_s=restart_error_s, pfd_gain=pfd_gain, pfd_skew_s=blocks.SKEW,
                          pulse_lsb_s=tdc["lsb_s"], quantiser=quantiser(tdc),
                          lock_threshold_s=comparator["threshold_s"])
    loops = [(one.n, dataclasses.replace(base, beta=one.beta)) for one in parameters]
    locks, unreachable = [], []
    for n, loop in loops:
        if sequence.relock_reachable(loop, n, 0.0):
            try:
                locks.append(sequence.lock_time_us(loop, n, seed=0))
            except sequence.NoLock as error:
                unreachable.append(f"lock at N = {n} (no lock: {error})")
                continue
            figures[f"lock_n{n}_us"] = locks[-1]
        else:
            unreachable.append(f"lock at N = {n}")
    if locks:
        figures["lock_reachable_us"] = max(locks)
    figures["lock_unreachable"] = len(unreachable)
    if not unreachable:
        figures["lock_us"] = figures["lock_reachable_us"]
    relocks, relocks_unreachable = [], []
    for n, loop in loops:
        for error in (0.01, -0.01):
            if sequence.relock_reachable(loop, n, error):
                try:
                    relocks.append(sequence.relock_time_us(loop, n, frequency_error=error, seed=0))
                except sequence.NoLock as failure:
                    relocks_unreachable.append(f"relock at N = {n} with the ring {error:+.0%} (no lock: {failure})")
                    continue
                figures[f"relock_n{n}_us"] = max(relocks[-1], figures.get(f"relock_n{n}_us", 0.0))
            else:
                relocks_unreachable.append(f"relock at N = {n} with the ring {error:+.0%}")
    # the drift case runs at N = 10 and 16 from 25 to 60 C
    first = loops[0][1]
    drifted = 35 * first.tempco_per_c
    if all(sequence.relock_reachable(first, n, error) for n in (10, 16) for error in (0.0, drifted)):
        try:
            figures["relock_n_change_us"] = sequence.relock_after_n_change_us(first, seed=0)
            relocks.append(figures["relock_n_change_us"])
        except sequence.NoLock as failure:
            relocks_unreachable.append(f"the N change between 10 and 16 (no lock: {failure})")
    else:
        relocks_unreachable.append("the N change between 10 and 16")
    if relocks:
        figures["relock_reachable_us"] = max(relocks)
    figures["relock_unreachable"] = len(relocks_unreachable)
    if not relocks_unreachable:
        figures["relock_us"] = figures["relock_reachable_us"]
    unreachable += relocks_unreachable
    if unreachable:
        print(f"model bench: no figure for {', '.join(unreachable)} (out of the ring's range, or no lock), "
              "so lock_us or relock_us is not given", file=sys.stderr)


def jitter_figures(run, parameters, loop_filter, gate, found):
    """The budget at N = 16, from the gate noise run and the ring noise bench's result."""
    loop = next(one for one in parameters if one.n == noise.N_CARRIER)
    gate_hz, gate_psd, gm_over_id = gate
    frequencies = noise.offsets()

    # The injected ISF carries the amplitude-to-phase coupling that the tangential form leaves out,
    # and gives the larger noise, so the budget takes it.
    ring_dbc = found.phase_noise_dbc_hz(frequencies, "total", source="kicks")
    isf_error = found.isf_error_pct
    if not np.all(np.isfinite(ring_dbc)):
        raise noise.NoiseError("the ring noise script gave a phase noise that is not finite")
    frequencies, sources, jitter = noise.budget(
        loop.beta, loop_filter.kernel, loop_filter.rp, loop_filter.pole_hz, loop.rs_equivalent, loop.kv_hz_per_v,
        bias_noise=(gate_hz, gate_psd, loop.alpha * loop.f_hz * gm_over_id), ring_dbc=ring_dbc, frequencies=frequencies)
    errors = noise.limit_cycle_errors(loop.beta)
    jitter["limit_cycle"] = noise.band_rms_s(errors)
    np.savez(run.folder / "phase_noise.npz", offsets_hz=frequencies, errors_s=errors,
             **{f"l_{name}": values for name, values in sources.items()})
    figures = {f"jitter_{name}_ps": value * 1e12 for name, value in jitter.items()}
    figures["header_gm_over_id"] = gm_over_id
    figures["jitter_ps"] = noise.total_s(jitter.values()) * 1e12
    figures["isf_error_pct"] = isf_error
    figures["ring_gamma_rms_kicks"] = float(np.mean(found.gamma_rms_kick))
    figures["ring_gamma_dc_kicks"] = float(np.mean(found.gamma_dc_kick))
    return figures


def main():
    run = Run()
    jobs = int(os.environ.get("MODEL_BENCH_JOBS", "6"))
    with ThreadPoolExecutor(jobs) as pool:
        try:
            return bench(run, pool)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def bench(run, pool):
    # The ring noise bench tunes its own ring, so it starts at once at the jitter corner. The runs
    # at N = 16 need only the band map's setting, and go beside the operating points.
    jitter = run.corner == JITTER_CORNER
    ring = pool.submit(ring_noise.measure, run) if jitter else None
    map_hz = pool.submit(blocks.band_map, run, counter=False).result()
    band, code = blocks.choose_setting(map_hz, noise.N_CARRIER)
    # Each N has a deck of its own, so the four run side by side. In one deck they made the longest
    # path of every corner, and of the sign-off's fault run, which takes two corners at a time.
    operating = [pool.submit(blocks.operating_points, run, map_hz, (n,), name=f"operating_n{n}")
                 for n in blocks.DIVIDERS]
    restart = pool.submit(restart_error, run, band, code, noise.N_CARRIER)
    bias = pool.submit(blocks.bias_start, run, band, code)
    cells = pool.submit(cell_runs, run)
    gate = pool.submit(blocks.gate_noise, run, band, code) if jitter else None

    points = [job.result()[0] for job in operating]
    if (points[-1].n, points[-1].band, points[-1].code) != (noise.N_CARRIER, band, code):
        raise blocks.BlockError(f"the last operating point is N = {points[-1].n}, band {points[-1].band}, "
                                f"code {points[-1].code}, not the setting of the runs at N = {noise.N_CARRIER}")
    skew = pool.submit(blocks.skew_charges, run, points[-1].ipump)
    pump = pool.submit(blocks.pump_currents, run, points)
    loop_filter = pool.submit(blocks.filter_response, run, points[-1].ipump).result()
    span = blocks.dac_span(points)
    parameters = [blocks.loop_parameters(point, ip, loop_filter.rp) for point, ip in zip(points, pump.result())]

    # Near lock the PFD passes more than the skew itself, so the loop's small-signal gain is beta
    # times the charge slope measured at N = 16.
    gain = blocks.pfd_gain(*skew.result(), parameters[-1].ip)
    raw = parameters
    parameters = [dataclasses.replace(one, beta=one.beta * gain) for one in parameters]
    bandwidths = {one.n: transfer.bandwidth_hz(one.beta, kernel=loop_filter.kernel) for one in parameters}

    print(f"bw_min_mhz = {min(bandwidths.values()) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bandwidths.values()) / 1e6:.4f}")
    print(f"pfd_gain = {gain:.4f}")
    print(f"dac_span = {span:.4f}")
    print(f"rp_ohm = {loop_filter.rp:.1f}")
    print(f"pole_mhz = {loop_filter.pole_hz / 1e6:.3f}")
    print(f"cp_pf = {loop_filter.cp * 1e12:.3f}")
    for index in range(3):
        print(f"kernel_{index} = {loop_filter.kernel[index]:.4f}")
    for point, one in zip(points, parameters):
        n = one.n
        print(f"beta_n{n} = {one.beta / gain:.4f}")
        print(f"loop_gain_n{n} = {one.beta:.4f}")
        print(f"bw_n{n}_mhz = {bandwidths[n] / 1e6:.4f}")
        print(f"f_n{n}_mhz = {one.f_hz / 1e6:.2f}")
        print(f"band_n{n} = {point.band}")
        print(f"code_n{n} = {point.code}")
        print(f"alpha_n{n} = {one.alpha:.4f}")
        print(f"kv_n{n}_mhz_per_v = {one.kv_hz_per_v / 1e6:.2f}")
        print(f"ip_n{n}_ua = {one.ip * 1e6:.2f}")
        print(f"k_n{n} = {one.k:.4f}")
        print(f"rs_equivalent_n{n}_ohm = {one.rs_equivalent:.0f}")

    # The sequencer waits a fixed BIAS state before the band search, so the lock figures hold only
    # when the bias has settled inside it.
    settle = bias.result()
    print(f"bias_start_ns = {settle * 1e9:.1f}")

    first_edge, transient, period = restart.result()
    print(f"restart_first_edge_ps = {first_edge * 1e12:.2f}")
    print(f"restart_transient_ps = {transient * 1e12:.2f}")
    print(f"restart_period_ns = {period * 1e9:.4f}")

    # the sequence model's inputs, for reading a run again without its decks
    (run.folder / "sequence_inputs.json").write_text(json.dumps({
        "map_hz": {str(band): hz for band, hz in map_hz.items()}, "span": span, "pfd_gain": gain,
        "beta": {str(one.n): one.beta for one in raw}, "restart_error_s": first_edge}, indent=1))

    # Without the cells' own runs the bench prints no lock or relock figure and fails.
    try:
        tdc, comparator = cells.result()
    except CellError as error:
        missing = error
    else:
        missing = None
        print(f"tdc_lsb_ps = {tdc['lsb_s'] * 1e12:.2f}")
        print(f"tdc_offset_ps = {tdc['offset_s'] * 1e12:.2f}")
        if tdc.get("trim") is not None:
            print(f"tdc_trim = {tdc['trim']}")
        print(f"lock_cmp_threshold_ps = {comparator['threshold_s'] * 1e12:.2f}")
        (run.folder / "cells.json").write_text(json.dumps({"tdc": tdc, "lock_cmp": comparator}, indent=1))

    # A corner where the model never locks prints no lock or relock figure, so those rows fail there.
    # lock_us is printed before the relocks run, so a relock that fails does not hide it.
    timing = {}
    if missing is None:
        try:
            if settle > sequence.BIAS_CYCLES / blocks.F_REF:
                raise sequence.NoLock(f"the bias takes {settle * 1e9:.0f} ns, longer than the sequencer's "
                                      f"{sequence.BIAS_CYCLES} reference cycles")
            lock_figures(map_hz, span, raw, first_edge, timing, (tdc, comparator), gain)
        except sequence.NoLock as error:
            print(f"model bench: the sequence model does not lock at this corner ({error})", file=sys.stderr)
    for name, value in timing.items():
        print(f"{name} = {value:.4f}")
    if jitter:
        print(f"note: {noise.CAVEAT}")
        for name, value in jitter_figures(run, parameters, loop_filter, gate.result(), ring.result()).items():
            print(f"{name} = {value:.4f}")
    with open(run.folder / "runs.csv", "w") as stream:
        stream.write("run,cpu_s\n")
        stream.writelines(f"{name},{seconds:.1f}\n" for name, seconds in sorted(run.cpu_seconds.items()))
    print(f"block_cpu_s = {cpu_seconds():.1f}")
    if missing is not None:
        raise missing


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, blocks.BlockError, transfer.TransferError,
            noise.NoiseError, CellError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
