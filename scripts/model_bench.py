#!/usr/bin/env python3
"""model bench: block runs at the corner, then the phase-domain model with their parameters."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
from model import blocks, transfer  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def measure_loop(run):
    map_hz = blocks.band_map(run)
    points = blocks.operating_points(run, map_hz)
    pump = blocks.pump_currents(run, points)
    loop_filter = blocks.filter_response(run, points[-1].ipump)
    parameters = [blocks.loop_parameters(point, ip, loop_filter.rp) for point, ip in zip(points, pump)]
    return points, parameters, loop_filter


def main():
    run = Run()
    points, parameters, loop_filter = measure_loop(run)
    bandwidths = {one.n: transfer.bandwidth_hz(one.beta, kernel=loop_filter.kernel) for one in parameters}

    print(f"bw_min_mhz = {min(bandwidths.values()) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bandwidths.values()) / 1e6:.4f}")
    print(f"rp_ohm = {loop_filter.rp:.1f}")
    print(f"pole_mhz = {loop_filter.pole_hz / 1e6:.3f}")
    print(f"cp_pf = {loop_filter.cp * 1e12:.3f}")
    for index in range(3):
        print(f"kernel_{index} = {loop_filter.kernel[index]:.4f}")
    for point, one in zip(points, parameters):
        n = one.n
        print(f"beta_n{n} = {one.beta:.4f}")
        print(f"bw_n{n}_mhz = {bandwidths[n] / 1e6:.4f}")
        print(f"f_n{n}_mhz = {one.f_hz / 1e6:.2f}")
        print(f"band_n{n} = {point.band}")
        print(f"code_n{n} = {point.code}")
        print(f"alpha_n{n} = {one.alpha:.4f}")
        print(f"kv_n{n}_mhz_per_v = {one.kv_hz_per_v / 1e6:.2f}")
        print(f"ip_n{n}_ua = {one.ip * 1e6:.2f}")
        print(f"k_n{n} = {one.k:.4f}")
        print(f"rs_equivalent_n{n}_ohm = {one.rs_equivalent:.0f}")
    print(f"block_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, blocks.BlockError, transfer.TransferError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
