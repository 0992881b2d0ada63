# Crossed corners with LVT refresh gates

The startup and settle testbenches are run at corners that the specification's ranges of process, supply and temperature allow but the locked corners do not hold. The sweep gates nothing. It is run by `make crossed` from the configuration in `sweeps/crossed.toml`.

This run covers only the pairs `python3 sweeps/crossed.py --pairs startup:fs_cold_lv,startup:sf_cold_lv,startup:ss_rclow_cold,settle:fs_cold_lv`.

Run of 2026-12-20 on commit 516d5ad with uncommitted changes. The uncommitted change was the failure note in doc/failures.md; the circuits, layout script and testbenches were those of 516d5ad.
`sweeps/crossed.py` wrote this document; its title, the sentence on the uncommitted change and this sentence were added by hand afterwards. The memory row below is listed as not measured because sign-off took a figure so far below 1 mV for one printed in volts; it is printed in millivolts, and the settle testbench now declares it so in `signoff/tenpull.toml` (crossed corners document, Rerun with LVT refresh gates).
Netlists as signoff reports them: Schematic of clkgen, bias, sampler, cdac.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| sf_cold_lv | sf | 1.7 | -20 | typical |
| fs_cold_lv | fs | 1.7 | -20 | typical |
| ss_rclow_cold | ss | 1.7 | -20 | low |

## Results

| Testbench | Corner | Mode | Result | Figures |
| --- | --- | --- | --- | --- |
| startup | fs_cold_lv | monitor | ran | ls_cycles=26, res_cycles=6 |
| startup | fs_cold_lv | imaging | ran | ls_cycles=20, res_cycles=6 |
| startup | sf_cold_lv | monitor | ran | ls_cycles=26, res_cycles=11 |
| startup | sf_cold_lv | imaging | ran | ls_cycles=19, res_cycles=9 |
| startup | ss_rclow_cold | monitor | ran | ls_cycles=17, res_cycles=11 |
| startup | ss_rclow_cold | imaging | ran | ls_cycles=18, res_cycles=15 |
| settle | fs_cold_lv | imaging | ran | settle_ns=22.478, memory_mv=0.01838, rise_ns=22.003, rise_same_ns=22.315, fall_ns=22.15, fall_same_ns=22.478 |
| settle | fs_cold_lv | monitor | ran | settle_ns=66.016, memory_mv=0.027823, rise_ns=64.082, rise_same_ns=66.016, fall_ns=64.045, fall_same_ns=65.37 |

## Rows not met

| Testbench | Corner | Rows |
| --- | --- | --- |
| settle | fs_cold_lv | memory not measured: memory_mv is 0.027823 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["memory_mv"] |
