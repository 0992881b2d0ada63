# Design failures

Each entry is a failure met while the stage was designed, with its cause and the fix now in the design.

## Bias and preset

**Slow bias lines spoiled the preset.** Bias lines decoupled with 10 pF and fed with 15 uA settled in about 0.5 us, so the level shifts were preset from wrong references. The common-mode loop latched with the stage 1 control node below ground and the summing nodes near 1.1 V for about 20 cycles. The decoupling is now 1 pF for each 10 uA line (2 pF on vcmi), so every line settles within the preset.

**A diode cascode bias put the input devices in triode.** A single diode for vcn left the stage 1 NMOS input drain near 0 V and stage 1 ran to a rail. The cascode gates now come from a cascode replica stacked on a triode device, which holds the input drains near 0.2 V (NMOS) and 0.25 V (PMOS).

**A direct preset of the CMFB sense capacitors fought the stage.** With each CMFB control node pinned at its nominal voltage, the stage common mode was open loop. The stage 1 outputs went to 0.2 V and the outputs to 0.02 V and 1.65 V, and the sense capacitors stored a 0.5 V error that took about 25 cycles to refresh away. The same preset pushed stage current into vbn2 and vcmo. Now the preset sets both plates of CLS1, only the PMOS-gate plate of CLS2 and of the CM-pair level shifts, and leaves the sense capacitors on their normal refresh.

**The start-up device failed the model checks at ss.** A pfet of W/L 0.42/20 fails the BSIM4 parameter check at the ss corner (negative Pclm) and ngspice aborts. The device is now 0.42/10.

## Amplifier

**The output shorts failed at ss_cold.** Built from a 4 um nfet_01v8 and a pfet_01v8 transmission gate, they could not hold the outputs together at 1.7 V and -20 C with the outputs near 0.85 V. About 0.18 V of the previous residue stayed on CF, and a 1 V residue read 0.82 V. The shorts are now LVT devices.

**The common-mode loop through CF sat close to its limit.** With CM pairs of 60 uA and 200 uA and sense capacitors of three units, the loop gain was 0.41 at tt and the hold output common mode sat 100 mV low at ss_cold. The CM pairs now carry 90 uA and 250 uA with sense capacitors of six units, and the loop gain is about 0.2.

**Compensation.** With Cc of 0.5 pF a side, settling at ss_cold took 36 ns (a closed-loop time constant of 5.3 ns). With 0.25 pF the step overshot by 7% once the sense capacitors had grown. Cc is 0.375 pF a side, with at most 0.3% overshoot (ff_hot).

**A residue offset followed the preset.** When the preset ended at the end of a hold phase, the summing nodes were still settling through two 0.5 um refresh switches (RC about 25 ns). The error was stored on CLS1 and showed as a residue offset of 40 mV at tt and 150 mV at ss_cold, decaying by 0.76 a cycle. The CLS1 refresh switches are now 1.5 um wide.

**The held residue remembered the previous conversion in imaging mode.** At ss_cold a +1 V step ended 0.99551 V after a -1 V conversion and 0.99985 V after a +1 V one, both after a 2 us hold. Probed at the fall of phi1e in both histories, the CLS1, CLS2 and output differentials agreed within 0.02 to 0.3 mV, but the summing-node differential was +0.21 mV after -1 V and -0.19 mV after +1 V, and the summing nodes carry about ten times that into the residue. The output short, the CDAC short and the new input kick the summing nodes by up to 0.46 V differential at the start of the sample phase, and the nfet_01v8 reset switches of 4/0.15, passing vcmi at 0.74 V with 1.7 V of gate drive at -20 C, took them back with a time constant of about 6 ns, so 10 to 11 time constants of the 45 ns phase were not enough. The reset switches are now LVT devices of 10/0.15 and an LVT short of 8/0.15 joins the summing nodes on phi1e. In the same probe at ss_cold the difference fell from 3.5 mV to 0.03 mV for the rising step and from 4.0 mV to 0.13 mV for the falling one.

