Phases: a missing phase edge read the previous phase's edge
===========================================================

The bench measures every phase edge with ``meas ... when`` and copied the result into a vector
set to -1 just before, so that a failed measure would show up as a negative time. A failed
``meas`` leaves its own result vector alone, though, and that vector still held the edge of the
phase measured before. With ph5 held low, the bench read the ph4 edge for ph5 and printed
45 deg with exit 0, where it should have stopped with an Error line.

Every measured vector is now set to -1 just before its own ``meas`` and checked directly, so a
missing edge of any phase stops the deck with "Error: phN edge missing" and exit 1. The same
holds for the ph0 edges and the period.

A second small trap showed up on the way: ngspice's ``echo`` drops commas, so the Error lines
are written without them.

Runs: the deck's control section on a stand-in netlist of ideal pulse sources (eight phases at a
frequency set by the band and code parameters, with chosen phase errors), ``ngspice -b`` by hand
outside the project. With the measurement as it was, a dead ph5 gave 45.0 deg and exit 0. With
the fix it gives "Error: ph5 edge missing" and exit 1, and a dead ph0 gives "Error: no ring period
at band 12 code 2656" and exit 1.
