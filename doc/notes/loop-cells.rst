Closed loop with the quantiser and the lock comparator
=====================================================

Every closed loop on transistors now reads the cells that the product's logic reads. The core
(spice/poiseclk_core.spice) holds the pulse quantiser on the PFD's input nodes ref and fb, and
the lock comparator behind the PFD on up and dn, so both load those nodes in every run, the
preset reads included. The quantiser's raw bits (seen, first, lapn5 to lapn0, tap4 to tap0) go
through adc_bridges into the co-simulation container, where rtl/tdc_decode.sv captures them at
the reference's falling edge and forms the word that the pull-in rule reads. The container sends
the word back out, so the bench can set it beside the measured phase error. The stand-in
quantiser of tb/loop_cosim.sv is gone.

Trim
----

The loop runs start as tracking starts, after the logic's trim search, so they take a static trim.
The bench finds it with the logic's own search (scripts/tdc_bench.py, calibrate) on the cell
alone at the bench's corner, which costs about a minute of CPU, and presets it in the core. We
did not run the search inside each closed loop, because its twelve or more reference cycles run
the quantiser's ring for whole periods with no feedback edge, and those cycles cost the core
several times a tracking cycle (see the relock deck's note). LOOP_TDC_TRIM presets a trim for
working runs, and the bench then says so.

New figures
-----------

The bench prints the trim and the counts of the search, and from the late restart:

==========================  ==========================================================
Figure                      Meaning
==========================  ==========================================================
word_deviation_lsb          largest difference of the word from the phase error over 100 ps
word_offset_lsb             mean of that difference over the words inside the range
settled_word_max            largest word magnitude over the settled cycles
settled_wide_cycles         settled cycles with the comparator's wide high
settled_error_max_ps        largest phase error over the settled cycles
tdc_cal_cpu_s               CPU of the search's runs
==========================  ==========================================================

Runs
----

At tt (first-drawn cell at trim 32 given in LOOP_TDC_TRIM, commit 405b170, run folder
/work/runs/loop/tt3, schematic) the word read 0 at every edge, so word_deviation_lsb was 2.96 (the
first error of 296 ps), word_offset_lsb -0.20, settled_word_max 0, and wide was high in 4 of the
10 settled cycles, whose errors reached 59.1 ps. The loop's own figures moved, which
doc/notes/loop-quantiser-dead-zone.rst explains.

At ss (drawn cell after its branch was merged, commit b773529, run folder /work/runs/loop/ss1)
the search found trim 62 with counts 173, 190, 196, 199, 200 and 201 at trims 32, 48, 56, 60, 62
and 63, the tdc bench's result at ss. The word again read 0 at every edge, so word_deviation_lsb
was 2.98 and word_offset_lsb -0.11. The settled errors stayed within 8.5 ps and wide stayed low
over them. The loop was not run at ff with the cells.

CPU
---

The bench took 3785 s of CPU at tt in that run against 1968 s (32.8 minutes) in the CI run of
commit 5110438: the preset reads 1294 s, the closed loops 2390 s and the late restart alone 1306 s.
At ss it took 3062 s against 1488 s (preset 1018 s, closed loops 1900 s, late restart 1034 s,
the trim search 59 s).
The late restart wrote 66221 time points. The quantiser's ring runs for the time between the
reference and feedback edges of every cycle, and while it runs the whole core takes the small
steps of its 100 ps stages. In the preset reads the feedback edge trails by some 3 ns after the
restart, and in the first cycles of a closed loop by up to a few hundred ps, so those runs grow
the most.
