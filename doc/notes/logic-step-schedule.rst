Start-up logic: frequency runs and the tracking step
====================================================

The runs below read a 4-bit word and restarted between runs. They have since been replaced by
difference reads of an 8-bit word without restarts, because the restart's first edge comes 0.8 to
2.5 ns late (see logic-relock-restart.rst). The tracking step and the search below still hold.

We first acquired with a linear integral path, stepping the code by the PFD word every cycle
(from 1 to 4 fine codes per LSB, halved at each sign change down to 1/4 to 1 fine code) and
handing over to bang-bang tracking once the word stayed within one LSB for 4 or 8 cycles. In
model/sequence.py on the cycle plant at tt, ss and ff and N = 10 to 16, the worst relock from
codes 1% off was 1.2 us under the best of those settings and 2.5 us under the worst. The
word saturates at 280 ps while the proportional path alone leaves about 1 ns of error for a 1%
offset, so the code moves 14 fine codes a cycle at most, and the phase then settles only at the
proportional path's rate.

The sequencer now measures the frequency with the pump off. Ring and divider are released
together on a reference edge, the ring runs free for a few periods, and the PFD word then reads
the error that those periods piled up. We step the code by it, restart, and repeat with longer
runs and finer steps until the word is within one LSB. One main code moves the feedback edge by
about 20 ps per cycle, so 2, 4 and 8 periods of error map to 16, 8 and 4 fine codes per LSB.

===  ==================================  =============  =====================================
Run  Periods read                        Step per LSB   Next
===  ==================================  =============  =====================================
0    2 (word at the second edge)         16 fine codes  run 1 when the word is within 3 LSB
1    4 (word at the sixth edge less      8 fine codes   run 2 when the word is within 3 LSB
     the word at the second)
2    8 (word at the tenth edge less      4 fine codes   tracking when the word is within 1 LSB
     the word at the second)
===  ==================================  =============  =====================================

From run 1 on we subtract the word at the second edge, because a restart that lands its first
edge 50 ps off would otherwise bias the last run by more than one LSB, which is 5 fine codes of
frequency left for the bang-bang path. When a run counts zero or two feedback edges in one
reference cycle, the word has aliased (see logic-measure-alias.rst), and we take a full step in
the count's direction and go back to run 0.

Tracking starts at half a fine code (step_log 3 in integ_path), not at one, and the step now
doubles after 24 equal decisions instead of 12. With one fine code the ss loop at N = 10 with a
50 ps restart error swung by 60 to 70 ps and never raised the lock flag. With half a fine code
and doubling after 12, a 300 ps phase step from lock (ss, N = 10) fell into a limit cycle of
-64 to +55 ps with a period of 40 cycles, because each half of the cycle is a run long enough to
double the step. After 24 equal decisions the same step settles within 50 ps in 10 cycles at
every corner and N, and the error over the last 100 of 400 cycles stays within 5 ps.

The code window (main code 64 to 192) is checked only after a band search. A relock from a
stored main code of 182 that had drifted 1% crossed 192 and hopped a band, and that relock took
1.3 us (tt, N = 10, restart error -50 ps).

The search keeps a trial bit when it counts fewer than 33 feedback edges in 32 reference cycles,
so it settles on the highest band whose mid code lies at most one count above the target.

Results
-------

Model figures from lock_time_us and relock_time_us in model/sequence.py on the cycle plant
(LoopParameters.corner, restart error 0, sampler offset 0, seed 0). Times run until the phase
error stays within 50 ps. The corners scale the band plan that the ring is being resized to
(333 MHz at code 0 of band 0 to 1250 MHz at full scale of band 15 at tt) by 0.8 at ss and 1.2 at
ff, because the schematic's present bands scaled by 0.8 cannot reach 800 MHz at ss.

=============  ===========================  ===========================  ===========================
Corner (beta)  Lock from reset (us),        Relock, codes 1% fast (us),  Relock, codes 1% slow (us),
               N = 10 / 12 / 14 / 16        N = 10 / 12 / 14 / 16        N = 10 / 12 / 14 / 16
=============  ===========================  ===========================  ===========================
tt (0.22)      3.70 / 3.80 / 4.00 / 3.90    0.44 / 0.44 / 0.44 / 0.44    0.68 / 0.44 / 0.44 / 0.68
ss (0.17)      3.60 / 4.00 / 4.20 / 4.34    0.44 / 0.44 / 0.66 / 0.44    0.44 / 0.66 / 0.44 / 0.44
ff (0.29)      3.70 / 3.70 / 3.86 / 3.70    0.70 / 0.44 / 0.44 / 0.44    0.44 / 0.66 / 0.44 / 0.70
=============  ===========================  ===========================  ===========================

With the restart error at 50 ps of either sign, the worst relock over the same cases is 1.02 to
1.04 us, over the 1 us row. The ring then starts 50 ps off, which is the edge of the lock window,
and the error stays there through the last 10-cycle run until the pump comes on. The relock of the
second review's drift case (N = 10 at 25 C, N = 16 through 60 C, back to N = 10) takes 0.56 us
at tt with the plant's residual tempco (-2e-4 per C) and 0.34 us with an uncompensated -1e-3 per C.
