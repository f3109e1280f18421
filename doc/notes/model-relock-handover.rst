Model: relock after a self-refresh exit
=======================================

On a self-refresh exit startup_seq leaves SLEEP for RESTART, which enables the ring, and releases
the counter as it enters MEASURE two reference edges later (RESTART_CYCLES). poiseclk_ctrl drives
en_ring in RESTART and div_rstb only from MEASURE on, and model/sequence.py gives the same outputs,
so the model bench's restart run (ring stopped for 40 ns, enabled two reference cycles before the
counter's release) is the exit that the logic makes. The RTL was not changed.

Cause
-----

div2 runs free on the ring, and count58 gives its first fb edge on the first falling edge of q
after its release. The compared edge therefore lands where the ring's phase puts it, within one
divide-by-2 clock (about 2.4 ns at N = 16), plus the counter's delay. Two reference periods hold a
whole number of those clocks at N x 50 MHz, so after an exit the phase is set by the ring's start
latency and by its frequency error over those two periods, and at another N, corner or temperature
it can fall anywhere in the clock. The model bench at
N = 16 gives these errors of the first compared edge (schematic, commit 0a83d15 at tt and 7a8bcb9 at
ss and ff, whose block runs are the same).

======  ==========  ===============================
Corner  First edge  Run
======  ==========  ===============================
tt      +1782 ps    /work/runs/model/base_tt
ss      +2718 ps    /work/runs/model/base_ss
ff      +2214 ps    /work/runs/model/base_ff
======  ==========  ===============================

The phase that tracking has to pull in is not this error alone. The frequency runs read the word
against a baseline, so the phase that the ring's 1% error piles up before the code moves is
carried into tracking as well. A ring 1% slow hands over with +2.9 to +3.6 ns, and one 1% fast
with +0.2 to +0.9 ns (cycle model with the inputs below, N = 10 to 16, tt, ss and ff).

Attempts
--------

Cycle model (model/sequence.py) with each corner's sequence_inputs.json from the runs above, an
ideal 100 ps quantiser and a 40 ps lock threshold, which keeps the cells' own faults out of the
comparison. With the cells' measured transfers the bench gives 1.00 us at tt and 2.12 us at ss
(/work/runs/model/cells2_tt and cells2_ss). relock_us is the worst over N = 10 to 16, both signs and
the N change.

====================================================  ====  ====  ====
Restart error in the model                            tt    ss    ff
====================================================  ====  ====  ====
as run                                                0.94  1.88  0.88
counter a count ahead (less one divide-by-2 clock)    0.86  1.78  0.80
zero                                                  0.88  1.18  0.80
====================================================  ====  ====  ====

A cut at the source gains at most 0.08 us at tt and ff, because the runs' own phase is then left
in the hand-over. The count ahead also needs a change in count58, and since the phase falls
anywhere in the clock, no single count suits every N and corner. It was not made.

At ss the worst case is N = 16 with the ring 1% fast (band 15 near the DAC's top), and its time
goes to frequency rather than phase. The 8-period run hands over once it steps by at most 2 LSB,
which here left the code 26 fine codes above its lock. The proportional path then holds the phase
near -110 ps, and the integral path at half a fine code a cycle takes some 55 cycles to reach
the code. These changes of the logic were tried in the cycle model at tt and ss:

=============================================  ====  ==================================
Change                                         tt    ss
=============================================  ====  ==================================
none                                           0.94  1.88
TRACK_STEP 4 (one fine code)                   0.94  1.60
TRACK_STEP 5 (two fine codes)                  0.94  1.44
SETTLED_LSB 1                                  0.94  1.60
TRACK_STEP 5 and SETTLED_LSB 1                 0.94  1.48
RUN_LENGTH 12 (step doubled sooner)            0.92  no lock at N = 16, 1.24 elsewhere
PULL_IN_CYCLES 8                               0.92  1.94
=============================================  ====  ==================================

None brings ss under 1 us, and none went into the RTL. What is left is a hand-over with less
frequency error than 2 LSB over 8 periods at the ss DAC gain, and a restart released within a
divide-by-2 clock of its place (a delay finer than the reference's edges), both of which change
the RTL and the logic bench together.
