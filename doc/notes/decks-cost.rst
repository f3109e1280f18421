Phases and bbpd benches: cost
=============================

The phases and bbpd benches run once for each of the 30 mismatch seeds at tt, and the phases bench
also runs once at each corner and again under the two planted faults. In the CI run they took up
to 31.7 and 18.7 CPU-minutes. Both now reach the same figures with fewer transient runs. The
phases bench keeps its 6 ps steps, its 34 ns settle and its window, and the bbpd bench keeps its
stimulus and its steps.

Phases
------

Every phase run is 41 ns at 6 ps steps (6854 time points and about 24,100 Newton iterations),
which cost 28 s of CPU, 22 s of that in the device models. Loading the netlist takes another
0.7 s, and the deck loaded it twice for every seed, because it set the band and code with
alterparam and reset. Half of the seeds (15 of 30) missed the 1% window at the preset and took a
second full run, so the 30 seeds and the nominal run came to 46 runs, or 1886 ns of phase run.

The first run is now also read from its third cycle (ph0's second to third rising edge, about
2.7 to 4 ns). That cycle runs fast by a ratio to the reading at 34 ns that hardly depends on the
seed or the code, so the deck keeps one ratio for each corner and picks it by the supply, as it
does the presets.

==========  ======================================  =========
Corner      Runs                                    Ratio
==========  ======================================  =========
tt          preset and 21 seeds                     1.0992 to 1.1010 (1.100 in the deck)
ff          preset, no mismatch                     1.111
ss          preset, no mismatch                     1.071
==========  ======================================  =========

At tt the early reading came within 0.07% of the reading at 34 ns for the preset and the 15 seeds
that ran on, and within 0.09% for six seeds that were retuned. Where the early reading is more
than 1.1% from 800 MHz, the run stops at 4.5 ns and the next run starts at the setting that the
tuning model gives from that reading. Otherwise the run goes on to 41 ns, and everything after
that is as before, including a second full run if the reading at 34 ns misses the 1% window. The
0.1% margin keeps the early reading from stopping a run that would have been measured as it
stood. The band and code now go onto their sources with alter, so the first run needs no reset.

The seeds that the early reading retunes now land within 0.16% of 800 MHz (798.8 to 800.9 MHz)
on codes up to 28 steps away from those of the old second runs, which came from a reading at
34 ns. A single code step moves a seed's figure by up to 0.012 deg (seed 7 at codes 3001, 3002 and
3003 gave 1.7933, 1.8054 and 1.8045 deg), so these seeds agree with the old bench to about that.
The seeds that ran on agree within 0.003 deg. Loading the netlist once in place of twice moves
the solution at the 1e-6 level, and the worst of 56 crossings picks that up.

==========  ===========  ===========  ========  ===========  ===========  ============  ===========
Run         Before MHz   Before deg   Runs      After MHz    After deg    Runs          Change deg
==========  ===========  ===========  ========  ===========  ===========  ============  ===========
nominal     800.31       0.0529       1         800.31       0.0544       1             +0.0015
seed 1      794.55       1.7920       1         794.55       1.7892       1             -0.0029
seed 2      805.78       0.7249       1         805.78       0.7250       1             +0.0001
seed 3      801.12       1.1453       1         801.12       1.1452       1             -0.0001
seed 4      802.29       1.1257       1         802.29       1.1252       1             -0.0005
seed 5      803.44       1.5727       1         803.44       1.5698       1             -0.0029
seed 6      804.75       1.4150       1         804.75       1.4150       1             +0.0000
seed 7      799.62       1.8076       2         799.48       1.8008       0.1 + 1       -0.0068
seed 8      800.28       1.3651       2         800.94       1.3656       0.1 + 1       +0.0006
seed 9      799.27       1.0711       2         799.03       1.0727       0.1 + 1       +0.0016
seed 10     801.91       1.2937       1         801.91       1.2937       1             +0.0000
seed 11     802.36       1.0520       1         802.36       1.0520       1             +0.0000
seed 12     799.56       1.6620       2         799.24       1.6483       0.1 + 1       -0.0137
seed 13     807.15       1.3649       1         807.15       1.3620       1             -0.0029
seed 14     799.66       2.0723       2         799.14       2.0739       0.1 + 1       +0.0016
seed 15     799.33       1.2855       2         799.35       1.2830       0.1 + 1       -0.0025
seed 16     806.72       1.5810       1         806.72       1.5784       1             -0.0025
seed 17     799.74       1.1766       2         799.59       1.1777       0.1 + 1       +0.0011
seed 18     800.12       1.8109       2         800.46       1.8127       0.1 + 1       +0.0018
seed 19     797.73       0.7852       1         797.73       0.7824       1             -0.0028
seed 20     800.28       0.9043       2         800.82       0.9047       0.1 + 1       +0.0004
seed 21     800.12       2.2129       2         799.35       2.2057       0.1 + 1       -0.0072
seed 22     799.39       1.4474       2         798.77       1.4492       0.1 + 1       +0.0018
seed 23     800.31       1.3087       2         799.74       1.3125       0.1 + 1       +0.0037
seed 24     800.52       1.2122       1         800.52       1.2122       1             +0.0000
seed 25     799.71       1.4296       2         799.41       1.4262       0.1 + 1       -0.0034
seed 26     798.89       1.6678       1         798.89       1.6649       1             -0.0029
seed 27     805.09       1.2470       1         805.09       1.2443       1             -0.0027
seed 28     799.43       1.0422       2         799.19       1.0389       0.1 + 1       -0.0033
seed 29     799.83       1.4120       2         799.67       1.4133       0.1 + 1       +0.0013
seed 30     805.63       1.8007       1         805.63       1.8006       1             -0.0001
==========  ===========  ===========  ========  ===========  ===========  ============  ===========

