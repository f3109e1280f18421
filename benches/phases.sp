* poiseclk phases: spacing of the eight strobe-load phases at 800 MHz
.include spice/strobe_load.spice
.include spice/oscillator.spice
.include spice/feedback_divider.spice

* band and DAC code bits, set from the control block
.param b3 = 1 b2 = 0 b1 = 0 b0 = 0
.param c11 = 1 c10 = 0 c9 = 0 c8 = 0 c7 = 0 c6 = 0 c5 = 0 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0

* supplies and enables
Vsupply vdd 0 {vdd}
Vphy vdd_phy 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 pwl(0 0 1n 0 1.1n {vdd})
Vrstb rstb 0 pwl(0 0 25n 0 25.1n {vdd})
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}

* band and code
Vband3 band3 0 {vdd*b3}
Vband2 band2 0 {vdd*b2}
Vband1 band1 0 {vdd*b1}
Vband0 band0 0 {vdd*b0}
Vcode11 code11 0 {vdd*c11}
Vcode10 code10 0 {vdd*c10}
Vcode9 code9 0 {vdd*c9}
Vcode8 code8 0 {vdd*c8}
Vcode7 code7 0 {vdd*c7}
Vcode6 code6 0 {vdd*c6}
Vcode5 code5 0 {vdd*c5}
Vcode4 code4 0 {vdd*c4}
Vcode3 code3 0 {vdd*c3}
Vcode2 code2 0 {vdd*c2}
Vcode1 code1 0 {vdd*c1}
Vcode0 code0 0 {vdd*c0}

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

.options method=trap

.control
set num_threads=1
save vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
let target = 800
let blo = -1
let bhi = 16
let band = 8
let code = 2048
let clo = 0
let chi = 0
let stage = 0
let best = 1e9
let bestband = -1
let bestcode = -1

* band at mid code, then the code in one band or its neighbour
while stage < 3
  if stage = 0
    let band = floor((blo + bhi)/2)
    let code = 2048
  else
    let code = floor((clo + chi)/2)
  end
let bit = floor(band/1) - 2*floor(band/2)
alterparam b0 = $&bit
let bit = floor(band/2) - 2*floor(band/4)
alterparam b1 = $&bit
let bit = floor(band/4) - 2*floor(band/8)
alterparam b2 = $&bit
let bit = floor(band/8) - 2*floor(band/16)
alterparam b3 = $&bit
let bit = floor(code/1) - 2*floor(code/2)
alterparam c0 = $&bit
let bit = floor(code/2) - 2*floor(code/4)
alterparam c1 = $&bit
let bit = floor(code/4) - 2*floor(code/8)
alterparam c2 = $&bit
let bit = floor(code/8) - 2*floor(code/16)
alterparam c3 = $&bit
let bit = floor(code/16) - 2*floor(code/32)
alterparam c4 = $&bit
let bit = floor(code/32) - 2*floor(code/64)
alterparam c5 = $&bit
let bit = floor(code/64) - 2*floor(code/128)
alterparam c6 = $&bit
let bit = floor(code/128) - 2*floor(code/256)
alterparam c7 = $&bit
let bit = floor(code/256) - 2*floor(code/512)
alterparam c8 = $&bit
let bit = floor(code/512) - 2*floor(code/1024)
alterparam c9 = $&bit
let bit = floor(code/1024) - 2*floor(code/2048)
alterparam c10 = $&bit
let bit = floor(code/2048) - 2*floor(code/4096)
alterparam c11 = $&bit
  reset
  tran 24p 30n 0 24p
  let half = v(vdd)[0]/2
  let ta = -1
  let tb = -1
  meas tran trial_a when v(ph0)=$&half rise=1 td=16n > /dev/null
  meas tran trial_b when v(ph0)=$&half rise=5 td=16n > /dev/null
  let ta = trial_a
  let tb = trial_b
  if ta < 0
    echo Error: no ring edges at band $&band code $&code
    quit 1
  end
  if tb <= ta
    echo Error: no ring edges at band $&band code $&code
    quit 1
  end
  let f = 4/(tb - ta)/1e6
  echo trial band $&band code $&code $&f MHz
  if abs(f - target) < best
    let best = abs(f - target)
    let bestband = band
    let bestcode = code
  end

  if stage = 0
    if f < target
      let blo = band
    else
      let bhi = band
    end
    if bhi - blo <= 1
      if blo >= 0
        let band = blo
        let clo = 2048
        let chi = 4096
        let stage = 1
      else
        let band = 0
        let clo = -1
        let chi = 2048
        let stage = 2
      end
    end
  else
    if f < target
      let clo = code
    else
      let chi = code
    end
    if abs(f - target) < 0.005*target
      let stage = 3
    end
    if stage < 3
      if chi - clo <= 1
        if stage = 1
          if bhi <= 15
            let band = bhi
            let clo = -1
            let chi = 2048
            let stage = 2
          else
            let stage = 3
          end
        else
          let stage = 3
        end
      end
    end
  end
  destroy all
