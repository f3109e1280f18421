v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=band[3]}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=band[2]}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=band[1]}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=band[0]}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=iband}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=idac}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=vp}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=ipump}
C {devices/opin.sym} -400 300 0 0 {name=p11 lab=p[7]}
C {devices/opin.sym} -400 330 0 0 {name=p12 lab=p[6]}
C {devices/opin.sym} -400 360 0 0 {name=p13 lab=p[5]}
C {devices/opin.sym} -400 390 0 0 {name=p14 lab=p[4]}
C {devices/opin.sym} -400 420 0 0 {name=p15 lab=p[3]}
C {devices/opin.sym} -400 450 0 0 {name=p16 lab=p[2]}
C {devices/opin.sym} -400 480 0 0 {name=p17 lab=p[1]}
C {devices/opin.sym} -400 510 0 0 {name=p18 lab=p[0]}
C {devices/iopin.sym} -400 540 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -400 570 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNEN0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPEN0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MNB00 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MPB00 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -700 0 0 {name=MNB01 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -800 0 0 {name=MPB01 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MNB10 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPB10 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -700 0 0 {name=MNB11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 -800 0 0 {name=MPB11 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MNB20 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MPB20 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -700 0 0 {name=MNB21 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -800 0 0 {name=MPB21 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MNB30 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MPB30 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -700 0 0 {name=MNB31 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -800 0 0 {name=MPB31 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 -400 0 0 {name=MLB L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=18 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 -500 0 0 {name=MSB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=9 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 -150 0 0 {name=MRLB L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=9 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 -250 0 0 {name=MRSB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=ML0 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MS0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MRL0 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MRS0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=ML1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -500 0 0 {name=MS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=MRL1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -250 0 0 {name=MRS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=ML2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MS2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MRL2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MRS2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=ML3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -500 0 0 {name=MS3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -150 0 0 {name=MRL3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -250 0 0 {name=MRS3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MID L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -250 0 0 {name=MIO L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MHD L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=MHH L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=80 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MHP L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 1450 -600 0 0 {name=Cwidac m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=MRAIL L=0.15 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 850 0 0 {name=MHOLD0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MHOLD1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 850 0 0 {name=MHOLD2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MHOLD3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 850 0 0 {name=MHOLD4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MHOLD5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 850 0 0 {name=MHOLD6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MHOLD7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MPN L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1620 -180 0 0 {name=RS W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MPD L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -450 0 0 {name=MPO L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=MOL L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MOD L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -300 0 0 {name=MOO L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 300 0 0 {name=MPA0 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 400 0 0 {name=MNA0 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 550 0 0 {name=MPB0 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 650 0 0 {name=MNB0 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MQPA0 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MQNA0 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 550 0 0 {name=MQPB0 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 650 0 0 {name=MQNB0 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 450 350 0 0 {name=Cwa0 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 450 600 0 0 {name=Cwb0 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 300 0 0 {name=MPA1 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 400 0 0 {name=MNA1 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 550 0 0 {name=MPB1 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 650 0 0 {name=MNB1 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MQPA1 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MQNA1 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 550 0 0 {name=MQPB1 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 650 0 0 {name=MQNB1 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 950 350 0 0 {name=Cwa1 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 950 600 0 0 {name=Cwb1 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 300 0 0 {name=MPA2 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 400 0 0 {name=MNA2 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 550 0 0 {name=MPB2 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 650 0 0 {name=MNB2 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MQPA2 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MQNA2 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 550 0 0 {name=MQPB2 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 650 0 0 {name=MQNB2 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 1450 350 0 0 {name=Cwa2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1450 600 0 0 {name=Cwb2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 300 0 0 {name=MPA3 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 400 0 0 {name=MNA3 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 550 0 0 {name=MPB3 L=0.35 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 650 0 0 {name=MNB3 L=0.3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MQPA3 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MQNA3 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 550 0 0 {name=MQPB3 L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 650 0 0 {name=MQNB3 L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 1950 350 0 0 {name=Cwa3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1950 600 0 0 {name=Cwb3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l5 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l9 sig_type=std_logic lab=band_n0}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l10 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l13 sig_type=std_logic lab=band_n0}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l14 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -730 0 0 {name=l17 sig_type=std_logic lab=band_on0}
C {devices/lab_pin.sym} 430 -700 0 0 {name=l18 sig_type=std_logic lab=band_n0}
C {devices/lab_pin.sym} 470 -670 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -700 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -770 0 0 {name=l21 sig_type=std_logic lab=band_on0}
C {devices/lab_pin.sym} 430 -800 0 0 {name=l22 sig_type=std_logic lab=band_n0}
C {devices/lab_pin.sym} 470 -830 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l25 sig_type=std_logic lab=band_n1}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l26 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l29 sig_type=std_logic lab=band_n1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l30 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -730 0 0 {name=l33 sig_type=std_logic lab=band_on1}
C {devices/lab_pin.sym} 730 -700 0 0 {name=l34 sig_type=std_logic lab=band_n1}
C {devices/lab_pin.sym} 770 -670 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -700 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -770 0 0 {name=l37 sig_type=std_logic lab=band_on1}
C {devices/lab_pin.sym} 730 -800 0 0 {name=l38 sig_type=std_logic lab=band_n1}
C {devices/lab_pin.sym} 770 -830 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -800 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l41 sig_type=std_logic lab=band_n2}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l42 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l45 sig_type=std_logic lab=band_n2}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l46 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -730 0 0 {name=l49 sig_type=std_logic lab=band_on2}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=l50 sig_type=std_logic lab=band_n2}
C {devices/lab_pin.sym} 1070 -670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -700 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -770 0 0 {name=l53 sig_type=std_logic lab=band_on2}
C {devices/lab_pin.sym} 1030 -800 0 0 {name=l54 sig_type=std_logic lab=band_n2}
C {devices/lab_pin.sym} 1070 -830 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -800 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l57 sig_type=std_logic lab=band_n3}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l58 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l61 sig_type=std_logic lab=band_n3}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l62 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 -730 0 0 {name=l65 sig_type=std_logic lab=band_on3}
C {devices/lab_pin.sym} 1330 -700 0 0 {name=l66 sig_type=std_logic lab=band_n3}
C {devices/lab_pin.sym} 1370 -670 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -770 0 0 {name=l69 sig_type=std_logic lab=band_on3}
C {devices/lab_pin.sym} 1330 -800 0 0 {name=l70 sig_type=std_logic lab=band_n3}
C {devices/lab_pin.sym} 1370 -830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 -800 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l77 sig_type=std_logic lab=legB}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 -370 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -530 0 0 {name=l81 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l83 sig_type=std_logic lab=legB}
C {devices/lab_pin.sym} 170 -500 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l85 sig_type=std_logic lab=repB}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -280 0 0 {name=l89 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -220 0 0 {name=l91 sig_type=std_logic lab=repB}
C {devices/lab_pin.sym} 170 -250 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l93 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l97 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l98 sig_type=std_logic lab=band_on0}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l99 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l101 sig_type=std_logic lab=rep0}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l105 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l106 sig_type=std_logic lab=band_on0}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l107 sig_type=std_logic lab=rep0}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -430 0 0 {name=l109 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l110 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 470 -370 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -530 0 0 {name=l113 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l114 sig_type=std_logic lab=band_on1}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l115 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l117 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l118 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -280 0 0 {name=l121 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 430 -250 0 0 {name=l122 sig_type=std_logic lab=band_on1}
C {devices/lab_pin.sym} 470 -220 0 0 {name=l123 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 470 -250 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l125 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l129 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l130 sig_type=std_logic lab=band_on2}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l131 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l133 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l137 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l138 sig_type=std_logic lab=band_on2}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l139 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -430 0 0 {name=l141 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l142 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 770 -370 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -400 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -530 0 0 {name=l145 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l146 sig_type=std_logic lab=band_on3}
C {devices/lab_pin.sym} 770 -470 0 0 {name=l147 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 770 -500 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -180 0 0 {name=l149 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l150 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 770 -120 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -150 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -280 0 0 {name=l153 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 730 -250 0 0 {name=l154 sig_type=std_logic lab=band_on3}
C {devices/lab_pin.sym} 770 -220 0 0 {name=l155 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 770 -250 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l157 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l158 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -220 0 0 {name=l161 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 1030 -250 0 0 {name=l162 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1070 -280 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -250 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l165 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l166 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l169 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l170 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l173 sig_type=std_logic lab=ipump}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l174 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 -630 0 0 {name=l181 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1450 -570 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l183 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l184 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l185 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 820 0 0 {name=l187 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 130 850 0 0 {name=l188 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 170 880 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 850 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 820 0 0 {name=l191 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 280 850 0 0 {name=l192 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 880 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 850 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 820 0 0 {name=l195 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 430 850 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 880 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 850 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 820 0 0 {name=l199 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 850 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 820 0 0 {name=l203 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 730 850 0 0 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 880 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 850 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 820 0 0 {name=l207 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 880 850 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 880 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 850 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 820 0 0 {name=l211 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1030 850 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 880 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 850 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l215 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l219 sig_type=std_logic lab=prop}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l220 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l221 sig_type=std_logic lab=prop_s}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l223 sig_type=std_logic lab=prop_s}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -180 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l226 sig_type=std_logic lab=prop}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l227 sig_type=std_logic lab=prop}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1770 -420 0 0 {name=l230 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1730 -450 0 0 {name=l231 sig_type=std_logic lab=prop}
C {devices/lab_pin.sym} 1770 -480 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1770 -450 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l234 sig_type=std_logic lab=offset}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l235 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l238 sig_type=std_logic lab=offset}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l239 sig_type=std_logic lab=offset}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 -270 0 0 {name=l242 sig_type=std_logic lab=prop}
C {devices/lab_pin.sym} 2030 -300 0 0 {name=l243 sig_type=std_logic lab=offset}
C {devices/lab_pin.sym} 2070 -330 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 -300 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 330 0 0 {name=l246 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 130 300 0 0 {name=l247 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 170 270 0 0 {name=l248 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 170 300 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 370 0 0 {name=l250 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 130 400 0 0 {name=l251 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 170 430 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 400 0 0 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 580 0 0 {name=l254 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 130 550 0 0 {name=l255 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 170 520 0 0 {name=l256 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 170 550 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 620 0 0 {name=l258 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 130 650 0 0 {name=l259 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 170 680 0 0 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 650 0 0 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 330 0 0 {name=l262 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 280 300 0 0 {name=l263 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 320 270 0 0 {name=l264 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 320 300 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 370 0 0 {name=l266 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 280 400 0 0 {name=l267 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 320 430 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 580 0 0 {name=l270 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 280 550 0 0 {name=l271 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 320 520 0 0 {name=l272 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 320 550 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 620 0 0 {name=l274 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 280 650 0 0 {name=l275 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 320 680 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 650 0 0 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 320 0 0 {name=l278 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 450 380 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 570 0 0 {name=l280 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 450 630 0 0 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 330 0 0 {name=l282 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 630 300 0 0 {name=l283 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 670 270 0 0 {name=l284 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 670 300 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 370 0 0 {name=l286 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 630 400 0 0 {name=l287 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 670 430 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 400 0 0 {name=l289 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 580 0 0 {name=l290 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 630 550 0 0 {name=l291 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 670 520 0 0 {name=l292 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 670 550 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 620 0 0 {name=l294 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 630 650 0 0 {name=l295 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 670 680 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 650 0 0 {name=l297 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 330 0 0 {name=l298 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 780 300 0 0 {name=l299 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 820 270 0 0 {name=l300 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 820 300 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 370 0 0 {name=l302 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 780 400 0 0 {name=l303 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 820 430 0 0 {name=l304 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 580 0 0 {name=l306 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 780 550 0 0 {name=l307 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 820 520 0 0 {name=l308 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 820 550 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 620 0 0 {name=l310 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 780 650 0 0 {name=l311 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 820 680 0 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 650 0 0 {name=l313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 320 0 0 {name=l314 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 950 380 0 0 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 570 0 0 {name=l316 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 950 630 0 0 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 330 0 0 {name=l318 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l319 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 1170 270 0 0 {name=l320 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1170 300 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 370 0 0 {name=l322 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l323 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 1170 430 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 400 0 0 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 580 0 0 {name=l326 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1130 550 0 0 {name=l327 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 1170 520 0 0 {name=l328 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1170 550 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 620 0 0 {name=l330 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1130 650 0 0 {name=l331 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 1170 680 0 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 650 0 0 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l334 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l335 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l336 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l338 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l339 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l340 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l342 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l343 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l344 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l346 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l347 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 320 0 0 {name=l350 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1450 380 0 0 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 570 0 0 {name=l352 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1450 630 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 330 0 0 {name=l354 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1630 300 0 0 {name=l355 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1670 270 0 0 {name=l356 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1670 300 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1670 370 0 0 {name=l358 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l359 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1670 430 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 400 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 580 0 0 {name=l362 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l363 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1670 520 0 0 {name=l364 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1670 550 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1670 620 0 0 {name=l366 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1630 650 0 0 {name=l367 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1670 680 0 0 {name=l368 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 650 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l370 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l371 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l372 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l374 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l375 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l377 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l378 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l379 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l380 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l382 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l383 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l384 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l385 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1950 320 0 0 {name=l386 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1950 380 0 0 {name=l387 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1950 570 0 0 {name=l388 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l389 sig_type=std_logic lab=vss}
T {drives the rail switch gate} 40 -820 0 0 0.2 0.2 {}
T {Digital inputs buffered by two inverters each} 0 -880 0 0 0.2 0.2 {}
T {L 2 for mirror accuracy. ibias is the filtered gate line from the bias, whose diode (88 devices at 160 uA) sets the leg unit (two devices) to 3.6 uA.} 40 -420 0 0 0.2 0.2 {}
T {Base leg switch is tied on so every leg sees the same drain drop} 150 -580 0 0 0.2 0.2 {}
T {Replica legs at half scale feed the 2:1 iband mirror} 150 -80 0 0 0.2 0.2 {}
T {2:1} 940 -270 0 0 0.2 0.2 {}
T {iband = Iband/4} 1090 -270 0 0 0.2 0.2 {}
T {lvt and L 1: idac 0.9 to 1.1 V at tt} 940 -620 0 0 0.2 0.2 {}
T {header, 20x the diode} 1140 -620 0 0 0.2 0.2 {}
T {ipump = Iheader/20} 1340 -620 0 0 0.2 0.2 {}
T {The pump copy stays on while the ring is stopped, so the pump and vcm are settled at restart; the pump has its own enable.} 1340 -470 0 0 0.2 0.2 {}
T {idac and header gate, 60 um route} 1470 -620 0 0 0.2 0.2 {}
T {Rail switch, 3 x 80 um for 0.1 V at 2.3 mA. Opening it stops the ring with the header still biased, for a fast restart.} 1140 -470 0 0 0.2 0.2 {}
T {p[0] and p[1] are pulled low while stopped, so the held state is differential and the restart phase is fixed. Six dummies keep the node loads equal.} 150 770 0 0 0.2 0.2 {}
T {W 8 L 0.5 with Rs 0.69 x 12 um: 0.7 mS into the rail} 1640 -320 0 0 0.2 0.2 {}
T {Rs, same material as Rp} 1640 -200 0 0 0.2 0.2 {}
T {8x into the rail} 1790 -470 0 0 0.2 0.2 {}
T {Supplies about half the leg's current at vp = 0.9 V, so only the rest reaches the rail. A fixed rail offset would shrink the band range.} 2090 -320 0 0 0.2 0.2 {}
T {W 24/48: 800 MHz near 3 mW. L 0.3/0.35: flicker.} 190 280 0 0 0.2 0.2 {}
T {Latch at 3/8 strength. At 1/4 the ring can lock up with a = b in every stage.} 340 280 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 470 330 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 470 580 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 970 330 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 970 580 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 1470 330 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 1470 580 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 1970 330 0 0 0.2 0.2 {}
T {30 um met1 to next stage} 1970 580 0 0 0.2 0.2 {}
T {lvt ring: vr near 1.0 V at 800 MHz keeps the header saturated at ss} 150 220 0 0 0.2 0.2 {}
