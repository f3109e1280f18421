pfd: transfer near zero skew
============================

The transfer from skew to net up-minus-down width has no dead zone, but it is not a straight line
through the origin (schematic, tt, pump-switch inverters as load). Within about 50 ps of zero the
slope is 1.5, and beyond 0.1 ns the net width is the skew plus 24 ps of the same sign. The late
side's pulse is only the reset pulse, and its slow internal edges let the output buffers shorten
it by about 27 ps against the pulse at zero skew. The loop model should use a gain of 1.5 for the
small phase errors seen in lock and a gain of 1 with the 24 ps step for large ones.
