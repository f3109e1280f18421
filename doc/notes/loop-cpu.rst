Closed-loop CPU time: trtol and threads
======================================

The closed loop on transistors cost about 1.4 s of CPU per simulated ns, five times what the
oscillator with its buffers, divider, bias and DAC costs alone. Two causes lay in the bench's
decks, not in the circuit.

Cause
-----

ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, and says so in the log
("Reducing trtol to 1 for xspice 'A' devices"). The loop deck has the co-simulation and its
bridges, so its truncation error limit was seven times tighter than in the tuning runs, and the
step stayed near 7 ps all through the run, against the 24 ps maximum. A single adc_bridge on a
node held at 0 V gave the same 7 ps steps, so neither the reference edges nor the code changes
forced them.

The loop decks also did not set num_threads, and ngspice then loads the devices on two threads.
The CPU time came out at about twice the wall time, for less than half of it saved.

Runs
----

100 ns of the loop deck at tt from commit 506821f (band 14, code 1351, ring enabled at 1 ns,
reference from 40 ns, counter in reset), schematic, one run at a time on the shared machine.
CPU is the ngspice process's user time, including about 8 s of netlist parsing and expansion.

======================================================  =========  ===========  ==========
Deck                                                    CPU (s)    Time points  Rejected
======================================================  =========  ===========  ==========
As in the bench (trtol 1, two threads)                  141.7      13005        5204
trtol 1, one thread                                     83.8       13005        5204
xtrtol=7, two threads                                   69.6       5553         2085
xtrtol=7, one thread                                    44.6       5553         2085
No co-simulation, static code sources (two threads)     71.6       5619         2122
One adc_bridge on rst_n, nothing else digital (30 ns)   46.3       3906         1641
Oscillator, DAC, bias and divider alone (two threads)   23.7       4223         20
======================================================  =========  ===========  ==========

With xtrtol=7 the deck takes as many time points as the same deck without any XSPICE device, and
the ring's frequency over 50 to 100 ns agrees with that deck's to 0.04%. The remaining 0.04% and
a first ring period 79 ps longer came from a third fault of the deck: d_cosim starts its outputs
at zero at the operating point, so the DAC sat at code 0 there and switched to the preset 0.3 ns
into the run.

Fix
---

- Every loop deck sets num_threads=1 and xtrtol=7, so the closed loop runs at the tuning runs'
  truncation limit, with the 24 ps maximum step and trap integration as before.
- The co-simulation container sends the code's difference from the preset, and d_inverter cells
  on the preset's ones restore it, so the DAC holds the preset from the operating point on.

The rest of the cost over the oscillator alone (about 0.36 s per ns against 0.2 s) belongs to the
PFD, the pump and the sampler, whose fast internal nodes set the truncation limit around every
reference edge; that is the circuit's own accuracy and stays.
