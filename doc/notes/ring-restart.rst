Ring: frequency error after a restart
=====================================

When en rises the first p[0] edge comes 0.36 ns later at tt, but the first period is 18% short
and the ring is still 5% fast after seven cycles, so over 16 cycles the edges arrive about 1 ns
early (band 10, DAC at 30%, schematic, tt). While stopped the header drain rises to vdd and the
header leaves saturation, and when the rail switch closes the change of its gate charge pulls
idac down by about 57 mV, which then recovers with a time constant of about 5 ns. A larger idac
capacitor does not help, because the integrated error depends only on the charge step and the
diode's transconductance.

Fix
---

The fix below is in the product ring together with the bands in equal ratios (see the note Ring:
bands in equal ratios). It was first built on the third re-band attempt, whose figures follow.

While the ring is stopped, a second switch of the rail switch's size now steers the header
current into a dummy load, a 48 um NMOS diode that sits within about 0.1 V of the running rail
between 0.7 and 3.3 mA at tt. The header drain therefore stays near its running voltage and the
header stays in saturation. Its gate comes from a second inverter after en_n, so both switches
conduct for one gate delay at a restart and the header current is never interrupted.

Result
------

The ring bench now stops the ring after 60 ns, restarts it at 100 ns with the divider released at
the same instant (N = 16, the band and code that put 800 MHz mid-band), and fits a line through
the 4th to 11th feedback edges. The error is the first feedback edge minus that line, positive
when late.

======  ====  =====  ==============  ==================================
Corner  Band  Code   First edge      Run
======  ====  =====  ==============  ==================================
tt      11    2183   +56.5 ps        ring bench, schematic
ss      14    2470   +71.8 ps        ring bench, schematic
ff      9     1236   +9.3 ps         ring bench, schematic
======  ====  =====  ==============  ==================================

The error is more than ten times smaller than before the fix, but at tt and ss it is still outside
the 50 ps that the plan asks for. At tt the first period after the restart is 48 ps short of the
settled 19.895 ns and the next one 7 ps short.

A probe of the same ss run shows that the header is no longer the cause. idac moves by less than
1 mV through the stop and the restart, and vh sits at 1.14 V while stopped against 1.21 V running.
The rail is. While stopped, vr falls from 1.12 V to 0.37 V. We have not traced the path device by
device, but the likely one is the stages whose PMOS devices drive p[0] and p[1] against the hold
transistors. At the restart the rail recharges in about 1.5 ns, and the ring's first cycles run
from a low rail. The next step is a hold that draws no current from vr, or a rail held at its
running voltage while stopped.

Start latency
-------------

The model bench now runs the same restart at each corner at the band and code that hold N = 16,
and starts every relock of the sequence model from the error of the first edge that the PFD
compares, the counter's second edge, against one feedback period after the release. That error
holds the ring's start latency, its first cycles and the counter's delay.

======  ===============================  ===========================  ==============================
Corner  Compared edge, product ring      First edge against the line  Run
======  ===============================  ===========================  ==============================
tt      +786 ps                          +974 ps                      model bench, schematic
ss      +2549 ps                         +723 ps                      model bench, schematic
ff      +1957 ps                         +712 ps                      model bench, schematic
======  ===============================  ===========================  ==============================

With the dummy load above added to the product ring alone (its bands unchanged), the first edge
against the line fell to +33 ps at ff, and the compared edge came 1794 ps late against 1957 ps
without it (model bench, ff, schematic). The latency of the start, not the header, sets the error,
and the dummy load went into the product only with the new bands. The frequency runs of the logic read the PFD word,
which saturates at 280 ps, so a restart must land within a few LSB of the reference edge. The next
step is a release of ring and counter ahead of the reference edge by the measured latency, or a
first run that reads the latency and takes it off. The logic now does the latter: an 8-bit word, and every
run takes off the word at its baseline edge (logic-relock-restart.rst).
