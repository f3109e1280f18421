poiseclk datasheet
==================

poiseclk is a hybrid PLL for the DRAM interface PHY of a SKY130 chip at 1.8 V. It multiplies a
50 MHz reference by N = 10, 12, 14 or 16 and delivers eight phases of 500, 600, 700 or 800 MHz,
45 degrees apart, to the PHY's command path and strobe placement. The PHY changes frequency and
leaves self-refresh often, so the loop keeps the band and DAC code of every N and relocks from them
instead of starting again.

Two paths drive one current-controlled ring. The proportional path is a NAND phase-frequency
detector (PFD) with a clear input and a current-steering pump into Rp (res_high_po, about
2.4 kOhm) and Cp (MIM, about 2.5 pF), both returned to vcm. The pump current is a copy of the
ring's header current, so the proportional gain follows the ring current and with it N. The
integral path is a sense-amplifier bang-bang sampler, a digital accumulator in the start-up logic
and a 12-bit current DAC (8 main and 4 fine bits). The DAC takes its reference from a copy of the
selected band current (iband), so its span is the same share of every band.

The ring has four pseudo-differential current-starved stages with cross-coupled latches and
16 switched current bands. Its eight nodes drive eight phase buffers, each loaded with the PHY's
strobe drivers, and one clock buffer on node 0 feeds the divider. The divider is a TSPC
divide-by-2 followed by a programmable counter of 5 to 8. A beta-multiplier supplies the bias
current and vcm (half the supply).

Two cells measure the edges for the logic. The pulse quantiser (tdc) sits on the PFD's inputs and
turns the time from each reference rising edge to the nearest feedback rising edge into a signed
word. It is a gated ring of five current-starved stages with a lap counter, and its LSB is one
stage delay, which the logic trims to 100 ps (200 steps per reference period). The lock comparator
(lock_cmp) sits beside the pump on the PFD's up and dn outputs and raises wide when the rising
edges of the last PFD event were further apart than its threshold of about 40 ps. Both cells are
described in doc/tdc.rst and doc/lock_cmp.rst.

The start-up logic (poiseclk_ctrl, SystemVerilog) runs on the reference. It enables the blocks in
turn, trims the quantiser, searches the band, measures the frequency error with the pump on behind the cleared PFD, hands over to bang-bang
tracking, raises the lock flag, stores the codes of each N and watches for a missing reference.
The quantiser's raw bits reach it through a decoder (tdc_decode, SystemVerilog).

The analog blocks are transistor-level circuits, with xschem leaf cells and SPICE levels above
them. No block is drawn yet, so every transistor figure in this datasheet comes from the schematic
with wire loads estimated from the floorplan sketch.

Block diagram
-------------

.. code-block:: text

    ref 50 MHz --+---------------> PFD --up/dn--> pump --vp---+                 +--> phase buffers --> ph[7:0]
                 |                  ^             Ip = k Iring | Rp to vcm, Cp  |
                 |                  | fb                       v                 |
                 +--> BB sampler ---+--early--> integ_path --code[11:0]--> DAC --> ring (4 stages, 16 bands)
                 |        ^         |                                  ^ iband --+
                 |        | fb      +------- count58 <-- div2 <-- clock buffer on ph0
                 +--> logic clock
    bias (beta multiplier): ibias to the band legs, vcm to the pump

The quantiser and the lock comparator sit on the PFD's inputs and outputs and report to the
logic.

.. code-block:: text

    ref --+-----------------> PFD --up/dn--+--> pump
          |                    ^           |
          |       fb ----------+           +--> lock_cmp --wide--> poiseclk_ctrl (lock_wide)
          |                    v
          +-----------------> tdc --seen, first, lapn[5:0], tap[4:0]--> tdc_decode --pulse_code, cal_count--> poiseclk_ctrl
                               ^
                               +-- cal, trim[5:0] <-- poiseclk_ctrl (tdc_cal, tdc_trim)

integ_path is part of poiseclk_ctrl, and tdc_decode sits between the core and poiseclk_ctrl. The
other blocks of the diagrams, tdc and lock_cmp included, form the analog core (poiseclk_core).

Pins
----

Analog core
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 50 MHz reference, to the PFD and the sampler
   * - en_bias
     - in
     - bias enable, vcm is pulled to vss while low
   * - en_ring
     - in
     - ring enable, the ring stops while it is low, with p[0] and p[1] held low
   * - en_pump
     - in
     - pump enable
   * - pfd_clr
     - in
     - PFD clear, active high, holds up and dn low whatever ref and fb do
   * - band3 to band0
     - in
     - ring band, 0 to 15
   * - code11 to code0
     - in
     - DAC code, code11 to code4 main, code3 to code0 fine
   * - sel1, sel0
     - in
     - counter select, N = 10, 12, 14, 16 for 00 to 11
   * - rstb
     - in
     - divider reset, active low, the counter starts on its release
   * - early
     - out
     - sampler decision, high when fb was already high at the reference edge
   * - fb
     - out
     - feedback clock, the divider output
   * - vp
     - analog
     - loop filter node, brought out as a test port
   * - cal
     - in
     - quantiser calibration, the feedback input is blocked and the ring measures one reference
       period
   * - trim5 to trim0
     - in
     - quantiser bias trim, a higher code gives a shorter LSB
   * - seen
     - out
     - quantiser, a feedback edge came in the window
   * - first
     - out
     - quantiser, the feedback edge came before the reference, or in calibration the period closed
   * - lapn5 to lapn0
     - out
     - quantiser lap count, inverted
   * - tap4 to tap0
     - out
     - quantiser ring position, tap0 is the first stage's output and the others are inverted
   * - wide
     - out
     - lock comparator, high when the rising edges of up and dn in the last PFD event were further
       apart than its threshold, held until the next event
   * - ph7 to ph0
     - out
     - eight phases, phase k lags ph0 by k times 45 degrees
   * - vdd
     - supply
     - 1.8 V for every block of the core, phase buffers included
   * - vdd_phy
     - supply
     - supply of the PHY's strobe-driver inputs that load the phases
   * - vss
     - supply
     - ground

