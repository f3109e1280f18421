Phases bench: held ring start
=============================

The phases bench now enables the ring from the operating point, with r0 and r1 held low by an
initial condition, which is the state that the ring's stop circuit holds. This is the start of the
ring bench and the DAC kick bench. Without an enable edge there is no kick on idac through the
header, so the ring settles within a few ns, and the window opens at 16 ns in place of 34 ns. A
phase run is now 23 ns at 6 ps steps (3850 time points against 6858). The divider now leaves reset
at 5 ns, so it still runs through the window as it did before.

The figures are now the settled ones. At 34 ns the old start still carried the end of the kick,
and the period's drift over the window read as spacing error, by up to 0.046 deg on a seed (see
Phases: the ring still drifts when the window opens). All figures below are from the schematic.

Settling
--------

Scratch runs of the bench's deck at the preset band and code for 41 to 97 ns, with the sign-off
header of the corner and its start-up file, read the spacing with the deck's own measurement for
a window opening at each time. These runs keep the divider in reset until 25 ns, except the two
held-start runs of seeds 1 and 11, which come from the new deck. The held start reaches its
settled figure by 16 ns at tt and ff.

==================  ========  ========  ========  ========  ========  ========
Run (deg)           10 ns     12 ns     14 ns     16 ns     20 ns     34 ns
==================  ========  ========  ========  ========  ========  ========
tt, nominal         0.0805    0.0253    0.0147    0.0104    0.0081    0.0107
tt, seed 7          1.8064    1.7532    1.7490    1.7499    1.7499    1.7502
tt, seed 21         n/a       2.1689    2.1630    n/a       n/a       2.1564
ff, nominal         0.0163    0.0122    0.0346    0.0157    0.0133    n/a
ss, nominal         0.5659    0.2326    0.1047    0.0525    0.0147    n/a
==================  ========  ========  ========  ========  ========  ========

The tt nominal run read 0.0148 and 0.0151 deg at 45 and 60 ns. The ff reading at 14 ns is a
single-cycle blip of 0.013% in the period, which is gone by 16 ns. At ss the ring settles more
slowly, but the ss run ends on the tuning error (the preset is the top of the range) before any
spacing is read.

Two seeds that the old deck read at its preset code show where each start ends up. At 34 ns the
old start gives the old deck's figures, and it comes within 0.005 deg of the held start only at
60 ns and later.

==============================  ========  ========  ========  ========  ========
Run (deg)                       16 ns     34 ns     45 ns     60 ns     90 ns
==============================  ========  ========  ========  ========  ========
seed 1, held start              1.7518    1.7525    n/a       1.7543    n/a
seed 1, old start               n/a       1.7920    1.7570    1.7529    1.7536
seed 11, held start             1.0092    1.0105    n/a       1.0070    n/a
seed 11, old start              n/a       1.0520    1.0201    1.0118    1.0081
==============================  ========  ========  ========  ========  ========

Early reading
-------------

The first run is still read from its third cycle, which now runs slow of the settled reading. The
ratios were taken again from the scratch runs.

==========  =====================================  ===========================
Corner      Runs                                   Ratio
==========  =====================================  ===========================
tt          preset and seeds 1, 7, 11 and 21       0.9876 to 0.9883 (0.988)
ff          preset, no mismatch                    0.9926 (0.993)
ss          preset, no mismatch                    0.9840 (0.984)
==========  =====================================  ===========================

In the bench runs the early reading came within 0.055% of the settled reading for the nominal run
and the 15 seeds that ran on, within 0.047% at ff and 0.002% at ss. The early reading stopped
the same 15 seeds as before, and they now land between 799.24 and 800.92 MHz.

Figures
-------

"Before" is the deck of commit 54e6814 and "after" that of commit 5d8f658. Every run took one
full phase run, and the seeds with a changed code took a run stopped at 4.5 ns before it.

