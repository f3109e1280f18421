* poiseclk dac: phase kick of the ring at each main carry and borrow
.include spice/strobe_load.spice
.include spice/oscillator.spice
.include spice/feedback_divider.spice

.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter

* supplies, enables, band 8, divider held in reset
Vsupply vdd 0 {vdd}
Vphy vdd_phy 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 pwl(0 0 1n 0 1.1n {vdd})
Vrstb rstb 0 0
Vsel1 sel1 0 {vdd}
Vsel0 sel0 0 {vdd}
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* 50 MHz reference through two inverters, as the logic sees it
Vref_in ref_in 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Xref_a ref_in ref_mid vdd 0 source_inverter
Xref_b ref_mid ref vdd 0 source_inverter
Cw_ref ref 0 10f

* Codes change 0.3 ns after a reference rise, as the integral path's do, and reach the
* switches at once. The measured steps alternate up and down, one for each
* main bit: 63/64 (bit 6), 96/95 (bit 5), 111/112 (bit 4), 120/119 (bit 3), 123/124 (bit 2),
* 126/125 (bit 1), 126/127 with fine 15 to 0 (bit 0) and 128/127 (bit 7, the top borrow).
* Between pairs the code jumps to the next one. The ring's frequency keeps drifting for a
* while after a start or a jump (roughly a 40 ns time constant, in proportion to the jump), and
* that drift would read as a kick, so the wait before a pair is 250 ns after the start and 220,
* 160, 80 and 60 ns after jumps of 32, 16, 8 and up to 4 main codes.
* The sources are inverted by their buffers.
Vcode11 code11_in 0 pwl(0 {vdd} 1160.3n {vdd} 1160.35n 0 1220.3n 0 1220.35n {vdd})
Xcode11 code11_in code11 vdd 0 source_inverter
Vcode10 code10_in 0 pwl(0 {vdd} 240.3n {vdd} 240.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode10 code10_in code10 vdd 0 source_inverter
Vcode9 code9_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 280.3n {vdd} 280.35n 0 500.3n 0 500.35n {vdd} 540.3n {vdd} 540.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode9 code9_in code9 vdd 0 source_inverter
Vcode8 code8_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 540.3n 0 540.35n {vdd} 700.3n {vdd} 700.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode8 code8_in code8 vdd 0 source_inverter
Vcode7 code7_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 740.3n {vdd} 740.35n 0 820.3n 0 820.35n {vdd} 860.3n {vdd} 860.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode7 code7_in code7 vdd 0 source_inverter
Vcode6 code6_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 860.3n 0 860.35n {vdd} 920.3n {vdd} 920.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode6 code6_in code6 vdd 0 source_inverter
Vcode5 code5_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 960.3n {vdd} 960.35n 0 1020.3n 0 1020.35n {vdd} 1060.3n {vdd} 1060.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode5 code5_in code5 vdd 0 source_inverter
Vcode4 code4_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 1020.3n {vdd} 1020.35n 0 1060.3n 0 1060.35n {vdd} 1120.3n {vdd} 1120.35n 0 1160.3n 0 1160.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode4 code4_in code4 vdd 0 source_inverter
Vcode3 code3_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 1020.3n {vdd} 1020.35n 0 1120.3n 0 1120.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode3 code3_in code3 vdd 0 source_inverter
Vcode2 code2_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 1020.3n {vdd} 1020.35n 0 1120.3n 0 1120.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode2 code2_in code2 vdd 0 source_inverter
Vcode1 code1_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 1020.3n {vdd} 1020.35n 0 1120.3n 0 1120.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode1 code1_in code1 vdd 0 source_inverter
Vcode0 code0_in 0 pwl(0 0 240.3n 0 240.35n {vdd} 500.3n {vdd} 500.35n 0 700.3n 0 700.35n {vdd} 820.3n {vdd} 820.35n 0 920.3n 0 920.35n {vdd} 1020.3n {vdd} 1020.35n 0 1120.3n 0 1120.35n {vdd} 1220.3n {vdd} 1220.35n 0)
Xcode0 code0_in code0 vdd 0 source_inverter

* bias, DAC, ring and its loads
Xbias en_bias ibias vcm vdd 0 bias
Xdac code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iband idac vdd 0 dac
Xosc en_ring band3 band2 band1 band0 ibias iband idac vcm ipump clk
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vdd_phy 0 oscillator
Xfeedback clk sel1 sel0 rstb fb fbb vdd 0 feedback_divider
Cw_fb fb 0 12f
Cw_fbb fbb 0 12f
XMpump_load ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap

.control
set num_threads=1
save ph0 ref idac vdd
tran 24p 1272n 0 24p
let half = v(vdd)[0]/2
let worst = 0
* code changes of the measured steps
let updates = vector(8)
let updates[0] = 240.3n
let updates[1] = 500.3n
let updates[2] = 700.3n
let updates[3] = 820.3n
let updates[4] = 920.3n
let updates[5] = 1020.3n
let updates[6] = 1120.3n
let updates[7] = 1220.3n
let bits = vector(8)
let bits[0] = 6
let bits[1] = 5
let bits[2] = 4
let bits[3] = 3
let bits[4] = 2
let bits[5] = 1
let bits[6] = 0
let bits[7] = 7

let step = 0
while step < 8
  let tu = updates[step]
  let order = bits[step]
  let kind = 1 - 2*(step - 2*floor(step/2))

  * period before, over about one reference period
  let ta = -1
  let tb = -1
  let from = tu - 19.5n
  meas tran before_a when v(ph0)=$&half rise=1 td=$&from
  let ta = before_a
  if ta lt 0
    echo Error: no ring edges before step $&step
    quit 1
  end
  meas tran before_rough when v(ph0)=$&half rise=2 td=$&from
  let rough = before_rough - ta
  let count = floor(19n/rough)
  * Counts start half a ring period after the edge they are taken from, so a crossing within a
  * few ps of that edge is never taken as the next one. With td 1 ps after the edge, the top
  * borrow at ss once read 1628 ps, one ring period too many.
  let from = ta + rough/2
  meas tran before_b when v(ph0)=$&half rise=$&count td=$&from
  let tb = before_b
  if tb le ta
    echo Error: no ring edges before step $&step
    quit 1
  end
  let period_a = (tb - ta)/count

  * period after, once the step has settled
  let tc = -1
  let te = -1
  let from = tu + 20n
  meas tran after_a when v(ph0)=$&half rise=1 td=$&from
  let tc = after_a
  if tc lt tu
    echo Error: no ring edges after step $&step
    quit 1
  end
  let from = tc + rough/2
  meas tran after_b when v(ph0)=$&half rise=$&count td=$&from
  let te = after_b
  if te le tc
    echo Error: no ring edges after step $&step
    quit 1
  end
  let period_b = (te - tc)/count

  * the edge about one reference period on, against an instant change of period at tu
  let t0 = -1
  let from = tu - 1.5*period_a
  meas tran origin when v(ph0)=$&half rise=1 td=$&from
  let t0 = origin
  let phase_u = (tu - t0)/period_a
  let cycles = floor(phase_u + 20n/period_b + 0.5)
  let tk = -1
  let from = t0 + period_a/2
  meas tran landed when v(ph0)=$&half rise=$&cycles td=$&from
  let tk = landed
  if tk le t0
    echo Error: no ring edge after step $&step
    quit 1
  end
  let kick = (tu + (cycles - phase_u)*period_b - tk)*1e12
  let mhz_a = 1e-6/period_a
  let mhz_b = 1e-6/period_b
  echo step $&step into main bit $&order direction $&kind $&mhz_a MHz to $&mhz_b MHz kick $&kick ps
  if abs(kick) gt abs(worst)
    let worst = kick
  end
  let step = step + 1
end
let carry_kick_ps = abs(worst)
print carry_kick_ps
.endc
.end
