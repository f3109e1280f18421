Start-up logic
==============

The logic in rtl/ brings the loop up from reset, keeps it in lock, and relocks it from stored
codes after an N change or a self-refresh exit. It runs on the 50 MHz reference, except the
feedback counter and the missing-reference watchdog, which run on the divider's output (fb_clk).
poiseclk_ctrl is the top level. Inside it, startup_seq sequences the loop, band_search picks the
band, integ_path is the bang-bang accumulator, pull_in holds it through the pull-in, lock_detect
raises the lock flag, code_store keeps the codes of each N, ref_watchdog watches the reference,
and tdc_calibrate trims the pulse quantiser. tdc_decode sits between the analog core and
poiseclk_ctrl and turns the quantiser's raw bits into the word that the logic reads.

Lock from reset
---------------

After reset the bias is enabled and we wait 24 cycles (0.48 us, about 35% over the 355 ns that the
bias takes at ss with its filter). The band search then enables the ring and the divider with the
DAC at mid code (0x800) and tries each band bit from the top. Every trial waits 4 cycles and counts
feedback edges over the next 32, and a count below 33 keeps the bit. The search takes 144 cycles
(2.9 us). The quantiser's trim search runs alongside it from the end of the bias wait and takes 13
cycles (see Quantiser word and trim). From the band search on, the pump is enabled behind the
cleared PFD. Its dump currents shift the ring by about 50 fine codes at tt and 138 at ff (loop
bench at commit 7c723aa, schematic), and switching it on pulls vcm down for some 300 ns, so we keep
it on and every frequency run reads the ring as tracking will run it.

The divider is then held for 2 cycles (div_rstb low) and released on a reference edge, with the
ring running. After a self-refresh exit the ring itself starts at the beginning of those 2 cycles.
No frequency run starts before the quantiser's trim is found. The first feedback edge that the
quantiser reads comes late by the ring's phase within one divide-by-2 clock plus the counter's
delay, which after a self-refresh exit at N = 16 was +1.8 to +2.7 ns (model bench, schematic,
commit 0a83d15 at tt and 7a8bcb9 at ss and ff, doc/notes/model-relock-handover.rst). With the PFD
cleared, the quantiser's word (pulse_code, 100 ps LSB) moves by the frequency error every cycle. A
frequency run takes the word at a baseline edge and again 2, 4 or 8 periods later, and steps the
code by the difference at 64, 32 or 16 fine codes per LSB, so the restart's offset, which sits in
both words, drops out. A step of at most 6 LSB moves to the next, longer run, and while the word is
within 38 LSB (3.8 ns) that run goes straight on from the next edge without a restart. A larger
step repeats the same run after a restart. When the 8-period run steps by at most 2 LSB, the
sequencer enters tracking and integ_path tracks from that code with a step of half a fine code.
The PFD's clear is let go on the reference's falling edge after that edge, so the PFD's first
event is the next reference edge or the fb edge that belongs to it, as long as fb is within half a
period of the reference. Released on the edge that starts tracking, the PFD would take the
restart's late fb edge first and slip a whole period (doc/notes/pfd-clear-release.rst). The
integral path is held until the word is within one LSB (at most 32 cycles), while the proportional
path takes the restart's phase offset in. doc/notes/logic-relock-restart.rst explains the choice,
and doc/notes/logic-step-schedule.rst the schedule before it.

For example, a ring 2% fast at N = 16 gains about 400 ps a period, so the first run's two words
differ by about -8 LSB. That is more than 6 LSB, so the code steps down by about 512 fine codes
and the first run repeats after a restart.

The run is not trusted when either word sits at an end of its range (+127 or -127) or the
feedback count is off by a whole edge (two or more edges in one reference cycle, or none), because
the word may then have aliased. A count off by an edge steps the code by 13 LSB in the count's
direction. A word at an end steps it by the difference when that is at least 13 LSB, and by 13 LSB
in the difference's direction otherwise (in the baseline's direction when both words sit at the
same end). Either step is taken at the first run's 64 fine codes per LSB, and the runs start again
from the first after a restart.

