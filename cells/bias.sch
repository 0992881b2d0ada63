v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=img}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=img_b}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vrefn}
C {opin.sym} -400 -460 0 0 {name=p7 lab=vcmi}
C {opin.sym} -400 -440 0 0 {name=p8 lab=vbp1}
C {opin.sym} -400 -420 0 0 {name=p9 lab=vbn2}
C {opin.sym} -400 -400 0 0 {name=p10 lab=vbp2}
C {opin.sym} -400 -380 0 0 {name=p11 lab=vcn}
C {opin.sym} -400 -360 0 0 {name=p12 lab=vcp}
C {opin.sym} -400 -340 0 0 {name=p13 lab=vcmo}
C {opin.sym} -400 -320 0 0 {name=p14 lab=vctl1}
C {opin.sym} -400 -300 0 0 {name=p15 lab=vctl2}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=na}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=na}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {core, 5 uA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=na}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vss}
T {four times mn1} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RS W=1.41 L=70.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 800 430 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l11 lab=vss}
T {sets gm of mn2} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 1180 400 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 1220 370 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l16 lab=na}
C {lab_pin.sym} 1580 400 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1620 370 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l20 lab=st}
C {lab_pin.sym} 1980 400 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 400 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l24 lab=st}
C {lab_pin.sym} 2380 400 0 0 {name=l25 lab=na}
C {lab_pin.sym} 2420 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l28 lab=nb}
C {lab_pin.sym} 2780 400 0 0 {name=l29 lab=st}
C {lab_pin.sym} 2820 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l31 lab=vss}
T {pulls nb low while the core is off} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MU0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l32 lab=nm}
C {lab_pin.sym} -20 700 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 20 670 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l35 lab=vdd}
T {unit always on} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MU1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l36 lab=nu1}
C {lab_pin.sym} 380 700 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 420 670 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 420 700 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MUS1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l40 lab=nm}
C {lab_pin.sym} 780 700 0 0 {name=l41 lab=img_b}
C {lab_pin.sym} 820 670 0 1 {name=l42 lab=nu1}
C {lab_pin.sym} 820 700 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MUS1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l44 lab=nm}
C {lab_pin.sym} 1180 700 0 0 {name=l45 lab=img}
C {lab_pin.sym} 1220 730 0 1 {name=l46 lab=nu1}
C {lab_pin.sym} 1220 700 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MU2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l48 lab=nu2}
C {lab_pin.sym} 1580 700 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1620 670 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 700 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MUS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l52 lab=nm}
C {lab_pin.sym} 1980 700 0 0 {name=l53 lab=img_b}
C {lab_pin.sym} 2020 670 0 1 {name=l54 lab=nu2}
C {lab_pin.sym} 2020 700 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MUS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l56 lab=nm}
C {lab_pin.sym} 2380 700 0 0 {name=l57 lab=img}
C {lab_pin.sym} 2420 730 0 1 {name=l58 lab=nu2}
C {lab_pin.sym} 2420 700 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MU3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l60 lab=nu3}
C {lab_pin.sym} 2780 700 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 2820 670 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2820 700 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MUS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l64 lab=nm}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=img_b}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=nu3}
C {lab_pin.sym} 20 1000 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MUS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l68 lab=nm}
C {lab_pin.sym} 380 1000 0 0 {name=l69 lab=img}
C {lab_pin.sym} 420 1030 0 1 {name=l70 lab=nu3}
C {lab_pin.sym} 420 1000 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNM L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l72 lab=nm}
C {lab_pin.sym} 780 1000 0 0 {name=l73 lab=nm}
C {lab_pin.sym} 820 1030 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l75 lab=vss}
T {20 uA imaging, 5 uA monitor} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNK1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l76 lab=pm}
C {lab_pin.sym} 1180 1000 0 0 {name=l77 lab=nm}
C {lab_pin.sym} 1220 1030 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNK2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l80 lab=vbp1}
C {lab_pin.sym} 1580 1000 0 0 {name=l81 lab=nm}
C {lab_pin.sym} 1620 1030 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNK3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l84 lab=vbp2}
C {lab_pin.sym} 1980 1000 0 0 {name=l85 lab=nm}
C {lab_pin.sym} 2020 1030 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MNK4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l88 lab=vcp}
C {lab_pin.sym} 2380 1000 0 0 {name=l89 lab=nm}
C {lab_pin.sym} 2420 1030 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MPM L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 1 {name=l92 lab=pm}
C {lab_pin.sym} 2780 1000 0 0 {name=l93 lab=pm}
C {lab_pin.sym} 2820 970 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2820 1000 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPK1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l96 lab=vcmi}
C {lab_pin.sym} -20 1300 0 0 {name=l97 lab=pm}
C {lab_pin.sym} 20 1270 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l99 lab=vdd}
T {10 uA} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPK2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l100 lab=vctl1}
C {lab_pin.sym} 380 1300 0 0 {name=l101 lab=pm}
C {lab_pin.sym} 420 1270 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 420 1300 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPK3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l104 lab=vbn2}
C {lab_pin.sym} 780 1300 0 0 {name=l105 lab=pm}
C {lab_pin.sym} 820 1270 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPK4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l108 lab=vctl2}
C {lab_pin.sym} 1180 1300 0 0 {name=l109 lab=pm}
C {lab_pin.sym} 1220 1270 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MPK5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=l112 lab=vcn}
C {lab_pin.sym} 1580 1300 0 0 {name=l113 lab=pm}
C {lab_pin.sym} 1620 1270 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MRCMI L=0.3 W=3.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l116 lab=vcmi}
C {lab_pin.sym} 1980 1300 0 0 {name=l117 lab=vcmi}
C {lab_pin.sym} 2020 1330 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l119 lab=vss}
T {1/6 of the stage 1 input} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MRCTL1 L=0.3 W=3.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l120 lab=vctl1}
C {lab_pin.sym} 2380 1300 0 0 {name=l121 lab=vctl1}
C {lab_pin.sym} 2420 1330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l123 lab=vss}
T {1/9 of the stage 1 cm pair} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=MRBP1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 1 {name=l124 lab=vbp1}
C {lab_pin.sym} 2780 1300 0 0 {name=l125 lab=vbp1}
C {lab_pin.sym} 2820 1270 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2820 1300 0 1 {name=l127 lab=vdd}
T {1/6 of the stage 1 pmos input} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MRBN2 L=0.3 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l128 lab=vbn2}
C {lab_pin.sym} -20 1600 0 0 {name=l129 lab=vbn2}
C {lab_pin.sym} 20 1630 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l131 lab=vss}
T {1/25 of the stage 2 nmos} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MRCTL2 L=0.3 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l132 lab=vctl2}
C {lab_pin.sym} 380 1600 0 0 {name=l133 lab=vctl2}
C {lab_pin.sym} 420 1630 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l135 lab=vss}
T {1/25 of the stage 2 cm pair} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MRBP2 L=0.3 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l136 lab=vbp2}
C {lab_pin.sym} 780 1600 0 0 {name=l137 lab=vbp2}
C {lab_pin.sym} 820 1570 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 820 1600 0 1 {name=l139 lab=vdd}
T {1/25 of the stage 2 pmos} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MRCNB L=0.3 W=1.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l140 lab=vcn}
C {lab_pin.sym} 1180 1600 0 0 {name=l141 lab=vcn}
C {lab_pin.sym} 1220 1630 0 1 {name=l142 lab=cnm}
C {lab_pin.sym} 1220 1600 0 1 {name=l143 lab=vss}
T {cascode replica at 6 uA/um} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MRCNA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l144 lab=cnm}
C {lab_pin.sym} 1580 1600 0 0 {name=l145 lab=vcn}
C {lab_pin.sym} 1620 1630 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l147 lab=vss}
T {triode, sets 0.2 V on the input drain} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MRCPB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l148 lab=vcp}
C {lab_pin.sym} 1980 1600 0 0 {name=l149 lab=vcp}
C {lab_pin.sym} 2020 1570 0 1 {name=l150 lab=cpm}
C {lab_pin.sym} 2020 1600 0 1 {name=l151 lab=vdd}
T {cascode replica at 2.5 uA/um} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MRCPA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 1 {name=l152 lab=cpm}
C {lab_pin.sym} 2380 1600 0 0 {name=l153 lab=vcp}
C {lab_pin.sym} 2420 1570 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2420 1600 0 1 {name=l155 lab=vdd}
T {triode, sets 0.25 V on the input drain} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1600 0 0 {name=RD1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1570 0 0 {name=l156 lab=vrefp}
C {lab_pin.sym} 2800 1630 0 0 {name=l157 lab=dv1}
C {lab_pin.sym} 2780 1600 0 0 {name=l158 lab=vss}
T {centre of the reference pair} 2840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=RD2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l159 lab=dv1}
C {lab_pin.sym} 0 1930 0 0 {name=l160 lab=vcmo}
C {lab_pin.sym} -20 1900 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1900 0 0 {name=RD3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1870 0 0 {name=l162 lab=vcmo}
C {lab_pin.sym} 400 1930 0 0 {name=l163 lab=dv2}
C {lab_pin.sym} 380 1900 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1900 0 0 {name=RD4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1870 0 0 {name=l165 lab=dv2}
C {lab_pin.sym} 800 1930 0 0 {name=l166 lab=vrefn}
C {lab_pin.sym} 780 1900 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1900 0 0 {name=CDCMI model=cap_mim_m3_1 W=7.72 L=7.72 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l168 lab=vcmi}
C {lab_pin.sym} 1200 1930 0 0 {name=l169 lab=vss}
T {2 pF, takes the sampler charge dumps} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1900 0 0 {name=CDVCTL1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l170 lab=vctl1}
C {lab_pin.sym} 1600 1930 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1900 0 0 {name=CDVBN2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 1870 0 0 {name=l172 lab=vbn2}
C {lab_pin.sym} 2000 1930 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1900 0 0 {name=CDVCTL2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 1870 0 0 {name=l174 lab=vctl2}
C {lab_pin.sym} 2400 1930 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1900 0 0 {name=CDVCN model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 2800 1870 0 0 {name=l176 lab=vcn}
C {lab_pin.sym} 2800 1930 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CDVCMO model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l178 lab=vcmo}
C {lab_pin.sym} 0 2230 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2200 0 0 {name=CDVBP1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l180 lab=vbp1}
C {lab_pin.sym} 400 2230 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=CDVBP2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l182 lab=vbp2}
C {lab_pin.sym} 800 2230 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2200 0 0 {name=CDVCP model=cap_mim_m3_1 W=7.72 L=7.72 MF=8 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l184 lab=vcp}
C {lab_pin.sym} 1200 2230 0 0 {name=l185 lab=vdd}
