# Crossed corners

The startup, settle and loop testbenches are run at corners that the specification's ranges of process, supply and temperature allow but the locked corners do not hold. The sweep gates nothing. It is run by `make crossed` from the configuration in `sweeps/crossed.toml`.

Run of 2026-12-20 on commit 6b3e7a3 with uncommitted changes.
Netlists as signoff reports them: Schematic of clkgen, bias, sampler, cdac.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| sf_cold_lv | sf | 1.7 | -20 | typical |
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
| startup | fs_cold_lv | monitor | ran | ls_cycles=27, res_cycles=6 |
| startup | fs_cold_lv | imaging | failed | the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009244 V over cycles 50 to 60, not less than a tenth of its band of 0.008582 V, so its last value is not final; see build/crossed_ext/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log |
| startup | ff_rchigh_hot | monitor | ran | ls_cycles=12, res_cycles=5 |
| startup | ff_rchigh_hot | imaging | ran | ls_cycles=12, res_cycles=5 |
| settle | sf_cold_lv | imaging | ran | settle_ns=24.52, memory_mv=0.28244, rise_ns=19.84, rise_same_ns=20.415, fall_ns=24.52, fall_same_ns=23.075 |
| settle | sf_cold_lv | monitor | ran | settle_ns=69.211, memory_mv=0.10744, rise_ns=69.211, rise_same_ns=69.043, fall_ns=59.333, fall_same_ns=62.315 |
| loop | ff_hot_lv | monitor | ran | pm_deg=66.911, dcgain_db=71.76, cm_pm_deg=76.654, cf_cm_gain=0.18692, beta=0.11342, op_error_mv=0.14481 |
| loop | ff_hot_lv | imaging | ran | pm_deg=66.673, dcgain_db=70.607, cm_pm_deg=77.311, cf_cm_gain=0.20368, beta=0.11743, op_error_mv=0.089271 |
| loop | fs_hot_lv | monitor | ran | pm_deg=65.052, dcgain_db=73.868, cm_pm_deg=75.806, cf_cm_gain=0.20657, beta=0.11347, op_error_mv=0.098259 |
| loop | fs_hot_lv | imaging | ran | pm_deg=65.237, dcgain_db=72.28, cm_pm_deg=76.296, cf_cm_gain=0.21727, beta=0.11464, op_error_mv=0.087619 |
| loop | ss_cold_hv | monitor | ran | pm_deg=70.169, dcgain_db=76.749, cm_pm_deg=77.012, cf_cm_gain=0.197, beta=0.13272, op_error_mv=0.058038 |
| loop | ss_cold_hv | imaging | ran | pm_deg=69.085, dcgain_db=79.949, cm_pm_deg=77.623, cf_cm_gain=0.20709, beta=0.21829, op_error_mv=0.068159 |
| loop | tt_rchigh_cold | monitor | ran | pm_deg=69.269, dcgain_db=75.237, cm_pm_deg=76.84, cf_cm_gain=0.19894, beta=0.12852, op_error_mv=0.10626 |
| loop | tt_rchigh_cold | imaging | ran | pm_deg=68.193, dcgain_db=77.989, cm_pm_deg=77.332, cf_cm_gain=0.20583, beta=0.17189, op_error_mv=0.016642 |
| loop | tt_rchigh_hot | monitor | ran | pm_deg=68.246, dcgain_db=74.013, cm_pm_deg=77.428, cf_cm_gain=0.19045, beta=0.12127, op_error_mv=0.13274 |
| loop | tt_rchigh_hot | imaging | ran | pm_deg=67.358, dcgain_db=74.758, cm_pm_deg=77.892, cf_cm_gain=0.20176, beta=0.12939, op_error_mv=0.035481 |
| loop | tt_rclow_cold | monitor | ran | pm_deg=67.789, dcgain_db=75.86, cm_pm_deg=75.291, cf_cm_gain=0.19955, beta=0.14514, op_error_mv=0.054408 |
| loop | tt_rclow_cold | imaging | ran | pm_deg=66.751, dcgain_db=76.442, cm_pm_deg=75.876, cf_cm_gain=0.21365, beta=0.19341, op_error_mv=0.02598 |
| loop | tt_rclow_hot | monitor | ran | pm_deg=66.827, dcgain_db=73.76, cm_pm_deg=76.231, cf_cm_gain=0.19068, beta=0.12205, op_error_mv=0.12713 |
| loop | tt_rclow_hot | imaging | ran | pm_deg=66.26, dcgain_db=72.345, cm_pm_deg=76.8, cf_cm_gain=0.20988, beta=0.12438, op_error_mv=0.070524 |
| loop | ss_rclow_cold | monitor | ran | pm_deg=66.26, dcgain_db=76.298, cm_pm_deg=74.367, cf_cm_gain=0.21358, beta=0.14867, op_error_mv=0.076335 |
| loop | ss_rclow_cold | imaging | ran | pm_deg=66.89, dcgain_db=76.042, cm_pm_deg=74.971, cf_cm_gain=0.22967, beta=0.22132, op_error_mv=0.074291 |
| loop | ff_rchigh_hot | monitor | ran | pm_deg=67.194, dcgain_db=72.833, cm_pm_deg=76.999, cf_cm_gain=0.19117, beta=0.1142, op_error_mv=0.043754 |
| loop | ff_rchigh_hot | imaging | ran | pm_deg=65.924, dcgain_db=74.171, cm_pm_deg=77.419, cf_cm_gain=0.19998, beta=0.11784, op_error_mv=0.043093 |

## Rows not met

| Testbench | Corner | Rows |
| --- | --- | --- |
| startup | fs_cold_lv | startup_level_shift not measured: 1 of 2 runs gave no value: at fs_cold_lv mode=1, the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009244 V over cycles 50 to 60, not less than a tenth of its band of 0.008582 V, so its last value is not final; see build/crossed_ext/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log<br>startup_residue not measured: 1 of 2 runs gave no value: at fs_cold_lv mode=1, the post of bench startup exited with 1: post startup: level shift v(xdut.xcore.xota.gc2) to v(xdut.cmfb2) moves by 0.0009244 V over cycles 50 to 60, not less than a tenth of its band of 0.008582 V, so its last value is not final; see build/crossed_ext/fs_cold_lv/startup/spec/startup/fs_cold_lv_mode_1/post.log |
