* tenpull residue stage, top level

.subckt tenpull vdd vss vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready
* cf returns each output to the opposite summing node, so sump drives the inverting input
* and each cmfb sense node meets its control gates here
xcore vdd vss vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready
+ sump sumn sumn sump cmfb1 cmfb1 cmfb2 cmfb2 tenpull_core
.ends tenpull

* the loop testbench breaks the amplifier inputs and the cmfb loops at these ports
.subckt tenpull_core vdd vss vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn
+ code0 code1 code2 ready sump sumn gate_p gate_n cm1s cm1g cm2s cm2g

* stage_ctrl as routed, in the kit's standard cells
xcontrol vdd vss clk rst_n mode latched1 latched2 latched3 latched4 latched5 latched6
+ code0 code1 code2 imaging preset ready stage_ctrl

xclock vdd vss clk preset imaging phi1 phi1_b phi1e phi1e_b phi2 phi2_b pre pre_b img img_b clkgen

xbias vdd vss img img_b vrefp vrefn vcmi vbp1 vbn2 vbp2 vcn vcp vcmo vctl1 vctl2 bias

xsampler vdd vss vinp vinn sump sumn voutp voutn vcmi phi1 phi1_b phi1e phi1e_b phi2 phi2_b sampler

xcdac vdd vss t1 t2 t3 t4 t5 t6 sump sumn vrefp vrefn phi1 phi1_b phi2 phi2_b
+ latched1 latched2 latched3 latched4 latched5 latched6 cdac

xota vdd vss gate_p gate_n voutp voutn phi1 phi1_b phi2 phi2_b pre pre_b vcmi vbp1 vbn2 vbp2 vcn vcp vcmo
+ vctl1 vctl2 cm1s cm1g cm2s cm2g ota

.ends tenpull_core
