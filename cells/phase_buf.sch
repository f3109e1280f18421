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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W 2: small load on the ring node} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 1: small load on the ring node} 280 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W 12: rise and fall matched at the load} 520 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {taper 5 from the input stage} 760 40 0 0 0.3 0.3 {}
C {devices/capa.sym} 960 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 960 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 um of met1 between the stages} 1000 40 0 0 0.3 0.3 {}
