Model against transistors after a phase and a frequency step
============================================================

The loop bench compares the phase-domain model with the closed loop on transistors over the 12
reference cycles after a step. Both steps come six cycles after an on-time restart from the
preset codes. In one run the reference edges jump 300 ps early, and in the other every reference
period is 0.2% shorter from that edge on. The model takes beta, the PFD's slope near zero and the
filter's kernel from the model's own block runs at the corner, read at the band and code that the
closed loop runs at, and the DAC's slope from the loop bench's tuning runs. It replays the six
cycles before the step with the transistors' own decisions, and the ring's frequency at the preset
code is the one that makes those six cycles come out as they did on transistors. Its integral path
is integ_path, loaded with the same code and step, so the bang-bang steps of both sequences match
as long as the signs do. The figure is the rms difference of the two sequences after the shared
first error, over the transistors' rms.

First runs
----------

These runs took the ring's frequency from the preset read and the model's beta at the band and
code that the model bench chooses, and the phase step was the first 12 cycles of the 300 ps run
from the preset codes.

Run: ``signoff sim signoff/poiseclk.toml loop --corner tt --out build/loop_tt -j 1``, schematic,
tt, N = 16, band 13, code 1546. Model beta 0.186, PFD slope near zero 1.61 (from the same run's
block decks). Phase errors in ps.

=====  ==========================  ==========================
Cycle  Phase step: transistors,    Frequency step: transistors,
       model                       model
=====  ==========================  ==========================
0      +300.2, +300.2              0.0, 0.0
1      +239.9, +255.5              +26.3, +39.8
2      +180.3, +211.1              +44.9, +70.8
4      +87.7, +131.2               +82.4, +113.5
6      +19.5, +66.8                +107.7, +136.0
8      -26.9, +17.1                +111.1, +144.1
10     -56.3, -18.8                +110.8, +142.8
12     -70.2, -40.0                +103.8, +135.4
=====  ==========================  ==========================

phase_step_error_pct is 37.3 and freq_step_error_pct 30.1, against at most 20 for both, so the
model misses both rows at tt. The closed loop's transient took 1676 s of CPU, and the whole bench
2025 s with the block decks and the frequency step run beside it.

The same bench at ff (``--corner ff --out build/loop_ff``, band 8, code 1308, model beta 0.207,
PFD slope 1.57) gives 44.5% and 92.5%. After the phase step the transistors reach -3.3 ps at
cycle 6 where the model is at +50.9 ps, and after the frequency step they settle near 80 ps while
the model climbs to 163 ps. The closed loop's transient took 3362 s of CPU there, on a machine
shared with other runs.

In the CI run of 2026-12-23 (commit 1053a5f, with the filtered bias line and the larger phase
buffers) the same bench gave 18.3% and 12.1% at tt, within the rows, and 89.5% and 1160% at ff.
There the ring started about 0.16% fast at its preset code, which the model does not know, and
the loop itself lost lock (see the note on the loop at ff after the bias filter). The reading
below belongs to the first runs.

What the difference shows
-------------------------

After the phase step the transistors correct about 60 ps a cycle for the first two cycles and
about 40 ps a cycle down to 90 ps of error, so the share corrected grows from 0.20 in the first
cycle to 0.45 at the fifth. The model corrects 0.186 of the error in every cycle, plus the PFD's
fixed offset near zero. In the frequency step run the first cycle moved by 26 ps where the 0.2%
step alone gives 40 ps, with no correction yet, so the ring ran about 0.07% fast at the preset
code there (the tuning runs read the preset's frequency with the PFD held cleared). Taking the
ring's frequency from that first cycle brought the frequency step only to 28% (a check on the same waveforms outside
the bench). Both point at the proportional path on transistors
being stronger than beta from the block decks once the error has lasted a cycle, which the
filter's kernel (first share 0.77, the rest spread over 14 cycles) does not hold. The kernel deck
charges vp with a single 200 ps pulse from an ideal source, while in the loop the pump drives vp
every cycle. No change was made to the model at that point.

Attempts
--------

