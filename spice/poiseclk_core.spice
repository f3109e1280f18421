* poiseclk analog core: every block of the loop, joined as in the block diagram
* vp is brought out as an analog test port of the loop filter. The quantiser and the lock comparator
* sit on the PFD's inputs and outputs, and their bits go to the logic.
.subckt poiseclk_core ref en_bias en_ring en_pump pfd_clr band3 band2 band1 band0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sel1 sel0 rstb early fb vp cal trim5 trim4 trim3 trim2 trim1 trim0
+ seen first lapn5 lapn4 lapn3 lapn2 lapn1 lapn0 tap4 tap3 tap2 tap1 tap0 wide
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vdd_phy vss
Xbias en_bias ibias vcm vdd vss bias
Xpfd ref fb pfd_clr up upb dn dnb vdd vss pfd
Xpump up upb dn dnb ipump vp vcm en_pump vdd vss pump
Xbbpd ref fb fbb early vdd vss bbpd
Xdac code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ iband idac vdd vss dac
Xosc en_ring band3 band2 band1 band0 ibias iband idac vp ipump clk
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vdd_phy vss oscillator
Xfeedback clk sel1 sel0 rstb fb fbb vdd vss feedback_divider
Xtdc ref fb cal trim5 trim4 trim3 trim2 trim1 trim0
+ seen first lapn5 lapn4 lapn3 lapn2 lapn1 lapn0 tap4 tap3 tap2 tap1 tap0 vdd vss tdc
Xcmp up dn wide vdd vss lock_cmp

* estimated routes between the blocks
Cw_fb fb vss 6f
Cw_fbb fbb vss 6f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_pfd_clr pfd_clr vss 4f
Cw_vp vp vss 8f
Cw_idac idac vss 12f
Cw_iband iband vss 6f
Cw_ipump ipump vss 6f
Cw_ibias ibias vss 6f
Cw_vcm vcm vss 10f
Cw_wide wide vss 4f
Cw_cal cal vss 4f
.ends poiseclk_core
