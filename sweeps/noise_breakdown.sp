tenpull noise breakdown testbench
* the noise testbench, every device's contribution written at the frozen hold and track states
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/noise.sp
.include build/stim/noise_breakdown_frozen.sp

.tran 0.1n {tstop} 0 {per/25} uic
.end
