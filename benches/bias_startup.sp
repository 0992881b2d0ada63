tenpull bias start-up testbench
* the bias generator alone from discharged capacitors, its supply, references and mode
* lines ramped together from zero over {ramp}, its lines loaded as the ota loads them

vsupply vdd_drive 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_drive vdd 0.1

vrefp vrefp_drive 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_drive vrefp 10
vrefn vrefn_drive 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_drive vrefn 10

* mode lines as the clock generator's buffers drive them
vimg img_drive 0 pwl(0 0 {ramp} {mode*vdd})
rimg img_drive img 50
vimg_b img_b_drive 0 pwl(0 0 {ramp} {(1-mode)*vdd})
rimg_b img_b_drive img_b 50

xdut vdd 0 img img_b vrefp vrefn vcmi vbp1 vbn2 vbp2 vcn vcp vcmo vctl1 vctl2 bias

* refresh capacitors of both ota halves, left across the lines that charge them in
* phi2 for the whole run, which loads the lines more than the switched ones do
xcr1 vcmi vbp1 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=2 m=2
xcr2 vbn2 vbp2 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=4 m=4
xcr3 vbn2 vctl1 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=4 m=4
xcr4 vcmo vctl2 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=4 m=4
xcr5 vctl1 vbp1 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=2 m=2
xcr6 vctl2 vbp2 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=3 m=3

* stage 1 cascode gates of both halves
xgcn 0 vcn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=25 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
xgcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=60 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

.tran 1n {ramp+3u} 0 5n uic
.save v(xdut.nr) v(vdd)

.control
set num_threads=1
run
write bias_startup.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
