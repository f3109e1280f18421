* PHY strobe load on one phase: four strobe-driver inputs and the route to them
.subckt strobe_load in vdd vss
* strobe-driver input inverters, Wn 2 um, Wp 4 um at minimum length
XMn1 o1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 o2 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn3 o3 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 o3 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn4 o4 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp4 o4 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* route to the four drivers, estimated
Cw_route in vss 100f
* each driver output sees its own short stub
Cw_o1 o1 vss 5f
Cw_o2 o2 vss 5f
Cw_o3 o3 vss 5f
Cw_o4 o4 vss 5f
.ends strobe_load
