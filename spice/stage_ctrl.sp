* stage_ctrl, its rtl through verilator joined to the transistors by bridges

.subckt stage_ctrl vdd vss clk rst_n mode latched0 latched1 latched2 latched3 latched4 latched5
+ code0 code1 code2 img preset ready

* inputs read at half supply with no unknown band, so that a slow edge is never seen twice
ainputs [clk rst_n mode latched5 latched4 latched3 latched2 latched1 latched0]
+ [clk_d rst_n_d mode_d latched5_d latched4_d latched3_d latched2_d latched1_d latched0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [clk_d rst_n_d mode_d latched5_d latched4_d latched3_d latched2_d latched1_d latched0_d]
+ [code2_d code1_d code0_d img_d preset_d ready_d] stage_ctrl_rtl

aoutputs [code2_d code1_d code0_d img_d preset_d ready_d]
+ [code2_bridge code1_bridge code0_bridge img_bridge preset_bridge ready_bridge] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* each bridge drives its buffer through 1 kohm. the logic restarts from its initial state in
* an operating point, so the loop and noise testbenches hold the buffer inputs at their
* transient levels, which an ideal bridge output would not allow
rcode0 code0_bridge code0_line 1k
rcode1 code1_bridge code1_line 1k
rcode2 code2_bridge code2_line 1k
rimg img_bridge img_line 1k
rpreset preset_bridge preset_line 1k
rready ready_bridge ready_line 1k

xcode0 vdd vss code0_line code0 logic_buffer
xcode1 vdd vss code1_line code1 logic_buffer
xcode2 vdd vss code2_line code2 logic_buffer
ximg vdd vss img_line img logic_buffer
xpreset vdd vss preset_line preset logic_buffer
xready vdd vss ready_line ready logic_buffer
.ends stage_ctrl

* output buffer, a kit buf_1 in size
.subckt logic_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* wiring estimate
cwire_mid mid vss 1f
cwire_out out vss 2f
.ends logic_buffer
