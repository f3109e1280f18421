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
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L 2: low output conductance} 1000 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {K = 4} 1240 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RS W=1 L=35.7 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l25 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sets 10 uA per branch unit. Core doubled in parallel, so pgate settles against M5's load at start.} 1480 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M3 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M4 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M5 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l36 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {8 x M3: 160 uA into MBD} 2200 40 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=MSU L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MBD L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=88 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l84 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l85 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l87 sig_type=std_logic lab=vss}
T {L 2 W 1 as the ring's legs, 11 per 20 uA: ibias sits at the legs' own Vgs} 40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 480 0 0 {name=RF W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 450 0 0 {name=l88 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 240 510 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 480 0 0 {name=l90 sig_type=std_logic lab=vss}
T {2 Mohm with MCF: pole near 4 kHz, below the 10 kHz band edge} 280 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=MCF L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 480 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 510 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 480 0 0 {name=l94 sig_type=std_logic lab=vss}
T {20 pF of gate oxide, 4x denser than MIM} 520 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MFB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l95 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 700 480 0 0 {name=l96 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 740 510 0 0 {name=l97 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 480 0 0 {name=l98 sig_type=std_logic lab=vss}
T {shorts RF at start} 760 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MTC L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l99 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 940 480 0 0 {name=l100 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 510 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 480 0 0 {name=l102 sig_type=std_logic lab=vss}
T {about 1 uA from the core, so the delay tracks the bias} 1000 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MTR L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l103 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l104 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {timer held high while off} 1240 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MCT L=8 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l108 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l110 sig_type=std_logic lab=vss}
T {0.9 pF: bypass opens about 0.7 us after en at tt, once the core has settled} 1480 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MTIP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l111 sig_type=std_logic lab=tdone}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l112 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 480 0 0 {name=MTIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l115 sig_type=std_logic lab=tdone}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l116 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 480 0 0 {name=MBYP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l119 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l120 sig_type=std_logic lab=tdone}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=MBYN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l123 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l124 sig_type=std_logic lab=tdone}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l126 sig_type=std_logic lab=vss}
T {two inverters give MFB a full gate swing} 2440 520 0 0 0.3 0.3 {}
T {W 1.68: fastest start with the doubled core} 280 280 0 0 0.3 0.3 {}