After a search only, a settled main code outside 64 to 191 hops one band (code moved by 2000
codes the other way to keep the frequency) and the frequency runs start again. A target that
falls between two bands' windows would then hop back and forth, so a settled code that asks to go
back to the band just left is accepted where it is. A code held at either end of the DAC for 2
runs, or for 16 cycles while tracking, also hops. When the band to hop to does not exist, cal_fail
is raised and every other output is put to rest.

Quantiser word and trim
-----------------------

The word comes from the pulse quantiser (cells/tdc.sch) on the PFD's inputs. Its window runs
from one reference falling edge to the next, and its ring counts stage delays from the first of
the reference rising edge and the window's first feedback rising edge to the other. tdc_decode
captures the raw bits (seen, first, lapn and tap) on the reference's falling edge, at the window's
close, and poiseclk_ctrl reads the word at the next rising edge. The word is in two's complement,
positive when fb is late, with an LSB of 100 ps once trimmed. It saturates at -127 and +127 (about
12.7 ns), and a window with no feedback edge reads +127. A feedback edge 230 ps after the
reference, for example, reads +2. The frequency runs, the pull-in rule and the lock detector all
read this one word. doc/tdc.rst describes the cell.

Note that the cell clears its raw bits a few gate delays after the reference falls, the same edge
that captures them, so tdc_decode's capture flops must be clocked within that time. The logic's
flow must carry this as a hold constraint on their clock tree, and it has not been written yet.

The LSB is one stage delay of the cell's ring, which tdc_calibrate trims once after the bias
wait. While tdc_cal is high, the cell blocks its feedback input and counts one reference period
in every two, and tdc_decode passes that count on as cal_count (511 while a period has not
closed). The search starts from trim 32, sets each trim bit from the top in turn and keeps it while
cal_count is at most 200, because a higher trim shortens the LSB and raises the count. Each count
is read two reference edges after the trim that made it (LATENCY_CYCLES), and the first count one
edge later still (START_CYCLES), so the search takes 13 cycles. The trim then holds until reset,
through every relock and self-refresh.

The word is not yet fit for the pull-in rule. Around zero it stays 0 from about -150 to +190 ps at
tt and ss (tdc bench at commit b2233d9, schematic, doc/tdc.rst). In the closed loop of the CI run
of commit c00fbcc it read 0 at every edge at ss and ff, and the pull-in rule released the integral
path at the first tracking edge. The cell's reset sets its first flag while fb is still high at the
reference's fall, which holds its ring stopped through the next window
(doc/notes/loop-tdc-word-zero.rst).

Lock and codes
--------------

lock_detect counts cycles in tracking in which the lock comparator's wide is low, the word is
within one LSB (100 ps) and the feedback count has slipped by at most one edge against one edge per
reference cycle. locked rises after 64 such cycles and falls on the first cycle that fails. The
comparator (cells/lock_cmp.sch) sits on the PFD's up and dn outputs and raises wide when the rising
edges of the last PFD event were further apart than its threshold, which must lie within 35 to 50
ps. It reads 40.3 to 43.5 ps at tt, ss and ff but 29.8 to 55.4 ps under mismatch at tt (lock_cmp
bench at commit e507b5a, schematic, doc/lock_cmp.rst). A word within one LSB still passes errors of
well over 100 ps, so wide is what holds the flag to that threshold. The comparator holds wide from
the event at the reference's rising edge until the next event, so poiseclk_ctrl samples lock_wide
on the falling edge and the detector reads it together with the word of the same edge. The sampled
flag resets high.

The feedback count is kept in Gray code in the feedback domain and read on the reference's
falling edge through two flops, because at lock the feedback edge lands on the reference's rising
edge.

While locked, code_store rewrites the band and code of the active N on every cycle. When the band
is the one stored, the code's step since the last write is added to the stored code of every
other N that has locked before, so those codes follow the ring's drift. A stored code pushed past
either end of the DAC moves one band.

