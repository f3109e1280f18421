bbpd: latch loading on the sampler
==================================

With the NAND SR latch wired straight to the sampler outputs, the skew at which the decision
flipped moved by 3 ps with the value the latch was holding (schematic, tt, bisection from both
starting states). A NAND input's capacitance depends on the state of its other input, so the two
sampler outputs saw different loads. Each output now drives a minimum inverter, and a NOR latch
takes the two inverter outputs. The two starting states now give the same flip point to within
0.03 ps.
