Ring: frequency error after a restart
=====================================

When en rises the first p[0] edge comes 0.36 ns later at tt, but the first period is 18% short
and the ring is still 5% fast after seven cycles, so over 16 cycles the edges arrive about 1 ns
early (band 10, DAC at 30%, schematic, tt). While stopped the header drain rises to vdd and the
header leaves saturation, and when the rail switch closes the change of its gate charge pulls
idac down by about 57 mV, which then recovers with a time constant of about 5 ns. This is not
fixed in this version of the cell. A larger idac capacitor does not help, because the
integrated error depends only on the charge step and the diode's transconductance.