The store also has a port for the PHY. store_write writes store_band and store_code into the entry
of store_select at the next reference edge, ahead of the locked write and the drift of that entry,
and stored_valid, stored_band and stored_code show the entry of store_select at any time.

Relock
------

An N change while running, or the end of self-refresh (sr_req falling), restores the stored band
and code of the new N and starts at the ring restart above, skipping the bias wait and the search.
An N that has never locked gets the full search. In self-refresh the ring and the divider are off,
and the bias and the pump (behind the cleared PFD) stay on.

A PHY that saved its codes can restore them at power-up. It holds sr_req high through the bias
wait and writes each entry through store_write, and the sequencer then goes from the bias wait
straight to self-refresh, so the ring first starts from the written codes when sr_req falls. The
trim search runs in self-refresh, and the first frequency run waits for it.

Reference stop
--------------

ref_watchdog samples a toggle at a quarter of the reference rate and sets its flag after 8
feedback cycles without a change. The flag sets a hold flop pair in the reference domain
asynchronously, which drops en_pump and locked at once and freezes integ_path. The ring keeps
running on its codes, so the watchdog can see the reference come back. The hold is released two
reference edges after the flag clears, and the sequencer then relocks from the codes in use.
Reset sets the hold too, so the pump stays off until two reference edges after reset is released.

Ports
-----

poiseclk_ctrl:

=================  =========  ======================================================================
Port               Direction  Function
=================  =========  ======================================================================
clk_ref            in         50 MHz reference
rst_n              in         asynchronous reset, active low
n_sel[1:0]         in         N = 10, 12, 14, 16 for 00 to 11
sr_req             in         self-refresh request, high while in self-refresh
fb_clk             in         divider output
early              in         sampler decision, high when fb was already high at the reference edge
pulse_code[7:0]    in         quantiser word from tdc_decode in two's complement, LSB 100 ps
                              once trimmed, positive when fb is late, within -127 to +127
                              (about 12.7 ns), +127 when no feedback edge came
lock_wide          in         lock comparator's wide, high when the last PFD event was wider
                              than its threshold, sampled on the reference's falling edge
cal_count[8:0]     in         quantiser's count of one reference period in calibration, from
                              tdc_decode, 511 while the period has not closed
store_write        in         writes store_band and store_code into the entry of store_select
                              at the next reference edge
store_select[1:0]  in         entry (N as for n_sel) for store_write and the stored outputs
store_band[3:0]    in         band to store
store_code[11:0]   in         DAC code to store
en_bias            out        bias enable
en_ring            out        ring enable
en_pump            out        pump enable, on behind the cleared PFD from the band search on,
                              low at once when the reference stops
pfd_clr            out        PFD clear, released on the falling edge after tracking starts,
                              asserted at once when tracking ends
div_rstb           out        divider reset, active low, released on a reference edge
sel[1:0]           out        divider select, the N in use
band[3:0]          out        ring band
code[11:0]         out        DAC code, 8 main and 4 fine bits
locked             out        lock flag
cal_fail           out        no band reaches the target
ref_lost           out        reference missing, until two reference edges after it returns
tdc_cal            out        quantiser calibration, high while the trim search runs
tdc_trim[5:0]      out        quantiser trim, 32 in reset, held from the end of the search
stored_valid       out        the entry of store_select has locked or been written
stored_band[3:0]   out        stored band of that entry
stored_code[11:0]  out        stored DAC code of that entry
=================  =========  ======================================================================

tdc_decode runs on the reference and the logic's reset:

=================  =========  ======================================================================
Port               Direction  Function
=================  =========  ======================================================================
clk_ref            in         50 MHz reference, the raw bits are captured on its falling edge
rst_n              in         asynchronous reset, active low
seen               in         a feedback edge came in the window
first              in         feedback before reference, or in calibration the period closed
lapn[5:0]          in         the quantiser's lap count, inverted
tap[4:0]           in         the quantiser's ring position (tap0 is s0, the others inverted)
word[7:0]          out        the word, to pulse_code
cal_count[8:0]     out        the calibration count, to cal_count
=================  =========  ======================================================================

