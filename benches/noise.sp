tenpull noise testbench
* .noise at the frozen hold state and at the frozen track state, an estimate
* because ngspice has no periodic noise analysis, and without klu, which breaks .noise
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/noise.sp
.include build/stim/noise_frozen.sp

.tran 0.1n {tstop} 0 {per/25} uic
.end
