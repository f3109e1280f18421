#!/usr/bin/env python3
"""model bench: block runs at the corner, then the phase-domain model with their parameters."""

import dataclasses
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
from model.plant import LoopParameters  # noqa: E402
import ring_bench  # noqa: E402
import ring_noise  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402

JITTER_CORNER = "tt"

# Feedback periods after the restart, which leaves four edges for the settled line. The ring still
# slows by about 2 ps a period there, so the line depends a little on its length.
RESTART_PERIODS = 6


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def restart_edges(run, band, code, n):
    """Feedback edges after the ring, stopped at ring_bench.STOP, and the divider restart together."""
    vdd = run.vdd
    stop = ring_bench.RESTART + (RESTART_PERIODS + 0.5) / deck.F_REF
    enable = (f"pwl(0 0 1n 0 1.1n {vdd:g} {ring_bench.STOP:.4g} {vdd:g} {ring_bench.STOP + 100e-12:.4g} 0 "
              f"{ring_bench.RESTART:.4g} 0 {ring_bench.RESTART + 100e-12:.4g} {vdd:g})")
    lines = [deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", "Ven_pump en_pump 0 0", f"Ven_ring en_ring 0 {enable}",
             f"Vrstb rstb 0 pwl(0 0 {ring_bench.RESTART:.4g} 0 {ring_bench.RESTART + 100e-12:.4g} {vdd:g})",
             deck.divider_select(n, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(band), vdd),
             deck.static_sources(deck.CODE_PORTS, deck.code_bits(code), vdd),
             *ring_bench.blocks(),
             ".save v(fb)", deck.transient(stop), ".control", "set num_threads=1", "set wr_singlescale", "run",
             "wrdata restart.txt v(fb)", ".endc"]
    run.simulate("restart", "\n".join(lines))
    t, v = measure.read_wrdata(run.folder / "restart.txt", ["fb"], single_scale=True)["fb"]
    edges = measure.edge_times(t, v, vdd / 2)
    return edges[edges > ring_bench.RESTART]


def restart_error(run, band, code, n):
    """Error of the first feedback edge that the PFD compares after a restart, and the ring's own part.

    The counter gives an edge about one ring clock after its release, while the PFD is still
    cleared. The compared edge is the next one, whose place is the restart instant plus one
    feedback period (the slope of a line through the settled edges). Its error holds the ring's
    start, its early fast cycles and the counter's delay, which a relock on a reference edge starts
    from. The ring's own part is the first edge against that line.
    """
    edges = restart_edges(run, band, code, n)
    period, _ = ring_bench.settled_line(edges)
    if edges[0] - ring_bench.RESTART > period / 2:
        raise SimulationError(f"restart run: the counter's first edge came {edges[0] - ring_bench.RESTART:.3g} s "
                              "after its release, not within one ring clock")
    compared = edges[1] - ring_bench.RESTART - period
    return float(compared), float(ring_bench.restart_error(edges)), float(period)


def lock_figures(map_hz, span, parameters, restart_error_s, figures):
    """Worst lock and relock time over N, from the sequence model with this corner's loop.

    Every relock restarts the ring and the divider on a reference edge, and starts from the first
    feedback edge's error of this corner's restart run. A lock or relock whose ring cannot reach
    N x f_ref at any band and code is a range failure: lock_us or relock_us is then not given, and
    the worst of the others is printed as lock_reachable_us or relock_reachable_us. The figures go
    into the dict given as they are found, so a relock that does not lock leaves lock_us in place.
    """
    base = LoopParameters(band_f0_hz=blocks.band_f0_hz(map_hz, span), band_span=span,
                          restart_error_s=restart_error_s)
    loops = [(one.n, dataclasses.replace(base, beta=one.beta)) for one in parameters]
    locks, unreachable = [], []
    for n, loop in loops:
        if sequence.relock_reachable(loop, n, 0.0):
            locks.append(sequence.lock_time_us(loop, n, seed=0))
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
                relocks.append(sequence.relock_time_us(loop, n, frequency_error=error, seed=0))
                figures[f"relock_n{n}_us"] = max(relocks[-1], figures.get(f"relock_n{n}_us", 0.0))
            else:
                relocks_unreachable.append(f"relock at N = {n} with the ring {error:+.0%}")
    # the drift case runs at N = 10 and 16 from 25 to 60 C
    first = loops[0][1]
    drifted = 35 * first.tempco_per_c
    if all(sequence.relock_reachable(first, n, error) for n in (10, 16) for error in (0.0, drifted)):
        figures["relock_n_change_us"] = sequence.relock_after_n_change_us(first, seed=0)
        relocks.append(figures["relock_n_change_us"])
    else:
        relocks_unreachable.append("the N change between 10 and 16")
    if relocks:
        figures["relock_reachable_us"] = max(relocks)
    figures["relock_unreachable"] = len(relocks_unreachable)
    if not relocks_unreachable:
        figures["relock_us"] = figures["relock_reachable_us"]
    unreachable += relocks_unreachable
    if unreachable:
        print(f"model bench: no band and code reach the target for {', '.join(unreachable)}, "
              "so those figures are not given", file=sys.stderr)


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
    jobs = int(os.environ.get("MODEL_BENCH_JOBS", "2"))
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
    operating = pool.submit(blocks.operating_points, run, map_hz)
    restart = pool.submit(restart_error, run, band, code, noise.N_CARRIER)
    bias = pool.submit(blocks.bias_start, run, band, code)
    gate = pool.submit(blocks.gate_noise, run, band, code) if jitter else None

    points = operating.result()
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

    # A corner where the model never locks prints no lock or relock figure, so those rows fail there.
    # lock_us is printed before the relocks run, so a relock that fails does not hide it.
    timing = {}
    try:
        if settle > sequence.BIAS_CYCLES / blocks.F_REF:
            raise sequence.NoLock(f"the bias takes {settle * 1e9:.0f} ns, longer than the sequencer's "
                                  f"{sequence.BIAS_CYCLES} reference cycles")
        lock_figures(map_hz, span, parameters, first_edge, timing)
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


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, blocks.BlockError, transfer.TransferError,
            noise.NoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
