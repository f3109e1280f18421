Timestep failure in the d_cosim deck
====================================

The mixed check of integ_path (d_cosim, kit inverters, tt) stopped with "Timestep too small" at a
reference edge breakpoint (970 ns, on a dac_bridge branch) when the maximum step was 20 ps. The same
deck ran through with a maximum step of 10, 15, 25 and 40 ps and with the default, and with the
Verilog replaced by d_buffer gates it also ran through at 20 ps, so the failure comes from the way
d_cosim truncates the timestep close to a source breakpoint. We use a 10 ps maximum step in that deck.
A deck that reaches the same message at a reference edge should first try a different maximum step.
