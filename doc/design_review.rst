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
     - The model bench computes the exact sampled transfer at every N from block runs at the
       corner: 2.4 to 3.7 MHz at tt, ss and ff (bandwidth_low and bandwidth_high met). The pole
       came out near 10 to 12 MHz rather than 20, because vcm is not a low impedance.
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
     - The step control is in integ_path, and the logic restarts ring and divider together and
       rewrites stored codes while locked. The model bench's relock from a measured restart misses
       1 us (pending, relock_time and repair_restart).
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
     - lock_detect keeps the count in Gray code and reads it on the falling reference edge through
       two flops. The logic bench case dr6_edge_sweep moves fb from -100 to +100 ps about the
       reference and passes. Timing of the logic waits for its flow (logic_setup, logic_hold).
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
     - The logic bench locks at one end and tracks the model's ring to the other (r2_1_cold_to_hot
       and r2_1_hot_to_cold, phase within 21.5 ps, lock held), with the model's straight-line
       drift. The drift deck measures the ring at fixed codes on the schematic at tt: +9.1% from
       -40 to 105 C, against 4.0% and 3.3% of DAC reach outside the accepted window
       (doc/notes/ring-drift.rst). With that drift in the cycle model the lock taken at 105 C runs
       out of DAC at -22 C (tests/test_drift.py, a listed miss). Neither fix is made (pending,
       repair_drift_compensation).
   * - R2-2
     - high
     - Relative noise of the bias, band and DAC currents becomes frequency noise in a
       current-controlled ring, and a tangential ISF of the ring nodes can't see it. One 50 uA
       mirror device alone can give several ps rms.
     - Add the .noise current of the whole bias, band, DAC and header path to the model through the
       ring's current-to-frequency gain, with a bias filter if it is needed.
     - The model bench adds the .noise of the bias and header path through the ring's current gain.
       The bias now filters the legs' gate line at about 4 kHz (2 MOhm, 20 pF) with a timed bypass
       at start, so the bias path gives 8.56 ps and the whole estimate 8.66 ps at tt (model bench,
       schematic, doc/notes/bias-noise-filter.rst), within the jitter row and its stretch.
   * - R2-3
     - high
     - A feedback pulse one count wide lets the sampler read fb after it has already fallen, so a
       fast ring is reported late and the integral path runs to the end of the DAC.
     - fb high for about half the reference period at every N, the divider restarted on a reference
       edge, and the sampler modelled from fb's level.
     - The count58 cell holds fb high for 2 to 4 of its 5 to 8 counts (duty 0.41 to 0.51, block runs
       at tt, ss and ff). The model's sampler reads fb's level, and the logic bench cases
       r2_3_search_slow and r2_3_search_fast lock with the worst search errors of both signs.
   * - R2-4
     - medium
     - Codes stored for another N go stale when the junction warms after they were written, so a
       return to that N starts some 50 main codes off and misses the 1 us relock.
     - Apply the active code's relative drift to the stored codes of every N, changing band where
       needed, and run the relock row after the full drift.
     - code_store adds the active code's step to every stored code. The logic bench case
       r2_4_drift_between_n relocks in 0.58 us around the model with an ideal restart.
   * - R2-5
     - high
     - lock_detect runs on the reference, so lock stays asserted when the reference stops, and the
       watchdog's flag can't pass a synchroniser whose clock has stopped.
     - The watchdog clears the lock output and the pump enable asynchronously, and only its release
       is synchronised. The logic bench holds the reference high and low.
     - ref_watchdog sets the hold asynchronously and synchronises only its release. The logic bench
       cases r2_5_reference_high and r2_5_reference_low pass, and the planted fault with a
       synchronous clear fails the logic bench.
   * - R2-6
     - medium
     - Mismatch can shrink the main 127 to 128 step so that the carry from main 127, fine 15 to main
       128, fine 0 lowers the current, throwing the phase some 100 ps off.
     - Bound the current jump at every main carry, mismatch included, and feed the worst jump to the
       model.
     - The dac_step deck runs 30 mismatch seeds: the product DAC gives -0.52 to 2.64 main steps at
       tt (pending, carry_step).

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
     - Not made. Three attempts are recorded (linear legs of 15 to 60 units, then legs in equal
       ratios with the header's diode switched by band, twice). Each reached the range at tt, ss and
       ff in the ring bench, and each lost lock in the loop bench at tt, so the product ring is the
       first one (doc/notes/ring-reband-linear.rst, doc/notes/ring-reband-ratio.rst). range_low
       and range_high stay pending.
   * - F-2
     - high
     - At each main-code borrow the phase jumps 35 to 85 ps in one reference cycle (tt and ff, no
       mismatch), and ff ends with no locked cycle. Switch-gate charge on idac, multiplied by the
       header's 20:1 mirror, accounts for about 90 ps, and the drivers pass a pair through both-off.
     - Shield idac from the switches with a cascode, retime complementary drivers on one edge, and
       make the top bits unary if needed.
     - Not made in the product. The dac_kick and dac_step decks measure it, under the project's rows
       carry_kick and carry_step: 340 ps and -0.52 to 2.64 main steps (30 seeds) at tt for the
       product DAC. A retimed cell with a cascode, latches and unary top bits gave 65 ps and 0.59
       to 1.40, and its loop at tt lost lock. The kick at bits 4 to 6 came from the two cascoded
       nodes sitting apart while the overlapping pairs shorted them. With a servo that holds the
       dump node at the summing node the cell gives 6.8 ps at tt and 8.2 ps at ff, and 0.72 to
       1.30 main steps over 16 seeds, but its closed loop ran past the bench's 60 minutes at tt
       without a figure (doc/notes/dac-carry-kick.rst). Both rows are pending.
   * - F-3
     - high
     - The first cycle after the 300 ps step corrects 14% at tt and 18% at ff, about 1.1 MHz of
       bandwidth at tt against the 1.5 MHz floor, with two corners already 1.29:1 apart.
     - Raise Ip or Rp/Rs about 1.6 times, hold the spread within 1.3:1, and read beta from every
       corner's run.
     - Rp was raised to 3.2 kOhm (beta 0.252 at tt and 0.250 at ff in the loop bench). The model
       bench then found the PFD's small-signal gain of about 1.6 and bandwidths up to 5.1 MHz at
       ff, so Rp went back to 2.4 kOhm, and the model bench gives 2.4 to 3.7 MHz at tt, ss and ff
       (doc/notes/pump-loop-gain.rst). The spread over corners and N is 1.53:1, over the 1.3:1
       aimed at, and the rows are met.
   * - F-4
     - high
     - After en rises the first ring period is 18% short and the ring is still 5% fast after seven
       cycles, so the first feedback edge after a restart lands about 1 ns early.
     - Keep the header in saturation while the ring is stopped, its current steered to a dummy load.
     - Not made. The model bench now runs a restart at N = 16 and starts every relock from the
       first compared feedback edge, which lands 0.8 to 2.5 ns late at tt, ss and ff, mostly from
       the ring's start latency. A dummy load that keeps the header in saturation cut the ring's
       own transient to 33 ps at ff but not the latency, so it is not in the product
       (doc/notes/ring-restart.rst). Pending as repair_restart, lock_time and relock_time.
   * - F-5
     - medium
     - After the 300 ps step the phase overshoots to -104 ps and stays near -100 ps for ten cycles,
       because the integral path integrates the sampler's sign while the proportional path settles.
     - Choose the step schedule in the model for a phase step and a 1% frequency error, and use it in
       the RTL and in every transistor run.
     - Chosen in the model (doc/notes/logic-step-schedule.rst): tracking starts at half a fine
       code and doubles after 24 equal decisions. integ_path uses it in the RTL and in every
       transistor run. On transistors at tt the phase still undershoots to -60 ps and creeps back
       over 25 cycles, which the model does not show, and the step comparison that would judge it is
       not built (pending, repair_step_comparison).
   * - F-6
     - medium
     - The benches preset the PFD's latches with .ic because the circuit has no clear, and at power-up
       the PFD can hold dn and pull vp down before the first reference edge.
     - A clear input on the PFD, driven before the pump is enabled, and no .ic of inner nodes.
     - Made. The PFD has a clear input (pfd_clr), the sequencer releases it before the pump, no
       bench presets an inner node, and benches/pfd.sp gives a reset pulse of 100 to 200 ps at tt,
       ss and ff (doc/notes/pfd-clear.rst).
   * - F-7
     - medium
     - The CI run took 39 to 47 minutes with two corners' loops, with 8 minutes in each divider pass.
     - Check the divider at the ends of the range, run a corner's runs side by side, and use the
       two-run fallback where a corner's loop passes 30 minutes.
     - The divider is checked at the ends of the range and at the bands that hold each N, and the
       long runs print their CPU time. The CI run of commit e22c385 took 39.3 minutes (F-17).
   * - F-8
     - high
     - With stored codes 1% off, a cycle model with the plan's latency relocks in 1.7 to 12 us for
       beta of 0.29 to 0.19 under the halving and doubling rule, and in about 1.1 us under the best
       plain bang-bang schedule.
     - A linear reading of the phase error (the PFD pulse quantised to a few bits) steps the
       accumulator in relock and acquisition, then hands over to bang-bang at one fine code.
     - In the logic, acquisition and relock measure the frequency with the pump on behind the
       cleared PFD and read the quantiser's 8-bit word at a baseline edge and 2, 4 and 8 periods
       later, so the restart's late first edge drops out (doc/notes/logic-relock-restart.rst).
       Before the cells, the model bench relocked in 0.66 us at tt from the measured restart error
       and the measured DAC span (doc/notes/model-dac-span.rst). At ss and ff one N lay outside the
       ring's range, so relock_time had no value there (0.74 and 0.82 us for the rest). The word
       now comes from the pulse quantiser (cells/tdc.sch) through rtl/tdc_decode.sv, and with the
       cells' measured transfers the model bench relocks in 1.00, 2.12 and 1.04 us at tt, ss and ff
       (CI run of commit c00fbcc), over 1 us at ss and ff (pending, relock_time and tdc).
   * - F-9
     - high
     - A code accepted at 64 keeps 3.4% of reach toward zero, about 29 C of drift at 0.1% per C, so
       lock taken at 27 C is lost near 61 C.
     - A temperature coefficient on the band reference from the bias, so the DAC carries only the
       remainder.
     - Not made (pending, repair_drift_compensation). The drift deck gives the temperature sweep
       at fixed codes at tt: +9.1% of drift against 0.36 of it in DAC reach
       (doc/notes/ring-drift.rst). The row that compares the two comes with the compensation.
   * - F-10
     - medium
     - The sampler's balance over 64 cycles is even during 350 ps swings and up to 12 off when
       settled, so no threshold on it separates lock from acquisition.
     - Lock only after 64 cycles with no PFD pulse wider than about 40 ps and the right count.
     - Made in lock_detect: 64 cycles with the lock comparator's wide low, the word within one LSB
       (100 ps) and one feedback edge per cycle. The comparator is cells/lock_cmp.sch, with
       thresholds of 40.3 to 43.5 ps at tt, ss and ff (lock_cmp bench, schematic, commit e507b5a),
       and the word comes from the pulse quantiser (cells/tdc.sch) through rtl/tdc_decode.sv. The
       logic bench case f10_lock_flag checks the flag against the model's phase error. On
       transistors the flag has not been read yet, because the relock deck through poiseclk_ctrl
       ends 23 cycles after its error settles, before the flag's 64-cycle count (pending,
       loop_cosim_ctrl).
   * - F-11
     - medium
     - A 1.5 us comparison window costs 37 minutes a run on transistors, two runs a corner.
     - Compare over 12 cycles from lock after a phase step and after a 0.2% frequency step.
     - Made. The loop bench applies a 300 ps phase step and a 0.2% reference frequency step from
       lock (an on-time restart at the preset) and compares 12 cycles after each: 3.29% and 1.17%
       at tt, 9.59% and 8.28% at ff, against 20% (model against schematic, loop bench, commit 7c723aa). ss waits for the
       ring of F-14.
   * - F-12
     - medium
     - With the doubling rule a 5% error in beta makes the sequences differ by 3.5 to 110%, so a
       sound model fails the comparison.
     - Hold the tracking step through the 12 compared cycles, while the sampler's sign stays fixed.
     - Made. In the 12 compared cycles the integral path runs at the tracking step of half a
       fine code, which doubles only after 24 equal decisions, and model/step.py replays the
       transistors' decisions and steps up to the step and predicts the 12 cycles with the same
       schedule. The figures are those of F-11.