Each phase output is loaded as in the PHY, with four strobe-driver input inverters (Wn 2 um,
Wp 4 um) behind 100 fF of route.

Start-up logic
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 50 MHz reference, the logic's clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - n_sel[1:0]
     - in
     - N = 10, 12, 14, 16 for 00 to 11
   * - sr_req
     - in
     - self-refresh request, high for the whole self-refresh
   * - fb_clk
     - in
     - feedback clock, clocks the feedback counter and the watchdog
   * - early
     - in
     - sampler decision
   * - pulse_code[7:0]
     - in
     - quantiser word from tdc_decode, reference edge to nearest feedback edge in two's
       complement, LSB 100 ps once trimmed, positive when fb is late, -127 to +127 (about
       12.7 ns), +127 when no feedback edge came
   * - lock_wide
     - in
     - the lock comparator's wide
   * - cal_count[8:0]
     - in
     - quantiser count of one reference period in calibration, from tdc_decode, 511 while the
       period has not closed
   * - store_write
     - in
     - writes store_band and store_code into the stored entry of store_select on the next
       reference edge, ahead of the locked write and the drift of that entry
   * - store_select[1:0]
     - in
     - entry (N as for n_sel) for store_write and for the stored outputs
   * - store_band[3:0], store_code[11:0]
     - in
     - band and DAC code to store
   * - en_bias
     - out
     - bias enable
   * - en_ring
     - out
     - ring enable
   * - en_pump
     - out
     - pump enable, dropped at once when the reference stops
   * - pfd_clr
     - out
     - PFD clear, released on the reference's falling edge after tracking starts and asserted
       at once when tracking ends
   * - div_rstb
     - out
     - divider run, released on a reference edge
   * - sel[1:0]
     - out
     - divider select, the N in use
   * - band[3:0]
     - out
     - ring band
   * - code[11:0]
     - out
     - DAC code, 8 main and 4 fine bits
   * - locked
     - out
     - lock flag
   * - cal_fail
     - out
     - calibration failure, no band reaches the target
   * - ref_lost
     - out
     - reference missing, high until two reference edges after it returns
   * - tdc_cal
     - out
     - quantiser calibration, high while the trim search runs
   * - tdc_trim[5:0]
     - out
     - quantiser trim, 32 in reset, held from the end of the search until reset
   * - stored_valid, stored_band[3:0], stored_code[11:0]
     - out
     - stored entry of store_select, valid once that N has locked or been written

Quantiser decoder
~~~~~~~~~~~~~~~~~

tdc_decode runs on the reference and the logic's reset.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 50 MHz reference, the raw bits are captured on its falling edge
   * - rst_n
     - in
     - asynchronous reset, active low
   * - seen, first, lapn[5:0], tap[4:0]
     - in
     - the quantiser's raw bits
   * - word[7:0]
     - out
     - the word, to pulse_code
   * - cal_count[8:0]
     - out
     - the calibration count, to cal_count

Connections
~~~~~~~~~~~

The logic and the core are joined as below. rst_n, n_sel, sr_req, locked, cal_fail, ref_lost and
the store's ports go to the PHY.

.. list-table::
   :header-rows: 1

   * - Logic
     - Core
   * - clk_ref
     - ref (the same reference)
   * - en_bias, en_ring, en_pump, pfd_clr
     - ports of the same names
   * - div_rstb
     - rstb
   * - sel[1:0]
     - sel1, sel0
   * - band[3:0]
     - band3 to band0
   * - code[11:0]
     - code11 to code0
   * - fb_clk
     - fb
   * - early
     - early
   * - tdc_cal
     - cal
   * - tdc_trim[5:0]
     - trim5 to trim0
   * - pulse_code[7:0], cal_count[8:0]
     - seen, first, lapn5 to lapn0 and tap4 to tap0, through tdc_decode (word, cal_count)
   * - lock_wide
     - wide

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 1.8 V within 5%, 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 105 C
   * - Reference
     - 50 MHz, 20 ns period
   * - Multiplication factor N
     - 10, 12, 14 or 16
   * - Output
     - 500, 600, 700 or 800 MHz, eight phases 45 degrees apart
   * - Load on each phase
     - four strobe-driver inputs and 100 fF of route
   * - Reference noise assumed in the jitter estimate
     - -135 dBc/Hz at 10 kHz, -150 dBc/Hz floor

.. list-table::
   :header-rows: 1

   * - n_sel, sel
     - N
     - Counter
     - Output
   * - 00
     - 10
     - 5
     - 500 MHz
   * - 01
     - 12
     - 6
     - 600 MHz
   * - 10
     - 14
     - 7
     - 700 MHz
   * - 11
     - 16
     - 8
     - 800 MHz

Every figure is judged at three corners, which pair slow transistors with low supply, heat and
high passives, and fast transistors with high supply, cold and low passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 105 C
     - high
   * - ff
     - ff
     - 1.89 V
     - -40 C
     - low

