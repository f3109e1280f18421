Leaner retimed DAC
==================

A leaner form of the retimed DAC (see the note on the DAC phase kick at main carries) was drawn and
measured outside the product, on the branch w-dacl, and is not in cells/dac.sch. It keeps the
cascoded switch pairs, the servo on the dump cascode, the replica bias of the cascodes, the fine
section, the start-up and the ports, and it still moves every main switch pair once a cycle, at the
end of an opaque window after the reference rise. It has 204 transistors and 6 capacitors against
559 and 5 in the retimed cell. That is still well above the 150 or so that we aimed at: the 16
source pairs with their retiming and the segment decode take 160 devices, and the cascodes, servo,
bias, start-up and clock another 44.

Design
------

The top three bits (code[11:9]) are decoded into 7 unary segments of 32 main steps (64 atoms
each), and code[8:4] drive 5 binary bits of 1 to 16 main steps. The retimed cell had 15 segments of
16 steps and 4 binary bits. A carry into a segment now turns 32 steps on against 31 steps off, so
the atoms are L 20 (they were L 12) to hold the carry step under mismatch (see Carry step).

Each main pair is retimed at its switch gates. Its on rail and its off rail are each written
through a pass gate (nfet and pfet of W 0.42, one pair per 8 switch units) from a level that has
settled long before: the decoder output or the code bit on one side and an inverter of it on the
other. While clk_open is high the rails follow these levels. In the opaque window the pass gates
are off and the rails hold on the switches' gates, and when the window ends both rails of a pair
move at the same moment through equal pass gates. The retimed cell reached the same end with a
latch and two drivers per pair, 10 devices in all.

Most of the count sits in the logic, and the segments' decode is where the 15 segments cost most:

=============================  ============  ==========
Group                          Retimed cell  Lean cell
=============================  ============  ==========
sources and switches           69            48
code input inverters           48            0
data delay inverters           36            0
segment decode                 132           32
latches, drivers, pass gates   230           72
fine rail inverters            0             8
clock                          13            13
reference and fine mirror      5             5
cascodes, servo, replica bias  13            13
start-up                       13            13
capacitors                     5             6
total                          564           210
=============================  ============  ==========

The clock is a slow inverter on clk (nfet L 2, with a W 1 L 2 gate as its load), two inverters and
a NAND with clk. The window closes 0.16 to 0.24 ns after the reference rise and opens 0.8 to
1.75 ns after it (ff to ss, charge deck below). The code changes 0.3 ns after the rise, so the
margin at the close is about 0.1 ns at ss for the binary bits, which reach their pass gates from
the port without a gate in between.

The fine bits are not retimed. Each takes the code bit as its on rail and an inverter of it as
its off rail. Retiming them as the main bits raised the charge of every carry (see Routes tried).

Atom mismatch in the kit
------------------------

The kit applies mismatch to the threshold, oxide thickness, offset voltage and subthreshold
slope with a sigma that scales as
1/sqrt(l*w*mult), one draw per instance. To check what that means for the atoms, a deck of
nfets at L 12 held at Vgs 0.42 V and Vds 0.55 V compared 16 atoms of W 0.5 built four ways, with
eight copies of each, under the 30 fixed mismatch seeds at tt (``signoff sim build/mm.toml atoms
--corner tt --samples 30``, a scratch configuration and deck kept in /work/runs/dacl_mm, run
/work/runs/dacl_mm/s30x8, schematic devices only). Each row pools 240 currents, so a sigma is
known to about 5%. Sixteen separate atoms give 0.957 of a quarter of one atom's sigma, as
expected. Note that the atoms sit far deeper in weak inversion here (0.62 nA) than in the DAC
(about 50 nA at 20 uA of reference), so the sigmas compare the four forms and not the cell.

==================================  ===========  ==============  ====================
16 atoms as                         Mean (nA)    Sigma/mean (%)  Against 16 separate
==================================  ===========  ==============  ====================
one atom of W 0.5                   0.6195       5.24
16 separate instances               9.923        1.253           1
one instance, mult 16 and m 16      9.916        1.195           0.954
one device of W 8                   11.688       0.898           0.717
one device of W 8, nf 16            9.910        0.772           0.616
==================================  ===========  ==============  ====================

An instance with mult and m (as xschem writes it) matches 16 separate atoms in mean and sigma.
One wide device does not: it carries 18% more current, because the narrow atom is weaker per
micron, and the kit gives it 28% less sigma than the same area in separate atoms. Fingers keep
the atoms' mean but read 38% less sigma. Every mirrored source of the retimed cell was already one
instance with mult, so merging atoms saves no instance, and merging them into wide or fingered
devices would only make the simulated mismatch look better than that of the atoms. The lean cell
keeps mult instances of the atom.

Carry step
----------

``signoff sim signoff/poiseclk.toml dac_step --corner tt``, 30 mismatch seeds, schematic:

