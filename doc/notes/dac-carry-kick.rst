DAC phase kick at main carries
==============================

Cause
-----

In the first closed loop on transistors (loop bench, sign-off run, schematic) the phase error
jumped by +35 ps at cycle 19 and +85 ps at cycle 29 at tt, and by +41, +42 and +57 ps at ff,
each time the integral code borrowed across a main code. The ff run ended with no locked cycle.

The first DAC steered each binary tail between iout and vdd with minimum-length switches and no
cascode, and drove each pair from two series inverters. Two things went wrong at a carry:

- The switch gates coupled straight into idac, the header's diode. About 9 fC there is
  multiplied by the header's 20:1 mirror, and against some 40 pC of rail charge per reference
  cycle that is roughly 90 ps of phase.
- bit_b led bit by one inverter, so a pair passed through a moment with both switches off.
  The tail node then collapsed and had to be recharged from iout once the new switch closed.
  The on side (iout near 1 V) and the off side (vdd) also held a tail at different voltages,
  so every steered tail moved its drain charge through idac.

Fix
---

The new cell (cells/dac.sch, written by scripts/dac_schematic.py) keeps the multiplying
structure and the ports of the plan, with clk added.

- Every switch pair drains into one of two cascoded nodes. csum feeds iout through a W 20 L 0.5
  cascode, and cdump feeds vdd through an equal one on the same gate (vcas). Both nodes sit
  within 6 mV of each other (0.54 V at tt, 0.50 V at ss), so a tail keeps its voltage when it is
  steered, and idac only sees the cascode's drain.
- The code is retimed by one latch per switch pair, transparent while clk (the reference) is
  low. The integral path changes its code just after the reference rises, so the switches move
  once a cycle, at the reference fall. Each latch writes both rails at once through a pair of
  pass gates, and its output drivers rise fast and fall slowly (Wp 1.5, Wn 0.42 at L 0.5), so a
  pair crosses high and never passes through both-off.
- The top nibble is decoded into 15 unary segments of 16 main steps. A carry into bit 4 or above
  then turns one segment against the 15 steps of the binary nibble, and the charge moved by the
  two sides nearly cancels.
- The atoms are L 12 (they were L 4). At L 4 the 127 to 128 step under 30 mismatch seeds ranged
  from -0.13 to 2.21 main steps (sigma 0.69), because the atoms run in weak inversion. At L 12
  the binary cell alone gave 0.59 to 1.44.
- The fine diode has 16 atoms, so a fine step is exactly 1/16 of a main step (it was 1/14).

Note that the latch adds half a reference cycle to the integral path's delay, and that the
reference node now carries about three times the gate area, so a cold start waits longer for
the DAC's reference (see the note on the DAC reference start).

Headroom
--------

In the dac_kick deck at band 8, idac sat at 0.98 V at tt and 0.91 V at ss, with csum at 0.54 and
0.50 V and vcas at 1.26 and 1.18 V. The output cascode keeps about 0.4 V across it.

Results
-------

RESULTS_TABLE
