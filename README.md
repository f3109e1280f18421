# poiseclk

poiseclk is a hybrid PLL for a DRAM interface PHY on SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 10, 12, 14 or 16 and delivers eight phases of 500 to 800 MHz, 45 degrees apart,
to the PHY's command path and strobe placement. A proportional path (PFD and current-steering pump)
sets the bandwidth, and an integral path (bang-bang sampler, digital accumulator and current DAC)
removes the static frequency error. Start-up logic picks the ring's band and keeps the codes of
each N, so that the loop relocks quickly after a frequency change or a self-refresh exit. A pulse
quantiser (tdc) on the PFD's inputs gives the logic the time from each reference edge to the
nearest feedback edge in steps of about 100 ps for its frequency runs, and a lock comparator (lock_cmp) on
the PFD's outputs tells it whether the last PFD event was wider than about 40 ps.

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

The quantiser and the lock comparator sit on the PFD's inputs and outputs and report to the logic
(poiseclk_ctrl), the quantiser's raw bits through its decoder (rtl/tdc_decode.sv).

```
 ref --+-----------------> PFD --up/dn--+--> pump
       |                    ^           |
       |       fb ----------+           +--> lock_cmp --wide--> poiseclk_ctrl (lock_wide)
       |                    v
       +-----------------> tdc --seen, first, lapn[5:0], tap[4:0]--> tdc_decode --pulse_code, cal_count--> poiseclk_ctrl
                            ^
                            +-- cal, trim[5:0] <-- poiseclk_ctrl (tdc_cal, tdc_trim)
```

## Results

