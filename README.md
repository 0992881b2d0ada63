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
   clk, rst_n, mode --->|  clkgen  |      | bias: constant-gm,    |
                        | phases,  |      | 4:1 mode mirror,      |
                        | pre, img |      | replica references    |
                        +----------+      +-----------------------+
```

The leaf cells are xschem schematics in `cells/`, the top level is `spice/tenpull.sp`, and the testbenches are plain ngspice decks in `benches/`. The OTA core is drawn by one Magic script, `layout/ota.tcl`, and every stage testbench simulates its extraction (capacitance only). The other blocks are simulated as schematics with junction areas and estimated wire loads.

Every refresh and preset switch of the OTA is a transmission gate, because a single nfet passing a PMOS-gate level, or about 0.8 V at a skewed cold corner, is nearly off at 1.7 V. Those that pass vbn2, vctl1, vctl2 and vcmo (0.76 to 0.85 V) have an LVT nfet, because at fs, -20 C and 1.7 V a standard gate of that size passed 0.81 V with a time constant near 60 ns. The summing nodes are reset by LVT switches and shorted to each other in the sample phase, so the kick of the previous conversion is gone before phi1e falls.

## Results

The stage figures below come from the `signoff run signoff/tenpull.toml` inside one `.ci/run` on a clean clone of commit 6b72655 (2026-12-20), with the OTA core extracted from its layout and the other blocks as schematics. The schematic column comes from a `signoff run` outside CI on the same circuit before the layout was drawn in (the schematics of commit b6b2360). Each figure is the worst over the corners of the lock (tt 1.8 V 27 C, ss 1.7 V at -20 C and 85 C, ff 1.9 V at -20 C and 85 C) and both modes, with the corner and mode where it occurs.

| Row | Limit | Extracted OTA | Where | Schematic |
| --- | --- | --- | --- | --- |
| settle_img, settling to 0.1% in imaging mode | at most 40 ns | 26.1 ns | ss_cold | 19.7 ns (ss_cold) |
| settle_mon, settling to 0.1% in monitor mode | at most 160 ns | 77.0 ns | ss_cold | 72.2 ns (ss_cold) |
| memory (project row), same step after either sign | at most 1 mV | 0.49 mV | ff_hot, monitor | 0.44 mV (ff_cold, imaging) |
| phase_margin | at least 55 deg | 65.0 deg | ff_hot, imaging | 73.1 deg (ff_hot, imaging) |
| cm_phase_margin | at least 55 deg | 75.3 deg | ff_cold, monitor | 82.7 deg (ff_hot, imaging) |
| cm_loop_gain, common-mode loop through CF | at most 0.5 | 0.214 | ss_cold, imaging | 0.207 (ff_cold, monitor) |
| dc_gain, at -1 V, 0 and +1 V of residue | at least 66 dB | 72.2 dB | ff_hot, imaging | 78.0 dB (ss_cold, monitor) |
| startup_level_shift | at most 40 cycles | 25 cycles | ss_hot, imaging | 26 cycles (ss_hot, imaging, see note) |
| startup_residue | at most 40 cycles | 10 cycles | ss_cold, imaging | 9 cycles (ss_cold and ss_hot, imaging, see note) |
| gain_mismatch, 12 fixed-seed samples in each mode | at most 1% | 0.10% | tt, imaging, sample 8 | 0.26% (tt, imaging, sample 9) |
| power_img | at most 4 mW | 2.15 mW | tt, imaging | 2.18 mW |
| power_mon | at most 1.2 mW | 0.547 mW | tt, monitor | 0.567 mW |
| function_tt, residue error over all seven levels | at most 10 mV | 5.34 mV | tt, imaging | 2.07 mV (tt, imaging) |
| function | at most 10 mV | 5.95 mV | ff_cold, imaging | 2.29 mV (ff_cold, imaging) |
| clgain_power_img (project row), each mismatch sample | at most 4 mW | 2.37 mW | tt, sample 5 | 2.40 mW |
| clgain_power_mon (project row), each mismatch sample | at most 1.2 mW | 0.609 mW | tt, sample 5 | 0.634 mW |
| bias_startup (project row), bias generator alone | at most 1 us | 0.014 us | ss_cold, monitor, 200 ns ramp | the same (no OTA in it) |
| noise (stretch), an estimate from .noise | at most 200 uV | 341 uV, missed | ff_hot, imaging | 378 uV (ff_hot, imaging) |
| model_agreement, logic_bench, logic_reset, flow_route, flow_setup, flow_hold, sfdr | | not built | | |

In the schematic run the start-up testbench still read each level shift at one point and ran at the default tolerance, and at ss_cold in monitor mode it gave no value, because the simulator's tolerance read as movement (Design failures, Testbenches). The startup figures of that column are the worst of the runs that gave a value. The settle testbench of that run also ran at the default tolerance, which reads up to about 1 mV (Design failures, Testbenches), so the schematic's settling and memory figures are less certain than the extracted ones.

signoff/ota.toml, run in the same `.ci/run`, holds the OTA core alone: SIGNOFF PASS, with zero DRC errors in both decks, an LVS match of 162 devices and 25 ports, 4,367 fF of extracted wiring capacitance, and ota_dc_gain of 75.1 dB at worst (ff_hot) against 66 dB. The planted layout fault, which moves the output buses beside the summing-node buses, is caught in the same run: planted in a copy of the project, it fails function_tt (the faults check passed in 220 s). With the fault on the earlier bus order the transfer error at tt was 208 mV in imaging mode and 203 mV in monitor mode, in a run outside CI; on the present order only the faults check was run.

Against the schematic, the extracted OTA lowers the worst DC gain of the stage from 78.0 to 72.2 dB and the worst phase margin from 73.1 to 65.0 deg. The loop testbench reads the feedback factor as 0.156 at tt in imaging mode against 0.113 on the schematic; it divides the return ratio by the OTA's own gain from its gates, and that change has not been traced. The couplings found and mended in the drawn core are described under Layout.

Against the CI run of commit 6b3e7a3, before the refresh gates that pass vbn2, vctl1, vctl2 and vcmo got LVT nfets, the figures moved little: settle_img from 26.6 to 26.1 ns, start-up from 26 and 11 to 25 and 10 cycles, memory from 0.50 to 0.49 mV, and function from 5.81 to 5.95 mV at ff_cold (that rise was not traced). The change was made for the crossed corner fs_cold_lv, where the start-up had missed (crossed corners documents).

## Layout

The OTA core (`layout/ota.tcl`, 162 devices) is placed with the kit's own device generators in an NMOS row and a PMOS row, each in its own guard ring, with one substrate ground. Each matched pair is split into four units, p n n p in the left half and n p p n in the mirrored right half, with dummies at both ends. The MIM capacitors are columns of the 0.125 pF unit cell, p side on the left and n side mirrored on the right. Each net runs on one metal3 bus in a central channel, and the output buses are kept apart from the summing-node buses. The buses of each differential pair are twisted: they swap heights at the centre line, so each net lies low in one half and high in the other, and both buses of a pair run equally far. Every device of the right half, the CMFB2 switches and the split output shorts included, sits at the mirror place of its counterpart. In the extraction of the OTA alone no twin of the signal path (in, gp1, gp2, x1, sp, sn and out) meets a clock, supply, bias or output line more than 0.15 fF differently from its twin. The lines of the two CMFBs are the exception, because each CMFB lies in one half. `make layout` draws the core, and `make test` draws it again from the script before the sign-off.

![OTA layout](doc/ota_layout.png)

The refresh plates of CLS1 (r1pb and r1nb) join gp1 in every sample phase, so any charge that wiring couples onto them at the end of a hold goes into the level shift of the input pair and stays for several conversions. Their nmos switch pins therefore join on a bus below the channel, which crosses only the drops of their own switches, and a single drop links that bus to the upper one (Design failures, Layout). Before this, the extracted stage missed settle_img, settle_mon and memory although its schematic met them.

## Noise

The noise estimate is split by device group in the noise breakdown (`make noise-breakdown`, at tt in imaging mode on the schematics). The hold share is 293 uV, of which the stage 1 CM pairs give 245 uV and the stage 1 NMOS inputs 126 uV, and about 40% of both is flicker noise. The track share is 198 uV, of which the sampler switches give 171 uV. The kT/C noise of the 2.5 pF summing nodes alone refers to about 140 uV at the input, so the 200 uV stretch limit cannot be met at these capacitor sizes.

One attempt was made. The stage 1 CM pairs were sized to the input devices (20/0.3 and 24/0.3 in place of 30/0.3 and 36/0.3). The hold share fell only from 296 to 283 uV at tt in imaging mode, because the CMFB sets the current of the CM pairs and not their width, while the common-mode loop gain through CF rose from 0.18 to 0.26. The attempt was not kept. Both figures come from .noise runs with per-device contributions on the schematics of that day, outside CI.

## Use

Two commands set up a fresh machine and run the design. Both install the Python packages they need, netlist the schematics, draw the OTA core and write the testbench stimulus.

| Command | What it does |
| --- | --- |
| `make stage` | Runs the transfer and settling testbenches at the typical corner in both modes and prints the main figures |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`: the OTA core alone, then the stage over every corner and the mismatch samples |

