tenpull supply power testbench
* ten conversions of alternating sign after the warm-up
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/power.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull

.options klu
.tran 0.1n {tstop} 0 {per/25} uic
.save v(vdd) i(vsupply)

.control
set num_threads=1
run
write power.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
