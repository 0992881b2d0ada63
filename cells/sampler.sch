v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1340 0 0 {name=p3 lab=vinp}
C {ipin.sym} -200 -1320 0 0 {name=p4 lab=vinn}
C {iopin.sym} -200 -1300 0 0 {name=p5 lab=sump}
C {iopin.sym} -200 -1280 0 0 {name=p6 lab=sumn}
C {iopin.sym} -200 -1260 0 0 {name=p7 lab=voutp}
C {iopin.sym} -200 -1240 0 0 {name=p8 lab=voutn}
C {ipin.sym} -200 -1220 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -200 -1200 0 0 {name=p10 lab=phi1}
C {ipin.sym} -200 -1180 0 0 {name=p11 lab=phi1_b}
C {ipin.sym} -200 -1160 0 0 {name=p12 lab=phi1e}
C {ipin.sym} -200 -1140 0 0 {name=p13 lab=phi1e_b}
C {ipin.sym} -200 -1120 0 0 {name=p14 lab=phi2}
C {ipin.sym} -200 -1100 0 0 {name=p15 lab=phi2_b}
T {input switches} 40 110 0 0 0.2 0.2 {}
T {low vt, ron under 220 ohm at tt, 360 ohm at ss, from 0.4 to 1.4 v} 230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=vinp}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=botp}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 200 0 0 {name=M2 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l5 lab=botp}
C {lab_pin.sym} 360 200 0 0 {name=l6 lab=phi1_b}
C {lab_pin.sym} 400 230 0 1 {name=l7 lab=vinp}
C {lab_pin.sym} 400 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=M3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l9 lab=vinn}
C {lab_pin.sym} 540 200 0 0 {name=l10 lab=phi1}
C {lab_pin.sym} 580 230 0 1 {name=l11 lab=botn}
C {lab_pin.sym} 580 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 200 0 0 {name=M4 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l13 lab=botn}
C {lab_pin.sym} 720 200 0 0 {name=l14 lab=phi1_b}
C {lab_pin.sym} 760 230 0 1 {name=l15 lab=vinn}
C {lab_pin.sym} 760 200 0 1 {name=l16 lab=vdd}
T {bottom-plate short} 40 310 0 0 0.2 0.2 {}
T {low vt, works at mid supply} 230 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=botp}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=phi2}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=botn}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 400 0 0 {name=M6 L=0.35 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l21 lab=botn}
C {lab_pin.sym} 360 400 0 0 {name=l22 lab=phi2_b}
C {lab_pin.sym} 400 430 0 1 {name=l23 lab=botp}
C {lab_pin.sym} 400 400 0 1 {name=l24 lab=vdd}
T {top-plate switches} 40 510 0 0 0.2 0.2 {}
T {nmos only, vcmi sits below mid supply} 230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=sump}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=phi1e}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=vcmi}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=vss}
T {half-size dummy takes back the channel charge} 410 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l29 lab=sump}
C {lab_pin.sym} 360 600 0 0 {name=l30 lab=phi1e_b}
C {lab_pin.sym} 400 630 0 1 {name=l31 lab=sump}
C {lab_pin.sym} 400 600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=M9 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l33 lab=sumn}
C {lab_pin.sym} 540 600 0 0 {name=l34 lab=phi1e}
C {lab_pin.sym} 580 630 0 1 {name=l35 lab=vcmi}
C {lab_pin.sym} 580 600 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 570 0 1 {name=l37 lab=sumn}
C {lab_pin.sym} 720 600 0 0 {name=l38 lab=phi1e_b}
C {lab_pin.sym} 760 630 0 1 {name=l39 lab=sumn}
C {lab_pin.sym} 760 600 0 1 {name=l40 lab=vss}
T {cs sump} 40 710 0 0 0.2 0.2 {}
T {one 0.125 pf unit each} 230 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l41 lab=sump}
C {lab_pin.sym} 200 830 0 0 {name=l42 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 800 0 0 {name=C2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l43 lab=sump}
C {lab_pin.sym} 380 830 0 0 {name=l44 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=C3 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l45 lab=sump}
C {lab_pin.sym} 560 830 0 0 {name=l46 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 800 0 0 {name=C4 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l47 lab=sump}
C {lab_pin.sym} 740 830 0 0 {name=l48 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 800 0 0 {name=C5 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l49 lab=sump}
C {lab_pin.sym} 920 830 0 0 {name=l50 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C6 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l51 lab=sump}
C {lab_pin.sym} 1100 830 0 0 {name=l52 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 800 0 0 {name=C7 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l53 lab=sump}
C {lab_pin.sym} 1280 830 0 0 {name=l54 lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 800 0 0 {name=C8 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l55 lab=sump}
C {lab_pin.sym} 1460 830 0 0 {name=l56 lab=botp}
T {cs sumn} 40 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C9 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l57 lab=sumn}
C {lab_pin.sym} 200 1030 0 0 {name=l58 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1000 0 0 {name=C10 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l59 lab=sumn}
C {lab_pin.sym} 380 1030 0 0 {name=l60 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1000 0 0 {name=C11 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 970 0 0 {name=l61 lab=sumn}
C {lab_pin.sym} 560 1030 0 0 {name=l62 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1000 0 0 {name=C12 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l63 lab=sumn}
C {lab_pin.sym} 740 1030 0 0 {name=l64 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1000 0 0 {name=C13 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l65 lab=sumn}
C {lab_pin.sym} 920 1030 0 0 {name=l66 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=C14 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l67 lab=sumn}
C {lab_pin.sym} 1100 1030 0 0 {name=l68 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1000 0 0 {name=C15 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l69 lab=sumn}
C {lab_pin.sym} 1280 1030 0 0 {name=l70 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1000 0 0 {name=C16 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l71 lab=sumn}
C {lab_pin.sym} 1460 1030 0 0 {name=l72 lab=botn}
T {cf sump} 40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C17 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l73 lab=sump}
C {lab_pin.sym} 200 1230 0 0 {name=l74 lab=voutp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1200 0 0 {name=C18 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=l75 lab=sump}
C {lab_pin.sym} 380 1230 0 0 {name=l76 lab=voutp}
T {cf sumn} 40 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C19 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l77 lab=sumn}
C {lab_pin.sym} 200 1430 0 0 {name=l78 lab=voutn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1400 0 0 {name=C20 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 1370 0 0 {name=l79 lab=sumn}
C {lab_pin.sym} 380 1430 0 0 {name=l80 lab=voutn}
