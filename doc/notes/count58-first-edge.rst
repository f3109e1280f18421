count58: first feedback edge after reset
========================================

The first version clocked the counter on rising clk through two inverters and drove fb from two inverters behind a TSPC output flop. With the clock running and rstb released at 16 phases of the clock, the schematic at ss (700 MHz) put the first fb rising edge up to 656 ps past one clock period, and a later version with a separate output flop gave a first period of N + 1 clocks whenever the release fell in a window where the output flop caught the first edge and the counter's own first flop did not. The slow part was clk to fb (423 ps) plus the reset release path through two inverters, a NAND and a stack of three PMOS. We now clock on the falling clk edge through one inverter, let the first counter stage itself be the output flop (reset to 1, its fast falling edge gives the fb rising edge), and release that stage through NMOS devices. The same sweep now gives at most 309 ps at ss, 230 ps at tt and 177 ps at ff past one period, with the right count in every period.
