tenpull mode-change testbench
* warmed up in imaging mode, then MODE to monitor and back, each time in a hold phase
* and with the bench clock moved to the new mode's period at once
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/modeswitch.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull

.options klu
.tran 0.1n {tstop} 0 {per/25} uic
.save v(xnext.tp) v(xnext.bp) v(xnext.tn) v(xnext.bn) v(ready) v(code0) v(code1) v(code2)

.control
set num_threads=1
run
write modeswitch.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
