* next-stage sampler, testbench load only
* lvt transmission gates, because standard ones have a dead zone at mid supply at ss

.subckt nextstage vdd vss phi1 phi1_b phi1e inp inn vcm

xtgpn inp phi1 tp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtgpp inp phi1_b tp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtgnn inn phi1 tn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtgnp inn phi1_b tn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* 0.5 pF a side, four unit cells
xcp1 tp bp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcp2 tp bp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcp3 tp bp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcp4 tp bp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcn1 tn bn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcn2 tn bn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcn3 tn bn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
xcn4 tn bn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1

* bottom plates released first on the early phase, to a common mode well below mid
* supply, as the stage's own vcmi is, so that the nmos switch conducts at ss
xbotp bp phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xbotn bn phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* wiring estimate
cwtp tp vss 10f
cwtn tn vss 10f
.ends nextstage