The specification allows any supply and temperature within its ranges, so four crossings that
these corners leave out (slow and cold, fast and hot at low supply, and passives against
transistors both ways) are run outside sign-off, as described in Corner crossings. So far only the
phases and sampler benches and the ring's range pass at slow and cold have run there.

Modes and sequences
-------------------

All counts below are in reference cycles of 20 ns and come from the RTL. The times quoted from
the logic bench come from poiseclk_ctrl in Icarus, closed around the cycle model of the loop
(model/plant.py), in the logic bench at commit 1caecdd, with ideal quantiser and comparator
cells. On the transistor core, with poiseclk_ctrl and rtl/tdc_decode.sv in d_cosim, a
self-refresh exit at tt and N = 16 from codes stored 1% fast relocked in 0.74 us (make relock,
schematic, commit f980537). The sequencer entered TRACK 23 cycles after the exit with fb 1.63 ns
late. The error came in without a slip, by 15% at the first compared edge and by more at each
one after, and stayed within 50 ps from cycle 37 to the end of the 60-cycle run, at most 13.6 ps
over the last ten cycles. The sequence model gives 0.60 us from the same start.

The sequencer has seven states. The outputs in each are given below.

.. list-table::
   :header-rows: 1

   * - State
     - en_bias
     - en_ring
     - div_rstb
     - en_pump
     - pfd_clr
     - DAC code
   * - BIAS
     - high from the first edge
     - low
     - low
     - low
     - high
     - 0x800
   * - SEARCH
     - high
     - high
     - high
     - high
     - high
     - 0x800, band under trial
   * - RESTART
     - high
     - high
     - low
     - high
     - high
     - held
   * - MEASURE
     - high
     - high
     - high
     - high
     - high
     - held
   * - TRACK
     - high
     - high
     - high
     - high unless the reference is lost
     - low from the falling edge after the state is entered
     - from integ_path
   * - SLEEP
     - high
     - low
     - low
     - high
     - high
     - held
   * - FAIL
     - low
     - low
     - low
     - low
     - high
     - 0, band 0

In reset every enable is low, pfd_clr and ref_lost are high, the band is 0 and the code is 0x800.
tdc_cal is low and the quantiser's trim is 32.
The pump is enabled behind the cleared PFD from the band search on, and stays on through every
restart, frequency run and self-refresh. Its dump currents move vcm and with it the ring (by
-59.1, +46.7 and -162.2 fine codes at tt, ss and ff, schematic, loop bench in the CI run of commit
53f061b), and switching it on pulls vcm
down for some 300 ns, so every frequency run reads the ring as tracking will run it. en_pump
drops only while the reference is lost.
Reset also sets the watchdog's hold, so the pump cannot be enabled until two reference edges
after reset is released.

Lock from reset
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Step
     - Cycles
     - Time
     - Operation
   * - Bias wait
     - 24
     - 0.48 us
     - en_bias rises on the first reference edge after reset, and the bias settles
   * - Quantiser trim
     - 13
     - 0.26 us
     - runs alongside the band search from the end of the bias wait, with tdc_cal high. Each trim
       bit from the top is set in turn and kept while cal_count is at most 200. No restart ends
       before the trim is found.
   * - Band search
     - 144
     - 2.88 us
     - four trials, band bit 3 first, each of 4 settling and 32 counting cycles with the DAC at
       0x800. A trial bit is kept when fewer than 33 feedback edges are counted.
   * - Frequency run 0
     - 2 + 5
     - 0.14 us
     - divider held for 2 cycles and released on a reference edge, pump on behind the cleared PFD. The quantiser's word 2
       periods after the first compared feedback edge, less the word at that edge, steps the code
       by 64 fine codes per LSB. Run 1 follows when the step is within 6 LSB, otherwise run 0
       repeats.
   * - Frequency run 1
     - 6
     - 0.12 us
     - from the next edge without a restart while the word is within 38 LSB (otherwise 2 + 7):
       the word 4 periods after a new baseline edge less the word there, 32 fine codes per LSB,
       run 2 follows within 6 LSB
   * - Frequency run 2
     - 10
     - 0.2 us
     - as run 1 over 8 periods, 16 fine codes per LSB, tracking follows when the step is within
       2 LSB
   * - Tracking
     - 
     - 
     - PFD released, integ_path loaded with the code and steps by half a fine code. The
       integral path is held until the word is within 1 LSB, at most 32 cycles.
   * - Lock flag
     - 64
     - 1.28 us
     - locked rises after 64 good cycles in tracking

After a restart the first compared feedback edge comes 1.8 to 2.7 ns late (model bench, CI run of
53f061b), and the baseline word, which every run takes off, removes that offset. A run whose step
is outside its window is repeated from the new code. When a run counts two or more feedback edges
in one reference cycle, or none, the word has aliased. The code then takes a step of 13 LSB in the
count's direction, at run 0's 64 fine codes per LSB, and the runs restart from run 0. A word at
either end of its range also restarts at run 0, with a step of at least 13 LSB in the difference's
direction.

In tracking, integ_path steps down when the sampler reports early and up otherwise. It halves
its step at each change of sign and doubles it after 24 equal decisions, between 1/16 of a fine
code and 8 main codes. A cycle is good for the lock flag when the lock comparator's wide is low,
the quantiser's word is within 1 LSB (100 ps) and the feedback count has slipped by at most one
edge against one edge per reference cycle. locked falls on the first cycle that is not good.

