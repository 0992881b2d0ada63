rc low-pass for the raw reader tests
* 1 k and 1 pF give a 1 ns time constant and a 159 MHz corner
vdd vdd 0 dc 1.8
rload vdd 0 10k
vin in 0 pulse(0 1 1n 100p 100p 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set filetype=binary
tran 10p 20n
write rc_tran.raw v(out) v(in) i(vdd)
ac dec 20 1k 10g
write rc_ac.raw v(out) v(in)

* two plots in one file
set appendwrite
setplot tran1
write rc_both.raw v(out)
setplot ac1
write rc_both.raw v(out)
.endc
.end