`make sim BENCH=loop CORNER=ss_cold` runs one testbench at one corner. `make crossed` runs the transfer, settle, startup and loop testbenches at the crossed corners of `sweeps/crossed.toml` and writes `doc/crossed_corners.md` (with `--pairs BENCH:CORNER,...` only those pairs, into the file given by `--output`), and `make noise-breakdown` writes `doc/noise_breakdown.md`. Neither is part of CI. The corners and the limits are locked in `signoff/tenpull.limits.toml`, which `signoff/tenpull.toml` includes. The project needs the `signoff` command on the machine, together with ngspice, xschem, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then every item that is not met or not built stands in `signoff/pending`, which CI prints.

## Testbenches

Every transient starts from discharged capacitors with a 200 ns supply ramp and reset held for four clock cycles, and measures after cycle 30. The input arrives through 200 ohm a side, the clock and code through 50 ohm with 200 ps edges, and the references through 10 ohm. Each output is loaded by a bottom-plate transmission-gate sampler of 0.5 pF a side that tracks on the stage's hold phase. The code is driven as its complement from each clock rise until 0.5 ns after the next clock fall. The measurements are Python (`tenpull/`), reading the raw files that the decks write.

| Testbench | Method | Figures |
| --- | --- | --- |
| transfer | 24 conversions: every level at the centre and both edges of its code range, and full scale at both ends, each full-scale residue also directly after the opposite one, read as the next stage holds them. A straight line fitted to the held residues against their ideal values gives the output offset, the gain error and the largest deviation about the line | err_mv, offset_mv, gain_error_pct, deviation_mv |
| settle | Full-scale steps of both signs, each after a full-scale conversion of the opposite sign and after one of its own sign, timed from phi2 rising against a repeat in which only the measured hold is stretched to 2 us. A step not within 1 mV of that value by the end of its own hold is given the whole window. memory_mv is the largest difference between the 2 us values of the same step after the two predecessors. The run is at reltol 1e-4 from six cycles before the end of the warm-up, and has a time point every hundredth of a period through each timed hold | settle_ns, memory_mv |
| loop | Operating points at -1 V, 0 and +1 V of residue frozen from one transient, capacitor-held nodes tied through 1 GH inductors, each loop broken with voltage and current injection. The feedback factor is fitted over 10 to 316 kHz as the part of the return ratio that scales with the gain, apart from the OTA's own coupling from its outputs onto its input gates, and must lie in (0, 0.125]. dcgain_db is the differential gain from the gates at 10 kHz with the gate common mode solved out | pm_deg, dcgain_db, cm_pm_deg, cf_cm_gain, beta |
| startup | 60 cycles from the supply ramp at reltol 1e-4, each level shift averaged over the second half of its sample phase. The testbench fails unless cycles 50 to 60 move by less than a tenth of each band, and the residue must also lie within 10 mV of its ideal value | ls_cycles, res_cycles |
| clgain | Plus and minus 0.25 V at the middle level, 12 fixed-seed mismatch samples in each mode | gain_err_pct, power_mw |
| power | Mean supply power over ten conversions | power_mw |
| noise | .noise at the frozen hold state and at the frozen track state, an estimate | noise_uv |
| bias_startup | The bias generator alone, its lines loaded as the OTA loads them, from a 100 us and a 200 ns supply ramp. The core current is read across the core resistor, and the testbench fails if it stays below 2.5 uA | start_us |
| ota_gain (signoff/ota.toml) | The extracted OTA alone in a switched-capacitor loop, biased by a replica of kit devices, held at differential outputs of 0 and plus and minus 1 V for 1 us each | dcgain_db |

