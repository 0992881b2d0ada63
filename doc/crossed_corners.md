# Crossed corners

The transfer, settle, startup and loop testbenches are run at corners that the specification's ranges of process, supply and temperature allow but the locked corners do not hold. The sweep gates nothing. It is run by `make crossed` from the configuration in `sweeps/crossed.toml`.

Run of 2026-12-20 on commit 79cfe1b.
Netlists as signoff reports them: Schematic of clkgen, bias, sampler, cdac, ota.

The sweep was stopped after 86 of its 96 runs, so that CI had the machine, and the remaining 10 (the loop testbench at nine corners and the startup testbench at ff_rchigh_hot) stand in the table as not run. The runs simulate the schematics, before the drawn OTA was put into the stage.

## Findings

Two cases miss a row, both at -20 C and 1.7 V with one device type slow.

| Corner | Row | Figure | Mechanism found |
| --- | --- | --- | --- |
| sf_cold_lv | memory, imaging mode | 1.09 mV against 1 mV | A probe of the summing nodes at the fall of phi1e (conversions after -1 V and after +1 V) still shows a differential that depends on the previous residue (0.20 mV apart, about ten times that in the residue) and a bottom-plate differential 0.25 mV apart. The LVT reset switches and the summing-node short brought ss_cold from 4.3 mV to 0.13 mV, but at this corner the reset and the input tracking are still not complete in the 45 ns sample phase. |
| fs_cold_lv | startup stillness, imaging mode | the CMFB 2 level shift (gc2 to cmfb2) moves 0.92 mV over cycles 50 to 60 against 0.90 mV | The level shift converges by about 11% a cycle. Read at first as a coupling with the output common-mode loop, because the refresh plates seemed to reach their references and larger refresh capacitors for CR4 and CR6 did not speed it up. A later probe with the refresh plates saved found the cause in the refresh gate of CR6, which passes vctl2 at 0.81 V too slowly (Rerun with LVT refresh gates, below). ls_cycles would be about 36 against 40. |

Every other run met its rows: transfer at most 3.09 mV (sf_cold_lv, imaging), settling at most 21.3 ns in imaging and 77.9 ns in monitor mode, memory otherwise at most 0.66 mV, start-up of the level shifts at most 33 cycles (fs_hot_lv, imaging), and phase margin at least 74.9 degrees with DC gain at least 76.2 dB at the three corners where the loop testbench ran.

## Rerun on the extracted OTA

After the OTA was drawn, its CLS1 refresh routing changed, CR1 grew to three units and the settle testbench moved to reltol 1e-4, twelve testbench and corner pairs were run again on the extracted OTA of commit 6b3e7a3 (`python3 sweeps/crossed.py --pairs ...`, 24 runs, 2026-12-20). Their table is in the crossed corners document of the extracted OTA (`doc/crossed_corners_extracted.md`). Its header reads "with uncommitted changes" because doc/design_review.rst had been edited by the time the document was written; the runs simulated the sources of 6b3e7a3, and the sweep now stamps the commit when it starts. That run covered the two cases missed above, the ten runs not made above, and the loop testbench at ff_hot_lv, where a run on an earlier drawing of the OTA had given dc_gain 65.5 dB against 66 dB (the gp1 and gp2 buses side by side, Design failures, Layout).

- sf_cold_lv, memory: 0.28 mV in imaging mode and 0.11 mV in monitor mode against 1 mV, met. Settling 24.5 and 69.2 ns.
- fs_cold_lv, startup in imaging mode: still missed. The CMFB 2 level shift (gc2 to cmfb2) moves 0.92 mV over cycles 50 to 60 against a tenth of its 8.6 mV band, so the testbench gives no figure; in monitor mode the level shifts settle in 27 cycles. It stands in signoff/pending as crossed_startup_fs_cold_lv. One attempt is recorded (larger CR4 and CR6, above); none was made on the extracted OTA.
- loop at the nine corners not run above and at ff_hot_lv: phase margin at least 65.1 deg, DC gain at least 70.6 dB (ff_hot_lv, imaging), common-mode margin at least 74.4 deg, CF common-mode gain at most 0.23, all met.
- startup at ff_rchigh_hot: 12 and 5 cycles, met.

