Phases: spacing under mismatch
==============================

Each ring node drives one phase buffer, which feeds a strobe load, and one clock buffer (the
divider's on r0, a dummy on the others). Both couple the node through a MIM capacitor into an
inverter that a res_high_po resistor self-biases at its trip point, followed by three inverters.
Under mismatch the spacing error came almost entirely from the phase buffers' first two stages,
so these stages are now larger and tapered. The clock buffer and its dummies keep the old sizes
as their own cell (clock_buf), because their timing does not reach the strobe loads. Every ring
node still carries one buffer of each kind.

.. list-table::
   :header-rows: 1

   * - Device
     - Old phase buffer (now clock_buf)
     - Phase buffer
   * - CC
     - 4 x 4 um (about 34 fF)
     - 3 x 3 um (about 20 fF)
   * - stage 1, Wn/Wp
     - 0.5/1.0
     - 3/4
   * - stage 2, Wn/Wp
     - 0.5/0.7
     - 2.4/2
   * - stage 3, Wn/Wp
     - 2.5/3.5
     - 5/7
   * - stage 4, Wn/Wp
     - 5/13
     - 6/15

Every device is at L = 0.15 um. RF (0.35 x 104 um) and the wire loads are unchanged.

Where the error came from
-------------------------

We ran the bench's deck by hand for seeds 1 to 8 of the bench, at band 12 and code 2304 (about
800 MHz) without the tuning search, and probed the ring nodes and the buffers' inner nodes (decks
and waveforms in build/probe). The
ring's share is the spacing of the ring nodes' own crossings, taken at the middle of each node's
swing and, as a check, at the crossings of complementary nodes (r0 against r4 and so on). These
hand runs average each phase over eight cycles, so they read a little lower than the bench, which
takes the worst single cycle. For seeds 1 and 2 the bench itself gave 6.9 and 6.2 deg
(build/probe_s2, ``--samples 2``). Note that a hand run draws the same mismatch as the bench only
with sign-off's ngspice start-up file (the .spiceinit in the spice folder of a sign-off run's output,
found through SPICE_USERINIT_DIR). Without it the same seed gives another sample.

.. list-table::
   :header-rows: 1

   * - Seed
     - Strobe loads (deg)
     - Ring nodes, mid swing (deg)
     - Ring nodes, complementary (deg)
   * - 1
     - 6.93
     - 0.58
     - 0.41
   * - 2
     - 6.25
     - 0.92
     - 0.55
   * - 3
     - 6.21
     - 0.67
     - 0.32
   * - 4
     - 8.36
     - 0.51
     - 0.37
   * - 5
     - 5.60
     - 0.53
     - 0.24
   * - 6
     - 7.91
     - 0.47
     - 0.49
   * - 7
     - 7.22
     - 0.58
     - 0.46
   * - 8
     - 13.12
     - 0.55
     - 0.28

The ring nodes stay within 0.5 to 0.9 deg, so the old buffers made up nearly all of the error.
Timing each inner node of the old buffers (seed 1) put most of the spread in stage 1 on a rising
ring edge (2.2 deg rms across the eight buffers) and in stage 2 on a falling one (1.6 deg rms).
The ring's rising edges are slower than its falling ones (about 250 against 150 ps in these
waveforms), so a trip-point offset in stage 1 costs more time there. Stage 1 also drove b slowly, and stage 2
drove stage 3 at a fanout of about six, so every later threshold offset met a slow edge as well.
The self-biasing itself does not cancel the offset. RF holds the mean of b equal to the mean of a,
so a trip point that is off by some millivolts still moves the duty cycle of b.

Attempts
--------

All of these are hand runs as above (schematic, tt, seeds 1 to 8), with the clock buffers and
dummies equal to the phase buffers unless the last column says otherwise. The frequency is that of
seed 1 at band 12 and code 2304, against 796.2 MHz for the old buffer.

