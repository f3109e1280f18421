* poiseclk bbpd: input skew at which the sampler's decision flips

.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter

* Four reference edges 3 ns apart. The first and third set the latch to late and to early with
* fb 400 ps after and before ref, so the second and fourth decide the test skew from both states.
.param skew = 0
.param edge = 100p
.param t1 = 1n t2 = 4n t3 = 7n t4 = 10n half = 1.5n
.param f1 = {t1 + 400p} f2 = {t2 + skew} f3 = {t3 - 400p} f4 = {t4 + skew}

* supplies
Vsupply vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* reference
Vref_in ref_in 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t1 + half} {vdd} {t1 + half + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + half} {vdd} {t2 + half + edge} 0
+ {t3} 0 {t3 + edge} {vdd} {t3 + half} {vdd} {t3 + half + edge} 0
+ {t4} 0 {t4 + edge} {vdd} {t4 + half} {vdd} {t4 + half + edge} 0)
Xref_a ref_in ref_mid vdd_bench 0 source_inverter
Xref_b ref_mid ref vdd_bench 0 source_inverter
Cw_ref ref 0 10f

* feedback and its complement, as the counter drives them
Vfb_in fb_in 0 pwl(0 0 {f1} 0 {f1 + edge} {vdd} {f1 + half} {vdd} {f1 + half + edge} 0
+ {f2} 0 {f2 + edge} {vdd} {f2 + half} {vdd} {f2 + half + edge} 0
+ {f3} 0 {f3 + edge} {vdd} {f3 + half} {vdd} {f3 + half + edge} 0
+ {f4} 0 {f4 + edge} {vdd} {f4 + half} {vdd} {f4 + half + edge} 0)
Vfbb_in fbb_in 0 pwl(0 {vdd} {f1} {vdd} {f1 + edge} 0 {f1 + half} 0 {f1 + half + edge} {vdd}
+ {f2} {vdd} {f2 + edge} 0 {f2 + half} 0 {f2 + half + edge} {vdd}
+ {f3} {vdd} {f3 + edge} 0 {f3 + half} 0 {f3 + half + edge} {vdd}
+ {f4} {vdd} {f4 + edge} 0 {f4 + half} 0 {f4 + half + edge} {vdd})
Xfb_a fb_in fb_mid vdd_bench 0 source_inverter
Xfb_b fb_mid fb vdd_bench 0 source_inverter
Xfbb_a fbb_in fbb_mid vdd_bench 0 source_inverter
Xfbb_b fbb_mid fbb vdd_bench 0 source_inverter
Cw_fb fb 0 6f
Cw_fbb fbb 0 6f

* sampler, and the PFD on the same inputs
Xbbpd ref fb fbb early vdd 0 bbpd
Xpfd ref fb 0 up upb dn dnb vdd 0 pfd
Cload_early early 0 5f

.option method=trap
.save v(ref) v(fb) v(early) v(vdd)

.control
set num_threads=1

* The skew is searched at the source and reported at the pins, where the two paths' own delays
* and the source inverters' mismatch are taken out. Each tran makes a new plot, so the search
* state is kept in shell variables.
* The first bracket is 32 ps wide about zero skew at the source. The 30 seeds flip between -5.2
* and 6.5 ps at the pins (sigma 2.9 ps), a few ps from the source skew, and eight bisections take
* the bracket to 0.125 ps. An end of the bracket is run only if no bisection reached it, to show
* that the bracket holds the flip. Where it does not, the search starts again on a 400 ps bracket
* with twelve bisections.
set low = -16e-12
set high = 16e-12
set start_low = $low
set start_high = $high
set steps = 8
set wide = 0
set low_run = 0
set high_run = 0
set low_pin = 0
set high_pin = 0
set mixed = 0
set runs = 0
set step = 0
set searching = 1

while $searching = 1
  if $step lt $steps
    set probe = 0
    let test = ($low + $high) / 2
  else
    if $low_run = 0
      set probe = -1
      let test = $low
    else
      set probe = 1
      let test = $high
    end
  end
  set test = "$&test"
  alterparam skew = $test
  reset
  tran 1p 11.6n 0 4p
  let runs = $runs + 1
  set runs = "$&runs"

  let half_vdd = v(vdd)[0] / 2
  let set_late = -1
  let set_early = -1
  let from_late = -1
  let from_early = -1
  let ref_edge = -1
  let fb_edge = -1
  meas tran set_late find v(early) at=2.9n > /dev/null
  meas tran from_late find v(early) at=5.9n > /dev/null
  meas tran set_early find v(early) at=8.9n > /dev/null
  meas tran from_early find v(early) at=11.5n > /dev/null
  meas tran ref_edge when v(ref)=$&half_vdd rise=4 > /dev/null
  meas tran fb_edge when v(fb)=$&half_vdd rise=4 > /dev/null
  if set_late lt -0.5 or set_early lt -0.5 or from_late lt -0.5 or from_early lt -0.5 or ref_edge lt 0 or fb_edge lt 0
    echo "bbpd: a measurement failed at source skew $test"
    quit 1
  end
  if set_late gt half_vdd or set_early lt half_vdd
    echo "bbpd: the latch did not take the preset decisions at source skew $test"
    quit 1
  end

  let pin = fb_edge - ref_edge
  set pin = "$&pin"
  let decided = (from_late gt half_vdd) + (from_early gt half_vdd)
  if decided = 1
    let mixed = $mixed + 1
    set mixed = "$&mixed"
  end

  * A split decision counts as early, so the search stays on the side of the late calls.
  let is_early = decided gt 0
  set is_early = "$&is_early"
  set held = 1
  if $probe = 0
    if $is_early = 1
      set low = $test
      set low_pin = $pin
      set low_run = 1
    else
      set high = $test
      set high_pin = $pin
      set high_run = 1
    end
    let step = $step + 1
    set step = "$&step"
  end
  if $probe = -1
    set low_pin = $pin
    set low_run = 1
    if $is_early = 0
      set held = 0
    end
  end
  if $probe = 1
    set high_pin = $pin
    set high_run = 1
    if $is_early = 1
      set held = 0
    end
  end

  * no flip in the bracket
  if $held = 0
    if $wide = 1
      echo "bbpd: no flip between $start_low and $start_high s at the source"
      quit 1
    end
    echo "bbpd: no flip between $start_low and $start_high s at the source, so the 400 ps bracket is taken"
    set wide = 1
    set low = -200e-12
    set high = 200e-12
    set start_low = $low
    set start_high = $high
    set steps = 12
    set step = 0
    set low_run = 0
    set high_run = 0
  end

  if $step ge $steps and $low_run = 1 and $high_run = 1
    set searching = 0
  end
end

let offset_ps = ($low_pin + $high_pin) / 2 * 1e12
let resolution_ps = ($high_pin - $low_pin) * 1e12
echo "bbpd: bracket $&resolution_ps ps wide, $mixed split decisions, $runs runs"
print offset_ps
quit 0
.endc
.end
