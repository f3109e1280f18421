tdc: lap count glitch
=====================

At some delays the word reads ten too high (15 for a delay that gives 5 on either side, at tt and
ss, tdc bench at commits ac9d155 and 5f0aee0, schematic). The ring stops in whatever state it is in, so s0
can freeze part way through a step, and then tap0, the clock of the lap counter's first TSPC
toggle, sits near mid-rail until the window closes. A dynamic toggle with its clock at mid-rail
leaks both ways and can step once more than s0 did. The fix is not made. The counter's clock wants
a regenerative stage (a Schmitt trigger or a latch on s0) that settles to one level whatever the
stop leaves, so that tap0 and the lap count always agree.
