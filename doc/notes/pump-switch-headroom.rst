pump: switch and mirror headroom
================================

The first pump, with W 2 um PMOS and W 1 um NMOS switches and a 6 x 4 um PMOS diode, gave 222 uA
up and 275 uA down for 75 uA into ipump instead of 300 uA (schematic, tt, vp 0.9 V). The PMOS at
L 1 um needs about 1.3 V of Vsg at that current, and the small switches dropped 0.7 V, so the PMOS
source ran in triode. The switches are now W 16 um and W 4 um, the PMOS diode is twelve fingers of
4 um and the NMOS diode four. The 1x NMOS leg into the PMOS diode still sees a lower drain voltage
than the diode, so the source has 49 fingers against the diode's 12, which brings up and down
within 1.8% of each other at every corner from 30 to 150 uA.