Two checks move the ring by one band, with the code shifted by 2000 codes the other way to keep
the frequency:

- a settled main code outside 64 to 191, checked only after a band search, unless it asks to go
  back to the band that the last such move left (a target between two bands' windows)
- a code held at either end of the DAC for 2 frequency runs, or for 16 cycles in tracking

When the band to move to does not exist, the sequencer goes to FAIL (see below).

In the logic bench, lock from reset took 4.00 to 4.90 us over tt, ss and ff and every N (model,
cycle plant with beta 0.22, 0.17 and 0.29 and the band plan scaled by 1, 0.8 and 1.2). The lock
flag rose 66 or 67 cycles after the phase error settled within 50 ps, at every corner. The rows lock_time and relock_time are judged by the model bench, which starts every relock from
the measured restart error (see Known limitations).

Quantiser word and lock flag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quantiser's window runs from one reference falling edge to the next. A reset pulse after each
fall clears the cell. The ring starts on the first of the reference rising edge and the window's
first feedback rising edge and stops on the other, so its steps are the time between them in LSB.
tdc_decode captures the raw bits on the reference's falling edge, at the window's close, and
poiseclk_ctrl reads the word at the next rising edge. The taps give the position within a lap
(0 to 9) and the lap counter the whole laps. A feedback edge 230 ps after the reference, for
example, leaves the ring after two steps and reads +2. first marks a feedback edge ahead of the
reference and makes the word negative, a window with no feedback edge reads +127, and the word
saturates at -127 and +127. The frequency runs, the pull-in rule and the lock detector all read
this one word.

The trim search sets the LSB once after the bias wait. With cal high the cell blocks its feedback
input and counts every other reference period, and cal_count is that count (511 while a period
has not closed). A higher trim shortens the LSB, so the search keeps a bit while the count is at
most 200. Each count is read two reference edges after the trim that made it, and the first one
edge later still. The trim then holds until reset.

The lock comparator holds wide as a level from the PFD event at a reference rising edge until the
next event. poiseclk_ctrl samples it as lock_wide on the reference's falling edge, half a period
after the event, so the lock detector reads it together with the word of the same edge. The
sampled flag resets high.

Relock after an N change
~~~~~~~~~~~~~~~~~~~~~~~~

A change of n_sel while the ring runs (search, frequency runs or tracking) loads the stored band
and code of the new N and starts at frequency run 0. The bias wait and the band search are
skipped, and the code window is not checked, so a relock never changes band for the window alone.
An N that has never locked gets the full band search.

While locked, the code store rewrites the band and code of the active N on every cycle. When the
band has not changed since the last write, the step of the code is also added to the stored code
of every other N that has locked before, so those codes follow the ring's drift with temperature.
A stored code pushed past either end of the DAC moves one band.

In the logic bench an N change from 16 to 12 and back, with the ring 1% off, relocked in 0.80 and
0.64 us, and a return from N = 16 at 60 C to N = 10 locked at 25 C took 0.56 us (model, cycle
plant).

Self-refresh
~~~~~~~~~~~~

While sr_req is high the sequencer is in SLEEP. The ring and the divider are off, the bias and
the pump (behind the cleared PFD) stay on, locked is low and the stored codes are kept. When sr_req falls, the sequencer takes
n_sel as it is then and relocks from its stored codes as after an N change, starting at frequency
run 0. In the logic bench the relock after self-refresh with the ring 1% fast and 1% slow took
0.76 and 0.80 us, and 0.70 to 0.96 us with every restart's first compared edge 0.8 or 2.6 ns
late (model, cycle plant). From codes written through store_write 1% fast and 1% slow it took
0.78 and 0.76 us, and the first exit after a power-up write locked in 0.92 us.

A PHY that saved its codes can restore them at power-up. It holds sr_req high through the bias
wait and writes each entry through store_write, and the sequencer then goes from the bias wait
straight to SLEEP, so the ring first starts from the restored codes when sr_req falls. The
quantiser's trim search runs in SLEEP, and the first frequency run waits for it.

Reference loss
~~~~~~~~~~~~~~

The reference domain sends the watchdog a toggle at a quarter of the reference rate.
ref_watchdog runs on fb_clk, passes the toggle through two flops and raises its flag after
8 feedback cycles without a change (160 ns at lock). The flag sets a pair of hold flops in the
reference domain asynchronously, because their clock has stopped. The hold drops en_pump and
locked at once, raises ref_lost and freezes the integral path and the sequencer.

The ring keeps running on its codes, because the watchdog needs feedback edges to see the
reference come back. The hold is released two reference edges after the flag clears, and the
sequencer then relocks from the codes in use, starting at frequency run 0. In the logic bench a
reference held high or low for 20 cycles kept the ring within 0.1%, and relock took 0.16 and
0.18 us (model, cycle plant).

Calibration failure
~~~~~~~~~~~~~~~~~~~

When a band change is needed beyond band 0 or band 15, cal_fail is raised and every other output
is put to rest (enables low, pfd_clr high, band 0, code 0, locked low). Only a reset leaves this
state. The logic bench raised cal_fail, with nothing else driven, for band plans at 0.5 and
3 times their nominal frequency.

Electrical characteristics
--------------------------

Every row of the specification is listed with the corners that it covers. A figure names the run
that made it and its source. "open" marks a figure that has not been measured yet, and a dash a
corner that the row does not cover. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 11 20 9 8 10 9 9 10 14

   * - Row
     - What it is
     - Limit
     - Corners
     - tt
     - ss
     - ff
     - Source
     - Run
   * - range_low
     - lowest band at its lowest code
     - at most 500 MHz
     - tt, ss, ff
     - 342.1
     - 296.1
     - 402.3
     - schematic
     - CI run of 53f061b, ring bench
   * - range_high
     - highest band at its highest code
     - at least 800 MHz
     - tt, ss, ff
     - 1047.2
     - 861.6
     - 1247.1
     - schematic
     - CI run of 53f061b, ring bench
   * - band_overlap
     - least overlap of adjacent bands, as a share of the lower band's span
     - at least 20 %
     - tt, ss, ff
     - 52.2
     - 50.8
     - 53.6
     - schematic
     - CI run of 53f061b, ring bench
   * - divider_range
     - divider miscounts at the top of every band, each N
     - 0
     - tt, ss, ff
     - 0
     - 0
     - 0
     - schematic
     - CI run of 53f061b, ring bench
   * - phase_spacing
     - worst of the eight phases against 45 degree steps at 800 MHz, mismatch, mean plus
       3 sigma of 30 seeds
     - at most 3 deg
     - tt, ss, ff
     - 2.47
     - open
     - open
     - schematic
     - CI run of 53f061b, phases bench, 30 seeds at tt
   * - phase_spacing_corners
     - the same without mismatch
     - at most 3 deg
     - tt, ss, ff
     - 0.0077
     - 0.058
     - 0.0070
     - schematic
     - CI run of 53f061b, phases bench, one run a corner
   * - bandwidth_low
     - least loop bandwidth over the four N
     - at least 1.5 MHz
     - tt, ss, ff
     - 2.86
     - 2.17
     - 3.41
     - model
     - CI run of b6cacdf, model bench
   * - bandwidth_high
     - greatest loop bandwidth over the four N
     - at most 4 MHz
     - tt, ss, ff
     - 3.36
     - 3.06
     - 3.68
     - model
     - CI run of b6cacdf, model bench
   * - jitter
     - integrated jitter, 10 kHz to 25 MHz at 800 MHz, an estimate from the ISF and .noise
     - at most 12 ps rms
     - tt
     - 10.84
     - \-
     - \-
     - model
     - CI run of b6cacdf, model bench
   * - jitter_stretch
     - the same, stretch row
     - at most 10 ps rms
     - tt
     - 10.84, not met
     - \-
     - \-
     - model
     - CI run of b6cacdf, model bench
   * - isf_agreement
     - tangential ISF against direct charge injection, rms difference, stretch row
     - at most 10 %
     - tt
     - 134, not met
     - \-
     - \-
     - model
     - CI run of 53f061b, model bench
   * - lock_time
     - lock from reset until the phase error stays within 50 ps
     - at most 10 us
     - tt, ss, ff
     - 4.76
     - 5.26
     - 4.74
     - model with the cells' measured transfers
     - CI run of b6cacdf, model bench
   * - relock_time
     - relock from stored codes until the phase error stays within 50 ps
     - at most 1 us
     - tt, ss, ff
     - 0.92 (model); 0.74 on the schematic (make relock, commit f980537)
     - 1.80, not met
     - 0.92
     - model with the cells' measured transfers
     - CI run of b6cacdf, model bench
   * - relock_stretch
     - the same, stretch row
     - at most 0.5 us
     - tt, ss, ff
     - 0.92, not met
     - 1.80, not met
     - 0.92, not met
     - model with the cells' measured transfers
     - CI run of b6cacdf, model bench
   * - lock_typical
     - reference cycles at the end of the closed-loop run (N = 16) with count N and phase
       error within 50 ps
     - at least 10 cycles
     - tt
     - 53
     - \-
     - \-
     - settling run (fitted oscillator, other blocks schematic), confirmed by 10 cycles in lock on the schematic
     - CI run of b6cacdf, loop bench
   * - lock_corners
     - the same at every corner
     - at least 10 cycles
     - tt, ss, ff
     - 53
     - 53
     - 56
     - settling run (fitted oscillator, other blocks schematic), confirmed by 10 cycles in lock on the schematic
     - CI run of b6cacdf, loop bench
   * - reference_spur
     - reference spur at 800 MHz
     - at most -32 dBc
     - tt, ss, ff
     - -64.0
     - -73.6
     - -61.8
     - schematic, 10 cycles in lock with the cells
     - CI run of b6cacdf, loop bench
   * - static_phase
     - systematic phase error, mean once settled
     - -60 to 60 ps
     - tt, ss, ff
     - 7.83
     - -10.25
     - -4.70
     - settling run (fitted oscillator, other blocks schematic)
     - CI run of b6cacdf, loop bench
   * - power
     - whole analog core at 800 MHz, phase buffers included
     - at most 35 mW
     - tt
     - 12.08
     - \-
     - \-
     - schematic, 10 cycles in lock with the cells
     - CI run of b6cacdf, loop bench
   * - model_phase_step
     - model against transistors, 12 cycles after a 300 ps phase step
     - at most 20 %
     - tt, ss, ff
     - 10.64
     - 13.18
     - 8.93
     - model and schematic
     - CI run of b6cacdf, loop bench
   * - model_freq_step
     - model against transistors, 12 cycles after a 0.2% reference frequency step
     - at most 20 %
     - tt, ss, ff
     - 6.58
     - 6.16
     - 8.93
     - model and schematic
     - CI run of b6cacdf, loop bench
   * - bb_offset
     - random part of the sampler's time offset, one sigma of 30 seeds
     - at most 20 ps
     - tt, ss, ff
     - 2.90, met
     - open
     - open
     - schematic
     - CI run of 53f061b, bbpd bench, 30 seeds at tt
   * - static_phase_total
     - goal, static_phase plus 3 times bb_offset
     - at most 60 ps
     - tt, ss, ff
     - 19.0 (worst static_phase over the corners plus 3 times bb_offset at tt)
     - \-
     - \-
     - settling run and bbpd bench
     - CI run of b6cacdf, loop and bbpd benches
   * - logic_bench
     - failures of the self-checking logic bench
     - 0
     - no corner
     - 0
     - \-
     - \-
     - RTL with the cycle model
     - CI run of 53f061b, logic bench
   * - logic_reset
     - unknown outputs in the reset test
     - 0
     - no corner
     - 0
     - \-
     - \-
     - RTL
     - CI run of 53f061b, logic bench
   * - logic_routed
     - route violations in the kit's stock OpenROAD flow
     - 0
     - flow
     - open
     - \-
     - \-
     - logic flow
     - open
   * - logic_setup
     - worst setup slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - flow
     - open
     - \-
     - \-
     - logic flow
     - open
   * - logic_hold
     - worst hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - flow
     - open
     - \-
     - \-
     - logic flow
     - open

Units are those of the limit. The sign-off run is ``signoff run signoff/poiseclk.toml``, and
signoff sim runs one bench of the same configuration. Every schematic figure is from xschem leaf
cells with estimated wire loads, and none comes from an extracted layout. The logic rows have no
process corner, and the flow times its own slow and fast corners, so each of them has one figure.

Each row names the run of ``bash .ci/run`` on a clean clone that gave its figures. In the run of
53f061b the tdc bench waited past its 10 minutes for simulator slots and gave no
value, so the quantiser rows come from the tdc bench run alone at each corner at commit 59c3c22.
lock_threshold_mismatch gave no value either, because sample 18 again stayed outside the
bisection's bracket, so its figures come from the lock_cmp bench at commit e507b5a. The loop bench
holds the quantiser and the lock comparator in the core and reads the word through tdc_decode at
the trim that the logic's search finds on the cell (25, 62 and 0 at tt, ss and ff). The model
bench reads the cells' measured transfers at its corner. The run of b6cacdf gave 12.48 mW at ss
and 12.32 mW at ff, which the power row does not judge.

The loop bench runs the specification's two-run fallback at every corner, because the late
restart with every block on transistors took 37, 31 and 47 CPU-minutes at tt, ss and ff (CI run of
ddba481). The settling run restarts 300 ps late with the oscillator fitted at the preset band and
code (its frequency against code and vp, and the pump's reference current, from 340 ns of the ring
on transistors) and ideal dividers, while the PFD, pump, sampler, quantiser, lock comparator and
logic stay on transistors or in d_cosim. lock_cycles, static_phase and settled_trend come from its
60 cycles. A run on transistors restarted on time at the preset holds ten cycles in lock, over
which it gives the count, reference_spur and power, and then takes a 25 ps step. lock_cycles
stands only where that run held count N within 50 ps in all ten cycles (10 of 10 at every corner)
and the on-time restart on transistors corrected its 300 ps step the right way (0.130, 0.106 and
0.207 of it in the first cycle). The late restart on transistors runs in ``make lock``.

Notes on the figures:

- phase_spacing. Over the 30 seeds of the sign-off run the ring was tuned within 1% of 800 MHz
  for every seed, and mean plus three sigma of the worst phase is 2.47 deg.
- range_low and range_high. The equal-ratio bands cover 500 to 800 MHz at every corner, with the
  least margin at the top at ss (861.6 MHz) and at the bottom at ff (402.3 MHz). The crossing
  runs at slow and cold were made on the ring before the equal-ratio one, whose top there was
  681 MHz, and have not been repeated.
- model_phase_step and model_freq_step. The model is read at the loop's own band and code, and it
  takes the ring's frequency from the cycles before the step.

The configuration adds rows of its own on the DAC, the quantiser, the lock comparator and the
loop's settled trend, and the PFD has its own bench.

.. list-table::
   :header-rows: 1
   :widths: 11 20 9 8 10 9 9 10 14

   * - Row
     - What it is
     - Limit
     - Corners
     - tt
     - ss
     - ff
     - Source
     - Run
   * - carry_kick
     - worst phase kick of the ring within one reference period of a main carry or borrow
     - at most 10 ps
     - tt, ss, ff
     - 158.8, not met
     - 148.6, not met
     - 142.6, not met
     - schematic
     - CI run of 53f061b, dac_kick bench
   * - carry_step
     - current step at the main carry farthest from the mean main step, 30 seeds
     - 0.5 to 1.5 main steps
     - tt, ss, ff
     - -0.52 to 2.64, not met
     - open
     - open
     - schematic
     - CI run of 53f061b, dac_step bench, 30 seeds
   * - settled_trend
     - slope of the phase error over the settling run's last ten cycles, which static_phase reads
     - -0.3 to 0.3 ps/cycle
     - tt, ss, ff
     - -0.17
     - 0.51, not met
     - 1.16, not met
     - settling run (fitted oscillator, other blocks schematic)
     - CI run of b6cacdf, loop bench
   * - tdc_lsb
     - quantiser LSB after the logic's trim search, from the range points
     - 70 to 105 ps
     - tt, ss, ff
     - 100.0
     - 99.7
     - 104.4
     - schematic
     - tdc bench at 59c3c22, /work/runs/coord/tdc_tt, tdc_ss and tdc_ff
   * - tdc_monotonic
     - the word never falls as the feedback edge moves later, over the fine sweep and range
       points
     - monotonic
     - tt, ss, ff
     - yes
     - yes
     - yes
     - schematic
     - tdc bench at 59c3c22, /work/runs/coord/tdc_tt, tdc_ss and tdc_ff
   * - tdc_missing_codes
     - words inside the fine sweep's span (6.5 LSB either side of zero) that no delay gives
     - 0
     - tt, ss, ff
     - 2, not met
     - 2, not met
     - 0
     - schematic
     - tdc bench at 59c3c22, /work/runs/coord/tdc_tt, tdc_ss and tdc_ff
   * - lock_threshold
     - skew at the PFD's inputs at which wide rises, ref early and fb early, the worse one judged
     - 35 to 50 ps
     - tt, ss, ff
     - 42.81, 43.48
     - 41.86, 40.99
     - 40.27, 40.82
     - schematic
     - CI run of 53f061b, lock_cmp bench
   * - lock_threshold_mismatch
     - the same under mismatch, 30 samples
     - 35 to 50 ps
     - tt
     - 29.8 to 55.4, not met
     - \-
     - \-
     - schematic
     - lock_cmp bench at e507b5a, 30 samples at tt
   * - pfd_handover
     - the PFD's net output share (up less dn) over two cycles after poiseclk_ctrl lets its
       clear go, less the skew's share, fb 1.5 and 3 ns late and 1.5 ns early, the worst case
     - at most 1 % of a cycle
     - tt, ss, ff
     - 0.17
     - 0.26
     - 0.12
     - schematic with poiseclk_ctrl in d_cosim
     - CI run of 70fc959, handover bench
   * - PFD reset pulse
     - width of the PFD's reset pulse, zero skew and 0.5 ns either way
     - no row
     - tt, ss, ff
     - 100 to 200
     - 100 to 200
     - 100 to 200
     - schematic
     - pfd bench (benches/pfd.sp)

The tdc bench runs the logic's trim search on the cell, then a fine sweep in quarter-LSB steps over
6.5 LSB either side of zero and range points at 2, 4, 6 and 8 ns either side. The LSB and the
offset come from a line through the range points, and DNL and INL are taken against that line.
Its other figures are below (schematic, tdc bench at 59c3c22, the run folders of the table above).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trim found
     - 25
     - 62
     - 0
   * - cal_count at that trim
     - 200
     - 200
     - 203
   * - offset (ps)
     - 0
     - -12
     - 13
   * - worst DNL (LSB)
     - 2.50
     - 3.26
     - 1.87
   * - worst INL (LSB)
     - 1.9
     - 2.3
     - 3.3

The lock_cmp bench places the cell behind the pfd cell with the pump's gate loads and bisects both
skews together, reporting them at the PFD's inputs to within 0.9 ps. Under mismatch sample 18 left
the bisection's 20 to 76 ps bracket and gave no figure, and 17 of the other 29 samples held both
signs within 35 to 50 ps (standard deviation 7.1 ps ref early and 6.6 ps fb early).

The handover bench runs the pfd cell with the pump and the lock comparator on its outputs, one
for each skew, while poiseclk_ctrl in d_cosim moves from SLEEP to TRACK and lets the clear go. The
clear fell 10.34 ns after the reference edge that started tracking at tt (10.35 at ss, 10.34 at
ff), and with fb 1.5 ns late up was high for 8.19% of the cycle and dn for 0.60% at tt, the
reset pulse (schematic, CI run of 70fc959, handover bench).

Known limitations
-----------------

- A main carry or borrow of the DAC kicks the ring's phase by 140 to 160 ps, far beyond the
  carry_kick row, and under mismatch the carry step leaves the 0.5 to 1.5 main step window. A
  retimed cell with a servo on its dump cascode kicks 8.24 ps at tt, but its servo's offset under
  mismatch is not held, and it makes the benches that hold it 2.7 times slower, so it is not in
  the product. A leaner form of it (204 devices) kicks 8.87 ps at tt and holds the carry step
  under 30 seeds, but its reference misses the 480 ns bias wait at tt and ss and the ring bench
  still takes twice its CPU with it (doc/notes/dac-lean.rst).
- The jitter estimate (10.84 ps at tt) is led by the bias, mirror and header path (10.76 ps), whose
  current noise the header's mirror multiplies by up to 33.
- The tangential ISF misses the ring's amplitude-to-phase coupling, and charge injection gives a
  Gamma-dc of 0.110, so the ring as sized does not have a small Gamma-dc.
- The loop misses settled_trend at ss and ff (0.51 and 1.16 ps per cycle in the settling run, and
  -0.17 at tt, loop bench, CI run of b6cacdf), where the integral path still walks in the last ten
  cycles. The settling run's oscillator has no DAC carry. In the late restart on transistors (CI
  run of ddba481, -5.97, 2.61 and -3.43 ps per cycle) the integral path crossed main code 67 to 66
  at edge 50 at tt, where the error jumped by about 50 ps, so the last ten cycles held the
  recovery from a DAC carry (carry_kick, doc/notes/loop-tt-preset-off.rst).