Verification
------------

scripts/logic_bench.py runs the cocotb cases in tb/logic_cases.py, with poiseclk_ctrl in Icarus
closed around the cycle plant in model/plant.py, and then the reset test in tb/reset_test.sv. It
prints failures and unknown_outputs, and the configuration's logic row holds both to zero
(`make logic`). model/sequence.py mirrors the controller cycle by cycle, and eleven cases compare
every output of the RTL with it on each cycle: the lock from reset, the two relocks with a late
restart, the N change, both search-error locks, both calibration failures, the trim search and
both store writes. The plant stands in for the quantiser with an ideal word and for the
comparator with a threshold, so the bench checks the logic and not the cells.

The results below come from the bench run at commit a556dd8 (tb/logic_cases.py at that commit,
model, one Icarus run, 11 s of CPU), which gave 0 failed cases of 30 and 0 unknown outputs. That
run predates several changes of the logic, among them the 24-cycle bias wait, the 100 ps quantiser
with its steps and thresholds, the trim search, lock_wide and the store's port, so its times belong
to the logic of that commit. The CI run of commit 5110438 gave 0 failures and 0 unknown outputs,
also before the 100 ps quantiser. No run of the present bench, which holds 33 cases, is recorded
here.

=========================  ======================================================  ====================
Case                       What it checks                                          Result at a556dd8
=========================  ======================================================  ====================
lock_tt/ss/ff_n10..n16     lock from reset, beta 0.22 / 0.17 / 0.29, bands         3.76 to 3.94 us
                           scaled 1 / 0.8 / 1.2, within 10 us
relock_sleep_fast/slow     relock after self-refresh with the ring 1% off          0.74 / 0.74 us
relock_late_restart_*      as above, 1% fast then 1% slow, first compared edge     0.66 / 0.78 us,
                           0.8 ns (_0p8ns) and 2.6 ns (_2p6ns) late, RTL against   0.76 / 0.84 us,
                           the mirror on every cycle                               0 of 1220 differ
relock_n_change            16, then 12 by search, then 16 with the ring 1% off,    0.78 / 0.08 us
                           then 12, each within 1 us
f5_phase_step              300 ps phase step of each sign from lock, ss, N = 10    10 cycles each
cal_fail_ring_slow/fast    bands at 0.5 and 3 times, cal_fail with nothing else    raised, outputs
                           driven                                                  at rest
r2_1_cold_to_hot,          lock at one temperature end, ramp to the other over     worst 23.4 / 25.3
r2_1_hot_to_cold           3000 cycles, phase within 50 ps and lock held           ps, lock held
r2_3_search_slow/fast      band plan scaled for the worst search error of each     locked (errors -5.8%
                           sign, restart error -50 / +50 ps                        and +1.0%)
r2_4_drift_between_n       lock 10 at 25 C, 16 through 60 C (-1e-3 per C),         0.54 us
                           back to 10 within 1 us
r2_5_reference_high/low    reference held for 20 cycles: ref_lost, pump off,       relock 0.16 / 0.18
                           lock off, ring within 0.1%, relock after                us
f10_lock_flag              lock flag only with the error within the comparator's   passed at tt and ss
                           threshold (both signs at tt, ss and ff), and within     (then against 60 ps)
                           80 cycles of the phase settling inside it
dr6_edge_sweep             fb edge at -100 to +100 ps about the reference: one     passed
                           count per cycle, no watchdog flag
mirror_lock_from_reset     RTL against model/sequence.py, every output and cycle   0 of 600 differ
tdc_trim_search            trim search for stage delays of 45 to 160 ps: once      not in that run
                           after the bias wait, done before the first frequency
                           run, ends at the largest trim that counts at most
                           200, kept through self-refresh
store_load_relock          codes 1% off written in self-refresh, relock within     not in that run
                           1 us
store_load_from_power_up   sr_req held from reset, codes written, lock from them   not in that run
                           within 1 us without a search
=========================  ======================================================  ====================
