* poiseclk pfd: clear input and reset pulse

.subckt source_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_inverter

* the pump's switch inverters as the load of each output
.subckt pump_input in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_input

* Cleared from the operating point, while ref and fb each lead by 1 ns (2 and 6 ns).
* Released at 13 ns with both inputs low, then edge pairs at zero skew and 0.5 ns either
* way (15, 20, 25 ns). At 30 ns ref rises alone and clr is asserted 1 ns into its up pulse,
* fb rises at 33 ns while cleared, and clr is released at 34 ns with both inputs high. A last pair
* at zero skew (40 ns) shows the PFD armed again.
.param edge = 100p
.param r1 = 2n f1 = 3n r2 = 7n f2 = 6n
.param r3 = 15n f3 = 15n r4 = 20n f4 = 20.5n r5 = 25.5n f5 = 25n
.param r6 = 30n f6 = 33n r7 = 40n f7 = 40n
.param high = 2n
.param clr_off = 13n clr_on = 31n clr_off2 = 34n

Vsupply vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* inputs
Vref_in ref_in 0 pwl(0 0
+ {r1} 0 {r1 + edge} {vdd} {r1 + high} {vdd} {r1 + high + edge} 0
+ {r2} 0 {r2 + edge} {vdd} {r2 + high} {vdd} {r2 + high + edge} 0
+ {r3} 0 {r3 + edge} {vdd} {r3 + high} {vdd} {r3 + high + edge} 0
+ {r4} 0 {r4 + edge} {vdd} {r4 + high} {vdd} {r4 + high + edge} 0
+ {r5} 0 {r5 + edge} {vdd} {r5 + high} {vdd} {r5 + high + edge} 0
+ {r6} 0 {r6 + edge} {vdd} {r6 + 6n} {vdd} {r6 + 6n + edge} 0
+ {r7} 0 {r7 + edge} {vdd} {r7 + high} {vdd} {r7 + high + edge} 0)
Vfb_in fb_in 0 pwl(0 0
+ {f1} 0 {f1 + edge} {vdd} {f1 + high} {vdd} {f1 + high + edge} 0
+ {f2} 0 {f2 + edge} {vdd} {f2 + high} {vdd} {f2 + high + edge} 0
+ {f3} 0 {f3 + edge} {vdd} {f3 + high} {vdd} {f3 + high + edge} 0
+ {f4} 0 {f4 + edge} {vdd} {f4 + high} {vdd} {f4 + high + edge} 0
+ {f5} 0 {f5 + edge} {vdd} {f5 + high} {vdd} {f5 + high + edge} 0
+ {f6} 0 {f6 + edge} {vdd} {f6 + 3n} {vdd} {f6 + 3n + edge} 0
+ {f7} 0 {f7 + edge} {vdd} {f7 + high} {vdd} {f7 + high + edge} 0)
Vclr_in clr_in 0 pwl(0 {vdd} {clr_off} {vdd} {clr_off + edge} 0 {clr_on} 0 {clr_on + edge} {vdd}
+ {clr_off2} {vdd} {clr_off2 + edge} 0)
Xref_a ref_in ref_mid vdd_bench 0 source_inverter
Xref_b ref_mid ref vdd_bench 0 source_inverter
Xfb_a fb_in fb_mid vdd_bench 0 source_inverter
Xfb_b fb_mid fb vdd_bench 0 source_inverter
Xclr_a clr_in clr_mid vdd_bench 0 source_inverter
Xclr_b clr_mid clr vdd_bench 0 source_inverter
Cw_ref ref 0 10f
Cw_fb fb 0 6f
Cw_clr clr 0 4f

Xpfd ref fb clr up upb dn dnb vdd 0 pfd
Xload_up up vdd 0 pump_input
Xload_upb upb vdd 0 pump_input
Xload_dn dn vdd 0 pump_input
Xload_dnb dnb vdd 0 pump_input
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f

.option method=trap
.control
set num_threads=1
.endc
.tran 2p 44n 0 5p

* outputs while cleared
.meas tran clear_delay trig v(clr) val='vdd/2' td=30.5n rise=1 targ v(up) val='vdd/2' td=30.5n fall=1
.meas tran clear_delay_ps param='clear_delay*1e12'
.meas tran clr_up_max_v max v(up) from=0.2n to=12.9n
.meas tran clr_dn_max_v max v(dn) from=0.2n to=12.9n
.meas tran clr_late_up_max_v max v(up) from=32.2n to=34n
.meas tran clr_late_dn_max_v max v(dn) from=32.2n to=34n
.meas tran release_up_max_v max v(up) from=13n to=14.9n
.meas tran release_dn_max_v max v(dn) from=13n to=14.9n
.meas tran rearm_up_max_v max v(up) from=34n to=39.9n
.meas tran rearm_dn_max_v max v(dn) from=34n to=39.9n

* reset pulse: time the internal reset net stays low
.meas tran reset_zero trig v(xpfd.rst) val='vdd/2' td=14n fall=1 targ v(xpfd.rst) val='vdd/2' td=14n rise=1
.meas tran reset_ref_early trig v(xpfd.rst) val='vdd/2' td=19n fall=1 targ v(xpfd.rst) val='vdd/2' td=19n rise=1
.meas tran reset_fb_early trig v(xpfd.rst) val='vdd/2' td=24n fall=1 targ v(xpfd.rst) val='vdd/2' td=24n rise=1
.meas tran reset_rearmed trig v(xpfd.rst) val='vdd/2' td=39n fall=1 targ v(xpfd.rst) val='vdd/2' td=39n rise=1
.meas tran reset_zero_ps param='reset_zero*1e12'
.meas tran reset_ref_early_ps param='reset_ref_early*1e12'
.meas tran reset_fb_early_ps param='reset_fb_early*1e12'
.meas tran reset_rearmed_ps param='reset_rearmed*1e12'

* output pulses at zero skew and on the late side, as the pump sees them
.meas tran up_zero trig v(up) val='vdd/2' td=14n rise=1 targ v(up) val='vdd/2' td=14n fall=1
.meas tran dn_zero trig v(dn) val='vdd/2' td=14n rise=1 targ v(dn) val='vdd/2' td=14n fall=1
.meas tran dn_late trig v(dn) val='vdd/2' td=19n rise=1 targ v(dn) val='vdd/2' td=19n fall=1
.meas tran up_late trig v(up) val='vdd/2' td=24n rise=1 targ v(up) val='vdd/2' td=24n fall=1
.meas tran up_zero_ps param='up_zero*1e12'
.meas tran dn_zero_ps param='dn_zero*1e12'
.meas tran dn_late_ps param='dn_late*1e12'
.meas tran up_late_ps param='up_late*1e12'
.end
