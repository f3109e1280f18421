Loop bench: CPU per corner
==========================

The loop bench reads the preset, runs the three closed loops and the first-edge run on
transistors, and repeats the model bench's block runs. We measured where its CPU goes at tt and
ff, and tried each way of cutting it that leaves the figures as they are. The ngspice step options
lose accuracy, so the only cuts kept are the parts of runs that no figure reads. They come to about
2%, far short of a quarter.

Where the CPU goes
------------------

Runs of ``LOOP_BENCH_JOBS=2 signoff sim signoff/poiseclk.toml loop --corner C --out build/lc_C0
-j 1`` at commit 6e204f7, schematic. CPU is each ngspice process's user time from the bench's
cpu_seconds.txt. Time points are the rows of each run's waveform file.

=========================================  ==========  ========  ==========  ========
Deck                                       tt points   tt CPU    ff points   ff CPU
=========================================  ==========  ========  ==========  ========
preset_map (150 ns)                        7841        64.0      9679        82.9
2-period reads (three at each corner)      20502       155.0     24901       229.5
accepting read, 8 periods, pump on         12560       119.5     15585       142.3
pump-off read at the same code             12583       109.2     15548       146.7
slope read, 24 codes away                  12569       106.5     15615       161.6
loop_first_edge                            1805        14.9      2264        28.5
loop_late (442 ns)                         23798       204.1     30088       329.0
loop_on_time                               21628       192.8     27327       313.3
loop_frequency_step                        21648       199.5     27301       337.6
band_map, operating (the model's)          37008       242.5     45152       378.5
pump, kernel, skew, reference buffer                   17.4                  20.9
bench_cpu_s                                            1425.4                2170.9
=========================================  ==========  ========  ==========  ========

Every figure of both runs is the one that the results table gives for tt and ff. The model's block
runs stay as the model bench makes them, so that the comparison uses the model bench's own beta
(see the note on the cost of the preset reading), and they take 18% of the bench at tt.

Every run spends its time in the device models. A hand run of preset_14_1342_2p with ``rusage
all`` spent 33 of its 44 s loading the matrix and 2.5 s solving it. The 24 ps step limit sets the
time points: with the ring stopped (the first 30 ns of a preset read) a run takes 424 time points
per 10 ns at tt, the step limit itself, and with the ring running 530 to 545, in the preset reads
and the closed loops alike (about 680 at ff). About one attempted step in five is rejected for its
truncation error.

Step options
------------

Hand runs of the deck preset_14_1342_2p of build/lc_tt0 (2 periods, 120 ns) with ``ngspice -b`` in
a copy of the run folder with sign-off's start-up file, two at a time on the machine. Time points
are the accepted ones, and the drift is the bench's own figure of that read.

============================================  =======  ===========  ========  ==========  ==========
Options                                       CPU (s)  Time points  Rejected  Iterations  Drift (ps)
============================================  =======  ===========  ========  ==========  ==========
as in the bench (trap, 24 ps, xtrtol=7)       41.3     6111         1384      30837       -9.47
6 ps step and reltol=1e-4, for reference      115.3    21688        2376      82681       -18.89
reltol=2e-3                                   30.6     5168         180       23182       34.40
chgtol=1e-13                                  32.0     5073         0         22551       55.94
bypass=1                                      35.0     6128         1434      31584       15.89
abstol=1e-10                                  43.8     6143         1444      31133       -9.38
vntol=1e-5                                    43.0     6139         1441      30475       -11.59
itl4=20, itl4=50                              48, 51   6111         1384      30837       -9.47
============================================  =======  ===========  ========  ==========  ==========

The bypass row gives ngspice's own analysis time against 43.6 s for the same deck beside it. The
options that save CPU move the read by 25 to 65 ps over two periods, where the bench's 24 ps step
is 9 ps from the reference run, so each of them loses accuracy. One 40 ps LSB over 8 periods is
250 ppm. abstol and vntol save nothing. itl4 changes nothing at all, so the rejected steps are
those of the truncation error, not failed Newton iterations. The machine's load moves the CPU of
one run by some 15% (the two itl4 runs and the first row have the same counts), so the counts are
the better measure. The closed-loop decks take the same options and run the same circuit at the
same density of time points, so we did not run them separately.

The preset's search is also far more sensitive than the reads' numerical noise. We replayed the
tt search on the reads of build/lc_tt0 with every 2-period drift moved by the same amount. At
+0.5 ps the third read goes to 1343 in place of 1342, and at +1 ps or -1 ps the second read
leaves 1428. The accepted
code, and with it the step comparison (see the note on the cost of the preset reading), then
follows the numerical change. Any option that changes the reads' numbers therefore changes the
preset, so the preset reads keep their deck text.

What no figure reads
--------------------

- The closed loops ran 0.75 of a period past their last reference edge, so that the logic's
  outputs of that edge could be read half a period after it. No figure reads them: the step
  comparison replays the logic up to the step, and the late restart's pull_in_cycles is its first
  move. The runs now stop 0.3 of a period (6 ns) after their last edge, which leaves room for a
  feedback edge up to 6 ns late, and the bench now fails where any placed edge from the first
  compared one lacks its feedback edge.
- A 2-period read far from the target ran 1.5 periods past its last compared edge. The feedback
  edge came at most 2.2 ns after its reference edge in the 2-period reads of both runs, and a ring
  10% slow puts it some 10 ns late, so these reads now stop 0.75 of a period (15 ns) after it.

Both leave the runs as they were up to their new end. The bench's own functions on the waveforms
of build/lc_tt0 cut at the new ends gave the same phase errors, sampler decisions and integral
path record for every edge, and the same lock_cycles, static_phase_ps, spur_dbc and power_mw to
the last digit. The 2-period reads gave the same drifts, so the search reads the same codes.

Results
-------

The same command with the bench of commit a6cdd52 (build/lc_tt1, build/lc_ff1), schematic. Time
points count the waveform rows of the preset reads and the closed loops, whose runs were the same
row for row up to their new ends.

======================  ===========  ===========  ===========  ===========
Figure                  tt before    tt after     ff before    ff after
======================  ===========  ===========  ===========  ===========
preset band, code       14, 1335     14, 1335     8, 1773      8, 1773
pump_shift_fine_codes   -50.77       -50.77       -160.4       -160.4
beta_raw                0.2189       0.2189       0.293        0.293
beta                    0.1561       0.1561       0.192        0.192
model_beta              0.188        0.188        0.2096       0.2096
lock_cycles             13           13           15           15
static_phase_ps         7.0196       7.0196       -1.4534      -1.4534
spur_dbc                -54.595      -54.595      -64.198      -64.198
power_mw                11.944       11.944       12.233       12.233
phase_step_error_pct    13.75        13.75        6.88         6.88
freq_step_error_pct     9.01         9.01         4.75         4.75
preset time points      66055        64453        81328        79297
closed-loop points      68879        67421        86980        85143
preset_cpu_s            554.2        542.8        763.1        684.8
closed_loops_cpu_s      611.2        602.7        1008.3       811.0
bench_cpu_s             1425.4       1398.8       2170.9       1847.4
======================  ===========  ===========  ===========  ===========

Every figure is the same to the last printed digit at both corners. The preset reads and the
closed loops take 2.3% fewer time points at tt and 2.3% fewer at ff. The CPU fell by 1.9% at tt and
15% at ff, but the machine's load moved the decks that did not change by as much (band_map 70.3
and 58.1 s at tt, operating 282.7 and 246.5 s at ff), so the time points give the cut, about 2% of
the bench.

