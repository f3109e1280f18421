DAC full-scale ratio
====================

The main section holds 510 atoms and the reference diode 408, which gives a full scale of
1.198 x I(iref) at tt. The first cell used 435 diode atoms for the same ratio, with L 4 atoms
whose drains sat near 1.05 V against the diode's 0.66 V. The atoms are now L 12 and their
drains sit at the cascode's source (about 0.54 V at tt, 0.50 V at ss), below the diode's gate
voltage, so the diode lost 27 atoms.

Channel-length modulation still sets how far the ratio moves over the corners, because the tails
and the diode do not sit at one drain voltage. The dac_step deck read 1.198 at tt, 1.138 at ss
and 1.225 at ff with 80 uA of reference (schematic, one run each, no mismatch), where the first
cell held 1.193 to 1.213. A cascode on the reference diode, biased from vcas, would put its
drain at the tails' voltage and take most of that spread out.
