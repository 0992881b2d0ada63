tenpull loop-gain testbench
* hold-phase operating points at -1 V, 0 and +1 V of residue, frozen from one transient,
* then each loop opened for ac at its break, without klu, on which the transient with the
* ties stops at 3.1 us for a time step too small (tt, imaging mode)
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/loop.sp
.include build/stim/loop_frozen.sp

.tran 0.1n {tstop} 0 {per/25} uic
.end