Review of the loop at the corners
---------------------------------

After the start-up logic, the model and the first corner runs landed, a clean-clone CI run of
commit 506821f and its notes, netlists and loop waveforms were read as a design review (141
minutes and 606 CPU-minutes on a slower machine of the same kind, where three benches stopped at
their time limits; 66 minutes in the project's own run). A further reading hunted faults between
the parts in ordinary operation, by hand and with two small cycle models of the sequencer
(F-19 to F-23).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F-13
     - high
     - The transistor loop started in a state the product never enters: band and code came from
       tuning runs with the counter held in reset and the reference held, and the integral path
       started at two fine codes with doubling. At tt two presets 17 fine codes apart gave 0 and
       11 locked cycles, and at ff the loop ran about 0.16% fast at a preset the tuning runs put on
       target, overshot to -152 ps and kept 3 locked cycles.
     - Read the preset as the frequency runs do (restart on a reference edge, reference running,
       pump off, PFD cleared), find the ff offset, and start the integral path at the tracking
       step, held through pull-in. Enter tracking through poiseclk_ctrl's own relock path once
       the tdc exists.
     - Made at tt and ff. scripts/preset.py reads band and code as the frequency runs do, and the
       closed loop starts from a restart placed 300 ps late, with the integral path loaded at the
       tracking step and held through pull-in by rtl/pull_in.sv, the rule the sequencer uses. In
       the runs named here that rule read its word from a stand-in quantiser in the co-simulation
       container. lock_typical is 13 cycles at tt and lock_corners 13 at ff (schematic, loop bench,
       commit 7c723aa; doc/notes/loop-late-restart.rst). The ff offset was trap integration reading
       the ring 0.2% slow at the tuning runs' 24 ps step, where the old closed loop ran at about 5
       ps (doc/notes/loop-ff-offset.rst). On the equal-ratio ring of F-14 the same start locks in
       14 cycles at tt, 13 at ss and 14 at ff (loop bench, schematic; tt and ss on the sources of
       commit 8bbf742, ff on commit 961839d). The loop bench now reads the word from the pulse
       quantiser (cells/tdc.sch) in the core through rtl/tdc_decode.sv (doc/notes/loop-cells.rst,
       F-35 and F-36). The entry through poiseclk_ctrl runs in the relock deck (make relock), which
       relocked in 0.74 us at tt (schematic, commit f980537) and has not run at ss or ff (pending,
       loop_cosim_ctrl).
   * - F-14
     - high
     - Repairs that meet their rows stayed out of the product because the loop run gated them. The
       equal-ratio ring covers 348.6 to 1045.6 MHz at tt, 302.6 to 859.2 at ss and 406.7 to
       1251.5 at ff, and the retimed DAC with its servo kicks 6.8 ps at tt and 8.2 ps at ff, while
       the product keeps a ring at 753.5 MHz top at ss and a DAC that kicks 195 to 218 ps.
     - Take both into the product together, judged by the loop run with F-13's start.
     - Ring made, DAC not yet. cells/ring.sch holds the equal-ratio ring with its restart dummy
       load: 342.09 to 1047.2 MHz at tt, 296.12 to 861.56 at ss and 402.33 to 1247.2 at ff, at
       least 50.76% overlap (schematic, ring bench, commit 3c42763;
       doc/notes/ring-equal-ratio.rst). The loop locks at ss on it in 13 cycles (loop bench,
       sources of commit 8bbf742). The retimed DAC stays outside the product, because it takes
       some 1325 ns to start from cold against the logic's 480 ns wait and its kick bench costs
       about 28 CPU-minutes a corner (pending, carry_kick and carry_step).
   * - F-15
     - high
     - The logic's frequency runs and lock flag read an 8-bit PFD word that no cell makes, so
       lock_time and relock_time rest on a block that does not exist.
     - The tdc block of the plan, with its bench at every corner; the model takes its measured
       transfer.
     - Made in part. The pulse quantiser is cells/tdc.sch, and rtl/tdc_decode.sv turns its raw bits
       into the word. The tdc bench runs at tt, ss and ff (LSB 100.0, 99.5 and 104.4 ps, schematic,
       commit b2233d9, doc/tdc.rst), and the model bench takes its measured transfer, with which
       lock_time is met and relock_time is missed at ss and ff (CI run of commit c00fbcc). The word
       misses the codes -1 and +1 at tt and ss and reads 0 in the closed loop (F-35), so it is not
       yet fit for the pull-in (pending, tdc, tdc_missing_codes and tdc_first_race).
   * - F-16
     - medium
     - beta read from the first cycle after the step held the preset's frequency error: the
       equal-ratio ring fell 80 ps a cycle at tt against 45 ps for the landed ring.
     - Subtract the drift that the same preset shows without the step.
     - Made. The loop bench prints beta from the late restart's first two compared errors, raw and
       less the on-time restart's drift at the same preset: 0.215 and 0.158 at tt, 0.265 and 0.185
       at ff, against the model's 0.188 and 0.210 (schematic, loop bench, commit 7c723aa).
   * - F-17
     - medium
     - The CI run took 66 minutes here and 141 minutes on a slower machine; the tt and ff closed
       loops took 2310 and 2759 s of CPU, and ss had no loop yet.
     - Each corner's closed loop within 20 minutes of CPU or the two-run fallback, short windows
       in the ring and phases benches, the kick deck's carries side by side, faults aimed at
       short benches.
     - Made. xtrtol keeps the co-simulation's XSPICE devices from cutting the loop's step
       (doc/notes/loop-cpu.rst). The ring, phases and kick decks start the ring from its held
       state, which removes the enable's kick and its slow recovery, and batch their settings
       (doc/notes/ring-bench-cost.rst, phases-held-start.rst, dac-kick-cost.rst). The preset
       reading takes short runs far from the target and runs with the pump on
       (doc/notes/loop-preset-cost.rst), and the bbpd search starts on a narrow bracket
       (doc/notes/decks-cost.rst). The CI run of commit e22c385 took 39.3 minutes and 210.4
       CPU-minutes (README, CI run time), against 63.2 and 290.2 for commit 67bbd9f. With the
       loop at ss in full and the equal-ratio ring, the CI run of commit 1334a15 took 57.6
       minutes and 306.4 CPU-minutes, over the budget again. The command benches now run no more
       ngspice processes than cores (doc/notes/ci-simulator-slots.rst), and the ring, kick and
       model benches leave out runs and devices that no figure reads; the CI run of commit
       5110438 took 43.3 minutes and 231.0 CPU-minutes, within the 45 minutes and 240
       CPU-minutes, but the next run, of commit 76d07f6, took 45.7 minutes and 245.1, and the
       one after, of commit 77f8f78, 34.3 and 187.8, so the budget holds only in some runs
       (pending, ci_time). The CI run of commit 3ec2ff4 then overran CI's 120 minutes on a slow
       machine; with the loop bench's longest path urgent, its late restart started earlier and
       KLU in its closed loops, commit ddba481 took 109.5 minutes there against 148.9
       (doc/notes/ci-longest-path.rst). Its successor overran the landing machine too; with the
       two-run fallback in the loop bench, commit b6cacdf took 97.4 minutes here
       (doc/notes/ci-loop-fallback.rst).
   * - F-18
     - medium
     - The jitter estimate of 8.66 ps at tt is 8.56 ps from the bias, mirror, header and DAC path
       against its 2 ps budget, because the header's 20:1 mirror multiplies its diode's and legs'
       current noise by 400 in power.
     - A lower header ratio with a larger diode and longer legs, or more of the band current from
       legs behind the filter.
     - Not made. On the equal-ratio ring the estimate rose to 10.38 ps at tt, within the jitter
       row's 12 ps and over its 10 ps stretch (model bench, schematic, sources of commit 8bbf742),
       because band 12 takes its current from 28 leg devices through a 33:1 mirror (pending,
       stretch_jitter).
   * - F-19
     - high
     - The logic steps a fixed number of fine codes per LSB of the PFD word, while an inverter
       line's LSB runs about 40 ps at tt, 80 at ss and 30 at ff. A cycle model relocks under 1 us
       only for an LSB of 38 to 80 ps at tt and 32 to 48 ps at ss.
     - An LSB set against the reference (a line locked to its period, 9-bit word) or the ring's
       period (sampled ring phases), or a step per LSB scaled from the logic's own first run.
     - Made with an LSB set against the reference. tdc_calibrate trims the quantiser
       (cells/tdc.sch) once after the bias wait so that one reference period counts 200 steps, and
       the frequency runs step 64, 32 and 16 fine codes per LSB of 100 ps. After the search the tdc
       bench reads an LSB of 100.0, 99.5 and 104.4 ps at tt, ss and ff (schematic, commit b2233d9).
       The trim only just covers the corners, with trim 63 of 63 at ss and a count of 203 at trim 0
       at ff (pending, tdc_trim_range). With the measured transfer the model bench relocks in 1.00,
       2.12 and 1.04 us at tt, ss and ff (CI run of commit c00fbcc), over 1 us at ss and ff
       (pending, relock_time).
   * - F-20
     - high
     - The bench read its preset with the pump enabled and started at 300 ps with the integral
       path running, where the logic measures with the pump off, enters tracking at the phase its
       restart leaves and holds the integral path through pull-in. A shift between pump on and
       pump off reaches the product but not the bench.
     - Read the preset as the frequency runs do, print the pump on/off shift at each corner, start
       from a late restart with pull-in, and make the logic's last run with the pump on if the
       shift is more than a few fine codes.
     - Made. The pump's shift at the same codes is -50.2 fine codes at tt and -138.3 at ff
       (schematic, loop bench, commit 7c723aa), and +51.4 at ss at the top of band 15 (schematic,
       hand run at a 6 ps step, doc/notes/loop-ff-offset.rst),
       far more than the 3 LSB a frequency run accepts. Switching the pump on pulls vcm down for
       some 300 ns, so the logic keeps the pump on behind the cleared PFD from the band search on,
       in the RTL and in the model (logic bench 0 failures). lock_corners as for F-13.
   * - F-21
     - high
     - At ss the equal-ratio ring tops out at 859 MHz, where its slope is about 0.39 against the
       0.49 the model assumed, so beta at N = 16 falls to about 0.14 and the bandwidth to 1.2 to
       1.3 MHz, with a 2.1:1 spread to ff.
     - Reach 1 GHz at ss, or switch the pump mirror's fingers with band[3:2] so that k times alpha
       holds; check ss at N = 16 in the spread.
     - Made. The pump's current is copied from 20 of the header's diode fingers, so Ip follows the
       ring's current from band to band. The model bench gives 2.18 to 3.06 MHz at ss over the
       four N (alpha 0.41 at N = 16, band 15), 2.90 to 3.36 at tt and 3.43 to 3.68 at ff, so
       bandwidth_low holds at ss and N = 16 (schematic, model bench, sources of commit 8bbf742;
       doc/notes/ring-equal-ratio.rst).
   * - F-22
     - medium
     - lock_detect counts a cycle good when the word is within one LSB, a phase within 1.5 LSB
       with rounding (60 ps at 40 ps, 120 ps at 80 ps), so the flag can rise in acquisition swings.
     - A pulse comparator with a matched delay of about 40 ps for the lock flag (lock_cmp), or a
       word LSB of at most 33 ps at every corner.
     - cells/lock_cmp.sch, read through wide by lock_detect: the lock_cmp deck (rows lock_threshold
       and lock_threshold_mismatch) and the logic bench's flag case. Its spread under mismatch is
       pending (lock_threshold_mismatch).
   * - F-23
     - medium
     - The retimed DAC's 6.8 and 8.2 ps were measured at the landed ring's band 8 (20:1 header);
       the equal-ratio ring uses band 12 at tt (33:1) and band 9 at ff, which scales the kick to
       about 9.0 and 9.5 ps, and the servo's offset moves it about 2 ps per mV.
     - Run the kick deck at the band each N uses at each corner under 30 seeds, and size the servo
       pair or the diode current for it.
     - Not made. On the equal-ratio ring the retimed DAC kicks 8.24 ps worst at tt over bands 4, 7,
       10 and 12, and its servo's offset spreads 2.65 mV (sigma) under 30 seeds, so the kick is
       not held under mismatch (schematic runs of the cell outside the product, whose figures
       come into doc/notes/dac-carry-kick.rst with the cell). The cell is not in the product
       (see F-14).

Findings of the bench cost work
-------------------------------

Cutting the benches' CPU time to fit CI's budget meant reading each bench's runs closely. These
cases came out of that work. Each was found by a run named in its row. They were first numbered
F-24 to F-28 and took the C- prefix when the review of the loop locked at every corner (below)
numbered its findings from F-24.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C-1
     - medium
     - The loop bench read the preset with the pump off and moved the loaded code by the pump's
       shift (50 fine codes at tt, 150 at ff) along a slope read over 24 codes, across main carries
       whose steps differ. Two presets inside the one-LSB acceptance gave phase_step_error_pct
       3.29% and 22.11% at tt (loop bench, commits cd1d751 and 0eadf29), and 22.36% at ff
       (commit 25a89d2).
     - Read the preset with the pump on behind the cleared PFD, as the logic's frequency runs
       read it, and load the accepted code with its own measured frequency. The pump-off read
       only gives the printed shift.
     - Made. Loop bench at tt, commit 2bbb6aa (schematic): loaded code 1335, step errors 13.75%
       and 9.01%, lock 13 cycles; at ff 6.88% and 4.75%, lock 15 cycles (CI run of commit
       f8d8915, loaded code 1773, shift -160.4 fine codes). The step errors still move by about ten
       points between presets inside one LSB, and the cause is not found (pending,
       step_comparison_spread).
   * - C-2
     - low
     - Trap integration at the decks' 24 ps maximum step reads the ring up to 0.17% slow (ring
       bench, doc/notes/ring-bench-cost.rst; the same cause as the ff offset of F-13).
     - The ring bench's range runs take a 12 ps step. The loop bench reads its preset and runs its
       closed loop at the same 24 ps step, so the two agree with each other.
     - Ring bench made (commit 7e88e2c). The model bench's band map and operating deck still read
       at 24 ps (pending, bench_time_step).
   * - C-3
     - medium
     - The model bench reads its band map while the ring still settles after each band step (ss,
       band 5: 505.3, 518.3 and 524.9 MHz in 6 ns slices of the window), and the lock runs take
       each band's frequency from that map. A 0.2% shift of the map moved relock_us from 0.68 to
       0.82 us at tt and relock_reachable_us from 0.64 to 0.82 us at ff. alpha from the operating
       deck carries numerical scatter: at tt a step of 23.9 ps in place of 24 ps moved alpha at
       N = 16 from 0.560 to 0.601 and the jitter estimate from 10.35 to 11.24 ps, against the
       jitter row's 12 ps (doc/notes/model-bench-time.rst).
     - Read each band's settled frequency, and alpha over a larger code step or at a finer time
       step.
     - Not made (pending, model_band_map). The runs are in doc/notes/model-bench-time.rst.
   * - C-4
     - low
     - The ring has static states besides its running one. Enabled from an operating point with
       r0 forced to 0.9 V it stayed still for 72 ns at band 0, code 0, tt, its stages fighting with
       the rail at 0.83 V (scratch deck of the ring bench work), and with vp at 0.18 V, where no
       loop filter holds it, it never starts (doc/notes/pfd-time-step.rst).
     - The product holds r0 and r1 low while the ring is stopped and vp on vcm through the pump,
       so neither state is entered in operation. The drawn ring's start-up runs take both cases.
     - Not made (pending, ring_start_states).
   * - C-5
     - low
     - The dac_kick bench's zero run (code held) scatters by 1.5 ps rms at tt over the update
       instant, and the start of the transient moved single kicks by up to 4.7 ps
       (doc/notes/dac-kick-cost.rst). The retimed DAC kicks 6.8 to 8.2 ps against the 10 ps row.
       With the divider's input stage and KLU, the zero run of the product DAC varies by 0.63 to
       0.75 ps rms over 25 to 105 ns at tt, ss and ff; the scatter over the update instant was
       not run again.
     - Judge the retimed DAC's kick over several update instants, or from the mean of kicks
       measured over several periods.
     - Not made (pending, dac_kick_resolution). It comes with the DAC of F-14.

