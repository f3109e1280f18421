Ring: tuning range short of the corner targets
==============================================

The schematic covers 466 to 908 MHz at tt (band 0 with the DAC at zero, band 15 with it at
30%), but only 420 to 782 MHz at ss (1.71 V, 105 C) and 514 to 1043 MHz at ff (1.89 V, -40 C).
The 400 MHz at ff and 1 GHz at ss asked of the schematic in the Blocks section of the poiseclk
architecture are not met, and 500 to 800 MHz misses by about 3% at both of those corners. The
cause is the tuning slope, which is only 0.58 at 800 MHz because vr and the crossover current
both rise with the rail current. The 3.5:1 range of band plus DAC current becomes 3.0:1 of rail
current once the proportional leg's static current is added, and about 1.95:1 in frequency.
These figures come from the schematic in a scratch testbench (ideal 20 uA bias, ideal DAC sink,
two buffer-sized inverters with 50 fF on each node), so a bias current that rises with
temperature would move the hot corner up.
