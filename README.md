# poiseclk

poiseclk is a hybrid PLL for a DRAM interface PHY on SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 10, 12, 14 or 16 and delivers eight phases of 500 to 800 MHz, 45 degrees apart,
to the PHY's command path and strobe placement. A proportional path (PFD and current-steering pump)
sets the bandwidth, and an integral path (bang-bang sampler, digital accumulator and current DAC)
removes the static frequency error. Start-up logic picks the ring's band and keeps the codes of
each N, so that the loop relocks quickly after a frequency change or a self-refresh exit.

The IP ships as transistor-level circuits (xschem leaf cells, SPICE levels above them), the
integral path's SystemVerilog, a phase-domain model and a datasheet.

## Block diagram

```
 ref 50 MHz --+---------------> PFD --up/dn--> pump --vp---+                 +--> phase buffers --> ph[7:0]
              |                  ^             Ip = k Iring | Rp to vcm, Cp  |
              |                  | fb                       v                 |
              +--> BB sampler ---+--early--> integ_path --code[11:0]--> DAC --> ring (4 stages, 16 bands)
              |        ^         |                                  ^ iband --+
              |        | fb      +------- count58 <-- div2 <-- clock buffer on ph0
              +--> logic clock
 bias (beta multiplier): ibias to the band legs, vcm to the pump
```

## Results

Transistor figures come from the schematic (xschem leaf cells with estimated wire loads, SPICE
levels above). Model figures come from the phase-domain model in model/, fed with block runs of
the same schematic at the corner by the model bench. No block is drawn yet, so no figure comes from
an extracted layout. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, high R and C) and ff
(1.89 V, -40 C, low R and C). The closed loop runs at N = 16 from a restart placed 300 ps late,
for 20 reference cycles after its first compared edge.

| Row | Limit | tt | ss | ff | Source, run | Status |
|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 444.3 | 385.3 | 517.5 | schematic, ring bench | not met at ff, pending |
| range_high | at least 800 MHz | 895.7 | 759.2 | 1051.6 | schematic, ring bench | not met at ss, pending |
| band_overlap | at least 20% | 64.3 | 63.6 | 65.2 | schematic, ring bench | met |
| divider_range | 0 miscounts | 0 | 0 | 0 | schematic, ring bench | met |
| phase_spacing (30 seeds, mean + 3 sigma) | at most 3 deg | 2.43 | | | schematic, phases bench | met |
| phase_spacing_corners | at most 3 deg | 0.012 | no value (759.3 MHz top) | 0.013 | schematic, phases bench | no band at 800 MHz at ss, pending |
| bb_offset (30 seeds, sigma) | at most 20 ps | 2.90 | | | schematic, bbpd bench | met |
| bandwidth_low | at least 1.5 MHz | 2.96 | 2.49 | 3.33 | model, model bench | met |
| bandwidth_high | at most 4 MHz | 3.37 | 3.02 | 3.70 | model, model bench | met |
| jitter, 10 kHz to 25 MHz | at most 12 ps rms | 8.66 | | | model, model bench | met |
| isf_agreement (stretch) | at most 10% | 113 | | | model, model bench | not met, pending |
| lock_time | at most 10 us | 4.10 | no value (N = 16 out of range; 4.06 for the rest) | no value (N = 10 out of range; 4.18 for the rest) | model, model bench | no value at ss and ff, pending |
| relock_time | at most 1 us | 0.68 | no value (0.74 for the rest) | no value (0.64 for the rest) | model, model bench | no value at ss and ff, pending |
| lock_typical | at least 10 cycles | 13 | | | schematic, loop bench | met |
| lock_corners | at least 10 cycles | 13 | no value | 15 | schematic, loop bench | no value at ss, pending |
| static_phase | within 60 ps | 7.0 | no value | -1.5 | schematic, loop bench | no value at ss, pending |
| reference_spur | at most -32 dBc | -54.6 | no value | -64.2 | schematic, loop bench | no value at ss, pending |
| power | at most 35 mW | 11.94 | | | schematic, loop bench | met |
| model_phase_step, model_freq_step | at most 20% | 13.75, 9.01 | no value | 6.88, 4.75 | model against schematic, loop bench | no value at ss, pending |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL around the model, logic bench | met |
| logic_routed, logic_setup, logic_hold | | | | | | logic flow not written, pending |
| carry_kick (own row) | at most 10 ps | 218.1 | 198.9 | 195.6 | schematic, dac_kick bench | not met, pending |
| carry_step (own row, 30 seeds) | 0.5 to 1.5 main steps | -0.52 to 2.64 | | | schematic, dac_step deck | not met, pending |

