tdc: trim authority
===================

As first drawn, the quantiser's count of one reference period moved only from 158 to 198 over the
whole trim range at tt (trim 0 to 63), so the LSB could not reach 100 ps. Each stage ran about
135 uA through a header whose drain node, wide and charged to the supply between steps, dumped its
charge into the ring node, so the edges were set by the inverters and their series gate switches
rather than by the bias current. Wider headers made it worse (184 to 204), because they hold more
charge. The fix widens the ring inverters (2 and 1 um) and the gate switches (4 and 2 um, which
load no ring node), cuts the reader PMOS to minimum, halves the reference current (RREF 120 um
long) and drops the always-on units from 24 to 12. At tt the count then runs 182 to 213 over trim
16 to 32 (tdc bench at commit 5f0aee0, schematic). The ring's top speed still sets the ss end, where
the search lands on trim 62 of 63, and the ff end does not reach down to 200 (202 at trim 0).