The transfer testbench and the other settle and startup pairs were not run again on the extracted OTA.

## Rerun with LVT refresh gates

A probe run of the fs_cold_lv start-up deck with the refresh plates saved (extracted OTA of 6b3e7a3, outside the sweep) showed that the plate r6a of CR6, charged to vctl2 (0.81 V) in phi2, ended each phase 60 mV short of it in the early cycles and 3.4 mV short at cycle 50. So CR6 gave the CMFB 2 level shift only about half of its refresh each cycle, and the earlier reading above (every plate within 2 mV) was wrong. At that corner vbn2 and vctl2 sit at 0.81 V, vctl1 at 0.76 V and vcmo at 0.85 V, where a standard gate of a 0.5/0.15 nfet and a 1 um pfet stalls. The gates that pass those levels now have LVT nfets of 1/0.15 (commit 516d5ad, Design failures, Amplifier; second attempt). The start-up testbench at the three cold crossed corners and the settle testbench at fs_cold_lv were run again on the extracted OTA of that commit (`python3 sweeps/crossed.py --pairs startup:fs_cold_lv,startup:sf_cold_lv,startup:ss_rclow_cold,settle:fs_cold_lv`, 8 runs, 2026-12-20); the table is in the crossed corners document with LVT refresh gates (`doc/crossed_corners_lvt.md`).

- fs_cold_lv, startup: the level shifts settle in 20 cycles in imaging mode and 26 in monitor mode, the residue in 6; met. The pending row crossed_startup_fs_cold_lv is gone.
- sf_cold_lv and ss_rclow_cold, startup: at most 26 and 15 cycles, met.
- fs_cold_lv, settle: 22.5 ns and 66.0 ns, memory 0.018 and 0.028 mV. Sign-off listed the memory row as not measured, because a figure that far below its 1 mV limit looked to it like one printed in volts; the settle testbench now declares memory_mv as printed in millivolts in signoff/tenpull.toml. The figure itself is in millivolts (`tenpull/post.py`).

The transfer and loop testbenches and the other crossed corners were not run again with the LVT gates.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| sf_cold_lv | sf | 1.7 | -20 | typical |
| sf_hot_lv | sf | 1.7 | 85 | typical |
| fs_cold_lv | fs | 1.7 | -20 | typical |
| fs_hot_lv | fs | 1.7 | 85 | typical |
| ss_cold_hv | ss | 1.9 | -20 | high |
| ff_hot_lv | ff | 1.7 | 85 | low |
| tt_rchigh_cold | tt | 1.8 | -20 | high |
| tt_rchigh_hot | tt | 1.8 | 85 | high |
| tt_rclow_cold | tt | 1.8 | -20 | low |
| tt_rclow_hot | tt | 1.8 | 85 | low |
| ss_rclow_cold | ss | 1.7 | -20 | low |
| ff_rchigh_hot | ff | 1.9 | 85 | high |

## Results