Runs (41 ns) counts full phase runs, and "0.1 + 1" is a run stopped at 4.5 ns and one full run.
Over the 30 seeds the mean is 1.3929 deg before and 1.3915 deg after, sigma 0.3566 and 0.3555
deg, so mean + 3 sigma went from 2.4627 to 2.4581 deg (row phase_spacing, at most 3 deg). Every
seed agrees within 0.014 deg. The phase run time came to 31 full runs and 15 stops at 4.5 ns,
1339 ns against 1886 ns (29% less).

At ff the early reading of the nominal run came to 808.4 MHz with the tt ratio, 1.05% fast, which
is why ff has its own ratio. At ss the deck ends as before with "Error: tuned
ring runs at 760.15 MHz at band 15 code 4095 which is more than 2 percent from 800 MHz", because the
preset is already the top of the range.

What did not work
~~~~~~~~~~~~~~~~~

Switching the code inside the first run, with alter at the early reading and the run going on,
would have saved the restart as well. With the old second run's code switched in at 10 ns the
figure moved by -0.039 to +0.024 deg on six retuned seeds, and at 4 ns by -0.030 to +0.005 deg.
The code step leaves its own drift in the window, which the figure reads as spacing error. The
KLU solver took 29.1 s against 30.1 s for one run, inside the spread of the machine's load,
because the time goes into the device models. A shorter settle would change the nominal figure,
which is mostly the ring's drift (see the note on the ring's drift in the window).

bbpd
----

The deck bisected a 400 ps bracket of source skew, with a run at each end and 13 bisections, 15
runs of 11.6 ns for each seed, down to 0.05 ps. The flip lay between -5.2 and 6.5 ps at the pins
over the 30 seeds. The pins differ from the source skew by the two paths' delays and the source
inverters' mismatch, which came to -0.2 ps for seed 1 and -2.5 ps for seed 5.

The search now starts on a 32 ps bracket from -16 to 16 ps at the source and bisects it eight
times, down to 0.125 ps. An end of the bracket is run only when no bisection has reached it, which
shows whether the bracket holds the flip. If it does not, the deck says so and starts again on the
400 ps bracket with twelve bisections, and if that holds no flip either, the deck stops with an
error as before. Each seed now takes 8 runs. The printed width (0.06 to 0.15 ps at the pins) is
wider than before, and the midpoint of each bracket is within 0.063 ps of the flip against 0.025
ps before, so the offsets agree within 0.1 ps.

======  ============  ===========  ============  ===========
Seed    Before (ps)   After (ps)   Width (ps)    Change (ps)
======  ============  ===========  ============  ===========
1       -0.965        -1.010       0.08          -0.045
2       0.440         0.470        0.12          +0.030
3       -2.095        -2.065       0.09          +0.030
4       -3.640        -3.655       0.13          -0.015
5       6.515         6.515        0.13          +0.000
6       -3.725        -3.735       0.13          -0.010
7       -2.780        -2.780       0.14          +0.000
8       -2.905        -2.825       0.11          +0.080
9       -3.930        -3.970       0.12          -0.040
10      -1.905        -1.940       0.06          -0.035
11      -4.175        -4.235       0.13          -0.060
12      -0.905        -0.935       0.11          -0.030
13      -4.245        -4.205       0.13          +0.040
14      -3.015        -2.965       0.11          +0.050
15      2.875         2.825        0.11          -0.050
16      -1.640        -1.655       0.15          -0.015
17      -4.155        -4.165       0.13          -0.010
18      2.145         2.205        0.13          +0.060
19      -3.185        -3.165       0.09          +0.020
20      2.355         2.295        0.13          -0.060
21      1.725         1.700        0.12          -0.025
22      0.585         0.575        0.13          -0.010
23      -5.155        -5.195       0.13          -0.040
24      -0.340        -0.370       0.12          -0.030
25      0.515         0.535        0.13          +0.020
26      -2.360        -2.275       0.15          +0.085
27      1.215         1.185        0.13          -0.030
28      -1.705        -1.745       0.15          -0.040
29      -5.130        -5.090       0.12          +0.040
30      3.965         4.035        0.13          +0.070
======  ============  ===========  ============  ===========

