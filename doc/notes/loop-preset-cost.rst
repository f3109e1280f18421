Loop bench: cost of the preset reading
======================================

The loop bench reads the preset band and code with frequency runs of the whole core before it
closes the loop. Each run restarts ring and counter on a reference edge with the PFD held cleared,
and the drift of the feedback edge from the baseline edge gives the ring's frequency. The accepting
run is 8 periods long and must drift by at most one 40 ps LSB, the pump-on run at the same code
gives the pump's shift, and a run near the code gives the DAC's slope.

Cause
-----

Every run was 8 periods long (260 ns), however far the code still was from the target. The first
code was mid code and the first step took the ring's frequency times a fixed span, 15% steeper than
the DAC at tt. At tt the search band was 15, where the code settled at 673, below the window, and
the band was left only after that code was accepted. The model's block runs beside the closed loop
ran the operating points of all four N to use N = 16 alone.

Runs of ``signoff sim signoff/poiseclk.toml loop --corner tt --out build/loop-tt-before -j 1`` at
commit cd1d751, schematic. Time points are the rows of each run's waveform file. CPU is each
ngspice process's user time, on a machine shared with other work.

==========================================  ===========  ===========  =======
Run                                         Span (ns)    Time points  CPU (s)
==========================================  ===========  ===========  =======
preset_map                                  150          7841         130
preset_15_2048, _850, _673                  260 each     41135        459
preset_14_1773, _1340, _1284                260 each     40945        425
preset_pump_14_1284, preset_14_1308         260 each     27384        402
band_map, operating (four N)                191, 521     37008        289
loop_first_edge, late, on_time, freq. step  35 to 442    68771        852
whole bench                                                           2570
==========================================  ===========  ===========  =======

Fix
---

- The first code in a band comes from the band map's quadratic at mid code, put on the model's line
  f = f0 (1 + span code / 4096) with the corner's DAC span. The map runs each band for 30 ns after a
  band change, while the DAC's reference still creeps, and reads about 2% below a restarted ring at
  tt (1.022 at band 15, 1.024 at band 14). After a hop the map is scaled by the ratio seen in the
  band just left.
- Reads far from the target are 2 periods long, as the logic's first runs are. A code that the line
  through two reads (or the model's line through one) puts within three codes is read over the full
  8 periods, with the pump-on read and the slope read 24 codes away beside it. The accepting read
  therefore lands near the middle of its LSB, and it still accepts at one LSB.
- A band is left without settling where the code, with its error and 16 codes of margin, lies wholly
  on the side of the window that the logic's hop rule leaves. Where it stays in doubt, the band is
  settled as before. A band held at the DAC's end with no band beyond fails as before, from a read
  at that end.
- A read whose ring is expected within about 1% stops half a period after its last compared edge,
  not 1.5 periods. Stopping earlier leaves the run before it exactly as it was: a 120 ns copy of
  preset_15_673 gave the same time points and edges as the 260 ns run (build/trunc), and
  preset_14_1284 read 12.6 ps of drift in both the old and the new bench.
- The 2-period and 8-period frequencies of one run differ by at most 45 ppm (1.3 codes) in the
  baseline's reads, well inside a step's own error. The pump-on read differs by 80 ppm, so it stays
  8 periods long.
- The model's block runs read the operating point at N = 16 alone in commit 25a89d2 (three
  windows, 161 ns). That moved model_beta at tt from 0.188 to 0.184, because each point of the
  operating deck follows the windows of the N before it, and the step errors with it (3.29% and
  1.17% to 5.07% and 2.23%). The block runs are back at all four N, as the model bench runs them,
  so that the loop bench compares the transistors with the model bench's own beta.
- Every run of the bench goes through one pool of two. The closed loops are queued late restart,
  on-time restart, frequency step, then the model's block runs, so the two workers end within a
  minute of each other.

Results
-------

Schematic, tt, commit 25a89d2: ``signoff sim signoff/poiseclk.toml loop --corner tt --out
build/loop-tt-final -j 1``. The preset reads are preset_map, 15_1235 (2 periods), 14_1376 (2),
14_1291 (2), then 14_1284 with its pump-on read and 14_1308 beside it. The 8-period reads at 1284 and
1308 and the pump-on read are the baseline's own, so the band, codes, slope and loaded code are the
same.

======================  ==========  ==========
Figure                  before      after
======================  ==========  ==========
preset_band             14          14
preset_code             1284        1284
pump_shift_fine_codes   -50.21      -50.21
loaded_code             1334        1334
beta_raw                0.2151      0.2151
beta                    0.1582      0.1582
model_beta              0.188       0.184
lock_cycles             13          13
static_phase_ps         9.7471      9.7471
spur_dbc                -59.988     -59.988
power_mw                11.944      11.944
phase_step_error_pct    3.29        5.07
freq_step_error_pct     1.17        2.23
preset time points      117305      66213
model time points       53281       34344
closed-loop time points 68771       68771
preset_cpu_s            1409.6      630.2
closed_loops_cpu_s      852.0       738.2
bench_cpu_s             2570        1514
wall (min:s)            30:43       16:09
======================  ==========  ==========

