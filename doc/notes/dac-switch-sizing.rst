DAC steering switches
=====================

With one switch size for every main bit (W 1 um, W 2 um for the two top bits), the schematic code
sweep at tt gave a 127 to 128 step of only 0.45 LSB. The switch gates sit at vdd while their
sources ride near 1 V, so body effect leaves them in saturation, and the MSB's switch dropped its
tail lower than the small bits did. Channel-length modulation of the L 4 current sources then took
about 0.4% off the MSB current. The switches are now unit devices repeated with the bit weight
(mult = 2^k), which puts every tail at the same voltage, and the same sweep gives every main step
between 0.999 and 1.002 LSB.
