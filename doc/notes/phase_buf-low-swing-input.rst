Phase buffer: low-swing ring input
==================================

The first buffer (two inverters, 1/2 um into 5/12 um) never switched with the ring in place,
because the ring nodes only swing from 0 V to the rail vr (0.75 to 1.1 V), and a 1.0 V high level
leaves the input PMOS on. We tried a skewed first stage (lvt NMOS, weak PMOS). It switched at tt,
ss and ff near 800 MHz, but its fixed threshold does not follow vr, so the duty cycle reached
59% at the bottom band with vr at 0.75 V (ff, 1.71 V, 105 C). The buffer now couples the ring node
through a 34 fF MIM capacitor into an inverter that a 100 kOhm res_high_po self-biases at its
own trip point. The crossing then follows the mean of the ring waveform, and the duty cycle stayed
within 47 to 51% from 372 MHz to 1.04 GHz over all of these corners (schematic, scratch testbench
with the ring cell, two buffers and 4 fF on every node). After en rises the coupled node takes about five
ring cycles to settle, and the first output pulse is high for up to 71% of its period.

The phase buffer's stages were later enlarged against mismatch (see the note "Phases: spacing
under mismatch"). The duty-cycle figures above belong to the old sizes, which the clock buffer and
its dummies keep.