==========  ==========  ==========  ==========  ==========  ======  ==========
Run         Before MHz  Before deg  After MHz   After deg   Code    Change deg
==========  ==========  ==========  ==========  ==========  ======  ==========
nominal     800.31      0.0544      799.86      0.0121      2656    -0.0423
seed 1      794.55      1.7892      794.12      1.7518      2656    -0.0374
seed 2      805.78      0.7250      805.33      0.7293      2656    +0.0043
seed 3      801.12      1.1452      800.68      1.1435      2656    -0.0017
seed 4      802.29      1.1252      801.84      1.1023      2656    -0.0228
seed 5      803.44      1.5698      802.99      1.5426      2656    -0.0273
seed 6      804.75      1.4150      804.31      1.3949      2656    -0.0201
seed 7      799.48      1.8008      799.73      1.7684      3024    -0.0324
seed 8      800.94      1.3656      800.92      1.3580      1799    -0.0076
seed 9      799.03      1.0727      799.67      1.0525      3209    -0.0202
seed 10     801.91      1.2937      801.44      1.2647      2656    -0.0290
seed 11     802.36      1.0520      801.93      1.0063      2656    -0.0457
seed 12     799.24      1.6483      799.94      1.6227      3103    -0.0256
seed 13     807.15      1.3620      806.71      1.3341      2656    -0.0279
seed 14     799.14      2.0739      799.76      2.0381      3153    -0.0358
seed 15     799.35      1.2830      799.24      1.2697      3203    -0.0133
seed 16     806.72      1.5784      806.27      1.5703      2656    -0.0081
seed 17     799.59      1.1777      800.04      1.1618      3271    -0.0159
seed 18     800.46      1.8127      800.81      1.8026      1882    -0.0101
seed 19     797.73      0.7824      797.28      0.7616      2656    -0.0208
seed 20     800.82      0.9047      801.00      0.8914      1765    -0.0133
seed 21     799.35      2.2057      800.04      2.1806      3487    -0.0251
seed 22     798.77      1.4492      799.42      1.4429      3430    -0.0063
seed 23     799.74      1.3125      800.59      1.2973      3100    -0.0152
seed 24     800.52      1.2122      800.07      1.1755      2656    -0.0367
seed 25     799.41      1.4262      799.88      1.4015      3231    -0.0247
seed 26     798.89      1.6649      798.42      1.6226      2656    -0.0423
seed 27     805.09      1.2443      804.65      1.2324      2656    -0.0119
seed 28     799.19      1.0389      799.36      0.9984      3079    -0.0405
seed 29     799.67      1.4133      799.98      1.3707      3063    -0.0427
seed 30     805.63      1.8006      805.16      1.7967      2656    -0.0039
==========  ==========  ==========  ==========  ==========  ======  ==========

Over the 30 seeds the mean went from 1.3915 to 1.3695 deg and sigma from 0.3555 to 0.3530 deg,
so mean + 3 sigma went from 2.4581 to 2.4285 deg (row phase_spacing, at most 3 deg). Every seed
moved by less than 0.046 deg, and all but one seed moved down, by the drift that the old window
picked up.

==========================  ==============  ==============
Run                         Before          After
==========================  ==============  ==============
ff                          0.0526, 800.22  0.0128, 799.80
ss                          Error line      Error line
circuit_phase_load, tt      13.324, 800.31  13.309, 799.86
circuit_phase_load, ff      11.193, 800.22  11.197, 799.80
circuit_phase_dummy, tt     0.3944, 802.09  0.3351, 801.64
circuit_phase_dummy, ff     0.5066, 802.45  0.4593, 802.02
==========================  ==============  ==============

The figures are in deg with the ring's MHz. At ss both decks end with "Error: tuned ring runs at
... MHz at band 15 code 4095 which is more than 2 percent from 800 MHz" (760.15 MHz before, 759.35
MHz after). The strobe-load fault still fails phase_spacing_corners at tt and ff, and the
dummy-buffer fault still passes it.

Cost
----

The 30 seeds and the nominal run took 31 full runs and 15 runs stopped at 4.5 ns, before and
after. Time points count 6858 for a full run before, 3850 after, and about 750 for a stopped run.

=====================================  ==========  ==========  ======
tt, 30 seeds and nominal               Before      After       Change
=====================================  ==========  ==========  ======
CPU (s)                                1064        683         -36%
time points                            223,800     130,600     -42%
=====================================  ==========  ==========  ======

The two CPU figures are the user time of ``signoff sim`` at ``-j 1``, run one after the other
on the shared machine at a load of about 4. The five runs without mismatch at ff and under the
faults took 186 s before and 123 s after, and the ss run 34 and 19 s.

Runs
----

- ``signoff sim signoff/poiseclk.toml phases --corner tt --out build/base-tt -j 1`` at commit
  54e6814, and the same in a copy at commit 5d8f658 (build/new-tt), for the seeds and the
  nominal run.
- ``signoff sim signoff/poiseclk.toml phases --corner C --samples 0 -j 1`` at ff and ss in copies
  at both commits (build/base-C and build/new-C). The commits after 5d8f658 change the deck's
  comments only, and the same command at tt at commit ef5c7c1 gave 0.012058 deg again
  (build/head-tt).
- The faults, the same command at tt and ff in copies at both commits with each patch from
  tests/faults applied by ``patch -p1``.
- Scratch runs with ``ngspice -b`` of decks made from the run folders' decks with a control
  section that runs the preset band and code once and measures every window, with the run
  folder's start-up file, for the settling tables and the early ratios.