On the equal-ratio ring (commit 8bbf742, see the note on that ring) the bench gave 21.44% and
7.41% at tt with the loop at band 12, code 1081, and 28.77% and 23.64% at ss with the loop at
band 14, code 2548. The model still read its beta at band 11 at tt, where choose_setting puts
N = 16, so it ran at a band that the loop never used.

Attempt 1: model at the loop's band and code, ring frequency from before the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's operating point now takes the preset's band and code for N = 16 (the other three N keep
choose_setting and are read ahead of it in the same order), and step.ring_frequency reads the
ring's frequency from the six cycles before the step. Each cycle's change of error, with the
model's own correction and the integral path's codes taken out, gives one reading, and their mean
is used.

Runs: ``LOOP_BENCH_JOBS=3 signoff sim signoff/poiseclk.toml loop --corner C --out /work/runs/step_C
-j 1`` for C = tt, ss and ff at commit 3d8d11e, schematic. The loops ran at band 12, code 1081
(tt), band 14, code 2548 (ss) and band 9, code 1816 (ff), and locked in 14, 13 and 14 cycles. At tt
and ss the loop's own figures are those of the earlier runs on the equal-ratio ring. At ff, where the loop had not
been run on this ring, it gave a static phase of -8.5 ps, a spur of -78.1 dBc and 12.18 mW.

=============================================  ============  ============  ============
Figure                                          tt            ss            ff
=============================================  ============  ============  ============
beta on transistors (drift corrected)           0.1450        0.1139        0.1896
model beta                                      0.1918        0.1380        0.2098
model correction over the first cycle           0.1531        0.1064        0.1743
PFD slope near zero                             1.610         1.711         1.574
ring at the preset code, from the history       800.124 MHz   800.099 MHz   800.045 MHz
ring at the preset code, preset read            799.972 MHz   800.010 MHz   799.973 MHz
phase_step_error_pct                            5.45          17.70         7.76
freq_step_error_pct                             8.17          14.65         6.56
=============================================  ============  ============  ============

Both rows are met at all three corners. Phase errors in ps at tt, from step_comparison.npz of the tt
run:

=====  ==========================  ==========================
Cycle  Phase step: transistors,    Frequency step: transistors,
       model                       model
=====  ==========================  ==========================
0      +292.2, +292.2              -6.5, -6.5
1      +245.0, +245.6              +33.7, +33.1
2      +198.9, +201.0              +66.0, +64.5
4      +119.0, +125.3              +119.5, +112.8
6      +63.0, +69.9                +164.1, +142.7
8      +21.2, +32.3                +173.3, +161.0
10     +2.6, +7.5                  +179.5, +171.7
12     -8.3, -5.4                  +181.3, +177.7
=====  ==========================  ==========================

At ss the model corrects more slowly than the transistors after the phase step, and after the
frequency step it climbs past them from cycle 3 on:

=====  ==========================  ==========================
Cycle  Phase step: transistors,    Frequency step: transistors,
       model                       model
=====  ==========================  ==========================
0      +291.5, +291.5              -8.6, -8.6
1      +255.5, +258.8              +32.7, +31.2
2      +218.9, +225.7              +64.6, +64.9
4      +147.6, +165.0              +108.5, +121.4
6      +88.7, +114.4               +145.6, +162.8
8      +43.9, +74.6                +169.9, +193.0
10     +19.8, +43.9                +184.9, +214.5
12     -0.3, +20.8                 +194.2, +229.6
=====  ==========================  ==========================

The transistors' beta is a first-cycle figure, so it compares with the model's correction over one
cycle (0.1531, which holds only the kernel's first share of 0.767 and the PFD's offset near zero),
not with the model's beta. Read that way, the two differ by 6%. If the kernel's first share was
also near 0.77 at band 11, most of the earlier gap of 0.145 against 0.185 was this difference of
form and not a weaker loop. At ss the order is the other way round, with 0.1139 on transistors
against 0.1064, and over the first five cycles of the phase step the transistors correct 10% to 25%
more per cycle than the model, which makes most of the 17.70% there.

