CI run stopped at its time limit again
======================================

The CI run of commit d8cefe9 on the landing machine did not finish inside CI's 120 minutes. Its
sign-off part took 6088 s, against 5048 s for commit ddba481 in a clean-clone run here, and CI
stopped it while the planted faults ran. So that machine ran about 1.2 times slower, and the
109.5 minutes measured here came to about 134 minutes there.

Cause
-----

Two paths set the run's length, and neither can be shortened by giving runs slots in another
order (sign-off run folders of the run of ddba481, file times and the benches' own CPU counts):

- The loop bench at ff got its signoff slot 13 minutes into the sign-off part and ended 71
  minutes later. 47 of those minutes were its late restart on transistors, 61 reference cycles
  at 2823 s of CPU, which can only start once the preset is read. The late restarts took 37, 31
  and 47 CPU-minutes at tt, ss and ff, so every corner's closed loop took over the 30 minutes
  beyond which the specification gives the two-run fallback in its place.
- The faults run after the sign-off part, and signoff gives each of the five faults one core. The
  circuit_rp_width fault reruns the model bench one corner after another (362, 473 and 591 s at
  ss, tt and ff). At each corner its longest path was the band map and then the operating deck,
  which reads the four N one after another in a single transient of 550 ns (268 to 455 s of CPU).

Fix
---

- The loop bench runs the two-run fallback at every corner. The settling run is the late restart
  with the oscillator fitted at the preset band and code (frequency against code and vp, and the
  pump's reference current, from 340 ns of the ring on transistors) and ideal dividers, while the
  PFD, pump, sampler, quantiser, lock comparator and logic stay as they are. lock_cycles,
  static_phase, settled_trend and the word figures come from it. A run on transistors restarted
  on time at the preset holds ten cycles in lock and gives the count, the ring's spur and the
  power over them, and then takes the 25 ps small step. lock_cycles stands only where that run
  held count N within 50 ps in each of the ten cycles and the on-time restart on transistors
  corrected its 300 ps step the right way. The on-time and frequency-step runs stay on transistors
  for the model's comparison, and the on-time run ends after its 12 compared cycles now that the
  small step has moved.
- The closed loops and the model's block runs at the loop's band and code start with the preset's
  accepting read, as the late restart did, and are stopped and started again if the search reads
  on. Every closed loop and the fit take simulator slots first. The fallback leaves out the
  preset's pump-off read, whose shift no figure of it uses.
- The late restart on transistors stays in the bench as its transistor mode, which ``make lock``
  runs at tt outside CI.
- The model bench reads each N's operating point in a deck of its own, the four side by side, with
  six workers in place of four. Each deck starts with the same 100 ns settle, so the four take about
  1.9 times the CPU of the one deck, and the corner's longest path becomes the restart run.

Results
-------

At ff, from the preset of the run of ddba481 (band 9, code 1817, trim 0), the settling run alone
took 277 s of CPU against the late restart's 2823 s, and the fit 375 s. The model bench alone at
ff (``signoff sim ... model --corner ff -j 1``) took 6.6 minutes against 9.9 in the fault run of
ddba481.

The CI run of commit b6cacdf on a clean clone here (``env HOME= CI=true /usr/bin/time -v bash
.ci/run``, 8 cores, nothing else running) took 97.4 minutes and 648.4 CPU-minutes, against 109.5
and 619.1 for ddba481. The sign-off part took 4540 s against 5048 s, and the faults 1199 s
against 1427 s. The run of b6cacdf still started the frequency-step and in-lock runs and the
model's block runs only after the preset's last read, without taking slots first, and read the
pump's shift, which no figure of the fallback uses. These were changed after it.

====================  ==========================  ==========================
Loop row              late restart, transistors    two-run fallback
                      (ddba481)                    (b6cacdf)
====================  ==========================  ==========================
lock_cycles           10, 17, 55                  53, 53, 56 (10 of 10 in
                                                  lock on transistors)
static_phase (ps)     14.99, -1.17, 16.11         7.83, -10.25, -4.70
settled_trend         -5.97, 2.61, -3.43          -0.17, 0.51, 1.16
reference_spur (dBc)  -48.3, -60.9, -48.2         -64.0, -73.6, -61.8
power at tt (mW)      12.09                       12.08
model_phase_step (%)  10.64, 13.18, 8.93          10.64, 13.18, 8.93
model_freq_step (%)   6.58, 6.16, 8.93            6.58, 6.16, 8.93
====================  ==========================  ==========================

The step comparisons are the same, because their runs are the same up to their last compared
cycle. The spur and power now come from ten cycles in lock right after an on-time restart rather
than from the last ten of a late restart, and the settling run's oscillator has no DAC carry, so
the kick that ended the transistor run at tt is not in it.

The sign-off part is bound by CPU now. Every core was busy for most of it, and a run cost 1.3 to
1.75 times the CPU that it took on a quiet machine (band map at ff 221 s against 126 s, the fit 519
s against 375 s). The loop bench took 303.8 CPU-minutes, 44 to 47% of it in the preset reads, the
ring bench 77.5 and the model bench 80.9, against 63.0 with one operating deck. The four decks moved
the model's figures, because each point's figures depend on the windows ahead of it: relock_us
went from 1.02, 1.62 and 0.92 us to 0.92, 1.80 and 0.92 us at tt, ss and ff, lock_us from 4.82,
4.54 and 4.88 to 4.76, 5.26 and 4.74, and the jitter estimate from 10.38 to 10.84 ps. The fault
run's model bench took 282 s at ss and 916 s at ff after it, beside 771 s at tt, where the ring
noise runs now wait beside the four decks.

What is left
------------

The run is inside CI's 120 minutes here by 22.6 minutes, and the landing machine ran the sign-off
part 1.2 times slower than this one. It is still over three times the specification's 30 minutes
(ci_time). The next cuts are in CPU: the preset reads, and runs that cost less under load.