Review of the loop locked at every corner
-----------------------------------------

Once the loop locked on transistors at tt, ss and ff, the clean-clone CI run of commit c583095
(26.0 minutes, 139.7 CPU-minutes, SIGNOFF OPEN with only listed items open) was read as a design
review, together with the loop's waveforms and a ring range run at the slow-cold crossing. A
further reading took the plan for the cells that the logic reads (the pulse quantiser and the lock
comparator) and hunted faults between the parts with the project's own cycle model. Several fixes
are being built at the time of writing, and their rows name the bench that will cover them. A row
says a fix is made only where a run named in it shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F-24
     - medium
     - The closed loop stops before its limit cycle. Over the last six cycles of the 20-cycle run
       at ss the error reads -17.5, -18.5, -21.0, -21.8, -23.2 and -23.3 ps, with the sampler
       early at every edge and the code walking down one fine code in three cycles, and at tt it
       still moves +1.4 ps a cycle. static_phase (-15.35 ps at ss) and the spur are read from that
       tail.
     - Run the late restart until the error's trend over its last ten cycles is under 0.3 ps a
       cycle, and print the trend beside static_phase.
     - The loop bench's trend run, being built: static_phase and reference_spur at tt, ss and ff
       with the trend printed. No figure of it has been read here.
   * - F-25
     - medium
     - bandwidth_low and bandwidth_high take the slope of the PFD and pump near zero (1.61, 1.71
       and 1.57 at tt, ss and ff), measured on those two cells alone. The only check of the loop
       gain on transistors is the 300 ps step, whose first-cycle beta (0.145, 0.114 and 0.190)
       gives 1.25, 0.96 and 1.70 MHz in the sampled transfer without that slope.
     - A phase step of about 25 ps from lock on transistors at each corner, with its first-cycle
       correction set beside the model's loop gain times the kernel's first share.
     - The loop bench's small step at tt, ss and ff, being built. No figure of it has been read
       here.
   * - F-26
     - high
     - The equal-ratio ring tops out at 861.6 MHz at ss, where the plan keeps 1 GHz for
       extraction, and lower still at the slow-cold crossing. Its top bands compress (band 14 to
       15 adds 4.6% at ss, band 12 to 13 adds 6.8%). Extraction takes 20 to 55%, so the drawn ring
       misses 800 MHz at ss and at slow-cold unless its stages get faster.
     - Take the top's margin from the stages (less load per node, shorter inverters in the top
       group, fewer latch devices), and size it on the extracted curve at the slow-cold crossing
       as well as at the corners.
     - Not made. It is work for the drawn ring (pending, ring_top and ring_layout). ring_top at
       ss on the extracted ring and the extracted ring's range run at ss_cold will cover it. The
       schematic's range at ss_cold is in doc/crossings.rst.
   * - F-27
     - medium
     - At ss_cold the ring bench stopped at band 0, code 0. The ring runs near 164 MHz there and
       the 14 ns window held 2 edges where 4 are needed, so the crossing gave no figure although
       the circuit oscillates.
     - Size each window from the setting's own first periods: a setting whose 14 ns window holds
       fewer than four of the periods its first run ended with runs once more, with its settle
       and window stretched together until the window holds four of them and a tenth more.
     - RING_STRETCH_PLACEHOLDER
   * - F-28
     - high
     - The product DAC kicks 142.6 to 158.8 ps at a main carry, 41 to 46 degrees of an 800 MHz
       cycle and over twice the 60 ps static phase budget whenever a carry falls in tracking. Both
       retimed cells hold the kick (8.24 and 8.87 ps at tt) and stay out of the product only
       because their device count makes every bench that holds the DAC 2 to 2.7 times slower.
     - A third attempt at a cell whose netlist costs the ring bench at most about 1.3 times the
       product cell's (segments as single instances with mult, which the atom study found equal
       to separate atoms, and retiming only where a carry needs it). Whichever cell holds the
       kick and the carry step goes into the product, and CI's time is cut elsewhere, never by
       dropping a check.
     - Not made (pending, carry_kick and carry_step). carry_kick at the band each N uses at tt, ss
       and ff, and carry_step under 30 seeds, will cover it.
   * - F-29
     - medium
     - Jitter is 10.38 ps at tt, 10.30 ps of it from the bias, mirror, header and DAC path, whose
       closed-loop phase noise is -75 dBc/Hz at 10 kHz, 30 dB above the ring's own. The band legs
       are 28 devices of W 1 L 2 behind a 33:1 mirror, and the model credits none of the
       bang-bang path's tracking below its bandwidth.
     - Scale the legs' and atoms' area for flicker noise (its power goes as 1/(W L) at the same
       W/L), and run the cycle model with the bias path's noise as a seeded sequence, so that the
       integral path's tracking is counted.
     - Not made (pending, stretch_jitter). The jitter row, its stretch and the phase noise plot by
       source will cover it.
   * - F-30
     - high
     - A line of 512 stages locked to 20 ns needs 39.1 ps a stage, but a bare inverter runs about
       80 ps at ss before its tap load, so the line spans at least 41 ns there and its LSB sits
       near 78 ps. With the RTL's 32, 16 and 8 fine codes per LSB the cycle model relocks in 1.44
       to 1.46 us at ss.
     - An LSB of about 100 ps (T_ref/200) held against the reference at every corner, the step per
       LSB doubled and the thresholds held in LSB scaled by 0.4, so that the cycle model relocks
       in 0.68 to 0.90 us at every corner and N. The PFD's up and dn are no input for the word,
       because the PFD is held cleared through every frequency run. The tdc is built as a gated,
       current-starved ring with a lap counter, trimmed once after the bias is up so that one
       reference period reads 200 LSB.
     - The tdc bench at every corner (trim reached and LSB there) and the model bench's relock
       from the cells' transfers, both being built. No figure of either has been read here
       (pending, tdc).
   * - F-31
     - high
     - Sampled ring phases give an LSB of T_ref/(8N), 156 ps at N = 16 and 250 ps at N = 10. The
       fine codes per LSB would then have to scale as 1/N (105 and 168 at tt against the RTL's
       32), and the cycle model relocks in 1.82 to 3.62 us, while the bench and the model hold one
       transfer per corner.
     - That realisation is struck. The tdc's LSB is trimmed against the reference period, the same
       at every N (F-30).
     - The tdc bench, being built, and relock_time at every N from the model bench's relock from
       the cells' transfers.
   * - F-32
     - high
     - A comparator of pulse width behind the PFD sees the reset overlap of 110 to 185 ps in every
       cycle, or, on the net pulse, a threshold of only 20 to 33 ps of skew. A settled loop at ss
       (-15.3 ps plus the sampler's 3-sigma offset of 8.7 ps) trips a threshold under 36 ps every
       cycle, so the flag never rises, the code store never holds a valid code, and every relock
       becomes a full search of about 4.8 us.
     - Compare the spacing of up's and dn's rising edges with a matched delay, threshold 35 to 50
       ps of skew at the PFD's inputs at every corner (above the 34 ps of a settled loop at ss
       with a 10 ps carry kick, inside the 50 ps lock window). wide is held as a level and read on
       the reference's falling edge.
     - The lock_cmp bench behind the pfd cell at tt, ss and ff and the logic bench's flag case
       with the measured threshold, both being built. No figure of either has been read here
       (pending, lock_cmp).
   * - F-33
     - high
     - The model's cycle plant applies the PFD's small-signal slope (1.5 to 1.7) to pull-in
       errors of 1.9 to 2.9 ns, where the slope is 1, so the transistor loop's first-cycle beta is
       the model's divided by about 1.5. With the piecewise transfer the cycle model relocks in
       0.96 to 1.14 us at ss, and with the large-signal gain on every error in 1.02 to 1.26 us over
       the corners, against 1 us.
     - The cycle plant takes the PFD's measured transfer, as the step comparison does, and the
       restart's first-edge error (+1.9 to +2.9 ns) is cut at its source, for example with the
       counter started a count ahead.
     - The model bench's relock from the cells' transfers, being built: relock_time for every N
       at every corner with the measured transfer. No figure of it has been read here (pending,
       repair_restart).
   * - F-34
     - medium
     - The transistor relock through poiseclk_ctrl needs stored codes, which are written only while
       locked, and the controller has no port to load them. Locking from reset first costs about
       6.8 us of transistor time, some 52 CPU-minutes at 0.46 s a ns.
     - A write port on the register block (which the PHY can also use to restore codes it saved)
       loads codes 1% off, and the run enters at a self-refresh exit and stops once the phase has
       stayed within 50 ps (about 0.9 us, some 7 CPU-minutes).
     - Made. The relock on transistors at tt from its make target took 0.74 us, beside the
       sequence model's 0.60 us from the same start (schematic, commit f980537). It has not run at
       ss or ff (pending, loop_cosim_ctrl).
   * - F-35
     - high
     - In the closed loop the quantiser's word read 0 at every edge from a first error of about
       300 ps on, at tt and ss and in the CI run of commit c00fbcc at ss and ff (schematic), so the pull-in
       rule released the integral path at the first edge and settled_trend was missed. The cell's
       reset sets first whenever fb is still high at the reference's fall, which the divider's
       half-period output always is, and first then holds the ring stopped through the next
       window. The tdc bench drives 2 ns feedback pulses and never meets the case.
     - Hold the first detector off during the reset with an rstb device in series with each of
       its stacks, and give the tdc bench windows in which fb stays high across the reference's
       fall, on both sides of zero and at every corner.
     - Made in the cell (commit 1665c2a): an rstb footer under both stacks of the first detector,
       armed in series with the seen stack, wider seen-stack devices and a wider precharge of an.
       Cell decks at tt, ss and ff read the same words with fb high for 10 ns and for 2 ns, with no
       window in which the reset set first (doc/notes/loop-tdc-word-zero.rst). The tdc bench holds
       fb high for half a period (commit 0267706), and the loop bench at tt, ss and ff (CI run of
       commit 53f061b) reads the restart's error until it enters the dead zone.
   * - F-36
     - high
     - With the quantiser cell in the core, the loop bench at tt stopped in its pump-off preset
       read (CI run of commit c00fbcc): that deck found no operating point (gmin and source
       stepping failed), its ring ran near 150 MHz (30 rises of ph0 in 205 ns, against 165 in the
       pump-on reads at the same code) and gave 2 feedback edges in 11 reference cycles, so every
       loop row at tt has no value.
     - The quantiser's stopped ring, lap latches and precharged detectors have no DC value while
       the reference is low, so the operating point failed and ngspice's pseudo-transient start
       left the bias filter half charged. Every loop deck now holds the quantiser's own reset
       through the operating point and releases it at time zero, and a run that starts from the
       pseudo-transient fallback fails (doc/notes/loop-tt-preset-off.rst).
     - Made (commit 5be5d01). The loop bench at tt ran to its end in the CI run of commit 53f061b
       and met lock_typical with 10 cycles.
   * - F-37
     - high
     - Relock slipped a period: pfd_clr fell just after the edge starting tracking, fb still
       late.
     - pfd_clr let go on the next falling edge. The plant pairs edges from it.
     - Handover bench 0.12 to 0.26%, relock 0.74 us at tt (doc/notes/pfd-clear-release.rst).
