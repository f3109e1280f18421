Simulator slots shared by the command benches
=============================================

signoff runs eight bench corners at once on this machine, and each command bench keeps a thread
pool of its own (four runs in the loop bench, two in the model, ring and kick benches). In the CI
run of commit 1334a15 that kept some 15 to 20 ngspice runs busy on 8 cores, and every run cost far
more CPU than it does alone: the loop bench at tt took 2142 s of CPU there against 1314 s run
alone with three workers (/work/runs/loopc_tt0), the ring bench at tt 1079 s against 657 s, and the
model bench at tt 1068 s against 602 s. The whole CI run came to 306 CPU-minutes for work that
costs about 185 alone.

Cost of a run against the runs beside it
----------------------------------------

Copies of one deck of that CI run were started together, with about three runs of other work on
the machine as well (scratch folder /work/runs/contention, user time of each copy by
``/usr/bin/time``):

===========================================  ==========  =============  ==============
Deck                                         1 copy (s)  6 copies (s)   14 copies (s)
===========================================  ==========  =============  ==============
preset_map, whole core, 110 ns at 24 ps      68.8        85.8 to 101.1  124.6 to 130.1
===========================================  ==========  =============  ==============

The same deck took 151.4 s in the CI run. A small deck (the PFD and pump of the skew run, 50 ns at
5 ps) took 18 to 26 s at any number of copies up to 12, so the cost grows with the whole core's
working set, which no longer fits the caches once more runs than cores share them. Past 8 runs
the machine does no more work per second, and each run costs more.

Fix
---

Every ngspice run of a command bench (scripts/spicerun.py) now takes one of as many slots as the
process may use cores, through a lock file under build/simulator_slots, and gives it back when the
run ends. The lock belongs to the process, so a bench that dies frees its slots. A thread that has
just freed a slot waits a second before it looks again, so that a bench with a queue of runs does
not keep its slots from one that waits. POISECLK_SIMULATORS sets another count. The deck benches
(phases, bbpd, dac_step) are run by signoff itself and take no slot. No figure depends on the
slots, since every run is a deck of its own.

Result
------

The CI run of commit 5110438 (`time bash .ci/run` on a clean clone, HOME unset, nothing else
running) took 43.3 minutes and 231.0 CPU-minutes, against 57.6 and 306.4 for commit 1334a15. It
also holds the cuts of the ring, kick and model benches, which account for about 15 CPU-minutes
when measured alone. The loop bench, whose decks did not change beyond their tails, took 99.3
CPU-minutes against 120.5, and every figure of its rows came out the same to the last digit. The
loop at ff now gets a sign-off slot 8 minutes into the run, where it waited 15 before, because
the ring benches ahead of it end sooner.

The next run, of commit 76d07f6, which changes only documents, took 45.7 minutes and 245.1
CPU-minutes (sign-off part 31.5 minutes, faults 12.9), so two runs of the same benches differ by
about 3 minutes and 14 CPU-minutes, more than the budget's margin. A third run, of commit 77f8f78
(documents only again), took 34.3 minutes and 187.8 CPU-minutes (sign-off part 23.8 minutes,
faults 9.5) with every figure the same, so the machine's own speed moves a run by about a third.

The runs on the loop bench's longest path later became urgent: they take the next free slot
before any other run (doc/notes/ci-longest-path.rst).
