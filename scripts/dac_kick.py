#!/usr/bin/env python3
"""dac_kick bench: the ring's phase kick at each main carry and borrow, one short run per carry."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_deck as deck  # noqa: E402
import measure  # noqa: E402
from spicerun import Run, SimulationError  # noqa: E402

# Code before and after, and the main bit that carries or borrows. The steps alternate up and
# down, and the carry into bit 0 comes from fine code 15.
CARRIES = [(1023, 1024, 6), (1536, 1535, 5), (1791, 1792, 4), (1920, 1919, 3),
           (1983, 1984, 2), (2016, 2015, 1), (2031, 2032, 0), (2048, 2047, 7)]
BAND = 8
N = 16

# The ring starts from its stopped state at START, with the DAC settled at the code before from
# the operating point, so no wait after a jump of the code is needed. The ring's frequency still
# drifts for some 40 ns after its start, which would read as a kick, so the code changes after WAIT.
START = 1e-9
WAIT = 60e-9
UPDATE = 0.3e-9          # after a reference rise, as the integral path changes its code
BEFORE = 19.5e-9         # the period before is measured from here on
AFTER = 20e-9            # the period after, and the landed edge, from here on
SPAN = 19e-9
STOP = 45e-9             # after the update


class KickError(measure.MeasureError):
    pass


def nth_edge_after(edges, time, count):
    """The count-th edge after time (count 1 is the first)."""
    later = edges[edges > time]
    if count < 1 or later.size < count:
        raise KickError(f"{later.size} edges after {time * 1e9:.2f} ns, edge {count} asked for")
    return float(later[count - 1])


def kick(edges, update):
    """Where the edge about one reference period after update lands, against an instant change
    of period at update (s, positive when it lands early).

    Periods are counted over some 19 ns before update and from AFTER on. Counts start half a
    period after the edge they are taken from, so a crossing a few ps from that edge is never
    taken as the next one.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise KickError("ring edges are missing or garbled")
    if edges[0] > update - BEFORE:
        raise KickError(f"the record starts {edges[0] * 1e9:.2f} ns, after the window before the update")
    first = nth_edge_after(edges, update - BEFORE, 1)
    rough = nth_edge_after(edges, update - BEFORE, 2) - first
    count = math.floor(SPAN / rough)
    if count < 2:
        raise KickError(f"ring period {rough * 1e9:.3f} ns is too long for the {SPAN * 1e9:g} ns windows")
    period_before = (nth_edge_after(edges, first + rough / 2, count) - first) / count
    settled = nth_edge_after(edges, update + AFTER, 1)
    period_after = (nth_edge_after(edges, settled + rough / 2, count) - settled) / count

    origin = nth_edge_after(edges, update - 1.5 * period_before, 1)
    phase = (update - origin) / period_before
    cycles = math.floor(phase + AFTER / period_after + 0.5)
    landed = nth_edge_after(edges, origin + period_before / 2, cycles)
    return update + (cycles - phase) * period_after - landed


def worst(kicks):
    """The kick of largest size, with its sign."""
    kicks = [float(value) for value in kicks]
    if not kicks or not all(math.isfinite(value) for value in kicks):
        raise KickError(f"kicks missing or not finite: {kicks}")
    return max(kicks, key=abs)


# Decks

def code_sources(before, after, update, vdd):
    """Code bits change at update and reach the DAC through a source inverter each."""
    lines = []
    for bit in range(11, -1, -1):
        # the inverter turns the source over
        old, new = (vdd * (1 - ((code >> bit) & 1)) for code in (before, after))
        lines += [f"Vcode{bit} code{bit}_in 0 pwl(0 {old:g} {update:.6g} {old:g} {update + 50e-12:.6g} {new:g})",
                  f"Xcode{bit} code{bit}_in code{bit} vdd 0 source_inverter"]
    return lines


def kick_deck(vdd, before, after, name):
    update = START + WAIT + UPDATE
    reference = 1 / deck.F_REF
    lines = [deck.SOURCE_INVERTER,
             f"Vsupply vdd 0 {vdd:g}", f"Vphy vdd_phy 0 {vdd:g}", f"Ven_bias en_bias 0 {vdd:g}",
             f"Ven_ring en_ring 0 pwl(0 0 {START:.4g} 0 {START + 100e-12:.4g} {vdd:g})",
             "Vrstb rstb 0 0", deck.divider_select(N, vdd),
             deck.static_sources(deck.BAND_PORTS, deck.band_bits(BAND), vdd),
             # the reference as the logic sees it, with a rise at START + WAIT
             f"Vref_in ref_in 0 pulse(0 {vdd:g} {math.fmod(START + WAIT, reference):.6g} 100p 100p "
             f"{reference / 2 - 100e-12:.6g} {reference:.6g})",
             "Xref_a ref_in ref_mid vdd 0 source_inverter", "Xref_b ref_mid ref vdd 0 source_inverter",
             "Cw_ref ref 0 10f",
             *code_sources(before, after, update, vdd),
             "Xbias en_bias ibias vcm vdd 0 bias",
             "Xdac " + " ".join(deck.CODE_PORTS) + " iband idac vdd 0 dac",
             "Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk "
             + " ".join(deck.PHASES) + " vdd vdd_phy 0 oscillator",
             "Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider",
             "Cw_fb fb 0 12f", "Cw_fbb fbb 0 12f",
             "XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             ".save v(ph0)", deck.transient(update + STOP), ".control", "set num_threads=1", "set wr_singlescale",
             "run", f"wrdata {name}.txt v(ph0)", ".endc"]
    return "\n".join(lines), update


def carry_kick(run, before, after, bit):
    name = f"kick_bit{bit}"
    text, update = kick_deck(run.vdd, before, after, name)
    run.simulate(name, text, f"dac kick: code {before} to {after}, main bit {bit}")
    t, v = measure.read_wrdata(run.folder / f"{name}.txt", ["ph0"], single_scale=True)["ph0"]
    return kick(measure.edge_times(t, v, run.vdd / 2), update)


def main():
    try:
        run = Run()
        with ThreadPoolExecutor(int(os.environ.get("DAC_KICK_JOBS", "2"))) as pool:
            kicks = list(pool.map(lambda carry: carry_kick(run, *carry), CARRIES))
        largest = worst(kicks)
    except (SimulationError, measure.MeasureError) as error:
        print(f"dac_kick bench failed: {error}", file=sys.stderr)
        return 1
    for (_, _, bit), value in zip(CARRIES, kicks):
        print(f"kick_bit{bit}_ps = {value * 1e12:.3f}")
    print(f"carry_kick_ps = {abs(largest) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