What was not done
-----------------

The runs that remain are what the figures read. lock_cycles counts the late restart's locked
cycles at the end of its 20 cycles, so that run keeps its length. The step runs read every edge
from the restart to STEADY plus COMPARED cycles, the first two for beta and the first six for the
replayed history. The pump-off and slope reads give pump_shift_fine_codes, the DAC's slope and the
model's frequency per code from 8-period reads, and a 2-period read differs from an 8-period one
of the same run by up to 45 ppm (1.3 codes) pump off. The on-time and frequency step runs are the
same until half a period after the fifth compared edge (about 136 ns of some 400 ns), but ngspice
keeps no state that a second run can start from (snsave refuses XSPICE devices).

No preset read is made twice in either path. At tt the search reads 15_1235, 14_1428 and 14_1342
over 2 periods and then 14_1335, and at ff 9_1588, 9_974 and 8_1781 and then 8_1773, each
accepted at its first 8-period read. A code is read twice only where a 2-period read lands on the
code that it predicts, and a pump-off read is wasted only where an 8-period read fails to accept.

To cut a quarter, the bench needs fewer or shorter runs than its figures read now, for example
the step comparison with fewer steady cycles, 2-period pump-off and slope reads, or the preset map
taken from the model's band map (which moves the search's path). Each of these changes a figure
or the run that it comes from, and none was run here.