**Single nfet switches stalled the refresh at skewed cold corners.** At the kit's fs corner at -20 C and 1.7 V, the plate of CR4 that should be charged to vctl2 (0.81 V) in phi2 ended each 45 ns phase 5 mV short of it, so every level shift of stage 2 and of its CMFB converged by only about 7% a cycle, and CLS2 still moved 2 mV between cycles 50 and 60. The switches that pass a PMOS-gate level have one VSG of gate drive and fail the same way in the other direction. Making the refresh capacitors larger (CR4 three units, CR6 five units, CR2 three units, one at a time) changed nothing, which showed that the charge transfer, not the ratio, was short. Every refresh and preset switch of the OTA is now a transmission gate with a pfet of twice the nfet's width.

**Standard transmission gates stalled the CMFB refresh at a crossed corner.** At fs, -20 C and 1.7 V (crossed corner fs_cold_lv, extracted OTA, imaging mode) the CMFB 2 level shift from cmfb2 to gc2 still moved 0.92 mV over cycles 50 to 60 against a tenth of its 8.6 mV band, converging by about 13% a cycle against the 25% that CR6 over CLSC2 gives. A probe run of that start-up deck with the refresh plates saved (outside CI, with the kit's simulator settings that signoff uses) showed the plate r6a, charged to vctl2 (0.81 V) in phi2, ending each phase 60 mV short of it in the early cycles and 3.4 mV short at cycle 50, and the steady level shift 10 mV from vbp2 - vctl2. The 0.5/0.15 nfet of its gate sees 0.9 V of gate drive and 0.8 V of body bias, and its 1 um pfet only 0.81 V of VSG against a slow cold threshold; in a deck of that gate alone on 360 fF at fs and -20 C, run by hand outside CI, it stood 54 mV short of 0.81 V after 20 ns, and an LVT nfet of 1/0.15 0.09 mV short. Larger refresh capacitors (CR4 three units, CR6 five units, first attempt) had changed nothing, because the charge did not arrive. At that corner vbn2 and vctl2 sit at 0.81 V, vctl1 at 0.76 V and vcmo at 0.85 V (operating point of the bias cell); alone for 40 ns, the standard gate came within 0.1 mV of 0.65 V but stood 2 mV short of 0.70 V and 9.5 mV short of 0.74 V. The nfets of the refresh gates that pass vbn2, vctl1, vctl2 and vcmo, and of those that join the same plates to x1, cm1s, cm1g, cm2s, cm2g and the outputs, are now LVT devices of 1/0.15 (CR2 to CR6; second attempt). In the probe deck with the sixteen devices of CR3 to CR6 changed in the extracted netlist, the level shifts settled in 24 cycles and the residue in 6; CR2 was changed after that probe by the same rule. The gates that pass vbp1 (0.65 V) and vbp2 (0.63 V) keep standard devices, and those of CR1, which pass vcmi (0.76 V), are 1.5/0.15 with a 3 um pfet, which came within 0.01 mV of 0.74 V in the same test.

**The noise stretch row could not be met.** The stage gives 364.5 uV at ff_hot in imaging mode on the extracted OTA against 200 uV. Three recorded attempts (the CM pairs sized to the input devices, the stage 1 NMOS devices twice as long and wide, and every signal-path capacitor doubled with the OTA currents raised by 5/3) reached at best 271.5 uV at ff_hot on the schematic OTA. The thermal noise of the OTA in the hold phase, about 225 uV at tt, alone exceeds the limit, and lowering it enough needs gm1 and Cc at least 2.3 times as large, where the 4 mW limit allows 1.9 times. Raising the OTA by 5/3 also lowered its crossover, and settle_img at ss_cold rose from 19.8 to 29.7 ns on the schematic. None of the changes is in the design. The runs and the analysis are in the document Attempts at the noise row.

## Clock generator, sampler and CDAC

**Standard-threshold transmission gates had a dead zone at mid supply.** A W 8/16 gate measured 0.8 kohm at 0.9 to 1.0 V at tt and 13 kohm at ss, -20 C, because body effect pushes both thresholds to about vdd/2 at 1.7 V. The input switches, the bottom-plate short and the CDAC phi1 shorts are now LVT devices.

**The non-overlap was too short at ff.** With L = 0.5 delay inverters it was 0.67 ns at ff, -20 C. The delay inverters are now L = 1.0, for at least 1.6 ns at every corner.

**The clock-to-phase delay was long.** With the delay in the forward path, phi2 rose 4.0 to 6.9 ns after the clock fell. The delay now sits in the feedback path of the cross-coupled gates, leaving two stages only for the phi1e lead, and the delay is 3.0 to 5.1 ns.

**The sampler's SFDR was 67.8 dB at ss, -20 C** with a 20/40 input switch. Widening the NMOS to 40 raised it to 72.7 dB.

## Layout

**The first bus orders coupled the outputs into the stage's own inputs.** The OTA core is wired by one metal3 bus for each net in a central channel. With the first orders of the buses the extracted OTA showed a negative DC gain in its own testbench and the transfer testbench read 18.7 mV of error at tt. The buses now form a block mirrored about the channel's centre (outp to inp on one side, inn to outn on the other) between the quiet vcmo and vcmi buses. Each output then couples 1.3 fF into either summing node, against 15.8 fF in the planted fault that moves the output buses beside the summing-node buses.

**The extracted stage remembered more than the last conversion.** With the drawn OTA in the stage, at tt the falling full-scale step ended more than 1 mV away from its 2 us repeat, and the same step after predecessors of opposite signs differed by up to 2.0 mV (ff_cold), so settle_img, settle_mon and memory were missed although the schematic met them. A routing mirrored about the centre line, with every p and n net within 0.9 fF of its twin, gave the same figures at tt, so the asymmetry of the halves was not the cause (first attempt). A probe deck then ran the stage with the extracted OTA and with copies of it from which groups of parasitic capacitors were removed, and compared a full-scale step after four conversions of one sign with the same step after one of that sign and three of the other. The difference was 1.9 mV with every capacitor and 0.02 mV with those of gp1 and the CLS1 refresh plates removed; among those, the capacitors from r1pb and r1nb to the outputs, x1, gp2 and the cascode sources alone carried it (0.01 to 0.03 mV without them, up to 2.1 mV with them). The refresh plate r1pb is charged to vbp1 in phi2 and joins gp1p in phi1, so any charge that wiring couples onto it when its switch opens at the end of phi2 goes into CLS1, and the CLS1 refresh gives it back over several cycles. Each of the four nmos drops of r1pb crossed the output, x1 and gp2 buses on their way to the r1pb bus at the top of the channel, so r1pb took 0.3 fF from outp, 0.6 fF from x1p and 1.1 fF from gp2p, and a charge in proportion to the residue. The nmos pins of r1pb and r1nb now join on a bus below the channel, which crosses only the drops of their own switches, and one drop links it to the upper bus (r1pb to outp 0.075 fF, to x1p 0.135 fF); CR1 is three units instead of one, equal to CLS1, because the level-shift error from such a charge goes as that charge over CR1 (second attempt). At tt the settle testbench then gives 17.6 and 56.6 ns (imaging, monitor) and memory 0.16 and 0.28 mV, against 43.8 and 193.7 ns and 0.85 and 0.72 mV before (`signoff sim signoff/tenpull.toml settle --corner tt`, extracted OTA, outside CI).

**Stage 1 fed its own output back to its PMOS input through the channel.** With the extracted OTA the stage's dc_gain row read 67.0 dB at worst against 78.0 dB on the schematic, the OTA alone 69.1 dB, and at the crossed corner ff_hot_lv (ff, 85 C, 1.7 V) the row fell to 65.5 dB against 66 dB. The buses of gp1 and gp2 ran side by side across the channel, 14.6 fF from gp2p to gp1p against 0.3 fF to gp1n. gp2 follows x1, so a fraction of stage 1's output came back onto the PMOS input gate, which CLS1 and about 125 fF of wiring hold, and closed a local loop that caps the gain of stage 1. The quiet cascode biases vcn and vcp now run between gp1 and gp2 on each side, and the OTA alone gives 75.0 dB at worst (signoff/ota.toml, outside CI).

**The drawn halves of the OTA were not equal.** With the extracted OTA the residue error at tt rose from 2.1 mV on the schematic to 5.3 mV, and a straight-line fit of the held residues showed an output offset of +4.1 mV. The twins of each differential pair met different lines: the buses ran in mirror order about the summing nodes, so gp1p lay beside vcn and gp1n beside vcp (3.5 and 4.4 fF), outp beside vcmo and outn beside vcmi, and the p and n drops crossed different buses. The CMFB2 switches stood in the order of the CMFB1 switches instead of its mirror, and the shorts of the outputs and of x1 had different gates at mirror places.

Each differential pair now runs as a twisted pair of buses that swap heights on the axis, so each twin lies low in one half and high in the other, and every device of the right half, the CMFB2 switches and the split shorts included, sits at the mirror place of its counterpart. In the extraction of the OTA alone, no twin of the signal path (in, gp1, gp2, x1, sp, sn and out) now meets a clock, supply, bias or output line more than 0.15 fF differently from its counterpart. The exceptions are the lines of the two CMFBs, whose switches and capacitors lie in one half each, so that gp1p meets vctl1 and r5b as gp1n meets vctl2 and r6b (up to 2 fF on x1, whose buses reach past the CMFB capacitors). Twisting the buses and splitting the shorts alone moved the offset to -2.8 mV. Mirroring the CMFB2 switches then removed differences of 0.15 fF from gp1 to phi2_b and 0.26 fF to pre_b, and with them that offset. gp1 floats on CLS1 in the hold phase, so by estimate 0.15 fF against a 1.8 V clock step is about 0.6 mV on gp1 and about 3 mV at the output.

That layout gave the OTA alone a negative DC gain in its own testbench (row ota_dc_gain), although the stage met every figure of its transfer testbench. In each half only the bus of that half's own output ran out to the switches and capacitors of that side, so the switch drops of inp and gp1p crossed outp and never outn. The 0.25 fF more from each output to the inputs of its own side than to those of the other side was positive feedback. The earlier layout had nearly as much (0.18 fF), but also 5.5 fF from gp2 to gp1 of the same side, which lowers the gain of stage 1 and had fallen to 1.9 fF. Both buses of every pair now run as far as the farther of the two, and vcn, the shield between gp1 and gp2, runs as far as they do. The difference is now 0.01 fF, ota_dc_gain is 76.9 dB at worst (ff_hot, against 75.1 dB before), and the extracted wiring has grown from 4,367 to 4,738 fF, most of it between the twins of each pair. That capacitance slows the settling: at tt in imaging mode settle_ns went from 22.5 to 25.7 ns, and at ss_cold it is 29.9 ns against 26.1 ns before, while memory at ff_hot in monitor mode stayed at 0.50 mV (0.49 mV before). Running only the output buses that far gave 23.7 ns at tt but 0.67 mV of memory at ff_hot in monitor mode, so it was not kept. In the CI run of commit a75f71e settle_img is 29.8 ns and settle_mon 91.5 ns at worst (ss_cold), against 25.9 and 74.6 ns from the same settle testbench on the earlier layout, both well within their limits.

These figures and the ones below come from `signoff sim signoff/tenpull.toml` (extracted OTA, outside CI) and the fit of the 24 held residues that the transfer testbench prints.

| Corner, mode | OTA | err_mv | offset_mv | gain_error_pct | deviation_mv |
| --- | --- | --- | --- | --- | --- |
| tt, imaging | schematic | 2.12 | +0.09 | +0.26 | 0.97 |
| tt, imaging | earlier layout | 5.34 | +4.08 | +0.13 | 0.71 |
| tt, imaging | mirrored layout | 1.07 | +0.04 | +0.08 | 0.70 |
| tt, monitor | schematic | 2.07 | +0.09 | +0.24 | 1.22 |
| tt, monitor | earlier layout | 5.03 | +3.81 | +0.12 | 0.63 |
| tt, monitor | mirrored layout | 0.95 | -0.05 | +0.07 | 0.85 |
| ff_cold, imaging | earlier layout | 5.95 | +4.56 | +0.12 | 0.88 |
| ff_cold, imaging | mirrored layout | 0.68 | +0.05 | +0.05 | 0.39 |
| ff_cold, monitor | earlier layout | 5.44 | +4.14 | +0.08 | 0.47 |
| ff_cold, monitor | mirrored layout | 0.65 | -0.13 | +0.02 | 0.42 |

## Testbenches

**KLU made the loop testbench slow.** With the 1 GH ties in the netlist, the monitor-mode transient of the loop testbench ran for more than 11 minutes of CPU time against 2 minutes with the default solver. The loop testbench now runs without KLU. On the extracted stage KLU was tried again for the transient alone: in imaging mode it stopped at 3.1 us for a time step too small, and in monitor mode it was 12% faster, so the transient stays on the default solver.

**A broken CMFB loop read as positive feedback.** Opening one CMFB leaves the CF common-mode loop without that stage's control, so its gain is far above one and the return ratio of the opened CMFB starts near -5. The margin of such a loop is taken as the angle between the return ratio and -1 at the crossover, where the Nyquist plot of an open-loop unstable loop must keep its distance.

**The next stage started tracking at the clock fall.** Driven by bench phases, the next-stage sampler connected to the outputs while they were still shorted and the summing nodes still held by phi1e. Its charge from the previous residue reached the summing nodes through CF just as phi1e opened, and each residue carried about 1% of the one before (9.7 mV of error at ff_hot). The next stage now tracks on the stage's own phi2, as a pipeline shares its phases.

**The next-stage bottom-plate switch did not conduct at ss.** An nfet_01v8 switching the bottom plates to 0.85 V is held off by body effect at 1.7 V and -20 C, so the next stage tracked only part of each residue (34% of the previous one remained, 320 mV of error). The switch is an LVT device and returns the bottom plates to 0.6 V, below mid supply as the stage's own vcmi is.

**A unity common-mode tie made the loop operating point jump.** The loop testbench first tied each summing node for DC to its own output with a gain of one, which closes a positive common-mode loop much stronger than the one CF makes. At ss_cold in monitor mode the operating point at -1 V of residue settled 0.48 V from the transient. The summing nodes now follow only the differential output.

**The settling window reached into the next stage's release.** The window closed at the clock rise, 0.3 ns after the next stage releases its bottom plates, and the kick from that release read as an unsettled residue at ss_cold. The window now closes 1 ns before the clock rises.

**A settling step was compared with a final value of another history.** Timed after a conversion of its own sign, a +1 V step at ss_cold in imaging mode ended 4.3 mV from the 2 us value taken after a -1 V conversion, because the held residue keeps about 0.2% of the previous one. Each step now has its own 2 us repeat with the same history.

**The start-up testbench read the simulator's tolerance as movement.** At ss_cold the level shift of CLS1 is only 10 mV, so a tenth of its 5% band is 50 uV. Read at one point before the end of each monitor-mode sample phase, between time steps of up to 16 ns, it jumped by 50 to 60 uV in a pattern that repeated every four cycles and failed the stillness check, although the circuit had settled. With reltol of 1e-4 the same run moved by less than 1 uV over cycles 50 to 60. The start-up testbench now runs at reltol 1e-4, at about 2.4 times the CPU time, and each level shift is averaged over the second half of its sample phase.

**The settle testbench read the simulator's tolerance as memory.** After the refresh-plate fix, the extracted stage at ff_cold still gave memory 1.15 mV in imaging mode and an unsettled falling step in monitor mode. The same deck run again gave the same figures to the last digit, and at reltol 1e-4 it gave 0.06 and 0.08 mV between the two predecessors (0.05 mV between each step and its repeat). The settling band and memory_mv are 0.1% of the step, the size of ngspice's default relative tolerance. The settle testbench now runs at reltol 1e-4, at about 1.7 times the CPU time (415 s against 695 s for that run).

**The feedback factor read above its bound.** The loop testbench took the feedback factor as the return ratio at 10 kHz over the gain from the gates to the outputs, and read 0.157 at tt in imaging mode against the 0.125 that CF over the summing node allows. The extracted OTA couples each output onto both input gates (for example 1.29 fF from outp and 1.13 fF from outn onto inp), and its stage 1 outputs and cascode nodes onto the gates and the PMOS input gates. These paths lie on the gate side of the break, so no break opens them. Their net is a fixed coupling of -0.09 to +0.06 fF a side at tt, ss_cold and ff_hot, and times a gain of 4,000 to 12,000 at 10 kHz it reaches 1 pF, against about 2.3 pF on the summing node. With the direct output couplings removed from a copy of the extraction the same reading fell to 0.073, and with every coupling onto the gates removed it came within 6% of the feedback factor. The feedback factor is now fitted over 10 to 316 kHz as the part of the return ratio that scales with the gain, and reads 0.108 to 0.111 at those corners. The DC gain is the differential gain from the gates at 10 kHz, with the common mode at the gates solved out by the common-mode run. The noise estimate refers the track-phase noise through the same feedback factor, so it rose with the fix, from 283 to 315 uV at tt in imaging mode and from 341 to 345 uV at ff_hot.

**The settle testbench read the settling tail between coarse time points.** With a maximum step of per/100 through the whole run (1 ns in imaging mode, 4 ns in monitor mode), the ringing after a full-scale step was integrated and read on points that far apart. At tt the monitor-mode falling step overshot its final value by 1.44 mV where a run at per/400 gave 1.12 mV, and settle_ns read 22.51 and 66.15 ns (imaging, monitor) against 22.30 and 64.23 ns at per/400. The stimulus of the settle testbench now sets a breakpoint every per/100 through each timed hold, and ngspice takes about three shorter steps after each, while the rest of the run has a maximum step of per/25. This gives 22.29 and 64.35 ns at tt and 25.87 and 74.57 ns at ss_cold (per/400: 25.88 and 74.43 ns), and 66.18 ns at ss_hot in monitor mode, where per/100 throughout had read 71.51 ns and per/400 reads 66.16 ns, with 14 to 25% fewer iterations than per/100 throughout (`signoff sim signoff/tenpull.toml settle`, extracted OTA, outside CI).

**The transfer testbench's gain error is partly the next stage's.** The transfer testbench reads each residue as the next stage holds it, and at tt in imaging mode its line gives a gain error of +0.08%, where the loop testbench's gain of 80.1 dB and feedback factor of 0.105 at zero residue predict -0.12%. In the model bench's own transfer run at tt the stage output, read where the next stage's bottom plates start to open, lies on a slope of 0.99886 against the 0.99883 that the loop figures give, while the next stage holds each residue 1.2 mV (at 0.5 V) to 1.3 mV (at 1 V) farther from zero than that output. The added part is odd in the residue and nearly the same at both sizes, so it comes from the next stage's own sampling and not from the stage. The model is therefore compared with the stage output at the end of the hold, where it agrees within 0.43 mV. Against the residues that the next stage holds it differs by up to 1.67 mV (`signoff sim signoff/tenpull.toml model --corner tt`, extracted OTA, outside CI).

**The model bench first read the output kick as slew.** The largest slope of the output over half a nanosecond of a full-scale hold gave 0.375 V/ns in monitor mode against 0.309 V/ns in imaging mode, because as phi2 rises the output first kicks against the step, by about 0.38 V (imaging) and 0.26 V (monitor), faster than it then rises. The slope is now taken in the direction of the step only, and reads 0.31 V/ns (imaging) and 0.09 V/ns (monitor) at tt. With the loop's time constants of 4.1 and 13.7 ns these rates are about what a linear step of the size seen gives, so the model does not slew in a full-scale step at tt (`signoff sim signoff/tenpull.toml model --corner tt`, extracted OTA, outside CI).

**The mode-change testbench asked for ready in the conversion in which the pin moves.** It first demanded that ready be high at the last conversion of each mode, and at tt it gave no figure, because the pin moves in that conversion's hold and stage_ctrl drops ready at once, as it must. The testbench now asks only that ready has risen in each mode, and counts every conversion presented while ready is high (`signoff sim signoff/tenpull.toml modeswitch --corner tt`, outside CI).

## Logic

**stage_ctrl came out of reset in monitor mode whatever the pin said.** The applied mode was reset to monitor, so after a reset released in imaging mode the stage ran its first conversions at a quarter of its current and then applied a mode change of its own, four rises after the release took effect. The logic testbench found the applied mode at 0 while the pin had stood at 1 for four rises. In a transistor run this puts the 4:1 bias step of a mode change into every imaging start-up, and it stretched the preset to eight cycles after the release and the wait for ready to 44. The release now takes three rises, and while it passes its synchroniser the applied mode is loaded from the synchronised pin, so the preset and ready count start from the release with the pin's mode applied. The applied mode and the pin synchroniser are reset by rst_n itself. Apart from the synchroniser's first stage, each of them is loaded with its own reset value on the first rise after rst_n rises, so the asynchronous release cannot leave the applied mode metastable.

**ready came back while a conversion of the wrong mode was still held.** ready was forced low only while the MODE pin differed from the applied mode. An excursion to imaging mode that is shorter than the synchroniser's two rises is never applied, but the clock follows the pin and shortens the hold phase it spans. That conversion, held 50 ns with monitor-mode currents, reached the next stage after the pin had returned, and ready was already high again. The logic testbench read -0.4402 V against -0.4500 V, and 0.9273 V against 0.9500 V at full scale, behind a high ready. A pin that leaves the applied mode now also sets a flag at once, asynchronously, and the flag clears only on the second rise after the pin is back, so ready stays low until a whole conversion has run with the pin at the applied mode.

## Logic flow

**The bound from mode to ready read 40 ns negative.** The first constraints gave every path from the mode and rst_n pins a maximum delay of 10 ns. A maximum delay to an output port counts that port's output delay, so the path from mode through the compare gates to ready had 10 ns less the 50 ns output budget, and the synthesised netlist showed -40.8 ns of slack at the slow corner. The bound from mode to ready is now 60 ns, which leaves the intended 10 ns between the two pins.

**The asynchronous pins left an endpoint unconstrained.** With only a maximum delay and no input delay, check_setup reported mode and rst_n without an input delay and the first stage of the mode synchroniser as an unconstrained endpoint. Both pins now have an input delay of zero against the clock, which gives their paths a startpoint, and the maximum delay and the hold false path still decide how they are timed.

**The slow corner was the hot view.** The flow first repaired and timed at ss 100 C 1.6 V. On the routed design the cold view at the same supply gave 8.21 ns of worst setup slack against 8.42 ns, because at 1.6 V the cells are slower cold. The slow corner is now ss -40 C 1.6 V.

**A design with no timed path read as a large slack.** OpenSTA gives a worst slack of about 1e39 ns where it finds no path, which would pass any minimum. The report reader now fails on a slack of 1e6 ns or more, as it does on a missing count or report.

## Logic in the transistor runs

**The RTL did not run under d_cosim.** Compiled with Icarus's default time unit of 1 s, a test module bridged into ngspice never saw a clock edge and kept its outputs at zero. A 1 ns unit cured that, and the stage now runs the RTL through Verilator for the reason below.

**A slow clock edge counted twice.** With the input bridge's unknown band between 0.6 V and 1.2 V, one rising edge of 1 ns reached the test module as two rising edges, 0 to unknown and unknown to 1, which would clock every flip-flop twice. The input bridges now switch at half supply with no unknown band.

**The logic model did not load, and ngspice only warned.** The path to the compiled RTL in the stage_ctrl netlist was left as $ROOT, which signoff fills in only in a testbench deck, so the d_cosim device ran with no model, and ngspice gave a warning of mismatched input and output counts and went on. The device's model line now sits in the testbench frame, and the model testbench, which writes its own decks, fills in the path itself and fails on that warning.

**Icarus could not run twice in one ngspice process.** In the loop and noise testbenches each operating point after the transient loads the d_cosim device again. Icarus answered "This VVP simulation has already run and can not be reused", the device warned of mismatched input and output counts, and signoff voided every run of both testbenches at tt. The RTL now runs through Verilator, which starts a fresh model in each analysis without a warning.

**d_cosim doubled the cost of every run.** With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1. The transfer testbench at tt in imaging mode took 82,997 iterations against 39,845 without stage_ctrl. The sign-off configuration now sets xtrtol to 7, and the same run took 41,770 iterations.

**An operating point lost the logic's state.** Run alone after a transient, the RTL gave 0 V on img, preset, ready and every code line in the operating point that followed, because each analysis starts the logic again from its initial state. In the loop and noise testbenches that would have frozen the stage in monitor mode with the preset released. Each bridge now drives its buffer through 1 kohm, the loop and noise testbenches tie the buffer inputs to their transient levels, and both fail if pre or img moves by more than 1 mV.

## Datasheet

**The input was free to move at the clock fall.** The pin table gave vinp and vinn no hold time, and the testbenches move the input 5 ns after the clock falls. With the input of the transfer testbench moved 1 ns after each fall instead (`signoff sim signoff/tenpull.toml transfer`, imaging mode, at tt and at ss_cold, on a copy of commit 62bf7ca, extracted OTA, default tolerance, outside CI), each held residue moved by about 0.11 V (tt) and 0.12 V (ss_cold) per volt of the input step that followed its sampling, up to 0.23 V for the 2 V step from one full-scale conversion to the other. Moved 2 ns after the fall, at ss_cold, the input moved the residue by 0.03 V per volt, up to 70 mV, and the conversion after the 2 V step still read 8.6 mV off without a step of its own. phi1e opens the summing nodes shortly after the clock falls, but CR1 stays joined to the OTA inputs, which are the summing nodes, through its phi1 switches until phi1 falls. Until then the floating summing nodes follow the input through CS, and CR1 leaves with a charge that depends on the input at the fall of phi1. The circuit is unchanged. The pin table, the operating conditions and the port table now ask that the input stay still from the clock fall until 5 ns after it.

**The memory row compared histories that differ twice.** The memory figures (0.51 mV at worst, ff_hot, monitor) were described as the same step after either sign. The settle testbench compares the step after +1, +1 and -1 V with the same step after +1, -1 and +1 V, so the two histories also differ, with the opposite sign, in the conversion before the previous one. CR1 equals CLS1, so each refresh halves a charge error on CLS1, and about half of the previous conversion's memory cancels in that comparison. In copies of the settle testbench at ff_hot (reltol 1e-4, commit 62bf7ca, extracted OTA, outside CI), each full-scale step after five full-scale conversions of the other sign was compared with the same step after four of the other sign and one of its own, each held 2 us with no other 2 us hold within five conversions before it. The 2 us values differed by 0.98 and 0.97 mV (rising, falling) in monitor mode and by 0.71 and 0.70 mV in imaging mode. Eight conversions of the other sign against seven and one gave 0.98 and 0.95 mV in monitor mode and 0.71 and 0.69 mV in imaging mode. A time point every hundredth of a period through the first half of each 2 us hold, or reltol 1e-4 through the whole run, changed the monitor-mode figures by at most 0.002 mV. The row is the project's own and sets no limit of the specification, so the circuit is unchanged. The datasheet and the README now give both histories and the figure of the previous conversion alone.

**The offset figures did not say that they are without mismatch.** The datasheet's output offset (+0.001 to +0.077 mV in imaging mode, -0.135 to -0.047 mV in monitor mode) and the README's 0.14 mV come from the corner runs, which have no mismatch. The summing nodes are reset to vcmi, so the OTA's offset is not sampled out and reaches the output multiplied by the noise gain of about 9.5. The transfer testbench with fixed-seed mismatch samples at tt (`signoff sim signoff/tenpull.toml transfer --corner tt --samples 6` in imaging mode and `--samples 2` in monitor mode, commit 62bf7ca, extracted OTA, default tolerance, outside CI) gave output offsets of -7.7, -24.5, +31.0, +57.2, -31.0 and +8.9 mV in imaging samples 1 to 6 and -7.3 and -23.9 mV in monitor samples 1 and 2, with gain errors of -0.02 to +0.14%. The offset row and the README now say that they are without mismatch, and the datasheet gives these offsets.
