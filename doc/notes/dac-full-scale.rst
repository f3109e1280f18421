DAC full-scale ratio
====================

A 425-atom reference diode against the 510 atoms of the main section should give a full scale of
1.2 x I(iref), but the schematic sweep at tt with 80 uA read 1.229. The diode's drain sits at its
gate voltage (about 0.66 V) while the tails sit near 1.05 V, and the L 4 sources still gain about
2.4% over that difference. The diode now has 435 atoms, which gives 1.201 at tt and 1.193 to 1.213
over the corners and a reference of 40 to 120 uA.
