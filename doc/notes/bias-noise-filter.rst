Bias noise filter
=================

The ring's band legs, their replicas for the DAC's reference and the offset leg all take their
gate from one line, ibias. That line is now made in the bias cell and low-passed there. The
bias's output current (160 uA from M5) runs into its own diode MBD, whose unit (W 1 um, L 2 um,
11 units for each 20 uA) matches the legs, so the diode's gate voltage is the legs' own Vgs. A
2 MOhm res_high_po (RF) and 20 pF of gate oxide (MCF) take that voltage to ibias with a pole near
4 kHz. The ring's own diode is gone, so every device ahead of the line (the beta multiplier, M5,
RS and MBD) reaches the ring's current only through the filter. The band currents are unchanged:
the header diode carries 93.80 uA at tt, 92.11 uA at ss and 95.75 uA at ff, as before, within
0.02% (operating point of the model bench's .noise deck at band 13 and mid code, scratch runs).

Cause
-----

The model bench forms the bias part of the jitter from .noise at the header's gate (idac) with the
ring stopped, through alpha, f and the header diode's gm/Id. Before the change the beta multiplier
gave most of it (each device taken alone in a scratch run of the same deck, M1 37.5 ps, M3 23.4 ps, M2 19.7 ps, M4 15.6 ps and RS 15.5 ps),
followed by the ring's diode MBD at 14.5 ps and M5 at 6.0 ps. The legs, the header diode and the
DAC were 1.4 to 4.2 ps each. Every band current and the DAC's reference were mirrored from the
diode's node, so the relative noise of 20 uA reached the whole rail current. The noise was spread
over the band (21, 31 and 41 ps below 100 kHz, 100 kHz to 1 MHz and above 1 MHz, from the
build/model_tt_base run's gate noise), so the loop's high-pass took little of it.

Start-up
--------

The filter's time constant is about 40 us, far longer than the 300 ns that the sequencer's BIAS
state gives the bias. An NMOS switch (MFB, W 4 um) shorts RF from enable until a timer in the bias
cell runs out. The timer's 0.9 pF (MCT) is held at vdd while the bias is off and is discharged by
about 1 uA mirrored from the core (MTC), so its delay follows the bias current. Two inverters give
MFB a full gate swing. It opens about 0.68 us after enable at tt (0.69 us at ss, 0.65 us at ff,
scratch runs), well after the current has settled. No logic signal is needed, and in the benches that start from
the operating point the bypass is already open.

While the bypass is on, the 20 pF sits on the diode node. The output current was raised from
20 uA to 160 uA, with the diode eight times larger at the same current density, so that the
capacitor charges in about 100 ns. M5's larger gate then slowed the core, and the core was
doubled in parallel (M1 to M4 and RS twice, so every density stays the same) with a stronger
start-up pull-down (MSU W 1.68 um). By the devices' ratios the bias draws about 160 uA more,
0.29 mW at 1.8 V.

When MFB opens, its gate charge and the last of the settling stay on the line and decay with the
filter. The header current 3 us after enable sits 0.14% low at tt, 0.09% at ss and 0.18% at ff
(scratch runs of the bias start deck), a drift that the integral path follows. A half-size shorted
dummy on the inverted gate cut this to under 0.05%, but it made the DC solution of the .noise
deck fall back to a transient operating point that did not settle, and it was left out. The
model bench's gate noise run now fails when its operating point falls back that way, because the
noise then comes out wrong (26 ps instead of 9 ps in that scratch run) with no error.

Band changes
------------

An off band leg used to sit with its drain at vss. At a band change its drain jumped by about
0.9 V, and the charge through Cgd stayed on the filtered line. Going from band 0 through bands 4
and 8 to band 13 moved ibias by 2.6 mV, which decayed only with the filter. Each band leg and
replica leg now has a switch (L 1 um) that steers its current to vdd while the band bit is off, so
its drain moves by about 0.1 V. The same sequence now moves ibias by 41 uV.

The rail current also settles more slowly after a band change than it did, because the DAC's
reference (7 pF) no longer gets the brief overshoot that the diode's kick gave the legs. At 12 ns
after a change it is 4.6% low against the old cells, 0.3% low after 50 ns and 0.05% low after
100 ns (ring stopped, bands 0, 5, 10 and 15 for 100 ns each, scratch runs). The sequencer waits
80 ns after a band change before it counts. The model bench's band map averages each window from
12 to 30 ns after the change, which puts bands 5, 10 and 15 about 1.2% lower
(611, 729 and 833 MHz against 619, 738 and 842 MHz), and its N = 14 point moved from band 8 to
band 9.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - M1, M2 (bias)
     - W 2 L 2, 1 and 4
     - W 2 L 2, 2 and 8
   * - RS (bias)
     - res_high_po W 1 L 35.7, one
     - two in parallel
   * - M3, M4 (bias)
     - W 8 L 2, 1 each
     - W 8 L 2, 2 each
   * - M5 (bias)
     - W 8 L 2, 2, 20 uA into the ring's diode
     - W 8 L 2, 16, 160 uA into MBD
   * - MSU (bias)
     - W 0.42 L 1
     - W 1.68 L 1
   * - MBD
     - in the ring, W 1 L 2, 11
     - in the bias, W 1 L 2, 88
   * - RF (bias)
     - none
     - res_high_po W 0.35 L 2000 (2 MOhm)
   * - MCF (bias)
     - none
     - NMOS W 20 L 20, 6 (20 pF)
   * - MFB (bias)
     - none
     - NMOS W 4 L 0.15, gate from the timer
   * - MTC, MTR, MCT, MTIP, MTIN, MBYP, MBYN (bias)
     - none
     - timer and its two inverters
   * - MSX0 to MSX3, MRSX0 to MRSX3 (ring)
     - none
     - NMOS W 1 L 1, as many as the leg's switch, gate band_n

The pump, skew and kernel decks of the model bench and the behavioural deck of the loop bench no
longer hang a diode on ibias, because ibias is now a gate line.

Results
-------

Each row is one model bench run on the schematic at tt (source: model bench, schematic), except
where marked. The bias start is the bench's bias_start_ns (see the model's run table). The first
run predates that figure, so its value comes from the same deck run in a scratch folder.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Bias
     - Ring
     - Limit cycle
     - Reference
     - Rp
     - Rs
     - Total
     - Bias start
     - lock_us
   * - build/model_tt_base
     - as before
     - 56.04
     - 1.13
     - 0.85
     - 0.29
     - 0.18
     - 0.15
     - 56.06
     - 253 ns (scratch)
     - 6.18
   * - build/model_tt_a1
     - filter, bypass and 8x diode, no steering
     - 9.10
     - 1.13
     - 0.85
     - 0.29
     - 0.18
     - 0.15
     - 9.22
     - 298 ns
     - 6.28
   * - build/model_tt_a2
     - as a1 with steered legs and the longer timer
     - 9.04 (1)
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 296 ns
     - 6.38
   * - build/model_tt
     - as a2 with the doubled core and MSU W 1.68
     - 8.63
     - 1.13
     - 0.85
     - 0.29
     - 0.18
     - 0.15
     - 8.75
     - 271 ns
     - 6.38

Jitter in ps rms, 10 kHz to 25 MHz at 800 MHz. (1) The a2 run was stopped during the ring noise
run, so it printed no jitter. Its bias figure is the bench's formula applied to that run's own
gate_noise output and loop parameters.

The final run also gives relock_us 3.08 us (3.04 us before, a row already missed) and bandwidths
of 2.89 to 3.41 MHz (2.93 to 3.40 MHz before). The jitter row and its 10 ps stretch are met at tt.

In the final run the bias part is 8.63 ps. A scratch .noise run of the same deck, each device taken
alone with build/model_tt_base's loop parameters, puts the band legs first (MLB 4.2 ps, ML3 3.9 ps, ML2
2.8 ps and ML0 1.4 ps), then RF's thermal noise at 3.0 ps, the header diode at 2.6 ps and the DAC's
MSB source and reference at 2.3 and 1.6 ps. The beta multiplier is below 2 ps. The legs' own
noise is now the limit. Every leg, replica and the diode at W 2 um and L 4 um (four times the
area, same W/L) gave 7.65 ps in the same scratch run, with MLB at 3.4 ps, and moved the header
current by 0.2%. That was not taken, because the gain is small against the area and the band
currents would move.

