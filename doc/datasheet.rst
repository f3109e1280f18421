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

The start-up logic (poiseclk_ctrl, SystemVerilog) runs on the reference. It enables the blocks in
turn, searches the band, measures the frequency error with the pump on behind the cleared PFD, hands over to bang-bang
tracking, raises the lock flag, stores the codes of each N and watches for a missing reference.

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

integ_path is part of poiseclk_ctrl. The other blocks of the diagram form the analog core
(poiseclk_core).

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
     - PFD pulse width in two's complement, LSB about 40 ps, positive when fb is late,
       -127 to +127 (about 5 ns)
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
     - PFD clear, released only in tracking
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

Connections
~~~~~~~~~~~

The logic and the core are joined as below. rst_n, n_sel, sr_req, locked, cal_fail and ref_lost
go to the PHY.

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
   * - pulse_code[7:0]
     - no source, the core has no PFD pulse quantiser yet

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
(model/plant.py). On transistors the loop has so far run only with the integral path, from preset
codes, so none of these sequences has run on the transistor core.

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
     - low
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
The pump is enabled behind the cleared PFD from the band search on, and stays on through every
restart, frequency run and self-refresh. Its dump currents move vcm and with it the ring (about
50 fine codes at tt and 138 at ff, schematic, loop bench at commit 7c723aa), and switching it on pulls vcm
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
   * - Band search
     - 144
     - 2.88 us
     - four trials, band bit 3 first, each of 4 settling and 32 counting cycles with the DAC at
       0x800. A trial bit is kept when fewer than 33 feedback edges are counted.
   * - Frequency run 0
     - 2 + 5
     - 0.14 us
     - divider held for 2 cycles and released on a reference edge, pump on behind the cleared PFD. The PFD word 2
       periods after the first compared feedback edge, less the word at that edge, steps the code
       by 32 fine codes per LSB. Run 1 follows when the step is within 16 LSB, otherwise run 0
       repeats.
   * - Frequency run 1
     - 6
     - 0.12 us
     - from the next edge without a restart while the word is within 96 LSB (otherwise 2 + 7):
       the word 4 periods after a new baseline edge less the word there, 16 fine codes per LSB,
       run 2 follows within 16 LSB
   * - Frequency run 2
     - 10
     - 0.2 us
     - as run 1 over 8 periods, 8 fine codes per LSB, tracking follows when the step is within
       3 LSB
   * - Tracking
     - 
     - 
     - PFD released, integ_path loaded with the code and steps by half a fine code. The
       integral path is held until the word is within 1 LSB, at most 32 cycles.
   * - Lock flag
     - 64
     - 1.28 us
     - locked rises after 64 good cycles in tracking

After a restart the first compared feedback edge comes 0.3 to 2.6 ns late (model bench), and
the baseline word, which every run takes off, removes that offset. A run whose step is outside its
window is repeated from the new code. When a run counts two or more feedback edges in one
reference cycle, or none, the PFD word has aliased, and the code takes a step of 32 LSB in the
count's direction and the runs restart from run 0. A word at either end of its range also
restarts at run 0, with a step of at least 32 LSB in the difference's direction.

In tracking, integ_path steps down when the sampler reports early and up otherwise. It halves
its step at each change of sign and doubles it after 24 equal decisions, between 1/16 of a fine
code and 8 main codes. A cycle is good for the lock flag when the PFD word is within 1 LSB (about
40 ps) and the feedback count has slipped by at most one edge against one edge per reference
cycle. locked falls on the first cycle that is not good.

Two checks move the ring by one band, with the code shifted by 2000 codes the other way to keep
the frequency:

