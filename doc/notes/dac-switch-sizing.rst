DAC steering switches
=====================

With one switch size for every main bit (W 1 um, W 2 um for the two top bits), the schematic code
sweep at tt gave a 127 to 128 step of only 0.45 LSB. The switch gates sit at vdd while their
sources ride near 1 V, so body effect leaves them in saturation, and the MSB's switch dropped its
tail lower than the small bits did. Channel-length modulation of the L 4 current sources then took
about 0.4% off the MSB current. The switches are unit devices repeated with the weight they
carry (one W 0.42 um unit per main step, 16 for a unary segment), which puts every tail at the
same voltage. The switches now drain into the cascodes' sources near 0.5 V, so they sit deep in
triode, and the dac_step deck gives every carry step between 0.997 and 1.003 main steps at tt, ss
and ff without mismatch.
