Model bench: run time
=====================

Cause
-----

The model bench ran its ngspice decks one after another, and at tt it took 589 s of CPU and 9.9
minutes of wall time (``signoff sim signoff/poiseclk.toml model --corner tt -j 1``,
build/model-before-tt, commit 506821f). In a clean-clone CI run on a slower machine it stopped at
its 20-minute limit at tt. Every CI run starts it six times, because the fault circuit_rp_width
reruns bandwidth_high at every corner.

The wall time of each deck, from the same runs (the time between writing NAME.sp and the last
write of NAME.log):

=================================  =====  =====  =====
Deck (s)                           tt     ss     ff
=================================  =====  =====  =====
band map (190 ns)                  62     44     96
operating points (430 ns)          163    124    230
pump, kernel, skew                 18     16     18
bias start (2 us at 2 ns)          4      4      5
restart (ring bench's deck)        81     60     124
gate noise                         2      none   none
ring noise: tuning                 50     none   none
ring noise: kicks (392 ns)         192    none   none
ring noise: frozen points          21     none   none
whole bench, CPU                   589    246    473
whole bench, wall                  594    250    475
=================================  =====  =====  =====

The gate noise and ring noise runs are made at tt alone.

Fix
---

- The decks now run two at a time. The ring noise bench tunes its own ring, so at tt it starts
  at once beside the band map. The restart, bias start and gate noise runs need only the band
  map's setting for N = 16, so they go beside the operating points, and the pump, kernel and skew
  runs follow the operating points. MODEL_BENCH_JOBS sets the number of runs at once.
- The ring noise bench's kick transient takes a 6.25 ps step (200 steps per 800 MHz cycle, 5 ps
  before) and the KLU solver. That run took 162 s against 192 s.

The band map and operating point decks are left exactly as they were, because their figures move
by about as much as the limits allow whenever the time points change. A KLU run of the operating
deck at tt (build/klu-test, otherwise the same deck) moved alpha at N = 16 from 0.572 to 0.548 and
bw_n16_mhz from 2.959 to 3.022 (2.1%). Shorter windows would shift the figures by at least that
numerical noise, and the bias start run costs only 4 s, because the ring is stopped in it.

Results
-------

Blocks from the schematic. Before: ``signoff sim signoff/poiseclk.toml model --corner C -j 1`` at
commit 506821f (build/model-before-C). After: the same command at commit c96b6ec
(build/model-after-C). The runs shared the machine with other work, so CPU times of the unchanged
decks vary by some 10% from run to run.

==================  =========  =========  =========  =========  =========  =========
Figure              tt before  tt after   ss before  ss after   ff before  ff after
==================  =========  =========  =========  =========  =========  =========
bw_min_mhz          2.9589     2.9589     2.4857     2.4857     3.3325     3.3325
bw_max_mhz          3.3711     3.3711     3.0150     3.0150     3.7043     3.7043
jitter_ps           8.6598     8.6599     not run    not run    not run    not run
jitter_ring_ps      1.1044     1.1055     not run    not run    not run    not run
isf_error_pct       113.46     113.19     not run    not run    not run    not run
lock_us             4.10       4.10       no value   no value   no value   no value
relock_us           0.68       0.68       no value   no value   no value   no value
CPU (s)             589        551        246        248        473        433
wall                9:55       5:04       4:10       3:00       7:55       5:11
==================  =========  =========  =========  =========  =========  =========

Every figure from the block decks is the same to the last printed digit at all three corners. The
ring noise figures moved by less than 0.3% (Gamma-rms of the kicks 0.1884 to 0.1887, Gamma-dc
0.1088 to 0.1086). At ss and ff the CPU is that of the same decks, and only the wall time falls.

Held start of the tuning runs
-----------------------------

We tried starting the band map and the operating point deck like the ring bench, with the ring
enabled from the operating point and r0 and r1 held low by an initial condition (the state that
its stop circuit holds). With no enable edge idac gets no kick through the header, so the first
window can be 30 ns like the others. At ss band 0 then read 422.28, 422.88, 423.01 and 423.02 MHz
in 6 ns slices from 6 to 30 ns, so the 12 to 30 ns window is within 0.02% of its end. Neither
change is kept, because the figures moved by more than their own scatter. The decks are as
before. Every run below is ``signoff sim signoff/poiseclk.toml model --corner C -j 1`` on the
schematic, with the folder named.