end

* phases at the tuned setting
if best > 0.02*target
  echo Error: tuning missed $&target MHz by more than 2 percent
  quit 1
end
let band = bestband
let code = bestcode
let bit = floor(band/1) - 2*floor(band/2)
alterparam b0 = $&bit
let bit = floor(band/2) - 2*floor(band/4)
alterparam b1 = $&bit
let bit = floor(band/4) - 2*floor(band/8)
alterparam b2 = $&bit
let bit = floor(band/8) - 2*floor(band/16)
alterparam b3 = $&bit
let bit = floor(code/1) - 2*floor(code/2)
alterparam c0 = $&bit
let bit = floor(code/2) - 2*floor(code/4)
alterparam c1 = $&bit
let bit = floor(code/4) - 2*floor(code/8)
alterparam c2 = $&bit
let bit = floor(code/8) - 2*floor(code/16)
alterparam c3 = $&bit
let bit = floor(code/16) - 2*floor(code/32)
alterparam c4 = $&bit
let bit = floor(code/32) - 2*floor(code/64)
alterparam c5 = $&bit
let bit = floor(code/64) - 2*floor(code/128)
alterparam c6 = $&bit
let bit = floor(code/128) - 2*floor(code/256)
alterparam c7 = $&bit
let bit = floor(code/256) - 2*floor(code/512)
alterparam c8 = $&bit
let bit = floor(code/512) - 2*floor(code/1024)
alterparam c9 = $&bit
let bit = floor(code/1024) - 2*floor(code/2048)
alterparam c10 = $&bit
let bit = floor(code/2048) - 2*floor(code/4096)
alterparam c11 = $&bit
reset
tran 24p 50n 0 24p
let half = v(vdd)[0]/2
let t1 = -1
let t9 = -1
meas tran period_a when v(ph0)=$&half rise=1 td=38n > /dev/null
meas tran period_b when v(ph0)=$&half rise=9 td=38n > /dev/null
let t1 = period_a
let t9 = period_b
if t9 <= t1
  echo Error: no period at the tuned setting
  quit 1
end
if t1 < 0
  echo Error: no period at the tuned setting
  quit 1
end
let period = (t9 - t1)/8
let tuned_mhz = 1e-6/period
if abs(tuned_mhz - target) > 0.02*target
  echo Error: tuned ring runs at $&tuned_mhz MHz
  quit 1
end

* phase k lags ph0 by k times 45 degrees, on rising and falling edges
let worst = 0
foreach edge rise fall
  let cycle = 1
  while cycle <= 8
    let t0 = -1
    meas tran edge_ref when v(ph0)=$&half $edge=$&cycle td=38n > /dev/null
    let t0 = edge_ref
    if t0 < 0
      echo Error: ph0 edge missing
      quit 1
    end
    let k = 1
    foreach node ph1 ph2 ph3 ph4 ph5 ph6 ph7
      let tk = -1
      meas tran edge_phase when v($node)=$&half $edge=1 td=$&t0 > /dev/null
      let tk = edge_phase
      if tk < t0
        echo Error: $node edge missing
        quit 1
      end
      let error = (tk - t0)/period*360 - 45*k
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