Over the 30 seeds the sigma is 2.9016 ps before and 2.9012 ps after (row bb_offset, at most 20
ps), the mean -1.187 and -1.188 ps, and every seed agrees within 0.085 ps.

The fallback was run by hand on seed 5 (flip at 6.5 ps) with the first bracket moved. From 10 to
42 ps and from -60 to -28 ps the deck reported no flip in the first bracket, took the 400 ps
bracket and gave 6.490 ps after 21 runs. With the second bracket also moved, to 100 to 500 ps, it
stopped with "bbpd: no flip between 1E-10 and 5E-10 s at the source" and exit code 1.

CPU
---

CPU is the user time of ``signoff sim`` over the 30 seeds (and the nominal run for phases), with
the old and new deck run side by side at one process each on the shared machine. Time points
count the phase runs' transient steps, taken as 6854 for a full run and 750 for a run stopped at
4.5 ns.

=====================================  ==========  ==========  ======
Bench                                  Before      After       Change
=====================================  ==========  ==========  ======
phases, CPU (s)                        1178        897         -24%
phases, runs of 41 ns                  46          31          -33%
phases, runs stopped at 4.5 ns         0           15
phases, time points                    315,300     223,700     -29%
bbpd, CPU (s)                          1013        527         -48%
bbpd, runs of 11.6 ns                  450         240         -47%
=====================================  ==========  ==========  ======

The CPU of one run varies a lot with the machine's load. A run of the ff deck with ``rusage all``
took 26.9 s with the old deck and 31.2 s with the new one side by side, for the same 6854 and 6858
time points and 25,619 and 25,616 Newton iterations, and the new one took 33.2 s when run again.
The counts are the better measure here.

The phases bench falls short of a 30% cut. Its phase run time fell by 29%, but every seed still
loads the netlist and solves an operating point, and a stopped run costs that again. What is left
is one full run for each seed, which the figures need as they stand. The bbpd bench gives the
same figures for half the CPU.

The phases bench has since moved to the held ring start, which opens the window at 16 ns and
shortens every phase run to 23 ns. Its figures and cost from that start are in the note Phases
bench: held ring start.

Corners and faults
------------------

The runs without mismatch take one full run each, before and after, so their cost is unchanged.
The old and new decks gave these figures (deg, with the ring's MHz).

==========================  ==============  ==============
Run                         Before          After
==========================  ==============  ==============
ff                          0.0532, 800.22  0.0526, 800.22
ss                          Error line      Error line
circuit_phase_load, tt      13.327, 800.31  13.324, 800.31
circuit_phase_load, ff      11.195, 800.22  11.193, 800.22
circuit_phase_dummy, tt     0.3938, 802.09  0.3944, 802.09
circuit_phase_dummy, ff     0.5060, 802.44  0.5066, 802.45
==========================  ==============  ==============

The strobe-load fault still fails phase_spacing_corners at tt and ff, and the dummy-buffer fault
still passes it, as before.

Runs
----

All runs are on the schematic. The old decks are those of commit cd1d751. The new phases runs used
the deck of commit ef2a1af, which 2fe048a keeps and d9e2341 changes in its comments only. The
bbpd figures come from commit ef2a1af, and 2fe048a changes only the deck's messages.

- ``signoff sim signoff/poiseclk.toml phases --corner tt --samples 30 -j 2``, old deck
  (build/base-phases-tt30) and new deck (build/new-phases-tt30), for the figures.
- ``signoff sim signoff/poiseclk.toml phases --corner C --samples 0 -j 1`` at tt, ff and ss with
  the new deck (build/new-phases-C).
- ``signoff sim signoff/poiseclk.toml bbpd --corner tt --samples 30`` with ``-j 2`` for the old
  deck (build/base-bbpd-tt30) and ``-j 1`` for the new one (build/new-bbpd-tt30), the latter side
  by side with the old deck's CPU run.
- The CPU runs, the same commands at ``-j 1`` side by side, the old deck in a copy of commit
  cd1d751 and the new one in the project at commit 2fe048a (build/ab-phases-tt30 in each, and
  build/ab-bbpd-tt30 in the copy), then ``--corner C --samples 0 -j 1`` at ff and ss
  (build/ab-phases-C).
- The faults, ``signoff sim signoff/poiseclk.toml phases --corner C --samples 0 -j 1`` at tt and
  ff in copies of the project at commits cd1d751 and 2fe048a with each patch from tests/faults
  applied by ``patch -p1``.
- Hand runs with ``ngspice -b`` on copies of the sign-off run folders of seeds 1, 5, 7, 8, 9, 12,
  20 and 21 and of the ff run, with sign-off's start-up file, for the early ratios, the code steps
  and switches, KLU, the counts with ``rusage all`` and the bbpd fallback.
