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
offset are recorded where no row of the specification holds them. The ring bench takes about 14
CPU-minutes at ss_cold and runs only when named, for example::

    make crossings CROSSING_BENCHES="phases bbpd ring"
    POISECLK_SIMULATORS=1 python3 scripts/crossings.py --bench ring --corner ss_cold --out /work/runs/NAME

The ring bench runs up to RING_BENCH_JOBS ngspice processes side by side (2 by default), and
never more than POISECLK_SIMULATORS. Each run leaves its log in OUT/BENCH_CROSSING.log and the
table of all runs in OUT/summary.md, where OUT is build/crossings unless --out names another
folder. The target fails when any run failed, after all of them have run.

At ss_cold the ring's slowest settings run near 164 MHz, where the bench's 14 ns window holds
only two or three periods. The ring bench therefore runs every setting whose window holds fewer
than four of its own periods once more, with its settle and window stretched together (see the
note Ring bench: windows too short at slow-cold). tuning.csv gives each setting's window.

Results
-------

All figures come from the schematic, with no mismatch. The phases and sampler runs were made on
2026-12-22 from 19:46 to 19:55 UTC by ``make crossings`` (``python3 scripts/crossings.py --bench
phases bbpd``), 8 minutes 51 seconds of CPU in all, on the ring before the equal-ratio one. They
were not run again on the equal-ratio ring.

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

Ring at slow and cold
---------------------

The ring bench ran at ss_cold on the equal-ratio ring on 2026-12-24 from 18:45 to 18:59 UTC,
with ``POISECLK_SIMULATORS=1 RING_BENCH_JOBS=1 python3 scripts/crossings.py --bench ring --corner
ss_cold --out /work/runs/ring/crossings`` at commit 44ab7be (schematic, no mismatch, run folder
/work/runs/ring/crossings/ring_ss_cold). Every row got a figure, and all four are met.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ss (sign-off corner)
     - Limit
   * - range_low (band 0 at code 0)
     - 163.82 MHz
     - 296.12 MHz
     - at most 500 MHz
   * - range_high (band 15 at full code)
     - 816.10 MHz
     - 861.56 MHz
     - at least 800 MHz
   * - band_overlap
     - 51.06 %
     - 50.76 %
     - at least 20 %
   * - divider_range
     - 0 miscounts
     - 0 miscounts
     - 0

The ss column is the ring bench at ss at commit d0fe3bb (doc/notes/ring-bench-cost.rst). At
ss_cold the bench took 806.7 s of CPU in its ngspice runs: 345.3 s for the 32 first range runs, 101.4 s for the
eight settings run again with a stretched window (bands 0 to 2 at both codes, band 3 at code 0
and band 4 at code 0, windows of 17.1 to 26.9 ns), and 252.8 and 107.2 s for the divider runs at
the slow and the fast end.

The ring is slowest at ss_cold, not at the ss corner. Its top there is 816.1 MHz, 2.0% above the
800 MHz row on the schematic, against 7.7% at ss. The cold raises the threshold voltage and the low
supply leaves the starved ring little headroom, which outweighs the faster mobility. The top
bands compress here as at ss (band 14 to 15 adds 6.5% at full code). Extraction will take far
more than 2%, so the drawn ring must get its margin for slow-cold from its stages, and its range
must be run at ss_cold on the extracted ring as well as at the corners (pending, ring_top).

Earlier ring
~~~~~~~~~~~~

On the ring before the equal-ratio one the ring bench was started at ss_cold on 2026-12-22 at
19:57 UTC and stopped at 20:11 UTC during its divider pass, which then ran four ngspice processes
side by side. Its range pass gave 251.1 to 669.9 MHz with at least 50.8% overlap, and the phases
bench found no band at 800 MHz (band 15 at full code gave 681 MHz).

Not run
-------

The phases and sampler benches were not run again at the crossings on the equal-ratio ring. The
ring bench ran at ss_cold alone and not at the other three crossings. The closed loop, the model
and the DAC benches were not run at any crossing.
