Ring: bands in equal ratios
===========================

The ring's bands now step in roughly equal ratios. Binary legs on their own add equal currents,
so the two upper band bits set the header's gain instead. The header diode is made of 1 um
fingers (L 1, lvt) in four groups: 12 always on, 7 switched off by band[2], 18 switched off by
band[3] and 11 switched off by either. The diode is therefore 48, 30, 19 or 12 fingers wide
against the header's 400 fingers of the same size, which mirror 8.3, 13.3, 21 or 33 times the
diode current. Each group of four bands sits about 1.6 times above the one below. Each switch is
a PMOS (W 8, L 0.15) between the group's drains and idac, and the group that either bit turns off
has two in series. At the top of band 3 at tt one switch drops 51 mV and two drop 61 mV (DC run
with the ring stopped, schematic, scratch deck).

The legs fill a group in four steps: 28 devices of L 2 always on, plus 4 on band[0] and 8 on
band[1], each device carrying 1.8 uA. The replica that makes iband copies only the legs (half
scale, then 2:1), so iband is 12.6 to 18 uA and the DAC still spans about 30% of the current in
every band. The pump copy is 20 header fingers on the header's gate, so ipump is exactly a
twentieth of the header current in every band and the loop's k = Ip/Iring does not move from band
to band. Everything else (steered legs, hold devices, latch strength, lvt core, the proportional
leg and the filtered ibias line) is as before.

Restart dummy load
------------------

While the ring is stopped, a second PMOS switch of the rail switch's size (3 x 80 um) steers the
header current into a dummy NMOS diode (48 um, L 0.15). Its gate, en_b, comes one inverter after
en_n, so at a restart both switches conduct for one gate delay and the header current is never
interrupted. With the ring stopped, a DC run at tt (schematic, scratch deck) put vh at 0.98 to
1.15 V and the dummy node at 0.75 to 0.94 V from band 0 at code 0 to band 15 at the top code.
idac then spans 0.83 to 1.19 V, wider than the 0.90 to 1.10 V of the linear ring, because the
diode's current density now changes by a factor of 5.7 across the bands.

Results
-------

The figures below are from the ring bench on the schematic with wire loads, at commit 3c42763
(``signoff sim signoff/poiseclk.toml ring --corner C -j 1``).

======  ==================  =============  ==================  ==============  ==============
Corner  Range (MHz)         Least overlap  Divider miscounts   CPU (s)         Run folder
======  ==================  =============  ==================  ==============  ==============
tt      342.09 to 1047.2    52.25%         0                   598.1           build/ring_tt2
ss      296.12 to 861.56    50.76%         0                   582.8           build/ring_ss2
ff      402.33 to 1247.2    53.63%         0                   743.6           build/ring_ff1
======  ==================  =============  ==================  ==============  ==============

Band steps are 1.054 to 1.086 at tt. The DAC spans 18.7% of band 0 and 13.4% of band 15 at tt
in frequency, because the ring's slope of frequency against current falls toward the top.

The bands and codes near each target follow. The code is read off a power law through each band's
two ends, the band is the one that puts the target nearest mid code, and the other bands that
hold the target are in parentheses.

======  ====================  ====================  ====================  ====================
Corner  500 MHz               600 MHz               700 MHz               800 MHz
======  ====================  ====================  ====================  ====================
tt      4 at 2145 (3, 5)      7 at 1520 (6, 8)      9 at 2176 (10)        11 at 2568 (12)
ss      6 at 2152 (5, 7)      9 at 2122 (10)        12 at 1844 (11)       14 at 2630 (15)
ff      2 at 1579 (1, 3)      4 at 2907 (5)         7 at 1595 (6, 8)      9 at 1652 (8, 10)
======  ====================  ====================  ====================  ====================

The phases bench starts from the 800 MHz settings of this table. Without mismatch the first run
read 801.07 MHz at tt, 802.12 MHz at ss and 800.98 MHz at ff, and the spacing came to 0.0077,
0.058 and 0.0070 degrees (build/phases_tt1, build/phases_ss1, build/phases_ff1, schematic, commit
8bbf742). Over 30 seeds the spacing's mean plus three sigma was 2.47 degrees at tt. The tuning
model of the deck now steps bands by a ratio of exp(0.072) instead of adding equal steps.

Loop at ss
----------

