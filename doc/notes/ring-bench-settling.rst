Ring bench: range pass read before the ring had settled
=======================================================

The ring bench now runs each of the 32 band and code settings in a transient of its own. Band,
code and N (16) are static from the operating point, the ring is enabled at 1 ns and the divider
is released at 5 ns. The frequency is the mean over the ph0 rising edges from 60 to 72 ns. A
setting fails the bench when fewer than four edges fall in that window, or when the window from
48 to 60 ns differs from it by more than 0.2%, which would mean that the ring is still settling.
The divider has runs of its own at the slowest and the fastest setting for each N, and counts the
ring edges in each feedback period from the counter's second edge after its release. All runs go
side by side, RING_BENCH_JOBS at a time (2 by default). The restart run is unchanged.

Cause
-----

The bench used to step one transient of 1.65 us through the 32 settings, 50 ns each, and read
each one from 15 ns after its step to the end of its window. A band or code step moves idac and
the DAC's reference, and the ring had not settled by the end of the window. Band 8 in the run
before the change shows it, in 5 ns windows named by their start after the step (MHz):

=====================  ======  ======  ======  ======  ======  =================
Setting                10 ns   20 ns   30 ns   40 ns   45 ns   settled (own run)
=====================  ======  ======  ======  ======  ======  =================
band 8, code 0         665.25  648.76  644.80  643.89  643.67  643.52
band 8, code 4095      711.02  737.81  745.09  746.83  747.37  748.44
=====================  ======  ======  ======  ======  ======  =================

So every code 0 read high and every top code read low, by -1.0% to +1.7% at tt, and the band
overlap read low (56.6% against 64.2% at tt). The largest difference is at band 1 and the top code
at every corner: 1.68% at tt, 2.01% at ss and 1.29% at ff. The first setting was read 15 to 50 ns
after the ring's enable and came out 0.9% high, which moved f_low.

Settling after the enable
-------------------------

From a static setting the ring runs 9% to 12% fast in its first 10 ns, because the enable kicks
idac down, and it recovers with a time constant of about 7 ns at band 8 and 9 to 11 ns at band 0,
code 0. Relative to the 60 to 72 ns window, the 48 to 60 ns window reads at most 0.055% high at
tt and 0.064% high at ss, both at band 0 and code 0, and the 36 to 48 ns window 0.23% and 0.34%.
Band 0 at code 0 run to 150 ns (scratch runs with the sign-off header of the corner) settles to
385.21 MHz at ss and 517.51 MHz at ff, within 0.04% of what the 60 to 72 ns window gives.

To check the short runs against a settled long pass, the old range pass was run once more at tt
with 150 ns windows, each read from 100 ns after its step (scratch run, 4.95 us, 1401 s of CPU).
Every one of the 32 frequencies of the new bench lies within 0.087% of it (band 14 at the top
code), while the old 50 ns windows differ from it by up to 1.68% (band 1 at the top code).

Divider's first period
----------------------

At ss the first version of the new bench (commit a26870c) counted N - 1 in the first feedback
period at the fast end, for every N, which gave div_miscounts = 4. The counter's first edge after
the release comes about 0.3 ns later than the settled ones (12.79 ns to the second edge against
13.13 ns for the next period, N = 10), so the ring edge next to it fell before it. That latency is
the restart run's figure, and the periods after it hold N ring edges, so the count now starts at
the second edge. The run before the change released the divider only once, 25 ns into the pass, and
happened not to show it.

Results
-------

Schematic, ``signoff sim signoff/poiseclk.toml ring --corner C --out build/... -j 1`` with
RING_BENCH_JOBS=2 unless marked. Before: commit 506821f. After: commit ef90a0a. CPU is the bench's
ring_cpu_s, wall is the whole command.

======  ======  ===========  ============  ===========  ==============  ==============  ========  =====================
Corner  Run     f_low (MHz)  f_high (MHz)  overlap (%)  div_miscounts   restart (ps)    CPU (s)   wall
======  ======  ===========  ============  ===========  ==============  ==============  ========  =====================
tt      before  448.42       891.39        56.58        0               +1001.6         1120.5    14:27
tt      after   444.35       895.69        64.24        0               +995.3          1010.3    8:34
ss      before  390.32       753.54        55.89        0               +681.6          795.7     13:19 (one at a time)
ss      after   385.34       758.27        63.65        0               +681.6          753.5     6:31
ff      before  520.92       1047.86       60.05        0               +925.3          1591.0    26:36 (one at a time)
ff      after   517.63       1051.30       65.24        0               +922.7          1353.5    11:40
======  ======  ===========  ============  ===========  ==============  ==============  ========  =====================

The before runs at ss and ff had RING_BENCH_JOBS=1, so their wall time is close to their CPU time.
The restart moves a little at tt and ff because its code is read off the new table. The 32 runs of
72 ns cost more than the old 1.65 us pass (about 2.3 us of transient in all), so the saving comes
from the divider, whose eight short runs replace four passes over every band that holds its N, and
from running everything side by side. Each range run keeps at least 59 time points per ring cycle
(band 15 at the top code, tt) and 63 at ff.