v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=q}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {Wp 1.2: 2x Wn, edge into four clock gates} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNI L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Wn 0.6: small load on the ring node} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {1.5: series pair, A rises inside half a cycle} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MP2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 220 0 0 {name=l24 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 250 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 190 0 1 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 220 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {1.5: series pair} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MN1 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 540 190 0 1 {name=l31 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 540 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l33 sig_type=std_logic lab=vss}
T {0.6: single device} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MP3 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 220 0 0 {name=l36 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 800 250 0 1 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 800 190 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 220 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {0.8: precharge, kept weak to limit the output glitch} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MN2 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l45 sig_type=std_logic lab=vss}
T {1.2: fast discharge of b} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN3 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l48 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l51 sig_type=std_logic lab=vss}
T {1.2: fast discharge of b} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MP4 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l54 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l55 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {1.2: x drives feedback and two buffers} 1600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MN4 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l60 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l62 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l63 sig_type=std_logic lab=vss}
T {1.2: series pair} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN5 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 410 0 1 {name=l67 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 470 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l69 sig_type=std_logic lab=vss}
T {1.2: series pair} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 660 0 0 {name=l72 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {2x Wn} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 660 0 0 {name=l78 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 690 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 660 0 1 {name=l81 sig_type=std_logic lab=vss}
T {min W: light load on x} 300 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MPB2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 660 0 0 {name=l84 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 540 690 0 1 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 630 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 660 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {2x Wn} 560 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MNB2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 660 0 0 {name=l90 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 630 0 1 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 800 690 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 660 0 1 {name=l93 sig_type=std_logic lab=vss}
T {1.0: drives the counter's input} 820 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MPB3 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l96 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {2x Wn} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MNB3 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l102 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l103 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l105 sig_type=std_logic lab=vss}
T {0.6: qb has only its route} 1340 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 880 0 0 {name=Cw_ck m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 0 850 0 0 {name=l108 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 0 910 0 0 {name=l109 sig_type=std_logic lab=vss}
T {10 um met1} 20 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 880 0 0 {name=Cw_a m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 260 850 0 0 {name=l112 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 260 910 0 0 {name=l113 sig_type=std_logic lab=vss}
T {10 um met1} 280 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 880 0 0 {name=Cw_b m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 520 850 0 0 {name=l116 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 910 0 0 {name=l117 sig_type=std_logic lab=vss}
T {10 um met1} 540 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 880 0 0 {name=Cw_x m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 780 850 0 0 {name=l120 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 910 0 0 {name=l121 sig_type=std_logic lab=vss}
T {10 um met1} 800 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 880 0 0 {name=Cw_xb m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l124 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1040 910 0 0 {name=l125 sig_type=std_logic lab=vss}
T {10 um met1} 1060 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 880 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l128 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l129 sig_type=std_logic lab=vss}
T {10 um met1} 1320 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 880 0 0 {name=Cw_qb m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1560 850 0 0 {name=l132 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1560 910 0 0 {name=l133 sig_type=std_logic lab=vss}
T {10 um met1} 1580 870 0 0 0.2 0.2 {}