Transistor figures come from the schematic (xschem leaf cells with estimated wire loads, SPICE
levels above). Model figures come from the phase-domain model in model/, fed with block runs of
the same schematic at the corner by the model bench. No block is drawn yet, so no figure comes from
an extracted layout. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, high R and C) and ff
(1.89 V, -40 C, low R and C). The closed loop runs at N = 16 in the specification's two-run
fallback, because the late restart on transistors takes over 30 minutes a corner (37, 31 and 47
CPU-minutes). The settling run restarts 300 ps late and runs 60 reference cycles after its first
compared edge with the oscillator fitted at the corner and ideal dividers, while the PFD, pump,
sampler, quantiser, lock comparator and logic are as in the core. Runs on transistors restart on
time at the preset and hold ten cycles in lock, or take a 300 ps phase step or a 0.2% frequency
step. Each loop figure below names its run.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 342.1 | 296.1 | 402.3 | schematic, ring bench | met |
| range_high | at least 800 MHz | 1047.2 | 861.6 | 1247.1 | schematic, ring bench | met |
| band_overlap | at least 20% | 52.2 | 50.8 | 53.6 | schematic, ring bench | met |
| divider_range | 0 miscounts | 0 | 0 | 0 | schematic, ring bench | met |
| phase_spacing (30 seeds, mean + 3 sigma) | at most 3 deg | 2.47 | | | schematic, phases bench | met |
| phase_spacing_corners | at most 3 deg | 0.0077 | 0.058 | 0.0070 | schematic, phases bench | met |
| bb_offset (30 seeds, sigma) | at most 20 ps | 2.90 | | | schematic, bbpd bench | met |
| bandwidth_low | at least 1.5 MHz | 2.86 | 2.17 | 3.41 | model, model bench (CI run of b6cacdf) | met |
| bandwidth_high | at most 4 MHz | 3.36 | 3.06 | 3.68 | model, model bench (CI run of b6cacdf) | met |
| jitter, 10 kHz to 25 MHz | at most 12 ps rms | 10.84 | | | model, model bench (CI run of b6cacdf) | met (10 ps stretch not met, pending) |
| isf_agreement (stretch) | at most 10% | 134 | | | model, model bench | not met, pending |
| lock_time | at most 10 us | 4.76 | 5.26 | 4.74 | model with the cells' measured transfers, model bench (CI run of b6cacdf) | met |
| relock_time | at most 1 us | 0.92 | 1.80 | 0.92 | model with the cells' measured transfers, model bench (CI run of b6cacdf) | not met at ss, pending; on transistors 0.74 us at tt (make relock, schematic, commit f980537) |
| lock_typical | at least 10 cycles | 53 | | | settling run (fitted oscillator, other blocks schematic), confirmed by 10 cycles in lock on the schematic, loop bench (CI run of b6cacdf) | met |
| lock_corners | at least 10 cycles | 53 | 53 | 56 | settling run, confirmed by 10 cycles in lock on the schematic, loop bench (CI run of b6cacdf) | met |
| static_phase | within 60 ps | 7.8 | -10.3 | -4.7 | settling run, loop bench (CI run of b6cacdf) | met |
| settled_trend (own row) | within 0.3 ps/cycle | -0.17 | 0.51 | 1.16 | settling run, loop bench (CI run of b6cacdf) | not met at ss and ff, pending |
| reference_spur | at most -32 dBc | -64.0 | -73.6 | -61.8 | schematic, 10 cycles in lock, loop bench (CI run of b6cacdf) | met |
| power | at most 35 mW | 12.08 | | | schematic, 10 cycles in lock, loop bench (CI run of b6cacdf) | met |
| model_phase_step, model_freq_step | at most 20% | 10.64, 6.58 | 13.18, 6.16 | 8.93, 8.93 | model against schematic, loop bench (CI run of b6cacdf) | met |
| tdc_lsb (own row) | 70 to 105 ps | 100.00 | 99.67 | 104.44 | schematic, tdc bench | met |
| tdc_monotonic, tdc_missing_codes (own rows) | monotonic, no missing word | yes, 2 | yes, 2 | yes, 0 | schematic, tdc bench | missing codes not met at tt and ss, pending |
| lock_threshold (own row) | 35 to 50 ps | 42.8 | 41.0 | 40.3 | schematic, lock_cmp deck | met |
| lock_threshold_mismatch (own row, 30 seeds) | 35 to 50 ps | 29.8 to 55.4 | | | schematic, lock_cmp deck (e507b5a) | not met, pending |
| pfd_handover (own row) | at most 1% of a cycle | 0.17 | 0.26 | 0.12 | schematic with poiseclk_ctrl in d_cosim, handover bench (CI run of 70fc959) | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL around the model, logic bench | met |
| logic_routed, logic_setup, logic_hold | | | | | | logic flow not written, pending |
| carry_kick (own row) | at most 10 ps | 158.8 | 148.6 | 142.6 | schematic, dac_kick bench | not met, pending |
| carry_step (own row, 30 seeds) | 0.5 to 1.5 main steps | -0.52 to 2.64 | | | schematic, dac_step deck | not met, pending |

The loop and model benches' rows come from the run of `bash .ci/run` on a clean clone of commit
b6cacdf (2026-12-26, 8 cores, HOME empty), whose closed loops use the KLU solver. The model bench
there reads each N's operating point in a deck of its own, which moved relock_us from 1.02, 1.62
and 0.92 us to 0.92, 1.80 and 0.92 us and the jitter estimate from 10.38 to 10.84 ps
(doc/notes/ci-loop-fallback.rst). Every other row but
lock_threshold_mismatch comes from the run of commit 70fc959 (2026-12-25, 8 cores, HOME empty),
and the clean-clone runs of commits 3ec2ff4, ddba481 and b6cacdf gave the same figures in each of them. The figures of 70fc959 were those of
the run of commit 76b7108 in every row but lock_time and relock_time, which moved because the cycle
plant now pairs edges as the PFD does from the release of its clear
(doc/notes/pfd-clear-release.rst), and the new pfd_handover row.
lock_threshold_mismatch comes from the lock_cmp deck at commit e507b5a, because its sample 18 still
stops outside the bisection's bracket. The ring has equal-ratio band legs: its header mirrors 8.3,
13.3, 21 or 33 times its diode as band[3:2] rises, so every band step is about the same share of
frequency, and the pump's current is copied from 20 of the header's diode fingers, so Ip follows
the ring's current from band to band. The loop uses band 12 at tt, 14 at ss and 9 at ff for
N = 16.

