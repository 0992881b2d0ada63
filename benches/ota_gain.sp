ota open-loop dc gain testbench
* the ota closes a switched-capacitor loop like the stage's; after 30 cycles of refresh
* phi2 stays high and the loop holds differential outputs of 0, -1 v, 0, +1 v and 0 for
* 1 us each (tenpull/ota_gain.py holds the same timing). the level-shift gates float
* through the holds, so the input offset can drift; each step is therefore taken against
* the mean of the zero holds on either side, which cancels a linear drift.

.param per = 100n
.param thold = {30*per + per/2}
.param seg = 1u
.param step = 0.25

* supply and references through their source impedance
vsupply vdd_drive 0 pwl(0 0 200n {vdd})
rsupply vdd_drive vdd 0.1
vrefp vrefp_drive 0 {vrefp}
rrefp vrefp_drive vrefp 10
vrefn vrefn_drive 0 {vrefn}
rrefn vrefn_drive vrefn 10

* clocks, 200 ps edges; phi2 idles high, so it stays high after the last of its 31 low pulses
vphi1 phi1_drive 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.6n {per} 31)
vphi1b phi1b_drive 0 pulse({vdd} 0 1n 0.2n 0.2n 47.6n {per} 31)
vphi2 phi2_drive 0 pulse({vdd} 0 0 0.2n 0.2n 49.6n {per} 31)
vphi2b phi2b_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.6n {per} 31)
vpre pre_drive 0 pwl(0 {vdd} {4*per} {vdd} {4*per+0.2n} 0)
vpreb preb_drive 0 pwl(0 0 {4*per} 0 {4*per+0.2n} {vdd})
rphi1 phi1_drive phi1 50
rphi1b phi1b_drive phi1_b 50
rphi2 phi2_drive phi2 50
rphi2b phi2b_drive phi2_b 50
rpre pre_drive pre 50
rpreb preb_drive pre_b 50

* input held at mid supply; the phi2 drive steps +0.25 v and -0.25 v differential
vin in_drive 0 {vdd/2}
rin in_drive vin 200
vdacp dacp_drive 0 pwl(0 {vdd/2} {thold+seg} {vdd/2} {thold+seg+20n} {vdd/2+step/2}
+ {thold+2*seg} {vdd/2+step/2} {thold+2*seg+20n} {vdd/2}
+ {thold+3*seg} {vdd/2} {thold+3*seg+20n} {vdd/2-step/2}
+ {thold+4*seg} {vdd/2-step/2} {thold+4*seg+20n} {vdd/2})
vdacn dacn_drive 0 pwl(0 {vdd/2} {thold+seg} {vdd/2} {thold+seg+20n} {vdd/2-step/2}
+ {thold+2*seg} {vdd/2-step/2} {thold+2*seg+20n} {vdd/2}
+ {thold+3*seg} {vdd/2} {thold+3*seg+20n} {vdd/2+step/2}
+ {thold+4*seg} {vdd/2+step/2} {thold+4*seg+20n} {vdd/2})
rdacp dacp_drive dacp 200
rdacn dacn_drive dacn 200

xota vdd 0 inp inn outp outn phi1 phi1_b phi2 phi2_b pre pre_b vcmi vbp1 vbn2 vbp2 vcn vcp vcmo
+ vctl1 vctl2 cmfb1 cmfb1 cmfb2 cmfb2 ota

* replica bias in imaging mode: constant-gm core, four-unit mirror and the replica diodes
xmn1 na na 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xmn2 nb na nr 0 sky130_fd_pr__nfet_01v8 L=1 W=8
xrs 0 nr 0 sky130_fd_pr__res_high_po W=1.41 L=70
xmp3 nb nb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
xmp4 na nb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
xms1 st 0 vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42
xms2 st na 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4
xms3 nb st 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1
xmu nm nb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m=4
xmnm nm nm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8
xmnk1 pm nm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xmnk2 vbp1 nm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xmnk3 vbp2 nm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xmnk4 vcp nm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xmpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xmpk1 vcmi pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xmpk2 vctl1 pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xmpk3 vbn2 pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xmpk4 vctl2 pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xmpk5 vcn pm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8
xrcmi vcmi vcmi 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=3.33
xrctl1 vctl1 vctl1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=3.33
xrbp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4
xrbn2 vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.6
xrctl2 vctl2 vctl2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.6
xrbp2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.4
xrcnb vcn vcn cnm 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.67
xrcna cnm vcn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
xrcpb vcp vcp cpm vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4
xrcpa cpm vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1
xrd1 dv1 vrefp 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrd2 vcmo dv1 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrd3 dv2 vcmo 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrd4 vrefn dv2 0 sky130_fd_pr__res_high_po W=0.69 L=100
xdcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=16 m=16
xdctl1 vctl1 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdbn2 vbn2 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdctl2 vctl2 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdcn vcn 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdcmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdbp1 vbp1 vdd sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdbp2 vbp2 vdd sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xdcp vcp vdd sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8

* sampling capacitors, eight units a side, and their bottom-plate gates
xcsp bp inn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xcsn bn inp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=8 m=8
xtgsp1 vin phi1 bp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4
xtgsp2 vin phi1_b bp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
xtgsn1 vin phi1 bn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4
xtgsn2 vin phi1_b bn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
xtgdp1 dacp phi2 bp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4
xtgdp2 dacp phi2_b bp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
xtgdn1 dacn phi2 bn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4
xtgdn2 dacn phi2_b bn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8

* feedback capacitors, two units a side, from each output to the input it inverts
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=2 m=2
xcfn inp outn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=2 m=2

* summing nodes reset to vcmi in phi1
xrsp inn phi1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2
xrsn inp phi1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2

* 0.5 pf load a side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=4 m=4
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=4 m=4

* tight tolerances, because the input steps are a fraction of a millivolt
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.tran 0.1n {thold+5*seg} 0 4n uic
.save v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1
run
write ota_gain.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
