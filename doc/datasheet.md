# tenpull datasheet

tenpull is the 2.5-bit front stage of the receive-channel pipeline ADC, a class-AB switched-capacitor residue amplifier on SKY130 at 1.8 V. In the sample phase (clk high) it samples the differential input on CS with bottom-plate switches. In the hold phase (clk low) it subtracts one of seven reference levels with a separate CDAC and amplifies the difference by CS/CF = 4 into the sampling capacitors of the next stage:

    voutp - voutn = 4 (vinp - vinn) - (k - 3) (vrefp - vrefn)

where k is the number of ones in the thermometer code t1 to t6. The stage has two modes, selected by the mode pin. Imaging mode (mode = 1) converts at 10 MS/s. Monitor mode (mode = 0) converts at 2.5 MS/s with every amplifier current a quarter of its imaging value.

The amplifier is a two-stage push-pull OTA with cascode compensation, complementary in both stages. Each PMOS gate takes its bias through a MIM level-shift capacitor, which a refresh capacitor charges to the bias references in the hold phase and lays across it in the sample phase, so both devices of each pair conduct without a tail current source. Each stage has its own switched-capacitor CMFB. The control logic (stage_ctrl) gives the stage code, applies the mode pin between conversions, presets the level shifts after reset and after each mode change, and drives ready.

## Block diagram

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
   latched code ------->|                  |
                        +------------------+