The core holds the pulse quantiser on the PFD's inputs and the lock comparator behind it, in every
loop run. The closed loop starts as the logic hands over to tracking: the preset band and code are
read as the frequency runs read them (ring and divider restarted on a reference edge, reference
running, pump enabled behind the cleared PFD), the ring restarts 300 ps late, and the integral
path is loaded at its tracking step of half a fine code and held through pull-in by the RTL's own
rule (rtl/pull_in.sv), which reads the quantiser's word through rtl/tdc_decode.sv at the trim that
the logic's search finds on the cell (25, 62 and 0 at tt, ss and ff). The quantiser's first flag
no longer sets in its own reset while fb is still high at the reference's fall, so the word reads
the restart's error (3, 3 and 2 at the first three edges at tt) until the error enters its dead
zone (about -150 to +190 ps at tt), where it reads 0 (doc/notes/loop-tdc-word-zero.rst,
doc/notes/tdc-dead-zone.rst). Every loop deck now finds its operating point with the quantiser's
reset held through it (doc/notes/loop-tt-preset-off.rst). The model bench's lock and relock read
the cells' measured transfers at its corner.

The pump's dump currents shift the ring by -59.1 fine codes at tt at the same codes (CI run of
ddba481; the fallback leaves this read out), so the logic keeps the pump on behind the cleared PFD
from the band search on. On transistors the 300 ps phase step is corrected in its first cycle by
0.130, 0.106 and 0.207 of itself at tt, ss and ff, against the model's 0.148, 0.114 and 0.175, and
a 25 ps step after ten cycles in lock by 0.743, 0.224 and 0.115, against the model's 0.229, 0.186
and 0.266 (CI run of b6cacdf). In the settling run the loop locks 5 to 8 cycles after the
300 ps late restart and then walks its last ten cycles by 0.51 and 1.16 ps a cycle at ss and ff,
which misses settled_trend there. The settling run's oscillator has no DAC carry. In the late
restart on transistors (`make lock`, CI run of ddba481) the integral path crossed a main code at
tt in the last cycles and the product DAC kicked the phase by some 50 ps there. The jitter estimate (10.38 ps at tt) comes mostly from the bias, mirror and header path
(10.30 ps), and it neglects amplitude-to-phase coupling, which the 134% ISF disagreement shows
this ring has (Gamma-dc of the injected ISF 0.110). The DAC of the product still kicks the ring
by some 140 to 160 ps at a main carry, and its carry steps under mismatch run from -0.52 to 2.64
main steps. Two retimed DACs kick 8.24 and 8.87 ps at tt but slow the ring bench by 2 to 2.7
times or start too late for the logic's bias wait, so neither is in the product
(doc/notes/dac-lean.rst). The ring drifts 9.1% at fixed codes from -40 to 105 C (drift deck at tt, commit 0107e31, on the ring before the equal-ratio band legs),
about three times what the DAC can follow from an accepted code. signoff/pending lists every open
row and part with its reason, and doc/datasheet.rst gives the modes, sequences and pins.

![Lock transient](plots/lock.png)

![Tuning curves](plots/tuning.png)

![Phase noise by source](plots/phase_noise.png)

The plots are generated: plots/lock.png by scripts/plot_lock.py from a loop bench folder,
plots/tuning.png by scripts/plot_tuning.py from a ring bench folder, and plots/phase_noise.png by
scripts/plot_phase_noise.py from a model bench folder at tt. plots/tuning.png and
plots/phase_noise.png come from the tt folders of the CI run of commit e27fe28, and plots/lock.png
from the loop bench's tt folder of the CI run of commit 53f061b.

## CI run time

The CI run of commit b6cacdf (`env HOME= CI=true /usr/bin/time -v bash .ci/run` on a clean clone,
8 cores, nothing else running) took 97.4 minutes of wall time and 648.4 CPU-minutes of user time,
within CI's 120 minutes but far over the 45 minutes and 240 CPU-minutes it must fit (pending,
ci_time). The sign-off part took 4540 s and the planted faults 1199 s, by the report's own times.
The run of commit d8cefe9 before it, with every closed loop on transistors, did not finish inside
CI's 120 minutes on the landing machine, whose sign-off part took 6088 s against 5048 s here for
the same benches. The loop bench now runs the specification's two-run fallback, and the model
bench reads each N's operating point in a deck of its own (doc/notes/ci-loop-fallback.rst). The
sign-off part is bound by CPU: every core is busy for most of it, and a run costs 1.3 to 1.75
times the CPU that it takes on a quiet machine. The table gives the CPU time that each bench counts
for its own simulator runs in that run, where it counts them. The others are from the runs of
ddba481 and 5110438, as the user and system time of their processes sampled once a second from
/proc.

