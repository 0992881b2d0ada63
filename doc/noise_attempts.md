# Attempts at the noise row

The noise row asks for at most 200 uV at every locked corner in both modes, and its worst figure is in imaging mode at ff_hot. Three attempts at it are recorded. The first (README, Noise) sized the stage 1 CM pairs to the input devices and lowered the hold share only from 296 to 283 uV at tt in imaging mode on the schematics, so it was not kept.

Attempts 2 and 3 were run on 2026-12-21 on commit e0e07a5, outside CI. Each change was applied to a copy of the tree, built with `make all` and run with `signoff sim signoff/tenpull.toml BENCH --corner NAME -j 1`, with `--schematic` where the OTA is the schematic and `--at mode=1` for the settle testbench. The present design was run the same way on the same commit for comparison. No change met the row, so none of them is in the design. The figures below are in imaging mode, split into the hold and track shares that the noise testbench prints.

| Run | OTA | Hold, tt (uV) | Track, tt (uV) | Noise, tt (uV) | Noise, ff_hot (uV) |
| --- | --- | --- | --- | --- | --- |
| present design | schematic | 292.5 | 192.4 | 350.1 | 373.1 |
| present design | extracted | 271.7 | 191.2 | 332.2 | 364.5 |
| attempt 2, longer NMOS devices | schematic | 257.2 | 188.8 | 319.0 | 354.2 |
| attempt 3, capacitors doubled | extracted | 269.9 | 139.9 | 304.0 | 322.0 |
| attempt 3 with OTA currents 5/3 | schematic | 242.2 | 143.6 | 281.5 | 284.0 |
| attempts 2 and 3 together, OTA currents 5/3 | schematic | 218.9 | 139.4 | 259.6 | 271.5 |

The other figures that the changes move, at tt in imaging mode unless stated (settle_ns from the settle testbench, the rest from the loop and power testbenches):