- The quantiser's ring takes about two stage delays for its first step from rest, so the word
  stays 0 from about -150 to +190 ps at tt and ss, and the words -1 and +1 are missing there
  (tdc_missing_codes, doc/notes/tdc-dead-zone.rst). The word is therefore not yet fit for the
  pull-in rule, which waits for a word within 1 LSB. Three attempts on the cell are recorded in
  the note, and none was kept. The last of them, a start with s0 held on a dynamic node and the
  sign from a mutual exclusion element, gave no missing code at tt but miscounted laps at ss and
  read 0 in every window at ff.
- With the reset race of the quantiser's first detector mended (doc/notes/loop-tdc-word-zero.rst),
  the word in the loop reads the restart's error until the error enters the dead zone, and from
  there it reads 0 (settled_word_max 0 at every corner, settling run, CI run of b6cacdf). At ff it
  read 0 from the first compared edge, so the pull-in rule let the integral path go after 1 cycle
  (4 and 3 at tt and ss). A 25 ps phase step after ten cycles in lock on transistors was corrected
  in its first cycle by 0.743, 0.224 and 0.115 of itself at tt, ss and ff against the model's
  0.229, 0.186 and 0.266. In the late restart's run 20 cycles after a 300 ps step (CI run of
  ddba481) the same step gave 0.253, 0.151 and 0.375, and in the CI run of 53f061b ff gave 0.003,
  because the step fell inside the dead zone, so this figure moves with the loop's state at the
  step.
