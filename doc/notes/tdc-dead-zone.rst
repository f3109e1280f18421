tdc: dead zone around zero
==========================

The word stays at 0 for feedback edges from about 140 ps early to 190 ps late at tt, and words -1
and +1 appear only in a window of one sweep step or not at all (tdc bench at commit 5f0aee0, schematic).
Further out the words follow the fitted line, so the ring loses its first step rather than its
rate. With the cell of commit b2233d9 the zone runs from about -150 to +190 ps at tt and ss, and
ff has no missing word but reads 3 LSB low at 2 ns. While the ring is held, the header and footer nodes of every stage charge to the rails, and
the ring's first step from rest has to pass the wave through a stage whose gate switch has just
turned on, so the first step takes about two stage delays and the next few run fast. The stop
delay (a replica stage, half a stage) does not match that start. A stronger driver of the gate
switches (GO and its NOR four times wider) widened the zone to -200 to +250 ps, so the start
itself, not the switch edges, sets it. The fix is not made. It needs a start that leaves the
internal nodes as they are in a running ring (for example switches at the rails instead of inside
each stage), or a stop delay that replicates the first step, measured at every corner.

Where the zone comes from
-------------------------

Decks of the cell at commit 0267706 at tt (trim 25, schematic, the tdc bench's deck with feedback
delays from 137 to 237 ps, run folder /work/runs/tdc/dz) show that most of the zone is set before
the ring is reached. run rises about 245 ps after the reference at the cell and falls about 190 ps
after the feedback edge, so its pulse is some 55 ps shorter than the delay. gob does not move for a
run pulse of 96 ps, dips for one of 127 ps and falls for one of 158 ps.

============  ===========  =====================  ===============  ====
Delay (ps)    run (ps)     gob low (ps)           s0 rises (ps)    Word
============  ===========  =====================  ===============  ====
137           269 to 324   never                  never            0
162           267 to 363   never                  never            0
187           270 to 397   389 to 507             never            0
212           271 to 429   372 to 649             548              2
237           269 to 460   372 to 688             530              2
============  ===========  =====================  ===============  ====

Times are from the reference's edge at the source, and levels are read at half the supply. Once
gob is low, s0 takes 158 to 176 ps to rise, against a stage delay of about 100 ps. The ring thus
either makes no step or two, which is why -1 and +1 are missing. A start fix alone does not remove
the zone, and the sign adds a second limit. first is set only when seen rises before bn falls, so a
lead of less than about 140 ps at tt reads as a positive count (doc/notes/loop-tdc-word-zero.rst).
Today the zone hides this, but a ring that counts from the first edge would read +1 for such leads
and lose monotonicity.

Third attempt: held start
-------------------------

The third attempt (commit 95a34b6) changes the start, the stop and the sign together:

- Stages 1 to 4 are switched on from the end of the reset. s0 is held low by MNR0 on a new dynamic
  node, idle, which the reset precharges and the first of b or seen discharges. The first step
  then starts from a stage that is already conducting, and a short pulse cannot be lost, because
  idle stays low until the next reset.
- The switches open once both an and bn have fallen, or in calibration once first is set, and they
  stay open through the reset so that the lap counter clears. run, its gates and the replica stop
  delay are gone.
- bn's stack and precharge copy an's (series three, 0.84 um precharge), so that both edges reach
  the ring after the same delay.
- The sign comes from a mutual exclusion element on seen and b, which keeps whichever rose first.
  Its output replaces seen and bn in first's stack. Near zero the element may take a while to
  decide, but the count there is 0.

The tdc bench at tt (commit 95a34b6, schematic, run folder /work/runs/tdc/dz_bench_tt) found trim 25
(cal_count 200) and read an LSB of 100.00 ps, offset 0, worst DNL 0.50 LSB, INL 0.63 LSB, a
monotonic transfer and no missing code, with a latency run error of two counts and 155 s of CPU.
The word is 0 from -62 to +62 ps, -1 from -137 to -87 ps and +1 at 87 and 112 ps of the fine sweep.
The cell has 245 devices.

The attempt was then tried at ss and ff with the same decks run outside sign-off, with the corner
headers and supplies of the cell decks (run folder /work/runs/tdc/dz). It fails at both:

- At ss the trim search read 143, 147, 169, 210, 232 and 204 at trims 8, 12, 13, 14, 16 and 32, so
  the count does not rise with the trim, and it stopped at 13. At trim 63 a sweep from -312 to
  +288 ps read words off by one or more laps in about every other window, up to full scale. The lap
  counter miscounts after the held start, and the cause was not found.
- At ff the search kept trim 0 (count 202), but every window of the same sweep read 0. After idle
  fell, s0 did not reach half the supply in the 270 to 400 ps before the switches opened. While s0
  is held, the held stage's current flows into MNR0, and in an earlier deck of the same start at ff
  (run at 1.8 V) its header node sat at 1.09 V. The first step then runs on the bias current alone,
  which is smallest at ff and trim 0.

The cell therefore went back to that of commit 1665c2a (commit e60cf93). Two steps toward the
attempt also failed at tt and were not benched. With the run logic kept and only s0 held until run
rose, some windows never stopped, because a run pulse of about 110 ps left idle part way down. With
the switches on through the reset, the lap counter did not clear and cal_count read 320 at trim 25.

A fourth attempt should keep the idea of the start and stop coming from the catchers and the sign
from a mutual exclusion, but hold the first stage by a switch of its own with its header node
charged, as in a running ring, rather than by a device on s0. It has to be checked at ss and ff
before the bench.
