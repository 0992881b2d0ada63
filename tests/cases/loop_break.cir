loop break of a known one-pole loop, per side
* gm 1 mS into 10 Mohm and 0.2 pF, cf 0.25 pF to the sense node with 2 pF, gate load 0.3 pF
gp out_a 0 gate_p 0 1m
ra out_a 0 10meg
ca out_a 0 0.2p
cfa out_a sumn 0.25p
csa sumn 0 2p
cga gate_p 0 0.3p
gn out_b 0 gate_n 0 1m
rb out_b 0 10meg
cb out_b 0 0.2p
cfb out_b sump 0.25p
csb sump 0 2p
cgb gate_n 0 0.3p
vbreak_p gate_p sumn dc 0 ac 0
iinject_p 0 gate_p dc 0 ac 0
vbreak_n gate_n sump dc 0 ac 0
iinject_n 0 gate_n dc 0 ac 0
g1 out_c 0 cm1g 0 1m
rc out_c 0 10meg
cc out_c 0 0.2p
cfc out_c cm1s 0.25p
csc cm1s 0 2p
cgc cm1g 0 0.3p
vbreak_1 cm1g cm1s dc 0 ac 0
iinject_1 0 cm1g dc 0 ac 0
rop voutp out_a 1
ron voutn out_b 1
.control
set num_threads=1
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
alter @vbreak_n[acphase] = 180
alter @vbreak_1[acmag] = 1
ac dec 10 1e4 1e10
write dm_v.raw frequency v(gate_p) v(sumn) i(vbreak_p) v(gate_n) v(sump) i(vbreak_n) v(voutp) v(voutn) v(cm1g) v(cm1s) i(vbreak_1)
alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @vbreak_1[acmag] = 0
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = 0.5
alter @iinject_n[acphase] = 180
alter @iinject_1[acmag] = 1
ac dec 10 1e4 1e10
write dm_i.raw frequency v(gate_p) v(sumn) i(vbreak_p) v(gate_n) v(sump) i(vbreak_n) v(voutp) v(voutn) v(cm1g) v(cm1s) i(vbreak_1)
.endc
.end
