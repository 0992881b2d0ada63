# tenpull

tenpull is a class-AB switched-capacitor residue amplifier on SKY130 at 1.8 V. It is the 2.5-bit front stage of the receive-channel pipeline ADC in a wearable ultrasound patch. The stage samples the differential input on CS with bottom-plate switches, subtracts one of seven reference levels with a separate CDAC in the hold phase, and amplifies the difference by CS/CF = 4 into the 0.5 pF sampling capacitors of the next stage:

    voutp - voutn = 4 (vinp - vinn) - (k - 3) (vrefp - vrefn)

where k is the number of ones in the thermometer code t1 to t6. Imaging mode (MODE = 1) converts at 10 MS/s. Monitor mode (MODE = 0) converts at 2.5 MS/s with every amplifier current a quarter.

The amplifier is a two-stage push-pull OTA with cascode compensation, complementary in both stages. Each PMOS gate takes its bias through a MIM level-shift capacitor, which a refresh capacitor (equal to it for CLS1, a third of it for CLS2) charges to the bias references in the hold phase and lays across it in the sample phase, so both devices of each pair conduct at 1.7 V without a tail current source. Each stage has its own switched-capacitor CMFB, acting on an NMOS and a level-shifted PMOS common-mode pair.

```
            vinp,vinn (200 ohm)        t1..t6           vrefp,vrefn
                 |                       |                   |
           +-----v------+          +-----v-------------------v--+
           |  sampler   |  sump    |            cdac            |
           | CS 8 units +--sumn----+  six unit pairs, code latch|
           | CF 2 units |    |     +----------------------------+
           +-----^------+    |
                 |      +----v-----------------------------+
                 |      | ota: push-pull stage 1 and 2,    |
   voutp,voutn <-+------+ level-shift caps, two SC CMFBs   +--> next stage
                        +----^-----------------^-----------+     (0.5 pF a side)
                             |                 |
                        +----+-----+      +----+------------------+
                clk --->|  clkgen  |      | bias: constant-gm,    |
                        | phases,  |      | 4:1 mode mirror,      |
                        | pre, img |      | replica references    |
                        +----^-----+      +-----------------------+
                             | preset, img
                        +----+-------------+
   clk, rst_n, mode --->|    stage_ctrl    +--> code0..code2, ready
   latched code ------->| (RTL in d_cosim) |
                        +------------------+
```

The leaf cells are xschem schematics in `cells/`, the top level is `spice/tenpull.sp`, and the testbenches are plain ngspice decks in `benches/`. The OTA core is drawn by one Magic script, `layout/ota.tcl`, and every stage testbench simulates its extraction (capacitance only). The other blocks are simulated as schematics with junction areas and estimated wire loads. stage_ctrl runs in every transistor run as its RTL in ngspice's d_cosim (Control logic).

The datasheet (`doc/datasheet.md`) gives the stage's pins, operating conditions and electrical characteristics over the locked corners for the designer who places it in a pipeline channel, with its main curves.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vinp, vinn | input | Differential input, from 200 ohm a side. It must stay still from the clock fall until 5 ns after it, as in the testbenches, because an input that moves sooner changes the held residue, and a step 1 ns after the fall fails the function limit (tenpull datasheet, Pins) |
| clk | input | Bench clock, high to sample, 10 MHz (imaging) or 2.5 MHz (monitor) |
| vrefp, vrefn | input | Reference pair, 1 V apart about vdd/2 |
| t1 to t6 | input | Thermometer code, changing only within 0.5 ns after the clock falls |
| mode | input | MODE pin, 1 for imaging, asynchronous to the clock |
| rst_n | input | Active-low reset, asynchronous |
| voutp, voutn | output | Held residue, loaded by the next stage's 0.5 pF a side |
| code0 to code2 | output | Stage code k of the residue that the next stage holds, from stage_ctrl |
| ready | output | High while the held residues are valid, from stage_ctrl |
| vdd, vss | supply | 1.7 V to 1.9 V |

Every refresh and preset switch of the OTA is a transmission gate, because a single nfet passing a PMOS-gate level, or about 0.8 V at a skewed cold corner, is nearly off at 1.7 V. Those that pass vbn2, vctl1, vctl2 and vcmo (0.76 to 0.85 V) have an LVT nfet, because at fs, -20 C and 1.7 V a standard gate of that size passed 0.81 V with a time constant near 60 ns. The summing nodes are reset by LVT switches and shorted to each other in the sample phase, so the kick of the previous conversion is gone before phi1e falls.

## Results

The stage figures below come from the `signoff run signoff/tenpull.toml` inside one `.ci/run` on a clean clone of commit 0ec8028 (2026-12-21), alone on the machine, with the OTA core extracted from its layout, stage_ctrl's RTL in d_cosim and the other blocks as schematics. That run ended in SIGNOFF PASS for both configurations, with all four planted faults caught. The model rows compare the real-number model with the transistors, and the logic and flow rows judge stage_ctrl alone. The schematic column comes from a `signoff run` outside CI on the same circuit before the layout was drawn in (the schematics of commit b6b2360). Each figure is the worst over the corners of the lock (tt 1.8 V 27 C, ss 1.7 V at -20 C and 85 C, ff 1.9 V at -20 C and 85 C) and both modes, with the corner and mode where it occurs.

