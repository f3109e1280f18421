v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=in}
T {4 x 4: about 34 fF, bottom plate on the ring node} -180 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RF W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 270 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -200 330 0 0 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -220 300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {about 100k: restarts in a few cycles, small droop at 450 MHz} -180 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.5/1.0: self-biased at its trip point by RF} 40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l18 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {0.5/0.7: trip below stage 1 so a stopped ring gives out low} 440 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l22 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN3 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {2.5/3.5: strong NMOS evens out the rise and fall delays} 840 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN4 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l37 sig_type=std_logic lab=vss}
T {5/13: drives the divider's input inverter and its route} 1240 340 0 0 0.3 0.3 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l39 sig_type=std_logic lab=vss}
T {5 um of met1} 1620 340 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l40 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l41 sig_type=std_logic lab=vss}
T {10 um of met1} 1820 340 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l42 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l43 sig_type=std_logic lab=vss}
T {10 um of met1} 2020 340 0 0 0.3 0.3 {}
C {devices/capa.sym} 2200 300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l44 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l45 sig_type=std_logic lab=vss}
T {10 um of met1} 2220 340 0 0 0.3 0.3 {}