- The quantiser's trim only just covers the corners. The search lands on trim 62 of 63 at ss (63
  before the first detector was mended), and at ff trim 0 still counts 203, so the LSB there is
  104.4 ps. At ff the first count after the step from trim 32 to 0 read 211 against 203, because
  the bias settles slowly at its lowest current (doc/notes/tdc-trim-authority.rst).
- Under mismatch at tt, 26 of 30 samples gave the quantiser an offset of 12.4 ps mean and 5.9 ps
  sigma, and four timed out, so the make tdc-offset target failed (schematic, commit 1cec4f9,
  doc/tdc.rst). They timed out in a second transient that ngspice's batch mode ran after the
  control block. The decks run their transient once since commit 59c3c22, but the mismatch run
  has not been repeated. The same sweep without mismatch lost nine steps at +7.04 ns, where the
  ring stopped at the end of a lap and tap0 still sat at 0.98 V when the bits were sampled, so the
  lap counter had not stepped.
- The quantiser's reset clears its raw bits a few gate delays after the reference falls, and
  tdc_decode captures them on that same edge. In co-simulation with ideal flops the capture came
  216 to 576 ps ahead of the first cleared bit (cell decks at ss). The hold constraint on the capture flops'
  clock tree has not been written or measured, and the logic's flow must carry it.