=====================================================  ===============  =====  ===========  =================================
Cell                                                   Worst step       Sigma  Full scale   Run, commit
=====================================================  ===============  =====  ===========  =================================
retimed cell, L 12 atoms, 15 segments                  0.722 to 1.299   0.205  1.242-1.252  build/step30_tt (note on the kick)
7 segments, L 12 atoms (uncommitted state)             0.578 to 1.616   0.300  1.242-1.253  /work/runs/dacl_step_nom
7 segments, L 20 atoms (uncommitted state)             0.725 to 1.401   0.195  1.244-1.251  /work/runs/dacl_step_L20
lean cell                                              0.712 to 1.324   0.196  1.245-1.249  /work/runs/dacl_step_final, 38906e0
=====================================================  ===============  =====  ===========  =================================

With L 12 atoms sample 12 read 1.616 main steps and missed carry_step, as the segment's 64 atoms
against the 62 below it predict (sigma up by sqrt(126/62)). L 20 brings the sigma back to that
of the retimed cell.

Charge at the kick bench's carries
----------------------------------

To compare switch schemes in seconds rather than in kick runs, a deck drives the DAC alone with
the dac_step deck's 20 uA reference and the header's diode load, the reference through two source
inverters and the code through one each, 0.3 ns after a reference rise, as in the kick bench. It
gives the charge through idac against an instant step at the code change, over the 19 ns after it,
and the same for the next cycle with no change (null). The decks and their scratch configuration
are in /work/runs/dacl_charge (make_decks.py). In the note on the kick, 1 fC at idac reads some 7
to 9 ps in the kick deck, and the retimed cell's worst carry here (bit 6, 1.00 fC) matches its
8.2 ps at band 4.

Charge in fC, schematic, tt unless named:

=========================  =====  =====  =====  =====  =====  =====  =====  =====  ======
Cell, corner               bit 6  bit 5  bit 4  bit 3  bit 2  bit 1  bit 0  bit 7  null
=========================  =====  =====  =====  =====  =====  =====  =====  =====  ======
retimed cell (993cc39)     1.00   0.44   -0.40  -0.12  0.05   -0.31  0.22   -0.33  < 0.02
lean cell (38906e0)        0.00   -0.31  0.55   -0.12  0.78   -0.20  0.88   -0.11  < 0.04
lean cell, ss              0.05                                      0.61   -0.06  < 0.01
lean cell, ff              0.13                                      1.12   -0.20  < 0.05
=========================  =====  =====  =====  =====  =====  =====  =====  =====  ======

Runs: /work/runs/dacl_charge/old2_tt_bitK and leanS_C_bitK. The segment carries (bits 5 to 7) are
now the smallest, and the largest are the carries of the binary bits from fine code 15 (bits 4,
2 and 0), up to 1.12 fC at ff.

Routes tried
~~~~~~~~~~~~

Every variant had the 7 segments and L 20 atoms. Charge in fC at tt, with the deck above.

===============================================================  =======  =====  =====  =====  =====
Rails and latch                                                  Devices  bit 6  bit 4  bit 7  worst
===============================================================  =======  =====  =====  =====  =====
nfet pass and keeper, stored node as one rail, binary bits true  183      0.09   1.11   0.33   1.11
both-half pass gate, same rails                                  186      -0.74  2.23   2.42   2.42
pass gate and two inverters, one rail from each                  210      -0.16  -2.04  -5.09  5.09
as above, both inverters slow to fall                            210      n/r    n/r    -7.71  -7.71
nfet pass and keeper, every latch given the complement           195      -0.89  0.05   -0.97  0.97
as above, keeper scaled with the rail                            195      -2.02  -0.07  -0.96  2.02
as above, both-half pass gate of W 0.42                          198      -2.85  -0.95  -2.06  2.85
both rails through pass gates (kept)                             210      0.00   0.55   -0.11  0.88
kept, fine bits retimed as well                                  226      0.16   0.70   -0.85  1.05
===============================================================  =======  =====  =====  =====  =====

(n/r: not run.) The device counts include the capacitors. All of these are uncommitted states of
scripts/dac_schematic.py (runs /work/runs/dacl_charge/lean3 to lean9, leanF1 and probe folders).
Two things went wrong in the rejected forms:

- A rail that is also the latch's stored node takes the pass gate's clock kick at every close.
  The off rails moved by up to 0.2 V, and through the switches' gates cdump moved by some 10 mV
  against csum. The pairs then switched across that gap, the case of the first retimed cell.
- When one rail of a pair comes one or two stages after the other, the pair passes through a
  state with both switches partly off. A 32-unit segment's tail fell by 70 to 100 mV, and csum
  stayed 9 to 11 mV off for 5 to 10 ns afterwards, which is 2 to 8 fC through the output cascode.

Writing both rails through equal pass gates from settled levels avoids both, and its clock kick
is shared by every rail in the same way.

Cold start
----------

Bias start deck as in the note on the DAC reference start (scratch configuration and script in
/work/runs/dacl_start, ``signoff sim /work/runs/dacl_start/probe.toml bias_probe --corner C`` with
PROBE_BAND set), schematic, commit 38906e0. The figure is the time after which the header diode's
current stays within 0.5%, against BIAS_CYCLES = 24 reference cycles (480 ns).

