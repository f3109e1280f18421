Preset code off by the DAC's nonlinearity
=========================================

The first closed-loop runs on transistors sat at about -200 ps for their whole length. The preset
code came from a quadratic through main codes 64, 128 and 192 of the chosen band, but the DAC's
steps differ across its main carries, and at the interpolated code the ring ran at 801.4 MHz instead
of 800 MHz (tuning and first-edge runs of the loop bench, tt, schematic). The proportional path carries such an
offset as a static phase error of some 200 ps, and the integral path took it out too slowly to lock
within the run. The loop bench now reads the frequency again 1.5 main codes either side of the first
estimate and interpolates between those two.
