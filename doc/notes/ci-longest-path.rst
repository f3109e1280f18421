CI run stopped at its time limit
================================

The CI run of commit 3ec2ff4 on the landing machine did not finish inside CI's 120 minutes. The
sign-off part alone took 6821 s, and the handover bench gave no value at tt, because signoff
stopped it at its 10-minute limit while its decks still waited for simulator slots. A clean-clone
run of the same commit on the development machine the same day took 148.9 minutes and 738.9
CPU-minutes (log of that run, `env HOME= /usr/bin/time -v bash .ci/run`), against 76.3 minutes
for the same commit a session earlier, with every bench's own CPU count about twice as high.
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

RESULTS
