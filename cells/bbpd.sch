v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p167 lab=ref}
C {ipin.sym} -200 -160 0 0 {name=p168 lab=fb}
C {ipin.sym} -200 -120 0 0 {name=p169 lab=fbb}
C {opin.sym} -200 -80 0 0 {name=p170 lab=early}
C {iopin.sym} -200 -40 0 0 {name=p171 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPR1 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 180 -170 2 0 {name=l3 sig_type=std_logic lab=refb}
C {lab_pin.sym} 180 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {two stages on every input, so clock and data paths match} 120 -156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MNR1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 2 0 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} 400 -200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=MPR2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 700 -170 2 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {sharp clock edge into tail and precharge gates} 640 -156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MNR2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 2 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -200 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 960 -170 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPF1 L=0.44 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 -170 2 0 {name=l19 sig_type=std_logic lab=fbi}
C {lab_pin.sym} 1220 -200 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {L 0.44 delays the data by the sampler aperture} 1160 -156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=MNF1 L=0.44 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -230 2 0 {name=l21 sig_type=std_logic lab=fbi}
C {lab_pin.sym} 1440 -200 0 0 {name=l22 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1480 -170 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -200 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -200 0 0 {name=MPF2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -230 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -200 0 0 {name=l26 sig_type=std_logic lab=fbi}
C {lab_pin.sym} 1740 -170 2 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1740 -200 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=MNF2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -230 2 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1960 -200 0 0 {name=l30 sig_type=std_logic lab=fbi}
C {lab_pin.sym} 2000 -170 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -200 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPFB1 L=0.44 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l34 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 180 30 2 0 {name=l35 sig_type=std_logic lab=fbbi}
C {lab_pin.sym} 180 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNFB1 L=0.44 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l37 sig_type=std_logic lab=fbbi}
C {lab_pin.sym} 400 0 0 0 {name=l38 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 440 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPFB2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l42 sig_type=std_logic lab=fbbi}
C {lab_pin.sym} 700 30 2 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNFB2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 2 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 0 0 0 {name=l46 sig_type=std_logic lab=fbbi}
C {lab_pin.sym} 960 30 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MTAIL L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 2 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 200 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 230 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MINA L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 2 0 {name=l53 sig_type=std_logic lab=pa}
C {lab_pin.sym} 400 200 0 0 {name=l54 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 230 2 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 200 2 0 {name=l56 sig_type=std_logic lab=vss}
T {input pair: fb side pulls outa low} 380 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MINB L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 170 2 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 200 0 0 {name=l58 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 230 2 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 200 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MXA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 2 0 {name=l61 sig_type=std_logic lab=outa}
C {lab_pin.sym} 920 200 0 0 {name=l62 sig_type=std_logic lab=outb}
C {lab_pin.sym} 960 230 2 0 {name=l63 sig_type=std_logic lab=pa}
C {lab_pin.sym} 960 200 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MXB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 2 0 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1220 230 2 0 {name=l67 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 200 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MLA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l70 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1480 230 2 0 {name=l71 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1480 200 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=MLB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 170 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l74 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1740 230 2 0 {name=l75 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1740 200 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MRA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 400 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 430 2 0 {name=l79 sig_type=std_logic lab=outa}
C {lab_pin.sym} 180 400 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {precharge while ref is low} 120 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MRB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 430 2 0 {name=l83 sig_type=std_logic lab=outb}
C {lab_pin.sym} 440 400 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 400 0 0 {name=MRPA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 370 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 430 2 0 {name=l87 sig_type=std_logic lab=pa}
C {lab_pin.sym} 700 400 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MRPB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l90 sig_type=std_logic lab=clk}
C {lab_pin.sym} 960 430 2 0 {name=l91 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 400 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 600 0 0 {name=l94 sig_type=std_logic lab=outa}
C {lab_pin.sym} 180 630 2 0 {name=l95 sig_type=std_logic lab=seta}
C {lab_pin.sym} 180 600 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {buffers give the sampler a load that does not depend on the latch state} 120 644 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 2 0 {name=l97 sig_type=std_logic lab=seta}
C {lab_pin.sym} 400 600 0 0 {name=l98 sig_type=std_logic lab=outa}
C {lab_pin.sym} 440 630 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 570 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l102 sig_type=std_logic lab=outb}
C {lab_pin.sym} 700 630 2 0 {name=l103 sig_type=std_logic lab=setb}
C {lab_pin.sym} 700 600 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 570 2 0 {name=l105 sig_type=std_logic lab=setb}
C {lab_pin.sym} 920 600 0 0 {name=l106 sig_type=std_logic lab=outb}
C {lab_pin.sym} 960 630 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 600 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNL11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 600 0 0 {name=l110 sig_type=std_logic lab=seta}
C {lab_pin.sym} 1220 630 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 2 0 {name=l112 sig_type=std_logic lab=vss}
T {NOR latch, set by seta} 1160 644 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MNL12 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 570 2 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1440 600 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 630 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 600 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=MPL11 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 570 2 0 {name=l117 sig_type=std_logic lab=l1_s1}
C {lab_pin.sym} 1700 600 0 0 {name=l118 sig_type=std_logic lab=seta}
C {lab_pin.sym} 1740 630 2 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1740 600 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 600 0 0 {name=MPL12 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 570 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 600 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 2000 630 2 0 {name=l123 sig_type=std_logic lab=l1_s1}
C {lab_pin.sym} 2000 600 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 800 0 0 {name=MNL21 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 2 0 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 140 800 0 0 {name=l126 sig_type=std_logic lab=setb}
C {lab_pin.sym} 180 830 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 800 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNL22 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 2 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 800 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 830 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 800 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 800 0 0 {name=MPL21 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 770 2 0 {name=l133 sig_type=std_logic lab=l2_s1}
C {lab_pin.sym} 660 800 0 0 {name=l134 sig_type=std_logic lab=setb}
C {lab_pin.sym} 700 830 2 0 {name=l135 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 800 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 800 0 0 {name=MPL22 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 770 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 960 830 2 0 {name=l139 sig_type=std_logic lab=l2_s1}
C {lab_pin.sym} 960 800 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPO1 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l142 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 830 2 0 {name=l143 sig_type=std_logic lab=early}
C {lab_pin.sym} 1220 800 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MNO1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 2 0 {name=l145 sig_type=std_logic lab=early}
C {lab_pin.sym} 1440 800 0 0 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 830 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 800 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 800 0 0 {name=MPO2 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 770 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 800 0 0 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 830 2 0 {name=l151 sig_type=std_logic lab=qdummy}
C {lab_pin.sym} 1740 800 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {dummy: equal load on both latch nodes} 1680 844 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 800 0 0 {name=MNO2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 770 2 0 {name=l153 sig_type=std_logic lab=qdummy}
C {lab_pin.sym} 1960 800 0 0 {name=l154 sig_type=std_logic lab=q}
C {lab_pin.sym} 2000 830 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 800 2 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 160 1000 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 970 2 0 {name=l157 sig_type=std_logic lab=clk}
C {lab_pin.sym} 160 1030 2 0 {name=l158 sig_type=std_logic lab=vss}
T {10 um route} 120 1044 0 0 0.16 0.16 {}
C {capa.sym} 420 1000 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 970 2 0 {name=l159 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 1030 2 0 {name=l160 sig_type=std_logic lab=vss}
T {10 um route} 380 1044 0 0 0.16 0.16 {}
C {capa.sym} 680 1000 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 970 2 0 {name=l161 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 1030 2 0 {name=l162 sig_type=std_logic lab=vss}
T {10 um route} 640 1044 0 0 0.16 0.16 {}
C {capa.sym} 940 1000 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 970 2 0 {name=l163 sig_type=std_logic lab=outa}
C {lab_pin.sym} 940 1030 2 0 {name=l164 sig_type=std_logic lab=vss}
T {10 um route} 900 1044 0 0 0.16 0.16 {}
C {capa.sym} 1200 1000 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 970 2 0 {name=l165 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1200 1030 2 0 {name=l166 sig_type=std_logic lab=vss}
T {10 um route} 1160 1044 0 0 0.16 0.16 {}
