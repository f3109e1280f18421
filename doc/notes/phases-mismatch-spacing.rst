Phases: spacing under mismatch
==============================

Without mismatch the eight strobe-load phases are within 0.28 deg of their 45 degree steps at
790 MHz (schematic, tt). With the 30 mismatch seeds of the phase_spacing row the worst phase is
4.8 to 14.0 deg off, with a mean of 8.3 deg and a sigma of 2.4 deg, so mean plus three sigma is
15.6 deg against the 3 deg limit. The ring was retuned for every seed and ran at 789 to 797 MHz.

The run was ``signoff sim signoff/poiseclk.toml phases --corner tt --out build/phases_tt -j 1``
on the schematic (31 runs, 53 minutes of CPU).

The cause is not isolated yet. The bench takes both edges of every phase at half the supply, so
an offset that moves the rising and falling edges apart counts in full. The first two stages of
the phase buffer are small inverters (nfet 0.5 um wide at 0.15 um) behind an AC coupling with a
self-biased first stage, and their threshold mismatch turns directly into duty-cycle error
on a slow input edge. These stages are our first suspect. Probing the ring nodes in one bad seed
would tell the ring's share from the buffers', and larger first stages in the buffer are the
likely fix.