The release sign-off on commit 2da64ba (Release sign-off, below) and the `.ci/run` of commit 70cbf15, whose circuits are the same, printed every figure of the extracted column again, to the last digit given here, and caught the four planted faults with the same figures. The datasheet gives the minimum, typical and maximum of each row in both modes from that run, and the crossed corners document the worst of each row at twelve corners outside the lock.

| Row | Limit | Extracted OTA | Where | Schematic |
| --- | --- | --- | --- | --- |
| settle_img, settling to 0.1% in imaging mode | at most 40 ns | 29.8 ns | ss_hot | 19.7 ns (ss_cold) |
| settle_mon, settling to 0.1% in monitor mode | at most 160 ns | 91.5 ns | ss_cold | 72.2 ns (ss_cold) |
| memory (project row), same step after two histories that differ in the previous conversion and, with the opposite sign, in the one before it | at most 1 mV | 0.51 mV | ff_hot, monitor | 0.44 mV (ff_cold, imaging) |
| phase_margin | at least 55 deg | 63.6 deg | ff_hot, imaging | 73.1 deg (ff_hot, imaging) |
| cm_phase_margin | at least 55 deg | 75.7 deg | ff_cold, monitor | 82.7 deg (ff_hot, imaging) |
| cm_loop_gain, common-mode loop through CF | at most 0.5 | 0.219 | ss_cold, imaging | 0.207 (ff_cold, monitor) |
| dc_gain, at -1 V, 0 and +1 V of residue | at least 66 dB | 74.8 dB | ff_hot, monitor | 78.0 dB (ss_cold, monitor) |
| startup_level_shift | at most 40 cycles | 28 cycles | tt, imaging | 26 cycles (ss_hot, imaging, see note) |
| startup_residue | at most 40 cycles | 14 cycles | ss_cold, imaging | 9 cycles (ss_cold and ss_hot, imaging, see note) |
| modeswitch_cycles (project row), after a MODE change either way | at most 40 cycles | 11 cycles | ss_cold, to imaging | |
| modeswitch_wrong (project row), wrong conversions while ready is high | 0 | 0 | every corner | |
| gain_mismatch, 12 fixed-seed samples in each mode | at most 1% | 0.079% | tt, monitor, sample 3 | 0.26% (tt, imaging, sample 9) |
| power_img | at most 4 mW | 2.15 mW | tt, imaging | 2.18 mW |
| power_mon | at most 1.2 mW | 0.545 mW | tt, monitor | 0.567 mW |
| function_tt, residue error over all seven levels | at most 10 mV | 1.02 mV | tt, imaging | 2.07 mV (tt, imaging) |
| function | at most 10 mV | 1.02 mV | tt, imaging | 2.29 mV (ff_cold, imaging) |
| clgain_power_img (project row), each mismatch sample | at most 4 mW | 2.60 mW | tt, sample 11 | 2.40 mW |
| clgain_power_mon (project row), each mismatch sample | at most 1.2 mW | 0.691 mW | tt, sample 11 | 0.634 mW |
| bias_startup (project row), bias generator alone | at most 1 us | 0.014 us | ss_cold, monitor, 200 ns ramp | the same (no OTA in it) |
| noise (stretch), an estimate from .noise | at most 200 uV | 364 uV, missed | ff_hot, imaging | 378 uV (ff_hot, imaging) |
| model_agreement, model against the transistors | at most 2 mV | 0.42 mV | tt, imaging | |
| logic_bench, failed checks of the logic testbench | 0 | 0 | RTL and model in Icarus | |
| logic_reset, outputs unknown after reset | 0 | 0 | RTL in Icarus | |
| flow_route, route and antenna violations | 0 | 0 | stage_ctrl routed on sky130hd | |
| flow_setup, worst setup slack with 5% derate | at least 0 ns | 7.75 ns | slow library corner | |
| flow_hold, worst hold slack with 5% derate | at least 0 ns | 0.114 ns | fast library corner | |
| sfdr (stretch), model, 1 MHz full scale | at least 70 dB | 78.7 dB | tt, imaging, from the model | |

In the schematic run the start-up testbench still read each level shift at one point and ran at the default tolerance, and at ss_cold in monitor mode it gave no value, because the simulator's tolerance read as movement (Design failures, Testbenches). The startup figures of that column are the worst of the runs that gave a value. The settle testbench of that run also ran at the default tolerance, which reads up to about 1 mV (Design failures, Testbenches), so the schematic's settling and memory figures are less certain than the extracted ones.

The loop testbench reads the feedback factor as 0.103 to 0.107 over the locked corners and both modes, within the bound of 0.125 that CF over CF, CS and the CDAC sets, against 0.113 on the schematic. The transfer testbench fits a straight line to its held residues, and at tt in imaging mode gives an output offset of +0.05 mV, a gain error of +0.08% and at most 0.63 mV about the line. Over the locked corners the offset of devices without mismatch lies within 0.14 mV of zero. Device mismatch adds an output offset that these figures do not give, up to 57 mV in fixed-seed samples at tt run outside CI on commit 62bf7ca with the extracted OTA (tenpull datasheet, Crossed corners and mismatch).

