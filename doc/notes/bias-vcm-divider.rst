vcm divider
===========

The first divider, with equal resistors and a W 8 um header and W 3 um footer, put vcm at 0.497 x
vdd at tt and at 0.846 V with the slow models at 1.71 V and -40 C, below the 0.85 V floor. The
header dropped more than the footer. Both switches were widened and the header made wider still (W
28 um against W 6 um) until the two drops are equal, and vcm now sits at 0.5001 x vdd at tt. The
same run showed vcm floating at 1.72 V while en was low, which made the start-up time depend on
leakage. A small NMOS now holds vcm at vss while the block is off.
