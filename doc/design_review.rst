Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner and recomputing its budgets. Each fault below was found that way, and the plan was
changed before design started. The last column says what shows the fix today and what waits for a
later part of the design. A figure quoted here names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The loop crossover beta times f_ref over 2 pi was taken as the bandwidth. With the Rp Cp pole
       and the PFD's one-cycle delay, beta = 0.30 gives about 3 MHz, and the high end of a 1.5:1 spread
       passes the 4 MHz limit.
     - Aim beta at 0.22, hold its spread within 1.3:1, put the Rp Cp pole near 20 MHz, and compute
       the bandwidth from the exact sampled transfer.
     - Waits for the model bench (rows bandwidth_low and bandwidth_high, pending). The pump's Rp and
       Cp are sized for the 20 MHz pole now.
   * - DR-2
     - high
     - An 8-bit DAC alone moves the feedback edge by tens of ps per reference cycle, so the bang-bang
       limit cycle is as large as the lock window and adds 8 to 16 ps rms of jitter.
     - A 4-bit fine section of about 1/16 of the main step, fed by the accumulator's fine bits, with
       4 fraction bits below it and the decision registered once.
     - Covered now: the dac cell has the fine section, and the closed-loop run at tt (loop bench,
       lock_typical, 12 locked cycles) settles with the phase within 31 ps, the integral path
       stepping in fine codes. The jitter share waits for the model.
   * - DR-3
     - high
     - Relock from codes 1% off takes up to 3.4 us, because the integral path overshoots at full gain
       and drains slowly, and a divider released from the logic lands its first edge late.
     - Restart ring and divider together on a reference edge, halve the step at each sign change
       and double it after 12 equal decisions, rewrite stored codes while locked.
     - The step control is in integ_path and its testbench now. Relock waits for the start-up logic and
       the model (row relock_time, pending).
   * - DR-4
     - high
     - With a 20% DAC span the next band's centre is out of reach, so some targets end in cal_fail
       or at a code where 1% of drift saturates the DAC.
     - Widen the main span to 30% of the band current, hop one band after acquisition when the main
       code is outside 64 to 192, and raise cal_fail only at an end band.
     - The 30% span is in the dac cell now (ring bench, overlap_pct). The band hop waits for the
       start-up logic.
   * - DR-5
     - high
     - A DAC referenced to the bias has a fixed full scale, which can't be 20% of band currents that
       vary 2.5 to 4 times, so either the bottom ripple or the top of the range fails.
     - The ring exports a copy of its selected band current (iband) as the DAC's reference.
     - Covered now: the ring cell feeds iband to the dac, and the ring bench's overlap_pct is 55.8% at
       tt, 54.4% at ss and 59.5% at ff (sign-off run, schematic).
   * - DR-6
     - medium
     - At lock the feedback and reference edges coincide, so a count read on the reference can be
       caught mid-transition, and signals cross between unrelated clocks.
     - Gray-code the count, capture it on the falling reference edge through two flip-flops, allow
       one count of error, and synchronise every crossing.
     - Waits for lock_detect and the logic bench (rows logic_bench, logic_setup, logic_hold, pending).
   * - DR-7
     - medium
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a schematic aimed at 900 MHz
       at ss can end near 675 MHz once drawn.
     - Take wire loads from a floorplan sketch of each route, design the schematic for 1 GHz at ss and
       400 MHz at ff, and size the band legs again from the extracted curve.
     - Covered now at tt: every cell carries its wire loads (doc/floorplan.rst), and the ring bench
       (sign-off run, schematic) gives 457 to 906 MHz at tt. The schematic does not reach the corner
       targets yet (398 to 765 MHz at ss, 529 to 1064 MHz at ff), so range_low and range_high are
       pending. The extracted ring waits for the layout.

Second review of the plan
-------------------------

A second reading of the plan against the specification gave six more cases. Nothing was simulated
for them at the time. Each one is kept here with the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - A lock at one end of the temperature range with a main code near 64 or 192, followed by a
       drift to the other end (about 14% of frequency), saturates the DAC, and the proportional path
       is left to carry the rest as several ns of static phase error.
     - The DAC span and the accepted code window must cover the whole drift in both directions, or
       the bias must compensate it.
     - Not built yet: waits for band_search and a model case that locks at one extreme and tracks to
       the other (pending, review_temperature_drift).
   * - R2-2
     - high
     - Relative noise of the bias, band and DAC currents becomes frequency noise in a
       current-controlled ring, and a tangential ISF of the ring nodes can't see it. One 50 uA
       mirror device alone can give several ps rms.
     - Add the .noise current of the whole bias, band, DAC and header path to the model through the
       ring's current-to-frequency gain, with a bias filter if it is needed.
     - Not built yet: waits for the model (pending, review_bias_noise).
   * - R2-3
     - high
     - A feedback pulse one count wide lets the sampler read fb after it has already fallen, so a
       fast ring is reported late and the integral path runs to the end of the DAC.
     - fb high for about half the reference period at every N, the divider restarted on a reference
       edge, and the sampler modelled from fb's level.
     - The count58 cell holds fb high for 2 to 4 of its 5 to 8 counts (duty 0.41 to 0.51, block runs
       at tt, ss and ff). The band-search cases of both signs wait for the model (pending,
       review_sampler_sign).
   * - R2-4
     - medium
     - Codes stored for another N go stale when the junction warms after they were written, so a
       return to that N starts some 50 main codes off and misses the 1 us relock.
     - Apply the active code's relative drift to the stored codes of every N, changing band where
       needed, and run the relock row after the full drift.
     - Not built yet: waits for code_store and the model (pending, review_stale_codes).
   * - R2-5
     - high
     - lock_detect runs on the reference, so lock stays asserted when the reference stops, and the
       watchdog's flag can't pass a synchroniser whose clock has stopped.
     - The watchdog clears the lock output and the pump enable asynchronously, and only its release
       is synchronised. The logic bench holds the reference high and low.
     - Not built yet: waits for ref_watchdog and the logic bench (pending, review_watchdog).
   * - R2-6
     - medium
     - Mismatch can shrink the main 127 to 128 step so that the carry from main 127, fine 15 to main
       128, fine 0 lowers the current, throwing the phase some 100 ps off.
     - Bound the current jump at every main carry, mismatch included, and feed the worst jump to the
       model.
     - The dac cell has switches scaled with bit weight, and its 127 to 128 step is 1.000 main LSB
       at tt, ss and ff without mismatch (block runs). The mismatch bench waits (pending,
       review_dac_carry).

