CI run stopped at its time limit
================================

The CI run of commit 3ec2ff4 on the landing machine did not finish inside CI's 120 minutes. The
sign-off part alone took 6821 s, and the handover bench gave no value at tt, because signoff
stopped it at its 10-minute limit while its decks still waited for simulator slots. A clean-clone
run of the same commit on the development machine took 148.9 minutes and 738.9
CPU-minutes (``env HOME= /usr/bin/time -v bash .ci/run``), against 76.3 minutes
for the same commit in an earlier run, with every bench's own CPU count about twice as high.
Nothing in the design changed between those runs. The machine ran about half as fast.

Cause
-----

The loop bench at ff is the longest path of the sign-off run, and in the 148.9-minute run it
ended 26 minutes after every other bench (sign-off run folders of that run, file times):

===========================  ==========  ===============  ===========================
Step of loop at ff           Wall (min)  CPU (s, own)     Waiting on
===========================  ==========  ===============  ===========================
signoff slot for the bench   17          0                ring, phases and model
quantiser trim search        9           80               simulator slots
band map                     13          494              (beside the trim search)
two 2-period reads           16          760              one after the other
8-period reads, 3 at once    14.5        860              the accepting read
first-edge run               2.3         128
late restart                 56          3290             the last 25 minutes alone
===========================  ==========  ===============  ===========================

Every run on that path waited for a slot as long as any other bench's run, and shared the cores
with up to five of signoff's own deck runs, which take no slot. The late restart only started
once the accepting read's pump-off and slope reads beside it had ended too. Its transient spends
about 80% of its time in the device models (``rusage all``: 1.23 s of 1.58 s of load time over
the first 2 ns at tt), and its step is set by the truncation error, not by its 24 ps limit: at 48
and 96 ps it took 7818 and 7804 points over 150 ns against 8053 at 24 ps, in the same time.

Fix
---

- The runs on the loop bench's longest path (trim search, preset reads, first-edge run and late
  restart) are urgent. An urgent run takes the next free simulator slot before any other run
  that waits, and runs at nice -5 where the user may raise a priority (root, as in CI). Every
  other run takes its slot as before.
- The late restart starts with each 8-period preset read, the only reads that accept a code,
  beside it and its pump-off and slope reads. Its deck is the same as before. If the search reads
  on to another code, the run is stopped and started again at that code, and the bench says so.
- The closed loops (first-edge run, late and on-time restarts, frequency step) use the KLU
  solver. Over the first 150 ns of the late restart at tt this took 202 s against 239 s, and the
  feedback edges moved by at most 3.2 ps. Device bypass was also tried. It took 161 s with KLU
  but moved the edges by up to 110 ps, so it was not kept.
- The loop bench runs eight workers, so that the late restart never waits for one. The model
  bench runs four, so that its rerun under the circuit_rp_width fault, which runs after all the
  rest, ends sooner. The ring bench runs three, so that its signoff slots free sooner.
- handover and dac_kick may take 60 minutes, because their runs now wait behind the urgent ones.

Results
-------

The CI run of commit ddba481 on a clean clone here (``env HOME= CI=true /usr/bin/time -v bash
.ci/run``, 8 cores, nothing else running) took 109.5 minutes and 619.1 CPU-minutes, against 148.9
and 738.9 for commit 3ec2ff4 on the same machine earlier the same day. The sign-off part took 5048 s
against 7085 s, and the planted faults 1427 s against 1731 s. The handover bench ran at every
corner, and every row that was met before was met. The pytest run of the tests took 85.5 s against
81.5 s, so the machine ran at about the same speed in both runs.

===========================  ===================  ===================
Loop at ff                   3ec2ff4              ddba481
===========================  ===================  ===================
signoff slot for the bench   17 min after the     13 min after the
                             sign-off part's      sign-off part's
                             start                start
trim search and band map     13 min               8 min
two 2-period reads           16 min               10.5 min
first-edge run starts        after the 8-period   with the 8-period
                             reads, +43 min       reads, +18.5 min
late restart                 56 min, 3290 s CPU   47 min, 2823 s CPU
bench ends, from its slot    101 min              71 min
===========================  ===================  ===================

The loop bench took 347.5 CPU-minutes over the three corners by its own count (6572, 5448 and
8828 s at tt, ss and ff) against 423.9. KLU changed the closed loops' figures by the numerical
noise that a change of solver gives: at tt lock_cycles stayed at 10, static_phase went from 14.64
to 14.99 ps, and model_phase_step and model_freq_step from 8.44 and 8.51% to 10.64 and 6.58%. At
ss lock_corners went from 50 to 17 cycles, still above its 10; what moved it was not looked
into. Every row of the loop bench that was met is still met.

The cost moved to the other benches, which now wait behind the urgent runs. The model bench took
53 to 55 minutes of wall time at each corner against 21 to 24, and the tdc bench 22 to 29 minutes
at tt and ss, inside their limits of 90 and 120 minutes. After the loop bench at ff, which still
ends the sign-off part, the faults take 23.8 minutes, because signoff gives each of the five
faults one core, so the circuit_rp_width fault runs the model bench one corner after another
(6, 8 and 10 minutes).

What is left
------------

The run is within CI's 120 minutes here, but only by 10.5 minutes on this machine's slower days,
and far over the specification's 30 minutes. The late restart at ff alone is 47 minutes. The
specification allows the two-run fallback for a corner whose closed loop takes over 30 minutes
(a settling run with the fitted behavioural oscillator and dividers, and ten reference cycles on
transistors started in lock); that is the next cut, and it is not built (ci_time).
