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

Retimed cell
------------

The retimed cell keeps the multiplying structure and the ports of the plan, with clk added.
It is not in cells/dac.sch yet, because the closed loop at tt lost lock with it (see the
results below).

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

In a short run of the dac_kick deck at band 8 (retimed cell), idac sat at 0.98 V at tt and 0.91 V at ss, with csum at 0.54 and
0.50 V and vcas at 1.26 and 1.18 V. The output cascode keeps about 0.4 V across it.

Results
-------

All figures are from the schematic without mismatch unless a seed count is given.

=====================================  ================================  ==============================
Run                                    First cell (binary, no cascode)   Retimed cell
=====================================  ================================  ==============================
loop bench, tt, phase error at         +35 and +85 ps jumps              -26, -30, -8 and -10 ps
main-code changes                                                        one-cycle glitches
loop bench, tt, lock_cycles            12                                6
loop bench, tt, static_phase_ps        -16.2                             -63.5
loop bench, tt, spur_dbc, power_mw     -50.2, not recorded               -43.4, 10.8
loop bench, ff, lock_cycles            0                                 not run
dac_step, worst carry step, tt         0.982 (80 uA)                     1.003 (80 uA)
dac_step, 30 seeds at tt, 80 uA        -0.13 to 2.21 (sigma 0.69)        not run
dac_step, 30 seeds at tt, 20 uA        -0.52 to 2.64, 24 outside         0.59 to 1.40, all 30 within
dac_kick, worst kick, tt               340 ps                            65 ps
=====================================  ================================  ==============================

The retimed cell's loop run (loop bench, tt, build/loop_tt, 2440 s of CPU for the closed loop)
shows no jump of the old size. What is left is a glitch of one cycle, always toward an early
feedback edge, at each change of main bit 0 (about -26 and -30 ps while the integral step was
large, -8 and -10 ps later) and about -5 ps at changes of fine bit 3. The run lost lock for a
different reason. The phase overshot to -212 ps after the 300 ps step (the first cell's run
reached -104 ps) and recovered at about 10 ps a cycle, so only the last six cycles fell within
50 ps. We have not separated the causes. Candidates are the half cycle that the latch adds to
the integral path, the fine step of 1/16 where the first cell had 1/14, and the glitches above.

The dac_kick deck first waited only 40 ns after each jump between carry pairs, and read up to
72 ps with the retimed cell. With 250 ns after the start and 220, 160, 80 and 60 ns after jumps
of 32, 16, 8 and up to 4 main codes (build/dac_tt3) it still read 65 ps at the bit 6 carry
(segment 4 on), 30 ps at the bit 5 borrow and 9 ps at the bit 4 carry, against 4 ps or less at
bits 0 to 3 and -6 ps at the top borrow. So those three are not drift left from the jumps. In the
same pairs the frequency moved by less than half a main step, or the wrong way at bit 5, while
the static deck (dac_step) gives every carry within 0.4% of a main step. Something slow in the
segment switching at those codes remains to be found. The first cell read 340 ps in this deck
(top borrow) and 41 to 78 ps at bits 1, 3, 5 and 6 (build/dac_old_tt).
