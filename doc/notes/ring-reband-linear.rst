Ring: linear re-band and the loss of lock
=========================================

The first re-band of the ring kept binary legs but widened them. The always-on leg went from 18 to
15 units and the switched legs from 2, 4, 8 and 16 units to 3, 6, 12 and 24 units, so the band
current runs from 15 to 60 units (4:1) in equal steps of 3. The replica legs were scaled to one
third and the iband mirror to 4:3, so iband stays a quarter of the band current.

On the schematic with wire loads the ring bench gave 409.7 to 1011.6 MHz with 26.4% least overlap at
tt, and 356.9 to 844.8 MHz with 20.2% at ss, with no divider miscount (`signoff sim
signoff/poiseclk.toml ring` at each corner). ff was not run to the end. The range rows were met at
both corners, but the ss overlap sits just above its 20% floor and the corner aims of 1 GHz at ss
and 400 MHz at ff are not reached.

The closed loop at tt on this ring (loop bench, schematic, preset band 10 and code 1198) ended with
no locked cycle, against at least 10 needed, while its static phase (-16.3 ps), spur (-51.1 dBc) and
power (10.73 mW) stayed as before. Equal current steps also leave the bottom bands with the least
overlap, which is what ratio-weighted legs are meant to avoid, so this leg set was not taken.

Cause of the lost lock
----------------------

We rebuilt the attempt's netlist from the figures above (switch and replica sizes scaled with the
legs) and ran the loop bench at tt on it (`signoff sim ... loop --corner tt` with a scratch copy of
the configuration that points at the rebuilt netlist, schematic, 1253 s of CPU for the closed loop). It chose band 10 and code 1181 and ended with 11
locked cycles, a static phase of -31.7 ps, -51.9 dBc and 10.73 mW. The phase error per reference
cycle shows why the count is so fragile:

============  ===========================================================
Cycles        Phase error
============  ===========================================================
0 to 7        300 ps falling about 45 ps per cycle to -4 ps
8 to 13       overshoot to -86 ps, as the integral code ramped up for 7 cycles
14 to 33      drains at 2 to 3 ps per cycle, from -86 ps back to -39 ps
34            jumps by +34 ps in one cycle at a main-code carry of the DAC
35 to 40      -8 to +4 ps
============  ===========================================================

So the loop is not unlocked. It is still draining the integral path's overshoot when the run ends,
and the lock count only measures how many cycles are left after the error crosses -50 ps. A preset
code a few fine steps further from a carry, or a slightly larger DAC step, moves that crossing by
several cycles, which turned 11 cycles into none in the first run. The landed ring's 12 cycles at
tt sit on the same edge. The overshoot comes from the integral path's start step and the low
proportional gain (beta about 0.14), and the jump is the carry kick, both of which are listed as
repairs of the first loop. A ring must therefore be judged by its loop run at tt, and the margin
of its lock count must not be read as a property of the legs.
