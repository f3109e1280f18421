Ring bench: cost of the range and divider runs
==============================================

The ring bench now enables the ring from the operating point and starts it from r0 and r1 held
low by an initial condition, the state that its stop circuit holds. Band and code are static.
Every one of the 32 band and code settings still gets its own operating point and its own
transient of 34 ns, but all of them run in one ngspice process, which alters the band and code
sources between transients (RING_BENCH_JOBS processes share the settings). The frequency is the
mean over the ph0 rising edges from 20 to 34 ns, and a setting fails when the window from 6 to 20
ns differs from it by more than 0.2%. tuning.csv holds both windows. The range runs use a maximum
step of 12 ps. They carry div2's input inverter in place of the divider, and every run of the
bench uses the KLU solver (see Divider input, KLU and the slow divider run).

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

Divider input, KLU and the slow divider run
-------------------------------------------

The range runs read ph0 alone, but the divider ran in them from its release at 5 ns, and its 117
devices switched at every ring cycle (div2 at the ring's rate, the counter at half of it). clk now
drives div2's input inverter with 10 fF for the gates that it drives (DIVIDER_INPUT), so the clock
buffer still sees the divider's own first stage, and the range runs have no counter controls.
Every run of the bench uses the KLU solver. The divider runs keep the whole divider and the 24 ps
step, and the run at the slowest setting takes a truncation tolerance (trtol) of 20 in place of 7.

Scratch runs of the range deck for one setting, 80 ns at 12 ps with the sign-off header of the
corner, ran side by side in pairs (/work/runs/ringc_scratch_C, old deck and input stage):

======================  ============  ================  ===========
Setting                 Divider (s)   Input stage (s)   Time points
======================  ============  ================  ===========
ss, band 0, code 0      31.5          19.5              6681, 6675
tt, band 0, code 0      29.2          20.9              6685, 6679
tt, band 15, code 4095  31.8          23.3              6700, 6696
ff, band 15, code 4095  41.7          27.8              8165, 7845
======================  ============  ================  ===========

The input stage takes 27% to 38% off a range run with the same time points. A scratch variant
that kept div2 whole and the counter's input inverter alone read the same as the input stage at
tt and within 18 ppm of it at ff, and took 26.5 and 30.0 s against 23.3 and 27.8 s. With KLU the range deck at tt (band 15, top code, 34 ns) gave the same reading to
nine digits, the same 2849 time points and 11698 iterations, and took 10.2 and 11.0 s against
11.2 and 14.3 s in two side-by-side pairs.

The divider runs count edges. At the slow end a feedback edge comes some 2 ns after a ring edge
and 0.8 ns or more ahead of the next, while at the fast end it comes 27 to 50 ps after one at ss,
so only the slow run gets a looser step control. Single runs at the slowest setting, with the
schedule and KLU of the bench (scratch, side by side in pairs):

=================================  ===================  ===================
Step control                       tt (points, iter.)   ff (points, iter.)
=================================  ===================  ===================
24 ps, trtol 7 (before)            29028, 127644        32573, 146998
period / 50, trtol 7               29443, 133692        32747, 155859
period / 50, trtol 12              19837, 100543        23788, 138360
period / 50, trtol 20              12764, 74372         21809, 262374
24 ps, trtol 20 (bench)            21990, 103231        19208, 106875
=================================  ===================  ===================

A longer step than 24 ps only adds rejected steps, and with trtol 20 it made the ff run take three
times the iterations of the tt one. With 24 ps and trtol 20 every period of every N still holds N
ring edges, and a feedback edge moves against the ring's by at most 3 ps (2014 to 2045 ps after a
ring edge at tt, 1691 to 1696 ps at ff, and at least 882 and 789 ps ahead of the next).

Scatter of the range figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range figures are deterministic, so their scatter is numerical. We measured it with the old
range deck at the two end settings by moving its time grid, which the divider's release at 5.0,
5.25, 5.5, 5.75 and 6.0 ns does (scratch runs in /work/runs/ringc_scratch_C/rel*):

======  ==========================  =========  ============================  =========
Corner  f_low (MHz)                 sigma      f_high (MHz)                  sigma
======  ==========================  =========  ============================  =========
tt      342.0899 to 342.0927        3.5 ppm    1047.1719 to 1047.1950        9.1 ppm
ss      296.1206 to 296.1252        6.2 ppm    861.5616 to 861.5645          1.4 ppm
ff      402.3174 to 402.3329        14 ppm     1247.0395 to 1247.2238        53 ppm
======  ==========================  =========  ============================  =========

Results
~~~~~~~