Every figure above comes from the CI run of `bash .ci/run` on a clean clone of commit f8d8915
(2026-12-23, 8 cores). At ss no band reaches 800 MHz (759.6 MHz at the top of band 15 in the loop
bench's preset reading), so the loop bench and the phases deck stop there. The closed loop starts
as the logic hands over to tracking: the preset band and code are read as the frequency runs read
them (ring and divider restarted on a reference edge, reference running, pump enabled behind the
cleared PFD), the ring
restarts 300 ps late, and the integral path is loaded at its tracking step of half a fine code and
held through pull-in by the RTL's own rule (rtl/pull_in.sv). The PFD word that the rule reads
comes from a stand-in quantiser in the co-simulation container, because no cell makes it yet.
The pump's dump currents shift the ring by -50 fine codes at tt and -138 at ff at the same codes,
so the logic now keeps the pump on behind the cleared PFD from the band search on. beta from the
first cycles after the start, less the drift of an on-time restart at the same preset, is 0.158
at tt and 0.185 at ff (the model's 0.188 and 0.210). The jitter estimate (8.66 ps at tt) comes
mostly from the band legs' own noise and neglects amplitude-to-phase coupling, which the 113% ISF
disagreement shows this ring has. The ring drifts 9.1% at fixed codes from -40 to 105 C (drift
deck, tt), about three times what the DAC can follow from an accepted code. signoff/pending lists
every open row and part with its reason, and doc/datasheet.rst gives the modes, sequences and pins.

![Lock transient](plots/lock.png)

![Tuning curves](plots/tuning.png)

![Phase noise by source](plots/phase_noise.png)

The plots are generated: plots/lock.png by scripts/plot_lock.py from a loop bench folder,
plots/tuning.png by scripts/plot_tuning.py from a ring bench folder, and plots/phase_noise.png by
scripts/plot_phase_noise.py from a model bench folder at tt.

## CI run time

The CI run of commit e22c385 (`time bash .ci/run` on a clean clone, HOME unset, 8 cores) took
39.3 minutes of wall time and 210.4 CPU-minutes of user time, within the 45 minutes and 240
CPU-minutes it must fit. The sign-off part took 28.4 minutes and the planted faults 9.9. The
table gives each bench's CPU time in that run: the user and system time of its processes, sampled
once a second from /proc while the run went on. The figures of the results table are the same in
this run and in the run of f8d8915, which differs only in the loop bench's number of workers.

| Bench | Runs | tt | ss | ff | CPU-minutes, all corners |
|---|---|---|---|---|---|
| ring | 32 settings in two processes, one divider run for each end | 13.0 | 12.4 | 15.9 | 41.3 |
| loop | preset reading, three closed loops, the model's block runs (stops at ss after the preset reading) | 29.7 | 2.6 | 42.1 | 74.4 |
| model | block runs and the model | 12.6 | 6.4 | 10.6 | 29.6 |
| dac_kick | 8 carries in two processes | 4.0 | 3.2 | 5.7 | 12.9 |
| phases | 30 seeds at tt and one run a corner | 12.0 | 0.4 | 0.4 | 12.8 |
| bbpd | 30 seeds | 8.5 | | | 8.5 |
| dac_step | 30 seeds | 2.8 | | | 2.8 |
| logic | one | 0.1 | | | 0.1 |
| faults | circuit_rp_width reruns the model bench at every corner, the two phase faults the phases deck | 12.0 | 5.5 | 9.2 | 26.7 |
| make test, sign-off's own processes | | | | | 1.7 |

The loop bench at ff is the run's longest: it starts about 8 minutes into sign-off, after the ring,
phases and model runs that the rows before it ask for, and runs on four workers.

## Commands

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop on transistors at tt and N = 16, writing plots/lock.png |
| `make test` | the tests: measurement code, the integral path's testbench, its synthesis and co-simulation |

`make signoff` runs the whole sign-off, as CI does (its time is on the open list, over the 30 minutes aimed at), `make tuning` the ring
bench at tt with plots/tuning.png, and `make behavioural` the behavioural loop, the fallback settling run
with a fitted oscillator and ideal dividers.

## Tools

The project needs ngspice (45, with d_cosim and Icarus's ivlng), xschem, Icarus Verilog, Yosys,
Python 3.11 with the packages in requirements.txt, the sky130A PDK under `$PDK_ROOT`, and the
sign-off command `signoff`. `signoff run signoff/poiseclk.toml` judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | levels above the leaf cells |
| scripts/ | benches and measurements behind the make targets |
| rtl/, tb/ | the logic and its testbenches |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, floorplan sketch and design notes |
| plots/ | tuning curves, lock transient |
