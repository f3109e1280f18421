v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=wide}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=MUPIN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1430 2 0 {name=lf1 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=lf2 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -1370 2 0 {name=lf3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1400 2 0 {name=lf4 sig_type=std_logic lab=vss}
T {input inverter, nmos W 1: prompt fall of the event's start into both paths} -40 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1400 0 0 {name=MUPIP L=0.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1430 2 0 {name=lf5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=lf6 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 320 -1370 2 0 {name=lf7 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 320 -1400 2 0 {name=lf8 sig_type=std_logic lab=vdd}
T {weak pull-up, L 0.8: stretches the short PFD pulse, so it still clocks and holds the flops, and recovers within 2 ns at ss} 260 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 600 -1400 0 0 {name=RUP W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -1430 0 0 {name=lf9 sig_type=std_logic lab=up_rc}
C {devices/lab_pin.sym} 600 -1370 0 0 {name=lf10 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=lf11 sig_type=std_logic lab=vss}
T {delay resistor, L 24.1: sets the clock's delay and the threshold with it} 560 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1400 0 0 {name=MUPCN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1430 2 0 {name=lf12 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 880 -1400 0 0 {name=lf13 sig_type=std_logic lab=up_rc}
C {devices/lab_pin.sym} 920 -1370 2 0 {name=lf14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -1400 2 0 {name=lf15 sig_type=std_logic lab=vss}
T {clock inverter 1/2: sharp clock edge from the slow RC node} 860 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1400 0 0 {name=MUPCP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1430 2 0 {name=lf16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=lf17 sig_type=std_logic lab=up_rc}
C {devices/lab_pin.sym} 1220 -1370 2 0 {name=lf18 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 1220 -1400 2 0 {name=lf19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1400 0 0 {name=MUPCBN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1430 2 0 {name=lf20 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 1480 -1400 0 0 {name=lf21 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 1520 -1370 2 0 {name=lf22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -1400 2 0 {name=lf23 sig_type=std_logic lab=vss}
T {clock complement 1/2} 1460 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=MUPCBP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1430 2 0 {name=lf24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=lf25 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 1820 -1370 2 0 {name=lf26 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 1820 -1400 2 0 {name=lf27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1400 0 0 {name=MUPPP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1430 2 0 {name=lf28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=lf29 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2120 -1370 2 0 {name=lf30 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 2120 -1400 2 0 {name=lf31 sig_type=std_logic lab=vdd}
T {data buffer 1/0.42: the rise that matters is the pmos's} 2060 -1356 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MUPPN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 2 0 {name=lf32 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=lf33 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 20 -1170 2 0 {name=lf34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1200 2 0 {name=lf35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=MUPSN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 2 0 {name=lf36 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=lf37 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 320 -1170 2 0 {name=lf38 sig_type=std_logic lab=up_sx}
C {devices/lab_pin.sym} 320 -1200 2 0 {name=lf39 sig_type=std_logic lab=vss}
T {starved stage, nmos W 1} 260 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MUPSS L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1230 2 0 {name=lf40 sig_type=std_logic lab=up_sx}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=lf41 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 -1170 2 0 {name=lf42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -1200 2 0 {name=lf43 sig_type=std_logic lab=vss}
T {starving nmos W 8 at vb: near threshold its delay grows from ff to ss about as much as the clock path's, so the difference holds over corners} 560 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1200 0 0 {name=MUPSP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1230 2 0 {name=lf44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=lf45 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 920 -1170 2 0 {name=lf46 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 920 -1200 2 0 {name=lf47 sig_type=std_logic lab=vdd}
T {minimum pmos: the data's fall follows the stretched pulse} 860 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MUPDP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1230 2 0 {name=lf48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=lf49 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 1220 -1170 2 0 {name=lf50 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 1220 -1200 2 0 {name=lf51 sig_type=std_logic lab=vdd}
T {data out 1/0.42: drives the other flop's input stack} 1160 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1200 0 0 {name=MUPDN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1230 2 0 {name=lf52 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=lf53 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 1520 -1170 2 0 {name=lf54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -1200 2 0 {name=lf55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MDNIN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1230 2 0 {name=lf56 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=lf57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 -1170 2 0 {name=lf58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -1200 2 0 {name=lf59 sig_type=std_logic lab=vss}
T {as the up side} 1760 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1200 0 0 {name=MDNIP L=0.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1230 2 0 {name=lf60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=lf61 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2120 -1170 2 0 {name=lf62 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 2120 -1200 2 0 {name=lf63 sig_type=std_logic lab=vdd}
T {as the up side} 2060 -1156 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=RDN W=0.35 L=25.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=lf64 sig_type=std_logic lab=dn_rc}
C {devices/lab_pin.sym} 0 -970 0 0 {name=lf65 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=lf66 sig_type=std_logic lab=vss}
T {L 25.3, 1.2 um longer than up's: fb-early edges come out of the PFD about 5 ps wider, so the dn side's threshold is raised to match at the PFD's inputs} -40 -956 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=MDNCN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 2 0 {name=lf67 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=lf68 sig_type=std_logic lab=dn_rc}
C {devices/lab_pin.sym} 320 -970 2 0 {name=lf69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1000 2 0 {name=lf70 sig_type=std_logic lab=vss}
T {as the up side} 260 -956 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MDNCP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 2 0 {name=lf71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=lf72 sig_type=std_logic lab=dn_rc}
C {devices/lab_pin.sym} 620 -970 2 0 {name=lf73 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 620 -1000 2 0 {name=lf74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MDNCBN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 2 0 {name=lf75 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=lf76 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 920 -970 2 0 {name=lf77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -1000 2 0 {name=lf78 sig_type=std_logic lab=vss}
T {as the up side} 860 -956 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MDNCBP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 2 0 {name=lf79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=lf80 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 1220 -970 2 0 {name=lf81 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 1220 -1000 2 0 {name=lf82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1000 0 0 {name=MDNPP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 2 0 {name=lf83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=lf84 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1520 -970 2 0 {name=lf85 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1520 -1000 2 0 {name=lf86 sig_type=std_logic lab=vdd}
T {as the up side} 1460 -956 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=MDNPN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 2 0 {name=lf87 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=lf88 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1820 -970 2 0 {name=lf89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -1000 2 0 {name=lf90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1000 0 0 {name=MDNSN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 2 0 {name=lf91 sig_type=std_logic lab=dn_s}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=lf92 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 2120 -970 2 0 {name=lf93 sig_type=std_logic lab=dn_sx}
C {devices/lab_pin.sym} 2120 -1000 2 0 {name=lf94 sig_type=std_logic lab=vss}
T {as the up side} 2060 -956 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MDNSS L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 2 0 {name=lf95 sig_type=std_logic lab=dn_sx}
C {devices/lab_pin.sym} -20 -800 0 0 {name=lf96 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 -770 2 0 {name=lf97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -800 2 0 {name=lf98 sig_type=std_logic lab=vss}
T {as the up side} -40 -756 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MDNSP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 2 0 {name=lf99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=lf100 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 320 -770 2 0 {name=lf101 sig_type=std_logic lab=dn_s}
C {devices/lab_pin.sym} 320 -800 2 0 {name=lf102 sig_type=std_logic lab=vdd}
T {as the up side} 260 -756 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MDNDP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 2 0 {name=lf103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=lf104 sig_type=std_logic lab=dn_s}
C {devices/lab_pin.sym} 620 -770 2 0 {name=lf105 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 620 -800 2 0 {name=lf106 sig_type=std_logic lab=vdd}
T {as the up side} 560 -756 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MDNDN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 2 0 {name=lf107 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 880 -800 0 0 {name=lf108 sig_type=std_logic lab=dn_s}
C {devices/lab_pin.sym} 920 -770 2 0 {name=lf109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -800 2 0 {name=lf110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -800 0 0 {name=RBT W=0.35 L=30.45 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -830 0 0 {name=lf111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -770 0 0 {name=lf112 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=lf113 sig_type=std_logic lab=vss}
T {vb divider, 300 kOhm of xhigh_po in all: vb at 0.42 of vdd for 6 uA} 1160 -756 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 -800 0 0 {name=RBB W=0.35 L=22.05 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=lf114 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=lf115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=lf116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=MBC L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 2 0 {name=lf117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=lf118 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1820 -770 2 0 {name=lf119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -800 2 0 {name=lf120 sig_type=std_logic lab=vss}
T {vb decoupling, 4 by 4 um: holds vb while the starving devices switch} 1760 -756 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MAMP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l72 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 620 430 2 0 {name=l73 sig_type=std_logic lab=mam_p}
C {devices/lab_pin.sym} 620 400 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MAMP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 2 0 {name=l75 sig_type=std_logic lab=mam_p}
C {devices/lab_pin.sym} 880 400 0 0 {name=l76 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 920 430 2 0 {name=l77 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 920 400 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MAMN2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l79 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l80 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l81 sig_type=std_logic lab=mam_n}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MAMN1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l83 sig_type=std_logic lab=mam_n}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l84 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l86 sig_type=std_logic lab=vss}
T {master input stack, nmos W 1.5: pulls the master low within the setup window} 1460 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MAMIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l87 sig_type=std_logic lab=a_mk}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l88 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l90 sig_type=std_logic lab=vss}
T {minimum keeper} 1760 444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MAMIP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l92 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l93 sig_type=std_logic lab=a_mk}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MAMKP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l96 sig_type=std_logic lab=a_mk}
C {devices/lab_pin.sym} 20 630 2 0 {name=l97 sig_type=std_logic lab=mamk_p}
C {devices/lab_pin.sym} 20 600 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MAMKP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 2 0 {name=l99 sig_type=std_logic lab=mamk_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l100 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 320 630 2 0 {name=l101 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 320 600 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MAMKN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 2 0 {name=l103 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 580 600 0 0 {name=l104 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 620 630 2 0 {name=l105 sig_type=std_logic lab=mamk_n}
C {devices/lab_pin.sym} 620 600 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MAMKN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 2 0 {name=l107 sig_type=std_logic lab=mamk_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l108 sig_type=std_logic lab=a_mk}
C {devices/lab_pin.sym} 920 630 2 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 2 0 {name=l110 sig_type=std_logic lab=vss}
T {minimum keeper} 860 644 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MASP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l112 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l113 sig_type=std_logic lab=mas_p}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MASP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l115 sig_type=std_logic lab=mas_p}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l116 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l117 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MASN2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l119 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l120 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l121 sig_type=std_logic lab=mas_n}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MASN1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 2 0 {name=l123 sig_type=std_logic lab=mas_n}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l124 sig_type=std_logic lab=a_m}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l126 sig_type=std_logic lab=vss}
T {slave stage 0.5/1: small load on the master node} 2060 644 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MASIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l127 sig_type=std_logic lab=a_sk}
C {devices/lab_pin.sym} -20 800 0 0 {name=l128 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 20 830 2 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l130 sig_type=std_logic lab=vss}
T {minimum keeper} -40 844 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MASIP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l132 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 320 830 2 0 {name=l133 sig_type=std_logic lab=a_sk}
C {devices/lab_pin.sym} 320 800 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MASKP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l136 sig_type=std_logic lab=a_sk}
C {devices/lab_pin.sym} 620 830 2 0 {name=l137 sig_type=std_logic lab=mask_p}
C {devices/lab_pin.sym} 620 800 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MASKP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 2 0 {name=l139 sig_type=std_logic lab=mask_p}
C {devices/lab_pin.sym} 880 800 0 0 {name=l140 sig_type=std_logic lab=ck_up}
C {devices/lab_pin.sym} 920 830 2 0 {name=l141 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 920 800 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MASKN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l143 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l144 sig_type=std_logic lab=ckb_up}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l145 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MASKN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l147 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l148 sig_type=std_logic lab=a_sk}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l150 sig_type=std_logic lab=vss}
T {minimum keeper} 1460 844 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MBMP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l152 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 1820 830 2 0 {name=l153 sig_type=std_logic lab=mbm_p}
C {devices/lab_pin.sym} 1820 800 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MBMP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l155 sig_type=std_logic lab=mbm_p}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l156 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 2120 830 2 0 {name=l157 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBMN2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l159 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l160 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l161 sig_type=std_logic lab=mbm_n}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MBMN1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 2 0 {name=l163 sig_type=std_logic lab=mbm_n}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l164 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l166 sig_type=std_logic lab=vss}
T {as flop a} 260 1044 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MBMIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 2 0 {name=l167 sig_type=std_logic lab=b_mk}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l168 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l170 sig_type=std_logic lab=vss}
T {as flop a} 560 1044 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MBMIP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l172 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l173 sig_type=std_logic lab=b_mk}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MBMKP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l176 sig_type=std_logic lab=b_mk}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l177 sig_type=std_logic lab=mbmk_p}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MBMKP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 2 0 {name=l179 sig_type=std_logic lab=mbmk_p}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l180 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l181 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 1520 1000 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MBMKN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 2 0 {name=l183 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l184 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 1820 1030 2 0 {name=l185 sig_type=std_logic lab=mbmk_n}
C {devices/lab_pin.sym} 1820 1000 2 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MBMKN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 2 0 {name=l187 sig_type=std_logic lab=mbmk_n}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l188 sig_type=std_logic lab=b_mk}
C {devices/lab_pin.sym} 2120 1030 2 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1000 2 0 {name=l190 sig_type=std_logic lab=vss}
T {as flop a} 2060 1044 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBSP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l192 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l193 sig_type=std_logic lab=mbs_p}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MBSP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l195 sig_type=std_logic lab=mbs_p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l196 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l197 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MBSN2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l199 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l200 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l201 sig_type=std_logic lab=mbs_n}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MBSN1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l203 sig_type=std_logic lab=mbs_n}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l204 sig_type=std_logic lab=b_m}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l206 sig_type=std_logic lab=vss}
T {as flop a} 860 1244 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MBSIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l207 sig_type=std_logic lab=b_sk}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l208 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l210 sig_type=std_logic lab=vss}
T {as flop a} 1160 1244 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MBSIP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l212 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l213 sig_type=std_logic lab=b_sk}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MBSKP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l216 sig_type=std_logic lab=b_sk}
C {devices/lab_pin.sym} 1820 1230 2 0 {name=l217 sig_type=std_logic lab=mbsk_p}
C {devices/lab_pin.sym} 1820 1200 2 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MBSKP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l219 sig_type=std_logic lab=mbsk_p}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l220 sig_type=std_logic lab=ck_dn}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l221 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MBSKN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l223 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l224 sig_type=std_logic lab=ckb_dn}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l225 sig_type=std_logic lab=mbsk_n}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MBSKN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l227 sig_type=std_logic lab=mbsk_n}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l228 sig_type=std_logic lab=b_sk}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l230 sig_type=std_logic lab=vss}
T {as flop a} 260 1444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MWP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l232 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l233 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l234 sig_type=std_logic lab=vdd}
T {output NAND, W 1: drives the logic's input and its route} 560 1444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MWP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l236 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l237 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MWN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l239 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l240 sig_type=std_logic lab=a_s}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l241 sig_type=std_logic lab=wide_x}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MWN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 2 0 {name=l243 sig_type=std_logic lab=wide_x}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l244 sig_type=std_logic lab=b_s}
C {devices/lab_pin.sym} 1520 1430 2 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1400 2 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l247 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l248 sig_type=std_logic lab=vss}
T {10 um of met1 to the logic's input} -40 1644 0 0 0.16 0.16 {}