| Run | OTA | settle_ns, tt | settle_ns, ss_cold | Phase margin (deg) | cm_loop_gain | Feedback factor | Power, imaging / monitor (mW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| present design | schematic | 12.3 | 19.8 | 75.9 | 0.184 | 0.1165 | 2.18 / 0.569 |
| present design | extracted | 25.6 | | 67.0 | 0.206 | 0.1051 | |
| attempt 2 | schematic | 14.9 | | 76.5 | 0.210 | 0.1115 | 2.19 / 0.573 |
| attempt 3, capacitors doubled | extracted | 25.4 | 30.3 | 65.6 | 0.224 | 0.1137 | 2.15 / 0.544 |
| attempt 3 with OTA currents 5/3 | schematic | 19.6 | 29.7 | 83.0 | 0.226 | 0.1187 | 3.52 / 0.923 |
| attempts 2 and 3 together | schematic | 22.0 | 33.7 | 83.5 | 0.293 | 0.1145 | 3.59 / 0.996 |

The extracted power of the present design is 2.15 / 0.545 mW in the CI run of commit 882fefa (README, Results), and settle_img there is 29.8 ns at ss_cold.

## Attempt 2, flicker of the stage 1 NMOS devices

The stage 1 NMOS inputs and the NMOS CM pair were made twice as wide and twice as long at the same current, 40/0.6 in place of 20/0.3 and 60/0.6 in place of 30/0.3, which gives four times the gate area at the same current for each square. The bias replicas that set their gates (MRCMI for vcmi and MRCTL1 for vctl1) were changed alike to 6.66/0.6, so the currents stayed where they were (power 2.19 mW against 2.18 mW). The PMOS devices were kept, because the PMOS inputs have a flicker share of only 4%, and a pfet_01v8 of twice the length conducts about a third as much at the same gate voltage, so the level shift from vbp1 would no longer set its current. The change was run on the schematic OTA only. The drawn OTA was not changed.

The breakdown of this copy (the script of `make noise-breakdown`, at tt in imaging mode on the schematics) gives a hold share of 258 uV. The stage 1 CM pairs fell from 245 to 210 uV with a flicker share of 23% against 46%, and the NMOS inputs from 126 to 108 uV with 20% against 42%. Most of what remains of the hold share is thermal noise, about 231 uV, which alone exceeds the limit. The four times larger input gates load the summing nodes, so the feedback factor fell from 0.1165 to 0.1115 and settle_ns rose from 12.3 to 14.9 ns. cm_loop_gain rose from 0.184 to 0.210 and the common-mode phase margin fell from 86.2 to 81.0 deg.

## Attempt 3, kT/C of the summing nodes

The unit cell of every signal-path capacitor (CS, CF and the CDAC) was enlarged from 7.72 to 10.99 um a side, 0.25 pF at tt, so every capacitor doubled and every ratio held. Every switch of the sampler and of the CDAC switch rows (input transmission gates, bottom-plate short, top-plate switches with their dummies, summing-node short, reference and short switches) was made twice as wide, to keep its time constant. The OTA was left as drawn, so this run uses the extracted OTA with its present currents. The track share fell from 191.2 to 139.9 uV, close to the factor of 1/sqrt(2), while the hold share stayed at 269.9 uV. Settling and power barely moved (settle_ns 25.4 ns at tt and 30.3 ns at ss_cold, 2.15 mW), because the crossover is set by gm1 over Cc and by the feedback factor, which rose from 0.1051 to 0.1137 as the input gates became a smaller part of the summing node.

The OTA currents were then raised on the schematic OTA. Every transistor of both stages (inputs, cascodes and CM pairs) was made 5/3 as wide at the same current density, so every stage current is 5/3 of its value, and the compensation was raised from 3 to 5 unit cells a side (CCN 3, CCP 2) to keep gm1 over Cc. The level-shift, refresh and CMFB capacitors were kept. Power rose to 3.52 mW. The worst mismatch sample of the gain testbench draws about 10% more than the power testbench (2.37 against 2.15 mW in CI), so 5/3 is close to the largest factor that the 4 mW limit allows. The noise fell to 281.5 uV at tt and 284.0 uV at ff_hot. The loop crossed over lower than before (phase margin 83.0 against 75.9 deg), so settle_ns rose to 19.6 ns at tt and to 29.7 ns at ss_cold, against 19.8 ns on the present schematic. The extracted OTA of the present design settles 10 ns slower at ss_cold than its schematic, so by estimate a drawn OTA of this size would be near the 40 ns limit. No layout of it was drawn.

Attempts 2 and 3 together, with the NMOS devices of stage 1 at 0.6 um and 5/3 the width, give the best figure run: 259.6 uV at tt and 271.5 uV at ff_hot on the schematic OTA. On the schematic they settle in 33.7 ns at ss_cold, and cm_loop_gain rises to 0.293 at tt (0.322 in monitor mode), more than either change gave alone.

## What the limit needs

The limit holds when the hold share H and track share T satisfy H^2 + T^2 <= (200 uV)^2 at every corner, and ff_hot runs up to 10% above tt.

The track share is the kT/C noise frozen on the summing nodes, plus the source resistors and CDAC switches in the track state. The summing node holds CF over the feedback factor, 2.15 pF on the schematic and 2.38 pF on the extracted OTA, so sqrt(2kT Ctot)/CS is 133 and 140 uV at 27 C (146 and 153 uV at 85 C). The measured track share is 1.36 to 1.44 times that floor, and it scales as one over the square root of the capacitor size (attempt 3). With the present capacitors the hold share would have to stay below 55 uV. With capacitors twice as large (T = 139 uV) it must stay below 143 uV, and with four times (T = 99 uV) below 174 uV.

The hold share is the OTA's thermal noise over the loop bandwidth, which goes as kT/Cc when gm1/Cc is held, plus flicker. In the present design the thermal part is about 225 uV (noise breakdown document), and attempt 2 brings the flicker down to about 115 uV by area alone. The stage 1 CM pairs act with 1.5 times the input gm and give about two thirds of the thermal noise power, half of the hold power. The design review (R1) allows them down to 0.65 of the input gm, which would remove about 29% of the hold power. The common-mode loop gain goes as the inverse of that gm, so it would rise by 1.5/0.65, to about 0.49 at ss_cold on the present design (0.214 there in CI) and to about 0.68 at tt on the best configuration run (0.293), above the 0.5 limit. Raising gm1 and Cc together by a factor m costs 2.0 mW for each unit of m (3.52 mW at m = 5/3 against 2.18 mW), so the 4 mW limit allows m of at most 1.9 at typical and about 1.7 for the worst mismatch sample.

By the ideal scaling of one over the square root of m from the best configuration run, the limit at tt needs m of 3.9 with capacitors twice as large, 2.6 with four times and 2.3 with eight times, which would draw 8.0, 5.5 and 4.7 mW. At m = 1.9 the best configuration run would give a hold share of 205 uV, above the limit with no track noise at all. Even with the CM pairs at the review's floor, which the loop gain of that configuration does not allow, it would be about 172 uV. That needs T below 101 uV, so capacitors about four times the present ones, and gives about 199 uV at tt and about 208 uV at ff_hot. The measured scaling is weaker than the ideal one (from attempt 2 to attempts 2 and 3 together the hold share fell by a factor of 0.85 for m = 5/3, not 0.77), and the settling already reached 33.7 ns at ss_cold on the schematic with capacitors twice as large, so four times the capacitance at m = 1.9 would miss settle_img. The noise row is out of reach within the 4 mW and 40 ns limits. Its best figure on the design as it stands is 364.5 uV at ff_hot in imaging mode on the extracted OTA, and the best figure run with any of the changes is 271.5 uV at ff_hot on the schematic OTA.