To see which half of the change did the work, we replayed the comparison from the same run folder
with the ring's frequency from the preset read instead (``scripts/step_replay.py
/work/runs/step_tt/spec/loop/tt --corner tt --vdd 1.8 --latency-ps 23207.9``, no ngspice). It gives
back 5.45% and 8.17% with the ring from the history, and 17.97% and 5.60% with the ring from the
preset read. The loop's own figures (beta, lock, static phase, spur, power) are those of the run at
8bbf742, so the band and code alone took the phase step from 21.44% to 17.97%, and the ring's
frequency from before the step took it to 5.45%. Before the step the error drifts from -4.1 ps to
-10.6 ps over five cycles, which the model repeats only with a ring 0.019% faster than the preset
read. The frequency step moves the other way, from 5.60% to 8.17%, because the transistors' error
grows faster than the model's from cycle 4 to cycle 6 (21 ps apart at cycle 6), and the preset's
lower frequency happened to make up part of that gap. Both stay well inside the limit.

The same replay at ss (``--corner ss --vdd 1.71 --latency-ps 23601`` on
/work/runs/step_ss/spec/loop/ss) gives 25.70% and 21.63% with the ring from the preset read, so
there both changes helped both steps: the band and code took them from 28.77% and 23.64% to 25.70%
and 21.63%, and the ring's frequency from before the step (0.011% above the preset read) to 17.70%
and 14.65%.

At ff the same bench (``LOOP_BENCH_JOBS=4 signoff sim signoff/poiseclk.toml loop --corner ff --out
/work/runs/stepff -j 1`` at commit 3d8d11e, schematic) ran at band 9, code 1816 and locked in 14
cycles. It gives 7.76% and 6.56%, against 10.43% and 9.85% with the model read at choose_setting's
band and the preset's frequency (commit 961839d, /work/runs/loop_ff). The transistors' beta is
0.1896 there, the model's 0.2098, its correction over the first cycle 0.1743, and the ring read
from the history 800.04 MHz.

At ff the same replay (``--corner ff --vdd 1.89 --latency-ps 22925``) gives 12.64% and 11.57% with
the ring from the preset read, against the bench's 7.76% and 6.56% with the ring from the history
(0.009% above the preset read). The ss phase step has the least margin of the six figures.

A shift of 0.019% in the ring's frequency moved the tt phase step by 12.5 points here, which is the
size of the spread between presets inside the one-LSB acceptance that the open list holds
(step_comparison_spread). We have not rerun those presets, so whether the ring's frequency from
before the step also removes that spread is not known.

The operating point alone
~~~~~~~~~~~~~~~~~~~~~~~~~

With the band and code fixed, the loop bench no longer needs the band map or the other three N, so
its operating deck now reads N = 16 alone. This takes the band map and three quarters of the
operating deck out of every corner's loop bench, some 880 s of CPU over the three corners in the CI
run of commit e27fe28. The model's beta moves with the windows ahead of the point, as for the model
bench's alpha (about 3%): 0.1851 against 0.1918 at tt, 0.1427 against 0.1380 at ss and 0.2133
against 0.2098 at ff. We reran the operating, pump and kernel decks in copies of that run's loop
folders and replayed the comparison with scripts/step_replay.py (schematic, the closed loops of
that run):

======  ==============================  ==============================
Corner  phase_step_error_pct            freq_step_error_pct
        (four N, N = 16 alone)          (four N, N = 16 alone)
======  ==============================  ==============================
tt      5.45, 8.62                      8.17, 6.89
ss      17.70, 14.98                    14.65, 12.85
ff      7.76, 6.34                      6.56, 5.28
======  ==============================  ==============================

The rows are read from the loop bench itself. Its CI run of commit 1334a15 gives 8.69% and 6.85% at
tt, 14.86% and 12.75% at ss and 6.40% and 5.36% at ff, within 0.1 point of the replay, and these
are the figures that stand.

The replay first took the corner's supply and the restart latency as arguments, and a first ss
replay at 1.8 V in place of 1.71 V gave wrong figures (18.39% and 15.04%). It now reads both from
the run folder (the supply source of loop_on_time.sp and restart_latency_ps in command.log), and on
the CI run of commit 1334a15 it gives back 8.69% and 6.85% at tt and 14.86% and 12.75% at ss.
