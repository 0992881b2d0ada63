v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2640 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2480 -420 0 1 {name=p2 lab=vss}
C {ipin.sym} -2740 0 0 0 {name=p3 lab=vinp}
C {ipin.sym} 2740 0 0 1 {name=p4 lab=vinn}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=sump}
C {iopin.sym} 300 -60 0 1 {name=p6 lab=sumn}
C {iopin.sym} -300 60 0 0 {name=p7 lab=voutp}
C {iopin.sym} 300 60 0 1 {name=p8 lab=voutn}
C {ipin.sym} -2320 -420 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -2160 -420 0 0 {name=p10 lab=phi1}
C {ipin.sym} -2000 -420 0 0 {name=p11 lab=phi1_b}
C {ipin.sym} -1840 -420 0 0 {name=p12 lab=phi1e}
C {ipin.sym} -1680 -420 0 0 {name=p13 lab=phi1e_b}
C {ipin.sym} -1520 -420 0 0 {name=p14 lab=phi2}
C {ipin.sym} -1360 -420 0 0 {name=p15 lab=phi2_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -2560 30 0 0 {name=M1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2340 30 2 1 {name=M2 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2560 30 0 1 {name=M3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2340 30 2 0 {name=M4 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -120 230 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 230 2 1 {name=M6 L=0.35 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1430 -90 2 1 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1070 -90 0 0 {name=M8 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1430 -90 2 0 {name=M9 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1070 -90 0 1 {name=M10 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -230 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2040 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1860 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1680 0 0 0 {name=C3 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 0 0 0 {name=C4 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 0 0 0 {name=C5 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 0 0 0 {name=C6 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 0 0 0 {name=C7 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 0 0 0 {name=C8 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 1 {name=C9 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 0 0 1 {name=C10 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 1 {name=C11 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 1 {name=C12 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 1 {name=C13 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 1 {name=C14 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 1 {name=C15 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 1 {name=C16 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 0 0 0 {name=C17 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 0 0 0 {name=C18 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 1 {name=C19 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 1 {name=C20 model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
N -2740 0 -2540 0 {lab=vinp}
N -2540 0 -2320 0 {lab=vinp}
N -2540 60 -2320 60 {lab=botp}
N -2320 60 -2180 60 {lab=botp}
N -2180 60 -2040 60 {lab=botp}
N -2040 60 -1860 60 {lab=botp}
N -1860 60 -1680 60 {lab=botp}
N -1680 60 -1500 60 {lab=botp}
N -1500 60 -1320 60 {lab=botp}
N -1320 60 -1140 60 {lab=botp}
N -1140 60 -960 60 {lab=botp}
N -960 60 -780 60 {lab=botp}
N -2540 60 -2540 200 {lab=botp}
N -2540 200 -300 200 {lab=botp}
N -2040 -60 -2040 -30 {lab=sump}
N -2040 30 -2040 60 {lab=botp}
N -1860 -60 -1860 -30 {lab=sump}
N -1860 30 -1860 60 {lab=botp}
N -1680 -60 -1680 -30 {lab=sump}
N -1680 30 -1680 60 {lab=botp}
N -1500 -60 -1500 -30 {lab=sump}
N -1500 30 -1500 60 {lab=botp}
N -1320 -60 -1320 -30 {lab=sump}
N -1320 30 -1320 60 {lab=botp}
N -1140 -60 -1140 -30 {lab=sump}
N -1140 30 -1140 60 {lab=botp}
N -960 -60 -960 -30 {lab=sump}
N -960 30 -960 60 {lab=botp}
N -780 -60 -780 -30 {lab=sump}
N -780 30 -780 60 {lab=botp}
N -560 -60 -560 -30 {lab=sump}
N -560 30 -560 60 {lab=voutp}
N -380 -60 -380 -30 {lab=sump}
N -380 30 -380 60 {lab=voutp}
N -2040 -60 -1860 -60 {lab=sump}
N -1860 -60 -1680 -60 {lab=sump}
N -1680 -60 -1500 -60 {lab=sump}
N -1500 -60 -1410 -60 {lab=sump}
N -1410 -60 -1320 -60 {lab=sump}
N -1320 -60 -1140 -60 {lab=sump}
N -1140 -60 -1050 -60 {lab=sump}
N -1050 -60 -960 -60 {lab=sump}
N -960 -60 -780 -60 {lab=sump}
N -780 -60 -560 -60 {lab=sump}
N -560 -60 -470 -60 {lab=sump}
N -470 -60 -380 -60 {lab=sump}
N -380 -60 -300 -60 {lab=sump}
N -560 60 -380 60 {lab=voutp}
N -380 60 -300 60 {lab=voutp}
N -1410 -120 -1410 -140 {lab=vcmi}
N -1050 -120 -1050 -140 {lab=sump}
N -1050 -140 -960 -140 {lab=sump}
N -960 -140 -960 -60 {lab=sump}
N 2740 0 2540 0 {lab=vinn}
N 2540 0 2320 0 {lab=vinn}
N 2540 60 2320 60 {lab=botn}
N 2320 60 2180 60 {lab=botn}
N 2180 60 2040 60 {lab=botn}
N 2040 60 1860 60 {lab=botn}
N 1860 60 1680 60 {lab=botn}
N 1680 60 1500 60 {lab=botn}
N 1500 60 1320 60 {lab=botn}
N 1320 60 1140 60 {lab=botn}
N 1140 60 960 60 {lab=botn}
N 960 60 780 60 {lab=botn}
N 2540 60 2540 200 {lab=botn}
N 2540 200 300 200 {lab=botn}
N 2040 -60 2040 -30 {lab=sumn}
N 2040 30 2040 60 {lab=botn}
N 1860 -60 1860 -30 {lab=sumn}
N 1860 30 1860 60 {lab=botn}
N 1680 -60 1680 -30 {lab=sumn}
N 1680 30 1680 60 {lab=botn}
N 1500 -60 1500 -30 {lab=sumn}
N 1500 30 1500 60 {lab=botn}
N 1320 -60 1320 -30 {lab=sumn}
N 1320 30 1320 60 {lab=botn}
N 1140 -60 1140 -30 {lab=sumn}
N 1140 30 1140 60 {lab=botn}
N 960 -60 960 -30 {lab=sumn}
N 960 30 960 60 {lab=botn}
N 780 -60 780 -30 {lab=sumn}
N 780 30 780 60 {lab=botn}
N 560 -60 560 -30 {lab=sumn}
N 560 30 560 60 {lab=voutn}
N 380 -60 380 -30 {lab=sumn}
N 380 30 380 60 {lab=voutn}
N 2040 -60 1860 -60 {lab=sumn}
N 1860 -60 1680 -60 {lab=sumn}
N 1680 -60 1500 -60 {lab=sumn}
N 1500 -60 1410 -60 {lab=sumn}
N 1410 -60 1320 -60 {lab=sumn}
N 1320 -60 1140 -60 {lab=sumn}
N 1140 -60 1050 -60 {lab=sumn}
N 1050 -60 960 -60 {lab=sumn}
N 960 -60 780 -60 {lab=sumn}
N 780 -60 560 -60 {lab=sumn}
N 560 -60 470 -60 {lab=sumn}
N 470 -60 380 -60 {lab=sumn}
N 380 -60 300 -60 {lab=sumn}
N 560 60 380 60 {lab=voutn}
N 380 60 300 60 {lab=voutn}
N 1410 -120 1410 -140 {lab=vcmi}
N 1050 -120 1050 -140 {lab=sumn}
N 1050 -140 960 -140 {lab=sumn}
N 960 -140 960 -60 {lab=sumn}
N -300 200 -100 200 {lab=botp}
N -100 200 120 200 {lab=botp}
N 300 200 300 260 {lab=botn}
N 300 260 120 260 {lab=botn}
N 120 260 -100 260 {lab=botn}
N -470 -60 -470 -260 {lab=sump}
N -470 -260 20 -260 {lab=sump}
N 470 -60 470 -200 {lab=sumn}
N 470 -200 20 -200 {lab=sumn}
C {lab_pin.sym} -2580 30 0 0 {name=l1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -2360 30 0 0 {name=l2 sig_type=std_logic lab=phi1_b}
T {input switches} -2640 -260 0 0 0.5 0.5 {}
T {low vt, ron under 220 ohm at tt, 360 ohm at ss, from 0.4 to 1.4 v} -2640 -210 0 0 0.2 0.2 {}
T {CS} -2100 130 0 0 0.5 0.5 {}
T {one 0.125 pf unit each} -2020 140 0 0 0.2 0.2 {}
T {CF} -620 130 0 0 0.5 0.5 {}
C {lab_pin.sym} -1450 -90 0 0 {name=l3 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -1410 -140 0 1 {name=l4 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -1090 -90 0 0 {name=l5 sig_type=std_logic lab=phi1e_b}
T {top-plate switches} -1510 -260 0 0 0.5 0.5 {}
T {nmos only, vcmi sits below mid supply} -1510 -210 0 0 0.2 0.2 {}
T {half-size dummy takes back the channel charge} -1110 -175 0 0 0.2 0.2 {}
T {low vt and 10/0.15 because a 6 ns reset left 4 mv of residue memory at slow cold corners} -1510 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 30 0 1 {name=l6 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2360 30 0 1 {name=l7 sig_type=std_logic lab=phi1_b}
T {input switches} 2640 -260 0 1 0.5 0.5 {}
T {low vt, ron under 220 ohm at tt, 360 ohm at ss, from 0.4 to 1.4 v} 2640 -210 0 1 0.2 0.2 {}
T {CS} 2100 130 0 1 0.5 0.5 {}
T {one 0.125 pf unit each} 2020 140 0 1 0.2 0.2 {}
T {CF} 620 130 0 1 0.5 0.5 {}
C {lab_pin.sym} 1450 -90 0 1 {name=l8 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1410 -140 0 0 {name=l9 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1090 -90 0 1 {name=l10 sig_type=std_logic lab=phi1e_b}
T {top-plate switches} 1510 -260 0 1 0.5 0.5 {}
T {nmos only, vcmi sits below mid supply} 1510 -210 0 1 0.2 0.2 {}
T {half-size dummy takes back the channel charge} 1110 -175 0 1 0.2 0.2 {}
T {low vt and 10/0.15 because a 6 ns reset left 4 mv of residue memory at slow cold corners} 1510 -190 0 1 0.2 0.2 {}
C {lab_pin.sym} -140 230 0 0 {name=l11 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 80 230 0 0 {name=l12 sig_type=std_logic lab=phi2_b}
T {bottom-plate short} -200 320 0 0 0.5 0.5 {}
T {low vt, works at mid supply} -200 370 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -230 0 0 {name=l13 sig_type=std_logic lab=phi1e}
T {summing-node short} -200 -370 0 0 0.5 0.5 {}
T {removes the differential kick of up to 0.5 v directly} -200 -320 0 0 0.2 0.2 {}
T {summing nodes settle well under 0.1 mv within the 45 ns imaging sample phase} -200 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 2180 60 0 0 {name=l14 sig_type=std_logic lab=botn}
C {lab_wire.sym} -2180 60 0 0 {name=l15 sig_type=std_logic lab=botp}