The model bench at ss (build/model_ss2, schematic, commit 30e89cf) chose band 15 at mid code for N
= 16, which runs at 819.2 MHz with alpha = 0.41. The bandwidth there is 2.18 MHz, the lowest over
N, against 3.06 MHz at N = 10 (band 7, alpha 0.56). The pump mirror therefore needs no extra
fingers in the upper bands, and k stays at 0.192 to 0.199 over N. At the same run the restart's
compared edge came 2668 ps late and the first edge 112 ps off the settled line (the product ring
before this change gave 2549 and 723 ps in the model bench at ss). The bias started within 377 ns.

Loop and noise at tt
--------------------

The model bench at tt (build/model_tt2, schematic, the sources of commit 8bbf742) chose band 12 at
mid code for N = 16, which runs at 830.9 MHz with alpha = 0.56 and a bandwidth of 2.90 MHz (3.36
MHz at N = 10). The restart's compared edge came 1871 ps late and the first edge 117 ps off the
settled line. The sequence model gave 4.9 us for lock and 0.72 us for relock.

The injected ISF of the ring's kicks gives Gamma-dc 0.1085 and Gamma-rms 0.188, as for the linear
ring (0.109 and 0.188), because the stages are unchanged. We did not resize them for rise and fall
symmetry, so Gamma-dc is still open.

Jitter rose to 10.38 ps (10.30 ps of it from the bias), against 8.66 ps for the linear ring in the
model bench at commit c96b6ec. At band 12 the band current comes from 28 leg devices through a 33:1
mirror, where the linear ring used about 42 devices through 20:1, so the relative noise of the band
current is higher by roughly the square root of that ratio. A scratch .noise run of the same deck
with 2 um diode and header fingers lowered the noise at idac by 4%, but raised the header's gm/Id
from 4.58 to 6.37 per V, which made the relative noise worse, so the fingers stay at 1 um. Bands
with both lower band bits set run 40 leg devices and should be quieter, which we have not run.

Closed loop
-----------

The loop bench at tt (build/loop_tt1, schematic, the sources of commit 8bbf742, 1511 s of CPU)
preset band 12 at code 1081 and locked in 14 cycles, with a static phase of -10.4 ps, a reference
spur of -66.6 dBc and 11.87 mW. This is the closed loop that the third re-band attempt lost. The
loop gain read on transistors was 0.145 against the model's 0.185, so the phase step error came to
21.44% against the 20% limit (the frequency step error was 7.41%). The preset code sits at main
code 67, near the low end of the window that the logic accepts, because the search keeps the
highest band whose mid code runs below 33/32 of the target.

At ss (build/loop_ss1, 1143 s of CPU) the loop bench preset band 14 at code 2548 and locked in 13
cycles, with -15.3 ps of static phase, -66.4 dBc and 12.19 mW. The loop gain read 0.114 against
the model's 0.133, and the step errors were 28.77% (phase) and 23.64% (frequency). The loop bench
was not run at ff on this ring.

Model bench at ff
-----------------

At ff (build/model_ff1, schematic, the sources of commit 8bbf742) the bandwidth is 3.43 to
3.68 MHz, N = 16 runs in band 9 at mid code (809.0 MHz, alpha 0.58), and the sequence model gave
4.88 us for lock and 0.74 us for relock. The restart's compared edge came 2945 ps late, with the
first edge 3 ps early against the settled line, so at ff the whole error is the start latency.

Attempts
--------

The ring bench read band 0 at code 0 at ss (296 MHz) over a 12 ns window, which held only three
rising edges, and the run stopped (build/ring_ss1). The window is now 14 ns from 20 ns, which
holds four edges down to 286 MHz. The model bench's band map failed the same way at ss
(build/model_ss1, six edges in the last 18 ns of the first window), so the map now reads its
first window from 60 ns, after the creep that follows the enable.

At tt the model bench then failed in its gate noise run (build/model_tt1). With the ring stopped
its rail has no DC path but the held stages, and sits near 0.07 V. The deck's own operating point
converged, but the one that .noise solves for itself failed gmin and source stepping and fell back
to a transient, which the bench refuses. The noise deck now gives a nodeset of 0.07 V on the rail,
and the operating point converges at once.

Open
----

The top at ss is 862 MHz against the plan's 1 GHz, and the extracted ring will run at 0.45 to
0.8 of the schematic. Reaching 1 GHz needs a stronger core against its loads, which was not tried
here. While the ring is stopped the rail still falls, because the holds on p[0] and p[1] fight the
stages that drive those nodes, so the first cycles after a restart run from a low rail.
