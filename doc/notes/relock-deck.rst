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
edge comes, and in calibration for every other whole period. While it runs, the whole core takes
the small steps of its 100 ps stages. Two trial runs of the first 56 ns of the deck at tt (the
first-drawn cell, /work/runs/loop/relock_smoke) took more than five minutes of CPU each, about
five times a tracking cycle's cost per ns, so the 24-edge wait alone would cost some 40 minutes.

Status
------

The deck, its parsing and the model's run are in place and tested (tests/test_relock_bench.py),
but no transistor run has finished. Two runs at tt with 45 cycles after the exit, before the
PFD's clear was moved to the falling edge, were stopped unfinished after 45.5 and about
27 CPU-minutes. With the clear on the falling edge and 60 cycles after the exit, each run read its
own preset and none finished:

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Limit
     - CPU in the deck
     - End
   * - tt
     - 94a9d33
     - 120 minutes
     - about 98 minutes
     - stopped by the limit
   * - ss
     - 4368f8a
     - 180 minutes
     - about 150 minutes
     - stopped by the limit
   * - tt
     - 0b0230b
     - 300 minutes
     - about 160 minutes
     - stopped unfinished to end the working session

The decks ran beside each other and beside a CI run, so their CPU time is inflated by shared
caches. make relock now gives the bench 300 minutes. The sequence model gives 0.60 us (30 cycles, with
either tail) from this start at tt and band 12, with the loop of the model bench at commit
1caecdd (/work/modelrun/build/model_tt, schematic block runs), and it gave 0.58 us before the
cycle plant paired edges from the PFD's release. The target is not in CI.
