Start-up logic: frequency runs and the tracking step
====================================================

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

===  ==================================  =============  ===========================  ===========================  ===========================
Corner (beta)  Lock from reset (us),        Relock, codes 1% fast (us),  Relock, codes 1% slow (us),
               N = 10 / 12 / 14 / 16        N = 10 / 12 / 14 / 16        N = 10 / 12 / 14 / 16
=============  ===========================  ===========================  ===========================
tt (0.22)      3.70 / 3.80 / 4.00 / 3.90    0.44 / 0.44 / 0.44 / 0.44    0.68 / 0.44 / 0.44 / 0.68
ss (0.17)      3.60 / 4.00 / 4.20 / 4.34    0.44 / 0.44 / 0.66 / 0.44    0.44 / 0.66 / 0.44 / 0.44
ff (0.29)      3.70 / 3.70 / 3.86 / 3.70    0.70 / 0.44 / 0.44 / 0.44    0.44 / 0.66 / 0.44 / 0.70
=============  ===========================  ===========================  ===========================

With the restart error at 50 ps of either sign, the worst relock over the same cases is 1.02 to
1.04 us,
over the 1 us row. The ring then starts 50 ps off, which is the edge of the lock window, and the
error stays there through the last 10-cycle run until the pump comes on. The relock of the
second review's drift case (N = 10 at 25 C, N = 16 through 60 C, back to N = 10) takes 0.56 us
at tt with the plant's residual tempco (-2e-4 per C) and 0.34 us with an uncompensated -1e-3 per C.
