DAC phase kick at main carries
==============================

Cause in the first cell
-----------------------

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

The retimed cell keeps the multiplying structure and the ports of the plan, with clk added. Its
sheet is cells/dac.sch at commit 905f587 of the history, and it is not in the product yet (see the
results below).

- Every switch pair drains into one of two cascoded nodes. csum feeds iout through a W 20 L 0.5
  cascode, and cdump feeds vdd through an equal one, so idac only sees the cascode's drain.
- A servo holds cdump at csum. It is a five-transistor amplifier (lvt input pair at W 4 L 4,
  tail of 8 atoms) that drives the dump cascode's gate. The output cascode's gate comes from a
  replica bias of 32 atoms with a 0.8 pF gate capacitor on it.
- The code is retimed by one latch per switch pair. The latches are opaque from each rise of clk
  (the reference) until a delayed copy of that rise arrives 1.3 to 2.8 ns later, and transparent
  at every other time. The integral path changes its code 0.3 ns after the rise, so the switches
  move once a cycle, about 1.7 ns after the rise at tt. Bits that are not decoded pass two more
  inverters on their way to the latch, so they arrive after it has closed.
- Each latch writes both rails at once through a pair of pass gates. Its output drivers rise fast
  and fall slowly (Wp 1.5, Wn 0.42 at L 0.5), so a pair crosses high and never passes through
  both-off. Each driver is repeated once for every two switch units it drives, so every pair
  switches on the same edges.
- The top nibble is decoded into 15 unary segments of 16 main steps. A carry into bit 4 or above
  then turns one segment against the 15 steps of the binary nibble.
- The atoms are L 12 (they were L 4). At L 4 the 127 to 128 step under 30 mismatch seeds ranged
  from -0.13 to 2.21 main steps (sigma 0.69), because the atoms run in weak inversion.
- The fine diode has 14 atoms, as in the first cell. A fine step is 1/14 of a main step and the
  fine full scale 15/14, within the plan's 1 to 1.25 main steps.

Note that the reference node now carries about three times the gate area of the first cell, so a
cold start waits longer for the DAC's reference (see the note on the DAC reference start).

Kick of the first retimed cell
------------------------------

The first retimed cell had the cascodes on one gate (vcas), no servo, latches transparent while
the reference was low and a 16-atom fine diode. Its kick deck read 65 ps at the bit 6 carry, 30 ps
at the bit 5 borrow, 9 ps at the bit 4 carry and -6 ps at the top borrow, and its closed loop at tt
lost lock.

The two cascodes carry different currents except at mid-scale. At band 8 (16 uA of reference at
tt) code 63 puts about 5 uA through the output cascode and 15 uA through the dump cascode, so csum
sat 38 mV above cdump. The gap closes toward mid-scale and turns over above it:

=========  ========  =========  =============================
Code       csum (V)  cdump (V)  kick deck at that carry (ps)
=========  ========  =========  =============================
63         0.564     0.526      67.6 (bit 6)
96         0.549     0.534      30.2 (bit 5)
111        0.543     0.538      8.6 (bit 4)
127        0.538     0.543      -8.3 (bit 7)
=========  ========  =========  =============================

All figures are from the schematic at tt (dac_kick deck with probes added, build/probe_r0).
While both switches of a pair are on, the pair shorts csum to cdump, and a carry turns some 30
pairs at once. During the overlap csum fell from 0.564 to 0.535 V and cdump rose to 0.538 V.
Each node carries about 0.5 pF of tails and junctions, and the charge that csum lost was then
made up from idac through the output cascode. At 5 uA that cascode's conductance is small, so
csum took some 10 ns to recover. This is the slow part that the old kick deck saw, and it also
explains the sign: below mid-scale every switching event, up or down, draws extra charge from
idac and moves the feedback edge early.

The same mechanism accounts for the first retimed loop's glitches of one cycle, which were always
toward an early feedback edge whatever the direction of the code change. Because the push does
not reverse with the code step, the integral path can't take it out. The run's recovery from
-212 ps at only 10 ps a cycle, with the sampler stepping the code down every cycle, fits a push
toward early at each step. The latch also added half a reference cycle to the integral path's
delay, which the current window takes back to about 1.7 ns.

The integral path's RTL and the model treat the 12-bit code as linear, with the fine step at
1/16 of a main step. The first cell had 1/14 and locked, and over 16 fine codes both ratios give
exactly one main step, so the ratio was not the cause. We keep 1/14 so that the fine section
still spans its main step under mismatch. Note that the carry from fine 15 to the next main code
then steps back by 1/14 of a main step, as in the first cell.

Routes tried
------------

