Ring bench: cost of the range and divider runs
==============================================

The ring bench now enables the ring from the operating point and starts it from r0 and r1 held
low by an initial condition, the state that its stop circuit holds. Band, code and N (16) are
static, and the divider is released at 5 ns. Every one of the 32 band and code settings still
gets its own operating point and its own transient of 30 ns, but all of them run in one ngspice
process, which alters the band and code sources between transients (RING_BENCH_JOBS processes
share the settings). The frequency is the mean over the ph0 rising edges from 18 to 30 ns, and a
setting fails when the window from 6 to 18 ns differs from it by more than 0.2%. tuning.csv holds
both windows. The range runs use a maximum step of 12 ps.

The divider has one run at the slowest and one at the fastest setting of the table. The counter
is released and reset once for each N in turn (10, 12, 14, 16), with the select lines changed in
the middle of each 2 ns reset. Each N runs for three feedback periods and five ring clocks after
its release, and its periods are counted from the second feedback edge after the release to the
last one before the reset, so every N is still counted over two periods at each end. The old
divider runs counted while the ring still ran fast after its enable, and these count at the
settled clock of each end.

The restart run is gone from this bench. The model bench runs the same deck at each corner and
prints the first edge against the settled line as restart_transient_ps, which is what
restart_error_ps gave, at the band and mid code that hold N = 16.

Cause
-----

At tt the bench took 1406 s of CPU (build/ring-tt-before, two runs at a time). By the time of
each run, the 32 range runs took 1064 s, the eight divider runs 257 s and the restart 102 s.
Each ngspice process also spent about 9 s reading its deck, which holds 117921 lines with the
kit's models (6.8 s of it expanding subcircuits and parameters), so the 41 processes spent some
370 s before their first time point. The range runs lasted 72 ns because the enable kicks idac
down through the header and the ring takes 7 to 11 ns to recover (see the note Ring bench: range
pass read before the ring had settled).

Settling from the held start
----------------------------

With the ring enabled from the operating point idac holds its value to 0.1 mV, and the ring
settles within a few ns. Scratch runs with the sign-off header of the corner and a 12 ps step, in
12 ns windows named by their start (MHz):

========================  =======  =======  =======  =======  =======  =======
Setting                   0 ns     4 ns     8 ns     12 ns    18 ns    56 ns
========================  =======  =======  =======  =======  =======  =======
ss, band 0, code 0        376.68   384.76   385.14   385.27   385.29   385.31
tt, band 15, code 4095    885.81   895.27   895.60   895.68   895.70   895.67
ff, band 15, code 4095    1043.08  1051.28  1051.50  1051.54  1051.56  1051.47
========================  =======  =======  =======  =======  =======  =======

Band 0 at code 0 (ss), the slowest setting, is within 0.05% of its settled frequency from 8 ns
on, and the top setting at tt and ff from 8 ns and 4 ns. In the bench runs below, the 6 to 18 ns
window of every one of the 32 settings lies within 0.03% of its 18 to 30 ns reading at tt and ff
and within 0.09% at ss (band 2, top code), against the 0.2% that the bench refuses.

Step
----

The 24 ps step of the loop decks reads the ring slow, by up to 0.13% at tt in the middle bands
and 0.12% at ss at the top setting, and near 900 MHz a 12 ns window also wanders by 0.04% with the
place of the step grid on the ring's edges. Two settings with 24, 12 and 6 ps (MHz):

======================  =======  =======  =======
Setting                 24 ps    12 ps    6 ps
======================  =======  =======  =======
tt, band 11, code 0     704.53   705.41   705.59
ss, band 15, code 4095  758.27   759.17   759.43
======================  =======  =======  =======

The 24 ps column is the bench before the change, the 12 ps column the first version of the new
one (commit ebefa86, read from 20 to 32 ns, build/ring-C-after), and the 6 ps column a scratch run
from the held start read from 20 to 32 ns. The error falls a little faster than the square of the
step, so 12 ps leaves about 0.03% and 6 ps less than 0.01%. A 6 ps range run would cost more than the
whole bench before the change, so the bench uses 12 ps. With the old enable start and 12 ps, band
11 at code 0 (tt) settles to 705.40 MHz between 64 and 116 ns, within 0.002% of the new reading,
so the held start itself moves no reading. The divider runs keep 24 ps, because they count edges.

Scratch runs outside sign-off must use the run folder's spice/.spiceinit (ngbehavior=hsa). The
same range deck without it read band 0 at code 0 (tt) 0.45% lower.

Results
-------

Schematic, ``signoff sim signoff/poiseclk.toml ring --corner C --out build/ring-C-before`` (or
``-after2``) ``-j 1``. Before: commit cd1d751, with RING_BENCH_JOBS=2 at tt and 1 at ss and ff.
After: commit 7e88e2c, RING_BENCH_JOBS=1. CPU is the bench's ring_cpu_s, time points are the
data rows of every transient, and the largest change is over the 32 frequencies of tuning.csv.

======  ======  ===========  ============  ===========  =============  ========  ===========  ===============
Corner  Run     f_low (MHz)  f_high (MHz)  overlap (%)  div_miscounts  CPU (s)   Time points  Largest change
======  ======  ===========  ============  ===========  =============  ========  ===========  ===============
tt      before  444.353      895.686       64.243       0              1406.4    167677
tt      after   444.305      895.699       64.280       0              610.2     111619       +0.124% (11, 0)
ss      before  385.342      758.275       63.650       0              1053.1    150610
ss      after   385.291      759.161       63.629       0              588.3     112195       +0.117% (15, 4095)
ff      before  517.626      1051.298      65.242       0              1611.1    205262
ff      after   517.529      1051.564      65.187       0              718.8     117221       +0.171% (14, 0)
======  ======  ===========  ============  ===========  =============  ========  ===========  ===============

The CPU falls by 57% at tt, 44% at ss and 55% at ff. At tt the range runs took 415 s and the
two divider runs 195 s. f_low moves by at most 0.019%, and overlap_pct by at most 0.06 points.
f_high moves by 0.025% or less at tt and ff but by 0.12% at ss, and the middle bands by up to
0.17% at ff, because the step is half as long. No row changes its verdict, so range_high is
still missed at ss and range_low at ff.
