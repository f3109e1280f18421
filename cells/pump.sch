v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p108 lab=up}
C {ipin.sym} -200 -160 0 0 {name=p109 lab=upb}
C {ipin.sym} -200 -120 0 0 {name=p110 lab=dn}
C {ipin.sym} -200 -80 0 0 {name=p111 lab=dnb}
C {iopin.sym} -200 -40 0 0 {name=p112 lab=ipump}
C {iopin.sym} -200 0 0 0 {name=p113 lab=vp}
C {iopin.sym} -200 40 0 0 {name=p114 lab=vcm}
C {ipin.sym} -200 80 0 0 {name=p115 lab=en}
C {iopin.sym} -200 120 0 0 {name=p116 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 -170 2 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 2 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 -200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 -170 2 0 {name=l11 sig_type=std_logic lab=eni}
C {lab_pin.sym} 700 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 2 0 {name=l13 sig_type=std_logic lab=eni}
C {lab_pin.sym} 920 -200 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 -170 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPIU L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 -170 2 0 {name=l19 sig_type=std_logic lab=gup}
C {lab_pin.sym} 1220 -200 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {one inverter per switch input keeps the four paths matched} 1160 -156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=MNIU L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -230 2 0 {name=l21 sig_type=std_logic lab=gup}
C {lab_pin.sym} 1440 -200 0 0 {name=l22 sig_type=std_logic lab=up}
C {lab_pin.sym} 1480 -170 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -200 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -200 0 0 {name=MPIUB L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -230 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -200 0 0 {name=l26 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1740 -170 2 0 {name=l27 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1740 -200 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=MNIUB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -230 2 0 {name=l29 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1960 -200 0 0 {name=l30 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2000 -170 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -200 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPID L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 30 2 0 {name=l35 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 180 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNID L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l37 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 400 0 0 0 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPIDB L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l42 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 700 30 2 0 {name=l43 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 700 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNIDB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 2 0 {name=l45 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 920 0 0 0 {name=l46 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 960 30 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MND L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 2 0 {name=l49 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 140 200 0 0 {name=l50 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 180 230 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 2 0 {name=l52 sig_type=std_logic lab=vss}
T {L 1: output resistance and matching} 120 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNEN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 2 0 {name=l53 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 400 200 0 0 {name=l54 sig_type=std_logic lab=eni}
C {lab_pin.sym} 440 230 2 0 {name=l55 sig_type=std_logic lab=ng}
C {lab_pin.sym} 440 200 2 0 {name=l56 sig_type=std_logic lab=vss}
T {opens the mirror gate line when disabled} 380 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 170 2 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 660 200 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 230 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MNSNK L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 2 0 {name=l61 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 920 200 0 0 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 960 230 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 200 2 0 {name=l64 sig_type=std_logic lab=vss}
T {sink: 4x the diode} 900 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNLEG L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 2 0 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1220 230 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 2 0 {name=l68 sig_type=std_logic lab=vss}
T {1x leg into the PMOS diode} 1160 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPD L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1480 230 2 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1480 200 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {wide: the PMOS needs about 1.3 V of Vsg at L 1} 1420 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 170 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l74 sig_type=std_logic lab=eni}
C {lab_pin.sym} 1740 230 2 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1740 200 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 200 0 0 {name=MPSRC L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=49 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 170 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 200 0 0 {name=l78 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2000 230 2 0 {name=l79 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 2000 200 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {49 of 12: makes up for the low drain voltage of the 1x leg} 1940 244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MPUP L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 2 0 {name=l81 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 140 400 0 0 {name=l82 sig_type=std_logic lab=gup}
C {lab_pin.sym} 180 430 2 0 {name=l83 sig_type=std_logic lab=vp}
C {lab_pin.sym} 180 400 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {W 16: under 0.4 V drop at 600 uA, ss} 120 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MPUD L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 2 0 {name=l85 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 400 400 0 0 {name=l86 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 440 430 2 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 400 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MNDN L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 370 2 0 {name=l89 sig_type=std_logic lab=vp}
C {lab_pin.sym} 660 400 0 0 {name=l90 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 700 430 2 0 {name=l91 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 700 400 2 0 {name=l92 sig_type=std_logic lab=vss}
T {sources stay on and steer into vcm between pulses} 640 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MNDD L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 2 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 400 0 0 {name=l94 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 960 430 2 0 {name=l95 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 960 400 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RP W=1.41 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 2 0 {name=l97 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1200 430 2 0 {name=l98 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 400 0 0 {name=l99 sig_type=std_logic lab=vss}
T {Rp about 2.4 kOhm: the PFD small-signal gain of 1.6 puts N = 10 at ff under 4 MHz} 1160 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 400 0 0 {name=CP model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 1460 370 2 0 {name=l100 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1460 430 2 0 {name=l101 sig_type=std_logic lab=vss}
T {Cp about 2.5 pF, pole near 20 MHz with Rp} 1420 444 0 0 0.16 0.16 {}
C {capa.sym} 160 600 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 570 2 0 {name=l102 sig_type=std_logic lab=vp}
C {lab_pin.sym} 160 630 2 0 {name=l103 sig_type=std_logic lab=vss}
T {40 um route to the ring} 120 644 0 0 0.16 0.16 {}
C {capa.sym} 420 600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 570 2 0 {name=l104 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 420 630 2 0 {name=l105 sig_type=std_logic lab=vss}
T {10 um route} 380 644 0 0 0.16 0.16 {}
C {capa.sym} 680 600 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 570 2 0 {name=l106 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 680 630 2 0 {name=l107 sig_type=std_logic lab=vss}
T {10 um route} 640 644 0 0 0.16 0.16 {}
