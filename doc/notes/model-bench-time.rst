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
