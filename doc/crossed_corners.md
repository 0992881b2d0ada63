# Crossed corners

The transfer, settle, startup and loop testbenches are run at corners that the specification's ranges of process, supply and temperature allow but the locked corners do not hold. The sweep gates nothing. It is run by `make crossed` from the configuration in `sweeps/crossed.toml`.

Run of 2026-12-21 on commit 04e9393.
Netlists as signoff reports them: Schematic of stage_ctrl, clkgen, bias, sampler, cdac.

The sweep simulated the finished stage: the OTA core extracted from its layout, stage_ctrl's RTL in d_cosim, and the other blocks as schematics. Its 96 runs took 37,138 CPU seconds (ngspice's `rusage`, six runs at a time on a machine shared with other runs) and 105 minutes of wall time. The cdac and clkgen schematics were redrawn after that commit, and their netlists are identical to the ones simulated here. The sections below, to the first table, were written by hand from the tables, which `sweeps/crossed.py` wrote.

## Findings

Every run met every row that it holds, and none failed or crashed. The worst figure of each row over the twelve crossed corners and both modes is given below beside the worst over the locked corners, from the release sign-off on commit 2da64ba.

| Row | Limit | Crossed corners | Where | Locked corners |
| --- | --- | --- | --- | --- |
| function, residue error | at most 10 mV | 1.29 mV | ss_rclow_cold, imaging | 1.02 mV |
| settle_img | at most 40 ns | 32.4 ns | ff_rchigh_hot | 29.8 ns |
| settle_mon | at most 160 ns | 99.3 ns | ff_rchigh_hot | 91.5 ns |
| memory | at most 1 mV | 0.46 mV | ff_rchigh_hot, monitor | 0.51 mV |
| startup_level_shift | at most 40 cycles | 37 cycles | sf_cold_lv, monitor, and fs_hot_lv, imaging | 28 cycles |
| startup_residue | at most 40 cycles | 16 cycles | fs_cold_lv, tt_rchigh_cold and ss_rclow_cold, imaging | 14 cycles |
| phase_margin | at least 55 deg | 63.3 deg | fs_hot_lv, monitor | 63.6 deg |
| dc_gain | at least 66 dB | 74.0 dB | ff_hot_lv, monitor | 74.8 dB |
| cm_phase_margin | at least 55 deg | 74.6 deg | ss_rclow_cold, monitor | 75.7 deg |
| cm_loop_gain | at most 0.5 | 0.232 | fs_cold_lv, imaging | 0.219 |

The feedback factor lies between 0.1028 and 0.1072, within the bound of 0.125. Two cases have less margin than the locked corners suggest.