Review of the first closed loop
-------------------------------

Once the first loop locked on transistors at tt, its netlists and the sign-off run's waveforms (ring
and loop benches at tt, ss and ff, schematic) were read again as a design review, and the plan was
read once more for its relock, drift, lock flag and step comparison. The cases below came from that
reading. The last column gives the run that shows each fix, or says plainly that the fix is not made.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F-1
     - high
     - The ring covers 398 to 765 MHz at ss and 529 to 1064 MHz at ff, so range_high fails at ss,
       range_low fails at ff, and the ss loop finds no band at 800 MHz. The band legs span 2.67:1 of
       current in equal steps, and the frequency follows the rail current only as its 0.58 power.
     - Band legs spanning at least 5:1 of current in roughly equal ratios, aimed at 1 GHz at ss and
       400 MHz at ff with wire loads.
     - Not made yet (pending, repair_range). Attempt 1 is in doc/notes/ring-reband-linear.rst.
   * - F-2
     - high
     - At each main-code borrow the phase jumps 35 to 85 ps in one reference cycle (tt and ff, no
       mismatch), and ff ends with no locked cycle. Switch-gate charge on idac, multiplied by the
       header's 20:1 mirror, accounts for about 90 ps, and the drivers pass a pair through both-off.
     - Shield idac from the switches with a cascode, retime complementary drivers on one edge, and
       make the top bits unary if needed.
     - Not made yet (pending, repair_carry_kick). The dac bench's rows carry_kick and carry_step come
       with the fix.
   * - F-3
     - high
     - The first cycle after the 300 ps step corrects 14% at tt and 18% at ff, about 1.1 MHz of
       bandwidth at tt against the 1.5 MHz floor, with two corners already 1.29:1 apart.
     - Raise Ip or Rp/Rs about 1.6 times, hold the spread within 1.3:1, and read beta from every
       corner's run.
     - Not made yet (pending, repair_loop_gain). The model bench's bandwidth rows judge it.
   * - F-4
     - high
     - After en rises the first ring period is 18% short and the ring is still 5% fast after seven
       cycles, so the first feedback edge after a restart lands about 1 ns early.
     - Keep the header in saturation while the ring is stopped, its current steered to a dummy load.
     - Not made yet (pending, repair_restart).
   * - F-5
     - medium
     - After the 300 ps step the phase overshoots to -104 ps and stays near -100 ps for ten cycles,
       because the integral path integrates the sampler's sign while the proportional path settles.
     - Choose the step schedule in the model for a phase step and a 1% frequency error, and use it in
       the RTL and in every transistor run.
     - Not made yet (pending, repair_step_schedule).
   * - F-6
     - medium
     - The benches preset the PFD's latches with .ic because the circuit has no clear, and at power-up
       the PFD can hold dn and pull vp down before the first reference edge.
     - A clear input on the PFD, driven before the pump is enabled, and no .ic of inner nodes.
     - Not made yet (pending, repair_pfd_clear).
   * - F-7
     - medium
     - The CI run took 39 to 47 minutes with two corners' loops, with 8 minutes in each divider pass.
     - Check the divider at the ends of the range, run a corner's runs side by side, and use the
       two-run fallback where a corner's loop passes 30 minutes.
     - Not made yet (pending, ci_time).
   * - F-8
     - high
     - With stored codes 1% off, a cycle model with the plan's latency relocks in 1.7 to 12 us for
       beta of 0.29 to 0.19 under the halving and doubling rule, and in about 1.1 us under the best
       plain bang-bang schedule.
     - A linear reading of the phase error (the PFD pulse quantised to a few bits) steps the
       accumulator in relock and acquisition, then hands over to bang-bang at one fine code.
     - Not made yet (pending, repair_relock_linear and relock_time).
   * - F-9
     - high
     - A code accepted at 64 keeps 3.4% of reach toward zero, about 29 C of drift at 0.1% per C, so
       lock taken at 27 C is lost near 61 C.
     - A temperature coefficient on the band reference from the bias, so the DAC carries only the
       remainder.
     - Not made yet (pending, repair_drift_compensation).
   * - F-10
     - medium
     - The sampler's balance over 64 cycles is even during 350 ps swings and up to 12 off when
       settled, so no threshold on it separates lock from acquisition.
     - Lock only after 64 cycles with no PFD pulse wider than about 40 ps and the right count.
     - Not made yet (pending, repair_lock_flag).
   * - F-11
     - medium
     - A 1.5 us comparison window costs 37 minutes a run on transistors, two runs a corner.
     - Compare over 12 cycles from lock after a phase step and after a 0.2% frequency step.
     - Not made yet (pending, repair_step_comparison).
   * - F-12
     - medium
     - With the doubling rule a 5% error in beta makes the sequences differ by 3.5 to 110%, so a
       sound model fails the comparison.
     - Hold the tracking step through the 12 compared cycles, while the sampler's sign stays fixed.
     - Not made yet (pending, repair_step_comparison).
