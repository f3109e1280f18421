Start-up logic
==============

The logic in rtl/ brings the loop up from reset, keeps it in lock, and relocks it from stored
codes after an N change or a self-refresh exit. It runs on the 50 MHz reference, except the
feedback counter and the missing-reference watchdog, which run on the divider's output (fb_clk).
poiseclk_ctrl is the top level. Inside it, startup_seq sequences the loop, band_search picks the
band, integ_path is the bang-bang accumulator, lock_detect raises the lock flag, code_store keeps
the codes of each N, and ref_watchdog watches the reference.

Lock from reset
---------------

After reset the bias is enabled and we wait 24 cycles (0.48 us, about 35% over the 355 ns that the bias takes at ss with its filter). The band search then enables the
ring and the divider with the DAC at mid code (0x800) and tries each band bit from the top. Every
trial waits 4 cycles and counts feedback edges over the next 32, and a count below 33 keeps the
bit. The search takes 144 cycles (2.9 us).

Ring and divider are then held for 2 cycles (div_rstb low) and released together on a reference
edge. The first feedback edge that the PFD compares comes 0.3 to 2.6 ns late (the ring's start
latency, its fast first cycles and the counter's delay, model bench at tt, ss and ff). With the
pump still off, the ring runs free, and the PFD word (pulse_code, 8 bits, about 40 ps LSB, up to
about 5 ns) moves by the frequency error every cycle. A frequency run takes the word at a baseline
edge and again 2, 4 or 8 periods later, and steps the code by the difference at 32, 16 or 8 fine
codes per LSB, so the restart's offset, which sits in both words, drops out. A step of at most 16
LSB moves to the next, longer run, and while the word is within 96 LSB that run goes straight on
from the next edge without a restart. A larger step, a word at either end of its range or a
feedback count off by a whole edge restarts at the first run. When the 8-period run steps by at
most 3 LSB, the PFD clear is already released, the pump is enabled, and integ_path tracks from
that code with a step of half a fine code. The integral path is held until the word is within one
LSB (at most 32 cycles), while the proportional path takes the restart's phase offset in.
doc/notes/logic-relock-restart.rst explains the choice, and doc/notes/logic-step-schedule.rst the
schedule before it.

After a search only, a settled main code outside 64 to 192 hops one band (code moved by 2000
codes the other way to keep the frequency) and the frequency runs start again. A target that
falls between two bands' windows would then hop back and forth, so a settled code that asks to go
back to the band just left is accepted where it is. A code held at
either end of the DAC for 2 runs, or for 16 cycles while tracking, also hops. When the band to
hop to does not exist, cal_fail is raised and every other output is put to rest.

Lock and codes
--------------

lock_detect counts cycles in tracking in which the PFD word is at most one LSB (about 40 ps) and
the feedback count has slipped by at most one edge against one edge per reference cycle. locked
rises after 64 such cycles and falls on the first cycle that fails. The count is kept in Gray code
in the feedback domain and read on the reference's falling edge through two flops, because at
lock the feedback edge lands on the reference's rising edge.

While locked, code_store rewrites the band and code of the active N on every cycle. When the band
is the one stored, the code's step since the last write is added to the stored code of every
other N that has locked before, so those codes follow the ring's drift. A stored code pushed past
either end of the DAC moves one band.

Relock
------

An N change while running, or the end of self-refresh (sr_req falling), restores the stored band
and code of the new N and starts at the ring restart above, skipping the bias wait and the search.
An N that has never locked gets the full search. In self-refresh the ring, the divider and the pump
are off and the bias stays on.

Reference stop
--------------

ref_watchdog samples a toggle at a quarter of the reference rate and sets its flag after 8
feedback cycles without a change. The flag sets a hold flop pair in the reference domain
asynchronously, which drops en_pump and locked at once and freezes integ_path. The ring keeps
running on its codes, so the watchdog can see the reference come back. The hold is released two
reference edges after the flag clears, and the sequencer then relocks from the codes in use.

Ports
-----

==========  =========  ===============================================================
Port        Direction  Function
==========  =========  ===============================================================
clk_ref     in         50 MHz reference
rst_n       in         asynchronous reset, active low
n_sel[1:0]  in         N = 10, 12, 14, 16 for 00 to 11
sr_req      in         self-refresh request, high while in self-refresh
fb_clk      in         divider output
early       in         sampler decision, high when fb was already high at the reference edge
pulse_code  in         PFD pulse width in two's complement, 8 bits, LSB about 40 ps,
                       positive when fb is late, within -127 to +127 (about 5 ns)
en_bias     out        bias enable
en_ring     out        ring enable
en_pump     out        pump enable, low at once when the reference stops
pfd_clr     out        PFD clear, released before the pump is enabled
div_rstb    out        divider and ring run, released on a reference edge
sel[1:0]    out        divider select, the N in use
band[3:0]   out        ring band
code[11:0]  out        DAC code, 8 main and 4 fine bits
locked      out        lock flag
cal_fail    out        no band reaches the target
ref_lost    out        reference missing, until two reference edges after it returns
==========  =========  ===============================================================

Verification
------------

scripts/logic_bench.py runs the cocotb cases in tb/logic_cases.py, with poiseclk_ctrl in Icarus
closed around the cycle plant in model/plant.py, and then the reset test in tb/reset_test.sv. It
prints failures and unknown_outputs, and the configuration's logic row holds both to zero
(`make logic`). model/sequence.py mirrors the controller cycle by cycle, and eight cases compare
every output of the RTL with it on each cycle: the lock from reset, the two relocks with a late
restart, the N change, both search-error locks and both calibration failures.

The last run of the bench (tb/logic_cases.py at this commit, model, one Icarus run, 11 s of CPU)
gave 0 failed cases of 30 and 0 unknown outputs.

=======================  ======================================================  ===================
Case                     What it checks                                          Result
=======================  ======================================================  ===================
lock_tt/ss/ff_n10..n16   lock from reset, beta 0.22 / 0.17 / 0.29, bands         3.76 to 3.94 us
                         scaled 1 / 0.8 / 1.2, within 10 us
relock_sleep_fast/slow   relock after self-refresh with the ring 1% off          0.74 / 0.74 us
relock_late_restart_*    as above, 1% fast then 1% slow, first compared edge     0.66 / 0.78 us,
                         0.8 ns (_0p8ns) and 2.6 ns (_2p6ns) late, RTL against   0.76 / 0.84 us,
                         the mirror on every cycle                               0 of 1220 differ
relock_n_change          16, then 12 by search, then 16 with the ring 1% off,    0.78 / 0.08 us
                         then 12, each within 1 us
f5_phase_step            300 ps phase step of each sign from lock, ss, N = 10    10 cycles each
cal_fail_ring_slow/fast  bands at 0.5 and 3 times, cal_fail with nothing else    raised, outputs
                         driven                                                  at rest
r2_1_cold_to_hot,        lock at one temperature end, ramp to the other over     worst 23.4 / 25.3
r2_1_hot_to_cold         3000 cycles, phase within 50 ps and lock held           ps, lock held
r2_3_search_slow/fast    band plan scaled for the worst search error of each     locked
                         sign (-5.8% and +1.0%), restart error -50 / +50 ps
r2_4_drift_between_n     lock 10 at 25 C, 16 through 60 C (-1e-3 per C),         0.54 us
                         back to 10 within 1 us
r2_5_reference_high/low  reference held for 20 cycles: ref_lost, pump off,       relock 0.16 / 0.18
                         lock off, ring within 0.1%, relock after                us
f10_lock_flag            lock flag only with the error under 60 ps, and within   passed at tt and ss
                         80 cycles of the phase settling
dr6_edge_sweep           fb edge at -100 to +100 ps about the reference: one     passed
                         count per cycle, no watchdog flag
mirror_lock_from_reset   RTL against model/sequence.py, every output and cycle   0 of 600 differ
=======================  ======================================================  ===================