| Testbench | Corner | Mode | Result | Figures |
| --- | --- | --- | --- | --- |
| transfer | sf_cold_lv | monitor | ran | err_mv=1.4478 |
| transfer | sf_cold_lv | imaging | ran | err_mv=3.0909 |
| transfer | sf_hot_lv | monitor | ran | err_mv=0.99828 |
| transfer | sf_hot_lv | imaging | ran | err_mv=1.1564 |
| transfer | fs_cold_lv | monitor | ran | err_mv=2.3388 |
| transfer | fs_cold_lv | imaging | ran | err_mv=2.4501 |
| transfer | fs_hot_lv | monitor | ran | err_mv=1.4925 |
| transfer | fs_hot_lv | imaging | ran | err_mv=1.4084 |
| transfer | ss_cold_hv | monitor | ran | err_mv=1.4188 |
| transfer | ss_cold_hv | imaging | ran | err_mv=1.4304 |
| transfer | ff_hot_lv | monitor | ran | err_mv=1.3672 |
| transfer | ff_hot_lv | imaging | ran | err_mv=1.2183 |
| transfer | tt_rchigh_cold | monitor | ran | err_mv=1.7169 |
| transfer | tt_rchigh_cold | imaging | ran | err_mv=1.8176 |
| transfer | tt_rchigh_hot | monitor | ran | err_mv=1.5435 |
| transfer | tt_rchigh_hot | imaging | ran | err_mv=1.8621 |
| transfer | tt_rclow_cold | monitor | ran | err_mv=2.3981 |
| transfer | tt_rclow_cold | imaging | ran | err_mv=2.4294 |
| transfer | tt_rclow_hot | monitor | ran | err_mv=2.2921 |
| transfer | tt_rclow_hot | imaging | ran | err_mv=2.5271 |
| transfer | ss_rclow_cold | monitor | ran | err_mv=2.5282 |
| transfer | ss_rclow_cold | imaging | ran | err_mv=2.7871 |
| transfer | ff_rchigh_hot | monitor | ran | err_mv=0.95524 |
| transfer | ff_rchigh_hot | imaging | ran | err_mv=0.8858 |
| settle | sf_cold_lv | imaging | ran | settle_ns=21.318, memory_mv=1.0855, rise_ns=21.318, rise_same_ns=17.949, fall_ns=17.457, fall_same_ns=18.012 |
| settle | sf_cold_lv | monitor | ran | settle_ns=66.363, memory_mv=0.65577, rise_ns=66.363, rise_same_ns=64.667, fall_ns=64.432, fall_same_ns=64.818 |
| settle | sf_hot_lv | imaging | ran | settle_ns=14.649, memory_mv=0.28447, rise_ns=14.649, rise_same_ns=14.313, fall_ns=12.737, fall_same_ns=12.68 |
| settle | sf_hot_lv | monitor | ran | settle_ns=56.339, memory_mv=0.22417, rise_ns=55.511, rise_same_ns=56.339, fall_ns=53.009, fall_same_ns=52.787 |
| settle | fs_cold_lv | imaging | ran | settle_ns=12.736, memory_mv=0.088476, rise_ns=12.736, rise_same_ns=11.992, fall_ns=10.977, fall_same_ns=12.031 |
| settle | fs_cold_lv | monitor | ran | settle_ns=52.484, memory_mv=0.063912, rise_ns=45.073, rise_same_ns=51.585, fall_ns=49.256, fall_same_ns=52.484 |
| settle | fs_hot_lv | imaging | ran | settle_ns=13.784, memory_mv=0.10543, rise_ns=13.454, rise_same_ns=13.784, fall_ns=13.579, fall_same_ns=13.763 |
| settle | fs_hot_lv | monitor | ran | settle_ns=34.971, memory_mv=0.076863, rise_ns=28.093, rise_same_ns=33.433, fall_ns=34.133, fall_same_ns=34.971 |
| settle | ss_cold_hv | imaging | ran | settle_ns=19.542, memory_mv=0.071142, rise_ns=19.106, rise_same_ns=19.542, fall_ns=17.215, fall_same_ns=18.099 |
| settle | ss_cold_hv | monitor | ran | settle_ns=71.207, memory_mv=0.042144, rise_ns=71.207, rise_same_ns=70.995, fall_ns=65.016, fall_same_ns=66.9 |
| settle | ff_hot_lv | imaging | ran | settle_ns=11.125, memory_mv=0.060799, rise_ns=11.125, rise_same_ns=8.1821, fall_ns=10.891, fall_same_ns=8.1357 |
| settle | ff_hot_lv | monitor | ran | settle_ns=35.969, memory_mv=0.18483, rise_ns=34.125, rise_same_ns=35.445, fall_ns=35.969, fall_same_ns=35.515 |
| settle | tt_rchigh_cold | imaging | ran | settle_ns=20.735, memory_mv=0.16124, rise_ns=20.735, rise_same_ns=20.422, fall_ns=18.218, fall_same_ns=18.113 |
| settle | tt_rchigh_cold | monitor | ran | settle_ns=77.886, memory_mv=0.21281, rise_ns=77.151, rise_same_ns=77.886, fall_ns=72.228, fall_same_ns=73.812 |
| settle | tt_rchigh_hot | imaging | ran | settle_ns=16.186, memory_mv=0.20142, rise_ns=11.818, rise_same_ns=14.284, fall_ns=16.186, fall_same_ns=13.319 |
| settle | tt_rchigh_hot | monitor | ran | settle_ns=61, memory_mv=0.28247, rise_ns=60, rise_same_ns=61, fall_ns=56.851, fall_same_ns=57.672 |
| settle | tt_rclow_cold | imaging | ran | settle_ns=10.709, memory_mv=0.18924, rise_ns=10.709, rise_same_ns=10.451, fall_ns=9.14, fall_same_ns=10.596 |
| settle | tt_rclow_cold | monitor | ran | settle_ns=42.342, memory_mv=0.28882, rise_ns=42.342, rise_same_ns=42.083, fall_ns=39.509, fall_same_ns=38.767 |
| settle | tt_rclow_hot | imaging | ran | settle_ns=10.814, memory_mv=0.22551, rise_ns=10.814, rise_same_ns=10.591, fall_ns=10.751, fall_same_ns=10.633 |
| settle | tt_rclow_hot | monitor | ran | settle_ns=31.578, memory_mv=0.33702, rise_ns=31.386, rise_same_ns=31.578, fall_ns=29.25, fall_same_ns=29.5 |
| settle | ss_rclow_cold | imaging | ran | settle_ns=9.9912, memory_mv=0.20838, rise_ns=9.2787, rise_same_ns=8.5851, fall_ns=9.9912, fall_same_ns=7.4114 |
| settle | ss_rclow_cold | monitor | ran | settle_ns=38.673, memory_mv=0.092088, rise_ns=38.673, rise_same_ns=35.9, fall_ns=36.123, fall_same_ns=32.386 |
| settle | ff_rchigh_hot | imaging | ran | settle_ns=15.588, memory_mv=0.042682, rise_ns=13.795, rise_same_ns=15.248, fall_ns=14.408, fall_same_ns=15.588 |
| settle | ff_rchigh_hot | monitor | ran | settle_ns=61.429, memory_mv=0.1553, rise_ns=57.353, rise_same_ns=60.656, fall_ns=60.414, fall_same_ns=61.429 |
| startup | sf_cold_lv | monitor | ran | ls_cycles=24, res_cycles=7 |
| startup | sf_cold_lv | imaging | ran | ls_cycles=19, res_cycles=10 |
| startup | sf_hot_lv | monitor | ran | ls_cycles=12, res_cycles=5 |
| startup | sf_hot_lv | imaging | ran | ls_cycles=22, res_cycles=5 |
| startup | fs_cold_lv | monitor | ran | ls_cycles=25, res_cycles=5 |
| startup | fs_cold_lv | imaging | failed | the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009242 V over cycles 50 to 60, not less than a tenth of its band of 0.008957 V, so its last value is not final; see build/crossed/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log |
| startup | fs_hot_lv | monitor | ran | ls_cycles=13, res_cycles=7 |
| startup | fs_hot_lv | imaging | ran | ls_cycles=33, res_cycles=6 |
| startup | ss_cold_hv | monitor | ran | ls_cycles=15, res_cycles=5 |
| startup | ss_cold_hv | imaging | ran | ls_cycles=27, res_cycles=6 |
| startup | ff_hot_lv | monitor | ran | ls_cycles=12, res_cycles=7 |
| startup | ff_hot_lv | imaging | ran | ls_cycles=28, res_cycles=5 |
| startup | tt_rchigh_cold | monitor | ran | ls_cycles=16, res_cycles=5 |
| startup | tt_rchigh_cold | imaging | ran | ls_cycles=27, res_cycles=6 |
| startup | tt_rchigh_hot | monitor | ran | ls_cycles=12, res_cycles=8 |
| startup | tt_rchigh_hot | imaging | ran | ls_cycles=18, res_cycles=5 |
| startup | tt_rclow_cold | monitor | ran | ls_cycles=15, res_cycles=5 |
| startup | tt_rclow_cold | imaging | ran | ls_cycles=21, res_cycles=11 |
| startup | tt_rclow_hot | monitor | ran | ls_cycles=12, res_cycles=8 |
| startup | tt_rclow_hot | imaging | ran | ls_cycles=20, res_cycles=5 |
| startup | ss_rclow_cold | monitor | ran | ls_cycles=16, res_cycles=5 |
| startup | ss_rclow_cold | imaging | ran | ls_cycles=23, res_cycles=20 |
| startup | ff_rchigh_hot | both | not run | the sweep was stopped before this run |
| loop | sf_cold_lv | monitor | ran | pm_deg=78.513, dcgain_db=76.189, cm_pm_deg=88.444, cf_cm_gain=0.21411, beta=0.11513, op_error_mv=0.18134 |
| loop | sf_cold_lv | imaging | ran | pm_deg=78.073, dcgain_db=80.408, cm_pm_deg=89.013, cf_cm_gain=0.18174, beta=0.114, op_error_mv=0.017593 |
| loop | sf_hot_lv | monitor | ran | pm_deg=77.416, dcgain_db=76.835, cm_pm_deg=90.025, cf_cm_gain=0.18484, beta=0.11509, op_error_mv=0.18089 |
| loop | sf_hot_lv | imaging | ran | pm_deg=76.378, dcgain_db=79.165, cm_pm_deg=85.846, cf_cm_gain=0.17056, beta=0.11355, op_error_mv=0.075232 |
| loop | fs_cold_lv | monitor | ran | pm_deg=76.005, dcgain_db=79.948, cm_pm_deg=86.352, cf_cm_gain=0.21413, beta=0.11484, op_error_mv=0.079887 |
| loop | fs_cold_lv | imaging | ran | pm_deg=74.951, dcgain_db=84.047, cm_pm_deg=85.054, cf_cm_gain=0.21996, beta=0.11275, op_error_mv=0.042138 |
| loop | fs_hot_lv | both | not run | the sweep was stopped before this run |
| loop | ss_cold_hv | both | not run | the sweep was stopped before this run |
| loop | ff_hot_lv | both | not run | the sweep was stopped before this run |
| loop | tt_rchigh_cold | both | not run | the sweep was stopped before this run |
| loop | tt_rchigh_hot | both | not run | the sweep was stopped before this run |
| loop | tt_rclow_cold | both | not run | the sweep was stopped before this run |
| loop | tt_rclow_hot | both | not run | the sweep was stopped before this run |
| loop | ss_rclow_cold | both | not run | the sweep was stopped before this run |
| loop | ff_rchigh_hot | both | not run | the sweep was stopped before this run |

## Rows not met

| Testbench | Corner | Rows |
| --- | --- | --- |
| settle | sf_cold_lv | memory missed on the schematic: 1.08545 mV (at most 1) at sf_cold_lv mode=1; 2 values from 0.65577 to 1.0855, 1 outside |
| startup | fs_cold_lv | startup_level_shift not measured: 1 of 2 runs gave no value: at fs_cold_lv mode=1, the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009242 V over cycles 50 to 60, not less than a tenth of its band of 0.008957 V, so its last value is not final; see build/crossed/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log<br>startup_residue not measured: 1 of 2 runs gave no value: at fs_cold_lv mode=1, the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009242 V over cycles 50 to 60, not less than a tenth of its band of 0.008957 V, so its last value is not final; see build/crossed/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log |