With both decks changed (commit bae4fcb, build/model-ss-full and build/model-ff-full), alpha and
Kv moved far more than the frequencies did. At ss alpha at N = 12 went from 0.5690 to 0.5506
(3.2%), bw_n12_mhz from 2.7735 to 2.8458 (2.6%) and bw_max_mhz from 3.0150 to 3.0484 (1.1%),
while every f_nN stayed within 0.035%. At ff alpha at N = 10 went from 0.5868 to 0.6092 (3.7%)
against build/model-ff-before.
alpha at N = 16 (ss) moved by 2.7% as well, although its windows start more than 300 ns after the
ring and its settings are the same. These moves come from the time points rather than from the
start, so alpha in this deck carries about 3% of numerical scatter.

With the band map alone changed (commit cd39b6f, build/model-C-map), the band and code chosen for
every N stayed the same at ss, ff and tt, the operating point deck was the same text, and every
bandwidth, alpha, Kv, pump, kernel, restart and jitter figure was equal to the last printed digit.
The band map took 35% fewer time points (9821 to 6375 at tt, 8655 to 5512 at ss). The lock runs,
however, take each band's frequency from the map for their cycle plant, and there the change
showed. At tt lock_us went from 4.10 to 4.24 and relock_us from 0.68 to 0.82 (build/model-tt-before
at commit 54e6814 against build/model-tt-map). relock_reachable_us went from 0.64 to 0.82 at ff
and from 0.74 to 0.76 at ss.

The map moved because the ring is still settling after each band step, through the whole 12 to 30
ns read window. At ss band 5 read 505.3, 518.3 and 524.9 MHz in the 6 ns slices from 12 to 30 ns
after the step, while ipump rose from 53.8 to 57.0 uA. The mean over such a ramp depends on where
the edges fall, and with the held start the map moved by -0.05% at band 0, +0.22% at band 5,
+0.13% at band 10 and +0.09% at band 15 (ss). A shorter band map needs longer settles after the
band steps first, and a shorter operating point deck needs alpha read with less numerical scatter.

CPU of each run
---------------

The bench now writes runs.csv in its run folder, with the user CPU of every ngspice run (from
wait4, so it holds while two runs go side by side). The bench before the cuts below
(``MODEL_BENCH_JOBS=2 signoff sim signoff/poiseclk.toml model --corner C -j 1``, commit 7697266,
schematic, in /work/runs/modelc_base_C) spent its CPU as follows. Other work shared the machine, so
each figure moves by some 10% from run to run.

==============================  =====  =====  =====
Run (CPU s)                     tt     ss     ff
==============================  =====  =====  =====
band_map                        59.3   43.1   81.1
operating                       179.5  145.8  234.2
restart                         91.1   78.4   126.7
skew, pump, kernel              16.9   18.7   18.7
bias_start, gate_noise          5.6    3.9    4.4
ring noise: tuning              54.0   none   none
ring noise: injection           167.7  none   none
ring noise: frozen              23.4   none   none
whole bench, CPU                601.8  292.2  468.1
whole bench, wall               5:34   3:26   5:34
==============================  =====  =====  =====

At tt the band map and the operating deck run one after the other beside the ring noise chain,
and at ss and ff the operating deck alone is half of the bench or more.

Band map without the counter
----------------------------

The rig of the tuning decks carries the feedback divider with its counter held in reset. No
figure reads it, but div2 still divides clk, and its 117 devices cost about 30% of every time
point. The band map now leaves the divider out and puts 3 fF on clk, the divider's input that the
clock buffer's dummies carry too. The time points stay the same (9618 and 9650 at tt, 8543 and
8518 at ss). Run side by side with ``rusage all``, the map decks of the two runs took 60.6 and
43.1 s at tt (53,420 and 52,364 iterations) and 53.5 and 37.8 s at ss (40,760 and 39,887).

The map moved by -0.012% to -0.006% at tt and by -0.011% to +0.002% at ff, and every N kept its
band and code, so the operating deck is the same text as before. The lock runs take each band's
frequency from the map, and their result moves in steps whenever the map moves at all. lock_n12
went from 4.02 to 4.04 us at tt, from 4.02 to 4.76 us at ss and from 4.74 to 3.98 us at ff, so
lock_us went from 4.28 to 4.76 at ss and from 4.74 to 4.14 at ff, against its 10 us limit.
relock_us stayed at 0.72 (tt) and 0.84 (ss) and went from 0.74 to 0.72 at ff. The same steps come
from changes that leave the map alone (see the operating deck below, where lock_us took 4.62 to
4.76 at tt).

