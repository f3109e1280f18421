Closed-loop CPU time: trtol with XSPICE devices
===============================================

The closed loop on transistors cost about 1.5 s of CPU per simulated ns in the CI run, five times
what the oscillator with its buffers, divider, bias and DAC costs alone. The main cause lay in the
bench's decks, not in the circuit.

Cause
-----

ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, and says so in the log
("Reducing trtol to 1 for xspice 'A' devices"). The loop deck has the co-simulation and its
bridges, so its truncation error limit was seven times tighter than in the tuning runs, and the
step stayed near 7 ps all through the run, against the 24 ps maximum. A single adc_bridge on a
node held at 0 V gave the same 7 ps steps, so neither the reference edges nor the code changes
forced them.

Runs
----

100 ns of the loop deck at tt from commit 506821f (band 14, code 1351, ring enabled at 1 ns,
reference from 40 ns, counter in reset), schematic, run by a profiling script outside sign-off, one or two
at a time on the shared machine. Outside sign-off the decks ran on two threads unless the row says
one, because only sign-off's own .spiceinit sets num_threads=1; the bench's CI runs were already
single-threaded. CPU is the ngspice process's user time, including about 8 s of netlist parsing
and expansion.

======================================================  =======  ===========  ========
Deck                                                    CPU (s)  Time points  Rejected
======================================================  =======  ===========  ========
As in the bench (trtol 1), two threads                  141.7    13005        5204
As in the bench (trtol 1), one thread                   83.8     13005        5204
xtrtol=7, two threads                                   69.6     5553         2085
xtrtol=7, one thread                                    44.6     5553         2085
No co-simulation, static code sources, two threads      71.6     5619         2122
One adc_bridge on rst_n, nothing else digital (30 ns)   46.3     3906         1641
xtrtol=7, one thread, PFD and pump left out             16.0     4220         20
xtrtol=7, one thread, pump left out                     40.0     5464         1989
Oscillator, DAC, bias and divider alone, two threads    23.7     4223         20
======================================================  =======  ===========  ========

With xtrtol=7 the deck takes as many time points as the same deck without any XSPICE device. The
ring's frequency over 50 to 100 ns still differed from that deck's by 0.04%, and its first period
by 79 ps, because d_cosim starts its outputs at zero at the operating point: the DAC sat at code 0
there and switched to the preset 0.3 ns into the run.

Fix
---

- Every loop deck sets xtrtol=7 (and num_threads=1, as the project's decks do), so the closed
  loop runs at the tuning runs' truncation limit, with the 24 ps maximum step and trap
  integration as before.
- The co-simulation container sends the code's difference from the preset, and d_inverter cells
  on the preset's ones restore it, so the DAC holds the preset from the operating point on.
- The closed loop starts from a restart at 5 ns rather than from a ring that ran 100 ns first,
  and stops once lock is shown (see the note on the closed loop from a late restart).

The rows above with the pump left out, and the one of the oscillator alone, had a stopped ring:
without the loop filter vp sits at 0.18 V at the operating point and the ring never starts, so
those decks ran at the 24 ps maximum step throughout. The rejected time points of the loop deck
come from the running ring's edges at the trap step, not from the PFD (see the note on the PFD's
rejected time points). The PFD costs time in proportion to its size, like any other block.
