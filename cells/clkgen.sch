v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1340 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -1320 0 0 {name=p4 lab=preset}
C {ipin.sym} -200 -1300 0 0 {name=p5 lab=imaging}
C {opin.sym} -200 -1280 0 0 {name=p6 lab=phi1}
C {opin.sym} -200 -1260 0 0 {name=p7 lab=phi1_b}
C {opin.sym} -200 -1240 0 0 {name=p8 lab=phi1e}
C {opin.sym} -200 -1220 0 0 {name=p9 lab=phi1e_b}
C {opin.sym} -200 -1200 0 0 {name=p10 lab=phi2}
C {opin.sym} -200 -1180 0 0 {name=p11 lab=phi2_b}
C {opin.sym} -200 -1160 0 0 {name=p12 lab=pre}
C {opin.sym} -200 -1140 0 0 {name=p13 lab=pre_b}
C {opin.sym} -200 -1120 0 0 {name=p14 lab=img}
C {opin.sym} -200 -1100 0 0 {name=p15 lab=img_b}
T {clock input} 40 110 0 0 0.2 0.2 {}
T {small, one gate load on the bench clock} 230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 360 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 400 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 580 230 0 1 {name=l11 lab=clk_buf}
C {lab_pin.sym} 580 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 720 200 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 760 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l16 lab=vss}
T {non-overlap nor pair} 40 350 0 0 0.2 0.2 {}
T {each phase starts only once the other phase and its late complement are off} 40 320 0 0 0.2 0.2 {}
T {series pmos doubled for equal edges} 230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 440 0 0 {name=l18 lab=clk_b}
C {lab_pin.sym} 220 470 0 1 {name=l19 lab=sample_nor}
C {lab_pin.sym} 220 440 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 440 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l21 lab=sample_nor}
C {lab_pin.sym} 360 440 0 0 {name=l22 lab=hold_on}
C {lab_pin.sym} 400 470 0 1 {name=l23 lab=sample0}
C {lab_pin.sym} 400 440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 410 0 1 {name=l25 lab=sample0}
C {lab_pin.sym} 540 440 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 580 470 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 440 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 410 0 1 {name=l29 lab=sample0}
C {lab_pin.sym} 720 440 0 0 {name=l30 lab=hold_on}
C {lab_pin.sym} 760 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 760 440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 440 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 900 440 0 0 {name=l34 lab=clk_buf}
C {lab_pin.sym} 940 470 0 1 {name=l35 lab=hold_nor}
C {lab_pin.sym} 940 440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l37 lab=hold_nor}
C {lab_pin.sym} 1080 440 0 0 {name=l38 lab=sample_on}
C {lab_pin.sym} 1120 470 0 1 {name=l39 lab=hold0}
C {lab_pin.sym} 1120 440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l41 lab=hold0}
C {lab_pin.sym} 1260 440 0 0 {name=l42 lab=clk_buf}
C {lab_pin.sym} 1300 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 410 0 1 {name=l45 lab=hold0}
C {lab_pin.sym} 1440 440 0 0 {name=l46 lab=sample_on}
C {lab_pin.sym} 1480 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 440 0 1 {name=l48 lab=vss}
T {sample delay, sets the phi1e lead} 40 550 0 0 0.2 0.2 {}
T {long channel, phi1e falls about 1 ns early} 230 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=M13 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=sample0}
C {lab_pin.sym} 220 670 0 1 {name=l51 lab=sample1}
C {lab_pin.sym} 220 640 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 640 0 0 {name=M14 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 610 0 1 {name=l53 lab=sample1}
C {lab_pin.sym} 360 640 0 0 {name=l54 lab=sample0}
C {lab_pin.sym} 400 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 400 640 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=M15 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l58 lab=sample1}
C {lab_pin.sym} 580 670 0 1 {name=l59 lab=sample2}
C {lab_pin.sym} 580 640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 640 0 0 {name=M16 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 610 0 1 {name=l61 lab=sample2}
C {lab_pin.sym} 720 640 0 0 {name=l62 lab=sample1}
C {lab_pin.sym} 760 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 760 640 0 1 {name=l64 lab=vss}
T {phi1 drivers} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 840 0 0 {name=l66 lab=sample2}
C {lab_pin.sym} 220 870 0 1 {name=l67 lab=phi1_drive}
C {lab_pin.sym} 220 840 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 840 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 810 0 1 {name=l69 lab=phi1_drive}
C {lab_pin.sym} 360 840 0 0 {name=l70 lab=sample2}
C {lab_pin.sym} 400 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 400 840 0 1 {name=l72 lab=vss}
T {drives about 300 ff} 590 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 840 0 0 {name=M19 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 810 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l74 lab=phi1_drive}
C {lab_pin.sym} 580 870 0 1 {name=l75 lab=phi1}
C {lab_pin.sym} 580 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 840 0 0 {name=M20 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 810 0 1 {name=l77 lab=phi1}
C {lab_pin.sym} 720 840 0 0 {name=l78 lab=phi1_drive}
C {lab_pin.sym} 760 870 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 760 840 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 840 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 810 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 900 840 0 0 {name=l82 lab=sample2}
C {lab_pin.sym} 940 870 0 1 {name=l83 lab=phi1_b_drive1}
C {lab_pin.sym} 940 840 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 840 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l85 lab=phi1_b_drive1}
C {lab_pin.sym} 1080 840 0 0 {name=l86 lab=sample2}
C {lab_pin.sym} 1120 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 840 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 840 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 840 0 0 {name=l90 lab=phi1_b_drive1}
C {lab_pin.sym} 1300 870 0 1 {name=l91 lab=phi1_b_drive2}
C {lab_pin.sym} 1300 840 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 840 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 810 0 1 {name=l93 lab=phi1_b_drive2}
C {lab_pin.sym} 1440 840 0 0 {name=l94 lab=phi1_b_drive1}
C {lab_pin.sym} 1480 870 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 840 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 840 0 0 {name=M25 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 810 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 840 0 0 {name=l98 lab=phi1_b_drive2}
C {lab_pin.sym} 1660 870 0 1 {name=l99 lab=phi1_b}
C {lab_pin.sym} 1660 840 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 840 0 0 {name=M26 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 810 0 1 {name=l101 lab=phi1_b}
C {lab_pin.sym} 1800 840 0 0 {name=l102 lab=phi1_b_drive2}
C {lab_pin.sym} 1840 870 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1840 840 0 1 {name=l104 lab=vss}
T {phi2 drivers} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 180 1040 0 0 {name=l106 lab=hold0}
C {lab_pin.sym} 220 1070 0 1 {name=l107 lab=phi2_drive}
C {lab_pin.sym} 220 1040 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 1040 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l109 lab=phi2_drive}
C {lab_pin.sym} 360 1040 0 0 {name=l110 lab=hold0}
C {lab_pin.sym} 400 1070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 400 1040 0 1 {name=l112 lab=vss}
T {drives about 300 ff} 590 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1040 0 0 {name=M29 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 540 1040 0 0 {name=l114 lab=phi2_drive}
C {lab_pin.sym} 580 1070 0 1 {name=l115 lab=phi2}
C {lab_pin.sym} 580 1040 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1040 0 0 {name=M30 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1010 0 1 {name=l117 lab=phi2}
C {lab_pin.sym} 720 1040 0 0 {name=l118 lab=phi2_drive}
C {lab_pin.sym} 760 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 760 1040 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1040 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1010 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 900 1040 0 0 {name=l122 lab=hold0}
C {lab_pin.sym} 940 1070 0 1 {name=l123 lab=phi2_b_drive1}
C {lab_pin.sym} 940 1040 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l125 lab=phi2_b_drive1}
C {lab_pin.sym} 1080 1040 0 0 {name=l126 lab=hold0}
C {lab_pin.sym} 1120 1070 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1120 1040 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l130 lab=phi2_b_drive1}
C {lab_pin.sym} 1300 1070 0 1 {name=l131 lab=phi2_b_drive2}
C {lab_pin.sym} 1300 1040 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l133 lab=phi2_b_drive2}
C {lab_pin.sym} 1440 1040 0 0 {name=l134 lab=phi2_b_drive1}
C {lab_pin.sym} 1480 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1480 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1040 0 0 {name=M35 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1010 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 1040 0 0 {name=l138 lab=phi2_b_drive2}
C {lab_pin.sym} 1660 1070 0 1 {name=l139 lab=phi2_b}
C {lab_pin.sym} 1660 1040 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1040 0 0 {name=M36 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 1 {name=l141 lab=phi2_b}
C {lab_pin.sym} 1800 1040 0 0 {name=l142 lab=phi2_b_drive2}
C {lab_pin.sym} 1840 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1840 1040 0 1 {name=l144 lab=vss}
T {sample_on feedback delay} 40 1190 0 0 0.2 0.2 {}
T {the delay sits in the feedback only, so the falling edges stay fast} 40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 180 1280 0 0 {name=l146 lab=phi1_b}
C {lab_pin.sym} 220 1310 0 1 {name=l147 lab=sample_on1}
C {lab_pin.sym} 220 1280 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 1280 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 1 {name=l149 lab=sample_on1}
C {lab_pin.sym} 360 1280 0 0 {name=l150 lab=phi1_b}
C {lab_pin.sym} 400 1310 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 400 1280 0 1 {name=l152 lab=vss}
T {long channel, sets the 1.6 ns minimum non-overlap} 590 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1280 0 0 {name=M39 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 540 1280 0 0 {name=l154 lab=sample_on1}
C {lab_pin.sym} 580 1310 0 1 {name=l155 lab=sample_on2}
C {lab_pin.sym} 580 1280 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1280 0 0 {name=M40 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1250 0 1 {name=l157 lab=sample_on2}
C {lab_pin.sym} 720 1280 0 0 {name=l158 lab=sample_on1}
C {lab_pin.sym} 760 1310 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 760 1280 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1280 0 0 {name=M41 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1250 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 900 1280 0 0 {name=l162 lab=sample_on2}
C {lab_pin.sym} 940 1310 0 1 {name=l163 lab=sample_on3}
C {lab_pin.sym} 940 1280 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=M42 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1250 0 1 {name=l165 lab=sample_on3}
C {lab_pin.sym} 1080 1280 0 0 {name=l166 lab=sample_on2}
C {lab_pin.sym} 1120 1310 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1120 1280 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1280 0 0 {name=M43 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1260 1280 0 0 {name=l170 lab=sample_on3}
C {lab_pin.sym} 1300 1310 0 1 {name=l171 lab=sample_on4}
C {lab_pin.sym} 1300 1280 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1280 0 0 {name=M44 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 1 {name=l173 lab=sample_on4}
C {lab_pin.sym} 1440 1280 0 0 {name=l174 lab=sample_on3}
C {lab_pin.sym} 1480 1310 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1480 1280 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1280 0 0 {name=M45 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1250 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1620 1280 0 0 {name=l178 lab=sample_on4}
C {lab_pin.sym} 1660 1310 0 1 {name=l179 lab=sample_on}
C {lab_pin.sym} 1660 1280 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1280 0 0 {name=M46 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1250 0 1 {name=l181 lab=sample_on}
C {lab_pin.sym} 1800 1280 0 0 {name=l182 lab=sample_on4}
C {lab_pin.sym} 1840 1310 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1840 1280 0 1 {name=l184 lab=vss}
T {hold_on feedback delay} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1480 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 180 1480 0 0 {name=l186 lab=phi2_b}
C {lab_pin.sym} 220 1510 0 1 {name=l187 lab=hold_on1}
C {lab_pin.sym} 220 1480 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 1480 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1450 0 1 {name=l189 lab=hold_on1}
C {lab_pin.sym} 360 1480 0 0 {name=l190 lab=phi2_b}
C {lab_pin.sym} 400 1510 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 400 1480 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1480 0 0 {name=M49 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1450 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 540 1480 0 0 {name=l194 lab=hold_on1}
C {lab_pin.sym} 580 1510 0 1 {name=l195 lab=hold_on2}
C {lab_pin.sym} 580 1480 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1480 0 0 {name=M50 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1450 0 1 {name=l197 lab=hold_on2}
C {lab_pin.sym} 720 1480 0 0 {name=l198 lab=hold_on1}
C {lab_pin.sym} 760 1510 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 760 1480 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1480 0 0 {name=M51 L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1450 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 900 1480 0 0 {name=l202 lab=hold_on2}
C {lab_pin.sym} 940 1510 0 1 {name=l203 lab=hold_on}
C {lab_pin.sym} 940 1480 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1480 0 0 {name=M52 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1450 0 1 {name=l205 lab=hold_on}
C {lab_pin.sym} 1080 1480 0 0 {name=l206 lab=hold_on2}
C {lab_pin.sym} 1120 1510 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1120 1480 0 1 {name=l208 lab=vss}
T {early sample phase} 40 1630 0 0 0.2 0.2 {}
T {phi1e rises with the late tap and falls with the early one} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 180 1720 0 0 {name=l210 lab=sample0}
C {lab_pin.sym} 220 1750 0 1 {name=l211 lab=phi1e_nand}
C {lab_pin.sym} 220 1720 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1720 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1690 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 360 1720 0 0 {name=l214 lab=sample2}
C {lab_pin.sym} 400 1750 0 1 {name=l215 lab=phi1e_nand}
C {lab_pin.sym} 400 1720 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1720 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1690 0 1 {name=l217 lab=phi1e_nand}
C {lab_pin.sym} 540 1720 0 0 {name=l218 lab=sample0}
C {lab_pin.sym} 580 1750 0 1 {name=l219 lab=phi1e_mid}
C {lab_pin.sym} 580 1720 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 1720 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1690 0 1 {name=l221 lab=phi1e_mid}
C {lab_pin.sym} 720 1720 0 0 {name=l222 lab=sample2}
C {lab_pin.sym} 760 1750 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 760 1720 0 1 {name=l224 lab=vss}
T {drives about 80 ff} 950 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1720 0 0 {name=M57 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1690 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 900 1720 0 0 {name=l226 lab=phi1e_nand}
C {lab_pin.sym} 940 1750 0 1 {name=l227 lab=phi1e}
C {lab_pin.sym} 940 1720 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1720 0 0 {name=M58 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1690 0 1 {name=l229 lab=phi1e}
C {lab_pin.sym} 1080 1720 0 0 {name=l230 lab=phi1e_nand}
C {lab_pin.sym} 1120 1750 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1120 1720 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1720 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1690 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1260 1720 0 0 {name=l234 lab=phi1e_nand}
C {lab_pin.sym} 1300 1750 0 1 {name=l235 lab=phi1e_drive}
C {lab_pin.sym} 1300 1720 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1720 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1690 0 1 {name=l237 lab=phi1e_drive}
C {lab_pin.sym} 1440 1720 0 0 {name=l238 lab=phi1e_nand}
C {lab_pin.sym} 1480 1750 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1480 1720 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1720 0 0 {name=M61 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1690 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1620 1720 0 0 {name=l242 lab=phi1e_drive}
C {lab_pin.sym} 1660 1750 0 1 {name=l243 lab=phi1e_b}
C {lab_pin.sym} 1660 1720 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1720 0 0 {name=M62 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1690 0 1 {name=l245 lab=phi1e_b}
C {lab_pin.sym} 1800 1720 0 0 {name=l246 lab=phi1e_drive}
C {lab_pin.sym} 1840 1750 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1840 1720 0 1 {name=l248 lab=vss}
T {preset and mode buffers} 40 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 180 1920 0 0 {name=l250 lab=preset}
C {lab_pin.sym} 220 1950 0 1 {name=l251 lab=preset_inv}
C {lab_pin.sym} 220 1920 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 1920 0 0 {name=M64 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1890 0 1 {name=l253 lab=preset_inv}
C {lab_pin.sym} 360 1920 0 0 {name=l254 lab=preset}
C {lab_pin.sym} 400 1950 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 400 1920 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1920 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 540 1920 0 0 {name=l258 lab=preset_inv}
C {lab_pin.sym} 580 1950 0 1 {name=l259 lab=preset_buf}
C {lab_pin.sym} 580 1920 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1920 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1890 0 1 {name=l261 lab=preset_buf}
C {lab_pin.sym} 720 1920 0 0 {name=l262 lab=preset_inv}
C {lab_pin.sym} 760 1950 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 760 1920 0 1 {name=l264 lab=vss}
T {drives the pre load} 950 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1920 0 0 {name=M67 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1890 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 900 1920 0 0 {name=l266 lab=preset_buf}
C {lab_pin.sym} 940 1950 0 1 {name=l267 lab=pre_b}
C {lab_pin.sym} 940 1920 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1920 0 0 {name=M68 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1890 0 1 {name=l269 lab=pre_b}
C {lab_pin.sym} 1080 1920 0 0 {name=l270 lab=preset_buf}
C {lab_pin.sym} 1120 1950 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1120 1920 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1920 0 0 {name=M69 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1260 1920 0 0 {name=l274 lab=preset_inv}
C {lab_pin.sym} 1300 1950 0 1 {name=l275 lab=pre}
C {lab_pin.sym} 1300 1920 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1920 0 0 {name=M70 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 1 {name=l277 lab=pre}
C {lab_pin.sym} 1440 1920 0 0 {name=l278 lab=preset_inv}
C {lab_pin.sym} 1480 1950 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1480 1920 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1920 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1890 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1620 1920 0 0 {name=l282 lab=imaging}
C {lab_pin.sym} 1660 1950 0 1 {name=l283 lab=imaging_inv}
C {lab_pin.sym} 1660 1920 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1920 0 0 {name=M72 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1890 0 1 {name=l285 lab=imaging_inv}
C {lab_pin.sym} 1800 1920 0 0 {name=l286 lab=imaging}
C {lab_pin.sym} 1840 1950 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1840 1920 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1920 0 0 {name=M73 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1980 1920 0 0 {name=l290 lab=imaging_inv}
C {lab_pin.sym} 2020 1950 0 1 {name=l291 lab=imaging_buf}
C {lab_pin.sym} 2020 1920 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1920 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1890 0 1 {name=l293 lab=imaging_buf}
C {lab_pin.sym} 2160 1920 0 0 {name=l294 lab=imaging_inv}
C {lab_pin.sym} 2200 1950 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2200 1920 0 1 {name=l296 lab=vss}
T {drives the img load} 2390 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1920 0 0 {name=M75 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1890 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2340 1920 0 0 {name=l298 lab=imaging_inv}
C {lab_pin.sym} 2380 1950 0 1 {name=l299 lab=img}
C {lab_pin.sym} 2380 1920 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1920 0 0 {name=M76 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1890 0 1 {name=l301 lab=img}
C {lab_pin.sym} 2520 1920 0 0 {name=l302 lab=imaging_inv}
C {lab_pin.sym} 2560 1950 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2560 1920 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1920 0 0 {name=M77 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1890 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2700 1920 0 0 {name=l306 lab=imaging_buf}
C {lab_pin.sym} 2740 1950 0 1 {name=l307 lab=img_b}
C {lab_pin.sym} 2740 1920 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1920 0 0 {name=M78 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1890 0 1 {name=l309 lab=img_b}
C {lab_pin.sym} 2880 1920 0 0 {name=l310 lab=imaging_buf}
C {lab_pin.sym} 2920 1950 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2920 1920 0 1 {name=l312 lab=vss}
