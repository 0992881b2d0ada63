tenpull transfer testbench
* every dac level at the centre and both edges of its code range, and full scale at each
* end straight after full scale at the other
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/transfer.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull

.options klu
.tran 0.1n {tstop} 0 {per/25} uic
.save v(xnext.tp) v(xnext.bp) v(xnext.tn) v(xnext.bn)

.control
set num_threads=1
run
write transfer.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
