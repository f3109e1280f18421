PFD left in its dn state at power-up
====================================

In the first closed-loop runs (behavioural loop, tt, schematic PFD and pump) vp fell from 0.9 V to 0.4 V before the first reference edge. With
both inputs low the three-state PFD is bistable, and the operating point left dn set, so the pump
sank its full current from vp until a reference edge came to reset it. That first edge was then used
up clearing the stale state, and the 300 ps step turned into a dn pulse of a whole period. The loop
bench then preset both NAND latches of the PFD to the state that a reset leaves.

The PFD now has a clear input, brought out of the core as pfd_clr. The loop bench holds it high
from the operating point, enables the pump at 1 ns and releases the clear with the counter at
100 ns, as the sequencer will. No bench sets an initial condition on an inner node any more.
