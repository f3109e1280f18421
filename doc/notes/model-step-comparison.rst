Model against transistors after a phase and a frequency step
============================================================

The loop bench compares the phase-domain model with the closed loop on transistors over the 12
reference cycles after a step. The phase step is the first 12 cycles of the 300 ps run from
preset codes. The frequency step is a run of its own from the same preset with no phase error,
in which every reference edge comes 0.2% early from the first compared edge on. The model takes
beta, the PFD's slope near zero and the filter's kernel from the model's own block runs at the
corner, and the preset's frequency and the DAC's slope from the loop bench's tuning runs. Its
integral path is integ_path, loaded with the same code and step, so the bang-bang steps of both
sequences match as long as the signs do. The figure is the rms difference of the two sequences
after the shared first error, over the transistors' rms.

Result
------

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
every cycle. No change was made to the model. The next step is a kernel deck that repeats the
pulse each cycle, as the loop does, and a model beta read at the loop's own band and code.
