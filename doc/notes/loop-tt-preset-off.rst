Pump-off preset read at tt
==========================

In the CI run of commit c00fbcc (schematic, quantiser and comparator cells in the core) the loop
bench at tt stopped before its closed runs. Its pump-off read of the preset, preset_off_12_1083
(band 12, code 1083), found no operating point, because gmin stepping and source stepping both
failed. The ring then turned near 150 MHz, 30 rises of ph0 in 205 ns against 165 in the pump-on
reads at the same code, so the counter gave 2 feedback edges in 11 reference cycles and preset.py's
compared_edges() raised. The preset reads hold the quantiser at trim 32 (READ_TRIM). The searched
trim, 25 at tt, goes only to the closed loops.

The bench at commit 3bbe564 stopped in the same way (run folder /work/runs/loop/repro). Its
pump-off read gave 30 rises of ph0, with the ring at 142.1 MHz from 40 to 240 ns and rising by only
0.03 MHz over that span.

Cause
-----

The quantiser is reset on each fall of the reference. While the reference is low, its stopped ring
(s0 to s4), its lap latches (lapn0 to lapn5) and its precharged detectors hold their state only as
charge, so at DC they have no defined value. Even where the solver converged, these nodes sat
between the rails (lapn0 0.29 V, lapn1 0.47 V and lapn5 0.40 V in the pump-on read). Every deck
that holds the quantiser needed gmin stepping, and in the pump-off deck that stepping failed too.

ngspice then falls back to a pseudo-transient, and the transient starts from wherever it stopped.
It says so only in a note ("Transient op started"). At that point the bias filter had not charged.
Its 2 MOhm and 20 pF take about 40 us to settle, so the ring ran at a fraction of its current for
the whole read. The nodes at time zero, read from the two logs of the repro run, show this:

==================  ==============  ===============
Node                Pump-on read    Pump-off read
==================  ==============  ===============
xbias.bd            0.741 V         0.741 V
ibias               0.741 V         0.372 V
iband               0.554 V         0.051 V
idac                0.955 V         1.621 V
vp                  0.891 V         0.900 V
==================  ==============  ===============

We checked that the quantiser causes the failure with decks that only find the operating point
(/work/runs/loop/probe, decks op_off*). The pump-off deck as the bench writes it failed in the same
way, with ibias at 0.371 V. Without the quantiser in the core, dynamic gmin stepping converged and
ibias was 0.7412 V. Without the lock comparator, gmin stepping and source stepping still failed.

Fix
---

Every deck now starts the quantiser the way each fall of the reference leaves it. loop_deck's
core_instance adds ``.ic v(xcore.xtdc.rstb)=0``, which holds the cell's own reset through the
operating point and lets go at time zero, while the reference is low. The decks in which the
quantiser stands alone (the reference buffer's delay and the behavioural plant) set
``v(xtdc.rstb)`` in the same way. The product always has a running reference, so its quantiser is
never idle without a reset. The circuit is therefore left as it is.

Every run through spicerun now checks its log (spicerun.settled_start, called by Run.simulate, so
the loop, preset, tdc, model, ring, kick and relock decks alike). If a run starts from the
pseudo-transient, its bench fails, so a start like this can no longer pass unnoticed. No run of the
CI run of commit 76b7108 started that way.

With the reset held, one thing is still undefined at time zero. The sampler's latch sits at its
midpoint (q and qb 0.908 V, early 0.53 V) in both reads, because neither input is set. The first
reference edge sets the latch, and the preset reads do not use early.

Probe runs
----------

These are the repro run's decks with the reset line added (/work/runs/loop/probe, decks fix_*),
on the schematic at tt. Both found their operating point in dynamic gmin stepping. At time zero the
two reads differ only in the pump's own enable nodes, and ibias equals xbias.bd (0.7412 V) in both.

=========================  ===========  ==============  ==========================
Read at band 12, 1083      ph0 rises    Ring (MHz)      Drift over 8 periods (ps)
=========================  ===========  ==============  ==========================
pump on, as made           165          800.035         -6.93
pump on, reset start       165          800.055         -11.28
pump off, reset start      166          801.721         -342.18
=========================  ===========  ==============  ==========================

The bench's own pump-off deck with the fix (code of commit 5be5d01, /work/runs/loop/probe/bench_off)
read the same 801.721 MHz.

Loop at tt
----------

The whole bench ran at tt with commit e205e36, which merges the quantiser's reset-race fix (commit
7df93a9), on the schematic (run folder /work/runs/loop/tt). Every deck that holds the core found
its operating point in dynamic gmin stepping. The trim search's decks of the cell alone still needed
true gmin stepping, and the search again found 25 (count 200). The preset
was accepted at band 12, code 1081, at 799.981 MHz with the pump on and 801.656 MHz with it off.
The pump therefore shifts the ring by -59.1 fine codes, at 28.3 kHz per fine code.

==============================  ===========
Figure                          tt
==============================  ===========
lock_cycles                     10
static_phase_ps                 14.64
settled_trend_ps_per_cycle      -5.33
spur_dbc                        -48.89
power_mw                        12.09
phase_step_error_pct            8.44
freq_step_error_pct             8.51
beta                            0.1348
beta_raw                        0.1493
model_beta_first_cycle          0.1478
small_step_correction           0.1942
model_small_step_correction     0.2288
pump_shift_fine_codes           -59.13
preset_drift_lsb                0.096
pull_in_cycles                  4
word_deviation_lsb              1.58
settled_word_max                0
settled_wide_cycles             2
bench_cpu_s                     4410
==============================  ===========

settled_trend misses its 0.3 ps per cycle. Over the late restart the integral path walked down from
code 1084 to 1070. At edge 48 it crossed main code 67 to 66 (1072 to 1071), and the error jumped
from 9 to 54 ps on the next edge. When the path stepped back to 1072 at edge 56, the error fell from
14 to -5 ps. The last ten cycles therefore hold the recovery from a DAC borrow and carry, and that
is the carry kick that stands open for the DAC.

The quantiser read 3, 3 and 2 at the first three edges (errors 299, 254 and 202 ps), and 0 from
158 ps down, which is inside its dead zone at tt.

ss and ff were not rerun with the fix. The relock bench's decks get the same reset line through
core_instance, but they were not run either.
