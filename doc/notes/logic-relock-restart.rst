Logic: relock from a late restart
=================================

Cause
-----

Every relock stops the ring and the divider and releases both on a reference edge. The first
feedback edge that the PFD compares then comes late by the ring's start latency, its fast first
cycles and the counter's delay: +786 ps at tt, +2549 ps at ss and +1957 ps at ff (model bench,
restart run at N = 16, schematic). The frequency runs read the PFD word, then 4 bits of 40 ps
that saturate at 280 ps. Run 0 stepped the code by the word itself, so the offset read as a slow
ring and the code went up 7 main codes a run whatever its frequency. Runs 1 and 2 took off the
word at the second edge, but that word was saturated as well, so the difference measured nothing.
The runs handed over to tracking with the code off (tt, N = 16, ring 1% fast: 1859 against the
1829 it settled at), and the bang-bang path, at half a fine code a cycle, took 3.04 us to settle.

At ss and ff the same misreads left the code further off, the word stayed at its end for some
270 cycles (ss, N = 10, ring 1% fast), and the lock flag first rose 374 cycles (ss, N = 10) and
323 cycles (ff, N = 16) after the relock started, beyond the sequence model's 300-cycle relock
run. At ss and
N = 16 the lock from reset read +7 in every run, from the offset alone, walked the code to the
DAC's top and failed, because no band lies above 15. The cause was in the logic. One case is not:
at ff and N = 10 with the ring 1% fast, no band and code reach 500 MHz (band 0 at code 0 is
498 MHz in the model's band fit and 503 MHz after the drift; the ring bench puts it at 529 MHz at
ff), so no logic can relock it.

Fix
---

- The PFD word is now 8 bits of about 40 ps, saturating at +-127 (about 5 ns). No transistor cell
  makes the word yet, so its range is the logic's to choose, and 5 ns holds the worst measured
  offset (2.55 ns) with two periods of a 1% error and the drift of a run. A coarse LSB above a
  threshold would not do, because both words of a run sit near the offset and their difference
  would be coarse.
- A run takes the word at a baseline edge and again 2, 4 or 8 periods later, and steps the code by
  the difference (16, 8 and 4 fine codes per LSB). The offset is in both words and drops out. The
  baseline word is the reading of the latency, taken off in the same run rather than stored.
- A step of at most 16 LSB moves to the next run, which goes on from the next edge without a
  restart while the word is within 96 LSB, since the difference does not need the phase near
  zero. A larger step, a word at either end of its range or a count off by a whole edge restarts
  at run 0. A word at an end gives a step of at least 32 LSB in the difference's direction, and
  two words at the same end after a restart a step of 32 LSB in the baseline's direction.
- The 8-period run hands over to tracking when it steps by at most 3 LSB, with that step applied.
- Tracking holds the integral path until the word is within one LSB, for at most 32 cycles, while
  the proportional path takes the restart's phase offset in.

The RTL (rtl/startup_seq.sv, rtl/lock_detect.sv, rtl/poiseclk_ctrl.sv) and model/sequence.py carry
the same schedule, and the logic bench compares every output of both on every cycle of two
relocks with the first edge 0.8 and 2.6 ns late. The lock flag rule is unchanged: 64 tracking
cycles with the word within one LSB and the count right.

Two routes were left. A release of ring and divider ahead of the reference edge needs a time
finer than the reference's edges (20 ns, or 10 ns on the falling edge) give, so a new delay cell,
and it would change the restart that the model bench measures. A digital proportional term during
the pull-in (the code raised by 1 to 3 fine codes per LSB of the word) brought the cycle model to
0.56 to 0.64 us, but it leans on the plant's one-cycle proportional response, while the measured
filter spreads it over several cycles and is not in the plant, so it is not in the logic.

Attempts
--------

Cycle model (model/sequence.py) with each corner's parameters from the model bench runs before
this change (band map, loop gain at each N, restart error), worst relock over N = 10 to 16 and
both signs and the N change. At ff the relock at N = 10 with the ring 1% fast is left out, because
no band and code reach it.

