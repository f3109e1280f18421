tdc: lap count glitch
=====================

At some delays the word read ten too high (15 at 487.5 ps, between two points that gave 5 and 6,
at tt and ss, tdc bench at commit 43ff1bb, schematic). The ring stops in whatever state it is in,
so s0 can freeze part way through a step, and tap0, the clock of the lap counter's first TSPC
toggle, then sat near mid-rail until the window closed. A dynamic toggle with its clock at
mid-rail leaks both ways and stepped once more than s0 did. The second inverter after s0 is now a
Schmitt stage, which settles to one level whatever the stop leaves, so tap0 and the lap count
agree. The Schmitt stage follows the plain reader, so the load on s0 stays that of the other ring
nodes (a Schmitt reader on s0 itself moved the count at trim 25 from 200 to 194). The bench also
drops the first window of each deck, which starts from the operating point and once read 5 where
the next point read 4.