- The lock comparator's threshold holds over the corners (40.3 to 43.5 ps) but not under mismatch
  (29.8 to 55.4 ps at tt). The spread sits in the clock path, whose inverter reads a slow RC ramp,
  and the cell must be redrawn there (doc/notes/lock_cmp-mismatch.rst).
- With the cells' measured transfers the model relocks in 1.80 us at ss, over the relock_time
  row's 1 us, and in 0.92 us at tt and ff (CI run of b6cacdf, model bench). With the four N's
  operating points read in one deck it gave 1.02, 1.62 and 0.92 us (CI run of 70fc959), because
  each point's figures depend on the windows ahead of it (doc/notes/ci-loop-fallback.rst). The pump takes no
  pulse from the compared edge before the PFD's release, which comes under the clear, so tracking
  pulls the restart's phase in one cycle later than the model assumed before, when it gave 1.00,
  1.60 and 1.04 us. With ideal
  cells the cycle model gives 1.88 us at ss, where N = 16 with the ring 1% fast hands over
  26 fine codes off and the integral path walks there at half a fine code a cycle. Three changes
  were tried in the cycle model with ideal cells and none in the RTL. TRACK_STEP 4 and 5 gave 1.60
  and 1.44 us at ss, SETTLED_LSB 1 gave 1.60 us, both together 1.48 us, and a restart error of zero
  1.18 us (doc/notes/model-relock-handover.rst).
