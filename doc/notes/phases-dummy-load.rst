Phases: dummy clock buffers hardly load the ring
================================================

The clock buffer for the divider hangs on r0, and seven dummy buffers load the other ring nodes
alike. We expected a node without its dummy to move the spacing well past the limit, but leaving
out the dummy on r3 moved the worst phase only from 0.28 to 0.46 deg at tt (schematic, no
mismatch, 791.6 MHz). The buffer's input is a 4 by 4 um MIM capacitor in series with a small
self-biased inverter, so it adds only a few femtofarads to a ring node.

The dummies stay, because they cost little and keep the nodes equal. The planted fault
circuit_phase_dummy is not caught by the phase_spacing_corners row and is kept as a listed miss.
The strobe load of ph3 wired to ph2 (fault circuit_phase_load) moved the worst phase to 17.5 deg
at tt and 13.9 deg at ff, where the dummy left out gave 0.74 deg at ff.

Note that sign-off judges the row over all its corners, and the clean row has no value at ss
(no band at 800 MHz). Until the ring reaches 800 MHz at ss, neither fault turns a passing item
into a failing one, so the faults check cannot count them as caught.

With the enlarged phase buffers, the clock buffer's own cell and the bench's 6 ps phase step,
the dummy left out on r3 moved the worst phase from 0.055 to 0.38 deg at tt, and the strobe load
of ph3 wired to ph2 gave 13.3 deg at tt (schematic, no mismatch, each in a copy of the project with
its patch applied). Neither fault was run again at ff.

Runs: ``signoff sim signoff/poiseclk.toml phases --corner tt --samples 0 -j 1`` in a copy of the
project with each patch from tests/faults applied, and the fault runs of
``signoff run signoff/poiseclk.toml --only faults -j 1`` at tt, ss and ff (stopped in its clean
baseline, which runs every bench).
