* poiseclk phases: spacing of the eight strobe-load phases at 800 MHz
.include spice/strobe_load.spice
.include spice/oscillator.spice
.include spice/feedback_divider.spice

* supplies and enables
Vsupply vdd 0 {vdd}
Vphy vdd_phy 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 {vdd}
Vrstb rstb 0 pwl(0 0 5n 0 5.1n {vdd})
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}

* band and code bits, set from the control block
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vcode11 code11 0 0
Vcode10 code10 0 0
Vcode9 code9 0 0
Vcode8 code8 0 0
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* bias, DAC, ring and its loads
Xbias en_bias ibias vcm vdd 0 bias
Xdac code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iband idac vdd 0 dac
Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vdd_phy 0 oscillator
Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider
Cw_fb fb 0 12f
Cw_fbb fbb 0 12f

* the pump's diode stands in as the load of the ring's pump current
XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The ring is enabled from the operating point with r0 and r1 held low, the state that its stop
* circuit holds. An enable edge would kick idac through the header, and the ring would take 7 to
* 11 ns to recover.
.ic v(xosc.r0)=0 v(xosc.r1)=0

.options method=trap

.control
set num_threads=1
save vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
let target = 800

* The ring starts from a preset band and code for the corner, which the deck tells apart by the
* supply alone (1.8 V tt, 1.89 V ff, 1.71 V ss). Each preset runs the ring within 0.5% of 800 MHz
* without mismatch.
* Every run below is a full phase run, and one within 1% of the target is measured as it stands.
* Otherwise the next band and code come from the tuning model
* f = A exp(step band) (1 + gain (code - 2048)), with A taken from the last reading and gain fitted
* to the last two readings of the same band (3.5e-5 until there are two). The band changes only
* when the code would leave 0 to 4095. After at most four runs, the last must be within 2%.
let supply = @vsupply[dc]
let band = 11
let code = 2568
let startup = 0.988
if supply > 1.85
  let band = 9
  let code = 1652
  let startup = 0.993
end
if supply < 1.75
  let band = 14
  let code = 2630
  let startup = 0.984
end
* bands step in equal ratios of about 1.075
let step = 0.072
let gain = 3.5e-5
let runs = 0
let tuned = 0
let lastband = -1
let lastcode = -1
let lastmhz = 0
let nextband = band
let nextcode = code

* The first run is read early as well, from its third cycle (about 1.5 to 3 ns). That cycle runs
* slow by a ratio to the settled reading (startup above), which was 0.9876 to 0.9883 at tt over
* the preset and four seeds, 0.9926 at ff and 0.9840 at ss. Where the early reading is more than
* 1.1% from the target, the run would miss the 1% window at 16 ns, so it stops at 4.5 ns and the
* next run starts at the setting that the reading gives. Otherwise the run goes on.
let early = 0
let stopped = 0

* From the held start the ring is within 0.01% of its settled period by 12 ns. Any drift of the
* period inside the window reads as spacing error, so the window opens at 16 ns.
let settle = 16n
let cycles = 4
let last = cycles + 1

while tuned = 0
  if stopped = 1
    let stopped = 0
    let early = 0
    resume
  else
    let runs = runs + 1
    if runs > 1
      reset
    end
    let weight = 1
    foreach source vband0 vband1 vband2 vband3
      let level = supply*(floor(band/weight) - 2*floor(band/(2*weight)))
      alter $source dc = $&level
      let weight = 2*weight
    end
    let weight = 1
    foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6 vcode7 vcode8 vcode9 vcode10 vcode11
      let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
      alter $source dc = $&level
      let weight = 2*weight
    end
    if runs = 1
      let early = 1
      stop when time > 4.5n
    end

* The phases run at 6 ps steps, 200 a cycle. At 24 ps the crossings of the sharp buffer outputs
* wobble by about half a degree from cycle to cycle, which the worst-case figure picks up.
    tran 6p 23n 0 6p
  end
  let half = v(vdd)[0]/2