A deck of the DAC alone on a diode load (build/charge, not kept as a bench) gives the charge
that a carry moves through idac against an instant step at the code change. Band 8's 16 uA is the
reference. In the ring at tt, 1 fC at idac reads some 7 to 9 ps in the kick deck.

======================================================  ===========  ===========  ===========  ===========
Variant (schematic, tt, DAC alone)                      63 to 64     64 to 63     96 to 95     127 to 128
======================================================  ===========  ===========  ===========  ===========
first retimed cell                                      9.5 fC       10.1 fC      4.8 fC       -1.3 fC
servo on the dump cascode                               1.5 fC       2.4 fC       1.5 fC       -0.6 fC
servo with 0.2 pF on its output, 0.8 pF on vcas         3.6 fC       5.5 fC       -0.5 fC      -0.7 fC
servo, 0.8 pF on vcas, opaque window after the rise     1.1 fC       2.0 fC       1.4 fC       -1.1 fC
======================================================  ===========  ===========  ===========  ===========

The capacitor on the servo's output slowed it so much that cdump stayed 11 to 16 mV off csum for
100 ns after each jump of the code, which brought the short back. The capacitor on vcas stays,
because without it vcas moved by 7 mV at each carry and recovered over some 15 ns.

Two clock schemes failed before the opaque window:

- Latches transparent while a delayed copy of the reference is high. They hold the power-up state
  whenever the reference is held low, as in the loop bench's tuning and first-edge runs, so the
  preset code never reaches the ring there. In its one kick run (build/kick_s2_tt) the bit 0
  pair read -1840 ps with the ring at 770 MHz in both windows, which we did not follow up.
- The opaque window with the code's input inverters at L 1, to delay the data behind the latch
  close. The weak inverter could not overwrite the latch's keeper through the pass gate, and at
  ss one latch held the wrong state from the operating point on.

Results
-------

All figures are from the schematic without mismatch unless a seed count is given.

Kick deck per carry (ps). The first retimed cell's row was rerun here with probes added
(build/probe_r0). The current cell's servo and clocking are in commit 0859009, and its drivers
were then repeated with their switch load.

=============================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Cell, corner, run folder       bit 6  bit 5  bit 4  bit 3  bit 2  bit 1  bit 0  bit 7  worst
=============================  =====  =====  =====  =====  =====  =====  =====  =====  =====
first retimed, tt, probe_r0    67.6   30.2   8.6    0.4    -0.1   -2.9   0.4    -8.3   67.6
servo, window, tt, kick_s5_tt  10.3   0.4    -1.0   -1.5   1.2    -2.2   1.1    -6.7   10.3
servo, window, ss, kick_s5_ss  7.3    0.7    -1.1   -2.9   -0.8   -2.1   1.0    (1)    (1)
current, tt, kick_s6_tt        5.1    -1.4   -1.9   -1.5   -0.0   -0.2   1.0    -6.8   6.8
current, ff, kick_s6_ff        8.2    4.6    -0.2   -0.1   1.8    -1.1   2.1    -0.1   8.2
=============================  =====  =====  =====  =====  =====  =====  =====  =====  =====

(1) The top borrow at ss read 1627.8 ps, one ring period (1633.6 ps at 612.1 MHz) too many, so its
own kick was about -5.8 ps. The deck then counted ring edges from 1 ps after the edge it started
from, and now counts them from half a period after it. The runs kick_s6_tt and kick_s6_ff use the
corrected deck.

Other runs of the current cell:

==================================================  =================  =====================
Run (schematic, tt)                                 Figure             Run folder
==================================================  =================  =====================
dac_step, 16 of 30 seeds, worst carry step          0.72 to 1.30 (1)   build/step_s6_tt
dac_step, seed 1, full-scale ratio                  1.247              build/step_s6_tt
loop bench, closed loop from the 300 ps step        no figure          build/loop_s5_tt
model bench                                         not run
==================================================  =================  =====================

(1) The run was stopped after 16 of its 30 seeds for lack of time, so the row is not judged.

The loop bench ran with the cell of commit 0859009 (before the drivers were repeated). Its tuning
runs took 22 minutes, and the sign-off command stopped the bench at its 60-minute limit while the
closed loop was still running, so there is no lock figure for the retimed cell yet. The first
cell's figures in the same bench at tt are 13 locked cycles, -27.5 ps of static phase, a spur of
-47.8 dBc and 10.75 mW (loop bench, sign-off run, schematic). Because the loop has not been shown
to lock with the retimed cell, cells/dac.sch still holds the first cell, and the retimed cell's
sheet is kept in the history at commit 905f587.
