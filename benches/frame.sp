* common testbench frame: supplies, references, reset, next stage

* stage_ctrl's rtl as make builds it, for the d_cosim device of spice/stage_ctrl.sp
.model stage_ctrl_rtl d_cosim simulation="$ROOT/build/sim/stage_ctrl.so" delay=1p

.param per = {mode > 0.5 ? 100n : 400n}
.param ramp = 200n

vsupply vdd_drive 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_drive vdd 0.1

vrefp vrefp_drive 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_drive vrefp 10
vrefn vrefn_drive 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_drive vrefn 10

* reset released in the hold phase of the fourth cycle, away from any clock edge, so
* that stage_ctrl's synchroniser takes it on the next rise at every corner
vreset reset_drive 0 pwl(0 0 {3.75*per} 0 {3.75*per+200p} {vdd})
rreset reset_drive rst_n 50

* next stage on its own supply, so that the stage power excludes it; it tracks on
* the stage's own hold phase, as a pipeline shares its phases, and releases its
* bottom plates just before the clock rises
vsupply_next vddn 0 pwl(0 0 {ramp} {vdd})
vcm_next vcmn_drive 0 pwl(0 0 {ramp} 0.6)
rcm_next vcmn_drive vcmn 10
xnext vddn 0 xdut.xcore.phi2 xdut.xcore.phi2_b next_early voutp voutn vcmn nextstage

* the clock period as a node, for control scripts
vperiod period_node 0 {per}
rperiod period_node 0 1meg

* stage code and ready, each loaded as a next stage's logic input would load it
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_ready ready 0 5f
