Phases: the ring still drifts when the window opens
=====================================================

After the enable the ring starts about 10% fast and settles to its final frequency with a time
constant of about 6 ns. When the rail switch closes, the header's drain (vh) falls from 1.8 V to
about 1.13 V, and idac dips by about 40 mV and recovers through the header's diode. We read the
dip as that step coupled through the gate-drain capacitance of the header (80 devices of W 5 and
L 1 um). At tt, band 12 and code 2560 without mismatch, the ring ran at 878 MHz in its second
cycle, 802 MHz at 21 ns, 797.6 MHz at 38 ns and 797.3 MHz from 60 ns on.

The bench measures each phase against the mean period of its window, so a period that still
drifts inside the window reads as spacing error. The error grows with the phase's lag, because
ph7 lags by 315 degrees of a period that is slightly off. The 0.050 deg that the bench gave at tt
without mismatch is mostly this drift. Measured against each cycle's own period, the same run
gives about 0.01 deg after 38 ns.

The drift also set where the old tuning search landed. Its trials measured four periods from
16 ns, while the ring still ran about 0.8% fast, so the search settled on codes that ran 0.3 to
1.1% below 800 MHz in the phase run (791.2 to 797.5 MHz at tt).

The table gives the figure against the start of the window and its length. Each column comes
from one long run of the bench's deck at a fixed band and code. A script repeated the deck's
measurement on the saved waveforms for every window, and for the old bench's window it read
0.0503 deg at tt against the deck's 0.0504.

.. list-table::
   :header-rows: 1

   * - Window
     - tt (deg)
     - ff (deg)
     - tt seed 1 (deg)
     - tt seed 2 (deg)
     - tt seed 3 (deg)
     - tt seed 4 (deg)
   * - 8 cycles from 30 ns
     - 0.214
     - 0.210
     - 1.857
     - 0.738
     - 1.170
     - 1.188
   * - 8 cycles from 34 ns
     - 0.089
     - 0.085
     - 1.809
     - 0.720
     - 1.156
     - 1.151
   * - 8 cycles from 38 ns (old bench)
     - 0.050
     - 0.065
     - 1.787
     - 0.716
     - 1.145
     - 1.132
   * - 4 cycles from 30 ns
     - 0.133
     - 0.134
     - 1.812
     - 0.727
     - 1.159
     - 1.154
   * - 4 cycles from 32 ns
     - 0.086
     - 0.083
     - 1.805
     - 0.728
     - 1.148
     - 1.141
   * - 4 cycles from 34 ns (bench now)
     - 0.051
     - 0.045
     - 1.784
     - 0.714
     - 1.150
     - 1.141

Under mismatch the window hardly matters, because the static error of the buffers is more than
ten times the drift. Without mismatch the drift is most of the figure, so the window must open
late enough to keep it near the old bench's reading. We chose 4 cycles from 34 ns, which agrees
with the old bench within 0.02 deg at tt and ff and within 1% for each seed. The settling itself
belongs to the ring's start-up and is not changed by the bench.

Runs: copies of the sign-off run folders of ``signoff sim signoff/poiseclk.toml phases --corner
tt --samples 4 -j 2`` and ``--corner ff --samples 0`` (commit 506821f, schematic), with the
control section replaced by one run of 60 to 70 ns at 6 ps steps at the band and code that the old
search chose. That was band 12 at code 2560 for the run without mismatch and seed 1, band 12 at
code 2304 for seeds 2 to 4 and band 7 at code 2304 at ff. Each ran with ``ngspice -b`` and
sign-off's start-up file, so each seed draws the same mismatch as in the bench. The node voltages
come from one more such run at tt that saved every node at 24 ps steps.
