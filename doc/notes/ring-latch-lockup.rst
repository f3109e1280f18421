Ring: common-mode lock-up with a weak latch
===========================================

With the cross-coupled latches at a quarter of the stage inverter (6/12 um against 24/48 um),
the ring stopped at ss (1.71 V, 105 C) with p[0] and p[4] both parked near 0 V and vr at 0.95 V.
Every stage had settled with a = b, which is a valid static state of four inverting stages when
the latches are too weak to pull the two sides apart, and the original stop circuit (p[0] alone
pulled low) parked the ring in exactly that state. Starting the bare core from a = b showed the
same lock-up at tt, ss and ff. We raised the latch to 3/8 strength (9/18 um), which leaves the
a = b state at every corner tried, and now pull p[0] and p[1] low while stopped so the held state
is already differential. Schematic, scratch testbench with buffer-sized loads, tt, ss, ff and
ss at -40 C.
