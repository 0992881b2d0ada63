# tenpull

tenpull is a class-AB switched-capacitor residue amplifier on SKY130 at 1.8 V. It is the 2.5-bit front stage of the receive-channel pipeline ADC in a wearable ultrasound patch. The stage samples the differential input on CS with bottom-plate switches, subtracts one of seven reference levels with a separate CDAC in the hold phase, and amplifies the difference by CS/CF = 4 into the 0.5 pF sampling capacitors of the next stage:

    voutp - voutn = 4 (vinp - vinn) - (k - 3) (vrefp - vrefn)

where k is the number of ones in the thermometer code t1 to t6. Imaging mode (MODE = 1) converts at 10 MS/s. Monitor mode (MODE = 0) converts at 2.5 MS/s with every amplifier current a quarter.

The amplifier is a two-stage push-pull OTA with cascode compensation, complementary in both stages. Each PMOS gate takes its bias through a MIM level-shift capacitor, which a capacitor of one third its size refreshes from the bias references on the non-overlapping phases, so both devices of each pair conduct at 1.7 V without a tail current source. Each stage has its own switched-capacitor CMFB, acting on an NMOS and a level-shifted PMOS common-mode pair.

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

The leaf cells are xschem schematics in `cells/`, the top level is `spice/tenpull.sp`, and the testbenches are plain ngspice decks in `benches/`.

## Results

All figures below come from the `signoff run signoff/tenpull.toml` inside one `.ci/run` on a clean clone of commit 470f4f4 (2026-12-20), whose settle testbench times each step after a conversion of either sign. All were simulated on the schematics with junction areas and estimated wire loads (no layout is drawn yet). Each row gives the worst value over the corners of the lock (tt 1.8 V 27 C, ss 1.7 V at -20 C and 85 C, ff 1.9 V at -20 C and 85 C) and the corner and mode where it occurs.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| settle_img, settling to 0.1% in imaging mode | at most 40 ns | 18.8 ns | ss_cold, imaging | schematic |
| settle_mon, settling to 0.1% in monitor mode | at most 160 ns | 73.4 ns | ss_cold, monitor | schematic |
| phase_margin, differential loop | at least 55 deg | 72.9 deg | ff_hot, imaging | schematic |
| cm_phase_margin, weaker CMFB loop | at least 55 deg | 82.8 deg | ff_hot, imaging | schematic |
| cm_loop_gain, common-mode loop through CF | at most 0.5 | 0.215 | ff_cold, monitor | schematic |
| dc_gain, open-loop gain at -1 V, 0 and +1 V of residue | at least 66 dB | 77.7 dB | ss_cold, monitor | schematic |
| startup_level_shift | at most 40 cycles | 26 cycles | ss_hot, imaging | schematic |
| startup_residue | at most 40 cycles | 10 cycles | ss_cold, imaging | schematic |
| gain_mismatch, 12 fixed-seed samples in each mode | at most 1% | 0.24% | tt, imaging, sample 10 | schematic |
| power_img | at most 4 mW | 2.19 mW | tt, imaging | schematic |
| power_mon | at most 1.2 mW | 0.569 mW | tt, monitor | schematic |
| function_tt, residue error over all seven levels | at most 10 mV | 2.08 mV | tt, monitor | schematic |
| function | at most 10 mV | 2.61 mV | ff_hot, imaging | schematic |
| model_agreement | at most 2 mV | not built | | |
| logic_bench, logic_reset | 0 | not built | | |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 | not built | | |
| noise (stretch), an estimate from .noise | at most 200 uV | 402 uV, missed | ff_hot, imaging | schematic |
| sfdr (stretch) | at least 70 dB | not built | | |
| clgain_power_img (project row), each mismatch sample | at most 4 mW | 2.42 mW | tt, imaging, sample 5 | schematic |
| clgain_power_mon (project row), each mismatch sample | at most 1.2 mW | 0.633 mW | tt, monitor, sample 5 | schematic |

In that run, at the typical corner, the common-mode loop through CF has a DC gain of 0.189 in imaging mode and 0.200 in monitor mode, the feedback factor measured at the frozen hold state is 0.114, and the phase margin is 75.7 degrees. The noise estimate splits into about 290 uV from the hold phase and 230 uV frozen at the end of the track phase (tt, imaging). It integrates the .noise output from 1 kHz to 10 GHz and misses its stretch limit by a factor of two. A larger Cc with gm1 raised to match would lower the hold-phase share.

## Use

Two commands set up a fresh machine and run the design. Both install the Python packages they need, netlist the schematics and write the testbench stimulus.

| Command | What it does |
| --- | --- |
| `make stage` | Runs the transfer and settling testbenches at the typical corner in both modes and prints the main figures |
| `make test` | Runs the unit tests, then `signoff run signoff/tenpull.toml` over every corner and the mismatch samples |

`make sim BENCH=loop CORNER=ss_cold` runs one testbench at one corner. The corners and the limits are locked in `signoff/tenpull.limits.toml`, which `signoff/tenpull.toml` includes. The project needs the `signoff` command on the machine, together with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then every item that is not met or not built stands in `signoff/pending`, which CI prints.

## Testbenches

Every transient starts from discharged capacitors with a 200 ns supply ramp and reset held for four clock cycles, and measures after cycle 30. The input arrives through 200 ohm a side, the clock and code through 50 ohm with 200 ps edges, and the references through 10 ohm. Each output is loaded by a bottom-plate transmission-gate sampler of 0.5 pF a side that tracks on the stage's hold phase. The code is driven as its complement from each clock rise until 0.5 ns after the next clock fall. The measurements are Python (`tenpull/`), reading the raw files that the decks write.

| Testbench | Method | Figures |
| --- | --- | --- |
| transfer | 23 conversions: every level at the centre and both edges of its code range, and full scale at both ends, read as the next stage holds them | err_mv |
| settle | Full-scale steps of both signs, each after a full-scale conversion of the opposite sign and again after one of its own sign, timed from phi2 rising against a repeat with the same history and a 2 us hold | settle_ns |
| loop | Operating points at -1 V, 0 and +1 V of residue frozen from one transient, capacitor-held nodes tied through 1 GH inductors, each loop broken with voltage and current injection | pm_deg, dcgain_db, cm_pm_deg, cf_cm_gain, beta |
| startup | 60 cycles from the supply ramp | ls_cycles, res_cycles |
| clgain | Plus and minus 0.25 V at the middle level, 12 fixed-seed mismatch samples in each mode | gain_err_pct, power_mw |
| power | Mean supply power over ten conversions | power_mw |
| noise | .noise at the frozen hold state and at the frozen track state, an estimate | noise_uv |

## Simulation time

The whole `signoff run` of 2026-12-19 took 22.8 minutes of wall time on 8 cores, 172 CPU-minutes for about 3,100 simulated clock cycles (about 3.3 s of CPU time per cycle, the loop and noise analyses included). The transfer testbench alone runs at 1.7 s of CPU time per cycle on an idle core (ff_hot, imaging). The last `.ci/run` on a clean clone with an empty HOME (2026-12-20, after the settle testbench gained its same-sign steps) took 1286 s of wall time on 8 cores, 1273 s of it in `signoff run`; the apt and pip packages were already on this machine, so their installation took little of the rest.

## Documents

| Document | Contents |
| --- | --- |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the testbenches that cover them |
| `doc/failures.md` | Design failures met while the stage was built, with cause and fix |