======  ==============  =============  ===============================
Corner  Band 15         Band 0         Retimed cell, band 15 and band 0
======  ==============  =============  ===============================
tt      601.5 ns        604.5 ns       247.9 ns, 366.4 ns
ss      889.8 ns        978.0 ns       455.4 ns, 435.5 ns
ff      178.2 ns        376.1 ns       328.7 ns, 420.3 ns
======  ==============  =============  ===============================

The lean cell misses the wait at tt and ss. The start-up releases iref at the same sense device
as before, but the L 20 atoms put some 1.7 times the gate on iref and raise its voltage at a given
current. iref is released further from its final value, and it then creeps up with a time
constant of a few hundred ns (at ss on band 0 the header current is at 14.45 uA of 14.80 at 400
ns). Two attempts did not close it (runs /work/runs/dacl_start/w6_C_B and ref10_C_B, uncommitted):

- A sense device of W 6 in place of W 12, so that it trips later: 488.6 and 332.5 ns at tt on
  bands 15 and 0, 795.8 and 855.5 ns at ss. Its release point at ff was not measured.
- The reference diode at L 10 with 204 units, the W/L of 408 atoms on a quarter of their gate:
  289.7 and 385.5 ns at tt, 676.6 and 764.6 ns at ss, and the full-scale ratio moved from 1.247
  to 1.296, so the diode no longer tracks the atoms.

The start-up must be reworked for the larger atoms (for example a release point that follows
the atoms at the band's own current, or a reference diode that is charged separately) before the
cell can replace the product's.

Phase kick
----------

``signoff sim signoff/poiseclk.toml dac_kick --corner tt -j 1`` with DAC_KICK_JOBS=1, schematic,
commit 35790bb (/work/runs/dacl_kick_tt). The band map (374.8, 523.1, 711.3 and 940.5 MHz at bands
0, 5, 10 and 15) picks bands 4, 7, 10 and 12, as with the retimed cell.

=============  =====  =====  =====  =====  =====  =====  =====  =====  =====
Band           bit 6  bit 5  bit 4  bit 3  bit 2  bit 1  bit 0  bit 7  worst
=============  =====  =====  =====  =====  =====  =====  =====  =====  =====
4              2.4    -4.0   8.6    -0.6   8.9    0.6    8.9    2.6    8.87
7              0.4    -1.3   2.9    2.0    4.7    -3.1   5.4    -0.1   5.39
10             1.9    -2.0   4.2    -0.5   5.8    -2.1   5.6    0.3    5.80
12             2.2    -2.4   2.2    -0.2   4.5    1.6    8.4    -1.8   8.44
=============  =====  =====  =====  =====  =====  =====  =====  =====  =====

carry_kick reads 8.87 ps, within the 10 ps limit, against 6.60 ps for the retimed cell with its
start-up in the same bench (/work/runs/dac_kick_tt, commit cba6fc3). The segment carries (bits 5
to 7) are now under 4.1 ps at every band, and the largest kicks are the carries of the binary
bits from fine code 15 (bits 4, 2 and 0), as the charge deck showed. The margin of 1.1 ps is less
than the bench's own scatter allows for (1.5 ps rms in its zero check), so the row is met only
narrowly at tt. The bench took 713 s of CPU (11:54 wall) against 1408.8 s (23:40) for the retimed
cell.

Bench cost
----------

The ring bench at tt, ``signoff sim signoff/poiseclk.toml ring --corner tt -j 1`` with
RING_BENCH_JOBS=1, schematic, commit 35790bb (/work/runs/dacl_ring_tt_j1). The first two rows are
those of the note on the kick, each from a clean export of its commit. CPU is the user time of the
command (``/usr/bin/time``).

=======================  ===========  ============  ====================  =========
Cell                     Range runs   Divider runs  Whole bench (CPU s)   Wall time
=======================  ===========  ============  ====================  =========
first (89 devices)       433.7        220.7         656.5                 11:00
retimed (546)            1218.6       557.6         1779.9                29:41
lean (204)               915.5        398.9         1317.6                21:59
=======================  ===========  ============  ====================  =========

The range is the same (342.09 to 1050.0 MHz). The lean cell saves 26% of the retimed cell's cost
in this bench, but still costs twice as much as the first cell, so it does not yet meet the aim
of a cell that CI can afford. The cost did not fall with the device count: a third of the
devices gave three quarters of the CPU. An earlier run of the same bench with its default two
processes (/work/runs/dacl_ring_tt, same commit) took 1183.2 s of user time and 11:07 of wall
time while other jobs shared the machine.

The kick bench (see Phase kick) took half the retimed cell's CPU.

Not run
-------

The kick bench ran at tt only, and without mismatch. Neither the loop, model, phases nor drift
benches ran with the lean cell, and the release point of the start-up was not measured with the
L 20 atoms. The servo and its offset are those of the retimed cell, so the note's finding that
each mV of servo offset moves every kick by about 2 ps holds here too, against a margin of
1.1 ps. The charge deck ran at ss and ff for three carries only.
