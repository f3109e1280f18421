v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MBP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MBN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L 2: low output conductance} 1000 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {K = 4} 1240 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RS W=1 L=35.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l25 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sets 10 uA per branch} 1480 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M3 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M4 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M5 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {2 x core: 20 uA out} 2200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MKP L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l40 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l41 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {L 20: weak pull-up under 1 uA} 2440 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MKN L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l44 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 240 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=MSU L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l48 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 240 0 0 {name=l49 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 260 270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 240 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l52 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 460 240 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 500 270 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MOFFP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l56 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 700 240 0 0 {name=l57 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 740 210 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 240 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=MOFFK L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l60 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 940 240 0 0 {name=l61 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 980 270 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MVH L=0.15 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l64 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {W 28: drop matches MVF to keep vcm at vdd/2} 1240 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1440 240 0 0 {name=RT W=1 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l68 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=RB W=1 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l72 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=MVF L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l74 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l75 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wide switches: the ratio stays on the resistors} 1960 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 240 0 0 {name=MVD L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l79 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l81 sig_type=std_logic lab=vss}
T {vcm held low when off} 2200 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=CV model=cap_mim_m3_1 W=40 L=40 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l82 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l83 sig_type=std_logic lab=vss}
T {holds vcm through pump pulses} 2440 280 0 0 0.3 0.3 {}
