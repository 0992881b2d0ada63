v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} 260 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} 420 -560 0 0 {name=p3 lab=img}
C {ipin.sym} 580 -560 0 0 {name=p4 lab=img_b}
C {ipin.sym} 5700 -360 0 0 {name=p5 lab=vrefp}
C {ipin.sym} 5700 260 0 0 {name=p6 lab=vrefn}
C {opin.sym} 3080 -90 0 0 {name=p7 lab=vcmi}
C {opin.sym} 4780 90 0 0 {name=p8 lab=vbp1}
C {opin.sym} 3760 -90 0 0 {name=p9 lab=vbn2}
C {opin.sym} 5120 90 0 0 {name=p10 lab=vbp2}
C {opin.sym} 4440 -90 0 0 {name=p11 lab=vcn}
C {opin.sym} 5460 90 0 0 {name=p12 lab=vcp}
C {opin.sym} 5960 -60 0 0 {name=p13 lab=vcmo}
C {opin.sym} 3420 -90 0 0 {name=p14 lab=vctl1}
C {opin.sym} 4100 -90 0 0 {name=p15 lab=vctl2}
C {sky130_fd_pr/nfet3_01v8.sym} 220 120 0 1 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 380 120 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=RS W=1.41 L=70.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -240 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 220 -240 0 1 {name=MP4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 460 400 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 460 520 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 640 460 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 980 -240 0 0 {name=MU0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 -240 0 0 {name=MU1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 0 0 0 {name=MUS1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 0 2 1 {name=MUS1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -240 0 0 {name=MU2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 0 0 0 {name=MUS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 0 2 1 {name=MUS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -240 0 0 {name=MU3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 0 0 0 {name=MUS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 0 2 1 {name=MUS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 980 240 0 0 {name=MNM L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 240 0 0 {name=MNK1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4560 240 0 0 {name=MNK2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4900 240 0 0 {name=MNK3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 5240 240 0 0 {name=MNK4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 -240 0 0 {name=MPM L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 -240 0 0 {name=MPK1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 -240 0 0 {name=MPK2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3540 -240 0 0 {name=MPK3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3880 -240 0 0 {name=MPK4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 4220 -240 0 0 {name=MPK5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 240 0 0 {name=MRCMI L=0.3 W=3.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 240 0 0 {name=MRCTL1 L=0.3 W=3.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4560 -240 0 0 {name=MRBP1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3540 240 0 0 {name=MRBN2 L=0.3 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 240 0 0 {name=MRCTL2 L=0.3 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4900 -240 0 0 {name=MRBP2 L=0.3 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4220 0 0 0 {name=MRCNB L=0.3 W=1.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4220 240 0 0 {name=MRCNA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 5240 0 0 0 {name=MRCPB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 5240 -240 0 0 {name=MRCPA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/res_high_po.sym} 5820 -300 0 0 {name=RD1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 -180 0 0 {name=RD2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 60 0 0 {name=RD3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 180 0 0 {name=RD4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 0 0 0 {name=CDCMI model=cap_mim_m3_1 W=7.72 L=7.72 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 0 0 0 {name=CDVCTL1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 0 0 0 {name=CDVBN2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 0 0 0 {name=CDVCTL2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 0 0 0 {name=CDVCN model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5960 0 0 0 {name=CDVCMO model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 0 2 1 {name=CDVBP1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 0 2 1 {name=CDVBP2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5460 0 2 1 {name=CDVCP model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
N 200 -270 200 -290 {lab=vdd}
N 400 -270 400 -290 {lab=vdd}
N 240 -240 340 -240 {lab=nb}
N 340 -240 360 -240 {lab=nb}
N 340 -240 340 -170 {lab=nb}
N 340 -170 400 -170 {lab=nb}
N 240 120 260 120 {lab=na}
N 260 120 300 120 {lab=na}
N 300 120 360 120 {lab=na}
N 260 120 260 50 {lab=na}
N 260 50 200 50 {lab=na}
N 200 -210 200 50 {lab=na}
N 200 50 200 90 {lab=na}
N 400 -210 400 -170 {lab=nb}
N 400 -170 400 -40 {lab=nb}
N 400 -40 400 90 {lab=nb}
N 200 150 200 170 {lab=vss}
N 400 150 400 170 {lab=nr}
N 400 170 400 190 {lab=nr}
N 400 250 400 270 {lab=vss}
N 480 370 480 350 {lab=vdd}
N 480 430 480 460 {lab=st}
N 480 460 480 490 {lab=st}
N 480 550 480 570 {lab=vss}
N 300 120 300 520 {lab=na}
N 300 520 370 520 {lab=na}
N 370 520 440 520 {lab=na}
N 480 460 550 460 {lab=st}
N 550 460 620 460 {lab=st}
N 660 490 660 510 {lab=vss}
N 400 -40 660 -40 {lab=nb}
N 660 -40 660 430 {lab=nb}
N 660 -40 900 -40 {lab=nb}
N 900 -40 900 -320 {lab=nb}
N 900 -320 940 -320 {lab=nb}
N 940 -320 1180 -320 {lab=nb}
N 1180 -320 1480 -320 {lab=nb}
N 1480 -320 1620 -320 {lab=nb}
N 1620 -320 2060 -320 {lab=nb}
N 1000 -270 1000 -290 {lab=vdd}
N 960 -240 940 -240 {lab=nb}
N 940 -240 940 -320 {lab=nb}
N 1000 -210 1000 90 {lab=nm}
N 1000 90 1000 150 {lab=nm}
N 1000 150 1000 210 {lab=nm}
N 1240 -270 1240 -290 {lab=vdd}
N 1200 -240 1180 -240 {lab=nb}
N 1180 -240 1180 -320 {lab=nb}
N 1240 -210 1240 -60 {lab=nu1}
N 1240 -60 1240 -30 {lab=nu1}
N 1240 -60 1340 -60 {lab=nu1}
N 1340 -60 1440 -60 {lab=nu1}
N 1440 -60 1440 -30 {lab=nu1}
N 1240 30 1240 90 {lab=nm}
N 1440 30 1440 90 {lab=nm}
N 1680 -270 1680 -290 {lab=vdd}
N 1640 -240 1620 -240 {lab=nb}
N 1620 -240 1620 -320 {lab=nb}
N 1680 -210 1680 -60 {lab=nu2}
N 1680 -60 1680 -30 {lab=nu2}
N 1680 -60 1780 -60 {lab=nu2}
N 1780 -60 1880 -60 {lab=nu2}
N 1880 -60 1880 -30 {lab=nu2}
N 1680 30 1680 90 {lab=nm}
N 1880 30 1880 90 {lab=nm}
N 2120 -270 2120 -290 {lab=vdd}
N 2080 -240 2060 -240 {lab=nb}
N 2060 -240 2060 -320 {lab=nb}
N 2120 -210 2120 -60 {lab=nu3}
N 2120 -60 2120 -30 {lab=nu3}
N 2120 -60 2220 -60 {lab=nu3}
N 2220 -60 2320 -60 {lab=nu3}
N 2320 -60 2320 -30 {lab=nu3}
N 2120 30 2120 90 {lab=nm}
N 2320 30 2320 90 {lab=nm}
N 1000 90 1240 90 {lab=nm}
N 1240 90 1440 90 {lab=nm}
N 1440 90 1460 90 {lab=nm}
N 1460 90 1680 90 {lab=nm}
N 1680 90 1880 90 {lab=nm}
N 1880 90 2120 90 {lab=nm}
N 2120 90 2320 90 {lab=nm}
N 1000 270 1000 290 {lab=vss}
N 960 240 960 330 {lab=nm}
N 960 240 940 240 {lab=nm}
N 940 240 940 150 {lab=nm}
N 940 150 1000 150 {lab=nm}
N 2600 -270 2600 -290 {lab=vdd}
N 2560 -240 2540 -240 {lab=pm}
N 2540 -240 2540 -320 {lab=pm}
N 2560 -240 2560 -170 {lab=pm}
N 2560 -170 2600 -170 {lab=pm}
N 2600 270 2600 290 {lab=vss}
N 2560 240 2560 330 {lab=nm}
N 2600 -210 2600 -170 {lab=pm}
N 2600 -170 2600 210 {lab=pm}
N 2880 -270 2880 -290 {lab=vdd}
N 2840 -240 2820 -240 {lab=pm}
N 2820 -240 2820 -320 {lab=pm}
N 2880 270 2880 290 {lab=vss}
N 2880 -210 2880 -90 {lab=vcmi}
N 2880 -90 2880 180 {lab=vcmi}
N 2880 180 2880 210 {lab=vcmi}
N 2840 240 2840 180 {lab=vcmi}
N 2840 180 2880 180 {lab=vcmi}
N 3080 30 3080 50 {lab=vss}
N 2880 -90 3080 -90 {lab=vcmi}
N 3080 -90 3080 -30 {lab=vcmi}
N 3220 -270 3220 -290 {lab=vdd}
N 3180 -240 3160 -240 {lab=pm}
N 3160 -240 3160 -320 {lab=pm}
N 3220 270 3220 290 {lab=vss}
N 3220 -210 3220 -90 {lab=vctl1}
N 3220 -90 3220 180 {lab=vctl1}
N 3220 180 3220 210 {lab=vctl1}
N 3180 240 3180 180 {lab=vctl1}
N 3180 180 3220 180 {lab=vctl1}
N 3420 30 3420 50 {lab=vss}
N 3220 -90 3420 -90 {lab=vctl1}
N 3420 -90 3420 -30 {lab=vctl1}
N 3560 -270 3560 -290 {lab=vdd}
N 3520 -240 3500 -240 {lab=pm}
N 3500 -240 3500 -320 {lab=pm}
N 3560 270 3560 290 {lab=vss}
N 3560 -210 3560 -90 {lab=vbn2}
N 3560 -90 3560 180 {lab=vbn2}
N 3560 180 3560 210 {lab=vbn2}
N 3520 240 3520 180 {lab=vbn2}
N 3520 180 3560 180 {lab=vbn2}
N 3760 30 3760 50 {lab=vss}
N 3560 -90 3760 -90 {lab=vbn2}
N 3760 -90 3760 -30 {lab=vbn2}
N 3900 -270 3900 -290 {lab=vdd}
N 3860 -240 3840 -240 {lab=pm}
N 3840 -240 3840 -320 {lab=pm}
N 3900 270 3900 290 {lab=vss}
N 3900 -210 3900 -90 {lab=vctl2}
N 3900 -90 3900 180 {lab=vctl2}
N 3900 180 3900 210 {lab=vctl2}
N 3860 240 3860 180 {lab=vctl2}
N 3860 180 3900 180 {lab=vctl2}
N 4100 30 4100 50 {lab=vss}
N 3900 -90 4100 -90 {lab=vctl2}
N 4100 -90 4100 -30 {lab=vctl2}
N 4240 -270 4240 -290 {lab=vdd}
N 4200 -240 4180 -240 {lab=pm}
N 4180 -240 4180 -320 {lab=pm}
N 4240 270 4240 290 {lab=vss}
N 4240 -210 4240 -90 {lab=vcn}
N 4240 -90 4240 -60 {lab=vcn}
N 4240 -60 4240 -30 {lab=vcn}
N 4200 0 4200 -60 {lab=vcn}
N 4200 -60 4240 -60 {lab=vcn}
N 4200 0 4180 0 {lab=vcn}
N 4180 0 4180 240 {lab=vcn}
N 4180 240 4200 240 {lab=vcn}
N 4240 30 4240 120 {lab=cnm}
N 4240 120 4240 210 {lab=cnm}
N 4440 30 4440 50 {lab=vss}
N 4240 -90 4440 -90 {lab=vcn}
N 4440 -90 4440 -30 {lab=vcn}
N 2540 -320 2820 -320 {lab=pm}
N 2820 -320 3160 -320 {lab=pm}
N 3160 -320 3360 -320 {lab=pm}
N 3360 -320 3500 -320 {lab=pm}
N 3500 -320 3840 -320 {lab=pm}
N 3840 -320 4180 -320 {lab=pm}
N 4580 -270 4580 -290 {lab=vdd}
N 4580 270 4580 290 {lab=vss}
N 4540 240 4540 330 {lab=nm}
N 4580 -210 4580 -170 {lab=vbp1}
N 4580 -170 4580 90 {lab=vbp1}
N 4580 90 4580 210 {lab=vbp1}
N 4540 -240 4540 -170 {lab=vbp1}
N 4540 -170 4580 -170 {lab=vbp1}
N 4780 -30 4780 -50 {lab=vdd}
N 4580 90 4780 90 {lab=vbp1}
N 4780 90 4780 30 {lab=vbp1}
N 4920 -270 4920 -290 {lab=vdd}
N 4920 270 4920 290 {lab=vss}
N 4880 240 4880 330 {lab=nm}
N 4920 -210 4920 -170 {lab=vbp2}
N 4920 -170 4920 90 {lab=vbp2}
N 4920 90 4920 210 {lab=vbp2}
N 4880 -240 4880 -170 {lab=vbp2}
N 4880 -170 4920 -170 {lab=vbp2}
N 5120 -30 5120 -50 {lab=vdd}
N 4920 90 5120 90 {lab=vbp2}
N 5120 90 5120 30 {lab=vbp2}
N 5260 -270 5260 -290 {lab=vdd}
N 5260 270 5260 290 {lab=vss}
N 5220 240 5220 330 {lab=nm}
N 5260 -210 5260 -120 {lab=cpm}
N 5260 -120 5260 -30 {lab=cpm}
N 5260 30 5260 60 {lab=vcp}
N 5260 60 5260 90 {lab=vcp}
N 5260 90 5260 210 {lab=vcp}
N 5220 0 5220 60 {lab=vcp}
N 5220 60 5260 60 {lab=vcp}
N 5220 0 5200 0 {lab=vcp}
N 5200 0 5200 -240 {lab=vcp}
N 5200 -240 5220 -240 {lab=vcp}
N 5460 -30 5460 -50 {lab=vdd}
N 5260 90 5460 90 {lab=vcp}
N 5460 90 5460 30 {lab=vcp}
N 960 330 2560 330 {lab=nm}
N 2560 330 4540 330 {lab=nm}
N 4540 330 4880 330 {lab=nm}
N 4880 330 5220 330 {lab=nm}
N 5820 -270 5820 -240 {lab=dv1}
N 5820 -240 5820 -210 {lab=dv1}
N 5820 -150 5820 -60 {lab=vcmo}
N 5820 -60 5820 30 {lab=vcmo}
N 5820 90 5820 120 {lab=dv2}
N 5820 120 5820 150 {lab=dv2}
N 5700 -360 5820 -360 {lab=vrefp}
N 5820 -360 5820 -330 {lab=vrefp}
N 5820 210 5820 260 {lab=vrefn}
N 5820 260 5700 260 {lab=vrefn}
N 5960 30 5960 50 {lab=vss}
N 5820 -60 5960 -60 {lab=vcmo}
N 5960 -60 5960 -30 {lab=vcmo}
C {lab_pin.sym} 200 -290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 170 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 270 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l5 sig_type=std_logic lab=vss}
T {core} 100 -420 0 0 0.5 0.5 {}
T {core, 5 uA} 180 195 0 1 0.2 0.2 {}
T {four times mn1} 510 120 0 0 0.2 0.2 {}
T {sets gm of mn2} 510 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 350 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 400 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 570 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 510 0 1 {name=l9 sig_type=std_logic lab=vss}
T {start-up} 760 370 0 0 0.5 0.5 {}
T {weak pull-up, about 1 uA} 580 395 0 0 0.2 0.2 {}
T {pulls nb low while the core is off} 760 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -290 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 0 0 0 {name=l12 sig_type=std_logic lab=img_b}
C {lab_pin.sym} 1400 0 0 0 {name=l13 sig_type=std_logic lab=img}
C {lab_pin.sym} 1680 -290 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 0 0 0 {name=l15 sig_type=std_logic lab=img_b}
C {lab_pin.sym} 1840 0 0 0 {name=l16 sig_type=std_logic lab=img}
C {lab_pin.sym} 2120 -290 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=img_b}
C {lab_pin.sym} 2280 0 0 0 {name=l19 sig_type=std_logic lab=img}
C {lab_pin.sym} 1000 290 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4:1 mode mirror} 900 -420 0 0 0.5 0.5 {}
T {unit always on} 1020 -170 0 0 0.2 0.2 {}
T {20 uA imaging, 5 uA monitor} 1040 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -290 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 290 0 1 {name=l22 sig_type=std_logic lab=vss}
T {10 uA} 2900 -170 0 0 0.2 0.2 {}
T {2 pF, takes the sampler} 3020 80 0 0 0.2 0.2 {}
T {charge dumps} 3020 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -290 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 290 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 50 0 1 {name=l25 sig_type=std_logic lab=vss}
T {1/6 of the stage 1 input} 2820 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -290 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1/9 of the stage 1 cm pair} 3160 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3560 -290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 50 0 1 {name=l31 sig_type=std_logic lab=vss}
T {1/25 of the stage 2 nmos} 3500 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 -290 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 290 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 50 0 1 {name=l34 sig_type=std_logic lab=vss}
T {1/25 of the stage 2 cm pair} 3840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 4240 -290 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 290 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 50 0 1 {name=l37 sig_type=std_logic lab=vss}
T {cascode replica at 6 uA/um} 4260 100 0 0 0.2 0.2 {}
T {triode, sets 0.2 V on the input drain} 4180 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 4580 -290 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 -50 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1/6 of the stage 1 pmos input} 4600 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4920 -290 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 -50 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {1/25 of the stage 2 pmos} 4940 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 5260 -290 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 290 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5460 -50 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {triode, sets 0.25 V on the input drain} 5280 -180 0 0 0.2 0.2 {}
T {cascode replica at 2.5 uA/um} 5280 -120 0 0 0.2 0.2 {}
T {references} 2500 -420 0 0 0.5 0.5 {}
C {lab_pin.sym} 5800 -300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5800 -180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5800 60 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5800 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5960 50 0 1 {name=l51 sig_type=std_logic lab=vss}
T {vcmo divider} 5720 -460 0 0 0.5 0.5 {}
T {centre of the reference pair} 5720 -420 0 0 0.2 0.2 {}
C {lab_wire.sym} 4240 120 0 0 {name=l52 sig_type=std_logic lab=cnm}
C {lab_wire.sym} 5260 -120 0 0 {name=l53 sig_type=std_logic lab=cpm}
C {lab_wire.sym} 5820 -240 0 0 {name=l54 sig_type=std_logic lab=dv1}
C {lab_wire.sym} 5820 120 0 0 {name=l55 sig_type=std_logic lab=dv2}
C {lab_wire.sym} 370 520 0 0 {name=l56 sig_type=std_logic lab=na}
C {lab_wire.sym} 1480 -320 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1460 90 0 0 {name=l58 sig_type=std_logic lab=nm}
C {lab_wire.sym} 400 170 0 0 {name=l59 sig_type=std_logic lab=nr}
C {lab_wire.sym} 1340 -60 0 0 {name=l60 sig_type=std_logic lab=nu1}
C {lab_wire.sym} 1780 -60 0 0 {name=l61 sig_type=std_logic lab=nu2}
C {lab_wire.sym} 2220 -60 0 0 {name=l62 sig_type=std_logic lab=nu3}
C {lab_wire.sym} 3360 -320 0 0 {name=l63 sig_type=std_logic lab=pm}
C {lab_wire.sym} 550 460 0 0 {name=l64 sig_type=std_logic lab=st}
