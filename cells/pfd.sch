v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p320 lab=ref}
C {ipin.sym} -200 -160 0 0 {name=p321 lab=fb}
C {ipin.sym} -360 -160 0 0 {name=p328 lab=clr}
C {opin.sym} -200 -120 0 0 {name=p322 lab=up}
C {opin.sym} -200 -80 0 0 {name=p323 lab=upb}
C {opin.sym} -200 -40 0 0 {name=p324 lab=dn}
C {opin.sym} -200 0 0 0 {name=p325 lab=dnb}
C {iopin.sym} -200 40 0 0 {name=p326 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p327 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPI1 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 180 -170 2 0 {name=l3 sig_type=std_logic lab=rin}
C {lab_pin.sym} 180 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {inputs enter inverted, so the NAND core is falling-edge} 120 -156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MNI1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 2 0 {name=l5 sig_type=std_logic lab=rin}
C {lab_pin.sym} 400 -200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=MPI2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 -170 2 0 {name=l11 sig_type=std_logic lab=fin}
C {lab_pin.sym} 700 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MNI2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 2 0 {name=l13 sig_type=std_logic lab=fin}
C {lab_pin.sym} 920 -200 0 0 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 960 -170 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPG11 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l18 sig_type=std_logic lab=rin}
C {lab_pin.sym} 180 30 2 0 {name=l19 sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {NAND Wn 0.84: two-high stack} 120 44 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPG12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l22 sig_type=std_logic lab=ub}
C {lab_pin.sym} 440 30 2 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MNG11 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 660 0 0 0 {name=l26 sig_type=std_logic lab=rin}
C {lab_pin.sym} 700 30 2 0 {name=l27 sig_type=std_logic lab=g1_s1}
C {lab_pin.sym} 700 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNG12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 2 0 {name=l29 sig_type=std_logic lab=g1_s1}
C {lab_pin.sym} 920 0 0 0 {name=l30 sig_type=std_logic lab=ub}
C {lab_pin.sym} 960 30 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPG21 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 30 2 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MPG22 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 0 0 0 {name=l38 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1480 30 2 0 {name=l39 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MNG21 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -30 2 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 0 0 0 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1740 30 2 0 {name=l43 sig_type=std_logic lab=g2_s1}
C {lab_pin.sym} 1740 0 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=MNG22 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -30 2 0 {name=l45 sig_type=std_logic lab=g2_s1}
C {lab_pin.sym} 1960 0 0 0 {name=l46 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2000 30 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=MPG31 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 200 0 0 {name=l50 sig_type=std_logic lab=x2}
C {lab_pin.sym} 180 230 2 0 {name=l51 sig_type=std_logic lab=x3}
C {lab_pin.sym} 180 200 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MPG32 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 230 2 0 {name=l55 sig_type=std_logic lab=x3}
C {lab_pin.sym} 440 200 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MNG31 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 170 2 0 {name=l57 sig_type=std_logic lab=x3}
C {lab_pin.sym} 660 200 0 0 {name=l58 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 230 2 0 {name=l59 sig_type=std_logic lab=g3_s1}
C {lab_pin.sym} 700 200 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MNG32 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 2 0 {name=l61 sig_type=std_logic lab=g3_s1}
C {lab_pin.sym} 920 200 0 0 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} 960 230 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 200 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPG41 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 230 2 0 {name=l67 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1220 200 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {NAND3 Wn 1.26} 1160 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPG42 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l70 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 230 2 0 {name=l71 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1480 200 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=MPG43 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 170 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1740 230 2 0 {name=l75 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1740 200 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 200 0 0 {name=MNG41 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 170 2 0 {name=l77 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1960 200 0 0 {name=l78 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2000 230 2 0 {name=l79 sig_type=std_logic lab=g4_s1}
C {lab_pin.sym} 2000 200 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=MNG42 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 2 0 {name=l81 sig_type=std_logic lab=g4_s1}
C {lab_pin.sym} 140 400 0 0 {name=l82 sig_type=std_logic lab=x2}
C {lab_pin.sym} 180 430 2 0 {name=l83 sig_type=std_logic lab=g4_s2}
C {lab_pin.sym} 180 400 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MNG43 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 2 0 {name=l85 sig_type=std_logic lab=g4_s2}
C {lab_pin.sym} 400 400 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 430 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=MPG51 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 600 0 0 {name=l90 sig_type=std_logic lab=fin}
C {lab_pin.sym} 180 630 2 0 {name=l91 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 600 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MPG52 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 600 0 0 {name=l94 sig_type=std_logic lab=db}
C {lab_pin.sym} 440 630 2 0 {name=l95 sig_type=std_logic lab=y1}
C {lab_pin.sym} 440 600 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MNG51 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 570 2 0 {name=l97 sig_type=std_logic lab=y1}
C {lab_pin.sym} 660 600 0 0 {name=l98 sig_type=std_logic lab=fin}
C {lab_pin.sym} 700 630 2 0 {name=l99 sig_type=std_logic lab=g5_s1}
C {lab_pin.sym} 700 600 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=MNG52 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 570 2 0 {name=l101 sig_type=std_logic lab=g5_s1}
C {lab_pin.sym} 920 600 0 0 {name=l102 sig_type=std_logic lab=db}
C {lab_pin.sym} 960 630 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 600 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPG61 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l106 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 630 2 0 {name=l107 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1220 600 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 600 0 0 {name=MPG62 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 570 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 600 0 0 {name=l110 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1480 630 2 0 {name=l111 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1480 600 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 600 0 0 {name=MNG61 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 570 2 0 {name=l113 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1700 600 0 0 {name=l114 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1740 630 2 0 {name=l115 sig_type=std_logic lab=g6_s1}
C {lab_pin.sym} 1740 600 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 600 0 0 {name=MNG62 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 570 2 0 {name=l117 sig_type=std_logic lab=g6_s1}
C {lab_pin.sym} 1960 600 0 0 {name=l118 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2000 630 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 600 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 800 0 0 {name=MPG71 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 800 0 0 {name=l122 sig_type=std_logic lab=y2}
C {lab_pin.sym} 180 830 2 0 {name=l123 sig_type=std_logic lab=y3}
C {lab_pin.sym} 180 800 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPG72 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 830 2 0 {name=l127 sig_type=std_logic lab=y3}
C {lab_pin.sym} 440 800 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 800 0 0 {name=MNG71 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 770 2 0 {name=l129 sig_type=std_logic lab=y3}
C {lab_pin.sym} 660 800 0 0 {name=l130 sig_type=std_logic lab=y2}
C {lab_pin.sym} 700 830 2 0 {name=l131 sig_type=std_logic lab=g7_s1}
C {lab_pin.sym} 700 800 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MNG72 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 770 2 0 {name=l133 sig_type=std_logic lab=g7_s1}
C {lab_pin.sym} 920 800 0 0 {name=l134 sig_type=std_logic lab=rst}
C {lab_pin.sym} 960 830 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 800 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPG81 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l138 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 830 2 0 {name=l139 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 800 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=MPG82 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 800 0 0 {name=l142 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1480 830 2 0 {name=l143 sig_type=std_logic lab=db}
C {lab_pin.sym} 1480 800 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 800 0 0 {name=MPG83 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 770 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 800 0 0 {name=l146 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1740 830 2 0 {name=l147 sig_type=std_logic lab=db}
C {lab_pin.sym} 1740 800 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 800 0 0 {name=MNG81 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 770 2 0 {name=l149 sig_type=std_logic lab=db}
C {lab_pin.sym} 1960 800 0 0 {name=l150 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2000 830 2 0 {name=l151 sig_type=std_logic lab=g8_s1}
C {lab_pin.sym} 2000 800 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1000 0 0 {name=MNG82 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 970 2 0 {name=l153 sig_type=std_logic lab=g8_s1}
C {lab_pin.sym} 140 1000 0 0 {name=l154 sig_type=std_logic lab=y2}
C {lab_pin.sym} 180 1030 2 0 {name=l155 sig_type=std_logic lab=g8_s2}
C {lab_pin.sym} 180 1000 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MNG83 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 2 0 {name=l157 sig_type=std_logic lab=g8_s2}
C {lab_pin.sym} 400 1000 0 0 {name=l158 sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 1030 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 2 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 1200 0 0 {name=MPG91 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1170 2 0 {name=l161 sig_type=std_logic lab=rs_p}
C {lab_pin.sym} 140 1200 0 0 {name=l162 sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 1230 2 0 {name=l163 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 180 1200 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {two stacks in swapped order, so a late ref and a late fb see the same delay} 120 1244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MPG92 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 2 0 {name=l165 sig_type=std_logic lab=rs_p}
C {lab_pin.sym} 400 1200 0 0 {name=l166 sig_type=std_logic lab=y1}
C {lab_pin.sym} 440 1230 2 0 {name=l167 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 440 1200 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 1200 0 0 {name=MPG93 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 2 0 {name=l169 sig_type=std_logic lab=rs_p}
C {lab_pin.sym} 660 1200 0 0 {name=l170 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 1230 2 0 {name=l171 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 700 1200 2 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 1200 0 0 {name=MPG94 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1170 2 0 {name=l173 sig_type=std_logic lab=rs_p}
C {lab_pin.sym} 920 1200 0 0 {name=l174 sig_type=std_logic lab=y2}
C {lab_pin.sym} 960 1230 2 0 {name=l175 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 960 1200 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNG9a1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 2 0 {name=l177 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1180 1200 0 0 {name=l178 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 1230 2 0 {name=l179 sig_type=std_logic lab=g9a_s1}
C {lab_pin.sym} 1220 1200 2 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=MNG9a2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1170 2 0 {name=l181 sig_type=std_logic lab=g9a_s1}
C {lab_pin.sym} 1440 1200 0 0 {name=l182 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1480 1230 2 0 {name=l183 sig_type=std_logic lab=g9a_s2}
C {lab_pin.sym} 1480 1200 2 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1200 0 0 {name=MNG9a3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1170 2 0 {name=l185 sig_type=std_logic lab=g9a_s2}
C {lab_pin.sym} 1700 1200 0 0 {name=l186 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1740 1230 2 0 {name=l187 sig_type=std_logic lab=g9a_s3}
C {lab_pin.sym} 1740 1200 2 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1200 0 0 {name=MNG9a4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1170 2 0 {name=l189 sig_type=std_logic lab=g9a_s3}
C {lab_pin.sym} 1960 1200 0 0 {name=l190 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2000 1230 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1200 2 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1400 0 0 {name=MNG9b1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1370 2 0 {name=l193 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 140 1400 0 0 {name=l194 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 1430 2 0 {name=l195 sig_type=std_logic lab=g9b_s1}
C {lab_pin.sym} 180 1400 2 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MNG9b2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1370 2 0 {name=l197 sig_type=std_logic lab=g9b_s1}
C {lab_pin.sym} 400 1400 0 0 {name=l198 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 1430 2 0 {name=l199 sig_type=std_logic lab=g9b_s2}
C {lab_pin.sym} 440 1400 2 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1400 0 0 {name=MNG9b3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1370 2 0 {name=l201 sig_type=std_logic lab=g9b_s2}
C {lab_pin.sym} 660 1400 0 0 {name=l202 sig_type=std_logic lab=y2}
C {lab_pin.sym} 700 1430 2 0 {name=l203 sig_type=std_logic lab=g9b_s3}
C {lab_pin.sym} 700 1400 2 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 1400 0 0 {name=MNG9b4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1370 2 0 {name=l205 sig_type=std_logic lab=g9b_s3}
C {lab_pin.sym} 920 1400 0 0 {name=l206 sig_type=std_logic lab=x2}
C {lab_pin.sym} 960 1430 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1400 2 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=Rdel W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 2 0 {name=l209 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1200 1430 2 0 {name=l210 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 1180 1400 0 0 {name=l211 sig_type=std_logic lab=vss}
T {about 6.4 kOhm, the corner-free part of the reset delay} 1160 1444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1400 0 0 {name=MPD1 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1370 2 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1400 0 0 {name=l213 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 1480 1430 2 0 {name=l214 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1480 1400 2 0 {name=l215 sig_type=std_logic lab=vdd}
T {restores the RC edge} 1420 1444 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1400 0 0 {name=MND1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1370 2 0 {name=l216 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1700 1400 0 0 {name=l217 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 1740 1430 2 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1400 2 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1400 0 0 {name=MPD2 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1370 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 1400 0 0 {name=l221 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 2000 1430 2 0 {name=l222 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2000 1400 2 0 {name=l223 sig_type=std_logic lab=vdd}
T {drives four NAND inputs} 1940 1444 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1600 0 0 {name=MND2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1570 2 0 {name=l224 sig_type=std_logic lab=rst}
C {lab_pin.sym} 140 1600 0 0 {name=l225 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 180 1630 2 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1600 2 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 1800 0 0 {name=MPBU1 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1770 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1800 0 0 {name=l229 sig_type=std_logic lab=ub}
C {lab_pin.sym} 180 1830 2 0 {name=l230 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 180 1800 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MNBU1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 2 0 {name=l232 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 400 1800 0 0 {name=l233 sig_type=std_logic lab=ub}
C {lab_pin.sym} 440 1830 2 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 2 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1800 0 0 {name=MPBU2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1770 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1800 0 0 {name=l237 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 700 1830 2 0 {name=l238 sig_type=std_logic lab=uo2}
C {lab_pin.sym} 700 1800 2 0 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 1800 0 0 {name=MNBU2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1770 2 0 {name=l240 sig_type=std_logic lab=uo2}
C {lab_pin.sym} 920 1800 0 0 {name=l241 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 960 1830 2 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1800 2 0 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPBU3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l245 sig_type=std_logic lab=uo2}
C {lab_pin.sym} 1220 1830 2 0 {name=l246 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 1800 2 0 {name=l247 sig_type=std_logic lab=vdd}
T {drives the pump switch inverters} 1160 1844 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1800 0 0 {name=MNBU3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1770 2 0 {name=l248 sig_type=std_logic lab=up}
C {lab_pin.sym} 1440 1800 0 0 {name=l249 sig_type=std_logic lab=uo2}
C {lab_pin.sym} 1480 1830 2 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1800 2 0 {name=l251 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1800 0 0 {name=MNBU4 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1770 2 0 {name=l252 sig_type=std_logic lab=uo3}
C {lab_pin.sym} 1700 1800 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1830 2 0 {name=l254 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 1740 1800 2 0 {name=l255 sig_type=std_logic lab=vss}
T {pass gate matches one inverter delay} 1680 1844 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1800 0 0 {name=MPBU4 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1770 2 0 {name=l256 sig_type=std_logic lab=uo1}
C {lab_pin.sym} 1960 1800 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1830 2 0 {name=l258 sig_type=std_logic lab=uo3}
C {lab_pin.sym} 2000 1800 2 0 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 2000 0 0 {name=MPBU5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1970 2 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2000 0 0 {name=l261 sig_type=std_logic lab=uo3}
C {lab_pin.sym} 180 2030 2 0 {name=l262 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 2000 2 0 {name=l263 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2000 0 0 {name=MNBU5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1970 2 0 {name=l264 sig_type=std_logic lab=upb}
C {lab_pin.sym} 400 2000 0 0 {name=l265 sig_type=std_logic lab=uo3}
C {lab_pin.sym} 440 2030 2 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2000 2 0 {name=l267 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 2200 0 0 {name=MPBD1 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2170 2 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2200 0 0 {name=l269 sig_type=std_logic lab=db}
C {lab_pin.sym} 180 2230 2 0 {name=l270 sig_type=std_logic lab=do1}
C {lab_pin.sym} 180 2200 2 0 {name=l271 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MNBD1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 2 0 {name=l272 sig_type=std_logic lab=do1}
C {lab_pin.sym} 400 2200 0 0 {name=l273 sig_type=std_logic lab=db}
C {lab_pin.sym} 440 2230 2 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2200 2 0 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 2200 0 0 {name=MPBD2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2170 2 0 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2200 0 0 {name=l277 sig_type=std_logic lab=do1}
C {lab_pin.sym} 700 2230 2 0 {name=l278 sig_type=std_logic lab=do2}
C {lab_pin.sym} 700 2200 2 0 {name=l279 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 2200 0 0 {name=MNBD2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2170 2 0 {name=l280 sig_type=std_logic lab=do2}
C {lab_pin.sym} 920 2200 0 0 {name=l281 sig_type=std_logic lab=do1}
C {lab_pin.sym} 960 2230 2 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 2200 2 0 {name=l283 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MPBD3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 2 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l285 sig_type=std_logic lab=do2}
C {lab_pin.sym} 1220 2230 2 0 {name=l286 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 2200 2 0 {name=l287 sig_type=std_logic lab=vdd}
T {drives the pump switch inverters} 1160 2244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2200 0 0 {name=MNBD3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2170 2 0 {name=l288 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 2200 0 0 {name=l289 sig_type=std_logic lab=do2}
C {lab_pin.sym} 1480 2230 2 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2200 2 0 {name=l291 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 2200 0 0 {name=MNBD4 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 2170 2 0 {name=l292 sig_type=std_logic lab=do3}
C {lab_pin.sym} 1700 2200 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 2230 2 0 {name=l294 sig_type=std_logic lab=do1}
C {lab_pin.sym} 1740 2200 2 0 {name=l295 sig_type=std_logic lab=vss}
T {pass gate matches one inverter delay} 1680 2244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2200 0 0 {name=MPBD4 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 2170 2 0 {name=l296 sig_type=std_logic lab=do1}
C {lab_pin.sym} 1960 2200 0 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 2230 2 0 {name=l298 sig_type=std_logic lab=do3}
C {lab_pin.sym} 2000 2200 2 0 {name=l299 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 2400 0 0 {name=MPBD5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2370 2 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2400 0 0 {name=l301 sig_type=std_logic lab=do3}
C {lab_pin.sym} 180 2430 2 0 {name=l302 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 2400 2 0 {name=l303 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=MNBD5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 2 0 {name=l304 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 400 2400 0 0 {name=l305 sig_type=std_logic lab=do3}
C {lab_pin.sym} 440 2430 2 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2400 2 0 {name=l307 sig_type=std_logic lab=vss}
C {capa.sym} 160 2600 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 2570 2 0 {name=l308 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 160 2630 2 0 {name=l309 sig_type=std_logic lab=vss}
T {10 um route} 120 2644 0 0 0.16 0.16 {}
C {capa.sym} 420 2600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2570 2 0 {name=l310 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 2630 2 0 {name=l311 sig_type=std_logic lab=vss}
T {10 um route} 380 2644 0 0 0.16 0.16 {}
C {capa.sym} 680 2600 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 2570 2 0 {name=l312 sig_type=std_logic lab=up}
C {lab_pin.sym} 680 2630 2 0 {name=l313 sig_type=std_logic lab=vss}
T {10 um route} 640 2644 0 0 0.16 0.16 {}
C {capa.sym} 940 2600 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 2570 2 0 {name=l314 sig_type=std_logic lab=upb}
C {lab_pin.sym} 940 2630 2 0 {name=l315 sig_type=std_logic lab=vss}
T {10 um route} 900 2644 0 0 0.16 0.16 {}
C {capa.sym} 1200 2600 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2570 2 0 {name=l316 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1200 2630 2 0 {name=l317 sig_type=std_logic lab=vss}
T {10 um route} 1160 2644 0 0 0.16 0.16 {}
C {capa.sym} 1460 2600 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 2570 2 0 {name=l318 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1460 2630 2 0 {name=l319 sig_type=std_logic lab=vss}
T {10 um route} 1420 2644 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 2800 0 0 {name=MPI3 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2770 2 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2800 0 0 {name=l409 sig_type=std_logic lab=clr}
C {lab_pin.sym} 180 2830 2 0 {name=l410 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 180 2800 2 0 {name=l411 sig_type=std_logic lab=vdd}
T {clr enters inverted like ref and fb} 120 2844 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2800 0 0 {name=MNI3 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2770 2 0 {name=l412 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 400 2800 0 0 {name=l413 sig_type=std_logic lab=clr}
C {lab_pin.sym} 440 2830 2 0 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2800 2 0 {name=l415 sig_type=std_logic lab=vss}
C {capa.sym} 680 2800 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 2770 2 0 {name=l420 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 680 2830 2 0 {name=l421 sig_type=std_logic lab=vss}
T {10 um route} 640 2844 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2800 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2770 2 0 {name=l430 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2800 0 0 {name=l431 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 960 2830 2 0 {name=l432 sig_type=std_logic lab=clri}
C {lab_pin.sym} 960 2800 2 0 {name=l433 sig_type=std_logic lab=vdd}
T {restores the clear's polarity} 900 2844 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 2 0 {name=l434 sig_type=std_logic lab=clri}
C {lab_pin.sym} 1180 2800 0 0 {name=l435 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1220 2830 2 0 {name=l436 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2800 2 0 {name=l437 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2800 0 0 {name=MPRC L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2770 2 0 {name=l438 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2800 0 0 {name=l439 sig_type=std_logic lab=clri}
C {lab_pin.sym} 1480 2830 2 0 {name=l440 sig_type=std_logic lab=rs_p}
C {lab_pin.sym} 1480 2800 2 0 {name=l441 sig_type=std_logic lab=vdd}
T {wide: in series with the NAND4 pull-ups, so it slows only the end of reset} 1420 2844 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 2800 0 0 {name=MNRC L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 2770 2 0 {name=l442 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1700 2800 0 0 {name=l443 sig_type=std_logic lab=clri}
C {lab_pin.sym} 1740 2830 2 0 {name=l444 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 2800 2 0 {name=l445 sig_type=std_logic lab=vss}
T {holds rs0 low while cleared, off the reset's start path} 1680 2844 0 0 0.16 0.16 {}
