#!/usr/bin/env python3
"""handover bench: the PFD and pump as poiseclk_ctrl releases the PFD's clear into tracking."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from spicerun import ROOT, Run, SimulationError  # noqa: E402

PERIOD = 1 / deck.F_REF
REFERENCE_DELAY = 2e-9
TRACK_EDGE = 3           # reference rising edge (from 0) at which the sequencer enters tracking
READ_CYCLES = (4, 5)     # compared cycles, after that edge, whose outputs are read
# feedback against the reference: late by a restart's offset, and early
SKEWS = {"late_1p5": 1.5e-9, "late_3": 3e-9, "early_1p5": -1.5e-9}
IPUMP = 55e-6            # ipump at band 12 and tt; it sets the pump's currents, not the PFD's pulses
STEP = 20e-12


def compile_logic(run):
    vvp = run.folder / "handover_cosim.vvp"
    sources = [ROOT / "tb/handover_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    return vvp


def rising(index):
    return REFERENCE_DELAY + index * PERIOD


def clock(name, vdd, delay):
    return [f"V{name}_in {name}_in 0 pulse(0 {vdd:g} {delay:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
            f"X{name}_a {name}_in {name}_mid vdd_bench 0 source_inverter",
            f"X{name}_b {name}_mid {name} vdd_bench 0 source_inverter",
            f"Cw_{name} {name} 0 6f"]


def handover_deck(vdd, vvp):
    """One PFD, pump and lock comparator for each skew, all on one reference and one clear.

    track rises in the cycle before TRACK_EDGE, so that edge moves the sequencer to tracking and the
    logic releases the clear as the product does. The pump's vp is held at vcm, so every cycle sees
    the same skew.
    """
    track_at = rising(TRACK_EDGE) - PERIOD / 2
    lines = [deck.SOURCE_INVERTER, deck.supplies(vdd), f"Ven_bias en_bias 0 {vdd:g}", f"Ven_pump en_pump 0 {vdd:g}",
             *clock("ref", vdd, REFERENCE_DELAY - 50e-12),
             deck.control_source("track", vdd, False, [track_at]),
             "Alogic_in [ref track] [ref_d track_d] logic_in",
             f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
             "Alogic [ref_d track_d] [run_d] handover_logic",
             f'.model handover_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=300p)',
             "Aclear run_d clr_d clear_inverter",
             ".model clear_inverter d_inverter(rise_delay=1p fall_delay=1p)",
             "Alogic_out [clr_d] [pfd_clr] logic_out",
             f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
             "input_load=1f t_rise=50p t_fall=50p)",
             "Cw_pfd_clr pfd_clr 0 4f"]
    for name, skew in SKEWS.items():
        lines += clock(f"fb_{name}", vdd, REFERENCE_DELAY - 50e-12 + skew)
        lines += [f"Xpfd_{name} ref fb_{name} pfd_clr up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
                  f"Xbias_{name} en_bias ibias_{name} vcm_{name} vdd 0 bias",
                  f"Iref_{name} vdd iref_{name} {IPUMP:.6g}",
                  f"Xpump_{name} up_{name} upb_{name} dn_{name} dnb_{name} iref_{name} vp_{name} vcm_{name} "
                  "en_pump vdd 0 pump",
                  f"Vhold_{name} vp_{name} vcm_{name} 0",
                  f"Xcmp_{name} up_{name} dn_{name} wide_{name} vdd 0 lock_cmp"]
        lines += [f"Cw_{node}_{name} {node}_{name} 0 2f" for node in ("up", "upb", "dn", "dnb")]
    stop = rising(READ_CYCLES[-1] + 1) + 1e-9
    saved = ["ref", "pfd_clr", *(f"{side}_{name}" for name in SKEWS for side in ("up", "dn"))]
    outputs = " ".join(f"v({node})" for node in saved)
    lines += [".option method=trap xtrtol=7", f".tran {STEP:g} {stop:.6g} 0 {STEP:g}", f".save {outputs}",
              ".control", "set num_threads=1", "set wr_singlescale", "run", f"wrdata handover.txt {outputs}", ".endc"]
    return "\n".join(lines), saved


def high_time(t, v, level, start, end):
    """Time that v spends above level between start and end, with linear crossings."""
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.interp(times, t, v)
    above = values - level
    total = 0.0
    for index in range(len(times) - 1):
        a, b = above[index], above[index + 1]
        width = times[index + 1] - times[index]
        if a >= 0 and b >= 0:
            total += width
        elif a >= 0 or b >= 0:
            total += width * max(a, b) / (abs(a) + abs(b))
    return total


def shares(waves, vdd):
    """Each skew's up and dn shares of the read cycles, and the release's delay after its edge."""
    t, clear = waves["pfd_clr"]
    released = measure.edge_times(t, clear, vdd / 2, rising=False)
    if released.size != 1:
        raise SimulationError(f"pfd_clr fell {released.size} times, once expected")
    references = measure.edge_times(*waves["ref"], vdd / 2)
    passed = references[references < released[0]]
    if not passed.size:
        raise SimulationError("pfd_clr fell before the first reference edge")
    result = {"release_ns": (released[0] - passed[-1]) * 1e9}
    start, end = rising(READ_CYCLES[0]), rising(READ_CYCLES[-1] + 1)
    cycles = (end - start) / PERIOD
    for name, skew in SKEWS.items():
        up = high_time(*waves[f"up_{name}"], vdd / 2, start, end) / cycles / PERIOD
        dn = high_time(*waves[f"dn_{name}"], vdd / 2, start, end) / cycles / PERIOD
        result[name] = {"up_pct": up * 100, "dn_pct": dn * 100,
                        "error_pct": ((up - dn) - skew / PERIOD) * 100}
    return result


def main():
    run = Run()
    vvp = compile_logic(run)
    text, saved = handover_deck(run.vdd, vvp)
    run.simulate("handover", text)
    waves = measure.read_wrdata(run.folder / "handover.txt", saved, single_scale=True)
    result = shares(waves, run.vdd)
    print(f"release_ns = {result['release_ns']:.3f}")
    for name in SKEWS:
        one = result[name]
        print(f"up_share_{name}_pct = {one['up_pct']:.2f}")
        print(f"dn_share_{name}_pct = {one['dn_pct']:.2f}")
    worst = max(abs(result[name]["error_pct"]) for name in SKEWS)
    print(f"share_error_pct = {worst:.2f}")
    print(f"cpu_s = {sum(run.cpu_seconds.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"handover bench: {error}", file=sys.stderr)
        sys.exit(1)
