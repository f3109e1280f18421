#!/usr/bin/env python3
"""dac_kick bench: the ring's phase kick at each main carry and borrow, several carries to a process."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
import ring_bench  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402

# Code before and after, and the main bit that carries or borrows. The steps alternate up and
# down, and the carry into bit 0 comes from fine code 15.
CARRIES = [(1023, 1024, 6), (1536, 1535, 5), (1791, 1792, 4), (1920, 1919, 3),
           (1983, 1984, 2), (2016, 2015, 1), (2031, 2032, 0), (2048, 2047, 7)]
BAND = 8

# The ring starts held (loop_deck.HELD_START) at 0, with the DAC at the code before from the
# operating point, so the only wait is for the ring's own start.
WAIT = 20e-9
UPDATE = 0.3e-9          # after a reference rise, as the integral path changes its code
BEFORE = 8e-9            # the period before is measured from here on
AFTER = 20e-9            # the period after, and the landed edge, from here on
SPAN = 19e-9
STOP = 42e-9             # after the update
EDGE = 50e-12

# Runs for the zero check: the code held at its value before the bit 7 borrow, with the kick
# formed at an update every ZERO_STEP from ZERO_FIRST on.
ZERO_CODE = 2048
ZERO_FIRST = 10e-9
ZERO_STEP = 5e-9
ZERO_STOP = 150e-9


class KickError(measure.MeasureError):
    pass


def nth_edge_after(edges, time, count):
    """The count-th edge after time (count 1 is the first)."""
    later = edges[edges > time]
    if count < 1 or later.size < count:
        raise KickError(f"{later.size} edges after {time * 1e9:.2f} ns, edge {count} asked for")
    return float(later[count - 1])


def checked_edges(edges, update):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise KickError("ring edges are missing or garbled")
    if edges[0] > update - BEFORE:
        raise KickError(f"the record starts {edges[0] * 1e9:.2f} ns, after the window before the update")
    return edges


def periods(edges, update):
    """The ring period over the whole cycles between BEFORE ahead of update and update, and over
    some 19 ns from AFTER behind it.

    Counts start half a period after the edge they are taken from, so a crossing a few ps from
    that edge is never taken as the next one.
    """
    edges = checked_edges(edges, update)
    first = nth_edge_after(edges, update - BEFORE, 1)
    rough = nth_edge_after(edges, update - BEFORE, 2) - first
    count_before = math.floor(BEFORE / rough) - 1
    count = math.floor(SPAN / rough)
    if count_before < 2 or count < 2:
        raise KickError(f"ring period {rough * 1e9:.3f} ns is too long for the windows of "
                        f"{BEFORE * 1e9:g} and {SPAN * 1e9:g} ns")
    before = (nth_edge_after(edges, first + rough / 2, count_before) - first) / count_before
    settled = nth_edge_after(edges, update + AFTER, 1)
    after = (nth_edge_after(edges, settled + rough / 2, count) - settled) / count
    return before, after


def kick(edges, update):
    """Where the edge about one reference period after update lands, against an instant change
    of period at update (s, positive when it lands early)."""
    edges = checked_edges(edges, update)
    period_before, period_after = periods(edges, update)
    origin = nth_edge_after(edges, update - 1.5 * period_before, 1)
    phase = (update - origin) / period_before
    cycles = math.floor(phase + AFTER / period_after + 0.5)
    landed = nth_edge_after(edges, origin + period_before / 2, cycles)
    return update + (cycles - phase) * period_after - landed


def drift(edges, update):
    """The period after against the period before, as a share (positive when the ring slows)."""
    before, after = periods(edges, update)
    return after / before - 1


def worst(kicks):
    """The kick of largest size, with its sign."""
    kicks = [float(value) for value in kicks]
    if not kicks or not all(math.isfinite(value) for value in kicks):
        raise KickError(f"kicks missing or not finite: {kicks}")
    return max(kicks, key=abs)


# Decks

def code_points(before, after, update, vdd):
    """The PWL points of each code source, bit 11 first.

    Each bit reaches the DAC through a source inverter, so its source is turned over.
    """
    points = []
    for bit in range(11, -1, -1):
        old, new = (vdd * (1 - ((code >> bit) & 1)) for code in (before, after))
        points.append(f"0 {old:g} {update:.6g} {old:g} {update + EDGE:.6g} {new:g}")
    return points


def code_sources(before, after, update, vdd):
    lines = []
    for bit, points in zip(range(11, -1, -1), code_points(before, after, update, vdd)):
        lines += [f"Vcode{bit} code{bit}_in 0 pwl({points})",
                  f"Xcode{bit} code{bit}_in code{bit} vdd 0 source_inverter"]
    return lines


def batch_deck(vdd, steps, update, stop):
    """One deck that runs a transient for each (before, after, name) step, each from its own
    operating point.

    The code sources are altered between the transients, so the kit's models and the netlist are
    read once for all of them.
    """
    reference = 1 / deck.F_REF
    option, tran = deck.transient(stop, klu=True).splitlines()
    lines = [deck.SOURCE_INVERTER, deck.DIVIDER_INPUT,
             f"Vsupply vdd 0 {vdd:g}", f"Vphy vdd_phy 0 {vdd:g}", f"Ven_bias en_bias 0 {vdd:g}",
             f"Ven_ring en_ring 0 {vdd:g}",
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(BAND), vdd),
             # the reference as the logic sees it, with a rise UPDATE ahead of the update
             f"Vref_in ref_in 0 pulse(0 {vdd:g} {math.fmod(update - UPDATE, reference):.6g} 100p 100p "
             f"{reference / 2 - 100e-12:.6g} {reference:.6g})",
             "Xref_a ref_in ref_mid vdd 0 source_inverter", "Xref_b ref_mid ref vdd 0 source_inverter",
             "Cw_ref ref 0 10f",
             *code_sources(*steps[0][:2], update, vdd),
             "Xbias en_bias ibias vcm vdd 0 bias",
             "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
             "Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk "
             + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
             "Xdivider clk vdd 0 divider_input",
             "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             deck.HELD_START, ".save v(ph0)", option, ".control", "set num_threads=1", "set wr_singlescale"]
    for before, after, name in steps:
        for bit, points in zip(range(11, -1, -1), code_points(before, after, update, vdd)):
            lines.append(f"alter @vcode{bit}[pwl] = [ {points} ]")
        lines += [f"echo step {name}: code {before} to {after}", tran.lstrip("."),
                  "rusage tranpoints traniter trantime", f"wrdata {name}.txt v(ph0)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def ring_edges(run, name, steps, update, stop):
    """The ph0 rising edges of each step, by its name."""
    text = batch_deck(run.vdd, steps, update, stop)
    run.simulate(name, text, f"dac kick: {', '.join(step[2] for step in steps)}")
    edges = {}
    for _, _, step in steps:
        try:
            t, v = measure.read_wrdata(run.folder / f"{step}.txt", ["ph0"], single_scale=True)["ph0"]
            edges[step] = measure.edge_times(t, v, run.vdd / 2)
        except measure.MeasureError as error:
            raise KickError(f"{step}: {error}") from None
    return edges


def batches(steps, jobs):
    """Steps dealt out in turn to at most jobs batches, none of them empty."""
    if jobs < 1:
        raise KickError(f"{jobs} jobs asked for")
    return [steps[index::jobs] for index in range(jobs) if steps[index::jobs]]


def carry_kicks(run, jobs):
    """The kick of every carry, from one process for each job."""
    update = WAIT + UPDATE
    groups = batches([(before, after, f"kick_bit{bit}") for before, after, bit in CARRIES], jobs)
    found = {}
    with ThreadPoolExecutor(len(groups)) as pool:
        for edges in pool.map(lambda index: ring_edges(run, f"kick_{index}", groups[index], update, update + STOP),
                              range(len(groups))):
            found.update(edges)
    kicks = []
    for _, _, bit in CARRIES:
        try:
            kicks.append(kick(found[f"kick_bit{bit}"], update))
        except measure.MeasureError as error:
            raise KickError(f"carry into bit {bit}: {error}") from None
    return kicks


def zero_updates():
    return [ZERO_FIRST + ZERO_STEP * index + UPDATE
            for index in range(math.floor((ZERO_STOP - STOP - ZERO_FIRST - UPDATE) / ZERO_STEP) + 1)]


def zero_check(run):
    """Kick and drift with the code held, at a run of updates along one record."""
    updates = zero_updates()
    edges = ring_edges(run, "zero", [(ZERO_CODE, ZERO_CODE, "zero")], WAIT + UPDATE, ZERO_STOP)["zero"]
    return [(update, kick(edges, update), drift(edges, update)) for update in updates]


def main():
    try:
        run = Run()
        if sys.argv[1:] == ["--zero"]:
            for update, value, share in zero_check(run):
                print(f"zero_kick_{update * 1e9:.1f}ns_ps = {value * 1e12:.3f}")
                print(f"zero_drift_{update * 1e9:.1f}ns_ppm = {share * 1e6:.1f}")
            return 0
        if sys.argv[1:]:
            raise SimulationError(f"unknown arguments {sys.argv[1:]} (only --zero)")
        kicks = carry_kicks(run, int(os.environ.get("DAC_KICK_JOBS", "2")))
        largest = worst(kicks)
        with open(run.folder / "runs.csv", "w") as stream:
            stream.write("run,cpu_s\n")
            stream.writelines(f"{name},{seconds:.1f}\n" for name, seconds in sorted(run.cpu_seconds.items()))
    except (SimulationError, measure.MeasureError) as error:
        print(f"dac_kick bench failed: {error}", file=sys.stderr)
        return 1
    for (_, _, bit), value in zip(CARRIES, kicks):
        print(f"kick_bit{bit}_ps = {value * 1e12:.3f}")
    print(f"carry_kick_ps = {abs(largest) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