```

Every capacitor of the signal path is built from one MIM unit cell of 0.125 pF. CS is eight cells a side, CF two, and the CDAC has six unit pairs. The OTA core is drawn in full (162 devices), and every stage figure below comes from its extracted netlist.

![OTA schematic](ota_schematic.png)

*OTA schematic, as xschem prints cells/ota.sch (`make doc/ota_schematic.png`).*

![OTA layout](ota_layout.png)

*OTA layout, drawn by layout/ota.tcl (`make doc/ota_layout.png`).*

## Pins

| Pin | Direction | Level | Timing | Description |
| --- | --- | --- | --- | --- |
| vinp, vinn | input | analog, ±1 V differential full scale about vdd/2 | tracked while clk is high, sampled at the end of the sample phase, and must not move from the clk fall until 5 ns after it | Differential input, from 200 ohm a side |
| clk | input | CMOS, 0 to vdd | 10 MHz (imaging) or 2.5 MHz (monitor), 50% duty, 200 ps edges | High to sample, low to hold |
| vrefp, vrefn | input | analog, 1 V apart about vdd/2 | static | Reference pair, from 10 ohm |
| t1 to t6 | input | CMOS, 0 to vdd | may change only within 0.5 ns after clk falls, latched as phi2 rises and held until phi2 falls | Thermometer code of the coarse flash |
| mode | input | CMOS, 0 to vdd | asynchronous, applied at a clk rise after two successive rises see it | 1 for imaging, 0 for monitor |
| rst_n | input | CMOS, 0 to vdd | asserted asynchronously, released on the third clk rise after it rises | Active-low reset |
| voutp, voutn | output | analog, ±1 V differential full scale | valid at the end of the hold phase, read by the next stage in the following sample phase | Held residue |
| code0 to code2 | output | CMOS, 0 to vdd | registered at the clk rise, valid by the clk fall | Stage code k of the residue that the next stage holds |
| ready | output | CMOS, 0 to vdd | changes at the clk rise, and falls at once when mode leaves the applied mode | High while the held residues are valid |
| vdd, vss | supply | 1.7 V to 1.9 V | | Supply and ground |

The input must stay still from the clock fall until 5 ns after it, which is when the testbenches move it. The summing nodes are opened by phi1e shortly after the clock falls, but the CLS1 refresh capacitors (CR1) stay joined to the OTA inputs, which are the summing nodes, until phi1 falls later. Until then the floating summing nodes follow the input through CS, and CR1 keeps a charge that depends on the input at the fall of phi1. An input that moves sooner therefore changes the held residue, and an input step 1 ns after the clock fall fails the function limit, by up to 0.23 V for a 2 V step in the transfer testbench with its input moved that early (commit 62bf7ca, extracted OTA, outside CI, Design failures, Datasheet). A source that steps at the clock, such as a channel multiplexer or a held source, must be timed to this window.

The input lies within full scale when |vinp - vinn| is at most 1 V. With exact flash thresholds (±1/8, ±3/8 and ±5/8 of the reference) the residue stays within ±0.5 V except in the two outer codes, where a full-scale input gives ±1 V. The same range absorbs a flash error of up to 1/8 of the reference.

## Operating conditions

The sign-off runs the stage under the following conditions. Its corners are tt (1.8 V, 27 C), ss at 1.7 V with -20 C (ss_cold) and 85 C (ss_hot), and ff at 1.9 V with -20 C (ff_cold) and 85 C (ff_hot), each with the passives at their matching extreme.

| Parameter | Min | Typ | Max | Unit |
| --- | ---: | ---: | ---: | --- |
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency, imaging mode | | 10 | | MHz |
| Clock frequency, monitor mode | | 2.5 | | MHz |
| Clock duty cycle | | 50 | | % |
| Clock edges | | 200 | | ps |
| Reference difference vrefp - vrefn | | 1 | | V |
| Reference centre | | vdd/2 | | V |
| Input, differential | -1 | | 1 | V |
| Input source resistance, each side | | 200 | | ohm |
| Input still after the clock fall (hold time) | 5 | | | ns |
| Load on voutp and voutn, each side (bottom-plate sampler tracking in the hold phase) | | 0.5 | | pF |
| Load on code0 to code2 and ready | | 5 | | fF |

The testbenches drive the clock and code through 50 ohm and the references through 10 ohm, and load each output with a transmission-gate sampler of 0.5 pF a side on its own supply that tracks in the stage's hold phase and opens its bottom plates 0.3 ns before the clock rises.

## Electrical characteristics

The figures below come from the release sign-off, `signoff run --release` on commit 2da64ba (2026-12-21), which ended in SIGNOFF PASS for both configurations. Its circuits are those of the present design, and every figure it printed equals that of the release sign-off on commit 2da64ba. Typ is the figure at tt, and min and max are the extremes over the five locked corners, except where the conditions name fewer. n/a marks a figure that does not apply. Every figure except those of the two mismatch rows is for devices without mismatch. The name in parentheses is the row of the specification or of the project that holds the figure. In every transistor run of the stage the OTA core is simulated from its extracted layout (capacitance only), the other analog blocks as schematics with junction areas and estimated wire loads, and stage_ctrl as its RTL.

| Parameter | Conditions | Limit | Imaging min | Imaging typ | Imaging max | Monitor min | Monitor typ | Monitor max | Unit | Source |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| Settling time to 0.1% (settle_img, settle_mon) | slowest full-scale step of either sign after either sign, from phi2 rising, against a 2 us hold | at most 40 (imaging), 160 (monitor) | 21.7 | 25.6 | 29.8 | 65.1 | 77.4 | 91.5 | ns | extracted OTA |
| Memory (memory) | 2 us value of the same full-scale step after two histories that differ in the previous conversion and, with the opposite sign, in the one before it (see below) | at most 1 | 0.129 | 0.163 | 0.365 | 0.079 | 0.123 | 0.508 | mV | extracted OTA |
| Residue error (function_tt at tt, function) | all seven levels, 24 conversions, residue held by the next stage | at most 10 | 0.33 | 1.02 | 1.02 | 0.57 | 0.95 | 0.95 | mV | extracted OTA |
| Output offset | straight line through the 24 held residues against their ideal values, devices without mismatch, which adds an offset that this row does not give (Crossed corners and mismatch) | | +0.001 | +0.046 | +0.077 | -0.135 | -0.057 | -0.047 | mV | extracted OTA |
| Gain error | the same line | | -0.023 | +0.080 | +0.088 | -0.046 | +0.066 | +0.070 | % | extracted OTA |
| Deviation about the line | the same line | | 0.28 | 0.63 | 0.63 | 0.30 | 0.77 | 0.77 | mV | extracted OTA |
| Closed-loop gain error under mismatch (gain_mismatch) | tt, 12 fixed-seed samples, ±0.25 V at k = 3, untrimmed, magnitude | at most 1 | 0.001 | n/a | 0.076 | 0.004 | n/a | 0.079 | % | extracted OTA |
| Open-loop DC gain (dc_gain) | from the OTA gates at 10 kHz, worst of -1 V, 0 and +1 V of residue | at least 66 | 75.5 | 78.6 | 80.5 | 74.8 | 76.4 | 76.9 | dB | extracted OTA |
| Phase margin (phase_margin) | differential loop, worst of the hold-phase operating points at -1 V, 0 and +1 V of residue | at least 55 | 63.6 | 67.0 | 68.2 | 64.3 | 67.9 | 68.7 | deg | extracted OTA |
| Feedback factor | fitted over 10 to 316 kHz, zero residue | at most 0.125 (CF over CF, CS and the CDAC) | 0.1029 | 0.1051 | 0.1070 | 0.1030 | 0.1052 | 0.1071 | | extracted OTA |
| CMFB phase margin (cm_phase_margin) | weaker of the two CMFB loops, the CF path closed | at least 55 | 76.5 | 78.0 | 78.5 | 75.7 | 77.5 | 78.3 | deg | extracted OTA |
| Common-mode loop gain through CF (cm_loop_gain) | DC, both CMFBs closed | at most 0.5 | 0.202 | 0.207 | 0.219 | 0.187 | 0.191 | 0.208 | V/V | extracted OTA |
| Supply power (power_img, power_mon) | tt, mean over ten conversions | at most 4 (imaging), 1.2 (monitor) | n/a | 2.15 | n/a | n/a | 0.545 | n/a | mW | extracted OTA |
| Supply power of each mismatch sample (clgain_power_img, clgain_power_mon) | tt, 12 fixed-seed samples | at most 4 (imaging), 1.2 (monitor) | 1.70 | n/a | 2.60 | 0.428 | n/a | 0.691 | mW | extracted OTA |
| Start-up, level shifts (startup_level_shift) | cycles from the start of a 200 ns supply ramp until every level shift stays within 5% of final | at most 40 | 16 | 28 | 28 | 14 | 16 | 25 | cycles | extracted OTA |
| Start-up, residue (startup_residue) | cycles from the same start until the held residue stays within 1 mV of its settled value | at most 40 | 11 | 11 | 14 | 11 | 11 | 11 | cycles | extracted OTA |
| Mode change, settled (modeswitch_cycles) | conversions after a mode change into the column's mode until the residue stays within 1 mV of its settled value | at most 40 | 8 | 8 | 11 | 8 | 8 | 8 | conversions | extracted OTA |
| Mode change, ready | conversion after a mode change into the column's mode on which ready rises | | 43 | 43 | 43 | 43 | 43 | 43 | conversions | extracted OTA |
| Wrong conversions while ready is high (modeswitch_wrong) | both mode changes in one run, 11 conversions checked | 0 | 0 | 0 | 0 | n/a | n/a | n/a | conversions | extracted OTA |
| Bias generator start-up (bias_startup) | bias generator alone, later of the 100 us and 200 ns supply ramps, core current within 5% of final | at most 1 | 0 | 0.001 | 0.013 | 0 | 0.001 | 0.014 | us | schematic (bias generator alone) |
| OTA DC gain, OTA alone (ota_dc_gain) | extracted OTA in a switched-capacitor loop, outputs at 0 and ±1 V | at least 66 | 76.9 | 79.8 | 82.1 | n/a | n/a | n/a | dB | extracted OTA (alone) |
| Input-referred noise, an estimate (noise, stretch) | .noise at the frozen hold and track states | at most 200 | 302 | 332 | 364 | 281 | 308 | 338 | uV rms | extracted OTA |

The memory row compares the rising full-scale step after conversions of +1, +1 and -1 V, the last directly before the step, with the same step after +1, -1 and +1 V, and the falling step likewise with the signs turned, as the settle testbench runs them. The two histories differ in the previous conversion and, with the opposite sign, in the one before it. CR1 equals CLS1, so each refresh halves a charge error on CLS1 and about half of a conversion's memory is still there one conversion later. About half of the previous conversion's memory therefore cancels in this comparison. Between histories that differ in the previous conversion alone (five full-scale conversions of the other sign before the step, against four of the other sign and then one of its own) the 2 us values differed by up to 0.98 mV at ff_hot in monitor mode, within 2% of the row's 1 mV, and by up to 0.71 mV in imaging mode, in the settle testbench with those histories (commit 62bf7ca, extracted OTA, reltol 1e-4, outside CI, Design failures, Datasheet). The memory row is the project's own and sets no limit of the specification.

The transfer testbench, and the transistor run that the model is compared with, run at ngspice's default tolerance. At that tolerance the settle testbench once read about 1 mV of memory that a run at reltol 1e-4 put below 0.1 mV (Design failures, Testbenches), so the residue error, output offset, gain error and deviation of this table and the model agreement hold against their limits of 10 mV and 2 mV, but their digits below a millivolt are not resolved. The mode-change testbench also runs at the default tolerance, so its count of conversions until the residue stays within 1 mV is read against a band that the tolerance does not resolve. The settling, memory and start-up figures are read at reltol 1e-4.

The mode-change testbench starts in imaging mode, changes to monitor mode and back, so its imaging columns give the change to imaging and its monitor columns the change to monitor. The OTA-alone testbench has no mode pin, and its figures stand in the imaging columns.

The model of the stage takes the parameters below from transistor runs at tt, made by its own testbench, and its figures are compared with the transistors there. Its rows are held at tt only.

| Parameter | Conditions | Limit | Imaging | Monitor | Unit | Source |
| --- | --- | --- | ---: | ---: | --- | --- |
| A0 | loop method, zero residue | | 10,081 | 6,983 | V/V | extracted OTA (model testbench) |
| GBW | crossover of the loop over beta | | 373 | 111 | MHz | extracted OTA (model testbench) |
| beta | loop method, zero residue | | 0.1051 | 0.1052 | | extracted OTA (model testbench) |
| c, output-to-gate coupling over CF | loop method, zero residue | | 2.27e-4 | 2.33e-4 | | extracted OTA (model testbench) |
| SR | steepest rate in the direction of a full-scale step | | 0.309 | 0.089 | V/ns | extracted OTA (model testbench) |
| v_os | zero residue | | +22 | -83 | uV | extracted OTA (model testbench) |
| Refresh ripple | change of a zero residue per conversion | | -22 | -21 | nV | extracted OTA (model testbench) |
| m, memory | share of the previous held residue | | 9.6e-5 | 7.9e-5 | | extracted OTA (model testbench) |
| Delay, clock fall to phi2 rise | | | 5.17 | 5.17 | ns | extracted OTA (model testbench) |
| Model agreement (model_agreement) | end-of-hold residue, 24 transfer conversions | at most 2 | 0.42 | n/a | mV | model against extracted OTA |
| SFDR (sfdr, stretch) | 0.9985 MHz full-scale tone, 4096 conversions, ideal flash and back end | at least 70 | 78.7 | n/a | dB | model |

The control logic is judged alone, around the model and through the stock OpenROAD flow on sky130hd, and has no mode columns.

| Parameter | Conditions | Limit | Figure | Unit | Source |
| --- | --- | --- | ---: | --- | --- |
| Failed checks of the logic testbench (logic_bench) | 475 conversions around the model in Icarus | 0 | 0 | checks | RTL |
| Outputs unknown after reset (logic_reset) | clock running and stopped | 0 | 0 | outputs | RTL |
| Route and antenna violations (flow_route) | stage_ctrl routed on sky130hd | 0 | 0 | violations | routed netlist |
| Worst setup slack (flow_setup) | slow library corner, 5% derate | at least 0 | 7.75 | ns | routed netlist |
| Worst hold slack (flow_hold) | fast library corner, 5% derate | at least 0 | 0.114 | ns | routed netlist |

### Settling

The settling time is read on four full-scale steps, +1 V and -1 V, each after a conversion of the opposite sign and after one of its own sign. Each step is timed from phi2 rising until it stays within 1 mV (0.1% of the 1 V step) of the value it reaches when only that hold is stretched to 2 us, and the slowest of the four is the figure. In the release sign-off on commit 2da64ba the slowest imaging step took 29.8 ns (ss_hot) and the slowest monitor step 91.5 ns (ss_cold).

![Settling at tt](figures/settle_tt.png)

*Figure 1. Slowest full-scale step of each mode at tt, from `signoff sim signoff/tenpull.toml settle --corner tt` on commit 608f654, extracted OTA with the other blocks as schematics.*

![Settling at ss_hot](figures/settle_worst.png)

*Figure 2. The same at ss_hot, the corner of the slowest imaging settling in the release sign-off on commit 2da64ba, from `signoff sim signoff/tenpull.toml settle --corner ss_hot` on commit 608f654, extracted OTA with the other blocks as schematics.*

### Loop gain

The loop is broken at the OTA inputs at frozen hold-phase operating points, and each break is driven once with a voltage and once with a current. The row takes the worst of the operating points at -1 V, 0 and +1 V of residue. In the release sign-off on commit 2da64ba the phase margin was at least 63.6 deg (ff_hot, imaging) and the DC gain at least 74.8 dB (ff_hot, monitor).

![Loop gain at tt](figures/loop.png)

*Figure 3. Differential loop gain and phase at zero residue at tt, both modes, from `signoff sim signoff/tenpull.toml loop --corner tt` on commit 608f654, extracted OTA with the other blocks as schematics.*

### Transfer

The residue is read as the next stage holds it, at every level at the centre and both edges of its code range and at full scale at both ends, each full-scale residue also directly after the opposite one. In the release sign-off on commit 2da64ba the largest error was 1.02 mV (tt, imaging), and at tt in imaging mode, without mismatch, the output offset was +0.05 mV, the gain error +0.08% and the largest deviation about the fitted line 0.63 mV.

![Residue error at tt](figures/transfer.png)

*Figure 4. Error of each held residue at tt in imaging mode, from `signoff sim signoff/tenpull.toml transfer --corner tt` on commit 608f654, extracted OTA with the other blocks as schematics.*

### Model

The real-number model (SystemVerilog, run in Icarus) settles each hold from zero towards

    v_final = (4 vin - (k - 3) vref + v_os) / ((1 + c) (1 + 1 / (A0 beta)))

slewing at SR while the remaining step exceeds SR tau and then settling with tau = 1 / (2 pi beta GBW). It adds the refresh ripple and m times the previous held residue, and keeps the value reached at the end of the hold. Every parameter is measured on the transistors at the same corner by the model testbench. The model is compared with the transistors at the end of the hold, 0.3 ns before the clock rises, because the value that the next stage holds adds the next stage's own sampling error of 1.2 to 1.3 mV. In the release sign-off on commit 2da64ba the largest difference was 0.42 mV and the SFDR of the model 78.7 dB. The remaining difference follows the input, because the gain of the input path is about 0.01% above that of the reference path, which a single gain in the model cannot carry.

![Model against transistors at tt](figures/model.png)

*Figure 5. End-of-hold residue of the model and of the ideal equation against the transistors, 24 transfer conversions at tt in imaging mode, from `signoff sim signoff/tenpull.toml model --corner tt` on commit 608f654, model against the extracted OTA with the other blocks as schematics.*

## Mode change and start-up

stage_ctrl passes the mode pin through a two-stage synchroniser and applies a new level at a clock rise once two successive rises have seen it, so a pulse shorter than that is never applied. The preset is asserted during reset and for four cycles after the reset release and after each applied mode change. It presets the level shifts and shorts the outputs. ready stays low for 40 cycles after the release and after each applied change. It also falls at once, through an asynchronously set flag, when the pin leaves the applied mode, and rises again only after a whole conversion has run with the pin back. An excursion that is never applied therefore still invalidates the conversion that it spans.

The clock period must follow the pin. In the mode-change testbench the pin moves three quarters into a cycle, in the hold phase, that hold ends half a period of the new mode later, and the clock runs at the new period from then on. Two or three conversions then run with the old bias and the new clock before stage_ctrl applies the change, and four are preset. In the release sign-off on commit 2da64ba the residue was within 1 mV of its settled value 8 conversions after a change to monitor mode at every corner and 8 to 11 (ss_cold) after a change to imaging mode. ready rose on the 43rd conversion after the change at every corner, and none of the conversions presented while ready was high was wrong in residue or code. The channel must discard every conversion presented while ready is low.

After the supply comes up, reset is released on the third clock rise after rst_n rises. Until the release the applied mode is monitor, and while the release passes its synchroniser the applied mode is loaded from the synchronised pin, so an imaging start-up steps the bias from monitor to imaging currents at the release. In the release sign-off on commit 2da64ba every level shift was within 5% of its final value by cycle 28 at worst (tt, imaging) and the residue within 1 mV of its settled value by cycle 14 at worst (ss_cold, imaging), counted from the start of a 200 ns supply ramp with every capacitor discharged. The bias generator alone started within 0.014 us of the end of its supply ramp at worst (ss_cold, monitor, 200 ns ramp).

![Start-up at tt](figures/startup.png)

*Figure 6. Level shifts and held residue from the supply ramp at tt in imaging mode, from `signoff sim signoff/tenpull.toml startup --corner tt` on commit 608f654, extracted OTA with the other blocks as schematics.*

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise testbench runs .noise at two frozen operating points of the stage. The output noise of the hold state is referred to the input through the gain of 4. The noise on the summing nodes in the track state, which the top-plate switches freeze when they open, is referred through CF/CS over the measured feedback factor. The two are added in power and integrated from 1 kHz to 10 GHz.

The estimate leaves out the kT/C noise that each refresh samples onto the level-shift and CMFB capacitors and carries into the following conversions, which no analysis of a frozen operating point contains. It takes the noise of each phase as that of a circuit held in that phase indefinitely, so the finite length of the phases and any correlation between them are not in it, and it counts no noise below 1 kHz.

On the schematics at tt in imaging mode, with the earlier reading of the feedback factor (`make noise-breakdown` on commit cd66528), the hold share is 293 uV, of which the stage 1 CM pairs give 245 uV and the stage 1 NMOS inputs 126 uV, about 40% of both being flicker noise. The track share is 198 uV, of which the sampler switches give 171 uV. The kT/C noise of the 2.5 pF summing nodes alone refers to about 140 uV at the input. The estimate was 364 uV at worst (ff_hot, imaging) in the release sign-off on commit 2da64ba.

## Crossed corners and mismatch

The transfer, settle, startup and loop testbenches were also run at twelve crossed corners that the locked corners do not hold: sf and fs at both temperature ends and 1.7 V, ss at -20 C and 1.9 V, ff at 85 C and 1.7 V, and the passives skewed against typical, slow and fast transistors (`make crossed` on commit 04e9393, 2026-12-21, extracted OTA). Every run met every row it holds. The table gives the worst figure of each row there. The whole sweep is in the crossed corners document (`doc/crossed_corners.md`).

| Row | Limit | Crossed corners | Where |
| --- | --- | --- | --- |
| Residue error | at most 10 mV | 1.29 mV | ss_rclow_cold, imaging |
| Settling, imaging | at most 40 ns | 32.4 ns | ff_rchigh_hot |
| Settling, monitor | at most 160 ns | 99.3 ns | ff_rchigh_hot |
| Memory | at most 1 mV | 0.46 mV | ff_rchigh_hot, monitor |
| Start-up, level shifts | at most 40 cycles | 37 cycles | sf_cold_lv (monitor) and fs_hot_lv (imaging) |
| Start-up, residue | at most 40 cycles | 16 cycles | three corners, imaging |
| Phase margin | at least 55 deg | 63.3 deg | fs_hot_lv, monitor |
| Open-loop DC gain | at least 66 dB | 74.0 dB | ff_hot_lv, monitor |
| CMFB phase margin | at least 55 deg | 74.6 deg | ss_rclow_cold, monitor |
| Common-mode loop gain through CF | at most 0.5 | 0.232 | fs_cold_lv, imaging |

Imaging settling at ff_rchigh_hot (ff at 1.9 V and 85 C with high resistors and capacitors) and the start-up of the level shifts at the skewed corners at 1.7 V have the least margin, 7.6 ns and 3 cycles.

Mismatch is run at tt as 12 fixed-seed samples in each mode of the closed-loop gain testbench, untrimmed. Each MIM unit cell of the sampler and the CDAC is an instance of its own, so each takes its own mismatch draw. In the release sign-off the closed-loop gain lies within 0.076% of 4 in imaging mode and 0.079% in monitor mode, against 1%, and the supply power of the samples lies between 1.70 and 2.60 mW in imaging mode and between 0.428 and 0.691 mW in monitor mode.

Mismatch also offsets the residue, which none of the locked rows holds. The summing nodes are reset to vcmi in the sample phase, so the OTA's offset is not sampled out and reaches the output multiplied by the noise gain, about 9.5 (one over the feedback factor). In the transfer testbench at tt with fixed-seed mismatch samples 1 to 6 in imaging mode and 1 and 2 in monitor mode (`signoff sim signoff/tenpull.toml transfer --corner tt --samples 6`, and `--samples 2` in monitor mode, on commit 62bf7ca, extracted OTA, default tolerance, outside CI), the output offset of the fitted line lay between -31.0 and +57.2 mV, about 14 mV at most referred to the input. The same samples gave gain errors of -0.02 to +0.14% and at most 1.65 mV about the line, so their residue errors of 8.4 to 58.7 mV are almost all offset. At that tolerance the digits of these figures below a millivolt are not resolved. A channel must leave room for this offset in the stage's redundancy and in the range of the next stage.

## Not met

The noise row, a stretch row of 200 uV, is not met. Its worst figure is 364.5 uV at ff_hot in imaging mode on the extracted OTA, in the release sign-off on commit 2da64ba and in the document Attempts at the noise row alike. Three recorded attempts (the stage 1 CM pairs sized to the input devices, the stage 1 NMOS devices of four times the gate area, and every signal-path capacitor doubled with the OTA currents raised by 5/3) reached at best 271.5 uV at ff_hot on the schematic OTA at 3.59 mW, and none was kept. The OTA's thermal noise in the hold phase needs its gm and compensation capacitance at least 2.3 times as large together with capacitors four to eight times as large, where the 4 mW limit allows 1.9 times and the settling limit is already near. The row is out of reach within the power and settling limits.
