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