In the memory row about half of the previous conversion's memory cancels, because its two histories also differ, with the opposite sign, in the conversion before the previous one. With histories that differ in the previous conversion alone the memory reached 0.98 mV at ff_hot in monitor mode, within 2% of the row's 1 mV, in runs outside CI on commit 62bf7ca with the extracted OTA at reltol 1e-4 (tenpull datasheet, Electrical characteristics).

After each MODE change the residue is within 1 mV of its settled value 8 conversions later at every corner when the change is to monitor mode, and 8 to 11 (ss_cold) when it is to imaging mode. Of these, two or three are the conversions before stage_ctrl applies the change, with the old bias and the new clock, and four are the preset. ready rises on the 43rd conversion after the change at every corner, and the 11 conversions presented while ready is high in each run all lie within the function limit with the right code.

signoff/ota.toml, run in the same `.ci/run`, holds the OTA core alone: SIGNOFF PASS, with zero DRC errors, an LVS match of 162 devices and 25 ports, 4,738 fF of extracted wiring capacitance, and ota_dc_gain of 76.9 dB at worst (ff_hot) against 66 dB.

The four planted faults are caught in the same run, each planted in a copy of the project (faults check passed in 152 s).

| Fault | Slip | Row that fails | Figure |
| --- | --- | --- | --- |
| layout | the output buses run beside the summing-node buses | function_tt | 56.4 mV |
| circuit, feedback capacitor | the n side of CF has one unit cell where the p side has two | function_tt | 332.9 mV |
| circuit, bias mode mirror | img and img_b swapped on the gates that switch three of the four mirror units, so monitor mode runs all four | power_mon | 2.09 mW |
| logic | stage_ctrl applies a MODE level seen at a single clock rise | logic_bench | 2 failed checks |