Every figure of the transistors is the same to the last printed digit, and so are the closed-loop
runs' time points. The model's beta moved by 2%, because the operating point at N = 16 now follows a
100 ns start in place of the windows of the other three N (the model bench's note on its run time
gives the same size of move for a change of time points), and the step comparisons moved with it.
The two runs shared the machine with different loads: the same closed-loop decks took 852 s before
and 738 s after. Scaled by that ratio to the first run's load, the bench takes 1748 s of CPU (32%
less) and 18:39 of wall time (39% less). The preset reading alone has 44% fewer time points.

At ss the bench stops, as before, with "no band reaches 800.0 MHz: 758.51 MHz at band 15, code
4095" (build/loop-ss-final), after the map and one 2-period read at full scale, in 112 s of wall time.

At ff (``--corner ff --out build/loop-ff-final``, the same commit) the reads are preset_map, 9_1588
(2 periods), 8_1651 (2), 8_1632 (2), then 8_1629 with its pump-on read and 8_1653. The figures
before are those of the CI run, on another machine, as no run of the old bench at ff was made here.

======================  ==========  ==========
Figure                  CI before   after
======================  ==========  ==========
preset_band             8           8
preset_code             1628        1629
loaded_code             1766        1781
pump_shift_fine_codes   no record   -152
beta                    0.185       0.1904
model_beta              no record   0.2088
lock_cycles             13          16
static_phase_ps         18.1        -16.911
spur_dbc                -53.0       -59.273
phase_step_error_pct    9.59        22.36
freq_step_error_pct     8.28        17.26
preset_cpu_s            1506        803.3
closed_loops_cpu_s      898         1001.3
bench_cpu_s             2787        1991.2
wall (min:s)            38:42       21:52
======================  ==========  ==========

The preset moved by one code inside its LSB, and the loaded code by 15, which is enough to put
phase_step_error_pct above its limit of 20%. The next section gives the cause.

Codes inside the LSB
--------------------

The loaded code depends on the slope read as much as on the preset. The pump moves the ring by 50
codes at tt and by 150 at ff, across three to ten main carries, and the DAC's steps differ across
its carries. The slope over 24 codes was 32.0 kHz per code from 1284 to 1308 at tt but 27.5 from
1291 to 1315. A first version of the new search (commit 0eadf29, build/loop-tt-after) accepted
1291 at -0.96 LSB, loaded 1349 in place of 1334, and gave phase_step_error_pct 22.11 and
freq_step_error_pct 15.12 where the baseline gave 3.29 and 1.17, with static_phase_ps -28.4 against
9.7. A slope read at the loaded code itself (commit 36b92b4, build/loop-tt-after2) loaded 1338 from
the preset 1284 and gave 16.87% and 12.41%. Both presets are inside the acceptance, so the step
comparison rows pass or fail with the path of the search and the place of the slope read, not
with the circuit. The bench keeps the slope read 24 codes from the preset, as before, so that at tt
the transistors' figures are those of the baseline.

At ff an extra 8-period pump-on read at the loaded code 1781 (the pump-on deck of build/loop-ff-final
with the code sources changed, run by hand in build/ff-loaded) ran at 800.180 MHz, 36.8 ps of drift.
The bench had put that code at 800.011 MHz from the slope over 1629 to 1653 (29.2 kHz per code),
while the mean slope over 1629 to 1781 is 30.3. The pump-on code for 800 MHz is therefore near 1775,
6 codes below the bench's 1781 and 9 above the CI run's 1766. A loaded code read with the pump on,
as the logic's last runs read it, would take that dependence away.

Reading with the pump on
------------------------

Since the logic keeps the pump on behind the cleared PFD from the band search on, the search now
reads every code with the pump on, accepts as before at one LSB over 8 periods, and hands the
accepted code over as the loaded code with its own measured frequency. The pump-off read at that
code gives the printed shift only, so no slope is carried across the pump's shift any more.

Loop bench at tt, commit 2bbb6aa, schematic (``signoff sim signoff/poiseclk.toml loop --corner tt
--out build/loop-tt-pon -j 1``, with other benches sharing the machine):

======================  ==========  ==========
Figure                  cd1d751     2bbb6aa
======================  ==========  ==========
preset band, code       14, 1284    14, 1335
loaded code             1334        1335
pump_shift_fine_codes   -50.21      -50.77
preset_drift_lsb        0.31        0.72
beta_raw, beta          .215, .158  .219, .156
model_beta              0.188       0.188
lock_cycles             13          13
static_phase_ps         9.75        7.02
spur_dbc                -59.99      -54.60
power_mw                11.94       11.94
phase_step_error_pct    3.29        13.75
freq_step_error_pct     1.17        9.01
preset_cpu_s            1410        817
closed_loops_cpu_s      852         713
bench_cpu_s             2570        1809
======================  ==========  ==========

Every row holds at tt. The loaded code is one code from the old one, but the step errors moved by
about ten points, so the comparison still follows something inside one LSB that this work has not
found; it stays on the open list (step_comparison_spread). The ff run of this commit was stopped
for the CI run, which gives the ff figures.

