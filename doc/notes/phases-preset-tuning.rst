Phases: preset band and code in place of the tuning search
===========================================================

The phases bench used to find its band and code by a binary search over the bands at mid code
and then over the code, with 6 or 7 transient trials of 30 ns at 24 ps steps, before its 50 ns
phase run at 6 ps steps. Each trial cost about 8 s of CPU and the phase run about 26 s, so the
search took more than half of every run, and the bench came to 80 to 90 s a seed. With 30 seeds,
three corners and two planted faults that rerun the corners, that came to about an hour of CPU in
every CI run.

How the bench tunes now
-----------------------

The deck starts from a preset band and code for the corner, which it tells apart by the supply
that sign-off gives it (the parameter vdd).

.. list-table::
   :header-rows: 1

   * - Supply
     - Corner
     - Band
     - Code
     - Ring without mismatch (MHz)
   * - 1.8 V
     - tt
     - 12
     - 2656
     - 800.3
   * - 1.89 V
     - ff
     - 7
     - 2464
     - 800.2
   * - 1.71 V
     - ss
     - 15
     - 4095
     - 760.2

Every run is a full phase run of 41 ns at 6 ps steps. A run whose ring is within 1% of 800 MHz
one period after 34 ns is measured as it stands. Otherwise the deck takes the next band and code
from a tuning model of the ring, f = A (band + 24) (1 + gain (code - 2048)), which fits the old
search's trials within 0.5% at tt and ff and within 3% at ss. A comes from the last run, and gain
(3.5e-5 per code at first) is fitted to the last two runs of the same band, which makes the
second correction in a band a secant step. The band only changes when the code would leave 0 to
4095, and the deck stops when the next setting is the one it just ran. After at most four runs
the last one must be within 2%, or the deck stops with an Error line that names the frequency,
band and code.

Under mismatch the ring at the tt preset ran from 778 to 826 MHz over the 30 seeds (mean 798.2,
sigma 12.5 MHz), so no preset alone lands every seed within 2%. Half of the seeds (15 of 30) took
a second run, and every one of those landed within 0.1% of 800 MHz on it. We kept the 1% window,
which holds the measured frequency within 1% of the target. A 1.5% window would have saved 5
of the 45 runs.

A separate frequency trial ahead of the phase run would have to wait out the same settling
(a trial read at 16 ns runs 0.8% fast), so at 24 ps steps it would cost about 9 s on every run,
an estimate from the old trials. Using the phase run as its own trial costs a second phase run on
half of the seeds instead, which comes to about the same under mismatch and less on the runs
without it.

The first run is now also read from its third cycle, and a run that this early reading puts more
than 1.1% from the target stops at 4.5 ns in place of 41 ns. The second run then starts at the
setting that the early reading gives. The note "Phases and bbpd benches: cost" gives the reading,
its ratios at each corner and the runs.

The phase run keeps its 6 ps steps and its measurement, and the window is now 4 cycles from
34 ns in place of 8 cycles from 38 ns. The note on the ring's drift in the window gives the
reasons and the figures for other windows.

Results
-------

All figures come from the schematic. The old bench is commit 506821f, the new one is commit
e863054. CPU is the user time of ``signoff sim`` for the runs without mismatch and of ngspice
alone for each seed.

.. list-table::
   :header-rows: 1

   * - Run
     - Old MHz
     - Old deg
     - Old CPU (s)
     - New MHz
     - New deg
     - New CPU (s)
   * - tt, no mismatch
     - 797.5
     - 0.0504
     - 85.7
     - 800.3
     - 0.0529
     - 23.4
   * - ff, no mismatch
     - 795.2
     - 0.0650
     - 123.2
     - 800.2
     - 0.0532
     - 26.1
   * - ss, no mismatch
     - 765.6, Error
     - no value
     - 107.7
     - 760.2, Error
     - no value
     - 20.9
   * - tt seed 1
     - 791.8
     - 1.785
     - 81.7
     - 794.6
     - 1.792
     - 22.2
   * - tt seed 2
     - 796.1
     - 0.716
     - 90.0
     - 805.8
     - 0.725
     - 22.1
   * - tt seed 3
     - 791.2
     - 1.144
     - 89.0
     - 801.1
     - 1.145
     - 23.0
   * - tt seed 4
     - 792.5
     - 1.133
     - 90.0
     - 802.3
     - 1.126
     - 21.9

Each seed agrees with the old bench within 1.3%, and the runs without mismatch within 0.012 deg.
Over 30 seeds at tt the new bench gives a mean of 1.393 deg and a sigma of 0.357 deg, so mean +
3 sigma is 2.463 deg. The project's results table gives 2.45 deg (mean 1.38, sigma 0.36) for the
old bench, which was not run again over 30 seeds here. The row phase_spacing stays met. The 30 seeds and the nominal run took 1093 s of CPU and 9 minutes 44
seconds on two cores, where the old bench took 430 s for the nominal run and 4 seeds alone.

