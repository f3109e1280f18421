* poiseclk lock_cmp: skew at the PFD's inputs at which wide rises, either sign

.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter

* the pump's switch inverters on each PFD output, and the logic's input on wide
.subckt gate_load in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gate_load

* The PFD is cleared until 0.4 ns. At 0.6 ns ref leads fb by the test skew (skew_ref), and at 3.6 ns
* fb leads ref by its own (skew_fb). wide is read on each of ref's falling edges, 1.5 ns after its rise.
* The reference stays high for 10 ns in the product, so the bench's read is the earlier one and gives
* a skew near the threshold less time to resolve.
.param skew_ref = 40p skew_fb = 40p
.param edge = 100p high = 1.5n
.param r1 = 0.6n f1 = {0.6n + skew_ref} f2 = 3.6n r2 = {3.6n + skew_fb}

* supplies
Vsupply vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* reference, feedback and clear through buffers, with the routes of the PFD's bench
Vref_in ref_in 0 pwl(0 0 {r1} 0 {r1 + edge} {vdd} {r1 + high} {vdd} {r1 + high + edge} 0
+ {r2} 0 {r2 + edge} {vdd} {r2 + high} {vdd} {r2 + high + edge} 0)
Vfb_in fb_in 0 pwl(0 0 {f1} 0 {f1 + edge} {vdd} {f1 + high} {vdd} {f1 + high + edge} 0
+ {f2} 0 {f2 + edge} {vdd} {f2 + high} {vdd} {f2 + high + edge} 0)
Vclr_in clr_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Xref_a ref_in ref_mid vdd_bench 0 source_inverter
Xref_b ref_mid ref vdd_bench 0 source_inverter
Xfb_a fb_in fb_mid vdd_bench 0 source_inverter
Xfb_b fb_mid fb vdd_bench 0 source_inverter
Xclr_a clr_in clr_mid vdd_bench 0 source_inverter
Xclr_b clr_mid clr vdd_bench 0 source_inverter
Cw_ref ref 0 10f
Cw_fb fb 0 6f
Cw_clr clr 0 4f

* PFD with the pump's loads, and the comparator on up and dn
Xpfd ref fb clr up upb dn dnb vdd 0 pfd
Xload_up up vdd 0 gate_load
Xload_upb upb vdd 0 gate_load
Xload_dn dn vdd 0 gate_load
Xload_dnb dnb vdd 0 gate_load
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Xcmp up dn wide vdd 0 lock_cmp
Xload_wide wide vdd 0 gate_load

.option method=trap
.save v(ref) v(fb) v(wide) v(vdd)

.control
set num_threads=1

* Both signs are searched together at the source, one event each in every run, and reported at
* the pins. The bracket runs from 20 to 76 ps at the source, and six bisections take it to
* 0.88 ps. An end of a bracket is run only if no bisection reached it, to show that the bracket
* holds the threshold.
set steps = 6
set ref_low = 20e-12
set ref_high = 76e-12
set fb_low = 20e-12
set fb_high = 76e-12
set ref_low_run = 0
set ref_high_run = 0
set fb_low_run = 0
set fb_high_run = 0
set ref_low_pin = 0
set ref_high_pin = 0
set fb_low_pin = 0
set fb_high_pin = 0
set runs = 0
set step = 0
set searching = 1