Four workers
------------

In the CI run of commit f8d8915 the loop bench at ff was the longest run: it started 8.7 minutes
into sign-off and took 30 minutes on two workers (preset 1167 s and closed loops 991 s of CPU).
Its last steps waited on each other although the machine was nearly idle by then: the slope read
after the accepting and pump-off reads (208 s), and the model's block runs (about 400 s) after the
on-time restart. The bench now runs on four workers (LOOP_BENCH_JOBS), so that the three reads, and
the three closed loops with the model's block runs, go side by side. The runs themselves are the
same.

Levels the map settles towards (tried)
--------------------------------------

The search's first code comes from the map's window means, which read 3.4% (tt), 2.0% (ff) and
5.7% (ss) below a restarted ring near the target, so the first 2-period read lands 500 to 900
codes off. The map's windows are still creeping at their ends. At tt, band 15 runs at 919, 948
and 964 MHz over 12 to 18, 18 to 24 and 24 to 30 ns after its band change, and band 0, which has
run for 60 ns, is flat. We fitted each window's last 18 ns, period by period, with a level less a
decaying exponential (best time constant 6.5 to 11 ns), and took the first code from the quadratic
through these levels, keeping the means for the band choice and for the hops. The levels' quadratic
came within 0.5% (tt), 0.7% (ff) and 1.0% (ss) of the restarted ring.

Schematic runs of ``LOOP_BENCH_JOBS=3 signoff sim signoff/poiseclk.toml loop --corner C --out
/work/runs/loopc_C1 -j 1`` at commit 10ff5aa, against /work/runs/loopc_tt0 (commit 4036118) at tt
and the CI run of 1334a15 at ff and ss, whose reads and figures the search of 4036118 repeats
(/work/runs/loopc_ff2 and loopc_ss2, see the note on the loop bench's CPU). Time points are the
rows of the preset reads' waveform files, the map included.

======  =============================  =============================  ===============  ============
Corner  Reads before                   Reads after                    Accepted code    Time points
======  =============================  =============================  ===============  ============
tt      12_1975, 12_1121, 12_1080      12_960, 12_1082                1081, 1081       64052, 57974
ff      9_2317, 9_1830                 9_1642, 9_1813                 1816, 1816       71240, 71351
ss      15_2751, 15_1307, 14_2557      15_1312, 15_1010, 14_2509,     2548, 2543       57422, 62917
                                       14_2538
======  =============================  =============================  ===============  ============

The 2-period reads are listed as band_code. At tt one read was saved and every figure stayed the
same, at ff the search took as many reads and landed on the same code. At ss the hop into band 14
took its scale from the read at 1010 rather than 1307, landed 34 codes off and took one more read,
and the accepted code moved by five codes inside the LSB (drift 0.21 LSB against -0.02). The slope
read 24 codes above it crosses another main carry, and the figures moved with it:

=======================  =========  =========
Figure at ss             2548       2543
=======================  =========  =========
dac_gain (MHz per main)  0.3439     0.2841
pump_shift_fine_codes    45.09      55.22
beta                     0.1139     0.1118
lock_cycles              13         12
static_phase_ps          -15.35     2.49
spur_dbc                 -66.38     -50.39
power_mw                 12.191     12.191
phase_step_error_pct     14.86      12.29
freq_step_error_pct      12.75      7.66
=======================  =========  =========

Every row still holds, but the search cost more at ss than it saved at tt, and the loop's figures
followed a code inside the LSB, as before. The bench keeps the means for the first code.

Stopped-ring lead-in (tried)
----------------------------

Each preset read holds the ring stopped for 30 ns before the release on reference edge 1. We ran
single reads by hand with the bench's frequency_run in /work/runs/loopc_hand_tt (tt, schematic),
once with the release on reference edge 0 at 1 ns, and once with the whole schedule 0.1 ns earlier
to see the drift's numerical scatter.

======================  ============  =============  ==============  ============
Read                    Bench         0.1 ns early   Edge 0 at 1 ns  Time points
======================  ============  =============  ==============  ============
12_1080, 2 periods      2.56 ps       1.62 ps        1.16 ps         6123, 6404, 5159
12_1081, 8 periods      6.47 ps       6.61 ps        4.70 ps         12549, 12570, 11366
======================  ============  =============  ==============  ============

Over 8 periods the early release moves the drift by 1.8 ps against a scatter of 0.14 ps, so the
stopped time changes the read and is kept. It would have saved 9% of an 8-period read's time
points. A map with a 30 ns first window (in place of 60 ns) fails the map's own check at tt, with
7 ring edges at band 0, and was not taken further.

Tails of the near reads
-----------------------

The 8-period reads, and the 2-period ones expected within about 1%, stopped half a period (10 ns)
after their last compared reference edge. The feedback edge trails that edge by 3.1 to 3.8 ns
after a restart (3.4 ns at tt, 3.1 at ff, 3.8 at ss from the first-edge runs), and a ring 1% off
adds 2 ns over ten periods, so they now stop 7 ns after it. The run up to the new end is the same,
so the drifts and the search are unchanged.
