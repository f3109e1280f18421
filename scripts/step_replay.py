#!/usr/bin/env python3
"""Replay the loop bench's step comparison from a finished run folder, without ngspice."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_bench as bench  # noqa: E402
from model import blocks, step  # noqa: E402
from preset import read_preset  # noqa: E402


class StoredRun:
    """A run folder whose decks have already run: each simulate returns the stored log."""

    def __init__(self, folder, corner, vdd):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = vdd
        self.cpu_seconds = {}

    def simulate(self, name, body, title=None):
        log = self.folder / f"{name}.log"
        if not log.is_file():
            raise bench.SimulationError(f"{log}: the deck {name} did not run in this folder")
        return log.read_text(errors="replace")


def stored_figure(text, pattern, what):
    found = re.search(pattern, text, re.M)
    if not found:
        raise bench.SimulationError(f"the run folder holds no {what}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's corner folder (spec/loop/CORNER)")
    options = parser.parse_args()
    folder = Path(options.folder)
    # supply and restart latency as the run itself used them, never typed in by hand
    vdd = stored_figure((folder / "loop_on_time.sp").read_text(), r"^Vsupply vdd 0 (\S+)", "supply")
    latency = stored_figure((folder / "command.log").read_text(), r"^restart_latency_ps = (\S+)",
                            "restart_latency_ps") * 1e-12
    run = StoredRun(folder, folder.name, vdd)
    with ThreadPoolExecutor(max_workers=1) as pool:
        preset = read_preset(run, bench.N, pool, pump_off=False)
    model = bench.model_loop(run, preset.band, preset.code)
    schedule = bench.tracking_schedule()
    steps = {"phase": ("loop_on_time", {"phase_step": bench.PHASE_STEP}, bench.PERIOD),
             "frequency": ("loop_frequency_step", {"frequency_step": bench.FREQUENCY_STEP},
                           bench.PERIOD / (1 + bench.FREQUENCY_STEP))}
    print(f"preset_ring_mhz = {preset.ring_hz_pump_on / 1e6:.5f}")
    for label, (name, shift, period) in steps.items():
        edges = bench.reference_edges(latency, 0.0, bench.STEADY + bench.COMPARED, bench.STEADY, **shift)
        record = bench.edge_record(run, bench.read_waves(run, f"{name}.txt"), edges)
        transistors, _, error, ring_hz = bench.step_comparison(model, preset.hz_per_code, preset.code, schedule,
                                                              record, period)
        history = step.History(errors=record["errors"][:bench.STEADY], early=record["early"][:bench.STEADY + 1],
                               stepped=record["stepped"][:bench.STEADY + 1])
        from_preset = step.response(model["beta"], model["kernel"], preset.ring_hz_pump_on, bench.N,
                                    preset.hz_per_code, preset.code, schedule["TRACK_STEP"], transistors[0], period,
                                    bench.COMPARED, pfd_gain=model["pfd_gain"], skew_s=blocks.SKEW, history=history,
                                    pull_in_lsb=schedule["PULL_IN_LSB"], pull_in_cycles=schedule["PULL_IN_CYCLES"])
        print(f"{label}_ring_mhz = {ring_hz / 1e6:.5f}")
        print(f"{label}_step_error_pct = {error:.2f}")
        print(f"{label}_step_error_pct_preset_ring = {step.error_pct(from_preset, transistors):.2f}")


if __name__ == "__main__":
    main()
