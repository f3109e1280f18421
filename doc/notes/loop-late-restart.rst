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

The preset comes from read_preset (scripts/preset.py), which reads band and code with the pump off
after a restart, as the frequency runs do, and the same codes again with the pump on. The pump's
dump currents slow the ring by about 50 fine codes at tt, and the logic's last frequency run now
reads with the pump on, so the bench loads the preset code less that shift, and the model takes
the ring's pump-on frequency at the loaded code.

Results
-------

Each run is ``signoff sim signoff/poiseclk.toml loop --corner C --out build/loop-NAME -j 1`` on the
schematic. The first runs read the preset from the bench's former tuning runs (pump on, ring
running 100 ns first), the later ones from read_preset.

The late restart's errors in ps, from the first compared edge, with the edge at which the
integral path first moved:

=====  ======  =============================================================  =========
Run    Corner  Errors (ps)                                                    Path from
=====  ======  =============================================================  =========
tt1    tt      296, 220, 166, 120, 82, 47, 21, -1, -2, -15, -25, then -33     edge 6
               to -17 to edge 30
ff1    ff      301, 213, 163, 121, 85, 57, 40, 24, 19, 9, 1, -1, -24, 15,     edge 6
               then -9 to 4 to edge 29
tt3    tt      298, 234, 188, 151, 119, 90, 70, 54, 37, 26, 23, 15, 25, 16,   edge 8
               15, 9, 11
ff4    ff      298, 219, 174, 136, 108, 83, 62, 51, 40, 38, 27, 34, 26, 25,   edge 7
               19, 21, 15, 12, 7, 13, 9
=====  ======  =============================================================  =========

With the tuning runs' preset the ring ran about 0.035% fast in the closed loop (the on-time
restart sat near -40 ps at tt), which helped the late restart down. read_preset's preset puts the
ring closer to the target, and the late restart then needs 8 cycles at tt to come inside 50 ps,
at about 0.8 of the error a cycle.

=======================  ========  ========  ===========  ===========  ===========
Figure                   tt1       tt2       tt3          tt4          ff4
=======================  ========  ========  ===========  ===========  ===========
Commit                   82d451d   f20623f   4c404a0      7c723aa      7c723aa
Preset                   tuning    tuning    read_preset  read_preset  read_preset
Late run, cycles         30        16        16           20           20
preset band, code        14, 1351  14, 1351  14, 1284     14, 1284     8, 1628
pump_shift_fine_codes                        -50.2        -50.2        -138.3
loaded_code              1351      1351      1334         1334         1766
lock_cycles              26        12        9            13           13
static_phase_ps          -24.7     -21.2     22.9         9.7          18.1
spur_dbc                 -56.5     -55.7     -49.8        -60.0        -53.0
power_mw                 11.94     11.94     11.95        11.94        12.23
beta_raw                 0.256     0.256     0.215        0.215        0.265
on_time_drift_ps         -31       -31       -16.6        -16.6        -23.7
beta                     0.151     0.151     0.158        0.158        0.185
model_beta               0.188     0.188     0.188        0.188        0.210
phase_step_error_pct     42.8      42.8      3.29         3.29         9.59
freq_step_error_pct      40.1      40.1      1.17         1.17         8.28
loop_cpu_s (late run)    278.5     171.9     146.7        184.1        334.3
closed_loops_cpu_s       647.1     545.9     497.7        524.8        947.3
preset_cpu_s                                              811.8        1142.7
bench_cpu_s              1097.8    1018.4    1563.3       1564.3       2454.8
wall time (min)          12.7      11.1      19.0         18.9         30.6
=======================  ========  ========  ===========  ===========  ===========

tt3 missed lock_typical with 9 locked cycles, because 16 cycles left only 9 after its settling,
so the late run now runs 20 cycles (tt4, ff4: 13 locked cycles each). The ff4 bench ran on a
machine shared with other runs, which its wall time shows. ff1 was stopped after its late and on-time runs (its
frequency step run read the outputs of its last edge past the run's end, fixed in e47b016); its
figures above come from the bench's own functions on its waves: 24 locked cycles, -6.9 ps,
-72.9 dBc, 12.23 mW, beta_raw 0.293.

With the tuning runs' preset, the model decayed to zero after the phase step where the
transistors settled at -30 ps, because it took the preset's frequency from the tuning runs. With
read_preset's pump-on frequency at the loaded code, the model follows the transistors within 8 ps
over both steps at tt (3.3% and 1.2%). At ff the model's beta (0.210) is above the measured 0.185,
so it runs ahead of the transistors after the phase step (9.6% and 8.3%). The pump's shift at ff is
138 fine codes. The preset reading itself now takes most of the rest of the
bench's CPU, its runs one after another, so the bench prints preset_cpu_s as well.
