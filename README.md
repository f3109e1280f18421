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

All figures below come from the schematic (xschem leaf cells with estimated wire loads, SPICE
levels above), simulated in the sign-off run `signoff run signoff/poiseclk.toml` (benches ring and
loop) at tt (1.8 V, 27 C), ss (1.71 V, 105 C, high R and C) and ff (1.89 V, -40 C, low R and C). No
figure comes from the model or an extracted layout yet. The closed loop runs at N = 16 from a preset
band and integral code with a 300 ps phase step, for 40 reference cycles.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low (ring bench) | at most 500 MHz | 457.1 | 398.5 | 529.3 | not met at ff, pending |
| range_high (ring bench) | at least 800 MHz | 905.5 | 765.3 | 1064.4 | not met at ss, pending |
| band_overlap (ring bench) | at least 20% | 55.8 | 54.4 | 59.5 | met |
| divider_range (ring bench) | 0 miscounts | 0 | 0 | 0 | met |
| lock_typical (loop bench) | at least 10 cycles | 12 | | | met |
| lock_corners (loop bench) | at least 10 cycles | 12 | no run | 0 | not met, pending |
| static_phase (loop bench) | within 60 ps | -16.2 | no run | +6.0 | no value at ss, pending |
| reference_spur (loop bench) | at most -32 dBc | -50.2 | no run | -55.2 | no value at ss, pending |
| power (loop bench) | at most 35 mW | 10.75 | | | met |

At ss no band reaches 800 MHz, so the loop bench stops after its tuning runs there. At ff the loop
does not hold the 50 ps window at the end of the run, because the phase jumps by 40 to 85 ps each
time the integral code borrows across a main code of the DAC (doc/notes/loop-dac-carry-glitch.rst).
The closed-loop run at tt took 1049 s of CPU. Every other row of the specification (phase spacing,
bandwidth, jitter, lock and relock time, the model's agreement, the sampler's offset and the logic's
rows) waits for a part that is not built yet, and signoff/pending lists each one with its reason.

![Lock transient](plots/lock.png)

![Tuning curves](plots/tuning.png)

Both plots are generated: plots/lock.png by scripts/plot_lock.py and plots/tuning.png by
scripts/plot_tuning.py, from the loop and ring bench folders of the sign-off run above.

## Commands

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop on transistors at tt and N = 16, writing plots/lock.png |
| `make test` | the tests: measurement code, the integral path's testbench, its synthesis and co-simulation |

`make signoff` runs the whole sign-off, as CI does (about 45 minutes on 8 cores, over the 30 minutes aimed at), `make tuning` the ring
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
