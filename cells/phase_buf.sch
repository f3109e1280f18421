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
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CC model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=in}
T {3 x 3: about 20 fF, bottom plate on the ring node. Smaller than 4 x 4 to spare the ring's load.} -180 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RF W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 270 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -200 330 0 0 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -220 300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {about 100k: restarts in a few cycles, small droop at 450 MHz} -180 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {3/4: self-biased at its trip point by RF. Its trip-point mismatch dominates the phase spacing, hence the area. Wide NMOS for the ring's slower rising edge.} 40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l18 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {2.4/2: trip well below stage 1, so a stopped ring gives out low. Kept under stage 1's size, so b stays sharp.} 440 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l22 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN3 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {5/7: fanout of about 2.5 from stage 2, strong NMOS evens out the rise and fall delays} 840 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN4 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l37 sig_type=std_logic lab=vss}
T {6/15: drives four strobe inputs and 100 fF} 1240 340 0 0 0.3 0.3 {}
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