The figures above were read with the 3 fF. The bench now takes div2's input inverter with 10 fF on
its output in place of the divider, the stand-in of the ring bench's range runs, so that both
benches load clk alike. That stand-in was not run beside the 3 fF one; its figures come from the
next whole sign-off run.

Restart over six periods
------------------------

The restart run followed ten feedback periods after the restart, and the settled line was fitted
from the fourth edge on. The model bench now has the deck itself, with six periods, which leaves
four edges for the line and cuts a quarter of the time points (15,189 to 11,359 at tt, 18,527 to
13,914 at ff, 13,720 to 10,287 at ss). The ring still slows by about 2 ps a period after the
restart, so the line depends a little on its length.

==========================  ============  ============  ============
Figure                      tt            ss            ff
==========================  ============  ============  ============
restart_first_edge_ps       1871.17 to    2668.38 to    2944.58 to
                            1873.53       2667.66       2943.39
restart_transient_ps        117.27 to     111.65 to     -2.90 to
                            106.67        115.10        1.83
restart_period_ns           19.2831 to    19.4552 to    19.7080 to
                            19.2807       19.4559       19.7092
==========================  ============  ============  ============

The first compared edge, which the relocks start from, moves by 2.4 ps or less of some 2 ns.

Ring noise from the held start
------------------------------

The ring noise decks now start the ring like the ring bench, enabled from the operating point
with r0 and r1 held low, so the creep after an enable is gone. The tuning trials run 24 ns and are
read from 8 ns (30 and 16 ns before), the tuned period is read over ten cycles from 20 ns (45 ns
before, in a 60 ns run), and the first kick comes at 30 ns (70 ns before). The kick transient takes
a 10 ps step (6.25 ps before), 35,756 time points against 63,299. The tuning found band 11 and code
2560 as before, and the tuned period moved from 1.249162 to 1.249237 ns.

The ring noise bench's own code was run alone at tt on the schematic, with tuning, kicks and
frozen points (/work/runs/modelc_ring_held, modelc_ring_held10 and modelc_ring_base6p0, the last
with the code of commit 7697266). The 12.5 ps column is the old kick deck alone
(/work/runs/modelc_scratch), read with the tuning and frozen points of /work/runs/modelc_base_tt.

=====================  ==========  ==========  ==========  ==========  ==========
Figure                 enable,     enable,     enable,     held,       held,
                       6.25 ps     6.0 ps      12.5 ps     6.25 ps     10 ps
=====================  ==========  ==========  ==========  ==========  ==========
isf_error_pct          130.71      130.81      132.56      121.09      134.16
Gamma-rms of kicks     0.1881      0.1885      0.1892      0.1853      0.1893
Gamma-dc of kicks      0.1085      0.1078      0.1107      0.1071      0.1096
=====================  ==========  ==========  ==========  ==========  ==========

The first column is the bench before (commit 7697266), the last the bench now. The 6.0 ps run is
the old deck with nothing else changed, and moved the kicks' figures by up to 0.6%. The held start
alone moved them by 1.5% and the isf_error_pct by 10 points, more than the step did. Its tuned
period is 0.006% longer, which moves the last of the 32 kicks by 19 ps, 1.5% of a cycle, so the
kicks sample the ISF's steep edges at other phases. The bench now gives the kicks' figures within
1% of the old ones, and the tangential ISF is the same to 0.1%. The kick transient took 213 s at
6.0 ps, 156 s at 6.25 ps and 117 s at 10 ps in these runs (held start for the last two). In the
bench, jitter_ring_ps went from 1.1121 to 1.1225 and jitter_ps from 10.3796 to 10.3807, because
the bias noise carries the budget.

Operating deck without the counter
----------------------------------

The operating deck would save about as much without the counter (135 s against 180 s at tt),
but its figures move with any change to its time points. We ran the tt deck of
/work/runs/modelc_base_tt alone four ways (/work/runs/modelc_scratch) and replayed the bench's
arithmetic on each, with the band map and every other run as in that folder. The last column is
the whole bench at commit b07017f, with band map and operating deck both without the counter
(/work/runs/modelc_new1_tt).

