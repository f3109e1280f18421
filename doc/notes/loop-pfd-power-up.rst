PFD left in its dn state at power-up
====================================

In the first closed-loop runs (behavioural loop, tt, schematic PFD and pump) vp fell from 0.9 V to 0.4 V before the first reference edge. With
both inputs low the three-state PFD is bistable, and the operating point left dn set, so the pump
sank its full current from vp until a reference edge came to reset it. That first edge was then used
up clearing the stale state, and the 300 ps step turned into a dn pulse of a whole period. The loop
bench now presets both NAND latches of the PFD to the state that a reset leaves. The start-up logic
will have to give the PFD the same clean state before it enables the pump.
