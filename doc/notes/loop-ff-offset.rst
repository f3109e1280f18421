Closed loop at ff: the preset's 0.16% offset
============================================

At ff the closed loop ran about 0.16% fast at a preset that the loop bench's tuning runs put on
target (band 8, code 1773), overshot its 300 ps step to -152 ps and kept only 3 locked cycles
(see the note on the loop at ff after the bias filter). We looked for the cause by reading the
ring's frequency at that band and code in every state that separates the closed loop from the
tuning runs. The offset turned out to be numerical. On the way we found a real shift of the same
kind and larger: the pump's dump currents move vcm, and the logic read its frequency runs with the
pump off.

All runs below are schematic runs of frequency_run in scripts/preset.py (or of the loop bench's
own functions where named), driven from a scratch script in the environment that
`signoff sim signoff/poiseclk.toml loop --corner C` sets up, with the circuits of commit 506821f
and the script of commit d7374ec (e531fc5 for the runs at 6 and 3 ps, with the step set in the
scratch script). A frequency run restarts ring and counter
together 200 ps after a reference edge, with band and code static, and takes N times the feedback
frequency from the second compared edge to 8 periods later. Where the counter or the reference is
held, ph0 is counted over the same span.

Trap's step, not the circuit
----------------------------

With the integral path's step cut to 1/16 of a fine code (so that it holds the code), the loop
bench's frequency step run at ff still moved by only +7.3, +4.2 and +1.6 ps in its first cycles
against the +40 ps that a 0.2% faster reference gives, and it settled near +10 ps. vp rose by only
0.74 mV over the run, which is 0.027% of ring frequency. The ring in that deck ran at 800.5 to
801.2 MHz before the loop closed at 100 ns and at 801.6 MHz (16 times the stepped reference) after,
so it started 0.2% fast although no open-loop state below comes within 0.02% of that. (Run: the
bench's first_feedback_edge and frequency_step at ff with PRESET_STEP set to 0, commit 506821f.)

The one thing that differs is the time step. The closed-loop deck carries d_cosim, whose events
hold the step near 5.5 ps on average (67097 points over 370 ns), while the tuning runs and the
frequency runs at the 24 ps limit of loop_deck.transient take about 15 ps. Trap integration reads
a ring slow at coarse steps, roughly by the square of the step:

.. list-table::
   :header-rows: 1

   * - Largest step
     - Ring at ff, band 8, code 1773, pump on
   * - 24 ps
     - 799.998 MHz
   * - 6 ps
     - 801.592 MHz
   * - 3 ps
     - 801.649 MHz

So the tuning runs read this ring 0.21% slow against the converged value (about 801.68 MHz by
the square law), and the closed loop, with its fine steps, ran 0.2% faster than the preset it was
given. At tt the error is far smaller, which fits only the ff loop showing it: read_preset settled
on band 14, code 1284 at 24 ps and on code 1277 at 6 ps, about 0.02% apart.

The closed-loop decks now set xtrtol=7 (see the note on the closed loop's CPU time), so they
take about as many time points as the tuning runs and read the ring with the same error. What
the loop needs is a preset read at the closed loop's own step, so the frequency runs of
scripts/preset.py use the same 24 ps step. A read at 6 ps (1902 s of CPU in nine runs at tt,
against 812 s in eight at 24 ps) would put the preset 0.2% off the closed loop at ff again,
the other way. Every frequency that a deck reads at 24 ps at ff, such as the ring bench's
range runs, is slow by about 0.2% against a converged step, and the range rows keep that
error.

The states of the closed loop
-----------------------------

At the same step, every other difference between the tuning runs and the closed loop moves the
ring by at most 0.02% at ff. The tuning runs held the counter in reset and the reference low, with
the ring running since 1 ns and the pump on behind the cleared PFD.

.. list-table::
   :header-rows: 1

   * - Run at ff, 24 ps, band 8, code 1773
     - Reference
     - Counter
     - Ring
     - Ring (MHz)
   * - as the tuning runs (a)
     - held low
     - in reset
     - from 1 ns
     - 800.097
   * - reference running
     - running
     - in reset
     - from 1 ns
     - 799.941
   * - counter running
     - held low
     - released at 30.2 ns
     - from 1 ns
     - 800.124
   * - ring restarted
     - held low
     - in reset
     - restarted at 30.2 ns
     - 800.103
   * - counter and reference running
     - running
     - released at 30.2 ns
     - from 1 ns
     - 799.952
   * - restarted, reference held
     - held low
     - released
     - restarted
     - 800.062
   * - restarted, counter held
     - running
     - in reset
     - restarted
     - 799.987
   * - as the frequency runs, pump on (c)
     - running
     - released
     - restarted
     - 799.998
   * - PFD running at zero phase error, pump on
     - running
     - released
     - restarted
     - 800.069
   * - code 0 in the operating point, 1773 at 300 ps
     - running
     - released
     - from 1 ns
     - 799.833

The PFD run took its feedback input from the reference node in a copy of the core, so that the
pump saw the PFD's reset pulses of a locked loop. The last row starts the DAC as the closed-loop
deck's d_cosim does, at code 0 in the operating point. It moves vp from 0.9301 V at the operating
point to 0.9237 V at 20 ns and back over some 200 ns, and the ring creeps up by 0.1% through that
time, but the bias line ibias moves by only 2 uV. The loop bench's closed loop starts the same way.
Its first 200 ns are spent before the loop's run, so this costs little there, but a deck that
presets the code in the operating point would remove it.

Pump on and pump off
--------------------

The pump enabled behind the cleared PFD dumps both its source and its sink into vcm, and their
mismatch moves vcm through the divider's 6 kOhm (down at tt and ff, up by 11.1 mV at ss). vp
follows it through Rp, and the ring follows vp.

.. list-table::
   :header-rows: 1

   * - Corner, band, code, step
     - Pump off (b)
     - Pump on (c)
     - Shift
     - vcm off, on
   * - tt, 14, 1351, 24 ps
     - 801.934 MHz
     - 800.324 MHz
     - -0.201%
     - 0.9002 V, 0.8909 V
   * - ff, 8, 1773, 24 ps
     - 804.470 MHz
     - 799.998 MHz
     - -0.556%
     - 0.9435 V, 0.9280 V

The PFD running with the pump off (the frequency runs as the logic had them) read 804.469 MHz at
ff, as the PFD cleared. At the 6 ps step the shift in fine codes is as follows (1/16 of a main
code, with the slope from a second read 24 codes away):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, code
     - Pump off
     - Pump on
     - Shift
     - Slope
     - Shift in fine codes
   * - tt (read_preset, commit 8436539)
     - 14, 1277
     - 799.974 MHz
     - 798.386 MHz
     - -1985 ppm
     - 26.99 kHz
     - -58.8
   * - ff (at the sign-off run's preset)
     - 8, 1773
     - 806.102 MHz
     - 801.592 MHz
     - -5595 ppm
     - 28.60 kHz
     - -157.7
   * - ss (the nearest end)
     - 15, 4095
     - 759.461 MHz
     - 760.547 MHz
     - +1430 ppm
     - 21.15 kHz
     - +51.4

At ss no band reaches 800 MHz, so read_preset fails there and the shift is read at the top of
band 15. At tt the same read at 24 ps gave band 14, code 1284 and -50.2 fine codes (commit
d7374ec). Every shift is far more than the 3 LSB that the last frequency run accepts, so the logic
handed tracking a code that ran 0.14 to 0.56% off once the pump came on.

Turning the pump on is worse. It pulls vcm from 0.9435 V to about 0.60 V at ff within 20 ns, and
vcm comes back with a time constant of about 40 ns, still 3 mV short after 200 ns. Enabled at the
restart edge of a run, the pump made the run read 787.194 MHz (-1.6%), and enabled at its baseline
edge, 779.159 MHz (-2.6%). A run with the pump on must therefore find it on for some 300 ns
before, so the logic now enables the pump behind the cleared PFD from the band search on and keeps
it on through every restart, frequency run and self-refresh, until tracking releases the PFD. Every
frequency run then reads the ring as tracking will run it. The PFD stays cleared in the runs, so
the word must come from the reference and feedback edges themselves (the pulse quantiser is not
built yet). The watchdog still turns the pump off while the reference is lost, and the relock
after it starts with the dip.
