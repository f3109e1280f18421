Ring: header device and rail switch headroom
============================================

A regular-Vt PMOS header diode (10 um, L 1) needed 1.38 V of gate drive at 50 uA, which put
idac near 0.4 V and far outside the DAC's output range. The header, its diode and the pump copy
use pfet_01v8_lvt instead, which puts idac between 0.90 and 1.10 V at tt. The first rail switch
(one 80 um PMOS) dropped 0.25 V at 2.3 mA and pushed the header toward triode at ss, so it is
now three times that width and drops about 0.12 V at the top of the range (schematic, scratch
testbench, tt).
