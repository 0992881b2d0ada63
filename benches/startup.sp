tenpull start-up testbench
* 200 ns supply ramp from zero with every capacitor discharged, reset for four cycles, 60 cycles
.include spice/tenpull.sp
.include benches/nextstage.sp
.include benches/frame.sp
.include build/stim/startup.sp
xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull

* a level shift of 10 mV at 1.7 V has a still band of 50 uV, below what the default
* tolerance resolves on nodes that swing by a volt
.options klu reltol=1e-4
.tran 0.1n {tstop} 0 {per/25} uic
.save v(xnext.tp) v(xnext.bp) v(xnext.tn) v(xnext.bn) v(xdut.sump) v(xdut.sumn)
.save v(xdut.xcore.xota.gp1p) v(xdut.xcore.xota.gp1n) v(xdut.xcore.xota.gp2p) v(xdut.xcore.xota.gp2n) v(xdut.xcore.xota.x1p) v(xdut.xcore.xota.x1n)
.save v(xdut.xcore.xota.gc1) v(xdut.xcore.xota.gc2) v(xdut.cmfb1) v(xdut.cmfb2)

.control
set num_threads=1
run
write startup.raw
rusage time totalcputime totiter traniter accept rejected
.endc
.end
