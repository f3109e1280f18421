Closed loop from a late restart
==============================

The loop bench used to release the counter into a ring that had run for 100 ns, with the
integral path running from the first edge at two fine codes, and then restart the loop once more
after 40 cycles. It took 2310 s (tt) and 2759 s (ff) of CPU for the transients alone. The bench now
starts the closed loop the way tracking starts in the product, and stops once the lock is shown.

The start
---------

Bias and pump are on from the operating point, with the PFD cleared, the ring stopped and the
counter in reset. At 5 ns the ring and the counter are released together, and the PFD half a
reference cycle later. The counter's first edge comes while the PFD is still cleared, so the first
compared feedback edge is the next one, N ring cycles later. A first-edge run of the same restart
without a reference gives the time from the release to that edge, and the closed-loop runs place
the reference so that the first compared reference edge comes 300 ps before it (the late
restart), or on it (the on-time restart).

The first reference edge with the PFD released loads the integral path with the preset code at
the tracking step (poiseclk_ctrl's TRACK_STEP, half a fine code), as the last frequency run does.
The pull-in rule is rtl/pull_in.sv, which startup_seq.sv uses as well, with PULL_IN_LSB and
PULL_IN_CYCLES read from startup_seq.sv. It holds the integral path until the PFD word is within
one LSB, or for at most 32 cycles. No cell makes the PFD word yet, so tb/loop_cosim.sv quantises
the time from each reference edge to its nearest feedback edge at 40 ps, 8 bits signed, from the
ref and fb nodes, as a stand-in. The word reaches the logic at the next reference edge, as the
product's does. Its edges come through adc_bridges, so each carries up to one time step (24 ps)
of error.

beta is read from the first two compared errors of the late restart. The ring's restart drifts
by itself in those cycles, so the bench also prints beta less the drift of the on-time restart at
the same preset (the difference of the two runs' errors), which is the proportional path's own
correction. The on-time restart then carries the 300 ps phase step at its sixth compared edge,
and a second on-time run a 0.2% reference frequency step at the same edge. model/step.py replays
the integral path and the filter's memory from the transistors' sampler decisions and steps up to
that edge, and predicts the 12 cycles after it with the same schedule.

Results
-------

``signoff sim signoff/poiseclk.toml loop --corner tt --out build/loop-tt1 -j 1``, schematic, tt,
commit 82d451d, late run of 30 cycles. The preset came from the tuning runs (band 14, code 1351).

The late restart's errors in ps, from the first compared edge: 296, 220, 166, 120, 82, 47, 21,
-1, -2, -15, -25, then between -33 and -17 to the end. The word of edge 5 was within one LSB, so
the integral path first moved at edge 6 (pull_in_cycles 6). The error stays inside 50 ps from
edge 5 on.

========================  ==========
Figure                    tt
========================  ==========
lock_cycles               26
static_phase_ps           -24.7
spur_dbc                  -56.5
power_mw                  11.94
beta_raw                  0.256
on_time_drift_ps          -31
beta                      0.151
model_beta                0.188
phase_step_error_pct      42.8
freq_step_error_pct       40.1
loop_cpu_s (late run)     278.5
closed_loops_cpu_s        647.1
bench_cpu_s               1097.8
========================  ==========

The on-time restart at tt runs 31 ps fast in its first cycle and then sits near -40 ps, so the
ring at the preset code runs about 0.035% fast in the closed loop. The model takes the preset's
frequency from the tuning runs, with the pump off, and so decays to zero after the phase step
where the transistors settle at -30 ps. That offset makes up most of both step comparisons'
misses at tt.
