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
(1.89 V, -40 C, low R and C). The runs named below are `signoff sim signoff/poiseclk.toml BENCH
--corner C -j 1` on the tree of the same date. The closed loop runs at N = 16 from a preset band and integral
code with a 300 ps phase step, for 40 reference cycles.

| Row | Limit | tt | ss | ff | Source, run | Status |
|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 448.4 | 390.3 | 520.9 | schematic, ring bench, 2026-12-23 | not met at ff, pending |
| range_high | at least 800 MHz | 891.4 | 753.5 | 1047.9 | schematic, ring bench, 2026-12-23 | not met at ss, pending |
| band_overlap | at least 20% | 56.6 | 55.9 | 60.1 | schematic, ring bench, 2026-12-23 | met |
| divider_range | 0 miscounts | 0 | 0 | 0 | schematic, ring bench, 2026-12-23 | met |
| phase_spacing (30 seeds, mean + 3 sigma) | at most 3 deg | 2.45 | | | schematic, phases bench, 2026-12-23 | met |
| phase_spacing_corners | at most 3 deg | 0.050 | no value | 0.065 | schematic, phases bench, 2026-12-23 | no band at 800 MHz at ss, pending |
| bb_offset (30 seeds, sigma) | at most 20 ps | 2.90 | | | schematic, bbpd bench, 2026-12-22 | met |
| bandwidth_low | at least 1.5 MHz | 2.96 | 2.49 | 3.33 | model, model bench, 2026-12-23 | met |
| bandwidth_high | at most 4 MHz | 3.37 | 3.02 | 3.70 | model, model bench, 2026-12-23 | met |
| jitter, 10 kHz to 25 MHz | at most 12 ps rms | 8.66 | | | model, model bench, 2026-12-23 | met |
| isf_agreement | at most 10% | 113 | | | model, model bench, 2026-12-23 | not met, pending |
| lock_time | at most 10 us | 4.10 | no value (N = 16 out of range; 4.06 for the rest) | no value (N = 10 out of range; 4.18 for the rest) | model, model bench, 2026-12-23 | no value at ss and ff, pending |
| relock_time | at most 1 us | 0.68 | no value (N = 16 out of range; 0.74 for the rest) | no value (N = 10 out of range; 0.64 for the rest) | model, model bench, 2026-12-23 | no value at ss and ff, pending |
| lock_typical | at least 10 cycles | 24 | | | schematic, loop bench, 2026-12-23 | met |
| lock_corners | at least 10 cycles | 24 | no run | 3 | schematic, loop bench, 2026-12-23 | not met at ff, no value at ss, pending |
| static_phase | within 60 ps | -8.7 | no run | -73.5 | schematic, loop bench, 2026-12-23 | not met at ff, no value at ss, pending |
| reference_spur | at most -32 dBc | -53.7 | no run | -40.9 | schematic, loop bench, 2026-12-23 | no value at ss, pending |
| power | at most 35 mW | 11.93 | | | schematic, loop bench, 2026-12-23 | met |
| model_phase_step, model_freq_step | at most 20% | 18.3, 12.1 | no run | 89.5, 1160 | model against schematic, loop bench, 2026-12-23 | met at tt, not at ff, pending |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL around the model, logic bench, 2026-12-23 | met |
| logic_routed, logic_setup, logic_hold | | | | | | logic flow not written, pending |
| carry_kick (own row) | at most 10 ps | 218 | 201 | 195 | schematic, dac_kick deck, 2026-12-23 | not met, pending |
| carry_step (own row, 30 seeds) | 0.5 to 1.5 main steps | -0.52 to 2.64 | | | schematic, dac_step deck, 2026-12-23 | not met, pending |

At ss no band reaches 800 MHz (736.8 MHz at main code 192 of band 15), so the loop bench stops after
its tuning runs there. The jitter estimate (8.66 ps at tt) comes mostly from the band legs' own
noise, now that the bias line into the ring is filtered at about 4 kHz, and it neglects
amplitude-to-phase coupling, which the 113% ISF disagreement shows this ring has. Every relock
restarts ring and divider on a reference edge, and the first compared feedback edge lands 0.3 to 2.6
ns late (model bench). The frequency runs take that offset off with an 8-bit PFD word, and with the
DAC's measured span (16.5% of a band's frequency at tt) the sequence model locks in 4.10 us and
relocks in 0.68 us at tt. At ss and ff one N lies outside the ring's range (16 at ss, 10 at ff), so
lock_time and relock_time have no value there. The model meets both step comparisons at tt (18.3%
and 12.1%). At ff the closed loop starts about 0.16% fast at its preset code, overshoots the phase
step and keeps only 3 locked cycles (doc/notes/loop-ff-after-bias-filter.rst). The ring drifts 9.1%
at fixed codes from -40 to 105 C (drift deck, tt), about three times what the DAC can follow from an
accepted code. The closed loops took 2310 s (tt) and 2759 s (ff) of CPU for their transients in the
CI run. signoff/pending lists every open row and part with its reason, and doc/datasheet.rst gives
the modes, sequences and pins.

![Lock transient](plots/lock.png)

![Tuning curves](plots/tuning.png)

![Phase noise by source](plots/phase_noise.png)

The plots are generated: plots/lock.png by scripts/plot_lock.py from a loop bench folder,
plots/tuning.png by scripts/plot_tuning.py from a ring bench folder, and plots/phase_noise.png by
scripts/plot_phase_noise.py from a model bench folder at tt.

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