- The loop bench accepts a preset at a drift of at most 40 ps over 8 periods, while the logic's
  last frequency run hands over at a step of up to 2 LSB of the 100 ps quantiser over the same
  8 periods. The loop bench therefore starts tracking from a closer hand-over than the logic
  gives, and its figures have not been rerun with the wider one.
- The band reference has no temperature coefficient, so the DAC alone must carry the ring's drift
  over temperature.
- After a restart the first compared feedback edge lands 1.8 to 2.7 ns late (model bench at tt,
  ss and ff, CI run of 53f061b). That is the ring's start phase within one divide-by-2 clock plus
  the counter's delay, because div2 runs free and the counter waits for its first falling edge.
  The frequency runs take it off with the quantiser's 8-bit word (about 12.7 ns of range), and the
  proportional path takes the phase in, which costs 13 to 16 cycles of every relock.
- No block is drawn. The ring has no Magic layout, so no figure comes from an extracted netlist and
  the ring's own configuration waits for it.
- The OpenROAD flow script of the logic is not written, so the logic has no routing or slack
  figure.
- The relock through poiseclk_ctrl on the transistor core has run at tt only (0.74 us, see Modes
  and sequences). It has not been run at ss or ff, and its 60 cycles end before the lock flag's
  64-cycle count, so the flag has not been read on transistors (doc/notes/relock-deck.rst).
- The per-byte phase interpolator for strobe deskew is later work and not part of this IP.
