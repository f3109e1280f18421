Corner crossings
================

The sign-off corners pair slow transistors with low supply, heat and high passives, and fast
transistors with high supply, cold and low passives. The specification allows any supply from
1.71 to 1.89 V and any junction temperature from -40 to 105 C, and the kit's resistors and
capacitors vary apart from the transistors. So we run each block's shortest bench once at four
crossings that the sign-off corners leave out. These runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - 105 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high

Running them
------------

``make crossings`` writes build/crossings/crossings.toml, which includes the sign-off
configuration and adds these corners, and runs the phases and sampler benches at each crossing,
one process at a time and without mismatch. The configuration also adds two stretch rows with no
bound (tuned_frequency and bb_offset_nominal), so that the tuned ring frequency and the sampler's
offset are recorded where no row of the specification holds them. The ring bench takes 10 to 12
CPU-minutes a corner and runs only when named, for example::

    make crossings CROSSING_BENCHES="phases bbpd ring"
    python3 scripts/crossings.py --bench ring --corner ss_cold

Note that the ring bench runs two ngspice processes side by side (RING_BENCH_JOBS), so a ring
crossing needs two free cores. Each run leaves its log in build/crossings/BENCH_CROSSING.log and the table of all runs in
build/crossings/summary.md. The target fails when any run failed, after all of them have run.

Results
-------

All figures come from the schematic, with no mismatch. The phases and sampler runs were made on
2026-12-22 from 19:46 to 19:55 UTC by ``make crossings`` (``python3 scripts/crossings.py --bench
phases bbpd``), 8 minutes 51 seconds of CPU in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Result
     - CPU
   * - phases
     - ss_cold
     - no band reaches 800 MHz (band 15 at full code gives 681 MHz)
     - failed, no figure
     - 144 s
   * - phases
     - ff_hot_low
     - spacing 0.20 deg at 794.4 MHz
     - met (at most 3 deg)
     - 68 s
   * - phases
     - ss_rc_low
     - spacing 0.24 deg at 796.3 MHz
     - met
     - 54 s
   * - phases
     - ff_rc_high
     - spacing 0.20 deg at 792.0 MHz
     - met
     - 135 s
   * - bbpd
     - ss_cold
     - offset -7.1 ps
     - recorded
     - 34 s
   * - bbpd
     - ff_hot_low
     - offset -0.2 ps
     - recorded
     - 33 s
   * - bbpd
     - ss_rc_low
     - offset +10.8 ps
     - recorded
     - 31 s
   * - bbpd
     - ff_rc_high
     - offset -6.4 ps
     - recorded
     - 34 s

The sampler has no row of its own without mismatch. Its offset feeds the static phase error,
whose budget is 60 ps, and the largest crossing offset (10.8 ps at ss_rc_low) is within it.

For comparison, the phases bench at the sign-off corners gave 0.28 deg at 790.0 MHz at tt and
0.34 deg at 794.6 MHz at ff, and found no band at 800 MHz at ss (777 MHz at the top).

The passives set the ring's speed more than the transistors do. The tuning search settled on
band 7 at ss_rc_low, where the ss corner with high passives tops out in band 15 below 800 MHz,
and ff_rc_high needed band 15 at code 3328, where ff settles in band 6. We read this as the
bias current, which is set by a kit resistor, scaling every band current. A high resistor corner
then leaves little range above 800 MHz even with fast transistors.

Slow and cold
-------------

The ring is slowest at ss_cold, not at the ss corner, and its top is 681 MHz there. The phases
bench fails plainly at that crossing, with no figure. The band legs must be sized for 800 MHz at
slow-cold when the ring is reworked for the range rows.

Ring at slow and cold
---------------------

The ring bench was started at ss_cold on 2026-12-22 at 19:57 UTC with
``python3 scripts/crossings.py --bench ring --corner ss_cold`` and stopped at 20:11 UTC during its
divider pass. That pass runs four ngspice processes side by side, one for each N, and the run was
held to one process. The range pass had finished (7 minutes, one process) and left its table in
build/crossings/ring_ss_cold/spec/ring/ss_cold/tuning.csv. The figures below are read from that
table, with the overlap worked out by the bench's own formula, so no row was judged.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - Row limit
   * - lowest band at code 0
     - 251.1 MHz
     - at most 500 MHz
   * - highest band at full code
     - 669.9 MHz
     - at least 800 MHz
   * - least band overlap
     - 50.8 %
     - at least 20 %

The top of the range misses by 16% at slow-cold, which agrees with the phases bench there.

Not run
-------

The ring's divider pass at ss_cold, and the ring bench at the other three crossings, were not run.
The closed loop and the model were not run at any crossing.