- Settling is slowest at ff_rchigh_hot (ff, 1.9 V, 85 C, resistors and capacitors high), the one crossed corner that puts the high capacitors of the slow locked corners together with fast, hot devices. The imaging step settles in 32.4 ns against 40 ns, 2.6 ns later than at any locked corner. Its cause was not probed.
- The level shifts need up to 37 cycles against the 40-cycle limit at two skewed corners at 1.7 V, in monitor mode at sf_cold_lv and in imaging mode at fs_hot_lv, against 28 at the locked corners. The residue is correct by cycle 16 at every crossed corner, so the late cycles are spent by the level shifts alone. Their cause is not yet found, because the refresh alone would reach 5% in 6 (CLS1) and 13 (CLS2) cycles after the preset ends at cycle 10.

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
| transfer | sf_cold_lv | monitor | ran | err_mv=0.7488, offset_mv=0.1017, gain_error_pct=-0.039184, deviation_mv=0.53445 |
| transfer | sf_cold_lv | imaging | ran | err_mv=1.0883, offset_mv=0.28394, gain_error_pct=-0.0050438, deviation_mv=0.82957 |
| transfer | sf_hot_lv | monitor | ran | err_mv=0.73418, offset_mv=-0.0068532, gain_error_pct=-0.021243, deviation_mv=0.5286 |
| transfer | sf_hot_lv | imaging | ran | err_mv=0.65734, offset_mv=0.077445, gain_error_pct=0.0029661, deviation_mv=0.60956 |
| transfer | fs_cold_lv | monitor | ran | err_mv=1.1787, offset_mv=-0.19346, gain_error_pct=0.11279, deviation_mv=0.64989 |
| transfer | fs_cold_lv | imaging | ran | err_mv=1.28, offset_mv=-0.12694, gain_error_pct=0.12659, deviation_mv=0.69059 |
| transfer | fs_hot_lv | monitor | ran | err_mv=0.8503, offset_mv=-0.21216, gain_error_pct=0.039216, deviation_mv=0.70357 |
| transfer | fs_hot_lv | imaging | ran | err_mv=0.75321, offset_mv=-0.15289, gain_error_pct=0.050679, deviation_mv=0.56184 |
| transfer | ss_cold_hv | monitor | ran | err_mv=0.65898, offset_mv=-0.049458, gain_error_pct=0.047644, deviation_mv=0.43535 |
| transfer | ss_cold_hv | imaging | ran | err_mv=0.69936, offset_mv=0.032405, gain_error_pct=0.057704, deviation_mv=0.42914 |
| transfer | ff_hot_lv | monitor | ran | err_mv=0.63376, offset_mv=-0.1022, gain_error_pct=-0.016127, deviation_mv=0.57469 |
| transfer | ff_hot_lv | imaging | ran | err_mv=0.71741, offset_mv=0.082288, gain_error_pct=0.016602, deviation_mv=0.55211 |
| transfer | tt_rchigh_cold | monitor | ran | err_mv=0.73197, offset_mv=-0.043503, gain_error_pct=0.039457, deviation_mv=0.66027 |
| transfer | tt_rchigh_cold | imaging | ran | err_mv=0.82592, offset_mv=0.017215, gain_error_pct=0.069906, deviation_mv=0.50547 |
| transfer | tt_rchigh_hot | monitor | ran | err_mv=0.57843, offset_mv=-0.085971, gain_error_pct=0.029365, deviation_mv=0.51067 |
| transfer | tt_rchigh_hot | imaging | ran | err_mv=0.8238, offset_mv=-0.027375, gain_error_pct=0.050631, deviation_mv=0.54326 |
| transfer | tt_rclow_cold | monitor | ran | err_mv=1.0815, offset_mv=-0.060044, gain_error_pct=0.08081, deviation_mv=0.70623 |
| transfer | tt_rclow_cold | imaging | ran | err_mv=1.1255, offset_mv=0.0468, gain_error_pct=0.10025, deviation_mv=0.6425 |
| transfer | tt_rclow_hot | monitor | ran | err_mv=0.88367, offset_mv=-0.10363, gain_error_pct=0.061153, deviation_mv=0.6109 |
| transfer | tt_rclow_hot | imaging | ran | err_mv=1.2375, offset_mv=8.0146e-05, gain_error_pct=0.067733, deviation_mv=0.89891 |
| transfer | ss_rclow_cold | monitor | ran | err_mv=1.2676, offset_mv=-0.13489, gain_error_pct=0.087102, deviation_mv=0.69725 |
| transfer | ss_rclow_cold | imaging | ran | err_mv=1.293, offset_mv=0.044383, gain_error_pct=0.10567, deviation_mv=0.83545 |
| transfer | ff_rchigh_hot | monitor | ran | err_mv=0.69755, offset_mv=-0.10413, gain_error_pct=-0.064933, deviation_mv=0.28616 |
| transfer | ff_rchigh_hot | imaging | ran | err_mv=0.29572, offset_mv=-0.028938, gain_error_pct=-0.022767, deviation_mv=0.2063 |
| settle | sf_cold_lv | imaging | ran | settle_ns=28.594, memory_mv=0.33166, rise_ns=21.235, rise_same_ns=22.138, fall_ns=28.594, fall_same_ns=27.504 |
| settle | sf_cold_lv | monitor | ran | settle_ns=85.85, memory_mv=0.2137, rise_ns=71.008, rise_same_ns=73.894, fall_ns=85.85, fall_same_ns=69.224 |
| settle | sf_hot_lv | imaging | ran | settle_ns=27.107, memory_mv=0.22902, rise_ns=24.746, rise_same_ns=21.103, fall_ns=27.107, fall_same_ns=26.273 |
| settle | sf_hot_lv | monitor | ran | settle_ns=78.607, memory_mv=0.19177, rise_ns=64.315, rise_same_ns=67.305, fall_ns=78.607, fall_same_ns=64.423 |
| settle | fs_cold_lv | imaging | ran | settle_ns=25.189, memory_mv=0.10225, rise_ns=24.714, rise_same_ns=25.129, fall_ns=24.798, fall_same_ns=25.189 |
| settle | fs_cold_lv | monitor | ran | settle_ns=76.305, memory_mv=0.076399, rise_ns=74.138, rise_same_ns=76.305, fall_ns=74.26, fall_same_ns=75.986 |
| settle | fs_hot_lv | imaging | ran | settle_ns=25.339, memory_mv=0.21127, rise_ns=25.018, rise_same_ns=25.07, fall_ns=25.339, fall_same_ns=25.331 |
| settle | fs_hot_lv | monitor | ran | settle_ns=75.03, memory_mv=0.2878, rise_ns=72.897, rise_same_ns=74.222, fall_ns=74.615, fall_same_ns=75.03 |
| settle | ss_cold_hv | imaging | ran | settle_ns=28.601, memory_mv=0.13274, rise_ns=26.596, rise_same_ns=22.006, fall_ns=28.485, fall_same_ns=28.601 |
| settle | ss_cold_hv | monitor | ran | settle_ns=86.14, memory_mv=0.082111, rise_ns=67.36, rise_same_ns=70.361, fall_ns=85.417, fall_same_ns=86.14 |
| settle | ff_hot_lv | imaging | ran | settle_ns=22.185, memory_mv=0.23604, rise_ns=21.755, rise_same_ns=21.69, fall_ns=22.185, fall_same_ns=22.121 |
| settle | ff_hot_lv | monitor | ran | settle_ns=66.213, memory_mv=0.30451, rise_ns=64.623, rise_same_ns=64.856, fall_ns=66.213, fall_same_ns=66.165 |
| settle | tt_rchigh_cold | imaging | ran | settle_ns=30.975, memory_mv=0.15357, rise_ns=29.555, rise_same_ns=29.035, fall_ns=30.799, fall_same_ns=30.975 |
| settle | tt_rchigh_cold | monitor | ran | settle_ns=95.234, memory_mv=0.10202, rise_ns=73.094, rise_same_ns=76.725, fall_ns=94.568, fall_same_ns=95.234 |
| settle | tt_rchigh_hot | imaging | ran | settle_ns=30.888, memory_mv=0.20322, rise_ns=30.186, rise_same_ns=29.65, fall_ns=30.888, fall_same_ns=30.666 |
| settle | tt_rchigh_hot | monitor | ran | settle_ns=92.967, memory_mv=0.27801, rise_ns=88.915, rise_same_ns=72.477, fall_ns=92.967, fall_same_ns=91.114 |
| settle | tt_rclow_cold | imaging | ran | settle_ns=20.911, memory_mv=0.21456, rise_ns=20.414, rise_same_ns=20.519, fall_ns=20.718, fall_same_ns=20.911 |
| settle | tt_rclow_cold | monitor | ran | settle_ns=63.566, memory_mv=0.13441, rise_ns=61.768, rise_same_ns=62.781, fall_ns=62.492, fall_same_ns=63.566 |
| settle | tt_rclow_hot | imaging | ran | settle_ns=20.795, memory_mv=0.23045, rise_ns=20.381, rise_same_ns=20.387, fall_ns=20.795, fall_same_ns=20.791 |
| settle | tt_rclow_hot | monitor | ran | settle_ns=61.441, memory_mv=0.30519, rise_ns=59.764, rise_same_ns=60.214, fall_ns=61.255, fall_same_ns=61.441 |
| settle | ss_rclow_cold | imaging | ran | settle_ns=20.343, memory_mv=0.22179, rise_ns=19.757, rise_same_ns=19.327, fall_ns=20.343, fall_same_ns=20.243 |
| settle | ss_rclow_cold | monitor | ran | settle_ns=61.144, memory_mv=0.1073, rise_ns=58.828, rise_same_ns=59.804, fall_ns=60.218, fall_same_ns=61.144 |
| settle | ff_rchigh_hot | imaging | ran | settle_ns=32.388, memory_mv=0.34432, rise_ns=31.549, rise_same_ns=31.523, fall_ns=32.388, fall_same_ns=32.142 |
| settle | ff_rchigh_hot | monitor | ran | settle_ns=99.275, memory_mv=0.46306, rise_ns=94.423, rise_same_ns=92.207, fall_ns=99.275, fall_same_ns=95.581 |
| startup | sf_cold_lv | monitor | ran | ls_cycles=37, res_cycles=11 |
| startup | sf_cold_lv | imaging | ran | ls_cycles=25, res_cycles=12 |
| startup | sf_hot_lv | monitor | ran | ls_cycles=16, res_cycles=11 |
| startup | sf_hot_lv | imaging | ran | ls_cycles=25, res_cycles=11 |
| startup | fs_cold_lv | monitor | ran | ls_cycles=28, res_cycles=11 |
| startup | fs_cold_lv | imaging | ran | ls_cycles=26, res_cycles=16 |
| startup | fs_hot_lv | monitor | ran | ls_cycles=16, res_cycles=11 |
| startup | fs_hot_lv | imaging | ran | ls_cycles=37, res_cycles=12 |
| startup | ss_cold_hv | monitor | ran | ls_cycles=18, res_cycles=11 |
| startup | ss_cold_hv | imaging | ran | ls_cycles=30, res_cycles=11 |
| startup | ff_hot_lv | monitor | ran | ls_cycles=15, res_cycles=11 |
| startup | ff_hot_lv | imaging | ran | ls_cycles=34, res_cycles=11 |
| startup | tt_rchigh_cold | monitor | ran | ls_cycles=19, res_cycles=11 |
| startup | tt_rchigh_cold | imaging | ran | ls_cycles=30, res_cycles=16 |
| startup | tt_rchigh_hot | monitor | ran | ls_cycles=15, res_cycles=11 |
| startup | tt_rchigh_hot | imaging | ran | ls_cycles=22, res_cycles=11 |
| startup | tt_rclow_cold | monitor | ran | ls_cycles=20, res_cycles=11 |
| startup | tt_rclow_cold | imaging | ran | ls_cycles=25, res_cycles=15 |
| startup | tt_rclow_hot | monitor | ran | ls_cycles=15, res_cycles=11 |
| startup | tt_rclow_hot | imaging | ran | ls_cycles=25, res_cycles=11 |
| startup | ss_rclow_cold | monitor | ran | ls_cycles=18, res_cycles=11 |
| startup | ss_rclow_cold | imaging | ran | ls_cycles=23, res_cycles=16 |
| startup | ff_rchigh_hot | monitor | ran | ls_cycles=14, res_cycles=11 |
| startup | ff_rchigh_hot | imaging | ran | ls_cycles=16, res_cycles=11 |
| loop | sf_cold_lv | monitor | ran | pm_deg=70.88, dcgain_db=74.649, cm_pm_deg=78.54, cf_cm_gain=0.18149, beta=0.10531, op_error_mv=0.040637 |
| loop | sf_cold_lv | imaging | ran | pm_deg=69.551, dcgain_db=78.179, cm_pm_deg=78.847, cf_cm_gain=0.19687, beta=0.10516, op_error_mv=0.03914 |
| loop | sf_hot_lv | monitor | ran | pm_deg=70.286, dcgain_db=74.078, cm_pm_deg=79.174, cf_cm_gain=0.17337, beta=0.10535, op_error_mv=0.1151 |
| loop | sf_hot_lv | imaging | ran | pm_deg=68.759, dcgain_db=75.637, cm_pm_deg=79.204, cf_cm_gain=0.18973, beta=0.1052, op_error_mv=0.096844 |
| loop | fs_cold_lv | monitor | ran | pm_deg=63.905, dcgain_db=77.428, cm_pm_deg=74.916, cf_cm_gain=0.22028, beta=0.10507, op_error_mv=0.063639 |
| loop | fs_cold_lv | imaging | ran | pm_deg=63.532, dcgain_db=79.278, cm_pm_deg=75.195, cf_cm_gain=0.23219, beta=0.10493, op_error_mv=0.066926 |
| loop | fs_hot_lv | monitor | ran | pm_deg=63.302, dcgain_db=76.043, cm_pm_deg=76.101, cf_cm_gain=0.20533, beta=0.1051, op_error_mv=0.088357 |
| loop | fs_hot_lv | imaging | ran | pm_deg=63.719, dcgain_db=76.085, cm_pm_deg=76.391, cf_cm_gain=0.21931, beta=0.10497, op_error_mv=0.071182 |
| loop | ss_cold_hv | monitor | ran | pm_deg=69.76, dcgain_db=77.014, cm_pm_deg=77.814, cf_cm_gain=0.19543, beta=0.10709, op_error_mv=0.17653 |
| loop | ss_cold_hv | imaging | ran | pm_deg=68.489, dcgain_db=81.48, cm_pm_deg=78.308, cf_cm_gain=0.21043, beta=0.10693, op_error_mv=0.088921 |
| loop | ff_hot_lv | monitor | ran | pm_deg=65.414, dcgain_db=73.997, cm_pm_deg=77.052, cf_cm_gain=0.18696, beta=0.10304, op_error_mv=0.15814 |
| loop | ff_hot_lv | imaging | ran | pm_deg=65.388, dcgain_db=74.111, cm_pm_deg=77.775, cf_cm_gain=0.20341, beta=0.10292, op_error_mv=0.10367 |
| loop | tt_rchigh_cold | monitor | ran | pm_deg=68.948, dcgain_db=75.791, cm_pm_deg=77.698, cf_cm_gain=0.19542, beta=0.10712, op_error_mv=0.1722 |
| loop | tt_rchigh_cold | imaging | ran | pm_deg=67.791, dcgain_db=80.09, cm_pm_deg=78.127, cf_cm_gain=0.20954, beta=0.10697, op_error_mv=0.10039 |
| loop | tt_rchigh_hot | monitor | ran | pm_deg=67.335, dcgain_db=75.372, cm_pm_deg=77.955, cf_cm_gain=0.188, beta=0.10714, op_error_mv=0.077471 |
| loop | tt_rchigh_hot | imaging | ran | pm_deg=66.188, dcgain_db=77.632, cm_pm_deg=78.153, cf_cm_gain=0.2029, beta=0.107, op_error_mv=0.124 |
| loop | tt_rclow_cold | monitor | ran | pm_deg=66.865, dcgain_db=77.278, cm_pm_deg=75.911, cf_cm_gain=0.19858, beta=0.10297, op_error_mv=0.098547 |
| loop | tt_rclow_cold | imaging | ran | pm_deg=66.183, dcgain_db=78.97, cm_pm_deg=76.684, cf_cm_gain=0.21615, beta=0.10282, op_error_mv=0.10049 |
| loop | tt_rclow_hot | monitor | ran | pm_deg=65.752, dcgain_db=75.978, cm_pm_deg=76.708, cf_cm_gain=0.18958, beta=0.103, op_error_mv=0.089544 |
| loop | tt_rclow_hot | imaging | ran | pm_deg=64.836, dcgain_db=75.745, cm_pm_deg=77.07, cf_cm_gain=0.21107, beta=0.10285, op_error_mv=0.15078 |
| loop | ss_rclow_cold | monitor | ran | pm_deg=64.653, dcgain_db=78.196, cm_pm_deg=74.632, cf_cm_gain=0.21287, beta=0.10291, op_error_mv=0.13998 |
| loop | ss_rclow_cold | imaging | ran | pm_deg=66.129, dcgain_db=79.117, cm_pm_deg=75.745, cf_cm_gain=0.22484, beta=0.10277, op_error_mv=0.10331 |
| loop | ff_rchigh_hot | monitor | ran | pm_deg=65.932, dcgain_db=74.292, cm_pm_deg=77.505, cf_cm_gain=0.18724, beta=0.10716, op_error_mv=0.12483 |
| loop | ff_rchigh_hot | imaging | ran | pm_deg=64.827, dcgain_db=76.947, cm_pm_deg=77.862, cf_cm_gain=0.1992, beta=0.10704, op_error_mv=0.061225 |

## Rows not met

No row was reported unmet.