while $searching = 1
  * the probe: a bisection, or else an end not yet run (-1 low, 1 high, 0 none)
  if $step lt $steps
    set ref_probe = 0
    set fb_probe = 0
    let ref_test = ($ref_low + $ref_high) / 2
    let fb_test = ($fb_low + $fb_high) / 2
  else
    set ref_probe = 9
    set fb_probe = 9
    let ref_test = $ref_low
    let fb_test = $fb_low
    if $ref_low_run = 0
      set ref_probe = -1
    end
    if $ref_low_run = 1 and $ref_high_run = 0
      set ref_probe = 1
      let ref_test = $ref_high
    end
    if $fb_low_run = 0
      set fb_probe = -1
    end
    if $fb_low_run = 1 and $fb_high_run = 0
      set fb_probe = 1
      let fb_test = $fb_high
    end
  end
  set ref_test = "$&ref_test"
  set fb_test = "$&fb_test"
  alterparam skew_ref = $ref_test
  alterparam skew_fb = $fb_test
  reset
  tran 1p 5.4n 0 6p
  let runs = $runs + 1
  set runs = "$&runs"

  let half_vdd = v(vdd)[0] / 2
  let ref_rise = -1
  let fb_rise = -1
  let ref_fall = -1
  let ref_rise2 = -1
  let fb_rise2 = -1
  let ref_fall2 = -1
  let wide_ref = -1
  let wide_fb = -1
  meas tran ref_rise when v(ref)=$&half_vdd rise=1 > /dev/null
  meas tran fb_rise when v(fb)=$&half_vdd rise=1 > /dev/null
  meas tran ref_fall when v(ref)=$&half_vdd fall=1 > /dev/null
  meas tran ref_rise2 when v(ref)=$&half_vdd rise=2 > /dev/null
  meas tran fb_rise2 when v(fb)=$&half_vdd rise=2 > /dev/null
  meas tran ref_fall2 when v(ref)=$&half_vdd fall=2 > /dev/null
  if ref_rise lt 0 or fb_rise lt 0 or ref_fall lt 0 or ref_rise2 lt 0 or fb_rise2 lt 0 or ref_fall2 lt 0
    echo "lock_cmp: an edge was not found at skews $ref_test and $fb_test s"
    quit 1
  end
  meas tran wide_ref find v(wide) at=$&ref_fall > /dev/null
  meas tran wide_fb find v(wide) at=$&ref_fall2 > /dev/null
  if wide_ref lt -0.5 or wide_fb lt -0.5
    echo "lock_cmp: wide was not read at skews $ref_test and $fb_test s"
    quit 1
  end

  let ref_pin = fb_rise - ref_rise
  let fb_pin = ref_rise2 - fb_rise2
  set ref_pin = "$&ref_pin"
  set fb_pin = "$&fb_pin"
  let is_wide = wide_ref gt half_vdd
  set ref_wide = "$&is_wide"
  let is_wide = wide_fb gt half_vdd
  set fb_wide = "$&is_wide"

  * a level between the rails at the read is no decision
  let settled = (abs(wide_ref - half_vdd) gt 0.4 * half_vdd) * (abs(wide_fb - half_vdd) gt 0.4 * half_vdd)
  if settled = 0
    echo "lock_cmp: wide not settled at ref's falling edge, skews $ref_test and $fb_test s"
    quit 1
  end

  * ref early
  set held = 1
  if $ref_probe = 0
    if $ref_wide = 1
      set ref_high = $ref_test
      set ref_high_pin = $ref_pin
      set ref_high_run = 1
    else
      set ref_low = $ref_test
      set ref_low_pin = $ref_pin
      set ref_low_run = 1
    end
  end
  if $ref_probe = -1
    set ref_low_pin = $ref_pin
    set ref_low_run = 1
    if $ref_wide = 1
      set held = 0
    end
  end
  if $ref_probe = 1
    set ref_high_pin = $ref_pin
    set ref_high_run = 1
    if $ref_wide = 0
      set held = 0
    end
  end

  * fb early
  if $fb_probe = 0
    if $fb_wide = 1
      set fb_high = $fb_test
      set fb_high_pin = $fb_pin
      set fb_high_run = 1
    else
      set fb_low = $fb_test
      set fb_low_pin = $fb_pin
      set fb_low_run = 1
    end
  end
  if $fb_probe = -1
    set fb_low_pin = $fb_pin
    set fb_low_run = 1
    if $fb_wide = 1
      set held = 0
    end
  end
  if $fb_probe = 1
    set fb_high_pin = $fb_pin
    set fb_high_run = 1
    if $fb_wide = 0
      set held = 0
    end
  end

  if $held = 0
    echo "lock_cmp: wide does not change between 20 and 76 ps at the source"
    quit 1
  end

  let step = $step + 1
  set step = "$&step"
  if $step ge $steps and $ref_low_run = 1 and $ref_high_run = 1 and $fb_low_run = 1 and $fb_high_run = 1
    set searching = 0
  end
end

let threshold_ref_early_ps = ($ref_low_pin + $ref_high_pin) / 2 * 1e12
let threshold_fb_early_ps = ($fb_low_pin + $fb_high_pin) / 2 * 1e12
let resolution_ps = max(($ref_high_pin - $ref_low_pin), ($fb_high_pin - $fb_low_pin)) * 1e12
echo "lock_cmp: brackets at most $&resolution_ps ps wide, $runs runs"
print threshold_ref_early_ps
print threshold_fb_early_ps
* the row judges both signs under one name
let threshold_ps = threshold_ref_early_ps
print threshold_ps
let threshold_ps = threshold_fb_early_ps
print threshold_ps
quit 0
.endc
.end
