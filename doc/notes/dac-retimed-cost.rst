Retimed DAC kept out of the product by its simulation cost
==========================================================

The retimed DAC (cascoded switch pairs, a servo on the dump cascode, one latch per switch pair
and 15 unary top segments, L 12 atoms) meets carry_step under 30 seeds and kicks 8.24 ps worst at
tt on the equal-ratio ring (doc/notes/dac-carry-kick.rst). It has 546 devices against the product
cell's 89, and that is what keeps it out.

The ring bench at tt, one process, each tree exported clean, schematic:

=================================  ==================  ==========
DAC                                CPU (user)          Wall
=================================  ==================  ==========
product cell (commit 961839d)      656.5 s             11:00
retimed cell                       1779.9 s            29:41
=================================  ==================  ==========

The ranges agree (342.09 to 1047.2 MHz against 342.09 to 1050.2 MHz). At 2.7 times the cost in
every bench that holds the DAC (ring, loop, model, phases, kick), CI would go far over its budget,
which it already misses with the product cell (pending, ci_time).

Two more faults of the cell were mended outside the product:

- Cold start. The reference node has about three times the gate of the product cell, and the
  bias with the DAC's reference took 1252 to 1563 ns to settle within 0.5% at band 15, against
  the logic's 480 ns wait. A start-up circuit that pulls iref, vcas and vdump until a sense device
  on iref trips (13 devices, with an enable so that the DAC draws nothing while the bias is off)
  brings it to 248 ns at tt, 455 ns at ss and 329 ns at ff at band 15, and under 440 ns at bands 0
  and 12 (bias start deck, schematic). It has not run in a loop.
- Kick bench cost. A stand-in for the held divider (div2's input inverter and 10 fF), KLU and a
  12 ns window after the carry took the bench from 38.1 to 23.5 CPU-minutes at tt, and moved the
  kicks by 1.5 ps rms, about the bench's own scatter. That is still near three times the product
  bench's cost.

A cell that can come into the product needs far fewer devices and nodes while it keeps the
atoms' mismatch of the L 12 cell, which the trials above have not attempted.