At the other corners the model bench gives the following (jitter is judged at tt only).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - bw_min_mhz
     - bw_max_mhz
     - Bias start
     - lock_us
   * - build/model_ss
     - ss
     - 2.47
     - 3.13
     - 355 ns
     - none (2)
   * - build/model_ff
     - ff
     - 3.32
     - 3.73
     - 267 ns
     - none (3)

(2) The bias takes longer than the BIAS state, so the bench prints no lock figure. The sequence
model run by hand on this run's band map, loop gains and restart error does not raise its lock
flag after a relock either, as before the change. (3) The sequence model does not raise its lock
flag after a relock, as before the change.

The project's results table gave 2.44 and 3.12 MHz at ss and 3.29 and 3.72 MHz at ff before the
change. With the old cells the bias start deck gives 253 ns at tt, 304 ns at ss and 254 ns at ff
at each corner's band and code for N = 16 (scratch runs, which give the bench's own 271, 355 and
267 ns for the new cells). The bias already took longer than the BIAS state at ss, and the new
cells add 18 ns at tt, 51 ns at ss and 13 ns at ff.

The bias current, the bypass and the steered legs all reach the closed loop, so the loop bench was
run once at tt (build/loop_tt, loop bench, schematic). It gives 15 locked cycles, a static phase of
-17.7 ps, a spur of -47.96 dBc and 11.06 mW, against 13 cycles, -27.5 ps, -47.8 dBc and 10.75 mW
before the change. The 0.31 mW is the bias's added current.
