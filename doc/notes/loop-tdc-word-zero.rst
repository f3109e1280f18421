Loop: the quantiser's word reads zero because its reset sets first
==================================================================

The pulse quantiser reads 0 in the closed loop because its reset sets first whenever the feedback
input is still high at the reference's fall. In the loop, fb comes from the divider, which holds it
high for about 10.09 ns of the 20 ns period. Near lock fb is therefore high across every reference
fall and drops 76 to 413 ps after it (late restart at ss, run folder /work/runs/loop/ss1), or 49 to
377 ps after it at tt (/work/runs/loop/tt3). In the window that follows, a feedback edge after the
reference finds first already set and the ring held at rest. The decoder then forms the word from
seen, first and zero steps, which is 0. Neither the capture timing nor the trim is involved. The
cell at commit 1665c2a mends the race in the first detector (section Fix).

Mechanism
---------

The reset precharges the reference catcher (bn) and the feedback catcher (an) at the same time. With
fb low, an is restored before bn and seen falls early. With fb still high, the catcher's stack (fb,
armed, caln) holds an low until armed has been cleared, so seen falls about 100 ps later. During
that time the first detector's stack (seen and bn) pulls fn down against its precharge. In the ss
deck of the cell at commit c00fbcc, after a window with fb late, bn and armed changed 192 ps after
rstb fell. an rose and fn fell at 288 ps, and seen fell at 408 ps, 72 ps before the reset ended.
fn's keeper is off once first is high, so first stays set into the next window. There b and first
hold run low once the reference rises, and a feedback edge after the reference never starts the
ring. A feedback edge before the reference still runs the ring until the reference rises, so
negative words come out right.

The tdc bench did not show this because its feedback pulses lasted 2 ns, so fb was low at every
reference fall. Since commit 0267706 it holds fb high for half a reference period, as the divider
does.

Runs
----

All decks are schematic and are kept with their logs in /work/runs/dbg. Each one was run as a single
ngspice process. The container is the loop decks' logic compiled from the sources at c00fbcc, with
print statements added at the capture. The cell decks drive the cell alone through the loop's
reference buffer and an equal buffer on fb, with the same adc_bridges and d_cosim model as the loop
decks, over eight windows. The first window starts from the operating point and is not used. The
feedback delays at the cell are 380, 1080, 3080, -220, 380, 580 and 80 ps (within 7 ps at every
corner). fb stays high for 10 ns, as from the divider, or for 2 ns, as in the tdc bench. An asterisk
marks a window in which first had been set by the reset.

=========================  =======  ====  =====  =====  =====  ====  ====  ====
Cell, corner, trim         fb high  380   1080   3080   -220   380   580   80
=========================  =======  ====  =====  =====  =====  ====  ====  ====
c00fbcc, ss, 62            10 ns    0*    0*     0*     -3*    5     0*    0*
cell of ss1, ss, 62        10 ns    0*    0*     0*     -3*    5     0*    0*
cell of ss1, ss, 62        2 ns     5     12     32     -3     5     7     0
cell of tt3, tt, 32        10 ns    0*    0*     0*     -2*    4     0*    0*
c00fbcc, tt, 25            10 ns    4     11     31     -3     4     6     0
c00fbcc, tt, 25            2 ns     4     11     31     -3     4     6     0
c00fbcc, ff, 0             10 ns    2     6      27     -1     2     3     0
c00fbcc, ff, 0             2 ns     2     6      27     -1     2     3     0
=========================  =======  ====  =====  =====  =====  ====  ====  ====

The second window at 380 ps reads 5 with the 10 ns pulse at ss, because the early feedback of the
window before it had fallen ahead of the reference. The same delay thus reads 0 or 5 depending only
on fb's level at the fall that opened the window. At tt the cell at c00fbcc reads correctly, but its
first drops back only 24 to 48 ps after the reset ends, so tt has no margin either. At ff it drops
back 48 to 57 ps before the end. The ff words also run low by up to 4 LSB at 1 ns, which was not
followed here.

A core deck confirms this in the loop itself. It is the late restart of /work/runs/loop/ss1 with
that run's cells and header and the core at c00fbcc, cut to 100 ns and saving the raw bits, and it
took 133 s of CPU. The first four compared windows had errors of 298, 263, 221 and 186 ps and all
read 0. In the first three, first had been set by the reset and run stayed low. Before the fourth,
first was set and then cleared again 86 ps after the reset ended. The ring then ran for 150 ps
without a step, so that window reads 0 from the dead zone.

Capture and trim
----------------

The container captured the bits before the reset reached them in every window. The first raw bit
changed 216 to 576 ps after the capture in the cell decks at ss, and 251 to 489 ps after it in the
core deck. That is a simulation margin with ideal flops. The hold constraint on the capture flops'
clock tree still has to be carried in the logic's flow. The trim sets only the ring's current, and
in the failing windows the ring never started.

The note "Loop: the quantiser's word stays at zero through pull-in" put the zeros of the tt run down
to a dead zone reaching past 300 ps. That does not hold for the first edges. With the tt3 cell at
trim 32, the deck reads 4 at 380 ps when first is clear and 0 when the reset has set it. Below about
190 ps the dead zone reads 0 anyway.

Fix
---

