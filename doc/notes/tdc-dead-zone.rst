tdc: dead zone around zero
==========================

The word stays at 0 for feedback edges from about 140 ps early to 190 ps late at tt, and words -1
and +1 appear only in a window of one sweep step or not at all (tdc bench at commit 5f0aee0, schematic).
Further out the words follow the fitted line, so the ring loses its first step rather than its
rate. While the ring is held, the header and footer nodes of every stage charge to the rails, and
the ring's first step from rest has to pass the wave through a stage whose gate switch has just
turned on, so the first step takes about two stage delays and the next few run fast. The stop
delay (a replica stage, half a stage) does not match that start. A stronger driver of the gate
switches (GO and its NOR four times wider) widened the zone to -200 to +250 ps, so the start
itself, not the switch edges, sets it. The fix is not made. It needs a start that leaves the
internal nodes as they are in a running ring (for example switches at the rails instead of inside
each stage), or a stop delay that replicates the first step, measured at every corner.
