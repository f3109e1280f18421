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

RESULTS_TABLE

## Commands

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop on transistors at tt and N = 16, writing plots/lock.png |
| `make test` | the tests: measurement code, the integral path's testbench |

`make signoff` runs the whole sign-off, as CI does, and `make behavioural` the behavioural loop.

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