==========  =========  ============  ============  ==========  =================
Figure      as before  step 23.9 ps  Cw_vp + 1 aF  no counter  no counter, bench
==========  =========  ============  ============  ==========  =================
alpha_n16   0.5602     0.6007        0.5689        0.6023      0.6131
alpha_n14   0.6064     0.6214        0.5989        0.6147      0.6120
bw_n14_mhz  2.9406     2.9991        3.0522        3.0132      3.0191
bw_min_mhz  2.9049     2.8488        2.9492        2.8138      2.8324
bw_max_mhz  3.3588     3.3628        3.3593        3.3659      3.3464
jitter_ps   10.35      11.24         10.41         11.36       11.54
lock_us     4.76       4.62          4.74          4.68        4.62
relock_us   0.72       0.70          0.70          0.72        0.72
==========  =========  ============  ============  ==========  =================

The replays read the old kick run with the present ring noise code, which gives jitter_ring_ps 0.81
in place of 1.11, so their jitter sits 0.03 ps below the bench's own 10.38. A maximum step of 23.9
ps in place of 24 ps moves alpha at N = 16 by 7% and the jitter by 0.9 ps, and the five columns
span 10.35 to 11.54 ps. The bias noise reaches the jitter through alpha at N = 16, so the row (at
most 12 ps) has about 0.5 ps of margin once the scatter is counted, whatever the deck. Without the
counter the bandwidths stay inside the scatter, but the jitter comes to 11.4 to 11.5 ps, so the
operating deck keeps its counter and its text. operating_points(counter=False) is there for a deck
that reads alpha with less scatter. At ff, where bandwidth_high has its least margin, the deck
without the counter (/work/runs/modelc_op_ff_nocounter, replayed with the other runs of
/work/runs/modelc_base_ff) gave bw_max_mhz 3.7168 against 3.6767 (+1.1%, alpha at N = 10 0.5925
against 0.6102) and bw_min_mhz 3.4184 against 3.4267.

Results of the cuts
-------------------

``MODEL_BENCH_JOBS=2 signoff sim signoff/poiseclk.toml model --corner C -j 1``, schematic. Before:
commit 7697266 (/work/runs/modelc_base_C). After: commit 17a30d5 (/work/runs/modelc_new2_C). The
runs shared the machine with other benches (load 3 to 8 on 8 cores).

==================  =========  =========  =========  =========  =========  =========
Figure              tt before  tt after   ss before  ss after   ff before  ff after
==================  =========  =========  =========  =========  =========  =========
bw_min_mhz          2.9049     2.9049     2.1793     2.1793     3.4267     3.4267
bw_max_mhz          3.3588     3.3588     3.0586     3.0586     3.6767     3.6767
jitter_ps           10.3796    10.3807    not run    not run    not run    not run
isf_error_pct       130.71     134.16     not run    not run    not run    not run
lock_us             4.76       4.76       4.28       4.76       4.74       4.14
relock_us           0.72       0.72       0.84       0.84       0.74       0.72
band_map CPU (s)    59.3       43.0       43.1       43.7       81.1       59.3
restart CPU (s)     91.1       68.8       78.4       66.5       126.7      95.5
ring noise CPU (s)  245.1      167.4      none       none       none       none
operating CPU (s)   179.5      175.8      145.8      142.3      234.2      233.8
CPU (s)             601.8      484.8      292.2      276.9      468.1      413.8
wall                5:34       4:08       3:26       3:24       5:34       5:11
==================  =========  =========  =========  =========  =========  =========

Every bandwidth, alpha, Kv, pump, kernel and bias figure is the same to the last printed digit.
The CPU falls by 19% at tt and 12% at ff. At ss it fell by 5% only. In these two runs the band
map took 43.1 and 43.7 s, against 53.5 and 37.8 s for the same two decks side by side, so the
load hid the cut there. The wall time falls by
26% at tt and by 7% at ff, and hardly at ss, where the band map and the operating deck still run
one after the other.

What is left
------------

The operating deck is now 36% of the bench's CPU at tt, 51% at ss and 57% at ff, and it sits on
the critical path after the band map. Its figures move with any change to its time points (the
table above), so its windows, its step and its rig are left as they are, and the bench stays at
about 80% of its CPU at tt and 90% at ss and ff, short of 60%. A cut there needs alpha read with
less scatter first, for example a larger code step or settled windows.

The fault circuit_rp_width reruns the whole bench at every corner, although Rp lies only in the
pump. The restart and ring noise decks hold no pump (a diode takes the ring's pump current), so
their results under that fault are the same as in the spec run. At tt they are now about half of
the bench's CPU (236 of 485 s), and at ss and ff about a quarter. Sharing them between the two
runs needs a store that signoff does not give a command bench, and was not tried.