* early reading of the first run
  if early = 1
    delete all
    let rise_a = -1
    let rise_b = -1
    meas tran rise_a when v(ph0)=$&half rise=2 > /dev/null
    meas tran rise_b when v(ph0)=$&half rise=3 > /dev/null
    let stopped = 1
    if rise_a > 0 and rise_b > rise_a
      let run_mhz = 1e-6/(rise_b - rise_a)/startup
      echo run 1 at band $&band code $&code: $&run_mhz MHz from its third cycle
      if abs(run_mhz - target) > 0.011*target
        let stopped = 0
      end
    end
  else
    let rise_a = -1
    let rise_b = -1
    meas tran rise_a when v(ph0)=$&half rise=1 td=$&settle > /dev/null
    meas tran rise_b when v(ph0)=$&half rise=2 td=$&settle > /dev/null
    if rise_a < 0
      echo Error: no ring period at band $&band code $&code
      quit 1
    end
    if rise_b <= rise_a
      echo Error: no ring period at band $&band code $&code
      quit 1
    end
    let run_mhz = 1e-6/(rise_b - rise_a)
    echo run $&runs at band $&band code $&code: $&run_mhz MHz
    if abs(run_mhz - target) <= 0.01*target
      let tuned = 1
    end
    if runs >= 4
      let tuned = 1
    end
  end

* next band and code
  if tuned = 0 and stopped = 0
    if band = lastband and code <> lastcode
      let ratio = run_mhz/lastmhz
      let fitted = (ratio - 1)/((code - 2048) - ratio*(lastcode - 2048))
      if fitted > 1e-5 and fitted < 1e-4
        let gain = fitted
      end
    end
    let scale = run_mhz/(exp(step*band)*(1 + gain*(code - 2048)))
    let need = target/scale
    let nextband = band
    let nextcode = floor(2048 + (need/exp(step*band) - 1)/gain + 0.5)
    if nextcode < 0 or nextcode > 4095
      let nextband = floor(ln(need)/step + 0.5)
      if nextband > 15
        let nextband = 15
      end
      if nextband < 0
        let nextband = 0
      end
      let nextcode = floor(2048 + (need/exp(step*nextband) - 1)/gain + 0.5)
    end
    if nextcode > 4095
      let nextcode = 4095
    end
    if nextcode < 0
      let nextcode = 0
    end
    if nextband = band and nextcode = code
      if early = 1
        let stopped = 1
      else
        let tuned = 1
      end
    end
  end
  if tuned = 0 and stopped = 0
    let lastband = band
    let lastcode = code
    let lastmhz = run_mhz
    let band = nextband
    let code = nextcode
    let early = 0
    destroy all
  end
end

* last run against the target
if abs(run_mhz - target) > 0.02*target
  echo Error: tuned ring runs at $&run_mhz MHz at band $&band code $&code which is more than 2 percent from $&target MHz
  quit 1
end

* period over the window
let period_a = -1
let period_b = -1
meas tran period_a when v(ph0)=$&half rise=1 td=$&settle > /dev/null
meas tran period_b when v(ph0)=$&half rise=$&last td=$&settle > /dev/null
if period_a < 0
  echo Error: no period at band $&band code $&code
  quit 1
end
if period_b <= period_a
  echo Error: no period at band $&band code $&code
  quit 1
end
let period = (period_b - period_a)/cycles
let tuned_mhz = 1e-6/period
if abs(tuned_mhz - target) > 0.02*target
  echo Error: tuned ring runs at $&tuned_mhz MHz at band $&band code $&code which is more than 2 percent from $&target MHz
  quit 1
end

* phase k lags ph0 by k times 45 degrees, on rising and falling edges
let worst = 0
foreach edge rise fall
  let cycle = 1
  while cycle <= cycles
    let edge_ref = -1
    meas tran edge_ref when v(ph0)=$&half $edge=$&cycle td=$&settle > /dev/null
    if edge_ref < 0
      echo Error: ph0 edge missing
      quit 1
    end
    let t0 = edge_ref
    let k = 1
    foreach node ph1 ph2 ph3 ph4 ph5 ph6 ph7
      let edge_phase = -1
      meas tran edge_phase when v($node)=$&half $edge=1 td=$&t0 > /dev/null
      if edge_phase < t0
        echo Error: $node edge missing
        quit 1
      end
      let error = (edge_phase - t0)/period*360 - 45*k
      if error > 180
        let error = error - 360
      end
      if error < -180
        let error = error + 360
      end
      if abs(error) > worst
        let worst = abs(error)
      end
      let k = k + 1
    end
    let cycle = cycle + 1
  end
end
let spacing_deg = worst
print tuned_mhz
print spacing_deg
.endc
.end