- a settled main code outside 64 to 191, checked only after a band search, unless it asks to go
  back to the band that the last such move left (a target between two bands' windows)
- a code held at either end of the DAC for 2 frequency runs, or for 16 cycles in tracking

When the band to move to does not exist, the sequencer goes to FAIL (see below).

In the logic bench, lock from reset took 3.54 to 4.98 us over tt, ss and ff and every N (model,
cycle plant with beta 0.22, 0.17 and 0.29 and the band plan scaled by 1, 0.8 and 1.2). The lock
flag rose only with the phase error under 60 ps, within 80 cycles of the phase settling, at tt and
ss. The rows lock_time and relock_time are judged by the model bench, which starts every relock from
the measured restart error (see Known limitations).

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

In the logic bench an N change from 16 to 12 and back, with the ring 1% off, relocked in 0.72 and
0.54 us, and a return from N = 16 at 60 C to N = 10 locked at 25 C took 0.08 us (model, cycle
plant, logic bench run of 2026-12-23).

Self-refresh
~~~~~~~~~~~~

While sr_req is high the sequencer is in SLEEP. The ring and the divider are off, the bias and
the pump (behind the cleared PFD) stay on, locked is low and the stored codes are kept. When sr_req falls, the sequencer takes
n_sel as it is then and relocks from its stored codes as after an N change, starting at frequency
run 0. In the logic bench the relock after self-refresh with the ring 1% fast and 1% slow took
0.70 and 0.72 us, and 0.60 to 0.84 us with every restart's first compared edge 0.8 or 2.6 ns
late (model, cycle plant).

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
     - CI run of 5110438, ring bench
   * - range_high
     - highest band at its highest code
     - at least 800 MHz
     - tt, ss, ff
     - 1047.2
     - 861.6
     - 1247.2
     - schematic
     - CI run of 5110438, ring bench
   * - band_overlap
     - least overlap of adjacent bands, as a share of the lower band's span
     - at least 20 %
     - tt, ss, ff
     - 52.2
     - 50.8
     - 53.6
     - schematic
     - CI run of 5110438, ring bench
   * - divider_range
     - divider miscounts at the top of every band, each N
     - 0
     - tt, ss, ff
     - 0
     - 0
     - 0
     - schematic
     - CI run of 5110438, ring bench
   * - phase_spacing
     - worst of the eight phases against 45 degree steps at 800 MHz, mismatch, mean plus
       3 sigma of 30 seeds
     - at most 3 deg
     - tt, ss, ff
     - 2.47
     - open
     - open
     - schematic
     - CI run of 5110438, phases bench, 30 seeds at tt
   * - phase_spacing_corners
     - the same without mismatch
     - at most 3 deg
     - tt, ss, ff
     - 0.0077
     - 0.058
     - 0.0070
     - schematic
     - CI run of 5110438, phases bench, one run a corner
   * - bandwidth_low
     - least loop bandwidth over the four N
     - at least 1.5 MHz
     - tt, ss, ff
     - 2.90
     - 2.18
     - 3.43
     - model
     - CI run of 5110438, model bench
   * - bandwidth_high
     - greatest loop bandwidth over the four N
     - at most 4 MHz
     - tt, ss, ff
     - 3.36
     - 3.06
     - 3.68
     - model
     - CI run of 5110438, model bench
   * - jitter
     - integrated jitter, 10 kHz to 25 MHz at 800 MHz, an estimate from the ISF and .noise
     - at most 12 ps rms
     - tt
     - 10.38
     - \-
     - \-
     - model
     - CI run of 5110438, model bench
   * - jitter_stretch
     - the same, stretch row
     - at most 10 ps rms
     - tt
     - 10.38, not met
     - \-
     - \-
     - model
     - CI run of 5110438, model bench
   * - isf_agreement
     - tangential ISF against direct charge injection, rms difference, stretch row
     - at most 10 %
     - tt
     - 134, not met
     - \-
     - \-
     - model
     - CI run of 5110438, model bench
   * - lock_time
     - lock from reset until the phase error stays within 50 ps
     - at most 10 us
     - tt, ss, ff
     - 4.76
     - 4.76
     - 4.14
     - model
     - CI run of 5110438, model bench
   * - relock_time
     - relock from stored codes until the phase error stays within 50 ps
     - at most 1 us
     - tt, ss, ff
     - 0.70
     - 0.84
     - 0.74
     - model
     - CI run of 5110438, model bench
   * - relock_stretch
     - the same, stretch row
     - at most 0.5 us
     - tt, ss, ff
     - 0.70, not met
     - 0.84, not met
     - 0.74, not met
     - model
     - CI run of 5110438, model bench
   * - lock_typical
     - reference cycles at the end of the closed-loop run (N = 16) with count N and phase
       error within 50 ps
     - at least 10 cycles
     - tt
     - 14
     - \-
     - \-
     - schematic, closed loop
     - CI run of 5110438, loop bench
   * - lock_corners
     - the same at every corner
     - at least 10 cycles
     - tt, ss, ff
     - 14
     - 13
     - 14
     - schematic, closed loop
     - CI run of 5110438, loop bench
   * - reference_spur
     - reference spur at 800 MHz
     - at most -32 dBc
     - tt, ss, ff
     - -66.6
     - -66.4
     - -78.1
     - schematic, closed loop
     - CI run of 5110438, loop bench
   * - static_phase
     - systematic phase error, mean once settled
     - -60 to 60 ps
     - tt, ss, ff
     - -10.4
     - -15.3
     - -8.5
     - schematic, closed loop
     - CI run of 5110438, loop bench
   * - power
     - whole analog core at 800 MHz, phase buffers included
     - at most 35 mW
     - tt
     - 11.87
     - \-
     - \-
     - schematic, closed loop
     - CI run of 5110438, loop bench
   * - model_phase_step
     - model against transistors, 12 cycles after a 300 ps phase step
     - at most 20 %
     - tt, ss, ff
     - 8.69
     - 14.86
     - 6.40
     - model and schematic
     - CI run of 5110438, loop bench
   * - model_freq_step
     - model against transistors, 12 cycles after a 0.2% reference frequency step
     - at most 20 %
     - tt, ss, ff
     - 6.85
     - 12.75
     - 5.36
     - model and schematic
     - CI run of 5110438, loop bench
   * - bb_offset
     - random part of the sampler's time offset, one sigma of 30 seeds
     - at most 20 ps
     - tt, ss, ff
     - 2.90, met
     - open
     - open
     - schematic
     - CI run of 5110438, bbpd bench, 30 seeds at tt
   * - static_phase_total
     - goal, static_phase plus 3 times bb_offset
     - at most 60 ps
     - tt, ss, ff
     - 24.1 (worst static_phase over the corners plus 3 times bb_offset at tt)
     - \-
     - \-
     - schematic, closed loop and bbpd bench
     - CI run of 5110438, loop and bbpd benches
   * - logic_bench
     - failures of the self-checking logic bench
     - 0
     - no corner
     - 0
     - \-
     - \-
     - RTL with the cycle model
     - CI run of 5110438, logic bench
   * - logic_reset
     - unknown outputs in the reset test
     - 0
     - no corner
     - 0
     - \-
     - \-
     - RTL
     - CI run of 5110438, logic bench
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

Notes on the figures:

- phase_spacing. Over the 30 seeds of the sign-off run the ring was tuned within 1% of 800 MHz
  for every seed, and mean plus three sigma of the worst phase is 2.47 deg.
- range_low and range_high. The equal-ratio bands cover 500 to 800 MHz at every corner, with the
  least margin at the top at ss (861.6 MHz) and at the bottom at ff (402.3 MHz). The crossing
  runs at slow and cold were made on the ring before the equal-ratio one, whose top there was
  681 MHz, and have not been repeated.
- model_phase_step and model_freq_step. The model is read at the loop's own band and code, and it
  takes the ring's frequency from the cycles before the step.

The configuration adds two rows of its own on the DAC, and the PFD has its own bench.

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
     - CI run of 5110438, dac_kick bench
   * - carry_step
     - current step at the main carry farthest from the mean main step, 30 seeds
     - 0.5 to 1.5 main steps
     - tt, ss, ff
     - -0.52 to 2.64, not met
     - open
     - open
     - schematic
     - CI run of 5110438, dac_step bench, 30 seeds
   * - PFD reset pulse
     - width of the PFD's reset pulse, zero skew and 0.5 ns either way
     - no row
     - tt, ss, ff
     - 100 to 200
     - 100 to 200
     - 100 to 200
     - schematic
     - pfd bench (benches/pfd.sp)

Known limitations
-----------------

- A main carry or borrow of the DAC kicks the ring's phase by 140 to 160 ps, far beyond the
  carry_kick row, and under mismatch the carry step leaves the 0.5 to 1.5 main step window. A
  retimed cell with a servo on its dump cascode kicks 8.24 ps at tt, but its servo's offset under
  mismatch is not held, and it makes the benches that hold it 2.7 times slower, so it is not in
  the product. A leaner form of it (204 devices) kicks 8.87 ps at tt and holds the carry step
  under 30 seeds, but its reference misses the 480 ns bias wait at tt and ss and the ring bench
  still takes twice its CPU with it (doc/notes/dac-lean.rst).
- The jitter estimate (10.38 ps at tt) is led by the bias, mirror and header path (10.30 ps), whose
  current noise the header's mirror multiplies by up to 33.
- The tangential ISF misses the ring's amplitude-to-phase coupling, and charge injection gives a
  Gamma-dc of 0.110, so the ring as sized does not have a small Gamma-dc.
- The core has no PFD pulse quantiser cell, so the logic's pulse_code input, which the frequency
  runs and the lock flag read, has no source on transistors.
- The band reference has no temperature coefficient, so the DAC alone must carry the ring's drift
  over temperature.
- After a restart the first compared feedback edge lands 1.9 to 2.9 ns late (model bench at tt,
  ss and ff), mostly from the ring's start latency. The frequency runs take it off with an 8-bit
  PFD word (about 5 ns of range), and the proportional path takes the phase in, which costs 13 to
  16 cycles of every relock.
- No block is drawn. The ring has no Magic layout, so no figure comes from an extracted netlist and
  the ring's own configuration waits for it.
- The OpenROAD flow script of the logic is not written, so the logic has no routing or slack
  figure.
- The start-up sequences have run only against the cycle model, never on the transistor core.
- The per-byte phase interpolator for strobe deskew is later work and not part of this IP.