.. list-table::
   :header-rows: 1

   * - Phase buffer (stage 1 to 4 Wn/Wp, CC)
     - Mean (deg)
     - Sigma (deg)
     - Mean + 3 sigma (deg)
     - Seed 1 (MHz)
     - Clock buffers
   * - old sizes
     - 7.70
     - 2.37
     - 14.82
     - 796.2
     - same
   * - stage 1 2/4 at L 0.3, rest old
     - 4.26
     - 1.02
     - 7.33
     - 759.2
     - same
   * - stage 2 2/2.8 at L 0.3, rest old
     - 13.29
     - 5.70
     - 30.40
     - 801.1
     - same
   * - 1.5/3, 1.5/2.1, 4/6, 6/15, 4 x 4
     - 1.95
     - 0.51
     - 3.48
     - 776.8
     - same
   * - 1/2, 1/1.4, 3/4.5, 6/15, 4 x 4
     - 2.81
     - 0.80
     - 5.20
     - 785.0
     - same
   * - 2/3, 1.5/1.8, 4/6, 6/15, 4 x 4
     - 1.65
     - 0.41
     - 2.88
     - 772.5
     - same
   * - 2.5/3.5, 1.5/1.8, 4/6, 6/15, 3 x 3
     - 1.60
     - 0.35
     - 2.67
     - 774.0
     - same
   * - 2.5/3.5, 1.5/1.8, 4/6, 6/15, 3 x 3
     - 1.57
     - 0.35
     - 2.61
     - 785.1
     - old sizes
   * - 3/4, 2/2.4, 5/7, 6/15, 3 x 3
     - 1.33
     - 0.29
     - 2.20
     - 783.0
     - old sizes
   * - 3/4, 2.4/2, 5/7, 6/15, 3 x 3 (chosen)
     - 1.40
     - 0.36
     - 2.47
     - 783.0
     - old sizes

A larger stage 2 alone made things worse, because it slowed b further. A wider NMOS in stage 1
helped most, as expected from the slow rising ring edge. The chosen sizing keeps stage 2's trip
point well below stage 1's, so that a stopped ring leaves every phase output low (nominal and
seeds 1 to 5). The last two rows are alike within the scatter of eight seeds.

Load on the ring
----------------

The larger buffer adds load to every ring node alike. Without mismatch at tt (hand runs, 24 ps
step), the ring's top, band 15 at the highest code, fell from 910.1 to 896.3 MHz (1.5%), band 12
at code 2304 from 803.5 to 790.2 MHz (1.7%) and band 0 at the lowest code from 452.9 to
444.4 MHz. An extra 10 fF on every node of the old design moved band 12 at code 2304 from 803.5 to
773.0 MHz, so the new buffer weighs about as much as 4.4 fF more on each node. With the clock
buffers enlarged as well, a similar phase buffer cost 2.8 to 3.0% (rows 6 and 7 of the attempts),
which is why they stay small. The range at ss was not run again and will be short by about the
same ratio. The phase outputs' duty cycle in the same runs was 48.8% at the top and 50.2% at the
bottom.

The ring's own share
--------------------

The ring's 0.5 to 0.9 deg comes from mismatch between its four stages: the inverters (pfet_01v8_lvt
48/0.35 and nfet_01v8_lvt 24/0.3 um on each side) and the latches (18/0.35 and 9/0.3 um). The
hand runs did not separate the inverters from the latches. Halving this share would take four
times the gate area in every stage, and since these gates are most of the node capacitance, the
ring would lose nearly that factor in frequency at the same current. It is left as it is.

Bench step
----------

Without mismatch the new buffers gave 0.64 deg at tt in the bench at its old 24 ps step, against 0.16 deg averaged over
cycles in a hand run. The difference was the bench's 24 ps step. The buffer outputs now switch in
a few tens of picoseconds, and their interpolated crossings wobbled by up to 1.2 deg from cycle to
cycle. At a 5 or 6 ps step the same hand run gave 0.04 to 0.06 deg with a wobble under 0.1 deg.
The phase run of the bench (after the tuning search, which stays at 24 ps) now uses 6 ps steps.

Results
-------

The runs below were made with ``signoff sim signoff/poiseclk.toml phases --corner tt --out FOLDER
-j 2`` (30 seeds and the nominal run) and, at ff, with ``--corner ff --samples 0``. All of them
are on the schematic.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Bench step
     - Corner
     - Mean (deg)
     - Sigma (deg)
     - Mean + 3 sigma (deg)
     - No mismatch (deg)
   * - build/phases_tt of an earlier run, old buffer
     - 24 ps
     - tt
     - 8.27
     - 2.45
     - 15.6
     - 0.28
   * - build/phases_tt
     - 24 ps
     - tt
     - 1.720
     - 0.372
     - 2.836
     - 0.640
   * - build/phases_ff
     - 24 ps
     - ff
     -
     -
     -
     - 0.291
   * - build/phases_tt_6ps
     - 6 ps
     - tt
     - 1.477
     - 0.370
     - 2.586
     - 0.055
   * - build/phases_ff_6ps
     - 6 ps
     - ff
     -
     -
     -
     - 0.066

The ring was tuned to 791.3 to 797.0 MHz in every seed of build/phases_tt_6ps. The row
phase_spacing is met at 2.59 deg with the bench as it now stands, and was met at 2.84 deg with the
24 ps step. The margin is small, and the ring's own 0.5 to 0.9 deg is a fixed part of it. The
bench was not run at ss, where the ring has no band at 800 MHz.