Schematic. Before: the CI run of commit 71772fb, whose ring script, decks and cells are those of
4036118. After: ``signoff sim signoff/poiseclk.toml ring --corner C --out
/work/runs/ringc_ring_C_final -j 1`` with RING_BENCH_JOBS=2 at commit d0fe3bb (later commits
change the script's comments and line breaks only). CPU is
ring_cpu_s; the CI run had eight benches on eight cores, and the after runs shared the machine
with other jobs (load 4 to 7).

======  ======  =====================  =======================  ===========  =============  =======  =====
Corner  Run     f_low (MHz)            f_high (MHz)             overlap (%)  div_miscounts  CPU (s)  wall
======  ======  =====================  =======================  ===========  =============  =======  =====
tt      before  342.0904               1047.1719                52.247       0              1196.4   17:26
tt      after   342.0899 (-1.5 ppm)    1047.1924 (+19.6 ppm)    52.245       0              532.4    4:52
ss      before  296.1241               861.5627                 50.760       0              1141.5   16:07
ss      after   296.1207 (-11.5 ppm)   861.5618 (-1.0 ppm)      50.756       0              661.0    6:23
ff      before  402.3329               1247.2238                53.627       0              1475.2   20:01
ff      after   402.3268 (-15.2 ppm)   1247.0583 (-132.7 ppm)   53.628       0              577.7    5:08
======  ======  =====================  =======================  ===========  =============  =======  =====

The CPU of the after runs moved with the load by half: the same range decks took 135 s a process
at ss in an earlier run of the same range decks (commit a09e434, /work/runs/ringc_ring_ss_after)
and 207 s here. The data rows of the transients do not depend on load (before from the CI run's
logs):

======  ============================  ============================  ============================
Corner  Range runs (before, after)    Slow divider (before, after)  Fast divider (before, after)
======  ============================  ============================  ============================
tt      91256, 91059                  24647, 21973                  10080, 10163
ss      91104, 90944                  25954, 25291                  10164, 10174
ff      95228, 94853                  24807, 18886                  10601, 10630
======  ============================  ============================  ============================

The input stage and KLU save on the cost of each iteration, not on the count of points.
At ss the slow run's 24 ps step is reached almost everywhere, so its tolerance saves little
there.

Every new f_low and f_high lies inside the range that the old deck gives over the five grid
placements above. Over the 32 settings of tuning.csv the changes are +1.5 ppm on average and 15.5 ppm rms at tt (at most +39.4 ppm, band 0 at the top code), -1.8 and 6.3 ppm at ss (at most -12.9 ppm) and -0.2 and 35.6 ppm at ff, where f_high is the largest change. band_overlap moves
by at most 0.004 points and div_miscounts stays 0.

For a comparison under one load the old bench (an export of commit 4036118) and the new one ran
side by side at tt with RING_BENCH_JOBS=1. The old bench took 813.4 s and the new one (commit
d0fe3bb) 601.9 s, 26% less (/work/runs/ringc_ring_tt_before3 and ringc_ring_tt_after3, load 7 to
11). The range runs, which ran at the same time, took 589.8 and 352.1 s (40% less). The new bench
finished first, so the old one's divider runs (158.8 and 64.7 s) ran on a lighter machine than
the new one's (151.0 and 98.8 s). Weighing the old bench's parts at tt by the range runs' 40% and
the slow divider run's 19% fewer iterations gives about 67% of its CPU, short of the 60% that was
aimed at. The remaining cost is the 32 range runs of 34 ns at 12 ps, whose step, settle and window
set the figures (see below), and the divider runs, whose step sets the counts.

What did not work
~~~~~~~~~~~~~~~~~

- A shorter settle. Read from the CI run's own range records, a window starting at 16 ns in place
  of 20 ns (a 30 ns run, 12% less) moves the 32 readings by -8 ppm on average at tt (at most 36),
  -27 ppm at ss (at most 61) and -7 ppm at ff (at most 76), because the ring still settles. f_high
  at ss would move by -48 ppm against its 1.4 ppm of scatter, and the window before it, from 4 to
  16 ns, reads up to 0.19% slow at ss against the 0.2% that the bench refuses. Starting at 12 or
  14 ns moves the readings further.
- A longer step or a looser tolerance for the fast divider run, which is where the counter can
  miscount. Neither was tried.
- xtrtol alone. It sets the tolerance only in decks with an XSPICE device, so the ring decks took
  the same 29443 points with xtrtol 7 and 14.
- Starting the divider runs with the range runs, which was not done. Their schedules come from
  the range table. At two jobs the wall is the range runs and then the slow divider run, which at
  ss took 173 s beside the fast run's 78 s. An even split of the same work over two jobs would
  save about a minute a corner, and the wall is already 5 to 6.5 minutes on the shared machine.
