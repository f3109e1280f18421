count58: fb and fbb skew
========================

With fb and fbb driven through equal buffers from two matched TSPC flops, one reset to 0 and one reset to 1, fbb fell 52 ps before fb rose (schematic, tt, 600 MHz clock, 10 fF on each output). A TSPC output falls one stage after the clock edge but rises only after its precharged node has discharged, so matched flops give edges of opposite direction different delays. Both outputs now come from the falling edge of one flop, fb through one inverter and fbb through two, and a pair of minimum inverters cross-coupled between fb and fbb pulls the crossings together. fbb now falls within 9 ps of the fb rising edge at tt, ss and ff.
