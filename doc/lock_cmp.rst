Lock comparator
===============

The lock comparator sits beside the pump on the PFD's up and dn outputs and tells the start-up
logic whether the last PFD event was wide. It compares the spacing of the rising edges of up and dn
with a matched delay, so the reset overlap, which both outputs share in every cycle, drops out.
wide is held as a level until the next PFD event, and the logic reads it on the reference's falling
edge as lock_wide. lock_detect counts a cycle good when lock_wide is low and the pulse word is
within one LSB of its target.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, dn
     - input
     - PFD outputs, beside the pump's switch inverters
   * - wide
     - output
     - high when the last event's edges were further apart than the threshold
   * - vdd, vss
     - supply
     - 1.8 V core supply

How it works
------------

Each input drives two paths. The clock path is an inverter, a res_high_po resistor into the gate of
a second inverter, and a third inverter for the complement. The data path is a buffer, a starved
inverter and an output inverter. Flop a is clocked by up's delayed edge and samples dn's data path,
flop b the other way round, and wide is the NAND of the two flops' outputs. When up leads by more
than the threshold, dn's data has not risen by the time up's clock does, flop a takes a 0 and wide
rises. The threshold is the clock path's delay less the data path's, plus the flop's setup time.

The input inverter has a weak pull-up (W 0.42, L 1.2), so its output stays low for a few hundred
picoseconds after the PFD's reset. The later input's pulse lasts only the reset overlap (about
120 ps at tt), and without the stretch the RC node would not swing fully before the pulse ends.

A delay made of transistors or of res_high_po grows from ff to ss by about the same factor, so a
plain matched delay gives a threshold that follows the corner. In the data path the nmos of the
starved inverter sits in series with a W 8 nmos whose gate is at vb, 0.42 of vdd from a divider of
xhigh_po resistors (300 kOhm in all, 6 uA). Near its threshold that device slows from ff to ss by
about as many picoseconds as the clock path does, so the difference between the paths holds within
a few picoseconds over the corners.

The PFD widens fb-early events by some 5 to 8 ps between its inputs and its outputs in the deck, so the
dn side's resistor is 1.2 um longer than the up side's (25.3 against 24.1 um). The two signs then
agree within 1 ps at the PFD's inputs.

The cell holds 76 devices: 71 MOSFETs, 4 resistors and the 2 fF wire load of the route to the
logic.

Measured thresholds
-------------------

The deck (benches/lock_cmp.sp) places the cell behind the pfd cell with the pump's gate loads on up,
dn and their complements, and drives ref and fb through buffers. In one transient ref leads fb at
0.6 ns and fb leads ref at 3.6 ns, and wide is read on each of ref's falling edges, 1.5 ns after the
rise. Both skews are bisected together over 20 to 76 ps at the sources in six steps and reported at
the PFD's inputs, to within 0.9 ps. The figures below come from the schematic at commit e507b5a
(``signoff sim signoff/poiseclk.toml lock_cmp --corner C``).

.. list-table:: Threshold at the PFD's inputs (schematic, no mismatch)
   :header-rows: 1

   * - Corner
     - ref early (ps)
     - fb early (ps)
     - CPU (s)
   * - tt
     - 42.81
     - 43.48
     - 11
   * - ss
     - 41.86
     - 40.99
     - 11
   * - ff
     - 40.28
     - 40.82
     - 14

The whole bench (tt, ss, ff and the 30 mismatch samples) took 302 s of CPU, one ngspice run at a
time, which is about the 5 CPU-minutes that the bench may take. Each run stays well inside the
bench's 5-minute limit.

The row lock_threshold holds both signs within 35 to 50 ps at every corner, and it is met. The row
lock_threshold_mismatch asks the same of 30 mismatch samples at tt, and it is missed (below).

The model bench calls ``threshold()`` in scripts/lock_cmp_bench.py at its own corner. It runs the
same deck and returns both signs, and threshold_s, the lower of the two, goes into the sequence
model's symmetric comparator. The lower sign is the one that a settled loop crosses first.

Mismatch
--------

Under 30 mismatch samples at tt (schematic, commit e507b5a, 277 s of CPU for the nominal run and
the 30 samples) the two signs spread as follows.

.. list-table:: Threshold under mismatch at tt (29 of 30 samples measured)
   :header-rows: 1

   * - Sign
     - Mean (ps)
     - Standard deviation (ps)
     - Lowest (ps)
     - Highest (ps)
   * - ref early
     - 44.3
     - 7.1
     - 29.8
     - 55.2
   * - fb early
     - 42.6
     - 6.6
     - 31.8
     - 55.4

Sample 18 crossed neither end of the 20 to 76 ps bracket, so it gave no figure and fails the row.
Only 17 of the 29 measured samples hold both signs within 35 to 50 ps. The signs move against each
other, so the spread comes from mismatch between the up and dn paths. The clock inverter reads a
slow RC ramp, and a 30 mV offset on its pmos moves a sign by 4.3 ps. Starving devices of five times
the area took their own share out but left the spread as it was, so the clock path is where the
cell must be redrawn. The row stays on the pending list until then.

Not run
-------

The cell has not been drawn, so there is no extracted run. Mismatch was run at tt only, and the
cell has not run at the corner crossings.

The cell sits in the core, so every closed-loop deck holds it (the loop bench's and the relock
target's). Note that the deck's figures come from ngspice in the compatibility mode that sign-off
sets (hs a), and the same deck without it gave thresholds about 10 ps higher at tt. Every deck that
places the cell runs under sign-off and so in that mode. For the relock target's deck the log at
commit 09a2747 shows "Compatibility modes selected: hs a".
