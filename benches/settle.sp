tenpull settling testbench
* full-scale steps of both signs, each after a full-scale conversion of the opposite sign
* and after one of its own, and each repeated after the same conversion with a 2 us hold
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/settle.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn tenpull

* the 1 mV settling band and memory_mv are 0.1% of the step, which the default
* tolerance of 0.1% does not resolve (1.15 mV of memory at ff_cold, 0.08 mV at 1e-4)
.options klu reltol=1e-4
.tran 0.05n {tstop} 0 {per/100} uic
.save v(voutp) v(voutn) v(xdut.xcore.phi2)

.control
set num_threads=1
run
write settle.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
