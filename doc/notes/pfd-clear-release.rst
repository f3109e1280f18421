pfd: clear released on the rising edge that starts tracking
============================================================

A relock after a self-refresh exit, with the core on transistors and poiseclk_ctrl and
tdc_decode co-simulated in ngspice, slipped a whole reference period at the hand-over to
tracking, at tt and at ss. On the reference edge where the sequencer entered TRACK, fb was still
late by the restart's own offset, and the PFD then drove dn for most of every cycle until the ring
had slipped a whole period, so the phase error stayed outside 50 ps for longer than the 1 us that
relock_time allows. That run was not kept, so its figures are not quoted here.

Cause
-----

pfd_clr was ``state != TRACK``, so it fell a gate delay after the very reference edge that
started tracking. That edge had already passed when the PFD was let go, and the first event the
PFD saw was the late fb edge. The NAND PFD pairs edges in turn from its release, so from then on
it paired each fb edge with the following reference edge. dn then stayed high for most of every
cycle, and the loop slowed the ring until fb had slipped a whole period.

Our own runs missed it for three reasons. The loop bench releases the clear half a period after
ring and counter start, with the first compared reference edge 300 ps ahead of fb. The cycle
model paired each reference edge with the nearest fb edge and kept no PFD state across the
release. The relock through poiseclk_ctrl on transistors had never run to its end.

The handover bench now shows the case on the cells (PFD, pump and lock comparator), with
poiseclk_ctrl itself in d_cosim driving the clear. On the logic as it stood the clear fell
0.34 ns after the reference edge, and dn was high for 93.3% of the cycle with fb 1.5 ns late and
85.8% with fb 3 ns late (schematic, tt, commit 4d7d910). The cycle plant now pairs edges from
the release as the PFD does, and the pump takes no pulse from the edge that came under the
clear. With the restart 2.7 ns late, fb is still about 1.3 ns late at the hand-over, and with
the clear let go 0.34 ns after the edge the cycle model with ideal cells relocks at tt in
1.16 us, against 0.76 us with the clear let go on the falling edge
(tests/test_logic_sequence.py).

Fix
---

A flop on the reference's falling edge holds the clear for half a period after the edge that
starts tracking, and the clear is still asserted at once when tracking ends. The PFD is then let
go about 10.3 ns after that edge, and it pairs correctly for fb anywhere from 9.6 ns early to
10.3 ns late, which covers the restart's 1.8 to 2.7 ns. The first compared edge is the same as
before, so no sequencer count moved.

With the fix the handover bench's error, the net output share less the skew's share, is 0.17%
at tt, 0.26% at ss and 0.12% at ff, against the row's 1% (schematic, commit 94a9d33 and the CI run
of commit 70fc959). The planted fault logic_pfd_release_rising puts the old release back, and in
that CI run the row caught it with 100.2 to 100.3% at every corner.

With the fix the relock through poiseclk_ctrl on the transistor core at tt handed over with fb
1.63 ns late, took it in with no slip and stayed within 50 ps from 0.74 us after the exit (make
relock, schematic, commit f980537, doc/notes/relock-deck.rst).