=====  ================================================================  ====  ====  ====
Try    Change                                                            tt    ss    ff
=====  ================================================================  ====  ====  ====
0      schedule before this change                                       3.04  no    no
                                                                               lock  lock
1      8-bit word, difference reads, no restart after a step of at most  0.74  0.86  0.76
       3 LSB, integral path held during the pull-in
2      a step of up to 16 LSB moves to the next run                      0.66  0.76  0.68
3      as 2, integral path not held during the pull-in                   0.68  0.74  0.68
final  as 2, with the two faults below fixed                             0.68  0.76  0.68
=====  ================================================================  ====  ====  ====

A sweep of the restart error from -0.5 to 3.5 ns found two faults in try 2. A word at the end of
its range stepped in the word's sign rather than the difference's, which at ff, N = 10 and 2.5 ns
drove the code to 0 twice and failed calibration. After a search 11% slow (ss, N = 16), the first
word after every restart was already at the end, both words of the run were equal, and the runs
restarted without a step for ever. Try 3 was 0.02 us faster at ss, but on the logic bench's ss
corner (beta 0.17) the bang-bang path wound up during the pull-in and relocks took 1.34 to 1.58 us
over restart errors of 0 to 3.5 ns, against 0.86 to 1.02 us with the hold, so the hold stays.
Against the final 0.68, 0.76 and 0.68 us, with each run's step per LSB scaled to its length, runs
of 2 and 8 periods alone gave 0.68, 0.88 and 0.74 us, and 2, 4, 8 and 8 gave 0.86, 1.00 and
0.90 us. Runs of 1, 4 and 8 periods (32, 8 and 4 fine codes per LSB) gave 0.64, 0.74 and 0.66 us,
and 1, 2 and 8 gave 0.60, 0.70 and 0.76 us. These gain at most 0.06 us and were not carried into
the RTL and the model bench.

Results
-------

The figures below came with the plant's DAC span at 30% of the code-0 frequency. The measured
span is about half of that, and the frequency runs now step twice as far per LSB. The note on the
model's DAC span gives the figures after that change (relock 0.66 us at tt, and no lock or relock
value at ss and ff, where N = 16 and N = 10 lie out of the ring's range).

Model bench, blocks from the schematic, code at commit 2c972af (one `signoff sim ... model
--corner X -j 1` run each). relock_us is the worst over N = 10 to 16, both signs and the N change.

======  ==========  =======  ==========================  ==========  ================
Corner  First edge  lock_us  relock_us                   N change    Run
======  ==========  =======  ==========================  ==========  ================
tt      +786 ps     3.92     0.68                        0.62        build/model_tt
ss      +2549 ps    4.38     0.76                        0.68        build/model_ss
ff      +1957 ps    4.08     not given (1 case out of    0.64        build/model_ff
                             range); 0.68 over the rest
======  ==========  =======  ==========================  ==========  ================

lock_time and relock_time are met at tt and ss, and lock_time at ff. At ff relock_us is not
printed, because at N = 10 with the ring 1% fast no band and code reach 500 MHz, which the bench
now counts as relock_unreachable = 1; the other seven relocks and the N change take at most
0.68 us (relock_reachable_us). The ring at ff does not reach 500 MHz on the schematic at all: the
bench's operating point for N = 10 is band 0 at code 0 at 523 MHz, and the ring bench gives
529 MHz. The lock from reset at N = 10 and ff locks in the model only because the plant's band
fit puts band 0 at code 0 at 498 MHz. Both are the ring's range (range_low, missed at ff), not the
logic's.

About 23 cycles of the relock (0.46 us) go to the three runs and the restart, and most of the rest
to the proportional path taking in 1 to 4 ns of phase at (1 - beta) a cycle, 13 to 16 cycles at
the measured loop gains. The 0.5 us stretch row is therefore missed at every corner.