The feedback-capacitor fault also lowers the feedback factor that the model takes, to 0.081 against 0.105 at tt (the loop testbench's fit on a faulted copy, outside CI). With the mirror fault, imaging mode runs one unit and power_img falls to 0.60 mW, which the row does not catch (`signoff sim` on a faulted copy of commit a591d6e, outside CI). The logic fault fails two checks of the logic testbench, one for each excursion that holds the pin across a single rise.

### Release sign-off

`signoff run --release` was run on each configuration on commit 2da64ba (2026-12-21), in a clone of its own, beside the crossed-corner sweep, so its 4,785 s of wall time say nothing of CI's. Both ended in SIGNOFF PASS, and nothing was printed as open.

| Configuration | Verdict | Passed | Not applicable |
| --- | --- | --- | --- |
| signoff/tenpull.toml | SIGNOFF PASS | lock, spec (25 of 25 rows), faults (4 of 4) | logic, liberty, arcs, reference, rebuilt, goals |
| signoff/ota.toml | SIGNOFF PASS | lock, pex, lvs (2 of 2), drc, spec (1 of 1) | lef, rebuilt, goals, faults |

The noise stretch row was printed as missed (364.46 uV at ff_hot in imaging mode against 200 uV), which a stretch row does not gate, and its three recorded attempts stand in the locked limits. The rows of `signoff/pending` that the command does not judge are the project's own: noise (the same stretch row, with its figures) and signoff_sim_samples (a fault of `signoff sim` with mismatch samples, which `signoff run` does not meet). The not-applicable checks are those of a Liberty, which the stage, an analog block judged on its transistors and its model, does not have, and of rebuilt views, goals and a handed-over LEF, which it does not use.

### With stage_ctrl in the transistor runs

Against the CI run of commit d22a59a, which had MODE and rst_n acting through clkgen's buffers, stage_ctrl moved the following figures. The preset now ends six cycles later and the bias steps from monitor to imaging currents at the reset release (Control logic), so startup_level_shift rose from 25 (ss_hot) to 28 cycles (tt, imaging) and startup_residue from 10 to 14 cycles (ss_cold). The mismatch rows moved (clgain_power_img from 2.37 to 2.60 mW, gain_mismatch from 0.067% to 0.079%), because the transistors of stage_ctrl's buffers come first in the stage's netlist and take mismatch draws of their own, so each fixed-seed sample gives the other devices other draws. function_tt fell from 1.07 to 1.02 mV, cm_loop_gain rose from 0.214 to 0.219 and model_agreement fell from 0.43 to 0.42 mV. Every other row moved by less than 0.3%.

### What moved before stage_ctrl

Against the CI runs of commits 6b72655 and 5bce99c, which gave the same figures, three changes moved the figures. Each change was also run alone at some corners with `signoff sim`, outside CI, and those runs give the split below.

- The loop testbench read its feedback factor above the bound (0.157 at tt in imaging mode, 0.187 at ss_cold), because the drawn OTA couples its outputs onto its own input gates on the gate side of the break (Design failures, Testbenches). The fit that takes that coupling apart gives 0.109 at tt on the layout of that run and 0.105 on the present one. dc_gain is now the differential gain from the gates and moved from 72.2 to 72.3 dB at ff_hot in imaging mode by the method alone, on the layout of that run. The noise estimate refers the track-phase noise through the feedback factor, so it rose from 341 to 345 uV at ff_hot by the method alone.
- The drawn halves of the OTA are now equal (Layout, and Design failures). function_tt fell from 5.34 to 1.07 mV and function from 5.95 to 1.07 mV, the output offset at tt in imaging mode from +4.1 to +0.04 mV, and ota_dc_gain rose from 75.1 to 76.9 dB, because the switch drops of each half no longer cross only the output bus of their own side. Both buses of every pair now run equally far, which adds about 40 fF to each summing node and PMOS input gate. Settling is slower for it: settle_img moved from 25.9 to 29.8 ns and settle_mon from 74.6 to 91.5 ns at ss_cold (the earlier values from the present settle testbench on the earlier layout, outside CI), phase_margin from 65.0 to 63.7 deg, and the noise estimate from 345 to 364 uV. The worst dc_gain rose to 74.8 dB.
- The settle testbench now puts a time point every hundredth of a period through each timed hold, where it had a maximum step of a hundredth of a period throughout. The old step read the settling tail late: at ss_cold settle_img moved from 26.1 to 25.9 ns and settle_mon from 77.0 to 74.6 ns on the earlier layout, each within 0.15 ns of a run at a four times finer step. memory_mv moved by at most 0.007 mV.

## Layout

The OTA core (`layout/ota.tcl`, 162 devices) is placed with the kit's own device generators in an NMOS row and a PMOS row, each in its own guard ring, with one substrate ground. Each matched pair is split into four units, p n n p in the left half and n p p n in the mirrored right half, with dummies at both ends. The MIM capacitors are columns of the 0.125 pF unit cell, p side on the left and n side mirrored on the right. Each net runs on one metal3 bus in a central channel, and the output buses are kept apart from the summing-node buses. The buses of each differential pair are twisted: they swap heights at the centre line, so each net lies low in one half and high in the other, and both buses of a pair run equally far. Every device of the right half, the CMFB2 switches and the split output shorts included, sits at the mirror place of its counterpart. In the extraction of the OTA alone no twin of the signal path (in, gp1, gp2, x1, sp, sn and out) meets a clock, supply, bias or output line more than 0.15 fF differently from its twin. The lines of the two CMFBs are the exception, because each CMFB lies in one half. `make layout` draws the core, and `make test` draws it again from the script before the sign-off.

![OTA layout](doc/ota_layout.png)

The refresh plates of CLS1 (r1pb and r1nb) join gp1 in every sample phase, so any charge that wiring couples onto them at the end of a hold goes into the level shift of the input pair and stays for several conversions. Their nmos switch pins therefore join on a bus below the channel, which crosses only the drops of their own switches, and a single drop links that bus to the upper one (Design failures, Layout). Before this, the extracted stage missed settle_img, settle_mon and memory although its schematic met them.

## Noise

The noise estimate is split by device group in the noise breakdown (`make noise-breakdown`, at tt in imaging mode on the schematics). The hold share is 293 uV, of which the stage 1 CM pairs give 245 uV and the stage 1 NMOS inputs 126 uV, and about 40% of both is flicker noise. The track share is 198 uV, of which the sampler switches give 171 uV. The kT/C noise of the 2.5 pF summing nodes alone refers to about 140 uV at the input, so the 200 uV stretch limit cannot be met at these capacitor sizes.

The first attempt sized the stage 1 CM pairs to the input devices (20/0.3 and 24/0.3 in place of 30/0.3 and 36/0.3). The hold share fell only from 296 to 283 uV at tt in imaging mode, because the CMFB sets the current of the CM pairs and not their width, while the common-mode loop gain through CF rose from 0.18 to 0.26. Both figures come from .noise runs with per-device contributions on the schematics of that day, outside CI. Two more attempts (stage 1 NMOS devices of four times the gate area, and every signal-path capacitor doubled with the OTA currents raised by 5/3) and the analysis of what the limit needs are in the document Attempts at the noise row (`doc/noise_attempts.md`). The best figure run was 271.5 uV at ff_hot in imaging mode, on the schematic OTA with both changes at 3.59 mW. The OTA's thermal noise in the hold phase needs its gm and compensation capacitance at least 2.3 times as large together with capacitors four to eight times as large, where the 4 mW limit allows 1.9 times and the settling limit is already near. The row is out of reach within the power and settling limits, no attempt was kept, and it stands in `signoff/pending` with its figure.

## Control logic

stage_ctrl (`rtl/stage_ctrl.sv`) is synthesisable SystemVerilog. It gives the stage code, applies the MODE pin between conversions, and times the preset and ready signals. It acts in every transistor run, where it drives the preset and mode lines of the analog blocks and the stage's code and ready ports.

| Port | Direction | Description |
| --- | --- | --- |
| clk | input | Bench clock, high to sample |
| rst_n | input | Active-low reset, asserted at once and released on the third clock rise |
| mode | input | MODE pin, asynchronous to the clock |
| latched[5:0] | input | The CDAC's latched code (t1 is bit 0), held from phi2 rising to phi2 falling |
| code[2:0] | output | Stage code k of the conversion whose residue the next stage holds, registered at the clock rise |
| img | output | Applied mode, 1 for imaging |
| preset | output | Presets the level shifts and shorts the outputs |
| ready | output | High while the held residues are valid |

The MODE pin passes a two-stage synchroniser, and a new level is applied at a clock rise once it has been seen on two successive rises, so a pulse shorter than that is never applied. While the reset release passes its synchroniser, the applied mode is loaded from the synchronised pin, so the stage starts in the mode that the pin gives. The preset is asserted during reset and for four cycles after the release and after each applied change, and ready stays low for 40 cycles after either. ready also falls at once when the pin leaves the applied mode, through an asynchronously set flag, and rises again only after a whole conversion has run with the pin back, because the clock follows the pin and an excursion that is never applied still shortens the hold it spans.

`make flow` runs `flow/run.sh`, which puts stage_ctrl through the stock OpenROAD flow on sky130hd, repairing timing at the slow and fast library corners (ss at -40 C and 1.60 V, ff at -40 C and 1.95 V, the kit's nearest views outside the 1.7 to 1.9 V range). It then times the routed design at each corner alone with OpenSTA, a derate of 5% and the flow's extracted parasitics. In the CI run of commit 0ec8028 the routed block has 20 flip-flops among 88 cells on a die 48.8 um square. The latched code is constrained to arrive within 2 ns after the clock falls and to hold 1 ns past the rise, every output must be valid by the clock fall, and mode and rst_n are bounded to 10 ns with no hold check. The gate-level netlist stays in `build/flow/stage_ctrl/final.v`.

### In the transistor runs

`spice/stage_ctrl.sp` runs the RTL in ngspice's d_cosim through Verilator, built by `make` with ngspice's vlnggen into `build/sim/stage_ctrl.so`. The wrapper `spice/stage_ctrl_cosim.sv` gathers the ports into one input and one output vector, because vlnggen takes the ports of the top module in its own order. The latched input is the CDAC's own code latch (code1 to code6), which is transparent while phi2 is low and holds from phi2 rising until phi2 falls. The input bridges switch at half supply with no unknown band, because an edge that passed through an unknown level would clock the flip-flops twice. Every bridge and the d_cosim device have 1 ps of delay in place of XSPICE's default 1 ns. Each output drives, through 1 kohm, a transistor buffer the size of a kit buf_1, so no ideal source meets an analog block. The preset and mode lines then pass the buffers in clkgen that drive the OTA's preset switches and the bias generator's mode switches. pre is high while preset is, and pre_b is its complement. In the testbenches each of code0 to code2 and ready is loaded with 5 fF, as a next stage's logic input would load it.

With any XSPICE device in the circuit, ngspice lowers the transient tolerance trtol from 7 to 1 for the whole circuit, which doubled the iterations of the transfer testbench (Simulation time). `signoff/tenpull.toml` sets `xtrtol` to 7, so the analog part keeps the time-step control that it had before.

An operating point after the transient starts the logic again from its initial state. Run alone after a transient, the RTL gave 0 V on img, preset, ready and every code line in the operating point that followed. The loop and noise testbenches therefore tie the six buffer inputs to their transient levels through 1 GH, as they tie the capacitor-held nodes, which the 1 kohm in front of each buffer allows. Both testbenches fail if pre or img in a frozen operating point lies more than 1 mV from its transient level, and print both levels.

The preset now ends four cycles after the reset release, which comes on the third clock rise after rst_n rises. In the testbenches rst_n rises in the hold phase of the fourth cycle, and at tt in imaging mode pre fell at 1.0006 us, on the clock rise that starts cycle 10, where rst_n alone ended the preset as cycle 4 began. The applied mode is monitor until the release, so an imaging start-up also steps the bias from monitor to imaging currents at the release.

## Model

The real-number model (`model/tenpull_model.sv`) is one SystemVerilog module, run in Icarus. In each hold phase the residue settles from zero towards

    v_final = (4 vin - (k - 3) vref + v_os) / ((1 + c) (1 + 1 / (A0 beta)))

where c is the amplifier's own coupling from its outputs onto its input gates as a fraction of CF. It slews at SR while the remaining step exceeds SR tau, then settles with tau = 1 / (2 pi beta GBW), and the value reached at the end of the hold is kept. The refresh ripple and m times the previous held residue are added to it. The code latch closes a clock-generator delay after the clock falls.

The model bench measures every parameter on the transistors at the same corner, in five ngspice runs that it makes through the sign-off's corner header and netlists. A0, GBW, beta and c come from the loop testbench's method at zero residue, and SR, v_os, the ripple, m and the delay from a transient of zero and full-scale conversions. The table lists the parameters at tt from the CI run of commit 0ec8028, with the OTA extracted.

| Parameter | Imaging | Monitor |
| --- | ---: | ---: |
| A0 | 10,081 | 6,983 |
| GBW (loop crossover over beta) | 373 MHz | 111 MHz |
| beta | 0.1051 | 0.1052 |
| c | 2.27e-4 | 2.33e-4 |
| SR | 0.309 V/ns | 0.089 V/ns |
| v_os | +22 uV | -83 uV |
| ripple | -22 nV | -21 nV |
| m | 9.6e-5 | 7.9e-5 |
| delay | 5.17 ns | 5.17 ns |

The stage does not slew in a full-scale step at tt, so SR is the steepest rate seen in the direction of the step. The bench then runs the transfer testbench's 24 conversions on the transistors at tt in imaging mode and on the model, and model_agreement is the largest difference of the end-of-hold residue. The transistor residue is read 0.3 ns before the clock rises, where the next stage's bottom plates start to open. The model is not compared with the value that the next stage holds, because that adds 1.2 to 1.3 mV of the next stage's own sampling error (Design failures, Testbenches). The remaining 0.42 mV follows the input level, because the input path's gain is about 0.01% above the reference path's, and a single gain cannot carry that.

The SFDR is taken from the model alone, with 409 cycles of a full-scale tone in 4096 conversions at 10 MS/s (0.9985 MHz), the input reconstructed with an ideal back end as (residue + (k - 3) vref) / 4 and k from an ideal flash.

## Use

Two commands set up a fresh machine and run the design. Both install the Python packages they need, netlist the schematics, draw the OTA core and write the testbench stimulus.

| Command | What it does |
| --- | --- |
| `make stage` | Runs the transfer and settling testbenches at the typical corner in both modes and prints the main figures |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`: the OTA core alone, then the stage over every corner and the mismatch samples |

`make sim BENCH=loop CORNER=ss_cold` runs one testbench at one corner, `make logic` runs the logic testbench and the reset test, `make flow` runs the flow of stage_ctrl, `make gatelevel` writes its routed netlist as the kit's standard cells in SPICE (`build/sim/stage_ctrl_gates.spice`, for the cost comparison only, running the flow first if its netlist is missing), and `make cost` prints the CPU time and time points of every run of the last sign-off from the `rusage` lines of its logs. `make crossed` runs the transfer, settle, startup and loop testbenches at the crossed corners of `sweeps/crossed.toml` and writes `doc/crossed_corners.md` (with `--pairs BENCH:CORNER,...` only those pairs, into the file given by `--output`), `make noise-breakdown` writes `doc/noise_breakdown.md`, and `make plots` draws the datasheet's figures into `doc/figures/` with `tools/plots.py` from `signoff sim` runs at tt and ss_hot that it makes under `build/plots/` (about 3,000 CPU seconds, two runs at a time). None of these is part of CI. The corners and the limits are locked in `signoff/tenpull.limits.toml`, which `signoff/tenpull.toml` includes. The project needs the `signoff` command on the machine, together with ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD, OpenSTA, the stock OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then every item that is not met or not built stands in `signoff/pending`, which CI prints.

## Testbenches

Every transient starts from discharged capacitors with a 200 ns supply ramp and reset released in the hold phase of the fourth clock cycle, away from any clock edge, and measures after cycle 30. The input arrives through 200 ohm a side, the clock and code through 50 ohm with 200 ps edges, and the references through 10 ohm. Each output is loaded by a bottom-plate transmission-gate sampler of 0.5 pF a side that tracks on the stage's hold phase, and each of code0 to code2 and ready by 5 fF. The code is driven as its complement from each clock rise until 0.5 ns after the next clock fall. The measurements are Python (`tenpull/`), reading the raw files that the decks write.

| Testbench | Method | Figures |
| --- | --- | --- |
| transfer | 24 conversions: every level at the centre and both edges of its code range, and full scale at both ends, each full-scale residue also directly after the opposite one, read as the next stage holds them. A straight line fitted to the held residues against their ideal values gives the output offset, the gain error and the largest deviation about the line | err_mv, offset_mv, gain_error_pct, deviation_mv |
| settle | Full-scale steps of both signs, each after a full-scale conversion of the opposite sign and after one of its own sign, timed from phi2 rising against a repeat in which only the measured hold is stretched to 2 us. A step not within 1 mV of that value by the end of its own hold is given the whole window. memory_mv is the largest difference between the 2 us values of the same step after its two histories. The run is at reltol 1e-4 from six cycles before the end of the warm-up, and has a time point every hundredth of a period through each timed hold | settle_ns, memory_mv |
| loop | Operating points at -1 V, 0 and +1 V of residue frozen from one transient, capacitor-held nodes and stage_ctrl's output lines tied through 1 GH inductors, each loop broken with voltage and current injection. The feedback factor is fitted over 10 to 316 kHz as the part of the return ratio that scales with the gain, apart from the OTA's own coupling from its outputs onto its input gates, and must lie in (0, 0.125]. dcgain_db is the differential gain from the gates at 10 kHz with the gate common mode solved out, and must lie within 1 dB of the gain of the current-injection run that the fit holds to the return ratio | pm_deg, dcgain_db, cm_pm_deg, cf_cm_gain, beta |
| startup | 60 cycles from the supply ramp at reltol 1e-4, each level shift averaged over the second half of its sample phase. The testbench fails unless cycles 50 to 60 move by less than a tenth of each band, and the residue must also lie within 10 mV of its ideal value | ls_cycles, res_cycles |
| clgain | Plus and minus 0.25 V at the middle level, 12 fixed-seed mismatch samples in each mode | gain_err_pct, power_mw |
| power | Mean supply power over ten conversions | power_mw |
| modeswitch | 30 cycles in imaging mode, then MODE to monitor and after 48 conversions back to imaging for 48 more. Each time the pin moves three quarters into a cycle, in its hold phase, and that hold ends half a period of the new mode later, after which the clock runs at the new period. The input alternates between residues of -0.2 V (level 5) and +0.2 V (level 1), so each conversion settles afresh. A conversion counts as settled when it and every later one of the same mode lie within 1 mV of the last conversion of their input, which must itself lie within 10 mV of its ideal value and move by less than 0.1 mV over its last three conversions. Every conversion presented while ready is high is checked against its ideal residue and its level on code0 to code2, and ready must be high at the end of both modes | cycles, wrong, to_monitor_cycles, to_imaging_cycles, to_monitor_ready, to_imaging_ready, ready_conversions |
| noise | .noise at the frozen hold state and at the frozen track state, an estimate | noise_uv |
| bias_startup | The bias generator alone, its lines loaded as the OTA loads them, from a 100 us and a 200 ns supply ramp. The core current is read across the core resistor, and the testbench fails if it stays below 2.5 uA | start_us |
| model | Five transistor runs at the corner (the loop testbench's method in both modes, a transient of zero and full-scale conversions in both modes, and the transfer conversions in imaging mode), three at a time, then the model in Icarus through the same transfer conversions and through a 4096-point tone | agree_mv, sfdr_db, and each parameter |
| logic | stage_ctrl around the model through 475 conversions: reset, every level, MODE changes both ways (one in mid-conversion, others toggled back before they are applied), the preset length, ready timing, and the held residue whenever ready is high. A reset test counts every output left unknown, with the clock running and with it stopped | failures, reset_unknowns |
| flow | The stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast library corners alone with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns |
| ota_gain (signoff/ota.toml) | The extracted OTA alone in a switched-capacitor loop, biased by a replica of kit devices, held at differential outputs of 0 and plus and minus 1 V for 1 us each | dcgain_db |

## Simulation time

The `.ci/run` on a clean clone of commit 0789691 (2026-12-22), with an empty HOME and nothing else on the machine, took 3090 s of wall time on 8 cores, 1290 s over the 30 minutes that CI aims at. It ended in SIGNOFF PASS for both configurations with every figure of the release sign-off and all four planted faults caught. Earlier runs of the same testbenches made exactly the same iterations and took 2399 s (commit 70cbf15, 18,722 CPU seconds), 2324 s (commit 0ec8028) and 2767 s (commit ea9b373), so the wall time follows the load and speed of the machine as much as the testbenches. The two sign-off configurations run side by side, so the OTA core's layout checks and short runs fill cores that the stage's testbenches leave idle. Every deck ends with ngspice's `rusage`, and `make cost` tabulates the logs of the last sign-off, with each ngspice run of the model testbench as a run of its own. The table below is what the run of commit 0789691 printed. CPU seconds are ngspice's analysis time of each run with eight or more runs on the machine. A lightly loaded machine gives about two thirds of them.

| Testbench | Runs | CPU s | Largest run s | Largest run | Accepted points | Rejected | Iterations |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |
| startup | 10 | 5099 | 578 | ss_cold, monitor | 213698 | 78700 | 1103687 |
| settle | 10 | 3803 | 419 | ss_cold, monitor | 136082 | 37319 | 653381 |
| loop | 10 | 2764 | 367 | ss_hot, imaging | 48427 | 10369 | 403116 |
| clgain | 24 | 2603 | 139 | tt, imaging, sample 10 | 117140 | 25502 | 643410 |
| modeswitch | 5 | 2059 | 454 | tt | 116781 | 18595 | 562344 |
| noise | 10 | 2004 | 233 | ss_cold, monitor | 44665 | 9709 | 276274 |
| transfer | 10 | 1947 | 231 | ff_hot, monitor | 80576 | 16753 | 430838 |
| model | 5 | 1260 | 289 | tt, imaging steps | 39448 | 9245 | 210205 |
| ota_gain (signoff/ota.toml) | 5 | 1217 | 259 | tt | 78796 | 5873 | 267972 |
| transfer, planted feedback-capacitor fault | 2 | 304 | 156 | tt, imaging | 16122 | 3371 | 84137 |
| transfer, planted layout fault | 2 | 293 | 149 | tt, imaging | 16128 | 3368 | 84267 |
| power | 2 | 257 | 130 | tt, monitor | 11726 | 2435 | 61769 |
| power, planted mirror fault | 1 | 117 | 117 | tt, monitor | 6055 | 1259 | 31737 |
| bias_startup | 20 | 62 | 9 | ff_cold, monitor, 100 us ramp | 212770 | 20 | 427968 |
| all | 116 | 23788 | | | 1138414 | 222518 | 5241105 |

The logic testbench and the flow run no ngspice. The flow takes one core for three to four minutes, and the logic testbench and its planted fault under a second each. The stage's specification rows ended after 2878 s and the planted faults' reruns took the last 168 s.

No single run holds the wall time. The longest, the startup testbench at ss_cold in monitor mode with 578 s, is short beside the total of 23,788 CPU seconds divided by eight, so the wall time follows the total. Against the run of commit d22a59a (4,529,905 iterations, 12,421 CPU seconds, 1564 s) these runs make 16% more iterations. The modeswitch testbench brought 562,344 of them, stage_ctrl in d_cosim and its buffers about 117,000 more over the other testbenches, and the mirror fault's power rerun 31,737. Each iteration also cost more than in that run (4.5 ms, and 3.6 ms in the run of commit 70cbf15, against 2.7 ms), about as much as the same testbenches varied between earlier runs: the runs of commits 882fefa, 2c8cd58 and 4cf8c0f made exactly the same iterations and took 15,340, 13,113 and 12,900 CPU seconds, with wall times of 1899 s, 1647 s and 1629 s. The 30 minutes would need about two fifths of the CPU time of this run taken away (a quarter of that of the run of commit 70cbf15), and the largest shares are start-up (its 60 cycles are all measured at reltol 1e-4), settle and the loop testbench, followed by clgain, the modeswitch testbench, noise and transfer. Every transient testbench spends most of its run in a 30-cycle warm-up, which the start-up of the level shifts (up to 28 cycles at the locked corners) sets. Before it was added, the modeswitch testbench was run at tt outside CI, beside other runs, and took 334 CPU seconds and 111,970 iterations.

The settle testbench was the largest cost before the run of commit a75f71e. It ran at reltol 1e-4 from time zero, and held a maximum step of a hundredth of a period through its four static 2 us holds. It now runs its warm-up at the default tolerance until six cycles before the warm-up ends. After that the held residues lie within 7 uV of a run at 1e-4 throughout, at tt in both modes. Only the four timed holds get a time point every hundredth of a period, and the rest of the run has a maximum step of a 25th of a period. At tt that takes 41% (imaging) and 37% (monitor) of the iterations away. Before this, the `.ci/run` of commit 5bce99c took 3686 s alone on the machine, and the stage's testbenches about 370 CPU minutes. The loop and noise transients still run on ngspice's default solver, because KLU stopped the loop transient at 3.1 us in imaging mode for a time step too small, and saved 12% in monitor mode.

### Cost of stage_ctrl in the transistor runs

stage_ctrl was put into the transfer testbench at tt in imaging mode in two forms, and the runs below were made outside CI from the deck that `signoff sim` writes, one thread each, with signoff's start-up file. The gate level is the routed netlist of the flow as the kit's standard cells (88 cells, 1,182 devices), each net loaded with its total capacitance from the flow's SPEF, as `make gatelevel` writes it with `tools/gatelevel.py`. The first three ran side by side, and the last beside the gate-level run only.

| stage_ctrl in the run | CPU s | Iterations | Accepted points | Rejected |
| --- | ---: | ---: | ---: | ---: |
| none, rst_n and MODE through the buffers of clkgen | 168.2 | 39,845 | 7,568 | 1,746 |
| gate level in the kit's standard cells | 605.9 | 54,439 | 8,395 | 1,916 |
| RTL in d_cosim with Icarus, trtol lowered to 1 by ngspice | 353.4 | 82,997 | 16,767 | 5,819 |
| RTL in d_cosim with Icarus, xtrtol set to 7 | 153.7 | 41,770 | 7,836 | 1,740 |

The residue errors (err_mv) of the four runs lie between 1.06 and 1.29 mV. The gate level costs 71% more CPU time than the RTL in d_cosim even with the lowered trtol, so the stage runs the RTL in d_cosim. It runs through Verilator rather than Icarus, because Icarus cannot run a second time in one ngspice process, which the loop and noise testbenches need (Design failures, Logic in the transistor runs). In `signoff sim` runs of the transfer testbench at tt on the present design, the imaging run took 41,493 iterations and the monitor run 42,612, with the RTL through Icarus and through Verilator alike, and the figures agreed to the last digit.

## Documents

| Document | Contents |
| --- | --- |
| `doc/datasheet.md` | The stage's datasheet: function, pins, operating conditions, electrical characteristics over the locked corners, timing, noise, crossed corners and mismatch |
| `doc/figures/` | The datasheet's plots, drawn by `make plots` |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the testbenches that cover them |
| `doc/failures.md` | Design failures met while the stage was built, with cause and fix |
| `doc/crossed_corners.md` | The crossed-corner sweep of the finished stage, with its date, commit and every failure |
| `doc/noise_breakdown.md` | The noise estimate by device group |
| `doc/noise_attempts.md` | Three attempts at the noise row and the analysis of what its limit needs |
| `doc/ota_schematic.png`, `doc/ota_layout.png` | The OTA schematic and its layout |

The noise breakdown was made on the schematics with the earlier reading of the feedback factor, and has not been run again since.
