Loop: the quantiser's word reads zero because its reset sets first
==================================================================

The pulse quantiser reads 0 in the closed loop because its reset sets first whenever the feedback
input is still high at the reference's fall. In the loop, fb comes from the divider, which holds it
high for about 10.09 ns of the 20 ns period. Near lock fb is therefore high across every reference
fall and drops 76 to 413 ps after it (late restart at ss, run folder /work/runs/loop/ss1), or 49 to
377 ps after it at tt (/work/runs/loop/tt3). In the window that follows, a feedback edge after the
reference finds first already set and the ring held at rest. The decoder then forms the word from
seen, first and zero steps, which is 0. Neither the capture timing nor the trim is involved.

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

The tdc bench does not show this because its feedback pulses last 2 ns, so fb is low at every
reference fall.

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

The fix belongs in the cell. The first detector should be held off during the reset, as the arm and
half catchers already are (MNL2, MNH4). We sketched it with an rstb device in series with each of
its two stacks (MNX1 with MNX2, MNX3 with MNX4), in a netlist edited by hand and not committed
(decks sketch_first_* in /work/runs/dbg). With 10 ns pulses the sketch read 5, 12, 32, -3, 5, 7 and
0 at ss, the words of 2 ns pulses, and at tt and ff it read the rows above. In that sketch, with fb
high, seen falls only 48 ps before the reset ends at ss, so the feedback catcher's precharge should
also stop waiting for armed. A second sketch that also added a fourth rstb device to the catcher's
stack kept the late windows right but slowed seen's rise by 23 ps at ss, and the -220 ps window
dropped to 0. That change needs care for the catcher's speed, and it has to be checked on the fine
sweep at every corner.

The tdc bench should add windows whose feedback stays high across the reference's fall, as the
divider's does, with delays on both sides of zero and at every corner.

With the reset fixed, the loop's first compared edges (298, 263 and 221 ps at ss) would read a few
LSB, but the word still reads 0 from about 190 ps down. The pull-in rule would then release within
about four edges until the dead zone is fixed as well.

Not run
-------

Neither fix was made in the cell or its generator, and neither the tdc bench nor the loop bench was
run with it. The core deck was run at ss only and with the cell of the ss1 run, not with the cell at
c00fbcc. The cell decks used a 10 ns high time rather than the divider's 10.09 ns, and none placed
the fall of fb within the reset after a late window, as in the settled loop. No mismatch runs were
made.