The first detector now stands on an rstb footer (MNX5) shared by its two stacks, so nothing pulls
fn while the reset precharges it. The seen stack also takes armed (MNX6). With fb high across the
reference's fall, armed clears 74 to 110 ps before seen does over the three corners, and it stays
low after the reset until fb falls. A stale seen therefore cannot set first during the reset or
while fb stays high, but it must be low by the time fb falls, which needs an restored before the
reset ends. The second-rise stack (MNX3, MNX4) only gains the footer. The reset is held off while
calibration measures, so the count does not change.

Two sizes followed from the cell decks. The seen stack is four devices deep, and with 0.84 um
devices it was slow enough that at ss an edge 225 ps ahead of the reference read +3 in place of -3
with both pulse lengths (run folder /work/runs/tdc/fix_ss). In that window seen rose 108 ps after an
fell, fn got down only to 0.6 V before bn fell, and first never reached half the supply
(/work/runs/tdc/dbg_ss). The four devices are therefore 1.68 um wide, the strength of the old pair.
The wider MNX1 loads seen, and with fb high seen then fell only 17 to 60 ps before the reset ended at
ss (/work/runs/tdc/cell_ss), so an's precharge device (MPAP) is now 0.84 um wide. With that, seen
falls 165 to 171 ps before the end at ss, 157 to 158 ps at tt and 148 to 150 ps at ff. The old cell
had 70 to 92 ps at ss. A NOR of cal and rst in place of caln, which stops an's stack at the reset's
start, gained only about 20 ps more at ss in a netlist edited by hand (/work/runs/tdc/v6_ss against
v7_ss) and was not kept.

The table gives the cell decks of the fixed cell (commit 0267706, which holds the cell of 1665c2a)
and of the cell before it (commit 3bbe564), at the trims of the tdc bench's search. Each deck drives
the cell through the loop's reference buffer and an equal buffer on fb, with 100 ps edges at the
buffers' inputs and 10 fF on each output. The raw bits are read where the cell's reference falls
through half the supply, which is where the logic captures them. There are eight windows, and the
first has a 1 ns delay and is not used. An asterisk marks a window in which first was above half the
supply at the end of the reset or at any time from 0.8 ns after the reference's fall at the buffer's
input to the window's first edge there. All decks are schematic and ran under signoff sim as a
command bench of the cell alone, with one ngspice process each and 13 to 24 s of CPU. The run
folders are /work/runs/tdc/decks_tt, decks_ss and decks_ff for the fixed cell and
/work/runs/tdc/base_tt, base_ss and base_ff for the cell before it.

=========================  =======  ====  =====  =====  =====  ====  ====  ====
Cell, corner, trim         fb high  380   1080   3080   -220   380   580   80
=========================  =======  ====  =====  =====  =====  ====  ====  ====
3bbe564, tt, 25            10 ns    4*    11*    31*    -3*    4     6*    0*
3bbe564, ss, 63            10 ns    0*    0*     0*     -2*    5     0*    0*
3bbe564, ff, 0             10 ns    2     6      27     -1     2     3     0
1665c2a, tt, 25            10 ns    4     11     31     -3     4     6     0
1665c2a, tt, 25            2 ns     4     11     31     -3     4     6     0
1665c2a, ss, 63            10 ns    5     12     32     -3     5     7     0
1665c2a, ss, 63            2 ns     5     12     32     -3     5     7     0
1665c2a, ff, 0             10 ns    2     6      27     -1     2     3     0
1665c2a, ff, 0             2 ns     2     6      27     -1     2     3     0
=========================  =======  ====  =====  =====  =====  ====  ====  ====

The fixed cell gives the same words with 10 ns and 2 ns pulses at every corner, and no window has
first set by the reset. They are also the words of the old cell with 2 ns pulses at all three
corners. At tt the old cell read right with 10 ns pulses, but first stood at 1.01 to 1.17 V when
the reset ended, as found before. The feedback delays at the cell are within 5 ps of those named.

Near zero the sign of a word is decided by whether first is set before bn falls. To check that the
fix did not move that point, a sweep of 2 ns feedback pulses from 400 ps early to on time in 20 ps
steps was run outside sign-off, with the same deck and the corner headers of the runs above (run
folder /work/runs/tdc/explore). The smallest lead that set first was 140 ps at tt, 180 ps at ss and
100 ps at ff with the fixed cell, against 140, 200 and 100 ps with the old one. Smaller leads read 0
without first in both cells.

The tdc bench at tt now holds fb high for half a period (commit 0267706, schematic, run folder
/work/runs/tdc/bench_tt). It found trim 25 (cal_count 200) and read an LSB of 100.00 ps, offset 0,
worst DNL 2.50 LSB, INL 1.88 LSB, a monotonic transfer and two missing codes (-1 and +1), with a
latency run error of one count and 160 s of CPU. Apart from the CPU time (138 s), these are the
figures of commit b2233d9 with 2 ns pulses. The missing codes come from the dead zone
(doc/notes/tdc-dead-zone.rst).

With the reset fixed, the loop's first compared edges (298, 263 and 221 ps at ss) would read a few
LSB, but the word still reads 0 from about 190 ps down. The pull-in rule would then release within
about four edges until the dead zone is fixed as well.

Not run
-------

The loop bench and the core deck have not been run with the fixed cell, and the tdc bench ran at tt
only. No deck placed the fall of fb within the reset after a late window, as in the settled loop,
other than the fine sweep's windows of the tdc bench at tt. No mismatch runs were made, so the
margin of seen's fall before the reset's end is known only at the three corners.
