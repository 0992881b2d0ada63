loop break of a known amplifier with a second gate behind a coupling capacitor
* per side: the gate drives 1 mS directly and 1 mS through cc onto a second gate,
* into 10 Mohm and 0.2 pF, and the opposite output couples back onto the gate through cx
.param gm1=1m gm2=1m rout=10meg cout=0.2p
.param cf=0.25p cs=2p cg1=0.1p cc=0.4p cg2=0.15p cx=0.05f
g1a out_a 0 gate_p 0 {gm1}
g2a out_a 0 second_p 0 {gm2}
ra out_a 0 {rout}
ca out_a 0 {cout}
cfa out_a sumn {cf}
csa sumn 0 {cs}
cg1a gate_p 0 {cg1}
cca gate_p second_p {cc}
cg2a second_p 0 {cg2}
ltiea second_p 0 1e9
cxa out_b gate_p {cx}
g1b out_b 0 gate_n 0 {gm1}
g2b out_b 0 second_n 0 {gm2}
rb out_b 0 {rout}
cb out_b 0 {cout}
cfb out_b sump {cf}
csb sump 0 {cs}
cg1b gate_n 0 {cg1}
ccb gate_n second_n {cc}
cg2b second_n 0 {cg2}
ltieb second_n 0 1e9
cxb out_a gate_n {cx}
vbreak_p gate_p sumn dc 0 ac 0
iinject_p 0 gate_p dc 0 ac 0
vbreak_n gate_n sump dc 0 ac 0
iinject_n 0 gate_n dc 0 ac 0
rop voutp out_a 1
ron voutn out_b 1
.control
set num_threads=1
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
alter @vbreak_n[acphase] = 180
ac dec 20 1e4 1e10
write dm_v.raw frequency v(gate_p) v(sumn) i(vbreak_p) v(gate_n) v(sump) i(vbreak_n) v(voutp) v(voutn)
alter @vbreak_n[acphase] = 0
ac dec 20 1e4 1e10
write cm_v.raw frequency v(gate_p) v(sumn) i(vbreak_p) v(gate_n) v(sump) i(vbreak_n) v(voutp) v(voutn)
alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = 0.5
alter @iinject_n[acphase] = 180
ac dec 20 1e4 1e10
write dm_i.raw frequency v(gate_p) v(sumn) i(vbreak_p) v(gate_n) v(sump) i(vbreak_n) v(voutp) v(voutn)
.endc
.end