## Simulation time

That `.ci/run` on a clean clone of commit 6b72655 with an empty HOME took 3922 s of wall time on 8 cores, 3252 s of it in the stage's specification rows. For its first 38 minutes the machine also ran eight crossed-corner runs on four cores and a settle run on two, so the figure is high; the run before it (commit 6b3e7a3), which shared the machine for longer, took 5758 s. The extracted OTA adds about 4.4 pF of wiring capacitance on many small nets, and the start-up and settle testbenches run at reltol 1e-4 (a settle run took about 11.5 minutes at ff_cold outside CI, against about 7 minutes at the default tolerance). The 30 minute target for CI on 8 cores is missed.

## Documents

| Document | Contents |
| --- | --- |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the testbenches that cover them |
| `doc/failures.md` | Design failures met while the stage was built, with cause and fix |
| `doc/crossed_corners.md` | The crossed-corner sweep, with its date, commit and every failure |
| `doc/crossed_corners_extracted.md` | Twelve testbench and corner pairs of that sweep run again on the extracted OTA (`python3 sweeps/crossed.py --pairs`) |
| `doc/crossed_corners_lvt.md` | The start-up testbench at three cold crossed corners and the settle testbench at fs_cold_lv, run again after the refresh gates got LVT nfets |
| `doc/noise_breakdown.md` | The noise estimate by device group |
| `doc/ota_schematic.png`, `doc/ota_layout.png` | The OTA schematic and its layout |
