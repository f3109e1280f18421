* poiseclk dac: static current step at each main carry, in mean main steps

* Band reference through a PMOS mirror like the ring's export. We take a low band's 20 uA,
* where the atoms sit deepest in weak inversion and match worst.
.param iband_ua = 20
Vsupply vdd 0 {vdd}
Iband ref_in 0 {iband_ua*1u}
XMrd ref_in ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMro iband_src ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Viref iband_src iband 0

* the header's diode as the load, with an ammeter
Vmeas idac iout_load 0
XMhd iout_load iout_load vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMhb iout_load iout_load vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* codes held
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

Xdac code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iband idac vdd 0 dac

.control
set num_threads=1
let supply = @vsupply[dc]
let high = 0
let amps = vector(256)
let reference = vector(2)
let code = 0
while code < 256
  let bit = floor(code/1) - 2*floor(code/2)
  let high = bit*supply
  alter vcode4 dc = $&high
  let bit = floor(code/2) - 2*floor(code/4)
  let high = bit*supply
  alter vcode5 dc = $&high
  let bit = floor(code/4) - 2*floor(code/8)
  let high = bit*supply
  alter vcode6 dc = $&high
  let bit = floor(code/8) - 2*floor(code/16)
  let high = bit*supply
  alter vcode7 dc = $&high
  let bit = floor(code/16) - 2*floor(code/32)
  let high = bit*supply
  alter vcode8 dc = $&high
  let bit = floor(code/32) - 2*floor(code/64)
  let high = bit*supply
  alter vcode9 dc = $&high
  let bit = floor(code/64) - 2*floor(code/128)
  let high = bit*supply
  alter vcode10 dc = $&high
  let bit = floor(code/128) - 2*floor(code/256)
  let high = bit*supply
  alter vcode11 dc = $&high
  op
  let amps[code] = -i(vmeas)
  let reference[0] = i(viref)
  destroy all
  let code = code + 1
end

* carries are the odd codes, where two bits or more switch
let mean_step = (amps[255] - amps[0])/255
if mean_step le 0
  echo Error: DAC current does not rise with the code
  quit 1
end
let worst = 1
let worst_code = -1
let code = 1
while code < 255
  let step = (amps[code + 1] - amps[code])/mean_step
  if abs(step - 1) gt abs(worst - 1)
    let worst = step
    let worst_code = code
  end
  let code = code + 2
end
let full_scale_ratio = amps[255]/reference[0]
let worst_carry_step = worst
print worst_code
print full_scale_ratio
print worst_carry_step
.endc
.end