Second pass: what the figures still read
----------------------------------------

A run of the bench of commit 4036118 alone at tt (``LOOP_BENCH_JOBS=3 signoff sim
signoff/poiseclk.toml loop --corner tt --out /work/runs/loopc_tt0 -j 1``, schematic) gave every
figure of the CI run of 1334a15 to the last digit, in 1314 s of CPU and 10:51 of wall time.

==========================================  ===========  ========
Runs at tt                                  Time points  CPU (s)
==========================================  ===========  ========
preset_map                                  7674         64.4
three 2-period reads                        18631        159.7
accepting, pump-off and slope reads         37747        307.0
loop_first_edge                             1777         14.7
three closed loops                          65714        684.1
model's block runs (operating, pump, skew)               83.7
bench                                                    1314.4
==========================================  ===========  ========

The closed loops, the first-edge run and the model's block runs take 783 s, 60% of the bench, and
every cycle of the closed loops is read (lock_cycles at the end of the late restart, the six steady
and twelve compared cycles of each step run). A bench at 60% of its CPU would need the preset
reading to cost almost nothing. The preset reads cannot be changed either, because each read's
numbers set the search's path, and the loop's figures follow the accepted code and the place of
the slope read inside one LSB (see the note on the cost of the preset reading). A first code from
the map's settled levels saved one 2-period read at tt, took one more at ss and moved the figures
there, and releasing the ring 29 ns earlier moved an 8-period read by 1.8 ps against a scatter of
0.14 ps. Both are left out.

What was cut is simulated time after the last edge that a figure reads, and a wait:

- The closed loops stopped 6 ns after their last reference edge and now stop 2 ns after it. The
  feedback edge trails that edge by at most 0.2 ns (the frequency step's run ends 158 to 194 ps
  late at the three corners, the others within 25 ps).
- The 8-period preset reads stop 7 ns after their last compared edge (see the preset note).
- The model's block runs start beside the first-edge run. With three workers they used to wait for
  the first closed loop to end and then ran alone.

Runs of the same command at commit 443b586 (/work/runs/loopc_tt2, loopc_ff2, loopc_ss2), schematic,
against loopc_tt0 at tt and the CI run of 1334a15 at ff and ss, whose reads these runs repeat
code for code. Every figure is the same to the last printed digit at the three corners, and so
are the reads' codes.

=====================  ===========  ===========  ===========  ===========  ===========  ===========
Time points            tt before    tt after     ff before    ff after     ss before    ss after
=====================  ===========  ===========  ===========  ===========  ===========  ===========
preset reads and map   64052        63259        71240        70429        57422        56866
closed loops           65714        65082        83046        82238        57932        57370
=====================  ===========  ===========  ===========  ===========  ===========  ===========

The time points fell by 1.0 to 1.2% at each corner. The CPU and wall times of these runs follow the
machine's load, which other benches shared: loopc_tt2 took 1604 s and 13:39 against 1314 s and
10:51 for loopc_tt0, with the same time points in its unchanged decks (preset_map 76.1 s against
64.4 s), loopc_ff2 took 2287 s and 17:19, and loopc_ss2 1583 s and 11:59. The time points are
the measure here.
