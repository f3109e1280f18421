* poiseclk drift: the ring at fixed codes from -40 to 105 C, against the DAC's reach
.include spice/strobe_load.spice
.include spice/oscillator.spice
.include spice/feedback_divider.spice

* band and DAC code, one parameter each
.param band = 8
.param code = 2048
.param b3 = {floor(band/8) - 2*floor(band/16)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b0 = {floor(band/1) - 2*floor(band/2)}
.param c11 = {floor(code/2048) - 2*floor(code/4096)}
.param c10 = {floor(code/1024) - 2*floor(code/2048)}
.param c9 = {floor(code/512) - 2*floor(code/1024)}
.param c8 = {floor(code/256) - 2*floor(code/512)}
.param c7 = {floor(code/128) - 2*floor(code/256)}
.param c6 = {floor(code/64) - 2*floor(code/128)}
.param c5 = {floor(code/32) - 2*floor(code/64)}
.param c4 = {floor(code/16) - 2*floor(code/32)}
.param c3 = {floor(code/8) - 2*floor(code/16)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {floor(code/1) - 2*floor(code/2)}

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
save vdd ph0
let target = 800
let base_temp = 27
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

* band at mid code, at the base temperature, then the code in one band or its neighbour
while stage < 3
  if stage = 0
    let band = floor((blo + bhi)/2)
    let code = 2048
  else
    let code = floor((clo + chi)/2)
  end
  alterparam band = $&band
  alterparam code = $&code
  reset
  option temp=$&base_temp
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
if best > 0.02*target
  echo Error: tuning missed $&target MHz by more than 2 percent
  quit 1
end
let band = bestband
alterparam band = $&band

* one settled frequency for each setting: codes at the base temperature, then temperatures at the tuned code
* The temperature is set after reset, because reset takes the deck's .temp again.
let settings_code = vector(9)
let settings_temp = vector(9)
let settings_code[0] = 0
let settings_code[1] = 1024
let settings_code[2] = 3072
let settings_code[3] = 4095
let settings_temp[0] = base_temp
let settings_temp[1] = base_temp
let settings_temp[2] = base_temp
let settings_temp[3] = base_temp
let temps = vector(5)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 65
let temps[4] = 105
let k = 0
while k < 5
  let settings_code[4 + k] = bestcode
  let settings_temp[4 + k] = temps[k]
  let k = k + 1
end
let frequency = vector(9)
let k = 0
while k < 9
  let code = settings_code[k]
  let temperature = settings_temp[k]
  alterparam code = $&code
  reset
  option temp=$&temperature
  tran 24p 40n 0 24p
  let half = v(vdd)[0]/2
  let ta = -1
  let tb = -1
  meas tran settled_a when v(ph0)=$&half rise=1 td=24n > /dev/null
  meas tran settled_b when v(ph0)=$&half rise=9 td=24n > /dev/null
  let ta = settled_a
  let tb = settled_b
  if ta < 0
    echo Error: no ring edges at code $&code and $&temperature C
    quit 1
  end
  if tb <= ta
    echo Error: no ring edges at code $&code and $&temperature C
    quit 1
  end
  let settled = 8/(tb - ta)/1e6
  let frequency[k] = settled
  echo setting band $&band code $&code temp $&temperature C frequency $&settled MHz
  destroy all
  let k = k + 1
end

* drift over the whole range at the tuned code, against the reach of the accepted window's ends
let drift_pct = 100*(frequency[8] - frequency[4])/frequency[6]
let reach_down_pct = 100*(frequency[1] - frequency[0])/frequency[1]
let reach_up_pct = 100*(frequency[3] - frequency[2])/frequency[2]
let drift_margin = reach_down_pct/abs(drift_pct)
if reach_up_pct < reach_down_pct
  let drift_margin = reach_up_pct/abs(drift_pct)
end
let tuned_band = band
let tuned_code = bestcode
print tuned_band
print tuned_code
print drift_pct
print reach_down_pct
print reach_up_pct
print drift_margin
.endc
.end