| Bench | Runs | tt | ss | ff | CPU-minutes, all corners |
|---|---|---|---|---|---|
| loop (b6cacdf) | preset reading (44 to 47%), trim search on the quantiser, the fit and the settling run, three closed loops on transistors, the model's operating point at N = 16 | 96.2 | 81.3 | 126.3 | 303.8 |
| ring (b6cacdf) | 32 settings in three processes with the divider's input stage, one divider run for each end | 24.0 | 24.3 | 29.1 | 77.5 |
| model, block runs (b6cacdf) | block runs with four operating decks, the quantiser's transfer and the comparator's deck | 31.8 | 19.1 | 30.0 | 80.9 |
| tdc (b6cacdf) | trim search and transfer at the trim reached | 3.2 | 2.7 | 2.7 | 8.6 |
| handover (b6cacdf) | one deck of three PFD, pump and comparator sets with poiseclk_ctrl in d_cosim, again under the planted fault | 1.6 | 1.8 | 1.7 | 5.2, and about as much for the fault |
| dac_kick (ddba481) | 8 carries in two processes | 7.1 | 4.6 | 8.7 | 20.5 |
| phases (5110438) | 30 seeds at tt and one run a corner | 15.6 | 0.5 | 0.6 | 16.7 |
| bbpd (5110438) | 30 seeds | 11.0 | | | 11.0 |
| dac_step (5110438) | 30 seeds | 3.0 | | | 3.0 |
| logic (5110438) | one | 0.2 | | | 0.2 |
| faults (5110438) | circuit_rp_width reruns the model bench at every corner (25.4), the two phase faults the phases deck | | | | 27.7 |
| lock_cmp | threshold behind the pfd cell, and 30 seeds at tt | | | | not counted |
| relock (f980537, make target, not in CI) | relock through poiseclk_ctrl on transistors at tt from stored codes 1% off, 60 cycles after the exit | 60.1 | | | 60.1, of which 27.0 in the relock deck and 33.0 in its preset reads, with a model bench at tt before it when there is none (doc/notes/relock-deck.rst) |

The same benches took about half as much CPU in the run of commit 76b7108 (loop 190.7, ring 28.7,
model 27.5 and tdc 3.9 CPU-minutes), which took 63.4 minutes and 318.1 CPU-minutes in all. The
faults run after the sign-off part, and signoff runs circuit_rp_width's model bench at two corners
at a time (ss and tt, then ff), which took 1045 s in the run of b6cacdf against 1426 s with one
operating deck. The loop bench at ff gets its signoff slot only when the ring bench ends its ss
corner, 15 minutes into the sign-off part.
Earlier cuts are recorded in doc/notes/ci-simulator-slots.rst, ring-bench-cost.rst,
dac-kick-cost.rst and model-bench-time.rst. The runs of 5110438, 76d07f6 and 77f8f78, before the
cells, took 43.3, 45.7 and 34.3 minutes and 231.0, 245.1 and 187.8 CPU-minutes.

## Commands

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop on transistors at tt and N = 16, late restart included, writing plots/lock.png |
| `make test` | the tests: measurement code, the integral path's testbench, its synthesis and co-simulation |

`make signoff` runs the whole sign-off, as CI does, and `make tuning` the ring
bench at tt with plots/tuning.png. `make lock` runs the late restart on transistors that the
sign-off's loop bench replaces with its settling run, and takes about 40 CPU-minutes more. `make relock` runs a self-refresh exit through
poiseclk_ctrl on transistors at tt from stored codes 1% off and prints its relock time beside the
sequence model's (doc/notes/relock-deck.rst). It is not part of CI.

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