At ss the preset is already the top of the range, so the deck stops after one run with "Error:
tuned ring runs at 760.15 MHz at band 15 code 4095 which is more than 2 percent from 800 MHz".
The old bench reached the same end after 16 trials ("Error: tuning missed 800 MHz by more than
2 percent", with 765.6 MHz read from its last trial, which runs fast as the ring still settles).

The two planted faults still patch spice/oscillator.spice and apply to the new bench. At tt the
strobe load of ph3 wired to ph2 (circuit_phase_load) gave 13.33 deg at 800.3 MHz, and the dummy
clock buffer of r3 left out (circuit_phase_dummy) gave 0.394 deg at 802.2 MHz, against 13.3 and
0.38 deg with the old bench. At ff they gave 11.20 deg at 800.2 MHz and 0.506 deg at 802.4 MHz.
So the first still fails the row at tt and ff, and the second still passes it and stays a listed
miss.

Corner crossings
----------------

The crossings are where the supply names the wrong preset, so they exercise the band changes.
Every figure below is without mismatch, from the new bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Runs
     - Result
     - CPU (s)
   * - ff_rc_high
     - band 7 code 2464 at 599.1 MHz, then band 15 code 4095 at 797.8 MHz
     - 0.062 deg at 797.7 MHz
     - 47.1
   * - ff_hot_low
     - band 15 code 4095 at 988.9 MHz, then band 10 code 1890 at 849.3 MHz, then band 10 code 242 at 804.5 MHz
     - 0.048 deg at 804.4 MHz
     - 63.7
   * - ss_rc_low
     - band 15 code 4095 at 935.1 MHz, then band 12 code 1853 at 855.1 MHz, then band 12 code 25 at 813.3 MHz, then band 10 code 1503 at 813.7 MHz
     - 0.035 deg at 813.6 MHz
     - 89.0
   * - ss_cold
     - band 15 code 4095 at 662.9 MHz
     - Error line, no value
     - 22.0

At ss_rc_low the bands lie closer together than the model's offset of 24 says, so the deck spent
all four runs and ended 1.7% fast, inside the 2% check. Note also that ff_rc_high only just
reaches 800 MHz, at the top of band 15.

We tried fitting the offset as well, from the last run in another band once the gain was known.
At ss_rc_low it came to about 82 from bands 15 and 12, and the fourth run went to band 5 at code
2244, which ran at 722.9 MHz, so the deck failed there. The ring's frequency grows less than in
proportion to the band current, so an offset fitted at the top of the range overstates it lower
down. The bench keeps the fixed offset.

Checks of the control section
-----------------------------

The tuning and the measurement were run on a stand-in netlist of ideal pulse sources outside the
project: eight phases at a frequency set by the band and code parameters through the tuning model,
with phase errors chosen per phase and edge. These are hand runs of ``ngspice -b`` and not part of
the project's tests.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - preset 0.4% fast
     - one run, 803.2 MHz
   * - preset 3% slow, 8% fast
     - two runs in band 12, 798.6 and 803.6 MHz
   * - code gain 2.0e-5 (the deck starts from 3.5e-5), 2.5% slow
     - three runs, the last in band 14 at 800.0 MHz
   * - 650 MHz at the ff preset, 952 MHz at the ss preset
     - two runs each, band 15 at 801.0 MHz and band 11 at 802.9 MHz
   * - range tops at 760 MHz (ss preset), 726 MHz (548 MHz at the ff preset) or 454 MHz
     - Error line and exit 1
   * - ph3 1.5 deg late on rising edges
     - 1.500 deg
   * - ph6 2.25 deg early on falling edges
     - 2.250 deg
   * - errors of -1.3, 0.6, -0.4 and 0.95 deg on four phases
     - 1.299 deg
   * - ph2 and ph6 swapped
     - 180.0 deg
   * - ph5 held low, or ph0 held low
     - Error line and exit 1

Runs: ``signoff sim signoff/poiseclk.toml phases --corner C --samples 0 -j 1`` at tt, ff and ss,
``--corner tt --samples 4 -j 2`` for both benches and ``--corner tt --samples 30 -j 2`` for the
new one, with the CPU of each seed from ``ngspice -b`` on that seed's deck in its sign-off run
folder. The faults ran as ``signoff sim signoff/poiseclk.toml phases --corner C --samples 0 -j 1``
at tt and ff in copies of the project at commit e863054 with each patch from tests/faults applied
by ``patch -p1``. The crossings ran as ``signoff sim CONFIG phases --corner C --samples 0
-j 1`` with the configuration that scripts/crossings.py writes, at commit e863054 and, for the
fitted offset, at commit 37cfb5f.
