Relock through poiseclk_ctrl on transistors
===========================================

``make relock`` runs one closed loop at tt and N = 16 in which poiseclk_ctrl itself brings the loop
to tracking. The deck (scripts/relock_bench.py) holds the core on transistors with the quantiser
and the lock comparator, and tb/relock_cosim.sv holds poiseclk_ctrl and rtl/tdc_decode.sv in a
d_cosim container that drives every enable, band, code, divider reset, calibration and trim
input of the core. Its start is a power-up restore followed by a self-refresh exit:

1. The preset reading (scripts/preset.py) gives the band and code accepted at tt, and the stored
   code adds 1% of the ring's frequency by the preset's slope, so the ring starts 1% fast.
2. Reset is released with sr_req high, and the first reference edge writes that band and code
   through the store's load port.
3. The sequencer leaves its bias wait for SLEEP, and the trim search runs on the cell with the
   ring stopped.
4. sr_req falls half a period before edge 16, so that edge is the exit. The sequencer restarts
   ring and divider from the stored codes, runs its frequency runs on the quantiser's words and
   hands over to tracking.

The run covers 60 reference cycles from the exit, enough for a 1 us relock and its settled tail. The relock time is the time from the exit edge
to the last edge whose phase error lies outside 50 ps, and the last 10 cycles must lie inside. The
sequence model (model/sequence.py) runs the same start: the store loaded on the first edge with a
code that puts the model's ring 1% fast at the same band, the same two-edge bias wait and the exit
on edge 16. Its loop comes from a model bench folder at tt (sequence_inputs.json), with a
rounding 100 ps quantiser and a 40 ps comparator threshold, and its time is given with the
model's 100-cycle tail and with the deck's 10-cycle one.

The bias is held on from the operating point, as it stays on through self-refresh, and the
container cuts the sequencer's bias wait from 24 edges to 2 (a defparam in tb/relock_cosim.sv).
Before the exit the quantiser's ring runs for half of every reference period, because no feedback
edge comes, and in calibration for every other whole period. The deck runs at a 25 ps maximum
step, not the loop decks' 24 ps, because at 24 ps d_cosim stops it with "timestep too small" on
the reference's falling edge at 280 ns, in the trim search (a scratch run of the first 320 ns of
the deck of commit f980537 at 24 ps, with the sign-off's ngspice settings). Scratch runs without
the .spiceinit's ngbehavior=hsa failed on the same edge at 24 ps, also with a 100 ohm source
resistance on the held bias enable, and ran through with gear and at 20, 25 and 26 ps.

Result
------

The run at tt (make relock, schematic, commit f980537) took 27.0 CPU-minutes in its deck and 33.0
in its preset reads, one thread each, with nothing else on the machine but scratch decks.

=========================================  ======================================
Preset band and code                       12, 1081
Stored code, 1% fast                       1364
Trim from the search on the cell           25
States after the exit                      RESTART, MEASURE, TRACK
TRACK from                                 cycle 23, fb 1.63 ns late
Relock time                                0.74 us (the last error outside 50 ps:
                                           58.4 ps at cycle 36)
Largest error over the last ten cycles     13.6 ps
Cycles with the lock flag high             0 of 60
Sequence model from the same start         0.60 us, flag high at its end
=========================================  ======================================

The PFD is let go on the falling edge after TRACK begins, so the first compared edge is that of
cycle 24, and the error came in from there by 15% at the first edge and by more at each one
after, with no slip. The quantiser's word followed the error down to 1 at 187 ps and read 0 from
134 ps on, inside its dead zone (doc/notes/tdc-dead-zone.rst). The lock flag needs 64 cycles and the run has 60, so it was not read. The
run has not been made at ss or ff.

Earlier runs of this deck never finished, because its container's 42-bit port hung ngspice's
Icarus shim (doc/notes/rtl-cosim-port-width.rst). The target is not in CI.
