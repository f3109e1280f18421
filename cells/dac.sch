v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=code[11]}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=code[10]}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=code[9]}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=code[8]}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=code[7]}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code[6]}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=code[5]}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=code[4]}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=code[3]}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=code[2]}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=code[1]}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=code[0]}
C {devices/iopin.sym} -400 80 0 0 {name=p13 lab=iref}
C {devices/iopin.sym} -400 120 0 0 {name=p14 lab=iout}
C {devices/iopin.sym} -400 160 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=bit0_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=bit0_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=bit0_b}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=bit0_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=bit1_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=bit1_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=bit1_b}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=bit1_b}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l33 sig_type=std_logic lab=bit2_b}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 sig_type=std_logic lab=bit2_b}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l41 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 sig_type=std_logic lab=bit2_b}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l45 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l46 sig_type=std_logic lab=bit2_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l49 sig_type=std_logic lab=bit3_b}
C {devices/lab_pin.sym} 220 240 0 0 {name=l50 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 260 210 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 240 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l53 sig_type=std_logic lab=bit3_b}
C {devices/lab_pin.sym} 460 240 0 0 {name=l54 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 500 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l57 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 700 240 0 0 {name=l58 sig_type=std_logic lab=bit3_b}
C {devices/lab_pin.sym} 740 210 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 240 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l61 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 940 240 0 0 {name=l62 sig_type=std_logic lab=bit3_b}
C {devices/lab_pin.sym} 980 270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l65 sig_type=std_logic lab=bit4_b}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l66 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l69 sig_type=std_logic lab=bit4_b}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l70 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MBP4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l73 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l74 sig_type=std_logic lab=bit4_b}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l77 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l78 sig_type=std_logic lab=bit4_b}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 240 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l81 sig_type=std_logic lab=bit5_b}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l82 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l85 sig_type=std_logic lab=bit5_b}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l86 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MBP5 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l89 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} -20 480 0 0 {name=l90 sig_type=std_logic lab=bit5_b}
C {devices/lab_pin.sym} 20 450 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MBN5 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l93 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 220 480 0 0 {name=l94 sig_type=std_logic lab=bit5_b}
C {devices/lab_pin.sym} 260 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=MIP6 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 510 0 0 {name=l97 sig_type=std_logic lab=bit6_b}
C {devices/lab_pin.sym} 460 480 0 0 {name=l98 sig_type=std_logic lab=code[6]}
C {devices/lab_pin.sym} 500 450 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l101 sig_type=std_logic lab=bit6_b}
C {devices/lab_pin.sym} 700 480 0 0 {name=l102 sig_type=std_logic lab=code[6]}
C {devices/lab_pin.sym} 740 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MBP6 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 510 0 0 {name=l105 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 940 480 0 0 {name=l106 sig_type=std_logic lab=bit6_b}
C {devices/lab_pin.sym} 980 450 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 480 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MBN6 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l109 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l110 sig_type=std_logic lab=bit6_b}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=MIP7 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l113 sig_type=std_logic lab=bit7_b}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l114 sig_type=std_logic lab=code[7]}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MIN7 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l117 sig_type=std_logic lab=bit7_b}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l118 sig_type=std_logic lab=code[7]}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 480 0 0 {name=MBP7 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l121 sig_type=std_logic lab=bit7}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l122 sig_type=std_logic lab=bit7_b}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MBN7 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l125 sig_type=std_logic lab=bit7}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l126 sig_type=std_logic lab=bit7_b}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=MIP8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l129 sig_type=std_logic lab=bit8_b}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l130 sig_type=std_logic lab=code[8]}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MIN8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l133 sig_type=std_logic lab=bit8_b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l134 sig_type=std_logic lab=code[8]}
C {devices/lab_pin.sym} 20 750 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 720 0 0 {name=MBP8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 750 0 0 {name=l137 sig_type=std_logic lab=bit8}
C {devices/lab_pin.sym} 220 720 0 0 {name=l138 sig_type=std_logic lab=bit8_b}
C {devices/lab_pin.sym} 260 690 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 720 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=MBN8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l141 sig_type=std_logic lab=bit8}
C {devices/lab_pin.sym} 460 720 0 0 {name=l142 sig_type=std_logic lab=bit8_b}
C {devices/lab_pin.sym} 500 750 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 720 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MIP9 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 0 {name=l145 sig_type=std_logic lab=bit9_b}
C {devices/lab_pin.sym} 700 720 0 0 {name=l146 sig_type=std_logic lab=code[9]}
C {devices/lab_pin.sym} 740 690 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 720 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=MIN9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 0 {name=l149 sig_type=std_logic lab=bit9_b}
C {devices/lab_pin.sym} 940 720 0 0 {name=l150 sig_type=std_logic lab=code[9]}
C {devices/lab_pin.sym} 980 750 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 720 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MBP9 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l153 sig_type=std_logic lab=bit9}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l154 sig_type=std_logic lab=bit9_b}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MBN9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l157 sig_type=std_logic lab=bit9}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l158 sig_type=std_logic lab=bit9_b}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=MIP10 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l161 sig_type=std_logic lab=bit10_b}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l162 sig_type=std_logic lab=code[10]}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 720 0 0 {name=MIN10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l165 sig_type=std_logic lab=bit10_b}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l166 sig_type=std_logic lab=code[10]}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 720 0 0 {name=MBP10 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l169 sig_type=std_logic lab=bit10}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l170 sig_type=std_logic lab=bit10_b}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MBN10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l173 sig_type=std_logic lab=bit10}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l174 sig_type=std_logic lab=bit10_b}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MIP11 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l177 sig_type=std_logic lab=bit11_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l178 sig_type=std_logic lab=code[11]}
C {devices/lab_pin.sym} 20 930 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 960 0 0 {name=MIN11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 930 0 0 {name=l181 sig_type=std_logic lab=bit11_b}
C {devices/lab_pin.sym} 220 960 0 0 {name=l182 sig_type=std_logic lab=code[11]}
C {devices/lab_pin.sym} 260 990 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 960 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 960 0 0 {name=MBP11 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 990 0 0 {name=l185 sig_type=std_logic lab=bit11}
C {devices/lab_pin.sym} 460 960 0 0 {name=l186 sig_type=std_logic lab=bit11_b}
C {devices/lab_pin.sym} 500 930 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=MBN11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l189 sig_type=std_logic lab=bit11}
C {devices/lab_pin.sym} 700 960 0 0 {name=l190 sig_type=std_logic lab=bit11_b}
C {devices/lab_pin.sym} 740 990 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 960 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MREF L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=435 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 0 {name=l193 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 940 960 0 0 {name=l194 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 980 990 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 960 0 0 {name=l196 sig_type=std_logic lab=vss}
T {435 atoms, not 425: the tails sit 0.4 V above the diode, so 510 atoms give 1.2 x iref} 1000 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MS4 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l197 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l198 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l200 sig_type=std_logic lab=vss}
T {L 4: matching} 1240 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=MON4 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l201 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l202 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l203 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l204 sig_type=std_logic lab=vss}
T {switches scale with the bit to keep every tail at one voltage} 1480 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MOFF4 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l206 sig_type=std_logic lab=bit4_b}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l207 sig_type=std_logic lab=tail4}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l208 sig_type=std_logic lab=vss}
T {steered to vdd when off, so the source never collapses} 1720 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 960 0 0 {name=MS5 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 930 0 0 {name=l209 sig_type=std_logic lab=tail5}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l210 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1940 990 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 960 0 0 {name=MON5 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l213 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2140 960 0 0 {name=l214 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 2180 990 0 0 {name=l215 sig_type=std_logic lab=tail5}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MOFF5 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l218 sig_type=std_logic lab=bit5_b}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l219 sig_type=std_logic lab=tail5}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MS6 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l221 sig_type=std_logic lab=tail6}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l222 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=MON6 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l225 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l226 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l227 sig_type=std_logic lab=tail6}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=MOFF6 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l230 sig_type=std_logic lab=bit6_b}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l231 sig_type=std_logic lab=tail6}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MS7 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l233 sig_type=std_logic lab=tail7}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l234 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MON7 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l237 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l238 sig_type=std_logic lab=bit7}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l239 sig_type=std_logic lab=tail7}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MOFF7 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l242 sig_type=std_logic lab=bit7_b}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l243 sig_type=std_logic lab=tail7}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MS8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l245 sig_type=std_logic lab=tail8}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l246 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MON8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l249 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l250 sig_type=std_logic lab=bit8}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l251 sig_type=std_logic lab=tail8}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MOFF8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l254 sig_type=std_logic lab=bit8_b}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l255 sig_type=std_logic lab=tail8}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1200 0 0 {name=MS9 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 0 {name=l257 sig_type=std_logic lab=tail9}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l258 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2180 1230 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MON9 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l261 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l262 sig_type=std_logic lab=bit9}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l263 sig_type=std_logic lab=tail9}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MOFF9 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l266 sig_type=std_logic lab=bit9_b}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l267 sig_type=std_logic lab=tail9}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1440 0 0 {name=MS10 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=128 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1410 0 0 {name=l269 sig_type=std_logic lab=tail10}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l270 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1440 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1440 0 0 {name=MON10 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1410 0 0 {name=l273 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 460 1440 0 0 {name=l274 sig_type=std_logic lab=bit10}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l275 sig_type=std_logic lab=tail10}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1440 0 0 {name=MOFF10 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1410 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l278 sig_type=std_logic lab=bit10_b}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l279 sig_type=std_logic lab=tail10}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1440 0 0 {name=MS11 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=256 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l281 sig_type=std_logic lab=tail11}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l282 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MON11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=128 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l285 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l286 sig_type=std_logic lab=bit11}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l287 sig_type=std_logic lab=tail11}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=MOFF11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=128 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1410 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l290 sig_type=std_logic lab=bit11_b}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l291 sig_type=std_logic lab=tail11}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=MFL L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1410 0 0 {name=l293 sig_type=std_logic lab=fine_p}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l294 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1440 0 0 {name=l296 sig_type=std_logic lab=vss}
T {one main LSB} 1720 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1440 0 0 {name=MFPD L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1470 0 0 {name=l297 sig_type=std_logic lab=fine_p}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l298 sig_type=std_logic lab=fine_p}
C {devices/lab_pin.sym} 1940 1410 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1440 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1440 0 0 {name=MFPM L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1470 0 0 {name=l301 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 2140 1440 0 0 {name=l302 sig_type=std_logic lab=fine_p}
C {devices/lab_pin.sym} 2180 1410 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1440 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=MFD L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 0 {name=l305 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l306 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1440 0 0 {name=l308 sig_type=std_logic lab=vss}
T {14 atoms: fine LSB near 1/14 of a main LSB} 2440 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MS0 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l309 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l310 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1680 0 0 {name=MON0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1650 0 0 {name=l313 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l314 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 260 1710 0 0 {name=l315 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 260 1680 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1680 0 0 {name=MOFF0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l318 sig_type=std_logic lab=bit0_b}
C {devices/lab_pin.sym} 500 1710 0 0 {name=l319 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1680 0 0 {name=MS1 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l321 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l322 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1680 0 0 {name=MON1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l325 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l326 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l327 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l330 sig_type=std_logic lab=bit1_b}
C {devices/lab_pin.sym} 1220 1710 0 0 {name=l331 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1680 0 0 {name=MS2 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l333 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l334 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1680 0 0 {name=MON2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1650 0 0 {name=l337 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l338 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 1700 1710 0 0 {name=l339 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1700 1680 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1680 0 0 {name=MOFF2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1650 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l342 sig_type=std_logic lab=bit2_b}
C {devices/lab_pin.sym} 1940 1710 0 0 {name=l343 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1680 0 0 {name=MS3 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1650 0 0 {name=l345 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 2140 1680 0 0 {name=l346 sig_type=std_logic lab=fine_n}
C {devices/lab_pin.sym} 2180 1710 0 0 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1680 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1680 0 0 {name=MON3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1650 0 0 {name=l349 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 1680 0 0 {name=l350 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 2420 1710 0 0 {name=l351 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 2420 1680 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MOFF3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l354 sig_type=std_logic lab=bit3_b}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l355 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l356 sig_type=std_logic lab=vss}
