tenpull settling testbench
* full-scale steps of both signs, each after a full-scale conversion of the opposite sign
* and after one of its own, and each repeated after the same conversion with a 2 us hold
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/settle.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull

* the settling instant is read between time points, so the vfine corners of the stimulus
* put one every per/100 through each timed hold, and ngspice adds three more between them
* after each corner. a maximum step of per/100 throughout read settle_ns 0.2 ns (imaging)
* and 1.9 ns (monitor) above a run at per/400 (tt), while these windows come within 0.12 ns
.options klu
.tran 0.05n {tstop} 0 {per/25} uic
.save v(voutp) v(voutn) v(xdut.xcore.phi2)

* start of the measurement tolerance
vtight tight_node 0 {ttight}
rtight tight_node 0 1meg

* the 1 mV settling band and memory_mv are 0.1% of the step, which the default
* tolerance of 0.1% does not resolve (1.15 mV of memory at ff_cold, 0.08 mV at 1e-4).
* the warm-up only has to reach the steady state, so it runs at the default tolerance
* until six cycles before its end, which leaves the held residues within 7 uV of a run
* at 1e-4 throughout (tt, both modes)
.control
set num_threads=1
let tight = @vtight[dc]
stop when time > $&tight
run
* the stop stays true, so it is deleted before the run resumes
delete all
option reltol=1e-4
resume
write settle.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
