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
- The late restart on transistors stays in the bench as its transistor mode, which `make lock` runs
  at tt outside CI.
- The model bench reads each N's operating point in a deck of its own, the four side by side, with
  six workers in place of four. Each deck starts with the same 100 ns settle, so the four take about
  1.9 times the CPU of the one deck, and the corner's longest path becomes the restart run.

Results
-------

At ff, from the preset of the run of ddba481 (band 9, code 1817, trim 0), the settling run took
277 s of CPU against the late restart's 2823 s, and the fit 375 s. It locked with 56 cycles in
lock at the end (55 on transistors), a static phase of -4.7 ps (16.1) and a settled trend of 1.16
ps per cycle (-3.43). The model bench alone at ff (``signoff sim ... model --corner ff -j 1``) took
6.6 minutes against 9.9 in the fault run of ddba481, and gave bw_max_mhz 3.678 against 3.677,
bw_min_mhz 3.407 against 3.427, lock_us 4.74 against 4.88 and relock_us 0.92 as before.
