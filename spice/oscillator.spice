* Ring with its phase buffers, the PHY's strobe loads and the divider's clock buffer
* The clock buffer hangs on p[0]. Seven equal buffers on the other nodes keep every ring node
* equally loaded; their outputs see the wire load plus the divider's input inverter (about 3 fF).
* The clock buffer is the lighter cell, because only the phase buffers need the matching.
.subckt oscillator en band3 band2 band1 band0 ibias iband idac vp ipump clk
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vdd_phy vss
Xring en band3 band2 band1 band0 ibias iband idac vp ipump r7 r6 r5 r4 r3 r2 r1 r0 vdd vss ring

* phase buffers to the strobe loads
Xbuf0 r0 ph0 vdd vss phase_buf
Xbuf1 r1 ph1 vdd vss phase_buf
Xbuf2 r2 ph2 vdd vss phase_buf
Xbuf3 r3 ph3 vdd vss phase_buf
Xbuf4 r4 ph4 vdd vss phase_buf
Xbuf5 r5 ph5 vdd vss phase_buf
Xbuf6 r6 ph6 vdd vss phase_buf
Xbuf7 r7 ph7 vdd vss phase_buf
Xload0 ph0 vdd_phy vss strobe_load
Xload1 ph1 vdd_phy vss strobe_load
Xload2 ph2 vdd_phy vss strobe_load
Xload3 ph3 vdd_phy vss strobe_load
Xload4 ph4 vdd_phy vss strobe_load
Xload5 ph5 vdd_phy vss strobe_load
Xload6 ph6 vdd_phy vss strobe_load
Xload7 ph7 vdd_phy vss strobe_load

* clock buffer and its dummies
Xclk0 r0 clk vdd vss clock_buf
Xclk1 r1 dummy1 vdd vss clock_buf
Xclk2 r2 dummy2 vdd vss clock_buf
Xclk3 r3 dummy3 vdd vss clock_buf
Xclk4 r4 dummy4 vdd vss clock_buf
Xclk5 r5 dummy5 vdd vss clock_buf
Xclk6 r6 dummy6 vdd vss clock_buf
Xclk7 r7 dummy7 vdd vss clock_buf
Cw_clk clk vss 10f
Cw_dummy1 dummy1 vss 13f
Cw_dummy2 dummy2 vss 13f
Cw_dummy3 dummy3 vss 13f
Cw_dummy4 dummy4 vss 13f
Cw_dummy5 dummy5 vss 13f
Cw_dummy6 dummy6 vss 13f
Cw_dummy7 dummy7 vss 13f

* ring node routes to the two buffers, 20 um each side
Cw_r0 r0 vss 4f
Cw_r1 r1 vss 4f
Cw_r2 r2 vss 4f
Cw_r3 r3 vss 4f
Cw_r4 r4 vss 4f
Cw_r5 r5 vss 4f
Cw_r6 r6 vss 4f
Cw_r7 r7 vss 4f
.ends oscillator
